# CMFB schematic

# Usage: tclsh xschem/cmfb.tcl (from the project root)
# Writes xschem/cmfb.sch and xschem/cmfb.sym: the switched-capacitor CMFB and the output short.
set directory [file dirname [info script]]
source [file join $directory schematic.tcl]
schematic::begin

# Set the capacitor sides
# Sense and refresh 7.7 um square (90 fF each) put 180 fF on each output.
set sense_side 7.7e-6
set refresh_side 7.7e-6

# Place the ports
# The seven inout ports go on the symbol's left and the controls on its right.
set y -700
foreach {symbol net} {
    iopin vdd iopin vss iopin outp iopin outn iopin vcm iopin vbc iopin vcmfb
    ipin c1 ipin c2 ipin sh
} {
    schematic::port $symbol $net -600 $y
    incr y 30
}

# Place the sense and refresh capacitors
schematic::text -200 -800 "Sense and refresh capacitors" 0.4
schematic::text -200 -770 "sense and refresh 90 fF each put 180 fF on each output, and each cycle\
    removes about a fifth of the output CM error"
schematic::mim CSP -200 -650 {vcmfb outp} $sense_side $sense_side
schematic::mim CSN -80 -650 {vcmfb outn} $sense_side $sense_side
schematic::mim CRP 40 -650 {refresh_p_top refresh_p_bottom} $refresh_side $refresh_side
schematic::mim CRN 160 -650 {refresh_n_top refresh_n_bottom} $refresh_side $refresh_side

# Place the refresh switches, one row a side
schematic::text -200 -520 "Refresh switches" 0.4
schematic::text -200 -490 "TG N 0.5/0.5 and P 1/0.2. Ron C of a few ns is ample in a 230 ns phase,\
    and small gates keep the charge injected into vcmfb low"
set y -420
foreach side {p n} {
    set bottom refresh_${side}_bottom
    set top refresh_${side}_top
    set x -200
    foreach {name node far control} [list \
            V $bottom vcm c1 \
            B $top vbc c1 \
            O $bottom out$side c2 \
            F $top vcmfb c2] {
        set name $name[string toupper $side]
        schematic::nmos MN$name $x $y [list $node $control $far vss] 0.5u 0.5u
        schematic::pmos MP$name [expr {$x + 130}] $y [list $node ${control}_n $far vdd] 1u 0.2u
        incr x 300
    }
    incr y 120
}

# Place the output short
schematic::text -200 -160 "Output short" 0.4
schematic::text -200 -130 "TG N 5/0.5 and P 10/0.2, about 2 kohm at ss_cold, enough to hold the p1\
    swing down"
schematic::nmos MNSH -200 -60 {outp sh outn vss} 5u 0.5u
schematic::pmos MPSH -70 -60 {outp sh_n outn vdd} 10u 0.2u -fingers 2

# Place the complement inverters
schematic::text -200 40 "Complement inverters" 0.4
schematic::text -200 70 "minimum, each drives under 10 fF of gate"
set x -200
foreach control {c1 c2 sh} {
    set name [string toupper $control]
    schematic::pmos MPI$name $x 150 [list ${control}_n $control vdd vdd] 1u 0.13u
    schematic::nmos MNI$name $x 230 [list ${control}_n $control vss vss] 0.5u 0.13u
    incr x 200
}

# Place the wire loads
schematic::text -200 320 "Estimated wire loads" 0.4
set x -200
set i 1
foreach {net value} {
    vcmfb 5f refresh_p_top 2f refresh_p_bottom 2f refresh_n_top 2f refresh_n_bottom 2f
    c1_n 2f c2_n 2f sh_n 2f
} {
    schematic::wire_load CW$i $x 420 $net $value
    incr x 80
    incr i
}

# Write the sheet and its symbol
schematic::write [file join $directory cmfb.sch]
schematic::write_symbol [file join $directory cmfb.sym] 7
