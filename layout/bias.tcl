# Bias cell layout

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bias.tcl
# Device sizes come from the schematic's netlist (build/netlist/bias.spice), so a size change in
# xschem/bias.tcl needs no edit here. Fingers, placement and wiring are set below.

set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root build netlist bias.spice]
set output [file join $root build gds bias_magic.gds]

# Read every device's sizes from the netlist
proc read_sizes {path} {
    set sizes [dict create]
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {![regexp -nocase {^X(\S+)\s} $line -> name]} {
            continue
        }
        set values [dict create]
        foreach pair [regexp -all -inline {\w+=\S+} $line] {
            lassign [split $pair =] key value
            dict set values [string tolower $key] $value
        }
        dict set sizes $name $values
    }
    close $channel
    return $sizes
}

# Convert a SPICE length to microns
proc microns {value} {
    if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} {
        return [expr {double($number)}]
    }
    return [expr {double($value) * 1e6}]
}

if {![file exists $netlist]} {
    puts stderr "layout: $netlist is missing, run make netlist first"
    quit -noprompt
}
set sizes [read_sizes $netlist]

# Size a dummy as the device that it flanks
set dummies {DL M13 DR M13}
proc size {device key} {
    global sizes dummies
    if {[dict exists $dummies $device]} {
        set device [dict get $dummies $device]
    }
    if {![dict exists $sizes $device $key]} {
        error "layout: no $key for $device in the netlist"
    }
    return [microns [dict get $sizes $device $key]]
}

# Round to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Paint one rectangle, in microns
proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Paint a square contact centred on a point
proc via {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Wiring pitch and widths
set track_pitch 0.8
set wire_half 0.15
set stub_half 0.1
set device_gap 1.2

load bias -force
snap internal
units microns

# Place the devices
# Row order is bottom to top. Each device lists its fingers and the nets on its stripes from the
# left (drain, source alternate) and its gate. Stripes of a multi-finger device alternate, so
# an even finger count puts the drain on both ends. M13 sits in the middle of its four M15,
# between shorted dummies (DL, DR), and each mirror's devices stand side by side in one
# orientation.
set rows {
    n2 {
        M12  nmos 1 {n12 vss} n12
        M18  nmos 1 {vbr n12} vbr
        M30  nmos 1 {vbp vss} n13
        M32  nmos 1 {vbc vss} n12
        M35  nmos 1 {vbn vss} vbn
        M37  nmos 4 {vcmi vss} vcmi
        M21  nmos 1 {kick vss} n13
        M22  nmos 1 {pg vss} kick
    }
    n1 {
        DL   nmos 1 {vss vss} vss
        M15a nmos 1 {pg nrb} n13
        M15b nmos 1 {pg nrb} n13
        M13  nmos 1 {n13 vss} n13
        M15c nmos 1 {pg nrb} n13
        M15d nmos 1 {pg nrb} n13
        DR   nmos 1 {vss vss} vss
    }
    p {
        M31  pmos 1 {vbp vdd} vbp
        M34  pmos 1 {vbn vdd} pg
        M10  pmos 1 {n13 vdd} pg
        M9   pmos 1 {pg vdd} pg
        M11  pmos 1 {vbr vdd} pg
        M36a pmos 1 {vcmi vdd} pg
        M36b pmos 1 {vcmi vdd} pg
        M33a pmos 2 {vbc vdd} vbp
        M33b pmos 1 {vbc vdd} vbc
        M20  pmos 1 {kick vdd} vss
    }
}

# Tracks of each channel, nearest the row first
set channels {
    n2_sd   {vss n12 vbr vbp vbc vbn vcmi kick pg}
    n2_gate {n12 vbr n13 vbn vcmi kick}
    n1_sd   {vss n13 pg nrb}
    n1_gate {n13 vss}
    p_sd    {vdd vbp vbn n13 pg vbr vcmi vbc kick}
    p_gate  {vss vbp pg vbc}
}

# Trunks on Metal4 to the right, left to right
set trunks {vss n12 nrb kick n13 pg vbr vbn vbp vbc vcmi vdd}

set left 6.0
set y 0.0
set track_y [dict create]
set trunk_x [dict create]
set net_left [dict create]
set net_right [dict create]
set own_gate [dict create]

# Remember how far each net's tracks must reach
proc reach {net x} {
    global net_left net_right
    if {![dict exists $net_left $net] || $x < [dict get $net_left $net]} {
        dict set net_left $net $x
    }
    if {![dict exists $net_right $net] || $x > [dict get $net_right $net]} {
        dict set net_right $net $x
    }
}

# Place each row with its two channels
foreach {row devices} $rows {
    set sd_tracks [dict get $channels ${row}_sd]
    set gate_tracks [dict get $channels ${row}_gate]

    # Place the source and drain channel below the row
    set y [expr {$y + 1.0}]
    set count [llength $sd_tracks]
    set index 0
    foreach net $sd_tracks {
        dict set track_y ${row}_sd $net [expr {$y + ($count - 1 - $index) * $track_pitch}]
        incr index
    }
    set y [expr {$y + ([llength $sd_tracks] - 1) * $track_pitch + 1.4}]
    set row_bottom $y

    # Generate the devices
    set x $left
    set row_top $row_bottom
    foreach {name type fingers nets gate} $devices {
        set width [size $name w]
        set length [size $name l]
        set finger_width [expr {$width / $fingers}]
        box [grid $x]um [grid $row_bottom]um [grid $x]um [grid $row_bottom]um
        set contact [expr {$finger_width >= 0.3}]
        magic::gencell sg13g2::sg13_lv_$type $name w $finger_width l $length nf $fingers \
            topc $contact botc 0 viagate 0 conn_gates 1
        select cell $name
        lassign [box values] x1 y1 x2 y2

        # Contact a narrow gate at its middle
        # The generator's contact runs the gate's whole length and comes too close to the
        # dog-bone source and drain contacts (M1.b), so it is drawn here instead.
        if {!$contact} {
            set middle [expr {($x1 + $x2) / 2}]
            rect poly [expr {$middle - 0.25}] [expr {$y2 - 0.4}] [expr {$middle + 0.25}] [expr {$y2 + 0.7}]
            rect polycont [expr {$middle - 0.13}] [expr {$y2 + 0.35}] [expr {$middle + 0.13}] [expr {$y2 + 0.61}]
            dict set own_gate $name [list $middle [expr {$y2 + 0.48}]]
            set y2 [expr {$y2 + 0.75}]
        }
        set row_top [expr {max($row_top, $y2)}]
        dict set placed $name [list $row $type $fingers $nets $gate $x1 $y1 $x2 $y2]
        set x [expr {$x2 + $device_gap}]
    }

    # Lay RB along the beta multiplier's row
    if {$row eq "n1"} {
        box [grid $x]um [grid $row_bottom]um [grid $x]um [grid $row_bottom]um
        magic::gencell sg13g2::rppd RB w [size RB w] l [size RB l] b 0 bar 0 guard 0
        select cell RB
        rotate 90
        lassign [box values] x1 y1 x2 y2
        move [grid [expr {$x - $x1}]]um [grid [expr {$row_bottom + 0.6 - $y1}]]um
        select cell RB
        lassign [box values] x1 y1 x2 y2
        set row_top [expr {max($row_top, $y2)}]
        set x [expr {$x2 + $device_gap}]
    }
    dict set row_extent $row [list $left $row_bottom $x $row_top]
    set y $row_top

    # Place the gate channel above the row
    set y [expr {$y + 1.4}]
    set index 0
    foreach net $gate_tracks {
        dict set track_y ${row}_gate $net [expr {$y + $index * $track_pitch}]
        incr index
    }
    set y [expr {$y + ([llength $gate_tracks] - 1) * $track_pitch + 3.0}]
    dict set row_channels $row [list $row_bottom $row_top]
}

# Find the right edge of the rows
set right 0
dict for {row extent} $row_extent {
    set right [expr {max($right, [lindex $extent 2])}]
}
set index 0
foreach net $trunks {
    dict set trunk_x $net [expr {$right + 2.0 + $index * $track_pitch}]
    incr index
}

# Wire the stripes and gates to their tracks
dict for {name device} $placed {
    lassign $device row type fingers nets gate x1 y1 x2 y2

    # Collect the stripe positions from the generator's labels
    set stripes {}
    if {$fingers == 1} {
        foreach label {D S} {
            goto $name/$label
            lappend stripes [lindex [box values] 0] [lindex [box values] 1]
        }
    } else {
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set label [expr {$finger % 2 ? "S$finger" : "D$finger"}]
            goto $name/$label
            lappend stripes [lindex [box values] 0] [lindex [box values] 1]
        }
        lassign $stripes first_x first_y
        lappend stripes [expr {$x1 + $x2 - $first_x}] $first_y
    }

    # Drop each stripe to its track below
    set index 0
    foreach {stripe_x stripe_y} $stripes {
        set net [lindex $nets [expr {$index % 2}]]
        set track [dict get $track_y ${row}_sd $net]
        rect metal1 [expr {$stripe_x - $stub_half}] [expr {$stripe_y - 0.45}] \
            [expr {$stripe_x + $stub_half}] $stripe_y
        rect metal2 [expr {$stripe_x - $stub_half}] [expr {$track - $wire_half}] \
            [expr {$stripe_x + $stub_half}] $stripe_y
        via via2 $stripe_x $track
        reach $net $stripe_x
        incr index
    }

    # Raise the gate to its track above
    if {[dict exists $own_gate $name]} {
        lassign [dict get $own_gate $name] gate_x gate_y
    } else {
        goto $name/G
        lassign [box values] gate_x gate_y
    }
    lassign [dict get $row_channels $row] row_bottom row_top
    set track [dict get $track_y ${row}_gate $gate]
    rect metal1 [expr {$gate_x - $stub_half}] [expr {$gate_y - 0.05}] \
        [expr {$gate_x + $stub_half}] [expr {$row_top + 0.65}]
    via via1 $gate_x [expr {$row_top + 0.5}]
    rect metal2 [expr {$gate_x - $stub_half}] [expr {$row_top + 0.5}] \
        [expr {$gate_x + $stub_half}] [expr {$track + $wire_half}]
    via via2 $gate_x $track
    reach $gate $gate_x
}

# Drop RB's ends to their tracks
foreach {terminal net} {R1 nrb R2 vss} {
    goto RB/$terminal
    lassign [box values] pad_x pad_y
    set track [dict get $track_y n1_sd $net]
    rect metal2 [expr {$pad_x - $stub_half}] [expr {$track - $wire_half}] \
        [expr {$pad_x + $stub_half}] $pad_y
    via via2 $pad_x $track
    reach $net $pad_x
}

# Channel bounds of a group of channels
proc span {names} {
    global track_y
    set low 1e9
    set high -1e9
    foreach name $names {
        dict for {net track} [dict get $track_y $name] {
            set low [expr {min($low, $track)}]
            set high [expr {max($high, $track)}]
        }
    }
    return [list $low $high]
}

# Ring the NMOS rows with substrate ties
# The left side of each ring meets the supply tracks, where a via stack ties it.
set ring_left [expr {$left - 1.2}]
lassign [span {n2_sd n2_gate n1_sd n1_gate}] low high
box [grid $ring_left]um [grid [expr {$low - 0.8}]]um [grid [expr {$right + 1.0}]]um [grid [expr {$high + 0.8}]]um
sg13g2::subconn_guard_draw
foreach channel {n2_sd n1_sd} {
    set track [dict get $track_y $channel vss]
    via metal2 $ring_left $track 0.25
    via via1 $ring_left $track
    via via2 $ring_left $track
}
reach vss $ring_left

# Ring the PMOS row with well ties inside one NWell
lassign [span {p_sd}] low high
lassign [dict get $row_extent p] x1 y1 x2 y2
box [grid $ring_left]um [grid [expr {$low - 0.8}]]um [grid [expr {$x2 - $device_gap + 0.6}]]um [grid [expr {$y2 + 1.2}]]um
sg13g2::nwell_draw
set track [dict get $track_y p_sd vdd]
via metal2 $ring_left $track 0.25
via via1 $ring_left $track
via via2 $ring_left $track
reach vdd $ring_left

# Run each track to its trunk
set trunk_low [dict create]
set trunk_high [dict create]
dict for {channel tracks} $track_y {
    dict for {net track} $tracks {
        if {![dict exists $net_left $net]} {
            continue
        }
        set trunk [dict get $trunk_x $net]
        set start [expr {min([dict get $net_left $net], $trunk)}]
        set end [expr {max([dict get $net_right $net], $trunk)}]
        rect metal3 [expr {$start - $wire_half}] [expr {$track - $wire_half}] \
            [expr {$end + $wire_half}] [expr {$track + $wire_half}]
        via via3 $trunk $track
        if {![dict exists $trunk_low $net] || $track < [dict get $trunk_low $net]} {
            dict set trunk_low $net $track
        }
        if {![dict exists $trunk_high $net] || $track > [dict get $trunk_high $net]} {
            dict set trunk_high $net $track
        }
    }
}
foreach net $trunks {
    set trunk [dict get $trunk_x $net]
    rect metal4 [expr {$trunk - $wire_half}] [expr {[dict get $trunk_low $net] - $wire_half}] \
        [expr {$trunk + $wire_half}] [expr {[dict get $trunk_high $net] + $wire_half + 0.4}]
}

# Lay C1 over the rows, its plates reaching the vss and vcmi trunks to the right
set cap_x $ring_left
set cap_y 6.0
box [grid $cap_x]um [grid $cap_y]um [grid $cap_x]um [grid $cap_y]um
magic::gencell sg13g2::cap_cmim C1 w [size C1 w] l [size C1 l] wmax 70 lmax 70
select cell C1
lassign [box values] x1 y1 x2 y2
set middle [expr {($y1 + $y2) / 2}]
set vss_x [dict get $trunk_x vss]
rect metal5 [expr {$x2 - 1.0}] [expr {$middle - 1.0}] [expr {$vss_x + 0.5}] [expr {$middle + 1.0}]
via via4 $vss_x $middle
set vcmi_x [dict get $trunk_x vcmi]
set tab [expr {$middle + 4.0}]
rect metal6 [expr {$x2 - 2.0}] [expr {$tab - 1.0}] [expr {$vcmi_x + 1.0}] [expr {$tab + 1.0}]
via metal5 $vcmi_x $tab 0.8
via via5 $vcmi_x $tab 0.5
via via4 $vcmi_x $tab

# Label the ports and the nets that benches probe, on the trunks
set index 1
foreach net {vdd vss vbp vbn vbr vbc vcmi n13 pg kick nrb n12} {
    set trunk [dict get $trunk_x $net]
    set top [dict get $trunk_high $net]
    box [grid [expr {$trunk - $wire_half}]]um [grid [expr {$top - $wire_half}]]um \
        [grid [expr {$trunk + $wire_half}]]um [grid [expr {$top + $wire_half}]]um
    label $net c metal4
    if {$index <= 7} {
        port make $index
    }
    incr index
}

gds write $output
quit -noprompt
