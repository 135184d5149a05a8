Nulling comparison
==================

The OTA's nulling resistors M16p and M16n are triode NMOS with their gate on vbr. The bias sets
their overdrive so that gm7 times R16 is held by W/L ratios over process and temperature, which is
meant to keep the zero at the same place against the gain-1 crossover. To see what that tracking
buys, you can compare the OTA with a reference whose M16p and M16n are replaced by fixed rppd
resistors of the kit (``spice/ota_fixed_nulling.spice``). The reference has the same subcircuit name,
ports and other devices. It is used only by benches and is not a mode of the product.

Each fixed resistor is 2 um wide and 5.86 um long, which gives 792.3 ohm at tt against the 793 ohm
that ``ota_op`` reads as 1/gds of M16p at tt. The width holds the kit's 0.01 um width mismatch to
0.5% of R.

Running the comparison
----------------------

``make compare-nulling`` runs three benches for each OTA at tt, ss, ss_cold, ff and ff_hot, on the
schematic, three simulations at a time, into ``build/compare_nulling/``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Reading
   * - Zero over crossover
     - ``ota_op`` (product), ``fixed_zero`` (reference)
     - fz = 1/(2 pi Cc (R16 - 1/gm7)) over the unity-gain frequency of the OTA in the gain-1 network
   * - Phase margin
     - ``loop`` at gain 1
     - differential return ratio of the whole PGA in the amplify phase
   * - Settling time
     - ``settle`` at gain 8
     - 1 V differential step to within 1 mV

``ota_op`` takes R16 as 1/gds of M16p. ``fixed_zero`` holds the same gain-1 network and takes R16 as
the DC resistance of the kit's r3_cmc device inside XR16p, so it runs only on the reference. The
reference is selected through the ``ota_schematic`` entry of ``[vars]`` in ``signoff/pga.toml``, for
example::

   signoff sim signoff/pga.toml loop --schematic -D ota_schematic=spice/ota_fixed_nulling.spice

The target prints the table below with ``tools/nulling_table.tcl``, which fails if a figure is
missing. It goes on after a failed run and fails at the end if any run failed. It is not part of
``make test``.

Run of 2026-12-26
-----------------

The figures below come from one run of ``make compare-nulling`` on 2026-12-26 at commit a1eaec1,
whose OTA is the one with stage 1's CM trim on vbo. It took about 9 min 45 s of wall time, beside a
run of ``func`` at the crossings on the same machine. The OTA and the bias were simulated from xschem's netlists
of their sheets. Every run finished.

.. list-table:: Triode nulling (tracking) against fixed rppd resistors, schematic
   :header-rows: 1

   * - Corner
     - Zero over crossover, tracking
     - Zero over crossover, fixed
     - Phase margin, tracking (deg)
     - Phase margin, fixed (deg)
     - Settling, tracking (ns)
     - Settling, fixed (ns)
   * - tt
     - 3.12
     - 3.14
     - 88.4
     - 87.4
     - 96.7
     - 94.7
   * - ss
     - 2.73
     - 3.45
     - 92.0
     - 88.1
     - 119.1
     - 115.3
   * - ss_cold
     - 3.28
     - 4.38
     - 91.9
     - 87.1
     - 112.4
     - 109.8
   * - ff
     - 3.71
     - 2.97
     - 85.9
     - 87.7
     - 84.5
     - 83.5
   * - ff_hot
     - 2.95
     - 2.95
     - 89.2
     - 88.5
     - 107.7
     - 105.1
   * - Spread (greatest - least)
     - 0.99
     - 1.43
     - 6.1
     - 1.4
     - 34.6
     - 31.8

What tracking buys
------------------

Tracking holds gm7 R16 between 5.54 (ff_hot) and 5.82 (ss_cold), 4.9% of its mean. The fixed
resistor reads 712 to 875 ohm over the corners, following the kit's passives and the temperature,
and gm7 R16 then moves from 4.71 (ss_cold) to 6.91 (ff). The zero's place over the crossover
spreads by 0.99 with tracking against 1.43 with the fixed resistor, and the farthest zero moves in
from 4.38 to 3.71 times the crossover.

Tracking does not narrow the phase margin or the settling time. The zero sits at 2.7 times the
crossover or more in both OTAs, and the phase margin spreads by 6.1 deg with tracking against 1.4 deg with the fixed resistor. This run does not separate
the causes of that spread; Design failures, under the margin spread with the zero at 1.2 times the
crossover, names the two that were measured (the MIM corner's move of the crossover and the
sampler's switches). Every margin is 85.9 deg or more. The fixed resistor settles 1.0 to 3.8 ns faster at every corner, and the spread of the
settling time is much the same in both (34.6 and 31.8 ns). Both OTAs meet the 60 deg and 150 ns
limits at every corner of this run.
