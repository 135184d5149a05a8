# Layout helpers for the drawn cells

# A cell script sources this file, calls begin_cell, sets rows, channels and trunks, places and
# wires them with the procs below, adds its own parts and calls end_cell. State is kept in
# globals, which the cell script reads for its own parts.

set root [file dirname [file dirname [file normalize [info script]]]]

# Wiring pitch and widths
set track_pitch 0.8
set wire_half 0.15
set stub_half 0.1
set device_gap 1.2
set left 6.0

# Run each track as far as its own channel's stripes (channel) or the net's in any channel (net)
set track_reach channel

# Map a drawn device to the netlist device it is sized from, with its share (whole, half, quarter
# or finger)
set parts {}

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

# Open the cell and read its schematic's netlist
proc begin_cell {cell} {
    global root output sizes y track_y trunk_x net_left net_right own_gate placed
    set netlist [file join $root build netlist $cell.spice]
    set output [file join $root build gds ${cell}_magic.gds]
    if {![file exists $netlist]} {
        puts stderr "layout: $netlist is missing, run make netlist first"
        quit -noprompt
    }
    set sizes [read_sizes $netlist]
    set y 0.0
    set track_y [dict create]
    set trunk_x [dict create]
    set net_left [dict create]
    set net_right [dict create]
    set own_gate [dict create]
    set placed [dict create]

    load $cell -force
    snap internal
    units microns
}

# Write the cell's GDS and leave Magic
proc end_cell {} {
    global output
    gds write $output
    quit -noprompt
}

# Look up one netlist value of a device
proc lookup {device key} {
    global sizes
    if {![dict exists $sizes $device $key]} {
        error "layout: no $key for $device in the netlist"
    }
    return [dict get $sizes $device $key]
}

# Size a device, or its part, in microns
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
            quarter {set value [expr {$value / 4}]}
            finger {set value [expr {$value / $fingers}]}
        }
    }
    return $value
}

# Count a device's fingers, or its part's, from the netlist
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
        quarter {
            if {$count % 4} {
                error "layout: $device has a finger count that can't be split in quarters"
            }
            return [expr {$count / 4}]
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

# Key of a track's reach
proc reach_key {channel net} {
    global track_reach
    if {$track_reach eq "net"} {
        return $net
    }
    return [list $channel $net]
}

# Remember how far each track must reach
proc reach {channel net x} {
    global net_left net_right
    set key [reach_key $channel $net]
    if {![dict exists $net_left $key] || $x < [dict get $net_left $key]} {
        dict set net_left $key $x
    }
    if {![dict exists $net_right $key] || $x > [dict get $net_right $key]} {
        dict set net_right $key $x
    }
}

# Generate a transistor at a lower left corner and return its bounds
proc transistor {name type width length fingers contact row nets gate x y} {
    global placed
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::sg13_lv_$type $name w $width l $length nf $fingers \
        topc $contact botc 0 viagate 0 conn_gates 1
    dict set placed $name [list $row $type $fingers $nets $gate]
    select cell $name
    return [box values]
}

# Place each row with its two channels
# The cell's own place proc takes a row, one device's fields and its lower left corner, places
# the device and returns its right and top edges.
proc place_rows {rows fields place} {
    global channels left y track_y track_pitch device_gap row_extent row_channels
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
        for {set first 0} {$first < [llength $devices]} {incr first $fields} {
            set device [lrange $devices $first [expr {$first + $fields - 1}]]
            lassign [$place $row $device $x $row_bottom] x2 y2
            set row_top [expr {max($row_top, $y2)}]
            set x [expr {$x2 + $device_gap}]
        }
        dict set row_extent $row [list $left $row_bottom [expr {$x - $device_gap}] $row_top]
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
}

# Place the trunks beyond the rows, left to right
proc place_trunks {right} {
    global trunks trunk_x track_pitch
    set index 0
    foreach net $trunks {
        dict set trunk_x $net [expr {$right + 2.0 + $index * $track_pitch}]
        incr index
    }
}

# Stripe positions of a placed device, from the generator's labels; the last stripe of a
# multi-finger device has no label and mirrors the first
proc stripe_positions {name count x1 x2} {
    set stripes {}
    if {$count == 1} {
        foreach label {D S} {
            goto $name/$label
            lappend stripes [lindex [box values] 0] [lindex [box values] 1]
        }
        return $stripes
    }
    for {set finger 0} {$finger < $count} {incr finger} {
        set label [expr {$finger % 2 ? "S$finger" : "D$finger"}]
        goto $name/$label
        lappend stripes [lindex [box values] 0] [lindex [box values] 1]
    }
    lassign $stripes first_x first_y
    lappend stripes [expr {$x1 + $x2 - $first_x}] $first_y
    return $stripes
}

# Wire the stripes and gates to their tracks
proc wire_devices {} {
    global placed track_y row_channels own_gate stub_half wire_half
    dict for {name device} $placed {
        lassign $device row type count nets gate
        select cell $name
        lassign [box values] x1 y1 x2 y2

        set stripes [stripe_positions $name $count $x1 $x2]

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
        reach ${row}_gate $gate $gate_x
    }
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

# Draw a ring of ties and tie its left side to the supply tracks with via stacks
# An nmos ring is a substrate guard, a pmos ring the well ties inside one NWell.
proc tie_ring {type net x1 y1 x2 y2 channels} {
    global track_y
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    if {$type eq "nmos"} {
        sg13g2::subconn_guard_draw
    } else {
        sg13g2::nwell_draw
    }
    foreach channel $channels {
        set track [dict get $track_y $channel $net]
        via metal2 $x1 $track 0.25
        via via1 $x1 $track
        via via2 $x1 $track
        reach $channel $net $x1
    }
}

# Run each track to its trunk, then draw the trunks on Metal4
proc run_trunks {} {
    global track_y trunks trunk_x trunk_low trunk_high net_left net_right wire_half
    set trunk_low [dict create]
    set trunk_high [dict create]
    dict for {channel tracks} $track_y {
        dict for {net track} $tracks {
            set key [reach_key $channel $net]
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

    # Give a port that no device uses a short trunk of its own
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
}

# Label nets at the tops of their trunks, the first ports of them as ports in order
proc label_trunks {nets ports} {
    global trunk_x trunk_high wire_half
    set index 1
    foreach net $nets {
        if {![dict exists $trunk_x $net]} {
            error "layout: $net has no trunk"
        }
        set trunk [dict get $trunk_x $net]
        set top [dict get $trunk_high $net]
        box [grid [expr {$trunk - $wire_half}]]um [grid [expr {$top - $wire_half}]]um \
            [grid [expr {$trunk + $wire_half}]]um [grid [expr {$top + $wire_half}]]um
        label $net c metal4
        if {$index <= $ports} {
            port make $index
        }
        incr index
    }
}
