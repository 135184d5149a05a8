Real-number model
=================

The real-number model (``model/pga.sv``) is a SystemVerilog module with the PGA's own pins. It runs
in Icarus (``iverilog -g2012``) and stands in for the transistors in records too long for ngspice,
such as the 4096-sample spectrum at gain 8. Its parameters are not typed in. They are drawn from a
transistor run at the same corner every time the model is used.

Operation
---------

The analog pins (``inp``, ``inn``, ``vcm``, ``outp``, ``outn``) are ``real``, and the supplies are
present only so that the model plugs in where the transistor cell does. The gain code and reset act
as in ``pga_ctrl``. The code is registered on the falling edge of ``p2``, and ``rst_n`` low clears it
to gain 1 and holds both outputs at ``vcm``. When ``p1e`` falls, the model samples ``inp - inn`` and
adds one draw of input-referred noise. During ``p1`` the outputs are shorted, as on the transistor
pins. During ``p2`` the differential output starts from the previous settled output, which the next
stage's capacitor brings back, and moves towards

   G (1 + e) v + a3 (G/8)\ :sup:`3` v\ :sup:`3` + Voff + c vprev

along an exponential with time constant tau, where v is the sampled input and vprev the previous
settled output. e and tau are drawn at each gain. a3 is drawn at gain 8, where the factor (G/8)\
:sup:`3` is 1, and the model keeps the same cubic term against the output at the other gains. The
output common mode is ``vcm``.

.. list-table:: Parameters
   :header-rows: 1
   :widths: 18 40 42

   * - Parameter
     - Meaning
     - Drawn from
   * - ``GAIN_ERROR_8``
     - e at gain 8
     - least-squares fit to settled outputs
   * - ``GAIN_ERROR_1``, ``_2``, ``_4``
     - e at gains 1, 2 and 4
     - the slope between a plus and a minus 0.5 V output at that gain, less the carry-over and the
       cubic term
   * - ``A3``
     - cubic term, V per V\ :sup:`3` of input
     - the same fit
   * - ``OFFSET_MV``
     - output offset Voff, mV
     - the same fit
   * - ``CARRY``
     - share c of the previous settled output that stays in the next one
     - the same fit
   * - ``TAU_8_NS``
     - settling time constant at gain 8, ns
     - the tail of a 0.6 V output step, between 10 mV and 1 mV from its final value
   * - ``TAU_1_NS``, ``TAU_2_NS``, ``TAU_4_NS``
     - settling time constants at gains 1, 2 and 4, ns
     - the tail of a 1 V output step at that gain, between 10 mV and 1 mV
   * - ``NOISE_UV``
     - input-referred rms noise, uV
     - the noise bench's estimate (.noise with p2 held plus the sampled kT/C term) at the corner's
       own temperature
   * - ``SEED``
     - seed of the noise draws
     - signoff's seed, 1 where it gives none
   * - ``STEP_NS``
     - time step of the output during p2
     - fixed at 0.5 ns

Every drawn parameter defaults to NaN, and the model stops with ``$fatal`` when one that it needs is not
given. a3, the offset, the carry-over and the noise are figures of gain 8.

Drawing the parameters
----------------------

The command bench ``model`` in ``signoff/pga.toml`` runs ``tools/model_bench.tcl`` at each corner.
It writes ``benches/model.sp`` with signoff's header and netlist into one deck and runs it. The deck
starts at gain 8 from reset and samples, one period each, an input for plus and minus 0.5 V of
output (periods 2 and 3), plus and minus 0.25 V (4 and 5), plus and minus 0.6 V (6 and 7) and zero
(8). After a ninth period at zero the code steps to gains 4, 2 and 1, with plus and minus 0.5 V of
output at each (periods 10 to 15). It then holds p2 at gain 8 as the noise bench does and repeats
the noise estimate. The fit uses periods 4
to 8 only, and periods 2 and 3 are kept for the comparison. The model is run in Icarus on the same
input sequence, without noise because ngspice's transient is noiseless, and ``err_mv`` is the larger
of the two differences between its settled outputs and the transistors' in periods 2 and 3.
``gain_err_pct`` is the model's gain error from the slope of those two outputs. The same Icarus run
takes a 4096-sample coherent record with noise (bin 833, 1.2 Vpp differential output), and
``tools/spectrum.tcl`` gives ``thd_g8_dbc`` and ``sndr_g8_db``. A failed simulation, a missing or
unreadable figure, or a settling crossing that was not found stops the bench with a non-zero exit.

Note that the settled output of the transistors keeps about 0.03% of the previous output (0.13 mV
after a 0.5 V output at tt), so the carry-over term is needed. Without it, and with the offset read
from a zero input that followed a -0.6 V output, the model missed the transistors by 0.28 mV at tt.

Running it
----------

You run the bench at one corner with::

   make model-check CORNER=ss_cold

The figures are printed, and each run's deck, logs, parameters and record are left in
``build/signoff/pga.sim.model/spec/model/CORNER/`` (``blocks.sp``, ``blocks.log``,
``parameters.txt``, ``record.txt``).

Results
-------

The figures below come from two runs on 2026-12-25 with the OTA and the bias extracted,
``signoff sim signoff/pga.toml model -j 2 --corner tt,ss_cold`` and ``signoff sim signoff/pga.toml
model -j 1 --corner ss,ff,ff_hot``, before the deck stepped through gains 4, 2 and 1. With those
steps a corner takes about 4 minutes of CPU time, most of it in the transient, and the figures of
gain 8 are unchanged (err_mv 0.0108 mV at tt and 0.0137 mV at ss, ``signoff sim signoff/pga.toml
model --corner tt`` and ``--corner ss`` on 2026-12-25).

.. list-table:: Gain error and settling constant at the lower gains
   :header-rows: 1

   * - Corner
     - e at gain 4 (%)
     - e at gain 2 (%)
     - e at gain 1 (%)
     - tau at gain 4 (ns)
     - tau at gain 2 (ns)
     - tau at gain 1 (ns)
   * - tt
     - -0.199
     - -0.133
     - -0.101
     - 6.56
     - 4.76
     - 4.04
   * - ss
     - -0.237
     - -0.157
     - -0.116
     - 8.56
     - 6.07
     - 5.10

.. list-table:: Drawn parameters and model figures at gain 8
   :header-rows: 1

   * - Corner
     - e (%)
     - tau (ns)
     - a3 (V/V\ :sup:`3`)
     - Carry
     - Noise (uV)
     - err_mv (mV)
     - Gain error (%)
     - THD (dBc)
     - SNDR (dB)
   * - tt
     - -0.314
     - 10.12
     - -0.300
     - 2.66e-4
     - 77.2
     - 0.011
     - 0.342
     - -83.7
     - 56.8
   * - ss
     - -0.382
     - 13.38
     - -0.502
     - 3.77e-4
     - 82.5
     - 0.014
     - 0.425
     - -80.8
     - 56.2
   * - ss_cold
     - -0.274
     - 10.68
     - -0.330
     - 3.37e-4
     - 74.3
     - 0.037
     - 0.307
     - -83.5
     - 57.1
   * - ff
     - -0.262
     - 7.80
     - -0.293
     - 1.66e-4
     - 71.4
     - 0.014
     - 0.285
     - -84.2
     - 57.5
   * - ff_hot
     - -0.418
     - 12.23
     - -0.619
     - 3.48e-4
     - 79.9
     - 0.019
     - 0.466
     - -79.3
     - 56.5

The model's THD agrees with the transistor record of the THD sweep at gain 8 within 2 dB
(-83.7 against -85.4 dBc at tt, -79.3 against -78.9 dBc at ff_hot), although a3 is fitted to the
settled outputs of five periods only. Its gain error follows ``func`` at gain 8 (0.354% at tt and
0.479% at ff_hot in the README's CI run). The Icarus step of the tt run, repeated with e doubled,
read err_mv = 1.58 mV, so the row can fail. The planted feedback-capacitor fault halves the gain and
fails ``model_gain_err_tt``, the same figure's row at the typical corner alone: signoff reruns a
fault's row at each of its corners one after another, and ``model_gain_err`` still holds all five.

The SNDR stretch row is missed at every corner because the input-referred noise limits it. At 1.2 Vpp
output the input is 53 mV rms, and 77 uV of noise at tt bounds the SNR at 56.8 dB. The design
failures record it.
