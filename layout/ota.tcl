# OTA cell layout

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl
# Device sizes and finger counts come from the schematic's netlist (build/netlist/ota.spice), so a
# size change in xschem/ota.sch needs no edit here. Placement and wiring are set below.

source [file join [file dirname [file normalize [info script]]] cells.tcl]
begin_cell ota

# Split the input pair into halves and size its dummies as one finger, and fold each nulling
# device into halves in two rows
# Each half takes half of its device's fingers, so netgen merges the halves back in parallel.
set parts {
    M1a {M1 half} M1b {M1 half} M2a {M2 half} M2b {M2 half}
    DA {M1 finger} DB {M1 finger}
    M16pa {M16p half} M16pb {M16p half} M16na {M16n half} M16nb {M16n half}
}

# Place the devices
# Row order is bottom to top, the NMOS rows numbered down from the middle and the PMOS rows up
# from it. Each device lists the nets on its stripes from the left (drain, source alternate)
# and its gate. Every row is centred on the cell's vertical axis, and the p and n halves of
# stage 2 sit at mirror places in their rows. The nulling devices fold into n4 and n3, a half of
# each in each row. Each mirror's devices stand side by side in one orientation. The trim
# comparator stands together in n1 with its reference pair outside its sense pair
# (Mr1 Ms3 Ms4 Mr2), and Mcl beside Mtr in p2. The input pair is common-centroid
# (M1a M2a M2b M1b) between dummies in its own well on tail.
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
        Ms1  nmos {cmsense vss} o1n
        Mb1  nmos {dn vss} cmz
        Mz   nmos {cmz vss} cmz
        Mb2  nmos {dp vss} cmz
        Ms2  nmos {cmsense vss} o1p
        Mr1  nmos {cmref vss} vbo
        Ms3  nmos {trim vss} o1n
        Ms4  nmos {trim vss} o1p
        Mr2  nmos {cmref vss} vbo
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
        M1a  pmos {dn tail} inp
        M2a  pmos {dp tail} inn
        M2b  pmos {dp tail} inn
        M1b  pmos {dn tail} inp
        DB   pmos {tail tail} tail
    }
}

# Tracks of each channel, nearest the row first
set channels {
    n4_sd     {vss ccp o1n o1p ccn}
    n4_gate   {vbr}
    n3_sd     {vss ccp o1n o1p ccn}
    n3_gate   {vbr}
    n2_sd     {vss outp o1n_drive o1p_drive outn}
    n2_gate   {vbn o1n o1p}
    n1_sd     {vss cmsense dn cmz dp cmref trim}
    n1_gate   {o1n cmz o1p vbo}
    p1_sd     {vdd outp o1n_drive dn dp o1p_drive outn}
    p1_gate   {vbp vcmfb vss}
    p2_sd     {vdd cmsense tail tsrc cmz cmref trim}
    p2_gate   {vbp cmsense trim cmref}
    pair_sd   {tail dn dp}
    pair_gate {inp inn tail}
}

# Trunks on Metal4 to the right, left to right
# Stage 1's outputs run apart, the drains (o1n_drive, o1p_drive) and the gates they feed (o1n, o1p),
# each a port, so that the level above joins them and a bench can open the pair.
set trunks {
    vss o1n_drive o1p_drive o1n o1p dn dp tail cmz cmsense tsrc cmref trim vbn vbr vbp vbc vbo vcmfb
    inp inn ccp ccn outp outn vdd
}

# Place one device of a row
proc place_device {row device x y} {
    lassign $device name type nets gate
    set count [fingers $name]
    set finger_width [expr {[size $name w] / $count}]
    if {$finger_width < 0.3} {
        error "layout: $name has fingers under 0.3 um, which this script does not contact"
    }
    lassign [transistor $name $type $finger_width [size $name l] $count 1 \
        $row $nets $gate $x $y] x1 y1 x2 y2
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
place_trunks [expr {$left + $widest}]

wire_devices

# Ring each row with ties, close around its devices
# NMOS rows get substrate ties, so every part of every NMOS lies within 20 um of one (LU.b).
# Each PMOS row gets well ties inside its own NWell, the input pair's on tail, the others on vdd.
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
    tie_ring $type $net [expr {$x1 - 1.2}] [expr {$low - 0.8}] [expr {$x2 + 1.0}] $top ${row}_sd
}

# Lay the capacitors above the rows
# Each plate drops to a Metal3 strap below the capacitors through a via stack at its lower
# edge, because the trunks lie to the right and the straps of Ccp and Ccn must pass under the
# capacitors to their right.
set cap_gap 4.0
set cap_y [expr {$y + 8.0}]
set strap_y [dict create]
set index 0
foreach net {outp ccp ccn outn trim vdd} {
    dict set strap_y $net [expr {$y + 1.0 + $index * $track_pitch}]
    incr index
}

# Place one capacitor with its edge nearest the axis at a given x, and drop its plates
proc place_cap {name top bottom side edge} {
    global cap_y strap_y track_y wire_half
    set x [expr {$side < 0 ? $edge - [size $name w] - 1.2 : $edge}]
    box [grid $x]um [grid $cap_y]um [grid $x]um [grid $cap_y]um
    magic::gencell sg13g2::cap_cmim $name w [size $name w] l [size $name l] wmax 70 lmax 70
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set shift [grid [expr {$side < 0 ? $edge - $x2 : $edge - $x1}]]
    move ${shift}um 0um
    select cell $name
    lassign [box values] x1 y1 x2 y2

    # Drop the plates near the edge, mirrored
    set bottom_x [expr {$edge + $side * 3.0}]
    set top_x [expr {$edge + $side * 7.0}]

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
    return [list $x1 $y1 $x2 $y2]
}

# Mirror the compensation capacitors about the axis, with Ct to the right of Ccn above the trunks
place_cap Ccp outp ccp -1 [expr {$axis - $cap_gap / 2}]
lassign [place_cap Ccn outn ccn 1 [expr {$axis + $cap_gap / 2}]] ccn_left ccn_bottom ccn_right
place_cap Ct trim vdd 1 [expr {$ccn_right + $cap_gap}]

run_trunks

# Label the ports on their trunks, in the schematic's order
set ports {
    vdd vss inp inn outp outn vcmfb vbp vbn vbr vbc vbo o1n_drive o1p_drive o1n o1p
}
label_trunks $ports [llength $ports]

end_cell
