Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan. Each finding below has its failing case, its severity, the fix (or the reason for none) and the
test or run that covers it. A later review of the plan added C1. D1 to D8 come from a review of the
first landing, which read its netlists and benches and ran short variants of its benches, one bench
at one corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The CMFB on stage 1's NMOS loads goes through two inversions (loads, then M7) while the
       passive SC CMFB adds none, so the CM loop is positive and the outputs latch at a rail.
     - serious
     - The CMFB drives a split part of the second stage's PMOS source M6, with vbc at M6's nominal
       gate bias. Stage 1 holds its own output CM at VGS7 with a local CM loop.
     - ``vcmfb_sweep`` (sign of the output CM against vcmfb), ``loop`` (pm_cm), ``func`` from a
       supply ramp
   * - R2
     - In p1 the OTA is open loop with only the output short, so Cf's charge carries its offset
       times about 120, a 12 to 24% error on a 1 V output.
     - serious
     - Cf's output plate goes to vcm in p1 and to the output in p2. The short only limits the swing.
     - ``func``, ``gainerr``
   * - R3
     - With the summing nodes reset to vcmi, Vos over the feedback factor reaches the output (about
       10 mV per mV at gain 8), so a single sample reads offset as gain error.
     - serious
     - Gain is the slope between a positive and a negative input in one run. The offset is printed
       beside it.
     - ``func``, ``gainerr``
   * - R4
     - A CM probe at the OTA inputs never opens the CMFB loop, and with p2 held vcmfb and the
       summing nodes float, so the operating point is undefined.
     - serious
     - The CM loop is broken at vcmfb in the p2 and the p1 state and the lowest margin is printed.
       Floating nodes get a bench-side 1 Gohm DC path, far below crossover.
     - ``loop``
   * - R5
     - After a 100 us supply ramp the bias starts before the ramp ends, so a time measured after the
       ramp is negative, and a start-up leg that never turns off still passes.
     - serious
     - The figure is the time from the ramp's end until the current stays within 1% (0 if already
       there), and it fails while the start-up leg carries over 1% of ID13.
     - ``startup`` at 1 us and 100 us ramps
   * - R6
     - ss devices with bcs passives at 1.08 V raise the constant-gm overdrives by 22% and push the
       tail out of saturation, a crossing the plan never ran.
     - serious
     - ss_cold takes bcs passives. The crossings add ss with bcs at 85 C, ff with wcs at -40 C, and
       tt with wcs and bcs.
     - CI corners; crossing runs (see :doc:`crossings`)
   * - R7
     - .noise's own input referral means nothing in p2, and p1's .noise already integrates to kT/C,
       so adding kT/C again gives 112 uV against 100.
     - serious
     - .noise in the p2 state only, divided by the measured G, integrated to 1 GHz, plus
       kT(Cs+Cf+Cp)/Cs^2 once.
     - ``noise``, which prints each part
   * - R8
     - About 1,200 periods of whole-circuit transient per run, plus CMFB warm-up from an arbitrary
       vcmfb, take CI to 77 minutes.
     - serious
     - Benches other than ``func`` start from a consistent operating point with vcmfb at its
       nominal level. Seconds per period are recorded (see :doc:`ci_time`).
     - CI's printed time per bench
   * - R9
     - Twice the width of M16 only moves the gain-1 margin from 85 to 68 deg, and a schematic-only
       patch disappears once the OTA is extracted.
     - serious
     - The planted fault moves M16's gate to the wrong bias net in schematic and layout.
     - planted fault ``nulling_gate`` (schematic and layout), caught by pm_dm_g1_tt
   * - R10
     - At ss, 1.08 V, 85 C the M11, M12, M13 stack above VGS7 leaves M11 out of saturation or M16 in
       weak inversion, so gm7 RC is no longer set by W/L.
     - serious
     - Veff7 = Veff13 of about 0.1 V and long channels on M7, M13, M12 and M16. ``ota_op`` prints
       Veff16 and VSD11 on the schematic.
     - ``ota_op`` rows veff16 and sat_margin at every corner
   * - R11
     - At ss_cold a minimum-length TG at 0.54 V has both devices below threshold, so Ron is about
       5 kohm, HD3 about -46 dBc and settling 40 ns longer.
     - serious
     - Every mid-rail switch is sized from an on-resistance budget at ss_cold, with longer channels
       where the threshold is lower.
     - ``sampler_ron`` at ss_cold, ``thd``, ``settle``
   * - R12
     - A one-side sampler cannot hold a TG between outp and outn, and pga_ctrl's kit cells need
       supplies.
     - minor
     - The output short is in cmfb. pga_ctrl has vdd and vss.
     - netlists
   * - R13
     - The kit's LU.b flags only a device with no part within 20 um, so a planted tie move can pass.
     - minor
     - The layout fault moves a whole NMOS out of reach, and a script of the project's own measures
       LU.b for every part.
     - ``tools/lub.py`` and its tests; the ``lub`` rows and the ``layout_tie`` fault in the bias's
       configuration
   * - R14
     - ss_cold may be slower than ss where the input pair runs near weak inversion.
     - minor
     - GBW of 130 MHz or more at every corner, ss_cold included.
     - ``settle`` at every corner
   * - C1
     - The loop bench keeps the 1 pF next-stage load on the outputs in its p1 state, where the next
       stage has let go of it, so the CM crossover is higher than measured.
     - serious
     - The 1 pF load hangs on a kit TG closed in p2 only, in every transient bench too. The p1
       state of ``loop`` runs without it.
     - ``loop`` (pm_cm in p1)
   * - D1
     - func at gain 8 missed 1% when hot (1.58% at tt 85 C, 3.83% at ff 85 C 1.32 V), because the
       NMOS cascode of stage 1's load could not stay saturated under o1, which sits at VGS7.
     - serious
     - Stage 1 has one NMOS load per side and bleeds at the cascode sources, driven by the local CM
       loop, so o1 stays at VGS7 with 61 mV or more of VDS - VDSsat on every stage-1 device. The
       fifth corner ff_hot (ff, 1.08 V, 85 C, wcs) runs in CI.
     - ``func`` at five corners; ``ota_op`` sat_margin; the crossings
   * - D2
     - pm_cm read a margin from a positive loop, the local CM loop broken at the mirror's gate.
     - serious
     - Each return ratio's phase is read where its magnitude peaks, and a loop that is not within
       45 deg of 0 there prints -180, which fails. Stage 1's CM is opened at its output nodes, which
       every CM path of stage 1 passes.
     - ``loop`` (pm_cm)
   * - D3
     - startup could not fail, because a supply ramp starts the bias by itself.
     - serious
     - The bench also starts from the dead state, holds the final current to 60 to 130 uA, and reads
       the start-up leg from nodes. A planted fault puts the leg's drain on a wrong node.
     - ``startup`` and ``bias_startup``; fault ``startup_drain``
   * - D4
     - The held operating point of loop and noise was not the circuit's, because 1 Gohm ties lost to
       leakage.
     - serious
     - Floating nodes are held through 1 GH inductors at the levels of a transient of the same
       deck, and the benches fail when a held level differs by more than 10 mV.
     - rows loop_held and noise_held
   * - D5
     - The output CM needed about 13 periods from a power-up state of vcmfb.
     - serious
     - In reset, pga_ctrl joins vcmfb to vbc and holds the outputs at vcm through Cf's plate
       switches.
     - row cm_start, from both rails
   * - D6
     - The output CM sat 40 to 130 mV below vcm and gm7 R16 spread with it.
     - minor
     - vbc comes from a one-eighth replica of stage 2.
     - rows vocm_err and gm7_r16 spread
   * - D7
     - The nulling zero sat at 2.4 to 3 times the gain-1 crossover.
     - minor
     - M16 is sized for 1.2 times, and ``ota_op`` prints the ratio at every corner.
     - row zero_over_ugf
   * - D8
     - loop and startup read device probes that an extracted netlist lacks.
     - serious
     - Row figures come from nodes. Device-level figures are in ``ota_op``, whose rows run on the
       schematic in their own configuration.
     - every row on the extracted OTA and bias

Review of the signed-off landing
--------------------------------

The landing that signed off the whole PGA, the drawn OTA and the drawn bias at five corners was
reviewed by reading its netlists and benches and by short runs of them. E1 is its finding on the
nulling scheme, and E2 to E7 its findings on common-mode recovery, layout symmetry, the noise band,
the make target and the kit's measured rules.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - gm7 R16 spread 20.5% over the corners and the zero moved from 1.08 to 1.42 times the gain-1
       crossover. Stage 1's CM loop set the bleed current from the tail current, so ID7 followed the
       tail (19.9 to 24.8 times ID13). The tail was not a ratio of ID13 either, because it ran
       near triode at 1.08 V (7.6 mV at ss, 1.08 V, 85 C with bcs passives), and M7's overdrive
       moved gm7/ID7 from 12.4 to 20 /V.
     - serious
     - A slow CM trim holds stage 1's output CM at vbo, the gate of M12 in the nulling stack, so
       ID7 is 24 times M12's current. M7, M12 and the vbc replica M32 share M12's 10u/1u finger,
       and M18 and M16 share a denser 0.8u/2u finger. vcmi comes from a PMOS diode on vdd, so the
       tail keeps its room at every supply, and vbp's diode is fed by a copy of M13.
     - ``ota_op`` (rows gm7_r16 and their spread, o1_offset, sat_margin); ``loop`` (pm_cm,
       stage 1's CM loop in both phases); the crossings record
   * - E2
     - With both inputs 150 mV below vcm at ss_cold, gain 8, the output CM was 80 mV off vcm in the
       first p2 and 61 mV in the second, because each refresh of the CMFB moved vcmfb little
       against M6b's gates, and every bench centred its inputs on vcm.
     - serious
     - The two arrays' bottom plates are joined in p2 through their join TGs (J1 to J6 below), so
       the summing-node CM moves by -21 to +40 mV after a 150 mV step instead of about 125 mV.
       ``cm_offset`` reads at most 18.0 mV (ss, step -150) in the CI run on commit 5d05291, where
       it read 39.3 mV at ff before. Three earlier attempts with a faster trim and larger CMFB
       capacitors left 25.9 mV at ff (design failures, output CM after a step of the input CM).
     - ``cm_offset`` (cm_offset, cm_offset_gain)
   * - E3
     - At ff_hot, gain 8, after two periods with the inputs at opposite rails, the second period's
       sample read 1.5 mV from a steady run, against the settling row's 1 mV band.
     - serious
     - Not reproduced on the current design: ``overload`` reads every sample from the second
       period on within 0.028 mV of the steady run at the five corners (bench of commit d9b9396).
       The row fails when the summing-node reset cannot clear the overload's charge: with the reset
       switch MNRS at 0.15u/4u instead of 10u/0.2u it reads 211 mV at ff_hot.
     - ``overload``
   * - E4
     - The drawn OTA coupled its halves unequally: ccn to outp 10.1 fF where ccp to outn had
       0.26 fF, because Ccp's straps passed under Ccn. A CM disturbance reaches the differential
       output through the difference.
     - minor
     - The OTA is drawn as its own mirror image, with a trunk on each side for every net without
       a twin, Ct on the axis and the input pair common-centroid in quarters. ``tools/symmetry.tcl``
       reads the extracted OTA and prints the largest difference between mirrored nets, couplings
       to the other half included: 14.6 fF before, 0.089 fF after (``make all`` on commit 6b73353).
     - ``signoff/ota.toml`` row symmetry (at most 1 fF); ``tests/symmetry.test``
   * - E5
     - noise integrated the held p2's .noise from 100 kHz, which leaves out the OTA's flicker noise
       below it, though the sample keeps the OTA's voltage noise down to the lowest bin of a
       4096-sample record because the stage has no correlated double sampling.
     - minor
     - ``noise`` runs .noise from 500 Hz and from 200 kHz and ``tools/noise_split.tcl`` sums each
       source of ngspice's summary in its class: channel noise, flicker included, from 500 Hz,
       current noise into the summing nodes from 200 kHz. At ss_cold the total reads 88.0 uV, of
       which 22.8 uV is flicker noise (commit 45beab3).
     - ``noise`` (noise_g8); ``tests/noise_split.test``
   * - E6
     - make layout drew and extracted the OTA and the bias but ran no DRC and resimulated nothing.
     - minor
     - ``make cells`` draws and extracts; ``make layout`` draws and then runs ``signoff run`` on
       ``signoff/ota.toml`` and ``signoff/bias.toml`` (both SIGNOFF PASS in a run on commit
       aa69aaf).
     - ``make layout``
   * - E7
     - Of the two kit rules that the specification asks the project to measure, only LU.b was, and
       no project file said where the wide-line spacing rules are checked.
     - minor
     - The README says that LU.b is measured by ``tools/lub.py`` and that the spacing rules are
       checked by signoff's DRC from the kit's deck and not measured a second time.
     - README, notes on the results

Review of the stage-1 CM loop change
------------------------------------

Before the change was built, its description and netlists were reviewed with only the
specification and the plan. The review ran its own decks of the two cells with the kit's models
(operating points at the 13 corners, return ratios with every CM path in place, transients of an
overload, a summing-node CM step and start-up) and reported five faults. The change was then
corrected. G1 to G3 are faults that the build itself met.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A 0.3 V overdrive at gain 8 for one p2 (ss and ff_hot), or a 150 mV rise of the summing-node
       CM at ss_cold, drove the trim so far that its share of the bleed current starved stage 1.
       Both M7 turned off, both outputs went to vdd, and o1 took 400 to 640 ns to recover.
     - serious
     - Mcl, one vbp unit in series with the trim device Mtr, caps the trim's share at one unit,
       about three times its nominal share. In the same decks of the review, rerun on the final
       netlists, o1 falls to 0.23 V (ss) and 0.19 V (ff_hot) instead of 0.06 and 0.03 V, the output
       CM peaks at 0.67 and 0.73 V instead of 1.08 V, and after the CM step the output CM peaks at
       0.99 V, where the landing before this change reached 1.06 V in the same deck. o1 is still
       25 to 31 mV low 265 ns after the overload ends, while the trim returns.
     - the review's overload and CM-step decks; recovery rows of their own come with the
       common-mode recovery work
   * - F2
     - At the top of the swing at 1.08 V (an output at vcm + 0.3 V) M6b has 1 to -30 mV of
       VDS - VDSsat at ff_hot and the bcs crossings, and the gain there falls to 64 to 65.5 dB.
     - minor
     - Not fixed. A wider M6b doubles the gate capacitance on vcmfb, which the CMFB's refresh must
       already drive, and it raises vbc, which moves the replica's error at high supply. The THD
       estimate of the review stays at -82 dBc or better.
     - ``thd`` (thd_g4), ``func`` at gain 8
   * - F3
     - gm7 R16 is not set by ratios alone. At tt the supply moves it from 8.75 (1.08 V) to 9.19
       (1.32 V), because M7 sits at VDS = vdd/2 while M12 sits at its own VGS, and the first
       netlists' trim comparator left o1 up to 5.9 mV from vbo.
     - minor
     - The comparator's pairs are long (4 um) with a mirror that puts both pairs' drains near one
       voltage, so o1 sits 3.1 mV or less from vbo in ``ota_op``. gm7 R16 spreads 4.9% over the five
       corners. The supply term stays.
     - ``ota_op`` rows o1_offset and gm7_r16 with their spread
   * - F4
     - At ss, 1.08 V, 85 C with bcs passives M11, the pg copy that fed the vbr stack, kept 6.7 mV
       of VDS - VDSsat.
     - minor
     - M11 is a vbp unit, whose overdrive is lower. It keeps 68 mV or more at the five corners and
       13.7 mV at that crossing (2.9 mV as a pg copy).
     - ``ota_op`` row m11_margin; the crossings record
   * - F5
     - A settling step from vcm to +0.5 V on each output at 1.08 V drives M6 and M7 into triode,
       and settles in 174 ns at ss.
     - serious
     - Already so in the bench: the step runs from one sample at -0.5 V to the next at +0.5 V
       differential, so each output stays within 0.25 V of vcm.
     - ``settle`` (settle_g8)
   * - G1
     - With the trim comparator switched on only in p1, its PMOS mirror turned off slowly and
       leaked about 25 mV onto the trim in every p2, and the trim nulled o1 in p1, where its
       level differs from p2's. The output CM sat 19.6 mV below vcm at ss.
     - serious
     - The comparator tracks all the time, and Mcl caps the trim's share (F1).
     - ``func`` (vocm_err)
   * - G2
     - The vbc replica M32 sees vbc as its VDS, which rises with the supply, while M7 sees vdd/2.
       With the trim nulling o1 against vbo, the output CM read -8.7 mV at ss and +20.0 mV at ff.
     - serious
     - The comparator's reference pair is 2.5% wider than its sense pair, which holds o1 about
       1.5 mV above vbo in operation and centres the output CM over the corners. Two crossings stay
       beyond 20 mV (see the crossings record).
     - ``func`` (vocm_err) at every gain and corner; ``cmstart``
   * - G3
     - With the zero at 1.2 times the gain-1 crossover, the PGA's gain-1 margin spread 8.6 deg over
       the corners (ss 102.0, ff 93.4 deg), over the 8 deg limit. The MIM corner moves the zero
       against the crossover by about 12% either way, and the sampler's switches add phase that
       grows with speed, both toward a lower margin at ff.
     - serious
     - The zero sits near 3 times the crossover (M16 at 40 fingers) and Cc is 1.7 pF, so the
       spread is 6.2 deg on the schematic. The zero row's 1.1 to 1.3 stays open.
     - ``loop`` (pm_dm rows and their spread goals)

Review of the joined bottom plates
----------------------------------

To keep an input CM offset off the summing nodes (E2), the two arrays' bottom plates would be joined
in p2 by one transmission gate per group instead of each being switched to vcm. Before it was
built, its one-page description was reviewed by a reviewer with no part in it, who had the
specification, the plan and a copy of the project, built the change in that copy (a join cell of
N 5u/0.5u and P 10u/0.2u gates per unit, pga_ctrl's va to vd on while disabled or in reset, ja to jd
in p2 for enabled groups) and ran it with the OTA and bias drawn. The change is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - ``cm_offset`` at ff, gain 8, inputs 150 mV above vcm: 84.4 mV in the first p2 (48.2 mV in
       the second) with the change, where the design reads 6.0 mV. The summing-node CM rises
       146 mV, the tail comes within 65 mV of vdd at 1.32 V, and the CM trim moves by 208 mV.
     - serious
     - Not built as proposed (H2).
     - ``cm_offset``
   * - H2
     - With real switches the summing-node CM still steps 81 to 146 mV in the first p2, 0.54 to
       0.98 of the offset. The input gates' channel charge, which depends on the input CM, is
       released onto the bottom plates when p1 falls (the plates' CM falls from 0.510 to 0.340 V at
       ff with the offset below vcm, against 18 mV with the input at vcm). Today the vcm switches
       remove that charge in p2, and joined plates keep it. The description's 2 mV came from a run
       with an ideal source on the plates.
     - serious
     - Cancel the input gates' channel charge (N and P charge balanced, or half-size dummy gates on
       the complements), or widen the OTA's input CM range, and repeat the motivating run with real
       switches at every corner and both offsets, printing the summing-node CM step and the tail's
       room to vdd. Built as two join TGs per pair of units (J1 to J6 below).
     - ``cm_offset``
   * - H3
     - With the input at vcm at ff, gain 8, the summing-node CM sits 22 mV above vcmi in p2 with the
       change, and the settled output CM error grows from 12.4 to 14.2 mV.
     - minor
     - As H2.
     - ``func`` (vocm_err)

Found sound in the same copy: the differential gain and its p and n mismatch (cm_offset_gain
0.2399% against 0.2398%), settling at ss_cold (117.3 ns), the joining gate's time constant against
the 2 ns budget, pm_cm at ss, gain 8 (92.6 deg in p2), overload at tt, THD at ff_hot, gain 4
(-79.3 dBc), gain 1 with the offset, the first period after reset, and the new controls'
non-overlap (15 ns). Not checked: the offset below vcm at tt, ss and ff_hot, the loop at other gains
and corners, the joining gates' noise, mismatch, power, start-up, the model, the crossings, a reset
in mid-period and a drawn join cell. The variant that was built instead is reviewed below.


Review of the joined bottom plates through the join TGs
-------------------------------------------------------

The built cure for E2 joins each group's bottom plates of the two arrays in p2 through the group's
own vcm TGs, now join TGs, whose far ends leave vcm for the join nets ja to jd. Two join TGs per
pair of units close at p2 and take back channel charge of the opposite slope to the input TGs'
(18 um2 of gate against 31 um2), which the small single join gate of H1 to H3 did not, and a park
TG on each of jb to jd holds a disabled group's plates at vcm. Before it was built, its one-page
description was reviewed by a reviewer with no part in it, who had the specification, the plan, a
copy of the project with the change edited into its netlists and the same project without it, and
ran benches in both.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - The review copy's open-loop netlist still had the old sampler ports, so ``loop`` stopped at
       ss, gain 8 and no ``loop``, ``noise`` or ``model`` row was measured; its sampler was edited
       in the netlist, which ``make`` would have rebuilt from the old sheet.
     - serious
     - The change is made in ``xschem/sampler.tcl``, and ``make`` rebuilds the open-loop netlist.
       ``loop``, ``noise`` and ``model`` ran on the change.
     - CI (every row of ``signoff/pga.toml``)
   * - J2
     - In the held p2 analyses the plates and jg have no DC path, and leakage set them (0.933 V at
       ss, gain 8, against 0.51 V in the transient). Tying ja at ss_cold, gain 1 moved the gain-1
       margin from 89.87 to 89.40 deg.
     - minor
     - The held analyses of ``loop``, ``noise`` and ``model`` tie ja to jd to their levels at the
       end of the transient's p2, as they tie the summing nodes. held_err_mv does not read them,
       because the tie sets them.
     - ``loop`` (loop_held, pm_dm, pm_cm), ``noise``, ``model``
   * - J3
     - With the input at vcm the summing-node CM in p2 sits 19 to 24 mV lower than before at ss,
       and the settled output CM error grows by about 1.4 mV there (``func``, gain 8, 15.27 against
       13.91 mV; ``cmstart``, start 0, 17.38 against 15.94 mV).
     - minor
     - Not fixed. The join TGs' channel charge at vcm is not balanced. The settled error is the
       vbc replica's (design failures, output CM against the vbc replica), whose cure is an
       amplifier that servoes vbc.
     - ``func`` (vocm_err), ``cmstart``; crossing_vocm in ``signoff/pending``
   * - J4
     - At ss with 62.5 mV of input at every gain (a deck of the review's own), the output CM is
       20.4 to 21.1 mV from vcm at gain 1 and 20.2 mV at gain 2, against 19.7 to 20.4 and 19.1 to
       19.3 mV before the change. ``func`` reads vocm_err at 0.5 V of output only.
     - minor
     - The output CM rises with the swing, by up to 13 mV at gain 1, so ``func`` now also reads it
       with 62.5 mV of output at gains 1 and 2 (row vocm_err_small), and the vbc replica M32 is
       centred between the two (design failures, output CM over corners and swing).
     - ``func`` (vocm_err, vocm_err_small)
   * - J5
     - pm_cm at ss_cold, gain 1: the local CM loop 62.28 deg against 64.05 deg before, the CMFB
       loop in p2 79.94 against 83.18 deg, because the plates' CM now floats and the summing-node
       CM follows the output CM through Cf.
     - note
     - None needed (limit 50 deg). ``loop`` ran at every gain and corner on the change.
     - ``loop`` (pm_cm)
   * - J6
     - jg floats in p1 and falls from about 0.51 to 0.32 to 0.36 V at ss with the join TGs'
       turn-off charge on its 10 fF, and sits at 0.98 V before the first p2 after reset. It shares
       that level with the plates at each p2, so it carries a CM-only memory. The first p2 after
       reset reads the output CM 32.97 mV below vcm against 32.47 mV before.
     - note
     - None. Parking jg on vcm in p1 as well would need new controls from pga_ctrl.
     - ``cmstart``

Found sound in the review copy: gain changes at the falling edge of p2 (a gain-step deck at ss,
gains 8, 1, 4, 2, 8, first period after each change within 0.03% of before, and jb and jd at vcm
in both phases while disabled), ``func`` at gain 1 and 8 at ss and gain 1 at ff (16.38 mV), settling
at ss, gain 8 (120.8 ns), THD at ff_hot, gain 4 (-78.9 dBc), ``overload`` at ff (0.029 mV),
``cmstart`` at ss_cold, ss and ff, and ``loop`` at ss, gain 8 with the netlist rebuilt (89.9 deg,
pm_cm 72.05 deg, held_err 0.43 mV). Not checked in the review: ``noise``, ``model`` and ``gainerr``
with mismatch, charge injection at the end of p2 under mismatch, a reset in mid-period, startup,
the crossings, and the join nets' coupling to the summing nodes in a layout.
