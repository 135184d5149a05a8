# Bias cell schematic

# Usage: tclsh xschem/bias.tcl (from the project root)
# Writes xschem/bias.sch and xschem/bias.sym. The NMOS follow M13 (5u/1u) and the core PMOS M9
# (8u/0.5u); the note beside each device gives the reason for its size.
set directory [file dirname [info script]]
source [file join $directory schematic.tcl]
schematic::begin

# Place the ports
set y -400
foreach {symbol net} {iopin vdd iopin vss opin vbp opin vbn opin vbr opin vbc opin vcmi} {
    incr y 40
    schematic::port $symbol $net -400 $y
}

# Place the beta multiplier
schematic::text 0 -300 "beta multiplier" 0.3
schematic::pmos M10 0 -200 {n13 pg vdd vdd} 8u 0.5u -note "matches M9"
schematic::pmos M9 250 -200 {pg pg vdd vdd} 8u 0.5u -note "L 0.5u for ro of the mirror"
schematic::nmos M13 0 0 {n13 n13 vss vss} 5u 1u -note "Veff about 0.1 V at ID13"
schematic::nmos M15a 250 0 {pg n13 nrb vss} 5u 1u -note "four copies of M13"
schematic::nmos M15b 400 0 {pg n13 nrb vss} 5u 1u
schematic::nmos M15c 550 0 {pg n13 nrb vss} 5u 1u
schematic::nmos M15d 700 0 {pg n13 nrb vss} 5u 1u
schematic::rppd RB 250 200 {nrb vss} 1e-6 23u vss -note "RB about 5 kohm sets gm13 = 1/RB"

# Place the start-up leg
schematic::text 900 -300 "start-up" 0.3
schematic::pmos M20 900 -200 {kick vss vdd vdd} 0.15u 20u -note "weak pull-up, below 1 uA"
schematic::nmos M21 900 0 {kick n13 vss vss} 2u 0.5u -note "pulls kick low once n13 is up"
schematic::nmos M22 1150 -100 {pg kick vss vss} 0.5u 2u -note "long, so no leakage into pg once off"

# Place the reference outputs
schematic::text 0 400 "reference outputs" 0.3
schematic::nmos M30 0 600 {vbp n13 vss vss} 2.5u 1u -note "half of M13, same density"
schematic::pmos M31 0 450 {vbp vbp vdd vdd} 8u 0.5u \
    -note "half of M9's density, so the OTA's tail keeps its headroom at 1.08 V"
schematic::pmos M33a 250 450 {vbc vbp vdd vdd} 16u 0.5u -fingers 2 -note "M6a over eight"
schematic::pmos M33b 400 450 {vbc vbc vdd vdd} 8u 0.5u -note "M6b over eight"
schematic::nmos M32 250 600 {vbc n12 vss vss} 23.4u 1u -fingers 2 \
    -note "M7 over eight in two fingers, trimmed so that M6b at vbc supplies what M7 draws at every corner"
schematic::pmos M34 500 450 {vbn pg vdd vdd} 8u 0.5u -note "one ID13"
schematic::nmos M35 500 600 {vbn vbn vss vss} 20u 2u \
    -note "long, and the low density keeps M3 and M4 saturated under o1"
schematic::pmos M36a 750 450 {vcmi pg vdd vdd} 8u 0.5u -note "twice ID13 keeps vcmi near 3 kohm"
schematic::pmos M36b 900 450 {vcmi pg vdd vdd} 8u 0.5u
schematic::nmos M37 750 600 {vcmi vcmi vss vss} 9u 2u \
    -note "VGS about 0.4 V, centres stage 1's headroom between its tail and M1"
schematic::mim C1 900 650 {vcmi vss} 40e-6 40e-6 -note "decouples vcmi against sampler kicks"

# Place the nulling bias stack
schematic::text 1100 400 "nulling bias stack" 0.3
schematic::pmos M11 1100 450 {vbr pg vdd vdd} 8u 0.5u
schematic::nmos M18 1100 600 {vbr vbr n12 vss} 2.5u 1u \
    -note "half of M13, twice its density, sets Veff16"
schematic::nmos M12 1100 750 {n12 n12 vss vss} 10u 1u \
    -note "M7 density, half of M13's, so n12 = VGS7"

# Write the sheet and its symbol
schematic::write [file join $directory bias.sch]
schematic::write_symbol [file join $directory bias.sym]
