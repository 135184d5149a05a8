# Sampler schematic

# Usage: tclsh xschem/sampler.tcl (from the project root)
# Writes xschem/sampler.sch and xschem/sampler.sym. Groups a, b, c and d hold 1, 1, 2 and 4 unit
# capacitors, and each group's switches and inverters scale with that count.
set directory [file dirname [info script]]
source [file join $directory schematic.tcl]
schematic::begin

# Set the unit capacitor
# A 15.75 um square gives 374.6 fF, from 1.5 fF/um2 of area plus the perimeter.
set unit_side 15.75e-6
set groups {a 1 b 1 c 2 d 4}

# Place the ports
# The eleven inout ports go on the symbol's left and the controls on its right.
set ports {
    iopin vdd iopin vss iopin in iopin vcm iopin vcmi iopin sum iopin out
    iopin ja iopin jb iopin jc iopin jd
    ipin rs ipin sa ipin sb ipin sc ipin sd ipin va ipin vb ipin vc ipin vd
    ipin eb ipin ec ipin ed ipin fv ipin fo
}
set y -1200
foreach {symbol net} $ports {
    schematic::port $symbol $net -600 $y
    incr y 30
}

# Place the capacitor array
schematic::text -200 -1300 "Capacitor array" 0.4
set x -200
foreach {group units} $groups {
    set top [expr {$group eq "a" ? "sum" : "top_$group"}]
    for {set unit 1} {$unit <= $units} {incr unit} {
        schematic::mim C[string toupper $group]$unit $x -1150 [list $top bottom_$group] \
            $unit_side $unit_side
        if {$unit > 1} {
            set previous C[string toupper $group][expr {$unit - 1}]
            schematic::wire $previous.p C[string toupper $group]$unit.p
            schematic::wire $previous.n C[string toupper $group]$unit.n
        }
        incr x 120
    }
}
schematic::mim CF $x -1150 {sum plate} $unit_side $unit_side
schematic::text -200 -1080 "15.75 um square gives 375 fF, one instance per unit for matching"

# Place the bottom-plate switches
# Each PMOS is flipped so that its drain faces its NMOS partner's across the row. The join TG takes
# a group's bottom plate to jg, which the level above shares with the other side's array, so in p2
# the two arrays' plates are joined through two join TGs in series and keep the input CM that p1
# left on them. Their channel charge, taken as they close, cancels most of the input TGs' charge
# that grows with the input CM.
schematic::text -200 -980 "Bottom-plate switches" 0.4
schematic::text -200 -950 "input TG per unit N 30/0.5 and P 80/0.2 keeps the Ron C spread near\
    0.13 ns at ss_cold, N at 0.5 um for its lower VT"
schematic::text -200 -925 "join TG per unit N 10/0.5 and P 20/0.2, Ron C 0.5 ns at ss_cold, 18 um2\
    of gate per pair of units against 31 um2 of input TG. Fingers stay at 10 um or less, because\
    wider ones lose PMOS drive in the model"
set y -850
foreach {group units} $groups {
    set bottom bottom_$group
    set name [string toupper $group]
    schematic::nmos MNS$name -200 $y [list $bottom s${group}_buf in vss] \
        [expr {30 * $units}]u 0.5u -fingers [expr {4 * $units}]
    schematic::pmos MPS$name -60 $y [list $bottom s${group}_n in vdd] \
        [expr {80 * $units}]u 0.2u -fingers [expr {8 * $units}] -flip 1
    schematic::nmos MNV$name 120 $y [list $bottom v${group}_buf j$group vss] \
        [expr {10 * $units}]u 0.5u -fingers [expr {2 * $units}]
    schematic::pmos MPV$name 260 $y [list $bottom v${group}_n j$group vdd] \
        [expr {20 * $units}]u 0.2u -fingers [expr {2 * $units}] -flip 1
    schematic::wire MNS$name.d MPS$name.d MNV$name.d MPV$name.d
    schematic::wire MNS$name.s MPS$name.s
    schematic::wire MNV$name.s MPV$name.s
    schematic::text 720 [expr {$y - 10}] \
        "group $name: $units unit[expr {$units > 1 ? "s" : ""}]"
    incr y 120
}

# Place the join-node park switches
# A disabled group's join TGs stay closed, and its park TG holds jg at vcm, so neither array's
# plates of that group float. Group A is never disabled and has none.
set y -730
foreach group {b c d} {
    set name [string toupper $group]
    schematic::nmos MNK$name 400 $y [list j$group e${group}_n vcm vss] 1u 0.2u
    schematic::pmos MPK$name 540 $y [list j$group e$group vcm vdd] 2u 0.2u -flip 1
    schematic::wire MNK$name.d MPK$name.d
    schematic::wire MNK$name.s MPK$name.s
    incr y 120
}
schematic::text 400 -790 "park TGs, static and small"

# Place the feedback plate switches
schematic::text -200 -380 "Feedback plate switches" 0.4
schematic::text -200 -350 "fv sized as a join TG, fo at twice that because out swings"
schematic::nmos MNFV -200 -280 {plate fv_buf vcm vss} 10u 0.5u -fingers 2
schematic::pmos MPFV -60 -280 {plate fv_n vcm vdd} 20u 0.2u -fingers 2 -flip 1
schematic::nmos MNFO 120 -280 {plate fo_buf out vss} 20u 0.5u -fingers 2
schematic::pmos MPFO 260 -280 {plate fo_n out vdd} 40u 0.2u -fingers 4 -flip 1
schematic::wire MNFV.d MPFV.d MNFO.d MPFO.d
schematic::wire MNFV.s MPFV.s
schematic::wire MNFO.s MPFO.s

# Place the summing node and top-plate switches
schematic::text -200 -180 "Summing node and top plates" 0.4
schematic::text -200 -150 "NMOS only near vcmi. rs 10/0.2 gives 0.2 kohm and little charge when\
    p1e opens it"
schematic::nmos MNRS -200 -80 {sum rs vcmi vss} 10u 0.2u
set x -40
foreach {group units} [lrange $groups 2 end] {
    set name [string toupper $group]
    schematic::nmos MNE$name $x -80 [list sum e$group top_$group vss] \
        [expr {5 * $units}]u 0.2u -fingers $units
    schematic::nmos MNP$name [expr {$x + 130}] -80 [list top_$group e${group}_n vcmi vss] 1u 0.2u \
        -flip 1
    schematic::wire MNE$name.s MNP$name.d
    incr x 280
}

# Run the sum bus above the drains
# The bus stays clear of the park switches, whose flipped sources sit on the drain row.
schematic::wire MNRS.d {-180 -140} {-20 -140} {260 -140} {540 -140} MNED.d
schematic::wire MNEB.d {-20 -140}
schematic::wire MNEC.d {260 -140}
schematic::text -40 -20 "top switch 5u per unit adds 0.3 kohm per unit in p2, park switch static\
    and minimum"

# Wire an inverter pair
proc wire_inverter {pmos nmos} {
    schematic::wire $pmos.g $nmos.g
    schematic::wire $pmos.d $nmos.d
    foreach device [list $pmos $nmos] {
        schematic::tie_bulk $device
    }
}

# Wire a control's inverter and buffer
proc wire_buffer {name x row} {
    set middle [list [expr {$x + 20}] $row]
    set input [list [expr {$x + 130}] $row]
    schematic::wire MPI$name.g MNI$name.g
    schematic::wire MPI$name.d $middle MNI$name.d
    schematic::wire $middle $input
    schematic::wire MPB$name.g $input MNB$name.g
    schematic::wire MPB$name.d MNB$name.d
    foreach device [list MPI$name MNI$name MPB$name MNB$name] {
        schematic::tie_bulk $device
    }
}

# List the switch controls with their unit counts
set controls {}
foreach prefix {s v} {
    foreach {group units} $groups {
        lappend controls $prefix$group $units
    }
}
lappend controls fv 1 fo 1

# Place the control inverters, five pairs a row
schematic::text -200 80 "Control inverters" 0.4
schematic::text -200 110 "n drives the PMOS gates and buf the NMOS gates, so a control net sees one\
    small gate"
schematic::text -200 135 "1u/2u per unit of switch load and 2u/4u for the input TGs"
set i 0
foreach {control units} $controls {
    set x [expr {-200 + 340 * ($i % 5)}]
    set row [expr {220 + 160 * ($i / 5)}]
    set scale [expr {[string index $control 0] eq "s" ? 2 : 1}]
    set nmos_width [expr {$scale * $units}]u
    set pmos_width [expr {2 * $scale * $units}]u
    set name [string toupper $control]
    schematic::pmos MPI$name $x [expr {$row - 40}] [list ${control}_n $control vdd vdd] \
        $pmos_width 0.13u -fingers $units
    schematic::nmos MNI$name $x [expr {$row + 40}] [list ${control}_n $control vss vss] \
        $nmos_width 0.13u -fingers $units
    schematic::pmos MPB$name [expr {$x + 150}] [expr {$row - 40}] \
        [list ${control}_buf ${control}_n vdd vdd] $pmos_width 0.13u -fingers $units
    schematic::nmos MNB$name [expr {$x + 150}] [expr {$row + 40}] \
        [list ${control}_buf ${control}_n vss vss] $nmos_width 0.13u -fingers $units
    wire_buffer $name $x $row
    incr i
}

# Place the park inverters
set y [expr {220 + 160 * 4}]
set x -200
foreach group {b c d} {
    set name [string toupper $group]
    schematic::pmos MPI${name}E $x [expr {$y - 40}] [list e${group}_n e$group vdd vdd] 0.5u 0.13u
    schematic::nmos MNI${name}E $x [expr {$y + 40}] [list e${group}_n e$group vss vss] 0.3u 0.13u
    wire_inverter MPI${name}E MNI${name}E
    incr x 200
}
schematic::text 400 [expr {$y - 10}] "static park controls, minimum"

# List the wire loads
set loads {sum 5f plate 3f}
foreach {group units} $groups {
    lappend loads bottom_$group [expr {2 + 2 * $units}]f
}
foreach {group units} [lrange $groups 2 end] {
    lappend loads top_$group [expr {1 + $units}]f
}
foreach suffix {n buf} {
    foreach {control units} $controls {
        lappend loads ${control}_$suffix 2f
    }
}

# Place the wire loads, twelve a row
schematic::text -200 1100 "Estimated wire loads" 0.4
set i 0
foreach {net value} $loads {
    schematic::wire_load CW[expr {$i + 1}] [expr {-200 + 80 * ($i % 12)}] \
        [expr {1200 + 120 * ($i / 12)}] $net $value
    incr i
}

# Write the sheet and its symbol
schematic::write [file join $directory sampler.sch]
schematic::write_symbol [file join $directory sampler.sym] 11
