# hodo-gain

hodo-gain is a fully differential switched-capacitor programmable-gain amplifier on IHP SG13G2. It is
the front-end PGA of a 12-bit converter clocked at 2 MS/s, runs from one 1.2 V supply (1.08 to 1.32 V,
-40 to 85 C) on sg13_lv devices, and has gains of 1, 2, 4 and 8 set by static pins. Its main figure is
0.1% settling of a gain-8 step within 150 ns at every corner.

The input is sampled on the bottom plates of a cap_cmim array during p1 and moved onto a fixed
feedback capacitor during p2, when the two sides' bottom plates are joined, so the output in p2 is G
times the sampled input and an input CM offset stays off the summing nodes. The amplifier is a
PMOS-input two-stage Miller OTA whose nulling resistors are triode sg13_lv devices. Their gate bias
comes from a stack in the same constant-gm beta-multiplier that sets every transconductance, and a
slow trim in stage 1's common-mode loop holds stage 1's output at vbo, the gate voltage of that
stack's M12, so that stage 2's M7 runs at a fixed multiple of the bias current and gm7 times R16 is
set by W/L ratios: it stays within 4.9% of its mean over the five corners (the schematic's rows in
the CI run below). The zero sits at 2.7 to 3.7 times the gain-1 crossover, and that ratio still
moves with the MIM capacitors' corner, because the feedback factor weighs the MIM Cs and Cf against
the input pair's gate capacitance (see the design failures). A switched-capacitor CMFB holds the output common mode, and a small block of logic
registers the gain code and gates the phases onto the switches.

```
 inp ──┐   ┌───────────────────────┐  sump   ┌──────────────┐  outp ──┬── 1 pF next stage
       ├──►│ sampler (p side)      ├────────►│              ├──────►  │
 vcm ──┤   │ 1+1+2+4 x Cu, Cf = Cu │◄────────┤     ota      │◄── Cf ──┘
       ├──►│ sampler (n side)      ├────────►│  two-stage,  ├──────►  outn ── 1 pF
 inn ──┘   └───────▲───────────────┘  sumn   │  triode RC   │
                   │ switch controls         └──▲───────▲───┘
 p1 p1e p2 p2e ─►┌─┴────────┐                   │vcmfb  │ vbp vbn vbr vbc vbo
 g1 g0 rst_n ───►│ pga_ctrl │   ┌──────┐        │       │
                 └──────────┘   │ cmfb ├────────┘  ┌────┴───────────────┐
                  outp outn vcm►│  SC  │◄── vbc ───┤ bias: constant-gm, │
                                └──────┘           │ start-up, vcmi,    │
                                                   │ nulling stack      │
                                                   └────────────────────┘
```

## Results

The tables are `spec/table.md` of each configuration in one CI run, at the five corners of the
locked limits (tt, ss, ss_cold, ff, ff_hot), gain error at gain 8 with ten mismatch samples at each.
`tools/results.py` copies them here and into the datasheet in `doc/`, and each table
names the run it comes from. The Status column says where each figure comes from. The design is the
one of that run.

### Whole PGA

<!-- results pga -->
From the CI run of 2026-12-26 on commit f0a3f00 (make test on a clean clone with an empty HOME, signoff 1.6c, 3,656 s).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error (slope of a positive and a negative input) of the whole PGA at 2 MS/s, each gain, typical corner | at most 1 | 0.31752 | % | tt gain=8 | 0.12063 | 0.31752 | met, OTA and bias extracted |
| Gain error (slope of a positive and a negative input) of the whole PGA at 2 MS/s, each gain | at most 1 | 0.44911 | % | ff_hot gain=8 | 0.09435 | 0.44911 | met, OTA and bias extracted |
| Supply power of the whole PGA at 2 MS/s | at most 2.4 | 1.8239 | mW | tt gain=8 | 1.8239 | 1.8239 | met, OTA and bias extracted |
| Settling of a 1 V differential step to within 1 mV, gain 8 | at most 150 | 120.67 | ns | ss | 87.613 | 120.67 | met, OTA and bias extracted |
| Differential phase margin, gain 1, tt | at least 60 | 86.046 | deg | tt gain=1 | 86.046 | 86.046 | met, OTA and bias extracted |
| Differential phase margin, gain 1, ss | at least 60 | 89.95 | deg | ss gain=1 | 89.95 | 89.95 | met, OTA and bias extracted |
| Differential phase margin, gain 1, ss_cold | at least 60 | 89.395 | deg | ss_cold gain=1 | 89.395 | 89.395 | met, OTA and bias extracted |
| Differential phase margin, gain 1, ff | at least 60 | 83.371 | deg | ff gain=1 | 83.371 | 83.371 | met, OTA and bias extracted |
| Differential phase margin, gain 1, ff_hot | at least 60 | 87.105 | deg | ff_hot gain=1 | 87.105 | 87.105 | met, OTA and bias extracted |
| Differential phase margin, gain 2, tt | at least 60 | 87.212 | deg | tt gain=2 | 87.212 | 87.212 | met, OTA and bias extracted |
| Differential phase margin, gain 2, ss | at least 60 | 90.313 | deg | ss gain=2 | 90.313 | 90.313 | met, OTA and bias extracted |
| Differential phase margin, gain 2, ss_cold | at least 60 | 90.004 | deg | ss_cold gain=2 | 90.004 | 90.004 | met, OTA and bias extracted |
| Differential phase margin, gain 2, ff | at least 60 | 84.886 | deg | ff gain=2 | 84.886 | 84.886 | met, OTA and bias extracted |
| Differential phase margin, gain 2, ff_hot | at least 60 | 88.258 | deg | ff_hot gain=2 | 88.258 | 88.258 | met, OTA and bias extracted |
| Differential phase margin, gain 4, tt | at least 60 | 88.262 | deg | tt gain=4 | 88.262 | 88.262 | met, OTA and bias extracted |
| Differential phase margin, gain 4, ss | at least 60 | 90.423 | deg | ss gain=4 | 90.423 | 90.423 | met, OTA and bias extracted |
| Differential phase margin, gain 4, ss_cold | at least 60 | 90.282 | deg | ss_cold gain=4 | 90.282 | 90.282 | met, OTA and bias extracted |
| Differential phase margin, gain 4, ff | at least 60 | 86.483 | deg | ff gain=4 | 86.483 | 86.483 | met, OTA and bias extracted |
| Differential phase margin, gain 4, ff_hot | at least 60 | 89.143 | deg | ff_hot gain=4 | 89.143 | 89.143 | met, OTA and bias extracted |
| Differential phase margin, gain 8, tt | at least 60 | 89.104 | deg | tt gain=8 | 89.104 | 89.104 | met, OTA and bias extracted |
| Differential phase margin, gain 8, ss | at least 60 | 90.454 | deg | ss gain=8 | 90.454 | 90.454 | met, OTA and bias extracted |
| Differential phase margin, gain 8, ss_cold | at least 60 | 90.411 | deg | ss_cold gain=8 | 90.411 | 90.411 | met, OTA and bias extracted |
| Differential phase margin, gain 8, ff | at least 60 | 87.933 | deg | ff gain=8 | 87.933 | 87.933 | met, OTA and bias extracted |
| Differential phase margin, gain 8, ff_hot | at least 60 | 89.732 | deg | ff_hot gain=8 | 89.732 | 89.732 | met, OTA and bias extracted |
| Lowest common-mode loop phase margin (CMFB in both phases, any local CM loop) | at least 50 | 62.142 | deg | ss_cold gain=1 | 62.142 | 73.352 | met, OTA and bias extracted |
| THD at gain 4, 1.2 Vpp differential output, 64-sample transistor record | at most -60 | -78.725 | dBc | ff_hot | -83.538 | -78.725 | met, OTA and bias extracted |
| Magnitude of the gain error (slope) at gain 8 under mismatch | at most 1 | 0.52718 | % | ff_hot sample 10 | 0.18247 | 0.52718 | met, OTA and bias extracted |
| Input-referred noise at gain 8 and 85 C, estimated from .noise plus kT/C | at most 100 | 88.023 | uV | ss_cold temp=85 | 78.082 | 88.023 | met, OTA and bias extracted |
| Bias settled within 1% after the supply ramp ends, start-up leg off | at most 10 | 0.080056 | us | ss ramp_us=1 | 0.040654 | 0.080056 | met, OTA and bias extracted |
| Model against transistors, settled output at gain 8 | at most 1 | 0.05655 | mV | ff | 0.02334 | 0.05655 | met, model, parameters from the OTA and bias extracted circuit |
| THD at gain 8 from a 4096-sample model record | at most -70 | -76.501 | dBc | ff_hot | -82.685 | -76.501 | met (stretch), model, parameters from the OTA and bias extracted circuit |
| SNDR at gain 8 from a 4096-sample model record | at least 62 | 56.495 | dB | ss | 56.495 | 57.752 | missed (stretch), model, parameters from the OTA and bias extracted circuit |
| Failures in the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met, RTL and gate netlist in Icarus |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met, RTL and gate netlist in Icarus |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 1.1974 | ns | tt | 1.1974 | 1.1974 | met, routed by the OpenROAD flow |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 1.8457 | ns | tt | 1.8457 | 1.8457 | met, routed by the OpenROAD flow |
| Routing, antenna and unrouted-net violations | at most 0 | 0 |  | tt | 0 | 0 | met, routed by the OpenROAD flow |
| OTA layout area | no limit | 21918 | um2 | the bounding box of ota | 21918 | 21918 | measured (stretch), layout |
| Bias layout area | no limit | 4678.6 | um2 | the bounding box of bias | 4678.6 | 4678.6 | measured (stretch), layout |
| Fall of the output CM per volt of vcmfb, so the passive SC CMFB closes a negative loop | at least 1 | 8.5695 | V/V | ss | 8.5695 | 10.014 | met, OTA and bias extracted |
| Worst mid-rail switch on-resistance times its capacitance, per unit | at most 2 | 0.66663 | ns | ss_cold | 0.15738 | 0.66663 | met, OTA and bias extracted |
| Spread of the input switch's on-resistance times Cs over the signal range | at most 0.2 | 0.12967 | ns | ss_cold | 0.010146 | 0.12967 | met, OTA and bias extracted |
| Distance of the output CM from vcm at the end of p2 | at most 20 | 17.974 | mV | ff gain=1 | 0.64865 | 17.974 | met, OTA and bias extracted |
| Distance of the output CM from vcm at the end of p2 with 62.5 mV of differential output, gains 1 and 2 | at most 20 | 18.875 | mV | ss gain=2 vdo=0.0625 | 4.3589 | 18.875 | met, OTA and bias extracted |
| Control outputs of the gate netlist that differ from the phase table | at most 0 | 0 |  | tt | 0 | 0 | met, OTA and bias extracted |
| Held operating point of the loop bench against a transient of the same circuit (summing-node CM, vcmfb, output CM) | at most 10 | 0.74729 | mV | ss_cold gain=2 | 0.1389 | 0.74729 | met, OTA and bias extracted |
| Held operating point of the noise bench against a transient of the same circuit (summing-node CM, vcmfb, output CM) | at most 10 | 0.21216 | mV | ss_cold temp=85 | 0.0029009 | 0.21216 | met, OTA and bias extracted |
| Output CM against vcm from the fourth p2 after reset, gain 8, vcmfb starting at 0 V (start 0) or vdd (start 1) | at most 20 | 15.635 | mV | ss start=0 | 1.4253 | 15.635 | met, OTA and bias extracted |
| Output CM against vcm in the first two p2 after both inputs step 150 mV below (cm_step -150) or above (cm_step 150) vcm, gain 8 | at most 20 | 16.41 | mV | ss cm_step=-150 | 3.3074 | 16.41 | met, OTA and bias extracted |
| Gain error (slope of the two samples) at an input CM 150 mV below or above vcm, gain 8 | at most 1 | 0.45759 | % | ff_hot cm_step=-150 | 0.24059 | 0.45759 | met, OTA and bias extracted |
| Samples from the second period after two periods with the inputs at opposite rails, against a steady run, gain 8 | at most 1 | 0.0294 | mV | ff | 0.0051 | 0.0294 | met, OTA and bias extracted |
| Gain error of the real-number model at gain 8, drawn from the transistors | at most 1 | 0.43595 | % | ff_hot | 0.22516 | 0.43595 | met, model, parameters from the OTA and bias extracted circuit |
| Gain error of the real-number model at gain 8, drawn from the transistors, typical corner | at most 1 | 0.30454 | % | tt | 0.30454 | 0.30454 | met, model, parameters from the OTA and bias extracted circuit |
<!-- end results -->

Spread of the differential margin across the five corners: 6.58 deg at gain 1, 5.43 at gain 2,
3.94 at gain 4 and 2.52 at gain 8 (each at most 8; the design aims at 3 deg at gain 1, which stays
open). Every planted fault was caught in that run: a feedback capacitor one unit off (by func_tt,
and by the model's gain error at the typical corner), the start-up device's drain on n13 (by
startup), M16's gate on vbn in schematic and layout (by pm_dm_g1_tt, 8.7 deg) and gain 4 decoded as
gain 2 (by the logic bench, 39,741 failures).

### Drawn OTA and bias

<!-- results ota -->
From the CI run of 2026-12-26 on commit f0a3f00 (make test on a clean clone with an empty HOME, signoff 1.6c, 3,656 s).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential phase margin of the OTA alone at gain 1, its capacitor network and loads around it | at least 60 | 84.405 | deg | ff | 84.405 | 88.418 | met, extracted |
| OTA layout area | no limit | 21918 | um2 | the bounding box of ota | 21918 | 21918 | measured (stretch), layout |
| N+ areas outside NWell with any point beyond 20 um of a substrate tie | at most 0 | 0 |  | tt | 0 | 0 | met, extracted |
| Farthest point of N+ outside NWell from a substrate tie | no limit | 9.125 | um | tt | 9.125 | 9.125 | measured (stretch), extracted |
| Largest difference in wiring capacitance between mirrored nets of the extracted OTA, couplings to the other half included | at most 1 | 0.089 | fF | tt | 0.089 | 0.089 | met, extracted |
<!-- end results -->

<!-- results bias -->
From the CI run of 2026-12-26 on commit f0a3f00 (make test on a clean clone with an empty HOME, signoff 1.6c, 3,656 s).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias settled within 1% after the supply ramp ends, start-up leg off | at most 10 | 0.080102 | us | ss ramp_us=1 | 0.040604 | 0.080102 | met, extracted |
| Bias layout area | no limit | 4678.6 | um2 | the bounding box of bias | 4678.6 | 4678.6 | measured (stretch), layout |
| N+ areas outside NWell with any point beyond 20 um of a substrate tie | at most 0 | 0 |  | tt | 0 | 0 | met, extracted |
| Farthest point of N+ outside NWell from a substrate tie | no limit | 13.63 | um | tt | 13.63 | 13.63 | measured (stretch), extracted |
<!-- end results -->

Both cells have zero DRC errors in the kit's deck and match in LVS. The bias's planted layout fault
(M22 moved beyond 20 um of every tie) is caught by the project's LU.b row and by the kit's DRC.

![OTA layout](doc/ota_layout.png) ![Bias layout](doc/bias_layout.png)

### Device operating points on the schematic

<!-- results schematic -->
From the CI run of 2026-12-26 on commit f0a3f00 (make test on a clean clone with an empty HOME, signoff 1.6c, 3,656 s).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least VDS - VDSsat over stage 1's devices and CM loops, M6 and M7, gain-1 network | at least 50 | 57.892 | mV | ff_hot | 57.892 | 94.826 | met, schematic |
| Stage 1's output CM less vbo, the bias's copy of VGS7 | at least -3, at most 5 | 3.1016 | mV | ss | -0.63869 | 3.1016 | met, schematic |
| VDS - VDSsat of M11, the vbp unit that feeds the nulling bias stack | at least 50 | 68.032 | mV | ss | 68.032 | 427.6 | met, schematic |
| Overdrive of the triode nulling devices M16 | at least 100 | 156.6 | mV | ss_cold | 156.6 | 275.61 | met, schematic |
| Nulling zero over the unity-gain frequency of the gain-1 loop | at least 1.1, at most 1.3 | 3.7161 |  | ff | 2.731 | 3.7161 | missed, schematic |
| gm7 times R16 (above 1 puts the zero in the left half-plane), tt | at least 1 | 5.6666 |  | tt | 5.6666 | 5.6666 | met, schematic |
| gm7 times R16 (above 1 puts the zero in the left half-plane), ss | at least 1 | 5.5538 |  | ss | 5.5538 | 5.5538 | met, schematic |
| gm7 times R16 (above 1 puts the zero in the left half-plane), ss_cold | at least 1 | 5.8188 |  | ss_cold | 5.8188 | 5.8188 | met, schematic |
| gm7 times R16 (above 1 puts the zero in the left half-plane), ff | at least 1 | 5.8166 |  | ff | 5.8166 | 5.8166 | met, schematic |
| gm7 times R16 (above 1 puts the zero in the left half-plane), ff_hot | at least 1 | 5.541 |  | ff_hot | 5.541 | 5.541 | met, schematic |
<!-- end results -->

### Notes on the results

In the CI run of the tables the two arrays' bottom plates are joined in p2 through their join TGs
and the join nets ja to jd, so an input CM offset stays on the plates instead of moving the
summing nodes (see the design failures, under the output CM after a step of the input CM, and the
design review, J1 to J6). Every row of the whole PGA was met, cm_offset among them: after both
inputs step 150 mV from vcm at gain 8 the output CM is within 16.4 mV of vcm in the first two p2
(ss, step -150), where it missed by up to 39.9 mV before. The output CM rises with the output's
swing, by up to 13 mV at gain 1, so func also reads it with 62.5 mV of output at gains 1 and 2
(vocm_err_small, 18.9 mV at most), and the vbc replica M32 is centred between the two swings (see
the design failures, under the output CM over corners and swing).

In `signoff/pga.toml` the OTA and the bias are extracted from their layouts (capacitance only) and the
sampler, the CMFB and the logic run from their schematics, so signoff's own table calls such a row
"met on the schematic". The extracted netlists that the PGA's benches simulate are Magic's, written
by `signoff extract`, with the fingers of each device joined into one instance with a multiplier
(`tools/merge_devices.tcl`, run by `make cells`): the OTA's 296 fingers become 29 devices with the
same wiring capacitance. On the OTA of that time (185 fingers as 22 devices) the merge cut each PGA
bench's simulation time by about a quarter (func 23%, loop 28%, thd 23% against the run of
2026-12-25 on b0309e9). On the drawn OTA and bias in their gain-1 network, the two netlists give the
same operating point, gain and noise to within 2e-8 of each figure (`tests/merge_devices.test` on
commit 0a145a5, whose bound is 1e-5; a merge that loses two of the tail's 32 fingers fails it). The
drawn OTA's and bias's own configurations sign off on Magic's netlist as written. The model's rows compare the real-number model with that circuit at the same
corner. The rows below the locked ones are the project's own. The SNDR of the model's 4096-sample
record (a stretch row that gates nothing) misses 62 dB at every corner, because the input-referred
noise of about 77 uV at gain 8 limits a 75 mV peak input to about 57 dB (see the design failures).

In that run `signoff run` ended SIGNOFF PASS on the whole PGA, the drawn OTA and the drawn bias, and
SIGNOFF OPEN on the schematic's device rows, with one open item: the zero's place, 2.73 to 3.72 times
the gain-1 crossover against the project's 1.1 to 1.3. With the zero near 1.2 times the crossover the
gain-1 margin spread 8.6 deg over the corners, against 8 deg. gm7 times R16, the product that the
nulling scheme holds by W/L ratios, spreads 4.88% of its mean over the five corners, within the
project's 5% goal. With the input alternating in sign each period, the output CM is within 15.6 mV
of vcm from the fourth p2 after reset (ss, gain 8); with a held input it settles more slowly and is
not within 15.6 mV by the fourth p2. Once settled it is within 18.9 mV of vcm (ss, gain 2, 62.5 mV of
output). The CMFB's refresh capacitors are three times its sense capacitors, so that each p2
removes most of the CM error that reset leaves (see the design failures, under the output CM after
reset). The lowest CM loop margin is 62.1 deg (ss_cold, gain 1), about 2 deg lower than before the
plates were joined (design review, J5).

Noise reads 88.0 uV at ss_cold in the tables' run against its 100 uV limit, within the 90 uV that
the design aims at so that extraction of the rest of the PGA can still add summing-node capacitance.
The estimate counts the OTA's channel noise, flicker included, from 500 Hz, because the stage has no
correlated double sampling and the sample keeps that noise down to the lowest bin of a 4096-sample
record. Current noise into the summing nodes counts from 200 kHz, because it only builds up from
reset to the end of p2. `tools/noise_split.tcl` sorts every source of ngspice's noise summary into
the two classes and stops on a source that it does not know (see the design failures). At the
crossing corners (a run on commit 089890a, before the plates were joined) every block works, and
stage 1's tail keeps 77.8 mV of saturation margin or more; four figures miss their rows there, the
output CM at ss, 1.08 V, 85 C with low passives among them (see the crossings record in `doc/`).
Nine of the fifty mismatch runs of `gainerr` found their operating point only through ngspice's
transient fallback, which signoff notes. Every figure not met is listed in `signoff/pending`.

The specification asks for two of the kit's rules to be measured by a script of the project's own
as well. LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) is measured
by `tools/lub.py` on each drawn cell, a row of its configuration. The wide-line spacing rules (M1.e,
M1.f, M2.e to M5.f and TM2.bR) are checked by signoff's DRC from the kit's deck on each drawn cell
and are not measured a second time, because the project repeats none of the checks that signoff
makes.

## Use

You need ngspice, xschem, Yosys, Magic, netgen, Icarus Verilog, OpenROAD with its flow scripts
(`FLOW_HOME`), KLayout's Python module, Tcl with tcllib, the IHP SG13G2 kit under `PDK_ROOT` and the
sign-off command `signoff`. The last line that `signoff run` prints decides:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in
`signoff/pending`.

```
make bench CORNER=ss GAIN=8   # steps the output by 1 V differential and prints the settling
make test                     # unit tests, then signoff run on every configuration in signoff/
```

`make loop GAIN=1` prints the differential and common-mode phase margins by return ratio. `make
netlist` and `make logic` write the leaf cells' netlists and the logic's gate netlist under `build/`,
`make cells` draws and extracts the OTA and the bias into `build/`, and `make layout` draws them and
then runs `signoff run` on their configurations, which runs the kit's DRC and netgen LVS and
simulates the extracted netlists against their rows. `make crossings` runs each block's
shortest bench at the corners where the ranges cross (see the crossings record in `doc/`). `make
model-check CORNER=ss` draws the real-number model's parameters from the transistors at that corner,
runs the model in Icarus and compares the two (see the model's guide in `doc/`). `make sweep-thd`
runs the transistor THD record at gains 1 and 8 at tt and ff_hot, outside CI, and the THD sweep
record in `doc/` keeps its figures. `make compare-nulling` runs the gain-1 loop and gain-8 settling
at the five corners on the schematic, for the OTA and for a bench-only reference with fixed poly
nulling resistors, outside CI (see the nulling comparison in `doc/`). `python3 tools/plots.py` runs
the benches behind the datasheet's curves and draws them into `doc/` (it needs matplotlib, which CI
does not use).

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/pga.toml | models | every row of the specification, on the whole PGA with the OTA and bias extracted |
| signoff/ota.toml | analog | the drawn OTA: DRC, LVS, its gain-1 margin extracted, LU.b, the wiring symmetry of its halves |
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

## Logic

pga_ctrl registers the gain code and a run flag on the falling edge of p2 and gates the phases onto
the switch controls. Its testbench (`logic/pga_ctrl_tb.sv`) runs in Icarus Verilog on the RTL and
again on the gate netlist that `make logic` writes, with the kit's cell models. It powers up into
reset with the registers and the code pins unknown, changes the code inside every phase, and
asserts rst_n inside every phase at every gain code before releasing it in another phase. Every
control output is compared with the phase table half a nanosecond after each input step. The bench
counts the mismatches (`failures`) and the outputs that are x or z once reset has been asserted
(`unknown_after_reset`). `make logic-bench` runs it in about 9 s.

`make flow` takes the RTL through the OpenROAD flow scripts (under `FLOW_HOME`, default
`/opt/orfs/flow`) on ihp-sg13g2 into `build/flow` in about 40 s on two threads. It times the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate on every delay. Because
the phases are inputs and not a free-running clock, `flow/pga_ctrl.sdc` clocks the registers from
p2 at 2 MS/s and gives every other path a budget:

| Path | Budget |
|---|---|
| p1, p1e, p2, p2e to every output | 2 ns, so the 3 ns lead of p1e and p2e survives |
| registers to every output | 10 ns after p2 falls, 5 ns before the next p1 |
| g1, g0, rst_n to the registers | may move from 2 ns to 250 ns after p2 falls |
| every output | 200 fF of switch gates, edges within 0.5 ns |

The script prints the worst setup and hold slack over both corners, and the sum of the router's DRC
errors and the antenna violations and unrouted nets of the final database. A report that it cannot
parse fails the run. The flow's `make lvs` is not run because it fails as installed. Note that the
routed block is the flow's own synthesis of the RTL, while the analog benches simulate the gate
netlist of `logic/synth.tcl`.

| Figure | Limit | Value | Unit |
|---|---|---|---|
| logic.failures, RTL and gates | at most 0 | 0 | |
| logic.unknown_after_reset, RTL and gates | at most 0 | 0 | |
| flow.setup_slack_ns | at least 0 | 1.197 | ns |
| flow.hold_slack_ns | at least 0 | 1.846 | ns |
| flow.route_violations | at most 0 | 0 | |

The values are from `signoff sim signoff/pga.toml logic` and `signoff sim signoff/pga.toml flow`
outside a CI run. The planted fault `tests/faults/logic_decode.patch` enables group C only at code
11, so gain 4 runs as gain 2, and the bench then reads 39,741 failures. You need Icarus Verilog,
OpenROAD, KLayout and the flow scripts for these two benches.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem | leaf cells (bias, ota, cmfb, sampler) and the Tcl scripts that type out the sampler |
| layout | Magic Tcl scripts that draw the OTA and the bias on the kit's generators, their shared part, the EXTBlock step and the picture script |
| spice | the hand-written top level |
| rtl, logic | pga_ctrl in SystemVerilog, its synthesis script, the script that writes its SPICE netlist, and its Icarus testbench |
| flow | the OpenROAD flow script for pga_ctrl with its settings, constraints and report parser |
| model | the real-number SystemVerilog model of the PGA and its Icarus testbench (`tools/model_bench.tcl` draws its parameters) |
| benches | ngspice testbenches, one for each row, and block benches |
| tools | the THD spectrum, the open-loop netlist for the loop and noise benches, the noise split by source class, the mirrored wiring capacitance of the drawn OTA, the LU.b measurement, the model's bench, the bench timer, the datasheet's plots and results tables |
| tests | unit tests (`tclsh tests/all.tcl`), their cases (among them the netlists that the OTA, bias, CMFB and sampler sheets must netlist to), and the planted faults |
| signoff | the sign-off configurations, the locked limits, the crossing corners and the pending list |
| doc | datasheet, model guide, design review, design failures, crossings, THD sweep, CI time, plots and layout pictures |
