# OTA schematic

# Usage: tclsh xschem/ota.tcl (from the project root)
# Writes xschem/ota.sch and xschem/ota.sym. The PMOS current sources are whole units of M9,
# 8u/0.5u with one ID13 each from vbp; the note beside each device gives the reason for its size.
set directory [file dirname [info script]]
source [file join $directory schematic.tcl]
schematic::begin

# Size PMOS units
proc pmos_units {count} {
    return [list [expr {8 * $count}]u 0.5u]
}

# Keep a note for the p side only
proc p_side {side note} {
    return [expr {$side eq "p" ? $note : ""}]
}

# Place the ports
set y -400
foreach {symbol net} {
    iopin vdd iopin vss ipin inp ipin inn opin outp opin outn
    ipin vcmfb ipin vbp ipin vbn ipin vbr ipin vbc opin cmsense ipin cmgate
} {
    incr y 40
    schematic::port $symbol $net -400 $y
}

# Place the input pair and tail
schematic::text 0 -450 "input pair and tail" 0.3
schematic::pmos M5 0 -350 {tail vbp vdd vdd} {*}[pmos_units 18] -fingers 18 \
    -note "18 units of M9 from vbp"
schematic::pmos M1 -150 -200 {dn inp tail vdd} 72u 0.3u -fingers 4 \
    -note "short for low input capacitance"
schematic::pmos M2 150 -200 {dp inn tail vdd} 72u 0.3u -fingers 4
schematic::pmos M1c -150 -100 {o1n vss dn vdd} 40u 0.5u -fingers 2 \
    -note "gate on vss, source sits at VSG above o1"
schematic::pmos M2c 150 -100 {o1p vss dp vdd} 40u 0.5u -fingers 2

# Place the cascode loads
schematic::text 0 -100 "cascode loads with CM sinks" 0.3
schematic::nmos M3c -150 50 {o1n vbn kn vss} 20u 0.5u -fingers 2 -note "wide-swing cascode on vbn"
schematic::nmos M4c 150 50 {o1p vbn kp vss} 20u 0.5u -fingers 2
schematic::nmos M3 -150 150 {kn cmz vss vss} 45u 1u -fingers 3 -note "long for ro, 9/4 of Mz"
schematic::nmos M4 150 150 {kp cmz vss vss} 45u 1u -fingers 3

# Place the stage-1 CM loop
schematic::text 500 -450 "stage-1 CM loop" 0.3
schematic::nmos Ms1 450 150 {cmsense o1n vss vss} 5u 1u -note "M7 density, holds o1 at VGS7"
schematic::nmos Ms2 650 150 {cmsense o1p vss vss} 5u 1u
schematic::pmos My 450 -350 {cmsense cmsense vdd vdd} 16u 0.5u
schematic::pmos Mym 650 -350 {cmz cmgate vdd vdd} 16u 0.5u \
    -note "half of the Mz current, gate joined to cmsense outside so the loop breaks at a node"
schematic::pmos M0 850 -350 {cmz vbp vdd vdd} 16u 0.5u -note "fixed half from vbp"
schematic::nmos Mz 850 150 {cmz cmz vss vss} 20u 1u -fingers 2

# Place the output stage, one side at a time
schematic::text 1100 -450 "output stage" 0.3
foreach {side o1 out x} {p o1n outp 1100 n o1p outn 1500} {
    schematic::pmos M6a$side $x -350 [list $out vbp vdd vdd] {*}[pmos_units 8] -fingers 8 \
        -note [p_side $side "fixed part"]
    schematic::pmos M6b$side [expr {$x + 200}] -350 [list $out vcmfb vdd vdd] {*}[pmos_units 8] \
        -fingers 8 -note [p_side $side "CMFB part, nominal at vbc"]
    schematic::nmos M7$side $x 150 [list $out $o1 vss vss] 80u 1u -fingers 4 \
        -note [p_side $side "16 x M12 density"]
    schematic::nmos M16$side [expr {$x + 200}] 0 [list cc$side vbr $o1 vss] 11u 1u \
        -note [p_side $side "Ron about 1.1 kohm at tt, zero near 1.2 ft at gain 1"]
    schematic::mim Cc$side [expr {$x + 300}] 150 [list $out cc$side] 31.6e-6 31.6e-6 \
        -note [p_side $side "1.5 pF"]
}

# Place the wire loads
schematic::text 0 400 "wire load estimate" 0.3
set i 0
foreach {net value} {
    tail 5f dn 3f dp 3f o1n 5f o1p 5f kn 2f kp 2f cmsense 3f
    cmz 3f ccp 3f ccn 3f outp 10f outn 10f inp 5f inn 5f
} {
    schematic::wire_load Cw[expr {$i + 1}] [expr {100 * $i}] 500 $net $value
    incr i
}

# Write the sheet and its symbol
schematic::write [file join $directory ota.sch]
schematic::write_symbol [file join $directory ota.sym]
