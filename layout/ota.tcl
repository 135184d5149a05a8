# OTA cell layout

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl
# Device sizes and finger counts come from the schematic's netlist (build/netlist/ota.spice), so a
# size change in xschem/ota.sch needs no edit here. Placement and wiring are set below.

source [file join [file dirname [file normalize [info script]]] cells.tcl]
begin_cell ota

# Mirrored nets, each left-hand net before its twin
set mirrors {outp outn ccp ccn o1n o1p o1n_drive o1p_drive dn dp inp inn}

# Split the input pair into quarters and size its dummies as one finger, and fold each nulling
# device into halves in two rows
# Each part takes its share of its device's fingers, so netgen merges the parts back in parallel.
set parts {
    M1_1 {M1 quarter} M1_2 {M1 quarter} M1_3 {M1 quarter} M1_4 {M1 quarter}
    M2_1 {M2 quarter} M2_2 {M2 quarter} M2_3 {M2 quarter} M2_4 {M2 quarter}
    DA {M1 finger} DB {M1 finger}
    M16pa {M16p half} M16pb {M16p half} M16na {M16n half} M16nb {M16n half}
}

# Place the devices
# Row order is bottom to top, the NMOS rows numbered down from the middle and the PMOS rows up
# from it. Each device lists the nets on its stripes from the left (drain, source alternate)
# and its gate. Every row is centred on the cell's vertical axis and drawn as its own mirror
# image, the n half's devices at the mirror places of their p twins, so that each mirrored net
# sees the wiring of its twin. A right-hand twin with an odd finger count lists its nets the
# other way round, so that its stripes mirror its twin's. The nulling devices fold into n4 and
# n3, a half of each in each row. The trim comparator nests about the axis with its reference
# pair outside its sense pair (Mr1 Ms3 ... Ms4 Mr2), and Mcl stands beside Mtr in p2. The input
# pair is common-centroid in quarters (M1 M2 M2 M1 M2 M1 M1 M2), which is also its own mirror
# image, between dummies in its own well on tail.
set rows {
    n4 {
        M16pb nmos {ccp o1n} vbr
        M16nb nmos {ccn o1p} vbr
    }
    n3 {
        M16pa nmos {ccp o1n} vbr
        M16na nmos {ccn o1p} vbr
    }
    n2 {
        M7p  nmos {outp vss} o1n
        M3   nmos {o1n_drive vss} vbn
        M4   nmos {o1p_drive vss} vbn
        M7n  nmos {outn vss} o1p
    }
    n1 {
        Mr1  nmos {cmref vss} vbo
        Ms3  nmos {trim vss} o1n
        Ms1  nmos {cmsense vss} o1n
        Mb1  nmos {dn vss} cmz
        Mz   nmos {cmz vss} cmz
        Mb2  nmos {vss dp} cmz
        Ms2  nmos {vss cmsense} o1p
        Ms4  nmos {vss trim} o1p
        Mr2  nmos {vss cmref} vbo
    }
    p1 {
        M6ap pmos {outp vdd} vbp
        M6bp pmos {outp vdd} vcmfb
        M1c  pmos {o1n_drive dn} vss
        M2c  pmos {o1p_drive dp} vss
        M6bn pmos {outn vdd} vcmfb
        M6an pmos {outn vdd} vbp
    }
    p2 {
        My   pmos {cmsense vdd} cmsense
        Mym  pmos {cmz vdd} cmsense
        M5   pmos {tail vdd} vbp
        Mcl  pmos {tsrc vdd} vbp
        Mtr  pmos {cmz tsrc} trim
        My2  pmos {cmref vdd} cmref
        Mym2 pmos {trim vdd} cmref
    }
    pair {
        DA   pmos {tail tail} tail
        M1_1 pmos {dn tail} inp
        M2_1 pmos {dp tail} inn
        M2_2 pmos {dp tail} inn
        M1_2 pmos {dn tail} inp
        M2_3 pmos {dp tail} inn
        M1_3 pmos {dn tail} inp
        M1_4 pmos {dn tail} inp
        M2_4 pmos {dp tail} inn
        DB   pmos {tail tail} tail
    }
}

# Leave room at the axis of the pair row for the crossings of dn and dp and of inp and inn
set space_after {M1_2 2.0}

# Tracks of each channel, nearest the row first
# A track written as two nets holds the first on the left half and the second on the right. The
# input pair's nets swap tracks at the axis, because both halves of the row hold both of them.
set channels {
    n4_sd     {vss {ccp ccn} {o1n o1p}}
    n4_gate   {vbr}
    n3_sd     {vss {ccp ccn} {o1n o1p}}
    n3_gate   {vbr}
    n2_sd     {vss {outp outn} {o1n_drive o1p_drive}}
    n2_gate   {vbn {o1n o1p}}
    n1_sd     {vss cmsense {dn dp} cmz cmref trim}
    n1_gate   {{o1n o1p} cmz vbo}
    p1_sd     {vdd {outp outn} {o1n_drive o1p_drive} {dn dp}}
    p1_gate   {vbp vcmfb vss}
    p2_sd     {vdd cmsense tail tsrc cmz cmref trim}
    p2_gate   {vbp cmsense trim cmref}
    pair_sd   {tail {dn dp} {dp dn}}
    pair_gate {{inp inn} {inn inp} tail}
}

# Trunks on Metal4 on the left, from the rows outwards, and their mirror image on the right
# Stage 1's outputs run apart, the drains (o1n_drive, o1p_drive) and the gates they feed (o1n, o1p),
# each a port, so that the level above joins them and a bench can open the pair. A net without a
# twin has a trunk on each side, and its tracks run across from one to the other.
set trunks {
    vss o1n_drive o1n dn tail cmz cmsense tsrc cmref trim vbn vbr vbp vbc vbo vcmfb inp ccp outp vdd
}

# Twin of a net, or the net itself
proc twin {net} {
    global mirrors
    set index [lsearch -exact $mirrors $net]
    if {$index < 0} {
        return $net
    }
    return [lindex $mirrors [expr {$index ^ 1}]]
}

# Whether a net is the right-hand one of a mirrored pair
proc right_hand {net} {
    global mirrors
    set index [lsearch -exact $mirrors $net]
    return [expr {$index >= 0 && $index % 2 == 1}]
}

# Where a net that swaps tracks meets the crossing at the axis, in one half
proc crossing {net half} {
    global axis
    if {[right_hand $net]} {
        return $axis
    }
    return [expr {$half eq "left" ? $axis - 0.6 : $axis + 0.6}]
}

# Half of the cell that a point lies in
proc side {x} {
    global axis
    return [expr {$x < $axis ? "left" : "right"}]
}

# Place one device of a row
proc place_device {row device x y} {
    global space_after
    lassign $device name type nets gate
    set count [fingers $name]
    set finger_width [expr {[size $name w] / $count}]
    if {$finger_width < 0.3} {
        error "layout: $name has fingers under 0.3 um, which this script does not contact"
    }
    lassign [transistor $name $type $finger_width [size $name l] $count 1 \
        $row $nets $gate $x $y] x1 y1 x2 y2
    if {[dict exists $space_after $name]} {
        set x2 [expr {$x2 + [dict get $space_after $name]}]
    }
    return [list $x2 $y2]
}
place_rows $rows 4 place_device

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
    foreach {name type nets gate} [dict get $rows $row] {
        select cell $name
        move ${shift}um 0um
    }
    dict set row_extent $row [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
}

# Place the trunks, the right-hand ones at the mirror places of their twins
set trunk_x [dict create]
set index 0
foreach net $trunks {
    set offset [expr {$widest / 2 + 2.2 + $index * $track_pitch}]
    dict set trunk_x [list left $net] [expr {$axis - $offset}]
    dict set trunk_x [list right [twin $net]] [expr {$axis + $offset}]
    incr index
}

# Split each channel's tracks by half
proc split_tracks {} {
    global track_y side_y
    set side_y [dict create]
    dict for {channel tracks} $track_y {
        dict for {entry track} $tracks {
            lassign $entry left_net right_net
            if {[llength $entry] == 1} {
                set right_net $left_net
            }
            dict set side_y $channel left $left_net $track
            dict set side_y $channel right $right_net $track
        }
    }
}
split_tracks

# Track of a net in a channel, in the half at x
proc track {channel net x} {
    global side_y
    set half [side $x]
    if {![dict exists $side_y $channel $half $net]} {
        error "layout: $net has no track in the $half half of $channel"
    }
    return [dict get $side_y $channel $half $net]
}

# Remember how far each track must reach in its half
set reaches [dict create]
proc mark {channel net x} {
    global reaches
    set key [list $channel [side $x] $net]
    if {[dict exists $reaches $key]} {
        lassign [dict get $reaches $key] low high
        dict set reaches $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reaches $key [list $x $x]
    }
}

# Wire the stripes and gates to their tracks
proc wire_halves {} {
    global placed row_channels stub_half axis
    dict for {name device} $placed {
        lassign $device row type count nets gate
        select cell $name
        lassign [box values] x1 y1 x2 y2

        set stripes [stripe_positions $name $count $x1 $x2]

        # Drop each stripe to its track below
        set index 0
        foreach {stripe_x stripe_y} $stripes {
            set net [lindex $nets [expr {$index % 2}]]
            set track [track ${row}_sd $net $stripe_x]
            rect metal1 [expr {$stripe_x - $stub_half}] [expr {$stripe_y - 0.45}] \
                [expr {$stripe_x + $stub_half}] $stripe_y
            rect metal2 [expr {$stripe_x - $stub_half}] [expr {$track - 0.15}] \
                [expr {$stripe_x + $stub_half}] $stripe_y
            via via2 $stripe_x $track
            mark ${row}_sd $net $stripe_x
            incr index
        }

        # Raise the gate to its track above
        # The generator contacts the gate at the first finger, so a device right of the axis
        # takes its contact at the last finger, the mirror place of its twin's.
        goto $name/G
        lassign [box values] gate_x gate_y
        if {($x1 + $x2) / 2 > $axis + 0.01} {
            set gate_x [expr {$x1 + $x2 - $gate_x}]
        }
        lassign [dict get $row_channels $row] row_bottom row_top
        set track [track ${row}_gate $gate $gate_x]
        rect metal1 [expr {$gate_x - $stub_half}] [expr {$gate_y - 0.05}] \
            [expr {$gate_x + $stub_half}] [expr {$row_top + 0.65}]
        via via1 $gate_x [expr {$row_top + 0.5}]
        rect metal2 [expr {$gate_x - $stub_half}] [expr {$row_top + 0.5}] \
            [expr {$gate_x + $stub_half}] [expr {$track + 0.15}]
        via via2 $gate_x $track
        mark ${row}_gate $gate $gate_x
    }
}
wire_halves

# Ring each row with ties, close around its devices
# NMOS rows get substrate ties, so every part of every NMOS lies within 20 um of one (LU.b).
# Each PMOS row gets well ties inside its own NWell, the input pair's on tail, the others on vdd.
# Both sides of a ring are tied to the supply track, so that the halves match.
foreach {row type net} {
    n4 nmos vss n3 nmos vss n2 nmos vss n1 nmos vss p1 pmos vdd p2 pmos vdd pair pmos tail
} {
    lassign [dict get $row_extent $row] x1 y1 x2 y2
    if {$type eq "nmos"} {
        lassign [span [list ${row}_sd ${row}_gate]] low high
        set top [expr {$high + 0.8}]
    } else {
        lassign [span ${row}_sd] low high
        set top [expr {$y2 + 1.2}]
    }
    set ring_left [expr {$x1 - 1.2}]
    set ring_right [expr {$x2 + 1.2}]
    box [grid $ring_left]um [grid [expr {$low - 0.8}]]um [grid $ring_right]um [grid $top]um
    if {$type eq "nmos"} {
        sg13g2::subconn_guard_draw
    } else {
        sg13g2::nwell_draw
    }
    set track [dict get $track_y ${row}_sd $net]
    foreach x [list $ring_left $ring_right] {
        via metal2 $x $track 0.25
        via via1 $x $track
        via via2 $x $track
    }
}

# Lay the strap channel and the capacitors above the rows
# Each plate drops to a Metal3 strap below the capacitors through a via stack at its lower
# edge. Ct sits on the axis between Ccp and Ccn, and each strap runs out to its own half's trunk.
set cap_gap 4.0
set cap_y [expr {$y + 8.0}]
set index 0
foreach entry {{outp outn} {ccp ccn} trim vdd vbc} {
    dict set track_y caps $entry [expr {$y + 1.0 + $index * $track_pitch}]
    incr index
}
split_tracks

# Generate one capacitor and move it so that one of its edges lies at x
proc place_cap {name edge x} {
    global cap_y
    box [grid $x]um [grid $cap_y]um [grid $x]um [grid $cap_y]um
    magic::gencell sg13g2::cap_cmim $name w [size $name w] l [size $name l] wmax 70 lmax 70
    select cell $name
    lassign [box values] x1 y1 x2 y2
    switch $edge {
        left {set shift [grid [expr {$x - $x1}]]}
        right {set shift [grid [expr {$x - $x2}]]}
        centre {set shift [grid [expr {$x - ($x1 + $x2) / 2}]]}
    }
    move ${shift}um 0um
    select cell $name
    return [box values]
}

# Run a plate's via stack down to its strap on Metal3
proc stack {net x y} {
    global wire_half
    set strap [track caps $net $x]
    rect metal4 [expr {$x - $wire_half}] [expr {$strap - $wire_half}] \
        [expr {$x + $wire_half}] [expr {$y + $wire_half}]
    via via3 $x $strap
    mark caps $net $x
}

# Drop a bottom plate on Metal5, a tab down to its stack
proc drop_bottom {net x bottom} {
    rect metal5 [expr {$x - 0.5}] [expr {$bottom - 2.5}] [expr {$x + 0.5}] [expr {$bottom + 0.3}]
    via via4 $x [expr {$bottom - 2.0}]
    stack $net $x [expr {$bottom - 2.0}]
}

# Drop a top plate on TopMetal1, a tab down past the bottom plate to its stack
proc drop_top {net x bottom} {
    rect metal6 [expr {$x - 1.0}] [expr {$bottom - 5.0}] [expr {$x + 1.0}] [expr {$bottom + 2.0}]
    via metal5 $x [expr {$bottom - 4.0}] 0.8
    via via5 $x [expr {$bottom - 4.0}] 0.5
    via via4 $x [expr {$bottom - 4.0}]
    stack $net $x [expr {$bottom - 4.0}]
}

# Mirror the compensation capacitors about Ct, their plates dropped near their inner edges
lassign [place_cap Ct centre $axis] ct_left ct_bottom ct_right
drop_bottom vdd [expr {$axis - 2.0}] $ct_bottom
drop_top trim [expr {$axis + 2.0}] $ct_bottom
set edge [expr {$ct_left - $cap_gap}]
lassign [place_cap Ccp right $edge] x1 bottom
drop_bottom ccp [expr {$edge - 3.0}] $bottom
drop_top outp [expr {$edge - 7.0}] $bottom
set edge [expr {$ct_right + $cap_gap}]
lassign [place_cap Ccn left $edge] x1 bottom
drop_bottom ccn [expr {$edge + 3.0}] $bottom
drop_top outn [expr {$edge + 7.0}] $bottom

# Run every track to its trunks
# A net without a twin runs from its left trunk to its right one. A mirrored net runs from its
# own half's trunk to its farthest stripe, and one that swaps tracks at the axis runs to the
# crossing there.
set trunk_low [dict create]
set trunk_high [dict create]
proc join_trunk {half net track} {
    global trunk_x trunk_low trunk_high
    via via3 [dict get $trunk_x [list $half $net]] $track
    set key [list $half $net]
    if {![dict exists $trunk_low $key] || $track < [dict get $trunk_low $key]} {
        dict set trunk_low $key $track
    }
    if {![dict exists $trunk_high $key] || $track > [dict get $trunk_high $key]} {
        dict set trunk_high $key $track
    }
}
proc track_rect {x1 x2 track} {
    global wire_half
    rect metal3 [expr {min($x1, $x2) - $wire_half}] [expr {$track - $wire_half}] \
        [expr {max($x1, $x2) + $wire_half}] [expr {$track + $wire_half}]
}
dict for {channel tracks} $track_y {
    dict for {entry track} $tracks {
        if {[llength $entry] == 1} {
            set net [lindex $entry 0]
            track_rect [dict get $trunk_x [list left $net]] [dict get $trunk_x [list right $net]] \
                $track
            join_trunk left $net $track
            join_trunk right $net $track
            continue
        }
        foreach half {left right} net $entry {
            set points {}
            if {[dict exists $reaches [list $channel $half $net]]} {
                lappend points {*}[dict get $reaches [list $channel $half $net]]
            }
            set other [expr {$half eq "left" ? "right" : "left"}]
            if {[dict exists $side_y $channel $other $net]} {
                lappend points [crossing $net $half]
            } elseif {![dict exists $trunk_x [list $half $net]]} {
                error "layout: $net reaches the $half half of $channel, away from its trunk"
            }
            if {[dict exists $trunk_x [list $half $net]]} {
                lappend points [dict get $trunk_x [list $half $net]]
                join_trunk $half $net $track
            }
            track_rect [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points] $track
        }
    }
}

# Cross the swapping nets at the axis
# The left net of the pair steps across on Metal2 and the right one on Metal3, each clear of the
# other's ends by 0.3 um.
dict for {channel tracks} $track_y {
    foreach net $mirrors {
        if {[right_hand $net]} {
            continue
        }
        if {![dict exists $side_y $channel left $net] || ![dict exists $side_y $channel right $net]} {
            continue
        }
        set from [dict get $side_y $channel left $net]
        set to [dict get $side_y $channel right $net]
        set low [expr {min($from, $to) - $wire_half}]
        set high [expr {max($from, $to) + $wire_half}]
        via via2 [expr {$axis - 0.6}] $from
        rect metal2 [expr {$axis - 0.6 - $wire_half}] $low [expr {$axis - 0.6 + $wire_half}] $high
        rect metal2 [expr {$axis - 0.6 - $wire_half}] [expr {$to - $wire_half}] \
            [expr {$axis + 0.6 + $wire_half}] [expr {$to + $wire_half}]
        via via2 [expr {$axis + 0.6}] $to
        rect metal3 [expr {$axis - $wire_half}] $low [expr {$axis + $wire_half}] $high
    }
}

# Draw the trunks, and a stub for a port that reaches no device
set last [tcl::mathfunc::max {*}[dict values $trunk_high]]
dict for {key x} $trunk_x {
    if {![dict exists $trunk_low $key]} {
        puts "layout: [lindex $key 1] reaches no device, its trunk on the [lindex $key 0] is a stub"
        dict set trunk_low $key [expr {$last - 1.0}]
        dict set trunk_high $key $last
    }
    rect metal4 [expr {$x - $wire_half}] [expr {[dict get $trunk_low $key] - $wire_half}] \
        [expr {$x + $wire_half}] [expr {[dict get $trunk_high $key] + $wire_half + 0.4}]
}

# Label the ports at the tops of their trunks, in the schematic's order
# A right-hand net is labelled on the right, every other net on the left.
set ports {
    vdd vss inp inn outp outn vcmfb vbp vbn vbr vbc vbo o1n_drive o1p_drive o1n o1p
}
set index 1
foreach net $ports {
    set half [expr {[right_hand $net] ? "right" : "left"}]
    set key [list $half $net]
    set x [dict get $trunk_x $key]
    set top [dict get $trunk_high $key]
    box [grid [expr {$x - $wire_half}]]um [grid [expr {$top - $wire_half}]]um \
        [grid [expr {$x + $wire_half}]]um [grid [expr {$top + $wire_half}]]um
    label $net c metal4
    port make $index
    incr index
}

end_cell
