# OTA schematic

# Usage: tclsh xschem/ota.tcl (from the project root)
# Writes xschem/ota.sch and xschem/ota.sym. The PMOS current sources on vbp are whole units of M31,
# 16u/0.5u with one ID13 each; the note beside each device gives the reason for its size.
set directory [file dirname [info script]]
source [file join $directory schematic.tcl]
schematic::begin

# Size PMOS units
proc pmos_units {count} {
    return [list [expr {16 * $count}]u 0.5u]
}

# Keep a note for the p side only
proc p_side {side note} {
    return [expr {$side eq "p" ? $note : ""}]
}

# Place the ports
# Stage 1's outputs come out twice, the drains (o1n_drive, o1p_drive) and the gates they feed (o1n,
# o1p), joined one level up, because every CM path of stage 1 passes there and a bench can open
# stage 1's CM loop at that pair.
set y -400
foreach {symbol net} {
    iopin vdd iopin vss ipin inp ipin inn opin outp opin outn
    ipin vcmfb ipin vbp ipin vbn ipin vbr ipin vbc
    opin o1n_drive opin o1p_drive ipin o1n ipin o1p
} {
    incr y 40
    schematic::port $symbol $net -400 $y
}

# Place the input pair and tail
schematic::text 0 -450 "input pair and tail" 0.3
schematic::pmos M5 0 -350 {tail vbp vdd vdd} {*}[pmos_units 18] -fingers 36 \
    -note "18 units of M31 from vbp"
schematic::pmos M1 -150 -200 {dn inp tail tail} 192u 0.3u -fingers 24 \
    -note "well on tail, near weak inversion, so the tail keeps 50 mV at 1.08 V"
schematic::pmos M2 150 -200 {dp inn tail tail} 192u 0.3u -fingers 24
schematic::pmos M1c -150 -100 {o1n_drive vss dn vdd} 32u 0.5u -fingers 4 \
    -note "gate on vss, sets dn between the pair's and its own headroom"
schematic::pmos M2c 150 -100 {o1p_drive vss dp vdd} 32u 0.5u -fingers 4

# Place the bleeds and loads
schematic::text 0 -100 "bleeds and single-device loads" 0.3
schematic::nmos Mb1 -350 -50 {dn cmz vss vss} 9u 2u -fingers 3 \
    -note "takes most of ID1 at dn, the CM loop sets how much; high Veff keeps its noise low"
schematic::nmos Mb2 350 -50 {dp cmz vss vss} 9u 2u -fingers 3
schematic::nmos M3 -150 150 {o1n_drive vbn vss vss} 40u 2u -fingers 4 \
    -note "two units of M35, the only device under o1"
schematic::nmos M4 150 150 {o1p_drive vbn vss vss} 40u 2u -fingers 4

# Place the stage-1 CM loop
schematic::text 500 -450 "stage-1 CM loop" 0.3
schematic::nmos Ms1 450 150 {cmsense o1n vss vss} 10.8u 1u \
    -note "M12 density, 8% wider for its larger VDS, holds o1 at VGS7"
schematic::nmos Ms2 650 150 {cmsense o1p vss vss} 10.8u 1u
schematic::pmos My 450 -350 {cmsense cmsense vdd vdd} 16u 0.5u -fingers 2
schematic::pmos Mym 650 -350 {cmz cmsense vdd vdd} 16u 0.5u -fingers 2 -note "copies the sensed current"
schematic::nmos Mz 850 150 {cmz cmz vss vss} 3u 2u -note "a third of the bleeds"

# Place the output stage, one side at a time
schematic::text 1100 -450 "output stage" 0.3
foreach {side o1 out x} {p o1n outp 1100 n o1p outn 1500} {
    schematic::pmos M6a$side $x -350 [list $out vbp vdd vdd] {*}[pmos_units 8] -fingers 16 \
        -note [p_side $side "fixed part"]
    schematic::pmos M6b$side [expr {$x + 200}] -350 [list $out vcmfb vdd vdd] 64u 0.5u \
        -fingers 8 -note [p_side $side "CMFB part, eight times the vbc replica"]
    schematic::nmos M7$side $x 150 [list $out $o1 vss vss] 160u 1u -fingers 8 \
        -note [p_side $side "16 x M12, low density keeps 0.24 V of swing at 85 C"]
    schematic::nmos M16$side [expr {$x + 200}] 0 [list cc$side vbr $o1 vss] 8.2u 0.7u -fingers 3 \
        -note [p_side $side "fingers near M18's width, L sets the zero at 1.1 to 1.4 times the gain-1 crossover"]
    schematic::mim Cc$side [expr {$x + 300}] 150 [list $out cc$side] 31.6e-6 31.6e-6 \
        -note [p_side $side "1.5 pF"]
}

# Write the sheet and its symbol
schematic::write [file join $directory ota.sch]
schematic::write_symbol [file join $directory ota.sym]
