Crossings
=========

The five CI corners sit at the ends of process, supply, temperature and passives taken together.
Before the corners count as closed, each block's shortest bench also runs once at the corners where
those ranges cross. The crossing corners are defined in ``signoff/crossings.toml``, which includes
the whole PGA's configuration, and ``make crossings`` runs them. The figures below come from one
run of ``make crossings`` on 2026-12-26 at commit 089890a, the OTA with stage 1's CM trim on vbo and
the CMFB's refresh capacitors at three times its sense capacitors, with the OTA and the bias
extracted except in ``ota_op``, which reads device probes and runs with ``--schematic``. The run took
26 minutes on eight cores.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Passives
   * - ff_hot_high
     - ff
     - 1.32 V
     - 85 C
     - typical
   * - tt_hot
     - tt
     - 1.2 V
     - 85 C
     - typical
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - typical
   * - ss_hot_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ff_hot_bcs
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs
   * - tt_wcs
     - tt
     - 1.2 V
     - 27 C
     - wcs
   * - tt_bcs
     - tt
     - 1.2 V
     - 27 C
     - bcs

The benches are ``sampler_ron`` (switch Ron times C per unit, at most 2 ns, and the input switch's
spread, at most 0.2 ns), ``cmfb_block`` (the CMFB's error), ``ctrl_gates`` (the gate netlist against
the phase table), ``ota_loop`` (the OTA's gain-1 margin, at least 60 deg), ``ota_op`` (stage 1's
least saturation margin over its devices, at least 50 mV, the tail M5's own, M11's in the bias, at
least 50 mV, the zero over the crossover, 1.1 to 1.3, gm7 R16 and ID7/ID13), ``startup`` (1 us
ramp and dead state, at most 10 us) and ``func`` at gain 8 (gain error at most 1%, output CM within
20 mV of vcm).

.. list-table:: Figures at each crossing
   :header-rows: 1

   * - Corner
     - Ron C, spread (ns)
     - CMFB error (mV)
     - Logic errors
     - OTA margin (deg)
     - Stage 1 margin (mV)
     - Tail M5 (mV)
     - M11 (mV)
     - Zero over crossover
     - gm7 R16
     - ID7/ID13
     - Start-up (us)
     - Gain error (%)
     - Output CM less vcm (mV)
   * - ff_hot_high
     - 0.231, 0.021
     - 1.0
     - 0
     - 84.9
     - 74.1
     - 140.4
     - 374.4
     - **2.96**
     - 5.67
     - 34.5
     - 0.048
     - 0.40
     - 3.9
   * - tt_hot
     - 0.323, 0.035
     - 1.2
     - 0
     - 85.4
     - 70.7
     - 126.6
     - 205.2
     - **2.92**
     - 5.62
     - 31.5
     - 0.057
     - 0.44
     - -6.3
   * - ss_cold_high
     - 0.265, 0.033
     - 2.4
     - 0
     - 85.7
     - 77.8
     - 77.8
     - 294.5
     - **3.09**
     - 5.88
     - 33.2
     - 0.061
     - 0.26
     - 5.8
   * - ss_hot_bcs
     - 0.524, 0.076
     - 1.8
     - 0
     - 85.3
     - 60.3
     - 118.4
     - **13.7**
     - **3.13**
     - 5.64
     - 27.3
     - 0.060
     - 0.54
     - **-22.0**
   * - ff_hot_bcs
     - 0.311, 0.035
     - -0.7
     - 0
     - 84.4
     - **49.2**
     - 130.1
     - 153.9
     - **3.38**
     - 5.62
     - 30.8
     - 0.048
     - 0.56
     - -11.9
   * - ff_cold_wcs
     - 0.186, 0.011
     - 1.4
     - 0
     - 85.9
     - 79.4
     - 79.4
     - 466.2
     - **3.30**
     - 5.77
     - 38.5
     - 0.056
     - 0.25
     - 17.0
   * - tt_wcs
     - 0.323, 0.033
     - 1.4
     - 0
     - 86.7
     - 92.6
     - 92.6
     - 265.4
     - **2.96**
     - 5.64
     - 33.0
     - 0.067
     - 0.34
     - 1.5
   * - tt_bcs
     - 0.273, 0.030
     - 1.7
     - 0
     - 84.1
     - 91.2
     - 108.8
     - 217.4
     - **3.33**
     - 5.69
     - 31.5
     - 0.049
     - 0.38
     - -4.6

The tail M5 keeps 77.8 mV of VDS - VDSsat or more at every crossing (118.4 mV at ss, 1.08 V, 85 C
with bcs passives, where the landing before this change kept 7.6 mV), because vcmi now follows
vdd less a PMOS VSG. gm7 R16 stays between 5.62 and 5.88 at the crossings. Every block works at
every crossing, and four figures miss their rows:

- The output CM is 22.0 mV below vcm at ss, 1.08 V, 85 C with bcs passives, against 20 mV (3.0 mV
  in the landing before stage 1's CM trim, 27.4 mV before the larger refresh capacitors, run of
  make crossings at commit 46dd6de with ``func`` rerun at a1eaec1). The vbc replica sees its own
  drain voltage where M7 sees the output CM, so the output CM's error moves with the supply: it
  reads 17.0 mV above vcm at ff, 1.32 V, -40 C with wcs passives, 39 mV from the ss crossing, and no
  centring meets both by more than a few mV (Design failures, output CM against the vbc replica at
  high supply).
- M11 in the bias keeps 13.7 mV of VDS - VDSsat at ss, 1.08 V, 85 C with bcs passives, against the
  50 mV of its row at the five corners (design review, F4).
- Stage 1's least margin is 49.2 mV at ff, 1.08 V, 85 C with bcs passives, 0.8 mV short of 50 mV.
  The device is the input pair's series PMOS M1c and M2c, whose gate is on vss: its room is about
  its own VSG less o1, and o1 now sits at vbo.
- The zero sits at 2.92 to 3.37 times the crossover at every crossing, outside the project's 1.1 to
  1.3, as at the five corners (Design failures, margin spread with the zero at 1.2 times the
  crossover).

Each is listed in ``signoff/pending``. The gain error is 0.56% or less at every crossing. The power
at ff, 1.32 V, 85 C reads 2.85 mW; the power row bounds the typical corner only (1.82 mW at tt in
``func`` at commit 089890a), so ``make crossings`` prints that row as missed there without a row of the
specification being missed.
