# OTA cell layout

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl
# Device sizes and finger counts come from the schematic's netlist (build/netlist/ota.spice), so a
# size change in xschem/ota.tcl needs no edit here. Placement and wiring are set below.

set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root build netlist ota.spice]
set output [file join $root build gds ota_magic.gds]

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

# Split the input pair into halves and size its dummies as one finger
# Each half takes half of its device's fingers, so netgen merges the halves back in parallel.
set parts {
    M1a {M1 half} M1b {M1 half} M2a {M2 half} M2b {M2 half}
    DA {M1 finger} DB {M1 finger}
}
proc lookup {device key} {
    global sizes
    if {![dict exists $sizes $device $key]} {
        error "layout: no $key for $device in the netlist"
    }
    return [dict get $sizes $device $key]
}
proc size {device key} {
    global parts
    set share whole
    if {[dict exists $parts $device]} {
        lassign [dict get $parts $device] device share
    }
    set value [microns [lookup $device $key]]
    if {$key eq "w" && $share ne "whole"} {
        set fingers [lookup $device ng]
        switch $share {
            half {set value [expr {$value / 2}]}
            finger {set value [expr {$value / $fingers}]}
        }
    }
    return $value
}
proc fingers {device} {
    global parts
    set share whole
    if {[dict exists $parts $device]} {
        lassign [dict get $parts $device] device share
    }
    set count [lookup $device ng]
    switch $share {
        half {
            if {$count % 2} {
                error "layout: $device has an odd finger count and can't be split in halves"
            }
            return [expr {$count / 2}]
        }
        finger {return 1}
    }
    return $count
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

load ota -force
snap internal
units microns

# Place the devices
# Row order is bottom to top. Each device lists the nets on its stripes from the left (drain,
# source alternate) and its gate. Every row is centred on the cell's vertical axis, and the p and n
# halves of stage 2 sit at mirror places in their rows. Each mirror's devices stand side by side in
# one orientation. The input pair is common-centroid (M1a M2a M2b M1b) between dummies in its own
# well on tail.
set rows {
    n2 {
        M7p  nmos {outp vss} o1n
        M16p nmos {ccp o1n} vbr
        M16n nmos {ccn o1p} vbr
        M7n  nmos {outn vss} o1p
    }
    n1 {
        Ms1  nmos {cmsense vss} o1n
        Mb1  nmos {dn vss} cmz
        Mz   nmos {cmz vss} cmz
        Mb2  nmos {dp vss} cmz
        M3   nmos {o1n_drive vss} vbn
        M4   nmos {o1p_drive vss} vbn
        Ms2  nmos {cmsense vss} o1p
    }
    p1 {
        M6ap pmos {outp vdd} vbp
        M6bp pmos {outp vdd} vcmfb
        M1c  pmos {o1n_drive dn} vss
        My   pmos {cmsense vdd} cmsense
        Mym  pmos {cmz vdd} cmsense
        M5   pmos {tail vdd} vbp
        M2c  pmos {o1p_drive dp} vss
        M6bn pmos {outn vdd} vcmfb
        M6an pmos {outn vdd} vbp
    }
    pair {
        DA   pmos {tail tail} tail
        M1a  pmos {dn tail} inp
        M2a  pmos {dp tail} inn
        M2b  pmos {dp tail} inn
        M1b  pmos {dn tail} inp
        DB   pmos {tail tail} tail
    }
}

# Tracks of each channel, nearest the row first
set channels {
    n2_sd     {vss outp ccp o1n o1p ccn outn}
    n2_gate   {o1n vbr o1p}
    n1_sd     {vss o1n_drive cmsense dn cmz dp o1p_drive}
    n1_gate   {vbn o1n cmz o1p}
    p1_sd     {vdd outp o1n_drive dn cmsense tail cmz dp o1p_drive outn}
    p1_gate   {vbp vcmfb vss cmsense}
    pair_sd   {tail dn dp}
    pair_gate {inp inn tail}
}

# Trunks on Metal4 to the right, left to right
# Stage 1's outputs run apart, the drains (o1n_drive, o1p_drive) and the gates they feed (o1n, o1p),
# each a port, so that the level above joins them and a bench can open the pair.
set trunks {vss o1n_drive o1p_drive o1n o1p dn dp tail cmz cmsense vbn vbr vbp vbc vcmfb inp inn ccp ccn outp outn vdd}

set left 6.0
set y 0.0
set track_y [dict create]
set trunk_x [dict create]
set net_left [dict create]
set net_right [dict create]

# Remember how far each track must reach
proc reach {channel net x} {
    global net_left net_right
    set key [list $channel $net]
    if {![dict exists $net_left $key] || $x < [dict get $net_left $key]} {
        dict set net_left $key $x
    }
    if {![dict exists $net_right $key] || $x > [dict get $net_right $key]} {
        dict set net_right $key $x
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
    foreach {name type nets gate} $devices {
        set count [fingers $name]
        set finger_width [expr {[size $name w] / $count}]
        if {$finger_width < 0.3} {
            error "layout: $name has fingers under 0.3 um, which this script does not contact"
        }
        box [grid $x]um [grid $row_bottom]um [grid $x]um [grid $row_bottom]um
        magic::gencell sg13g2::sg13_lv_$type $name w $finger_width l [size $name l] nf $count \
            topc 1 botc 0 viagate 0 conn_gates 1
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set row_top [expr {max($row_top, $y2)}]
        dict set placed $name [list $row $type $count $nets $gate]
        set x [expr {$x2 + $device_gap}]
    }
    dict set row_extent $row [list $left $row_bottom [expr {$x - $device_gap}] $row_top]
    dict set row_devices $row $devices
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

# Centre every row on the cell's axis
set widest 0
dict for {row extent} $row_extent {
    lassign $extent x1 y1 x2 y2
    set widest [expr {max($widest, $x2 - $x1)}]
}
set axis [expr {$left + $widest / 2}]
dict for {row extent} $row_extent {
    lassign $extent x1 y1 x2 y2
    set shift [grid [expr {$axis - ($x1 + $x2) / 2}]]
    foreach {name type nets gate} [dict get $row_devices $row] {
        select cell $name
        move ${shift}um 0um
    }
    dict set row_extent $row [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
}
set right [expr {$left + $widest}]

# Place the trunks beyond the rows
set index 0
foreach net $trunks {
    dict set trunk_x $net [expr {$right + 2.0 + $index * $track_pitch}]
    incr index
}

# Wire the stripes and gates to their tracks
dict for {name device} $placed {
    lassign $device row type count nets gate
    select cell $name
    lassign [box values] x1 y1 x2 y2

    # Collect the stripe positions from the generator's labels
    set stripes {}
    if {$count == 1} {
        foreach label {D S} {
            goto $name/$label
            lappend stripes [lindex [box values] 0] [lindex [box values] 1]
        }
    } else {
        for {set finger 0} {$finger < $count} {incr finger} {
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
        reach ${row}_sd $net $stripe_x
        incr index
    }

    # Raise the gate to its track above
    goto $name/G
    lassign [box values] gate_x gate_y
    lassign [dict get $row_channels $row] row_bottom row_top
    set track [dict get $track_y ${row}_gate $gate]
    rect metal1 [expr {$gate_x - $stub_half}] [expr {$gate_y - 0.05}] \
        [expr {$gate_x + $stub_half}] [expr {$row_top + 0.65}]
    via via1 $gate_x [expr {$row_top + 0.5}]
    rect metal2 [expr {$gate_x - $stub_half}] [expr {$row_top + 0.5}] \
        [expr {$gate_x + $stub_half}] [expr {$track + $wire_half}]
    via via2 $gate_x $track
    reach ${row}_gate $gate $gate_x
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

# Tie a ring's left side to its supply tracks with a via stack
proc tie_ring {ring_x net channels} {
    global track_y
    foreach channel $channels {
        set track [dict get $track_y $channel $net]
        via metal2 $ring_x $track 0.25
        via via1 $ring_x $track
        via via2 $ring_x $track
        reach $channel $net $ring_x
    }
}

# Ring each row with ties, close around its devices
# NMOS rows get substrate ties, so every part of every NMOS lies within 20 um of one (LU.b).
# Each PMOS row gets well ties inside its own NWell, the input pair's on tail, the others on vdd.
foreach {row type net} {n2 nmos vss n1 nmos vss p1 pmos vdd pair pmos tail} {
    lassign [dict get $row_extent $row] x1 y1 x2 y2
    set ring_left [expr {$x1 - 1.2}]
    set ring_right [expr {$x2 + 1.0}]
    if {$type eq "nmos"} {
        lassign [span [list ${row}_sd ${row}_gate]] low high
        box [grid $ring_left]um [grid [expr {$low - 0.8}]]um [grid $ring_right]um [grid [expr {$high + 0.8}]]um
        sg13g2::subconn_guard_draw
    } else {
        lassign [span ${row}_sd] low high
        box [grid $ring_left]um [grid [expr {$low - 0.8}]]um [grid $ring_right]um [grid [expr {$y2 + 1.2}]]um
        sg13g2::nwell_draw
    }
    tie_ring $ring_left $net ${row}_sd
}

# Lay the compensation capacitors above the rows, mirrored about the axis
# Each plate drops to a Metal3 strap below the capacitors through a via stack at its lower
# edge, because the trunks lie to the right and Ccp's straps must pass under Ccn.
set cap_gap 4.0
set cap_y [expr {$y + 8.0}]
set strap_y [dict create]
set index 0
foreach net {outp ccp ccn outn} {
    dict set strap_y $net [expr {$y + 1.0 + $index * $track_pitch}]
    incr index
}
set cap_size [size Ccp w]
foreach {name top bottom side} {Ccp outp ccp -1 Ccn outn ccn 1} {
    set x [expr {$side < 0 ? $axis - $cap_gap / 2 - $cap_size - 1.2 : $axis + $cap_gap / 2}]
    box [grid $x]um [grid $cap_y]um [grid $x]um [grid $cap_y]um
    magic::gencell sg13g2::cap_cmim $name w [size $name w] l [size $name l] wmax 70 lmax 70
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set shift [grid [expr {$side < 0 ? $axis - $cap_gap / 2 - $x2 : $axis + $cap_gap / 2 - $x1}]]
    move ${shift}um 0um
    select cell $name
    lassign [box values] x1 y1 x2 y2

    # Drop the plates nearest the axis side, mirrored
    set near [expr {$side < 0 ? $x2 : $x1}]
    set bottom_x [expr {$near + $side * 3.0}]
    set top_x [expr {$near + $side * 7.0}]

    # Bottom plate on Metal5, a tab down to its stack
    rect metal5 [expr {$bottom_x - 0.5}] [expr {$y1 - 2.5}] [expr {$bottom_x + 0.5}] [expr {$y1 + 0.3}]
    via via4 $bottom_x [expr {$y1 - 2.0}]
    set stacks [list $bottom $bottom_x [expr {$y1 - 2.0}]]

    # Top plate on TopMetal1, a tab down past the bottom plate to its stack
    rect metal6 [expr {$top_x - 1.0}] [expr {$y1 - 5.0}] [expr {$top_x + 1.0}] [expr {$y1 + 2.0}]
    via metal5 $top_x [expr {$y1 - 4.0}] 0.8
    via via5 $top_x [expr {$y1 - 4.0}] 0.5
    via via4 $top_x [expr {$y1 - 4.0}]
    lappend stacks $top $top_x [expr {$y1 - 4.0}]

    # Run each stack down to its strap on Metal3
    foreach {net stack_x stack_y} $stacks {
        set strap [dict get $strap_y $net]
        rect metal4 [expr {$stack_x - $wire_half}] [expr {$strap - $wire_half}] \
            [expr {$stack_x + $wire_half}] [expr {$stack_y + $wire_half}]
        via via3 $stack_x $strap
        reach caps $net $stack_x
        dict set track_y caps $net $strap
    }
}

# Run each track to its trunk
set trunk_low [dict create]
set trunk_high [dict create]
dict for {channel tracks} $track_y {
    dict for {net track} $tracks {
        set key [list $channel $net]
        if {![dict exists $net_left $key]} {
            continue
        }
        set trunk [dict get $trunk_x $net]
        set start [expr {min([dict get $net_left $key], $trunk)}]
        set end [expr {max([dict get $net_right $key], $trunk)}]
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
# Give a port that no device uses (vbc) a short trunk of its own
set last [tcl::mathfunc::max {*}[dict values $trunk_high]]
foreach net $trunks {
    if {![dict exists $trunk_low $net]} {
        puts "layout: $net reaches no device, its trunk is a stub"
        dict set trunk_low $net [expr {$last - 1.0}]
        dict set trunk_high $net $last
    }
    set trunk [dict get $trunk_x $net]
    rect metal4 [expr {$trunk - $wire_half}] [expr {[dict get $trunk_low $net] - $wire_half}] \
        [expr {$trunk + $wire_half}] [expr {[dict get $trunk_high $net] + $wire_half + 0.4}]
}

# Label the ports on their trunks, in the schematic's order
set index 1
foreach net {vdd vss inp inn outp outn vcmfb vbp vbn vbr vbc o1n_drive o1p_drive o1n o1p} {
    if {![dict exists $trunk_x $net]} {
        error "layout: port $net has no trunk"
    }
    set trunk [dict get $trunk_x $net]
    set top [dict get $trunk_high $net]
    box [grid [expr {$trunk - $wire_half}]]um [grid [expr {$top - $wire_half}]]um \
        [grid [expr {$trunk + $wire_half}]]um [grid [expr {$top + $wire_half}]]um
    label $net c metal4
    port make $index
    incr index
}

gds write $output
quit -noprompt
