Design failures
===============

Each entry is a failure met while the design was brought up, with its cause and the fix. Figures are
from the schematic at the typical corner unless the entry says otherwise.

OTA gain too low
   The first OTA reached 57.7 dB. The kit's lv NMOS has gm/gds of only 26 to 40 even at L of 0.5 to
   2 um, so M7 sets the second stage's gain. M7 and its replicas moved to L = 1 um and the input pair
   got a PMOS cascode with its gate on vss. The OTA block bench (``ota_ac``) then read 71.2 dB.

Nulling bias stack out of headroom (R10)
   With the M13 group at L = 0.5 um, vbr was 0.97 V at ss_cold and M11 kept only 0.11 V. L = 1 um on
   M13, M12, M18 and M16 lowers their threshold, and M18 runs at twice M13's density so Veff16 stays
   at 0.1 V or more. ``bias_op`` at ss_cold then read VSD11 = 0.167 V and Veff16 = 0.129 V.

Bias power over budget
   The first bias drew 0.184 mW against 0.15 mW. The reference legs were halved in width at the
   same density, giving 0.119 mW.

Stage 1's output CM at 0.5 V
   After the tail was rescaled, the sink-to-Mz ratio no longer followed the tail, so the CM sense
   devices were overdriven. The sink width now follows the tail's unit count.

Wide PMOS switch finger
   A 40 um PMOS with one finger carried about a sixth of the current of four 10 um fingers at 0.54 V,
   because the kit's threshold rises on very wide fingers. Every switch finger is now 10 um or less.

Input switch spread near its budget (R11)
   The first input TG (N 20/0.5, P 40/0.2) gave an Ron times Cs spread of 0.187 ns at ss_cold,
   measured through the cell at 100 MHz, where the switch's own channel charge loads the bottom
   plate. N 30/0.5 and P 80/0.2 give 0.130 ns.

CMFB injection offset
   Refresh TGs of N 2/0.5 and P 4/0.2 left vcmfb 23 mV off at the low common mode. N 0.5/0.5 and
   P 1/0.2 bring the error within -5 to +9 mV at tt, ss_cold and ff (``cmfb_block``).

PGA inverting
   The first top level tied each side's feedback capacitor to the output of the same name, so the
   charge transfer, which inverts, left the whole PGA inverting: ``gainerr`` read a slope of -7.98.
   The p side's Cf now closes on outp and its summing node drives the OTA's inverting input.

Loop bench with the outputs near ground
   With only a 1 Gohm path from vcmfb to vbc, the loop bench's operating point put the output CM at
   0.09 V, because the output CM falls 12.5 V per volt of vcmfb and sits at vcm 40 mV below vbc. The
   OTA left saturation and the differential loop had no crossover. vcmfb's bench-side DC path now
   goes to the level where the switched-capacitor CMFB settles.

Registers lost in the loop bench's operating point
   A DC solution leaves each flip-flop's holding latch in either state and dropped the .nodeset
   values after gmin stepping, so the run register came up clear, Cf hung open and the differential
   loop vanished. The loop and noise benches tie each register's holding node through 1 kohm to the
   level of a run at that gain.

Settling step beyond the output range
   The first settle bench stepped the output from the p1 short to +1 V differential, 0.5 V on each
   side. At 1.08 V that asks for 0.04 V on outn, so the output clipped at 0.07 V, read 166 ns and a
   final value 3.3% low at ss. The step now runs from one sample at -0.5 V to the next at +0.5 V
   differential, which is the 1 V step that the next-stage capacitor sees, and reads 112 ns at ss.

Operating points lost at -40 C
   At ss_cold the loop bench's operating points ran into NaN in gmin and source stepping and fell
   back to ngspice's transient operating point, which failed too at gains 2 to 8, and the local CM
   break, done by driving the mirror's copy from a fixed level, moved the operating point enough to
   fail again. Every node now has 1 Tohm to ground (rshunt) and Newton gets 1,000 iterations, and the
   mirror's copy takes its gate from the mirror's own node through a Tian probe, so its operating point
   does not move.

NMOS cascode in triode at hot corners (D1)
   Stage 1's output sits at VGS7, 0.27 V at ff_hot, and the NMOS cascode M3c on M3 could not stay
   saturated under it. The gain-1 block bench read -119 mV of VDS - VDSsat on M3c and 54 dB of DC gain
   at ff_hot. With every device's VDSsat of 0.15 to 0.2 V in the kit's model, two stacked NMOS do
   not fit under VGS7 at any hot corner, so the cascode was removed and each output now has one NMOS
   under it.

Single NMOS load with too little gain
   The kit's lv NMOS has an Early voltage of only 2 to 4 V at 0.3 V of VDS, even at L = 8 um, so a
   plain load under o1 left 57 dB of DC gain. Bleeds Mb1 and Mb2 now take most of the pair's current
   at the cascode sources, where there is room, and the load M3 carries two units only. The DC gain
   is 68 to 73 dB in ``ota_op``'s network.

Bleeds on a fixed bias starved the load
   The first bleeds took their gate from vbn, a fixed mirror, while the tail is a PMOS mirror that
   loses current at low VSD. At ss_cold they took 69 of the pair's 79 uA, o1 fell 89 mV below VGS7
   and the second stage shut off. The CM loop now drives the bleeds, and the load is the fixed part,
   so the ratio of two mirrors no longer sets o1.

Tail out of headroom at 1.08 V
   With the input pair's well on vdd, the tail kept -13 mV of VDS - VDSsat at ff_hot and 26 mV at
   ss_cold (the original circuit read 26 mV there too). The pair's well is now on its source, vbp
   runs at half M9's density, and vcmi rose to about 0.4 V, which puts every stage-1 device 61 mV or
   more from the edge at all five corners.

Block operating point off by leakage
   The first stage-1 sizing was read from a block deck that tied the summing nodes to vcmi through
   1 Gohm, where leakage held them 80 mV high and hid 76 mV of M1's margin at tt. ``ota_op`` ties them
   through a 1 GH inductor, which holds at DC whatever the leakage.

Output CM below vcm (D6)
   M6b at vcmfb = vbc did not supply what M7 draws, so the output CM sat 40 to 130 mV below vcm. vbc
   now comes from a one-eighth replica of the second stage (M6a, M6b and M7 at VGS7), and ``func`` at
   gain 8 reads the output CM 5 mV (ss) and 8 mV (ff_hot) below vcm.

Nulling zero below the crossover
   With M16 at 7.5 um, gm7 R16 reached 9.5 and the zero fell under the gain-1 crossover at ff_hot. The
   return ratio then stayed above 1 up to 113 MHz, and zero over crossover read 0.44. M16 is 9.5 um.

Tail headroom at ss with low passives (crossing)
   ``ota_op`` at ss, 1.08 V, 85 C with bcs passives reads 7.6 mV of VDS - VDSsat on the tail M5,
   while M1 keeps 185 mV. vcmi follows the NMOS threshold and the tail sits one PMOS VSG above it, so
   the tail rises with both thresholds at ss, and the low passives raise every current. Lowering vcmi
   moves the shortage to M1 at ff_hot (79 mV today). A vcmi set one replica VSG1 and a fixed multiple
   of the bias overdrive below vdd would hold M5's room at every corner. Not fixed yet.

Noise above 90 uV at the low-capacitance corners
   ``noise`` reads 93.4 uV at ss_cold and 96.6 uV at ff (85 C, bcs), against 84 to 88 uV at the
   other corners. At ff the input pair gives 55% of the output noise power in p2, and 43% of that is
   gate tunnelling shot noise integrated from 1 kHz, which grows with the pair's 58 um2 of gate. The
   summing node carries about 600 fF besides Cs and Cf, which sets the sampled term at 70 uV. A smaller
   pair trades the gate noise against flicker noise and gains about 2 uV. Not fixed yet.

gm7 R16 does not track
   ``ota_op`` reads gm7 R16 from 6.12 (ss_cold) to 7.50 (ff), 20% of the mean, so the zero sits at
   1.18 to 2.14 times the gain-1 crossover. Veff16 follows M18 from 172 to 249 mV, which is square-law
   behaviour, while M7 at half M13's density runs in moderate inversion, where gm7 follows the current
   more than the overdrive. A denser M7 and M12 would track better but cost the output swing that
   ff_hot needs. Not fixed yet.
