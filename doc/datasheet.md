# hodo-gain datasheet

hodo-gain is a fully differential switched-capacitor programmable-gain amplifier for IHP SG13G2. You
place it in front of a 12-bit converter sampling at 2 MS/s. It samples the differential input in one
phase and hands the converter G times that sample at the end of the next, with G set to 1, 2, 4 or 8
by two static pins. It runs from one 1.2 V supply on sg13_lv devices, draws about 1.8 mW, and settles
a gain-8 step to 0.1% within 150 ns at every corner.

Inside are a sampler on each side (a capacitor array of 1, 1, 2 and 4 units with one feedback unit),
a PMOS-input two-stage Miller OTA, a switched-capacitor CMFB, a constant-gm bias with its own
start-up, and a small block of logic that registers the gain code and gates the phases onto the
switches. The OTA's nulling resistors are triode NMOS biased from a stack in the bias cell, and a
slow trim in stage 1's common-mode loop holds stage 1's output at the gate voltage of that stack's
M12, so that stage 2 runs at a fixed multiple of the bias current and gm7 times R16 is set by W/L
ratios. The OTA and the bias are drawn and extracted; the sampler, the CMFB and the logic are
simulated from their schematics and gate netlist.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential input, sampled in p1 |
| outp, outn | output | differential output, valid at the end of p2 |
| vcm | input | the converter's common-mode reference at vdd/2, driven through about 100 ohm |
| p1, p2 | input | non-overlapping phases at 2 MS/s |
| p1e, p2e | input | copies of p1 and p2 whose falling edges lead by about 3 ns |
| g1, g0 | input | gain code, registered on the falling edge of p2 |
| rst_n | input | reset, active low |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Sample rate | 2 MS/s (500 ns period) |
| Phase width | about 235 ns each, 5 ns or more between p1 and p2 |
| Load | 1 pF per side (the next stage's sampling capacitor), through its own switch |
| Output swing | 1.2 V peak-to-peak differential (plus or minus 0.3 V per side about vcm) |
| Input common mode | vcm |

## Gain settings

| g1 g0 | Gain | Capacitor groups | Cs per side |
|---|---|---|---|
| 0 0 | 1 | A | 375 fF |
| 0 1 | 2 | A B | 750 fF |
| 1 0 | 4 | A B C | 1.5 pF |
| 1 1 | 8 | A B C D | 3 pF |

## Operation

In p1 every enabled capacitor's bottom plate tracks its input through a transmission gate while the
top plates sit at the OTA's input common mode (vcmi), and the feedback capacitor is reset. The top
plates are released on p1e, a few nanoseconds before p1 opens the bottom plates, so the charge that
the switches inject does not depend on the signal. In p2 each group's bottom plates on the two sides
are joined through their join TGs and ja to jd, and the charge moves onto the feedback capacitor, so
the output settles to G times the sampled input. The output is not inverted. Because the joined
plates keep the input CM that p1 left on them, the summing nodes stay near vcmi when the input CM
moves, and the output CM is within 16.4 mV of vcm from the first p2 after a 150 mV step of the input
CM (ss, in the CI run of the tables). A disabled group's plates are held at vcm through its join TGs and the park TGs on its join net.

A new gain code is registered on the falling edge of p2 and takes effect from the next p1, so it
never lands inside a sample. While rst_n is low the code is cleared to gain 1, the input switches are
open, the outputs are held at vcm and the CMFB's reference is joined to its bias, so the output
common mode starts settled when reset is released. The run starts at the first falling edge of p2
after rst_n rises, so the first sample is taken in the p1 that follows and its output is valid at
the end of the next p2. When the input alternates in sign each period, the output common mode is
within 15.6 mV of vcm from the fourth p2 after the release at every corner (ss, gain 8, CI run of the
tables). With a held input the common mode settles more slowly and is not within 15.6 mV by the
fourth p2. Once settled it is within 18.9 mV of vcm at every corner (ss, gain 2, 62.5 mV of output,
CI run of the tables); that run reads it at 0.5 V of output at every gain and at 62.5 mV at gains 1
and 2, with the input alternating in sign each period.

The OTA's offset is not cancelled. It appears at the output divided by the feedback factor (about
10 mV per mV at gain 8), so a converter that needs it removed must calibrate it.

## Performance

The table lists every row of the specification at the five corners: tt (1.2 V, 27 C), ss (1.08 V,
85 C, high passives), ss_cold (1.08 V, -40 C, low passives), ff (1.32 V, -40 C, low passives) and
ff_hot (1.08 V, 85 C, high passives). The gain error under mismatch uses ten samples at each corner.
Noise is an estimate from .noise in the amplify phase plus the sampled kT/C, because ngspice has no
periodic noise analysis. The amplifier's channel noise, flicker included, is integrated from 500 Hz,
and the current noise into the summing nodes from 200 kHz, each read from ngspice's summary by device
and source; the tables' run still integrated everything from 100 kHz. The Status column names where each figure comes from: the whole PGA with
the OTA and bias extracted from their layouts (Magic's extraction, each device's fingers joined into
one instance, as the README's Results section says), the model with parameters drawn from that circuit,
the logic in Icarus or routed by the OpenROAD flow, or the schematic for device operating points.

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

### Drawn OTA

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

### Drawn bias

<!-- results bias -->
From the CI run of 2026-12-26 on commit f0a3f00 (make test on a clean clone with an empty HOME, signoff 1.6c, 3,656 s).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias settled within 1% after the supply ramp ends, start-up leg off | at most 10 | 0.080102 | us | ss ramp_us=1 | 0.040604 | 0.080102 | met, extracted |
| Bias layout area | no limit | 4678.6 | um2 | the bounding box of bias | 4678.6 | 4678.6 | measured (stretch), layout |
| N+ areas outside NWell with any point beyond 20 um of a substrate tie | at most 0 | 0 |  | tt | 0 | 0 | met, extracted |
| Farthest point of N+ outside NWell from a substrate tie | no limit | 13.63 | um | tt | 13.63 | 13.63 | measured (stretch), extracted |
<!-- end results -->

### Device operating points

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

## Typical curves

The curves come from `python3 tools/plots.py`, which runs the benches with the OTA and bias extracted
and writes the pictures into `doc/`. The pictures here were drawn by that script on 2026-12-26 from
the circuit of commit d939d99, whose stage-1 M1c and M2c were 0.6 um long (since taken back to 0.5 um);
the rest of its netlists and layouts are those of the current design.

![Gain-8 settling at the five corners](plot_settle.png)

![Gain-1 loop gain and phase](plot_loop.png)

![Gain-4 output spectrum](plot_thd.png)

![Input-referred noise spectrum](plot_noise.png)

![Bias start-up](plot_startup.png)

## Using the model

`model/pga.sv` is a real-number SystemVerilog model with the same pins as the transistor cell, for
your top-level simulation of the converter. The analog pins are `real` and the phases, the gain code
and rst_n are logic, with the same timing as on silicon. Each p2 the differential output moves from
the previous settled output towards G(1 + e) times the input sampled when p1e fell, plus a cubic
term, an offset, a small carry-over of the previous output and an input-referred noise draw with a
fixed seed, along an exponential with time constant tau. The outputs sit at vcm in reset.

The model's parameters are never typed in. `make model-check CORNER=ss` simulates the transistors at
that corner, draws e and tau at each gain, the cubic term, the offset and the carry-over at gain 8
from short runs and the noise from the noise estimate, writes them to `parameters.txt` in the run
folder, and compares the model with the transistors. You pass that file's values to the module as
parameters (`iverilog -P` or a `defparam`). A parameter that is missing stops the model with
`$fatal`, so a model is never run with a made-up figure.

At gain 8 the model's settled output is within 0.057 mV of the transistors' at every corner (ff, CI
run of the tables), and its gain error follows the circuit's. Its 4096-sample record gives the THD
and SNDR rows in the table above. The model does not cover the output common mode, start-up, supply
current or behaviour outside the phase timing of the operating conditions.

## Layout

| Cell | Area | Notes |
|---|---|---|
| ota | 21,918 um2 | drawn as its own mirror image, input pair common-centroid in quarters with dummies, Ct on the axis, a trunk on each side for every net without a twin, each nulling device folded into halves in two rows |
| bias | 4,679 um2 | beta multiplier's 1:4 pair interdigitated, RB one rppd |

Every port is labelled on metal in each cell's top level. Both cells have zero DRC errors in the kit's
deck, match their schematics in LVS, and keep every NMOS within 20 um of a substrate tie (9.1 um at
most in the OTA and 13.6 um in the bias). The OTA's mirrored nets differ by at most 0.089 fF in
wiring capacitance, couplings to the other half included (its symmetry row, at most 1 fF). These
figures are from the CI run of the tables. The sampler arrays and the CMFB are not drawn yet.

![OTA layout](ota_layout.png) ![Bias layout](bias_layout.png)

## Nulling against a fixed resistor

The OTA's nulling resistors M16 are triode NMOS biased so that gm7 times R16 is held by W/L ratios.
`make compare-nulling` runs the OTA against a bench-only reference whose M16 are fixed rppd
resistors of the same 793 ohm at tt, on the schematic at the five corners. The table comes from the
run of 2026-12-26 on commit a1eaec1, as the Nulling comparison record says under Run of 2026-12-26.
Spread is the greatest value less the least.

| Corner | Zero over crossover, tracking | Zero over crossover, fixed | PM gain 1, tracking (deg) | PM gain 1, fixed (deg) | Settling gain 8, tracking (ns) | Settling gain 8, fixed (ns) |
|---|---|---|---|---|---|---|
| tt | 3.12 | 3.14 | 88.4 | 87.4 | 96.7 | 94.7 |
| ss | 2.73 | 3.45 | 92.0 | 88.1 | 119.1 | 115.3 |
| ss_cold | 3.28 | 4.38 | 91.9 | 87.1 | 112.4 | 109.8 |
| ff | 3.71 | 2.97 | 85.9 | 87.7 | 84.5 | 83.5 |
| ff_hot | 2.95 | 2.95 | 89.2 | 88.5 | 107.7 | 105.1 |
| Spread | 0.99 | 1.43 | 6.1 | 1.4 | 34.6 | 31.8 |

Tracking holds gm7 R16 within 4.9% of its mean where the fixed resistor lets it move from 4.71 to
6.91, and it narrows the spread of the zero's place over the crossover. It does not narrow the
spread of the phase margin or of the settling time, and the fixed resistor settles 1 to 4 ns faster
at every corner.

## Known limits

The figures below come from the CI run named in the tables above unless an item names its own run.

- At supply and corner combinations outside the five corners (the crossings record, a run of
  2026-12-26 on commit 089890a, before the bottom plates were joined), the worst found are ss devices at 1.08 V, 85 C with low passives,
  where the output CM sits 22.0 mV below vcm and the bias's M11 keeps 13.7 mV of saturation margin, and ff devices at
  1.08 V, 85 C with low passives, where stage 1's input cascodes keep 49.2 mV against 50 mV. The
  gain error is 0.56% or less at every crossing.
- The nulling zero sits at 2.7 to 3.7 times the gain-1 crossover, not at the 1.1 to 1.3 that the
  design aims at, and the gain-1 margin spreads 6.58 deg over the corners against an aim of 3 deg.
  Every margin holds above 83 deg.
- After an overdrive of one p2 at gain 8, stage 1's CM trim takes about 1 us to return (design
  review, F1). After two periods with the inputs at opposite rails, every sample from the second
  period on is within 0.029 mV of a steady run at every corner.
- Noise at gain 8 reads up to 88.0 uV (ss_cold, 85 C) against the 100 uV limit with the OTA's flicker
  noise counted. About 70 uV of it is the sampled kT/C term and 22.8 uV is
  flicker noise, nine tenths of it from the input pair, so only larger sampling capacitors would
  lower it much.
- The settled output CM rises with the output's swing, by up to 13 mV at gain 1 between 62.5 mV and
  0.5 V of output, and moves with supply and temperature through the vbc replica. At the five corners
  it stays within 18.9 mV of vcm at both swings, but at the crossings it reaches 25.5 mV below vcm
  (ss, 1.08 V, 85 C, low passives, small output) and 28.0 mV above it (ff, 1.32 V, -40 C, high
  passives, gain 1, 0.5 V), by `signoff sim signoff/crossings.toml func` on commit f0a3f00's design.
