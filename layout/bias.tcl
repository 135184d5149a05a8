# Bias cell layout

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bias.tcl
# Device sizes come from the schematic's netlist (build/netlist/bias.spice), so a size change in
# xschem/bias.sch needs no edit here. Fingers, placement and wiring are set below.

source [file join [file dirname [file normalize [info script]]] cells.tcl]
begin_cell bias

# Size a dummy as the device that it flanks
set parts {DL {M13 whole} DR {M13 whole}}

# Run every track of a net as far as the net reaches in any channel
set track_reach net

# Place the devices
# Row order is bottom to top. Each device lists its fingers and the nets on its stripes from the
# left (drain, source alternate) and its gate. Stripes of a multi-finger device alternate, so
# an even finger count puts the drain on both ends. M13 sits in the middle of its four M15,
# between shorted dummies (DL, DR), and each mirror's devices stand side by side in one
# orientation. RB lies along the beta multiplier's row, with its ends on nrb and vss.
set rows {
    n2 {
        M35  nmos 1 {vbn vss} vbn
        M12  nmos 1 {vbo vss} vbo
        M32  nmos 3 {vbc vss} vbo
        M18  nmos 5 {vbr vbo} vbr
        M30  nmos 1 {vbp vss} n13
        M36a nmos 1 {vcmi vss} n13
        M36b nmos 1 {vcmi vss} n13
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
        RB   rppd 1 {nrb vss} {}
    }
    p {
        M31  pmos 2 {vbp vdd} vbp
        M11  pmos 2 {vbr vdd} vbp
        M33a pmos 2 {vbc vdd} vbp
        M33b pmos 1 {vbc vdd} vbc
        M34  pmos 1 {vbn vdd} pg
        M10  pmos 1 {n13 vdd} pg
        M9   pmos 1 {pg vdd} pg
        M37  pmos 1 {vcmi vdd} vcmi
        M20  pmos 1 {kick vdd} vss
    }
}

# Tracks of each channel, nearest the row first
set channels {
    n2_sd   {vss vbo vbr vbc vbp vbn vcmi kick pg}
    n2_gate {vbo vbr n13 vbn kick}
    n1_sd   {vss n13 pg nrb}
    n1_gate {n13 vss}
    p_sd    {vdd vbp vbr vbc vbn n13 pg vcmi kick}
    p_gate  {vss vbp vbc pg vcmi}
}

# Trunks on Metal4 to the right, left to right
set trunks {vss vbo nrb kick n13 pg vbr vbn vbp vbc vcmi vdd}

# Place one device of a row
proc place_device {row device x y} {
    global own_gate
    lassign $device name type fingers nets gate

    # Lay the resistor on its side
    if {$type eq "rppd"} {
        box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        magic::gencell sg13g2::rppd $name w [size $name w] l [size $name l] b 0 bar 0 guard 0
        select cell $name
        rotate 90
        lassign [box values] x1 y1 x2 y2
        move [grid [expr {$x - $x1}]]um [grid [expr {$y + 0.6 - $y1}]]um
        select cell $name
        lassign [box values] x1 y1 x2 y2
        return [list $x2 $y2]
    }

    # Stop on a finger count that differs from the schematic's
    # LVS merges fingers, so it would pass a device whose finger width, and with it its current at
    # a given gate voltage, is not the one simulated.
    if {$fingers != [fingers $name]} {
        error "layout: $name has $fingers fingers here and [fingers $name] in the netlist"
    }
    set finger_width [expr {[size $name w] / $fingers}]
    set contact [expr {$finger_width >= 0.3}]
    lassign [transistor $name $type $finger_width [size $name l] $fingers $contact \
        $row $nets $gate $x $y] x1 y1 x2 y2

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
    return [list $x2 $y2]
}
place_rows $rows 5 place_device

# Place the trunks beyond the widest row
set right 0
dict for {row extent} $row_extent {
    set right [expr {max($right, [lindex $extent 2])}]
}
place_trunks [expr {$right + $device_gap}]

wire_devices

# Drop RB's ends to their tracks
foreach {terminal net} {R1 nrb R2 vss} {
    goto RB/$terminal
    lassign [box values] pad_x pad_y
    set track [dict get $track_y n1_sd $net]
    rect metal2 [expr {$pad_x - $stub_half}] [expr {$track - $wire_half}] \
        [expr {$pad_x + $stub_half}] $pad_y
    via via2 $pad_x $track
    reach n1_sd $net $pad_x
}

# Ring the NMOS rows with substrate ties
# The left side of each ring meets the supply tracks, where a via stack ties it.
set ring_left [expr {$left - 1.2}]
lassign [span {n2_sd n2_gate n1_sd n1_gate}] low high
tie_ring nmos vss $ring_left [expr {$low - 0.8}] [expr {$right + $device_gap + 1.0}] \
    [expr {$high + 0.8}] {n2_sd n1_sd}

# Ring the PMOS row with well ties inside one NWell
lassign [span {p_sd}] low high
lassign [dict get $row_extent p] x1 y1 x2 y2
tie_ring pmos vdd $ring_left [expr {$low - 0.8}] [expr {$x2 + 0.6}] [expr {$y2 + 1.2}] {p_sd}

run_trunks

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
label_trunks {vdd vss vbp vbn vbr vbc vcmi vbo n13 pg kick nrb} 8

end_cell
