# hodo-gain

hodo-gain is a fully differential switched-capacitor programmable-gain amplifier on IHP SG13G2. It is
the front-end PGA of a 12-bit converter clocked at 2 MS/s, runs from one 1.2 V supply (1.08 to 1.32 V,
-40 to 85 C) on sg13_lv devices, and has gains of 1, 2, 4 and 8 set by static pins. Its main figure is
0.1% settling of a gain-8 step within 150 ns at every corner.

The input is sampled on the bottom plates of a cap_cmim array during p1 and moved onto a fixed
feedback capacitor during p2, so the output in p2 is G times the sampled input. The amplifier is a
PMOS-input two-stage Miller OTA whose nulling resistors are triode sg13_lv devices. Their gate bias
comes from the same constant-gm beta-multiplier that sets every transconductance, so gm7 times RC,
and with it the nulling zero's place against the unity-gain frequency, is fixed by W/L ratios over
process and temperature. A switched-capacitor CMFB holds the output common mode, and a small block of
logic registers the gain code and gates the phases onto the switches.

```
 inp ──┐   ┌───────────────────────┐  sump   ┌──────────────┐  outp ──┬── 1 pF next stage
       ├──►│ sampler (p side)      ├────────►│              ├──────►  │
 vcm ──┤   │ 1+1+2+4 x Cu, Cf = Cu │◄────────┤     ota      │◄── Cf ──┘
       ├──►│ sampler (n side)      ├────────►│  two-stage,  ├──────►  outn ── 1 pF
 inn ──┘   └───────▲───────────────┘  sumn   │  triode RC   │
                   │ switch controls         └──▲───────▲───┘
 p1 p1e p2 p2e ─►┌─┴────────┐                   │vcmfb  │ vbp vbn vbr vbc
 g1 g0 rst_n ───►│ pga_ctrl │   ┌──────┐        │       │
                 └──────────┘   │ cmfb ├────────┘  ┌────┴───────────────┐
                  outp outn vcm►│  SC  │◄── vbc ───┤ bias: constant-gm, │
                                └──────┘           │ start-up, vcmi     │
                                                   └────────────────────┘
```

## Results

RESULTS_PLACEHOLDER

## Use

You need ngspice, xschem, Yosys, Magic, KLayout's Python module, Tcl with tcllib, the IHP SG13G2 kit
under `PDK_ROOT` and the sign-off command `signoff`. The last line that `signoff run` prints decides:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in
`signoff/pending`.

```
make bench CORNER=ss GAIN=8   # steps the output by 1 V differential and prints the settling
make test                     # unit tests, then signoff run on every configuration in signoff/
```

`make loop GAIN=1` prints the differential and common-mode phase margins by return ratio. `make
netlist` and `make logic` write the leaf cells' netlists and the logic's gate netlist under `build/`,
and `make layout` draws the OTA and the bias into `build/gds/`. `make crossings` runs each block's
shortest bench at the corners where the ranges cross (see the crossings record in `doc/`). `make
model-check` and `make sweep-thd` stop with a message, because those parts are not built yet.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/pga.toml | models | every row of the specification, on the whole PGA with the OTA and bias extracted |
| signoff/ota.toml | analog | the drawn OTA: DRC, LVS, its gain-1 margin extracted, LU.b |
| signoff/bias.toml | analog | the drawn bias: DRC, LVS, its start-up extracted, LU.b, two planted faults |
| signoff/schematic.toml | models | device operating points that need the schematic's device names (saturation margins, Veff16, gm7 R16, the zero against the crossover) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential input, sampled in p1 |
| outp, outn | output | differential output, valid at the end of p2; drives 1 pF per side |
| vcm | input | the converter's common-mode reference, vdd/2 |
| p1, p2 | input | non-overlapping phases at 2 MS/s, about 235 ns wide with 5 ns or more between them |
| p1e, p2e | input | copies of p1 and p2 whose falling edges lead by about 3 ns |
| g1, g0 | input | gain code, registered on the falling edge of p2 |
| rst_n | input | reset, active low; clears the code to gain 1, opens the input switches, and closes the summing-node reset, the output short, both CMFB switch sets (vcmfb joined to vbc) and Cf's plate switches (outputs held at vcm), so the output CM starts settled |

| g1 g0 | Gain | Capacitor groups | Cs per side |
|---|---|---|---|
| 0 0 | 1 | A | 375 fF |
| 0 1 | 2 | A B | 750 fF |
| 1 0 | 4 | A B C | 1.5 pF |
| 1 1 | 8 | A B C D | 3 pF |

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | leaf cells (bias, ota, cmfb, sampler) with the Tcl scripts that type them out |
| layout | Magic Tcl scripts that draw the OTA and the bias on the kit's generators, their shared part, the EXTBlock step and the picture script |
| spice | the hand-written top level |
| rtl, logic | pga_ctrl in SystemVerilog, its synthesis script and the script that writes its SPICE netlist |
| benches | ngspice testbenches, one for each row, and block benches |
| tools | the THD spectrum, the open-loop netlist for the loop and noise benches, the LU.b measurement, the bench timer |
| tests | unit tests (`tclsh tests/all.tcl`) and their cases |
| signoff | the sign-off configurations, the locked limits, the crossing corners and the pending list |
| doc | design review, design failures, crossings, CI time, layout pictures |
