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
