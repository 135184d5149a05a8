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
the switches inject does not depend on the signal. In p2 the bottom plates go to vcm and the charge
moves onto the feedback capacitor, so the output settles to G times the sampled input. The output is
not inverted.

A new gain code is registered on the falling edge of p2 and takes effect from the next p1, so it
never lands inside a sample. While rst_n is low the code is cleared to gain 1, the input switches are
open, the outputs are held at vcm and the CMFB's reference is joined to its bias, so the output
common mode starts settled when reset is released. The run starts at the first falling edge of p2
after rst_n rises, so the first sample is taken in the p1 that follows and its output is valid at
the end of the next p2. The output common mode is within 20 mV of vcm from the fourth p2 after the
release.

The OTA's offset is not cancelled. It appears at the output divided by the feedback factor (about
10 mV per mV at gain 8), so a converter that needs it removed must calibrate it.

## Performance

The table lists every row of the specification at the five corners: tt (1.2 V, 27 C), ss (1.08 V,
85 C, high passives), ss_cold (1.08 V, -40 C, low passives), ff (1.32 V, -40 C, low passives) and
ff_hot (1.08 V, 85 C, high passives). The gain error under mismatch uses ten samples at each corner.
Noise is an estimate from .noise in the amplify phase plus the sampled kT/C, because ngspice has no
periodic noise analysis. The Status column names where each figure comes from: the whole PGA with
the OTA and bias extracted from their layouts (Magic's extraction, each device's fingers joined into
one instance, as the README's Results section says), the model with parameters drawn from that circuit,
the logic in Icarus or routed by the OpenROAD flow, or the schematic for device operating points.

<!-- results pga -->
From the CI run of 2026-12-26 on commit 6640c92 (make test on a clean clone with an empty HOME, signoff 1.6c, 1,762 s).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error (slope of a positive and a negative input) of the whole PGA at 2 MS/s, each gain, typical corner | at most 1 | 0.35409 | % | tt gain=8 | 0.13929 | 0.35409 | met, OTA and bias extracted |
| Gain error (slope of a positive and a negative input) of the whole PGA at 2 MS/s, each gain | at most 1 | 0.47939 | % | ff_hot gain=8 | 0.11495 | 0.47939 | met, OTA and bias extracted |
| Supply power of the whole PGA at 2 MS/s | at most 2.4 | 1.441 | mW | tt gain=8 | 1.441 | 1.441 | met, OTA and bias extracted |
| Settling of a 1 V differential step to within 1 mV, gain 8 | at most 150 | 107.94 | ns | ss | 79.326 | 107.94 | met, OTA and bias extracted |
| Differential phase margin, gain 1, tt | at least 60 | 92.853 | deg | tt gain=1 | 92.853 | 92.853 | met, OTA and bias extracted |
| Differential phase margin, gain 1, ss | at least 60 | 97.363 | deg | ss gain=1 | 97.363 | 97.363 | met, OTA and bias extracted |
| Differential phase margin, gain 1, ss_cold | at least 60 | 97.006 | deg | ss_cold gain=1 | 97.006 | 97.006 | met, OTA and bias extracted |
| Differential phase margin, gain 1, ff | at least 60 | 91.722 | deg | ff gain=1 | 91.722 | 91.722 | met, OTA and bias extracted |
| Differential phase margin, gain 1, ff_hot | at least 60 | 93.948 | deg | ff_hot gain=1 | 93.948 | 93.948 | met, OTA and bias extracted |
| Differential phase margin, gain 2, tt | at least 60 | 94.037 | deg | tt gain=2 | 94.037 | 94.037 | met, OTA and bias extracted |
| Differential phase margin, gain 2, ss | at least 60 | 97.737 | deg | ss gain=2 | 97.737 | 97.737 | met, OTA and bias extracted |
| Differential phase margin, gain 2, ss_cold | at least 60 | 97.525 | deg | ss_cold gain=2 | 97.525 | 97.525 | met, OTA and bias extracted |
| Differential phase margin, gain 2, ff | at least 60 | 92.849 | deg | ff gain=2 | 92.849 | 92.849 | met, OTA and bias extracted |
| Differential phase margin, gain 2, ff_hot | at least 60 | 95.424 | deg | ff_hot gain=2 | 95.424 | 95.424 | met, OTA and bias extracted |
| Differential phase margin, gain 4, tt | at least 60 | 93.871 | deg | tt gain=4 | 93.871 | 93.871 | met, OTA and bias extracted |
| Differential phase margin, gain 4, ss | at least 60 | 96.409 | deg | ss gain=4 | 96.409 | 96.409 | met, OTA and bias extracted |
| Differential phase margin, gain 4, ss_cold | at least 60 | 96.53 | deg | ss_cold gain=4 | 96.53 | 96.53 | met, OTA and bias extracted |
| Differential phase margin, gain 4, ff | at least 60 | 92.861 | deg | ff gain=4 | 92.861 | 92.861 | met, OTA and bias extracted |
| Differential phase margin, gain 4, ff_hot | at least 60 | 95.043 | deg | ff_hot gain=4 | 95.043 | 95.043 | met, OTA and bias extracted |
| Differential phase margin, gain 8, tt | at least 60 | 92.917 | deg | tt gain=8 | 92.917 | 92.917 | met, OTA and bias extracted |
| Differential phase margin, gain 8, ss | at least 60 | 94.508 | deg | ss gain=8 | 94.508 | 94.508 | met, OTA and bias extracted |
| Differential phase margin, gain 8, ss_cold | at least 60 | 94.666 | deg | ss_cold gain=8 | 94.666 | 94.666 | met, OTA and bias extracted |
| Differential phase margin, gain 8, ff | at least 60 | 92.181 | deg | ff gain=8 | 92.181 | 92.181 | met, OTA and bias extracted |
| Differential phase margin, gain 8, ff_hot | at least 60 | 93.729 | deg | ff_hot gain=8 | 93.729 | 93.729 | met, OTA and bias extracted |
| Lowest common-mode loop phase margin (CMFB in both phases, any local CM loop) | at least 50 | 78.047 | deg | ss_cold gain=1 | 78.047 | 92.636 | met, OTA and bias extracted |
| THD at gain 4, 1.2 Vpp differential output, 64-sample transistor record | at most -60 | -81.295 | dBc | ff_hot | -85.452 | -81.295 | met, OTA and bias extracted |
| Magnitude of the gain error (slope) at gain 8 under mismatch | at most 1 | 0.54924 | % | ff_hot sample 2 | 0.22318 | 0.54924 | met, OTA and bias extracted |
| Input-referred noise at gain 8 and 85 C, estimated from .noise plus kT/C | at most 100 | 90.761 | uV | ss_cold temp=85 | 79.862 | 90.761 | met, OTA and bias extracted |
| Bias settled within 1% after the supply ramp ends, start-up leg off | at most 10 | 0.028891 | us | ss ramp_us=1 | 0.021814 | 0.028891 | met, OTA and bias extracted |
| Model against transistors, settled output at gain 8 | at most 1 | 0.03673 | mV | ss_cold | 0.01079 | 0.03673 | met, model, parameters from the OTA and bias extracted circuit |
| THD at gain 8 from a 4096-sample model record | at most -70 | -79.239 | dBc | ff_hot | -84.166 | -79.239 | met (stretch), model, parameters from the OTA and bias extracted circuit |
| SNDR at gain 8 from a 4096-sample model record | at least 62 | 56.235 | dB | ss | 56.235 | 57.491 | missed (stretch), model, parameters from the OTA and bias extracted circuit |
| Failures in the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met, RTL and gate netlist in Icarus |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met, RTL and gate netlist in Icarus |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 1.1974 | ns | tt | 1.1974 | 1.1974 | met, routed by the OpenROAD flow |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 1.8457 | ns | tt | 1.8457 | 1.8457 | met, routed by the OpenROAD flow |
| Routing, antenna and unrouted-net violations | at most 0 | 0 |  | tt | 0 | 0 | met, routed by the OpenROAD flow |
| OTA layout area | no limit | 17653 | um2 | the bounding box of ota | 17653 | 17653 | measured (stretch), layout |
| Bias layout area | no limit | 4734.2 | um2 | the bounding box of bias | 4734.2 | 4734.2 | measured (stretch), layout |
| Fall of the output CM per volt of vcmfb, so the passive SC CMFB closes a negative loop | at least 1 | 9.8171 | V/V | ss | 9.8171 | 11.283 | met, OTA and bias extracted |
| Worst mid-rail switch on-resistance times its capacitance, per unit | at most 2 | 0.66609 | ns | ss_cold | 0.15711 | 0.66609 | met, OTA and bias extracted |
| Spread of the input switch's on-resistance times Cs over the signal range | at most 0.2 | 0.12967 | ns | ss_cold | 0.010146 | 0.12967 | met, OTA and bias extracted |
| Distance of the output CM from vcm at the end of p2 | at most 20 | 7.3563 | mV | ff gain=8 | 0.68495 | 7.3563 | met, OTA and bias extracted |
| Control outputs of the gate netlist that differ from the phase table | at most 0 | 0 |  | tt | 0 | 0 | met, OTA and bias extracted |
| Held operating point of the loop bench against a transient of the same circuit (summing-node CM, vcmfb, output CM) | at most 10 | 0.035973 | mV | ff_hot gain=8 | 0.0012347 | 0.035973 | met, OTA and bias extracted |
| Held operating point of the noise bench against a transient of the same circuit (summing-node CM, vcmfb, output CM) | at most 10 | 0.044464 | mV | ff temp=85 | 0.0038615 | 0.044464 | met, OTA and bias extracted |
| Output CM against vcm from the fourth p2 after reset, gain 8, vcmfb starting at 0 V (start 0) or vdd (start 1) | at most 20 | 9.9891 | mV | ff start=0 | 1.4061 | 9.9891 | met, OTA and bias extracted |
| Gain error of the real-number model at gain 8, drawn from the transistors | at most 1 | 0.46555 | % | ff_hot | 0.2845 | 0.46555 | met, model, parameters from the OTA and bias extracted circuit |
| Gain error of the real-number model at gain 8, drawn from the transistors, typical corner | at most 1 | 0.34158 | % | tt | 0.34158 | 0.34158 | met, model, parameters from the OTA and bias extracted circuit |
<!-- end results -->

### Drawn OTA

<!-- results ota -->
From the CI run of 2026-12-26 on commit 6640c92 (make test on a clean clone with an empty HOME, signoff 1.6c, 1,762 s).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential phase margin of the OTA alone at gain 1, its capacitor network and loads around it | at least 60 | 92.598 | deg | ss_cold | 92.598 | 94.667 | met, extracted |
| OTA layout area | no limit | 17653 | um2 | the bounding box of ota | 17653 | 17653 | measured (stretch), layout |
| N+ areas outside NWell with any point beyond 20 um of a substrate tie | at most 0 | 0 |  | tt | 0 | 0 | met, extracted |
| Farthest point of N+ outside NWell from a substrate tie | no limit | 12.39 | um | tt | 12.39 | 12.39 | measured (stretch), extracted |
<!-- end results -->

### Drawn bias

<!-- results bias -->
From the CI run of 2026-12-26 on commit 6640c92 (make test on a clean clone with an empty HOME, signoff 1.6c, 1,762 s).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias settled within 1% after the supply ramp ends, start-up leg off | at most 10 | 0.028889 | us | ss ramp_us=1 | 0.021826 | 0.028889 | met, extracted |
| Bias layout area | no limit | 4734.2 | um2 | the bounding box of bias | 4734.2 | 4734.2 | measured (stretch), layout |
| N+ areas outside NWell with any point beyond 20 um of a substrate tie | at most 0 | 0 |  | tt | 0 | 0 | met, extracted |
| Farthest point of N+ outside NWell from a substrate tie | no limit | 17.63 | um | tt | 17.63 | 17.63 | measured (stretch), extracted |
<!-- end results -->

### Device operating points

<!-- results schematic -->
From the CI run of 2026-12-26 on commit 6640c92 (make test on a clean clone with an empty HOME, signoff 1.6c, 1,762 s).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least VDS - VDSsat over stage 1's devices, M6 and M7, gain-1 network | at least 50 | 61.481 | mV | ss | 61.481 | 132.78 | met, schematic |
| Overdrive of the triode nulling devices M16 | at least 100 | 125.37 | mV | ss_cold | 125.37 | 205.06 | met, schematic |
| Nulling zero over the unity-gain frequency of the gain-1 loop | at least 1, at most 1.5 | 1.0785 |  | ss | 1.0785 | 1.4203 | met, schematic |
| gm7 times R16 (above 1 puts the zero in the left half-plane), tt | at least 1 | 7.6715 |  | tt | 7.6715 | 7.6715 | met, schematic |
| gm7 times R16 (above 1 puts the zero in the left half-plane), ss | at least 1 | 7.0697 |  | ss | 7.0697 | 7.0697 | met, schematic |
| gm7 times R16 (above 1 puts the zero in the left half-plane), ss_cold | at least 1 | 7.8072 |  | ss_cold | 7.8072 | 7.8072 | met, schematic |
| gm7 times R16 (above 1 puts the zero in the left half-plane), ff | at least 1 | 8.6557 |  | ff | 8.6557 | 8.6557 | met, schematic |
| gm7 times R16 (above 1 puts the zero in the left half-plane), ff_hot | at least 1 | 7.4442 |  | ff_hot | 7.4442 | 7.4442 | met, schematic |
<!-- end results -->

## Typical curves

The curves come from `python3 tools/plots.py`, which runs the benches with the OTA and bias extracted
and writes the pictures into `doc/`. The pictures here were drawn by that script on 2026-12-25 from
the circuit of commit 7d7c28a, which the later commits did not change.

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

At gain 8 the model's settled output is within 0.04 mV of the transistors' at every corner, and its
gain error follows the circuit's. Its 4096-sample record gives the THD and SNDR rows in the table
above. The model does not cover the output common mode, start-up, supply current or behaviour
outside the phase timing of the operating conditions.

## Layout

| Cell | Area | Notes |
|---|---|---|
| ota | 21,168 um2 | input pair common-centroid with dummies, stage 2's halves mirrored about the axis, each nulling device folded into halves in two rows |
| bias | 4,679 um2 | beta multiplier's 1:4 pair interdigitated, RB one rppd |

Every port is labelled on metal in each cell's top level. Both cells have zero DRC errors in the kit's
deck, match their schematics in LVS, and keep every NMOS within 20 um of a substrate tie.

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

- Noise at gain 8 reads up to 90.8 uV extracted (ss_cold, 85 C) against the 100 uV limit. 70 uV of it
  is the sampled kT/C term, so only larger sampling capacitors would lower it much.
- At supply and corner combinations outside the five corners, the worst found is ss devices at
  1.08 V, 85 C with low passives, where the OTA's tail keeps 7.6 mV of saturation margin and the
  gain error is still 0.48%.
- gm7 times R16 spreads 20.5% across the corners, so the nulling zero moves from 1.08 to 1.42 times
  the gain-1 crossover. Every phase margin still holds above 88 deg.
