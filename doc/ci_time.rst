CI time
=======

Every transient bench simulates the whole PGA on transistors, with the OTA and the bias extracted
and the logic on the kit's cells, one ngspice thread a run. signoff runs the simulations side by
side on all the machine's cores.

The CI run of 2026-12-26 on commit f0a3f00, which adds ten func runs at a small output
(vocm_err_small), took 3,656 s on eight cores with the machine to itself. The PGA's spec check took
2,936 s of wall time for 22,636 s of simulation and its planted faults 504 s. By bench: func 4,826 s
for 30 runs, thd 4,494, gainerr 3,881, loop 3,698, overload 1,329, model 1,079, cm_offset 841,
cmstart 746, noise 493, settle 492, ctrl_gates 436, sampler_ron 170, startup 89. The ten small-output
runs took about 2,350 s, and thd, loop and settle also ran 25 to 73% longer than in the run on
5d05291 on the same circuit, which no run here explains.

The CI run of 2026-12-26 on commit 5d05291, with the bottom plates joined, took 2,943 s on eight
cores. Simulations of a verification run shared the cores for about its first minute, and none
after. The PGA's spec check took 2,384 s of wall time for 18,249 s of simulation and its planted
faults 376 s. By bench: thd 3,585 s, gainerr 3,857, loop 2,538, func 2,475, model 1,239, overload
1,175, cm_offset 815, noise 776, cmstart 746, ctrl_gates 361, settle 284, sampler_ron 203, startup
120. No bench was shortened.

In the CI run of 2026-12-26 on commit 116f70b, on eight cores with the machine to itself, the PGA's
spec check alone took 2,579 s of wall time for 19,752 s of simulation, against 12,023 s on 9f7d9e1,
before the run stopped on the loop bench's error (see the README's notes on the results). The new
benches cm_offset (874 s) and overload (1,243 s) account for 2,117 s of it. Every other bench also
ran longer (thd 3,989 s against 2,773 s, gainerr 3,872 against 2,710, func 2,493 against 1,906, loop
3,302 against 2,001 with its four failed runs at ss_cold), with the OTA drawn as its own mirror
image and the noise bench's second .noise. No run here separates how much of that the redrawn OTA
costs.

The CI run of 2026-12-26 on commit 9f1f742 took 2,715 s, but it shared the eight cores with up to
six other simulations for its last 15 minutes (the PGA's spec check and its planted faults), so its
times are not comparable with the runs below, and it is not taken as a figure for the aim.

In the CI run of 2026-12-26 on commit 9f7d9e1, on eight cores with the machine to itself, the whole
of CI took 1,971 s, 171 s over the 30-minute aim, which ``signoff/pending`` lists again. The PGA's
spec check took 1,525 s of wall time for 12,023 s of simulation, and its planted faults 323 s more.
Building, the unit tests, the drawn OTA and bias with DRC, LVS, extraction and their own rows and
faults, and the schematic's device rows took the rest.

The run on 6640c92 took 1,762 s, with 10,632 s of simulation. Since then the OTA has gained stage
1's CM trim and its comparator, and the merged OTA holds 29 devices where it held 22. Every bench of
the whole PGA ran longer in this run (loop 19%, func 21%, noise 26%, settle 35%); no run here
separates how much of that the new devices cost. No bench was shortened.

.. list-table:: Wall time of each bench in that run, summed over its runs, beside the run on 6640c92
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
     - Seconds on 6640c92
   * - thd
     - 5
     - 2,773
     - 2,529
   * - gainerr
     - 50
     - 2,710
     - 2,498
   * - loop
     - 20
     - 2,001
     - 1,676
   * - func
     - 20
     - 1,906
     - 1,576
   * - model
     - 5
     - 808
     - 754
   * - cmstart
     - 10
     - 530
     - 513
   * - noise
     - 5
     - 457
     - 362
   * - ctrl_gates
     - 5
     - 309
     - 311
   * - settle
     - 5
     - 260
     - 193
   * - sampler_ron
     - 5
     - 110
     - 93
   * - startup
     - 10
     - 103
     - 75
   * - flow
     - 1
     - 45
     - 42
   * - logic
     - 1
     - 8
     - 8
   * - vcmfb_sweep
     - 5
     - 3
     - 2

How it came down
----------------

The CI run of 2026-12-25 on commit b0309e9 took 3,001 s: 1,896 s of spec check for 14,803 s of
simulation, and 1,013 s of faults. Three changes, all in commit 6640c92, brought it to 1,762 s. No
bench was shortened and no sample, corner or period was dropped: the THD record keeps its 64
samples, the gain error under mismatch its ten samples at each corner, every bench its transient.

1. **Fingers merged.** Magic writes each finger of a drawn transistor as a device of its own, so the
   extracted OTA held 185 MOS instances where its schematic holds 22, and ngspice spends nearly all
   of a time step evaluating devices. The PGA's configuration now simulates signoff's Magic
   extraction with each device's fingers joined into one instance with a multiplier
   (``tools/merge_devices.tcl``, run by ``make cells``; signoff checks that this netlist matches the
   schematic and holds Magic's capacitance). The PGA with its fixture went from 670 to 510 MOS
   instances, of which the logic's kit cells are now half. The benches of the whole PGA ran 23 to
   35% faster (func 23%, thd 23%, loop 28%, model 33%, noise 35%). sampler_ron, which holds no drawn
   cell, also ran 22% faster in this run, so part of that is a difference between the two runs and
   not the merge; one func run at tt, gain 8, took 66 s merged against 86 s unmerged, the two side
   by side on an otherwise idle machine, 23% less. Every figure that draws no mismatch moved by at most 0.03 mV
   (cm_start at tt from vdd: 5.057 to 5.026 mV), 0.001% (func at tt, gain 1) or 0.07 dB (the
   model's THD at ff_hot). The gain error under mismatch draws other numbers once the devices are
   fewer, and reads 0.549% at worst against 0.560% before.
   ``tests/merge_devices.test`` holds the merge to Magic's netlist on the drawn OTA and bias.
2. **The model's fault at one corner.** signoff runs the planted faults side by side, but each
   fault's own simulations one after another, so the feedback-capacitor fault on the model's gain
   error reran the model bench at five corners in a row (1,011 s) while the other faults ended
   within 393 s. The fault now fails ``model_gain_err_tt``, the same figure at the typical corner
   alone, as the circuit's fault fails ``func_tt``; ``model_gain_err`` still holds all five corners.
   The faults took 310 s, bound by the circuit's fault on ``func_tt`` at four gains.
3. **gainerr's largest step** is 2 ns, as in func, in place of 1 ns: at tt, sample 1, err_pct moved
   by 1e-5 % and the run took 11% less time.

Two further changes were tried and left out earlier: a 5 ns largest step in the THD bench gained
only 7%, and ngspice's KLU solver ran func at tt 4% slower than its default sparse solver, since the
matrix is small and the time goes into the devices. CI prints the table above for every run
(``tools/bench_times.tcl``).
