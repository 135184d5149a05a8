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

Start-up row that could not fail (D3)
   The start-up bench ramped the supply, and the ramp alone starts the beta multiplier, so it read
   0 us with the start-up device disabled. The bench now also runs a copy of the bias from the dead
   state (supply on, n13 at vss and pg at vdd by .ic), holds the final supply current to 60 to
   130 uA and reads the leg from its kick node. With M22's gate on vss the dead copy stays at
   0.11 nA at ss_cold and takes 18.2 us at ff, while leakage alone starts it in 3.2 us at tt,
   1.2 us at ss and 0.16 us at ff_hot.

MIM capacitor clipped to 30 um
   Magic's cap_cmim generator clips w and l to its own 30 um default, so C1 came out 30 by 30 um
   against 40 by 40 um in the schematic. The layout passes wmax and lmax of 70 um (MIM.g allows
   5625 um2).

Narrow gate contact too close to its contacts
   For M20 (0.15 by 20 um) the generator's gate contact runs the whole gate and its Metal1 came
   0.12 um from the dog-bone source and drain contacts (M1.b). The gate is now contacted at its
   middle by the layout script. The first try left 0.1 um of poly between the new contact and the
   gate (Gat.b).

Small metal at via stacks
   The ring ties' via stacks and the trunks of nets with one track were under the minimum area
   (M2.d, M4.d). The stacks now get a 0.5 um Metal2 pad and every trunk runs 0.4 um past its
   last via.

Bias layout behind its schematic
   Once M33 was split into M33a and M33b and the reference legs widened, the bias layout script
   stopped at "no w for M33". With the rows mended, 8 um PMOS of one finger (M31, M34, M33b) and of
   two fingers (M9, M10, M11, M36a, M36b) came out of Magic's generator under one cell name, so both
   were drawn into every instance: DRC found over 1,000 errors (Gat.c, Cnt.f, V1.b1 and more) and LVS
   shorted vdd to vbp, vbn and vbc. Every 8 um PMOS of the bias now has one finger, as in the
   schematic.

Compensation capacitor taps on the wrong side
   The first OTA layout offset each capacitor's taps away from the axis instead of towards it, so
   Ccp's top plate was tapped from Ccn's and both bottom-plate tabs fell outside their plates. LVS
   found ccp and ccn open. The taps now lie inside each plate's edge nearest the axis.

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

Held operating point off the circuit's own (D4)
   The loop and noise benches tied the floating nodes by 1 Gohm, which lost to leakage, so the
   summing-node CM read 0.49 V at tt, gain 8, and 0.72 V at ff, 85 C, against vcmi of 0.27 to 0.29 V,
   with M5 in triode. Each floating node is now tied through an ideal inductor, a short at DC and open
   in .ac and .noise, to the level that a six-period transient of the same deck reaches at the end of
   p2 (or p1). The held summing-node CM, vcmfb and output CM are printed beside the transient's and
   agree within 0.03 mV at tt and ss, gains 1 and 8.

Inductor ties stall the transient
   With the ties at 1 GH during the transient, ngspice stopped at 4 ps with 'Timestep too small' on
   outp, because L/dt of 1e21 swamps the matrix. The netlist gives the inductors 1 nH behind a 1 Tohm
   resistor, and the bench sets 1 GH and 1 ohm only for the held analyses.

Stage 1's local CM loop reads as a positive loop (D2)
   At the circuit's own operating point, with the CMFB and the differential loop closed, the return
   ratio broken between cmsense and cmgate peaks at 52.1 dB and -179.9 deg (tt, gain 8) and at 19.7 to
   51.8 dB within 8 deg of 180 at tt, ss, ss_cold and ff, gains 1 and 8. Only ff_hot reads a negative
   loop (-1.7 and -0.7 deg, 100 and 103 deg of margin). The CMFB's loops peak within 0.3 deg of 0 in
   both phases. Held at AC, the summing nodes turn the local loop negative (37.7 dB, -0.3 deg, 99.9
   deg at tt, gain 8), while vcmfb held leaves it positive (22.8 dB, 168 deg), so the positive path
   runs from stage 1's output CM through M7, the outputs, Cf and the summing-node CM back into the
   input pair. The loop bench now prints pm_cm = -180 for such a loop, so pm_cm fails at every corner
   but ff_hot. No fix yet in the OTA.

Output CM after reset (D5)
   With the CMFB switches running in reset as in operation, a start with vcmfb at 0 V left the output
   CM 511 mV from vcm at the fourth p2 after reset, and a start at vdd 319 mV (tt, gain 8). While run
   is low, pga_ctrl now closes c1 and c2 together, which joins vcmfb to vbc, and fv with fo, which hold
   the outputs at vcm through Cf's plate switches, so the sense capacitors start near their
   steady-state charge whatever vcmfb was. Starts at 0 V and at vdd now give the same output CM within
   0.02 mV at every corner. The output CM still misses vcm by 59 to 95 mV at the fourth p2 and moves
   by 13 to 21 mV over the last three periods, because at vcmfb = vbc stage 2 pulls the outputs about
   0.5 V below vcm (vcmfb_sweep reads vcmfb 40 mV below vbc at ocm = vcm, tt). The outputs then sit
   40 mV below vcm against the switches in reset, and the settled CM lies 40 mV or more below vcm
   (D6). No fix yet in the OTA.

Loop sign read in a leakage lead
   At ff_hot, gain 1, the differential return ratio read +60 deg at 1 kHz, because leakage of the
   summing nodes at 85 C puts a high-pass corner near 2 kHz, and the sign check failed a loop that is
   negative (-0.1 deg where the magnitude of T peaks, 92 deg margin). The sign is now read at that peak.

Noise counts the off switches' kT/C at hot corners
   Held at the circuit's own operating point, noise_g8 reads 102.5 uV at tt, 172.8 uV at ff and
   111.5 uV at ff_hot (85 C), against 90.0 uV at ss and 98.8 uV at ss_cold. At ff the largest
   contributors are the summing-node reset switch (MNRS) and the top-plate park switches, all off in
   p2. At 85 C their leakage brings each node's corner near 1 kHz, so .noise integrated from 1 kHz
   seems to count the kT/C of those nodes beside the sampled term. Integrated from 100 kHz instead, the
   OTA part at ff falls from 158.8 uV to 71.0 uV (98.4 uV in total). These were runs of the first
   landing's OTA.

   The cause is the estimate's lower frequency. Current noise into the summing nodes (the off
   switches' channels, and with the redesigned stage 1 the input pair's gate tunnelling) reaches the
   output through Cf as a 1/f^2 spectrum, and .noise integrated from 1 kHz counts a millisecond of
   its build-up. The summing nodes and Cf are reset every period, so it builds up for about 250 ns,
   which equals the integral from about 200 kHz. ``noise`` then integrated every source from 100 kHz
   and printed the OTA part from 1 kHz beside it. With the redesigned OTA, extracted, at 85 C:
   ff reads 88.4 uV (OTA part 53.8 uV, 100.4 uV from 1 kHz) and tt 84.1 uV (52.4 and 59.9 uV),
   from ``signoff sim signoff/pga.toml noise --corner ff --at temp=85`` and the same at tt. Only the
   current noise is now counted from 200 kHz, and the channel noise from 500 Hz (see the entry on
   the OTA's flicker noise).

First operating point of gainerr at ff
   At ff with the second mismatch draw, the reset-state operating point fails gmin and source stepping
   and is found by ngspice's transient fallback, while the first draw, and tt and ss_cold without
   mismatch, converge by gmin stepping. A .nodeset of the floating bottom plates and next-stage
   capacitors at vcm, or of the bias nodes near their running levels, changed nothing, so neither is
   kept. No fix yet.

Tail headroom at ss with low passives (crossing)
   ``ota_op`` at ss, 1.08 V, 85 C with bcs passives reads 7.6 mV of VDS - VDSsat on the tail M5,
   while M1 keeps 185 mV. vcmi follows the NMOS threshold and the tail sits one PMOS VSG above it, so
   the tail rises with both thresholds at ss, and the low passives raise every current. Lowering vcmi
   moves the shortage to M1 at ff_hot (79 mV today). A vcmi set one replica VSG1 and a fixed multiple
   of the bias overdrive below vdd would hold M5's room at every corner. Not fixed yet.
   ``make crossings`` on 7ae16dd reads the same 7.6 mV with a gain error of 0.48% there, and lists
   the case in ``signoff/pending`` (see :doc:`crossings`).

Noise above 90 uV at the low-capacitance corners
   ``noise`` reads 93.4 uV at ss_cold and 96.6 uV at ff (85 C, bcs), against 84 to 88 uV at the
   other corners. At ff the input pair gives 55% of the output noise power in p2, and 43% of that is
   gate tunnelling shot noise integrated from 1 kHz, which grows with the pair's 58 um2 of gate. The
   summing node carries about 600 fF besides Cs and Cf, which sets the sampled term at 70 uV. A smaller
   pair trades the gate noise against flicker noise and gains about 2 uV. Not fixed yet.
   With the estimate integrated from 100 kHz, the CI run on 7ae16dd reads 90.8 uV at ss_cold with
   the OTA and bias extracted, and ``signoff sim signoff/pga.toml noise --corner ss_cold --at
   temp=85 --schematic`` reads 92.9 uV (OTA part 61.5 uV, sampled term 69.7 uV). The 100 uV limit
   holds; the 90 uV aim is listed in ``signoff/pending``.

gm7 R16 does not track
   ``ota_op`` reads gm7 R16 from 6.12 (ss_cold) to 7.50 (ff), 20% of the mean, so the zero sits at
   1.18 to 2.14 times the gain-1 crossover. Veff16 follows M18 from 172 to 249 mV, which is square-law
   behaviour, while M7 at half M13's density runs in moderate inversion, where gm7 follows the current
   more than the overdrive. A denser M7 and M12 would track better but cost the output swing that
   ff_hot needs. Not fixed yet.

Stage 1's local CM loop broken at the mirror (D2, continued)
   With the mirror loop opened between cmsense and cmgate, stage 1's output CM has only the loads and
   cascodes on it, and the path through M7, Cf, the summing-node CM, the input pair's tail and M5
   closes a positive loop of gain about 1.2 at gain 8 and about 4 at gain 1 around that node. The
   system with the mirror opened then has a right-half-plane pole, and the return ratio at tt, gain 1
   read 30.5 dB and -179.6 deg (pm_cm -180), although every transient settles. A longer M5
   (576u/1u) and doubled CMFB sense capacitors raised the peak and left the sign. The OTA now brings
   stage 1's outputs out twice, the drains (o1n_drive, o1p_drive) and the gates they feed (o1n, o1p),
   joined at the top level, and the loop bench breaks the CM loop there with a probe on each side
   driven alike, so both paths are inside the return ratio. On the extracted OTA it peaks at 37.7 to
   42.8 dB within 1.1 deg of 0, and its margin is 79.5 deg or more at every corner, gains 1 and 8.

Voltage-only reading at stage 1's outputs
   ``ota_ac`` read stage 1's local loop from a voltage injection alone. At the o1 break the gates of
   M7, Ms1 and M16 load the injection, so the reading stayed above 28 dB up to 10 GHz and the
   crossover measure found nothing (tt, gain 8, schematic). The bench now combines voltage and current
   injections and reads 86.2 deg at 3.95 MHz.

gm7 R16 tracking, three attempts
   ``signoff sim signoff/schematic.toml ota_op --corner C --schematic`` read gm7 R16 from 6.12
   (ss_cold) to 7.50 (ff), a spread of 19.9% of the mean against 5%. The operating point shows that
   the ratio of gm/ID between M7 and M18 moves by only 4% across the corners, while M7's current moves
   by 22%: I7 reads 19.6 (ss_cold) to 24.5 (ff) times ID13 against 16. Three causes add up. M7's
   20 um fingers carry 1.25 (ff_hot) to 1.47 (ss_cold) times the current per width of M12's 10 um
   finger at the same VGS. Stage 1's CM loop pins o1 with a current of (I1 - I3)/6, which follows the
   tail (7.0 to 9.9 ID13 a side), so o1 sits 9 mV below n12 at ss_cold and 3 mV above it at ff_hot.
   M7's VDS is the output CM while M12's is its own VGS, which adds about 6% per 100 mV at L = 1 um.

   The attempts, with gm7 R16 at tt, ss, ss_cold, ff and ff_hot:

   ============================================================  ==================================  ======
   Change                                                        gm7 R16                             Spread
   ============================================================  ==================================  ======
   none                                                          7.03, 6.68, 6.12, 7.50, 7.42        19.9%
   1: L = 1.5 um on M7, M12, M32, Ms1 and Ms2 at equal density   7.17, 6.71, 6.19, 7.75, 7.53        22.0%
   2: M7 in 16 fingers of 10 um, as M12                          5.86, 5.64, 4.69, 6.11, 6.41        30.1%
   3: as 2, and M16 in four fingers near M18's 2.5 um            7.07, 6.71, 6.22, 7.58, 7.36        19.5%
   4: M16 alone in four fingers, 11 um                           7.23, 6.77, 6.83, 7.91, 7.29        15.8%
   5: as 4 with M18 at M13's density (5 um, M16 15 um)           8.18, 7.57, 7.68, 9.01, 8.21        17.7%
   kept: M16 8.2/0.7 um in three fingers                         7.67, 7.07, 7.81, 8.66, 7.44        20.5%
   ============================================================  ==================================  ======

   Attempt 1 shows that the error is not channel-length modulation. Attempt 2 removes the width
   offset, which had partly cancelled o1's offset at ss_cold. Attempt 5 leaves Veff16 at 97.6 mV at
   ss_cold. None reaches 5%, and the kept design is not the one with the least spread, because the
   zero's place follows gm1 R16 rather than gm7 R16: fz over the crossover is close to 1/(beta gm1
   R16), and gm7/gm1 itself spans 1.87 (ff_hot) to 2.24 (ss_cold). Attempt 4 leaves the zero at 1.18
   to 1.79 times the gain-1 crossover, while the kept M16 puts it at 1.08 (ss) to 1.42 (ff) and meets
   zero_over_ugf at every corner. gm7 R16 will track only once o1 is set against a copy of M7 at the
   output's VDS and the tail stops moving the stage-1 CM loop's current. Not fixed yet.

Output CM after reset misses vcm by up to 37 mV (D5, D6)
   ``cmstart`` at ff read 37.3 mV at the fourth p2 after reset against 20 mV. The settled output CM
   of the switched-capacitor CMFB lies as far from vcm as vcmfb lies from vbc, and ``ota_op`` read
   that offset (vocm_mv - vcm_mv) from -2.6 mV (ff_hot) to 15.0 mV (ss_cold). The replica M32 sees
   n12 where M7 sees o1, and the o1 offset of the entry above moves the two apart. M32 now has two
   fingers of 11.7 um instead of one of 20 um, so its narrow-width offset, which is largest when cold,
   cancels o1's, and the offset reads -3.9 (ff_hot) to 4.9 mV (ff). The refresh capacitors went from
   45 to 90 fF, which removes about a fifth of the remaining error each period instead of 14%.
   ``cmstart`` then read 10.2 mV at ff, 5.7 mV at ff_hot, 5.1 mV at tt, 4.6 mV at ss_cold and 1.5 mV
   at ss, the same from either start.

Start-up window left behind by the reference legs
   After the OTA's redesign the bias's reference legs draw more (vbp at half M9's density, the vbc
   replica of stage 2), so the bias alone drew 105 to 152 uA on the schematic and 154 uA extracted
   at tt, and ``startup`` failed its 60 to 130 uA window at every corner but ss_cold, with the
   circuit working. The ID13 sense copy was also still the old 4 um M31, reading ID13 at half. The
   window is now 80 to 190 uA and the sense copy follows M31 (8 um). A leg held on (M21's gate on
   vss) reads 501 uA and half of RB 330 uA at tt, both failing, and the extracted bias reads
   0.025 us with the leg at 0.0006% of ID13 (``signoff sim signoff/pga.toml startup --corner tt
   --at ramp_us=100``).


Output CM off by 40 to 60 mV on the extracted bias
   The first whole run with both cells drawn missed vocm_err at every corner and gain (38.5 to
   59.6 mV, worst ss_cold gain 2) and cm_start (53 to 92 mV), while the schematic read 1.5 to
   10 mV. The bias layout drew the vbc replica M32 as one 23.4 um finger and M37 as four fingers,
   where the schematic has two and one. LVS merges fingers, so it passed, but the replica's trim
   rests on the current of its finger width, so vbc moved. The layout now takes the schematic's
   finger counts and stops on any other. func at gain 8 then read 3.7 mV at ss_cold, 3.9 mV at tt
   and 7.4 mV at ff on the extracted cells (``signoff sim signoff/pga.toml func --corner C --at
   gain=8``), and ``signoff run signoff/bias.toml`` passed.

Tail out of room at the ss, 1.08 V, 85 C crossing with bcs passives, three attempts
   ``make crossings`` found the tail M5 with 7.6 mV of VDS - VDSsat at ss, 1.08 V, 85 C with bcs
   passives, against the 50 mV stage 1 is designed to. vcmi is an NMOS diode's VGS above ground, so
   the tail sits at vcmi + VSG1 however low vdd goes, and at that crossing the slow PMOS, the low
   supply and the constant-gm current raised by the low passives leave M5 no room. The gain error
   there is 0.48%. Lowering vcmi alone cannot help, because ff_hot leaves M1 only 79 mV on the other
   side. The attempts ran ``ota_op`` on the schematic at the five corners and eight crossings (OP
   with vcmfb at vbc plus the output CM's offset), by editing the bench's netlist:

   =================================================================  ==============  ================
   Change                                                             Worst margin    Output CM - vcm
   =================================================================  ==============  ================
   none                                                               7.6 mV          -7.8 to 6.7 mV
   1: vcmi from a PMOS diode on vdd (10/1 um at 2 ID13), so the       52.5 mV         -14.2 to 21.4 mV
   tail sits VSG36 - VSG1 below vdd
   2: as 1, and M31 under a copy of one input finger with its gate    52.5 mV         -28.0 to 7.0 mV
   on vcmi, so M31 sees M5's VDS (I5/I31 36.5 to 36.95)
   3: as 1, with the vbc replica M32 at L = 2 um to cut its           52.5 mV         65.3 to 118.1 mV
   channel-length modulation
   =================================================================  ==============  ================

   Attempt 1 fixes the room at every corner and crossing (M5 81 to 127 mV, M1 75 mV or more), but
   func at ff read vocm_err 25.9 mV and cmstart 35.6 mV. The tail current no longer rises with vdd,
   and that rise had offset the error of the vbc replica, whose M32 sees vbc as its VDS where M7 sees
   the output CM. Attempt 2 removes the tail's own error and leaves the replica's. Attempt 3 loses
   the replica's trim, which rests on equal L. The tail's room and the output CM's tracking both
   wait on the same change as gm7 R16 tracking: a vbc replica that senses o1 at the output's VDS.
   The design keeps the NMOS-diode vcmi, and the crossing stays open with its best figure, 7.6 mV.

Noise above the 90 uV aim at ss_cold, three attempts
   ``noise`` reads 92.9 uV at ss_cold on the schematic (90.8 uV extracted) against the design's
   90 uV aim, within the 100 uV limit. The sampled term is 69.7 uV: kT over Cs at gain 8, raised by
   the summing node's 0.55 pF beyond Cs + Cf, most of it the input pair's gate. The OTA term is
   61.5 uV. Its share of the output noise, read by device from ngspice's noise summary, is the input
   pair 41%, stage 2 (M6, M7, M16) 32%, the loads and bleeds 11% and the switches the rest. Stage 2's
   share comes from a shelf of about 17 nV/rtHz at the output between 100 and 300 MHz, above the
   loop's bandwidth. The attempts edited the bench's netlist at ss_cold:

   ===============================================  =========  =============  =========
   Change                                           OTA term   Sampled term   Total
   ===============================================  =========  =============  =========
   none                                             61.5 uV    69.7 uV        92.9 uV
   1: tail 25% wider (M5 360 um)                    63.8 uV    70.0 uV        94.7 uV
   2: input pair 1.5 times wider (288 um)           60.6 uV    71.5 uV        93.7 uV
   3: input pair 0.75 times as wide (144 um)        62.1 uV    68.8 uV        92.6 uV
   4: bleeds narrower (6 um in two fingers)         63.9 uV    69.7 uV        94.6 uV
   ===============================================  =========  =============  =========

   The pair's width trades the OTA term against the sampled one with little net gain, and more tail
   current raises the bleeds' and stage 2's share. Reaching 90 uV needs larger sampling capacitors,
   with the OTA's current and compensation scaled to keep the settling, which is a redesign of the
   core. The design is unchanged and the aim stays open with its best figure, 92.9 uV.

   The aim is met since stage 1's CM loop was referenced to the bias: in the CI run of 2026-12-26 on
   commit 9f7d9e1 ``noise`` reads 86.4 uV at ss_cold on the drawn cells (88.2 uV on the schematic in
   a run at the same circuit before the vbc centring), and 76.7 to 86.4 uV over the five corners.
   No run here separates which part of that change lowered it. With the OTA's channel noise counted
   from 500 Hz the same circuit reads 88.0 uV at ss_cold (see the entry on the OTA's flicker noise).

Switch-control edges from the flow's port buffers
   The first routed pga_ctrl drove every control output through the sg13g2_buf_1 that the flow
   places at each port, and the edges on the 200 fF switch loads reached 1.31 ns at the slow corner
   against the 0.5 ns of the flow's constraints. The flow resized none of these buffers, with
   footprint matching on or off. The port buffers are now sg13g2_buf_8, and the final report has no
   slew violation, with 1.20 ns of setup slack.

SNDR of the model's record below the stretch row
   ``model`` reads sndr_g8_db = 56.8 dB at tt against the stretch row's 62 dB, while its THD is
   -83.7 dBc, so the noise sets the figure. At 1.2 Vpp differential output the gain-8 input is 53 mV
   rms, and the input-referred noise drawn from the noise estimate is 77.2 uV at tt, which bounds the
   SNR at 56.8 dB. 62 dB would need about 42 uV. As the attempts under the noise aim found, only
   larger sampling capacitors would bring the noise down that far, so the design is unchanged. The
   row is a stretch row and gates nothing.

Model bench stopped on the planted feedback-capacitor fault
   The first CI run with the model's gain error drawn at gains 4, 2 and 1 failed its fault check:
   with the feedback capacitor doubled the bench stopped on its own check that a lower gain's error
   stays within 5%, meant to catch a gain code that did not take, so ``model_gain_err`` gave no value
   at any corner instead of a failing one. A wrong gain is a figure and not a broken run, so the check
   was removed. ``signoff sim signoff/pga.toml model --corner tt`` on a patched copy then read
   model_gain_err 50.09%, and e -50.06%, -50.04% and -50.03% at gains 4, 2 and 1.

gm7 R16 tracking, with stage 1's CM referenced to the bias (E1)
   The entry above ends where the fix begins: o1 must be set against a copy of M7 and not by the
   tail. Stage 1's CM loop now has a slow trim that holds o1's CM at vbo, the gate of M12 in the
   nulling stack. Three sizings of the stack were tried first in a deck of the bias alone, with
   M7's gate on vbo and gm7 R16 read as gm7 over M16's drain conductance at the five corners:

   ===============================================================  ======
   Stack                                                            Spread
   ===============================================================  ======
   1: M12, M18, M7 and M16 all in M13's 5u/1u finger (one level)    13.4%
   2: as 1, with M18 and M16 in a 2.5u/1u finger                    9.1%
   3: M12 and M7 in 10u/1u, M18 and M16 in 2.5u/2u                  1.8%
   ===============================================================  ======

   The triode conductance of M16 over the transconductance of M18 at the same VGS moves by 13% from
   -40 to 85 C at one inversion level, less at higher density and longer L. Stack 3 left M11 out of
   saturation, and with M7's drain at the output CM rather than at vbo every stack lost about 7%,
   because M7's current rises with its VDS (about 50% per volt at L = 1 um). The kept stack has
   M18 and M16 in a 0.8u/2u finger (five and forty fingers). In the OTA, ``ota_op`` on the
   schematic reads gm7 R16 from 5.54 (ff_hot) to 5.82 (ss_cold), 4.9% of the mean. The supply term
   stays: M7 sees vdd/2 where M12 sees its own VGS.

Trim comparator offset from its drain voltages
   The first trim comparator compared sense devices on o1 with reference devices on vbo through a
   PMOS mirror, each pair at the drain voltage of a different node. o1 settled 2 to 15 mV from vbo,
   and gm7 R16 spread 10% with it. NMOS cascodes on vbr would have fixed the drains but left no room
   at 1.08 V. The pairs are now 4 um long, and the mirror (2u/2u) and the trim device's density put
   both pairs' drains within a few tens of mV of each other, so ``ota_op`` reads o1 within 2.3 mV of
   vbo before the deliberate offset of the entry on the output CM below.

Stage 1 starved after an overload (F1)
   The trim adds its current to the bleeds through Mz. In the review's deck, a 0.3 V overdrive for
   one p2 pulled the trim down by 0.25 V, the bleeds then took more than the pair gave, both M7
   turned off and both outputs reached vdd, and o1 took 400 to 640 ns to return. A 150 mV rise of the
   summing-node CM at ss_cold did the same. Switching the comparator off in p2 kept the trim still
   through an overload but not through the CM step (G1 below ended that attempt). Mcl, one vbp unit
   in series with Mtr, now caps the trim's share at about three times its nominal share, so no
   position of the trim can starve stage 1. In the same decks o1 falls to 0.23 V at ss and the output
   CM peaks at 0.67 V, and the trim takes about 1 us to return.

Trim switched by the phases (G1)
   With the comparator on only while the output short is closed (p1 and reset), its PMOS mirror
   turned off slowly at each p2 and leaked about 25 mV onto the trim, and the trim nulled o1 in p1,
   where o1 sits 2 to 3 mV from its p2 level. ``func`` at gain 8 on the extracted cells read the output
   CM 19.6 mV below vcm at ss. A pull-up on the mirror stopped the leak, and ``func`` on the schematic
   then read 22.5 mV at ff. The comparator now tracks all the time.

Output CM against the vbc replica at high supply (G2)
   The vbc replica M32 runs at VDS = vbc, which rises one for one with the supply, while M7 runs at
   vdd/2, and M7's current rises with its VDS. With o1 nulled at vbo, ``func`` at gain 8 on the
   schematic read the output CM 8.7 mV below vcm at ss and 20.0 mV above it at ff. A wider M6b and
   M33b (the review's fix for F2) made ff worse (24.8 mV), because vbc rose with them. The
   comparator's reference pair is now 2.5% wider than its sense pair, which holds o1 about 1.5 mV
   above vbo in operation and moves the output CM down by about 5 mV. ``func`` at gain 8 on the
   extracted cells then read 15.9 mV at ff and 13.5 mV at ss. The ff crossing with wcs passives and
   the ss crossing with bcs passives remain beyond 20 mV (see the crossings record).

Margin spread with the zero at 1.2 times the crossover (G3)
   With the nulling zero near 1.2 times the gain-1 crossover of ``ota_op``'s network (M16 at 24
   fingers, 1.03 to 1.44 times), the whole PGA's gain-1 margin read 102.0 deg at ss and 93.4 deg at
   ff in ``loop``, a spread of 8.6 deg against the 8 deg limit. Two effects push the same way. The
   MIM corner moves the zero against the crossover by about 12% either way (tt with bcs MIM alone
   reads 1.37 where tt reads 1.21), because the feedback factor holds the input pair's gate
   capacitance beside Cs and Cf. The sampler's switches add phase that grows with the loop's speed.
   The attempts, each at ss and ff on the schematic (gain 1):

   ==================================================  ============  ======================
   Change                                              Spread (deg)  Settling at ss, gain 8
   ==================================================  ============  ======================
   M16 24 fingers, Cc 1.5 pF                           8.6           not run
   1: M16 27 fingers, Cc 1.8 pF                        6.3           128.3 ns
   2: M16 36 fingers, Cc 1.5 pF                        6.4           106.4 ns
   3, kept: M16 40 fingers, Cc 1.7 pF                  6.2           117.6 ns
   ==================================================  ============  ======================

   The kept design places the zero at 2.7 to 3.7 times ``ota_op``'s crossover. The project's own
   aim of 1.1 to 1.3 times stays open in ``signoff/pending``, because a zero set by device
   conductance against a MIM Cc cannot follow the MIM corner's move of the crossover.

Output CM after reset with o1 held at vbo (cm_start)
   With stage 1's output nulled at vbo, ``cmstart`` on the extracted cells read the output CM
   21.6 mV below vcm at ss and 20.7 mV above it at ff from the fourth p2 after reset, against the
   project's 20 mV (9.99 mV at ff in the landing before this change). The static error that the
   CMFB must build up on vcmfb after reset grew: ``func`` reads 13.5 mV at ss and 15.9 mV at ff,
   and vcmfb starts each run at vbc and reaches its place over several periods (the review's E2).
   Two terms set the static error, each with the supply: the vbc replica's drain sits at vbc where
   M7's sits at the output CM (entry G2 above), and the trim comparator's offset, which moves o1 by
   about 5 mV over the corners as the trim's voltage moves against cmref. Three attempts, in
   scratch copies of commit 0a145a5 on the schematic, with ``ota_op`` (its DC model of the CMFB)
   and ``cmstart`` (start 0) at tt, ss, ss_cold, ff and ff_hot:

   1. The comparator's pairs at 4u/8u and its mirror at 4u/8u, the reference 5% wider than the
      sense pair to centre the output CM. o1's offset then spreads 2.3 mV instead of 3.7 mV, and
      ``cmstart`` reads 18.4 mV at ss and 17.7 mV at ff. But gm7 R16 then spreads 6.7% (5.49 at ss
      to 5.87 at ff) against the 5% goal. The old comparator's offset, o1 higher at low supply,
      had offset M7's own supply term (M7's VDS is vdd/2 where M12's is its VGS, design review
      F3), and the output CM needs the opposite. Not kept.
   2. An NMOS cascode on the replica M32 to hold its drain near vdd/2. At 1.08 V vbc is 0.45 V,
      below vdd/2, so a cascode can only lower M32's VDS, and ``ota_op``'s output CM error moved by
      under 2 mV. Not kept.
   3. As a measure of the cure, M32's drain held at exactly vdd/2 by an ideal source and its current
      copied into vbc. ``ota_op``'s output CM error then spread 12.2 mV over the five corners
      instead of 23.0 mV. Holding the replica's drain at the output CM needs an amplifier that
      servoes vbc, which is a change of the architecture and waits for its own review.

   After the replica's centring in the entry below, ``cmstart`` on the extracted cells read 26.0 mV
   at ss and 16.2 mV at ff (commit a1eaec1), and the row stood in ``signoff/pending``. Most of the
   miss was not the static error but its slow build-up: at ss the error read 48.9, 33.0, 26.0, 21.2
   and 19.1 mV at the second to sixth p2, towards about 13 mV, because vcmfb must move by the static
   error from vbc, where reset leaves it, and the charge that M6b's 0.6 pF of gate takes comes out of
   the 180 fF of sense capacitance. Each p2 then removed only about 40% of it. Swapping the refresh
   into p1, where it loads no settling, with the refresh capacitors at four times the sense, took the
   build-up away (16.5 mV at ss) but moved the output CM at ff up by 4 to 8 mV, because vcmfb moves
   between p1 and p2 after the refresh, and ``func`` read 25.4 mV at ff, gain 1. Not kept. The
   refresh capacitors stay in p2 and are now three times the sense capacitors (13.34 um square,
   about 270 fF), so each p2 removes about 70% of the charge error; next to the 1 pF of the next
   stage on each output, settling at ss, gain 8 moved from 120.5 to 121.4 ns. ``cmstart`` at the
   five corners, from both rails, now reads 15.9 mV at most (ss), and ``func`` reads the output CM
   16.5 mV from vcm at most (ff, gain 1), on the extracted OTA and bias (CI run on commit 9f1f742).
   With the refresh at twice the sense capacitance ``cmstart`` read 18.4 mV at ss (``signoff sim``
   in a scratch copy).

Output CM at gains 1 and 2 at ff
   ``func`` on the extracted cells read the output CM 20.9 mV (gain 1) and 20.7 mV (gain 2) above
   vcm at ff, against 20 mV, where gain 8 read 15.9 mV; at ss it read 9.4 to 13.5 mV below vcm over
   the gains. The vbc replica M32 is now 1.2% narrower (29.64u), which lowers the output CM by about
   3.2 mV at every corner and gain. ``func`` at the five corners and four gains on the extracted
   cells then read 17.7 mV at most (ff, gain 1; commit a1eaec1).

Output CM over corners and swing (J4)
   The review of the joined plates found the settled output CM 20.4 to 21.1 mV below vcm at ss
   with a small output at gain 1, where ``func`` read it at 0.5 V of output only. On commit
   5d05291 ``func`` with 62.5 mV of output (``signoff sim signoff/pga.toml func --at gain=1
   --at vdo=0.0625``) read 20.4 mV below vcm at ss and 2.9 mV above it at ff, where 0.5 V of output
   read 16.4 mV above vcm at ff: the output CM rises with the swing, by up to 13 mV at gain 1. Over
   the five corners and both swings the error spans 36.8 mV, so centring alone can hold it within
   20 mV with about 1.6 mV to spare. The vbc replica M32 is now 29.85u (0.5% under an eighth of
   M7), which raises the output CM by about 1.6 mV, and ``func`` at the five corners then read
   17.97 mV at most at 0.5 V (ff, gain 1) and 18.87 mV at most with 62.5 mV of output (ss, gain 2;
   row vocm_err_small), ``cmstart`` 15.6 mV at ss and ff and ``cm_offset`` 16.4 mV at ss and ff
   (``signoff sim`` in a scratch copy of 36513bd). At the crossings the span is 53 mV (crossing_vocm
   in ``signoff/pending``).

Loop bench without an operating point at ss_cold
   In the CI run on commit 6c2a987, ``loop`` at ss_cold, gains 1, 2 and 4, with the drawn cells found
   no operating point for its transient: gmin and source stepping both failed, with ngspice naming
   vcmi. The same deck with M32 at its former width failed the same way, so the vbc centring did not
   cause it. The bench now gives Newton a first guess for vcmi (0.44 vdd, where the PMOS diode puts
   it); ``loop`` at the five corners and four gains then ran, and ss_cold at gain 1 read 88.7 deg.

Model bench's held state without the trim tied
   The model bench's noise step holds p2 with the summing nodes and vcmfb tied, but not the OTA's CM
   trim, which the noise and loop benches tie since the trim was added. In the same CI run its held
   state sat 12.6 mV (ff) and 11.1 mV (ff_hot) from the transient, beyond its 10 mV check, and the
   bench drew no model. It now ties the trim as the noise bench does, and reads 0.43 and 0.56 mV.

Input cascodes short of room at ff, 1.08 V, 85 C with bcs passives
   ``ota_op`` at the crossings (commit 0a145a5) reads stage 1's least margin as 49.2 mV at that
   crossing, against 50 mV, and the device is the input pair's series PMOS M1c and M2c, whose gate
   is on vss. Its room is about its own VSG less o1, and o1 now sits at vbo, a VGS above vss, where
   before this change it followed the tail. The landing before read 50.6 mV there. Not fixed: it is
   0.8 mV short at one crossing and the five corners keep 57.9 mV or more. By the relation above,
   M1c's room rests on its VSG less its VDSsat, so it gains only where M1c runs denser or longer.
   ``ota_op --schematic`` at that crossing on edited netlists of commit c3d0fc5 read:

   ==============  ============================  ====================
   M1c and M2c     Stage 1's least margin (mV)   Gain-1 crossover
   ==============  ============================  ====================
   32u/0.5u        49.2                          48.0 MHz
   64u/1u          41.4                          48.0 MHz
   16u/0.5u        68.2                          41.3 MHz
   24u/0.5u        58.7                          45.5 MHz
   32u/1u          64.0                          41.8 MHz
   32u/0.6u        52.8                          46.6 MHz
   ==============  ============================  ====================

   Every gain of room costs crossover frequency, because the higher dn takes room from the input pair
   M1 and M2. 32u/0.6u kept 52.8 mV or more at every crossing and 61.5 mV at the five corners, and
   settling at ss, gain 8 read 122.5 ns. But in the CI run on commit 116f70b the loop bench found no
   operating point at ss_cold at any gain (Newton, gmin and source stepping all failed, with ngspice
   naming vcmi), where the same layout with 0.5 um read 89.6 deg at gain 1. M1c and M2c are back at
   0.5 um, and the crossing stays in ``signoff/pending`` (crossing_m1c).

OTA halves unequal in wiring capacitance (E4)
   The OTA layout ran every track to trunks on the right of the rows, so each left-hand net crossed
   the right half on its way out, Ccp's straps passed below Ccn, and Ct stood beside Ccn. The
   symmetry script on that layout's extraction (``make all`` on commit 9f1f742) read 14.6 fF
   between ccp's and ccn's capacitance to vss (38.8 against 24.2 fF) and 10.7 fF between ccn to
   outp and ccp to outn (10.9 against 0.16 fF), against 1 fF. The cell is now drawn as its own
   mirror image. Every net without a twin has a trunk on each side, every mirrored net runs to the
   trunk of its own half, Ct sits on the axis between Ccp and Ccn, the trim comparator nests about
   the axis, and the input pair is common-centroid in quarters whose nets swap tracks at the axis.
   The worst difference is then 0.089 fF, inp against inn to vss (``make all`` on commit 6b73353).

Ct's plates swapped in the mirrored OTA layout
   When Ct moved onto the axis, its bottom plate was first dropped to the trim strap and its top
   plate to vdd, the other way round from the schematic, and the extraction's LVS found trim and vdd
   unmatched. Ct's top plate now drops to trim and its bottom plate to vdd, and LVS matches.

Flicker noise of the OTA left out of the noise estimate (E5)
   ``noise`` integrated the held p2's output noise from 100 kHz, which is right for current into the
   summing nodes, since the reset clears that charge every period. The OTA's voltage noise is not
   cleared, because the stage has no correlated double sampling, so the sample keeps it at the full
   noise gain down to the lowest bin of the record (488 Hz for 4096 samples at 2 MS/s), and the
   estimate left out the OTA's flicker noise below 100 kHz.

   ``noise`` now runs .noise twice with ngspice's summary by device and source, from 500 Hz and from
   200 kHz, and ``tools/noise_split.tcl`` sums every source of each class from its own summary.
   Channel noise (thermal and flicker) and the thermal noise of resistances count from 500 Hz. Gate
   current and junction noise count from 200 kHz, as does all the noise of the switches at the
   summing nodes and top plates (MNRS, MNE*, MNP*). A source name outside both classes stops the
   run. Read from the same summaries at ss_cold, the switches at the summing nodes give 18.3 uV from
   500 Hz and 8.0 uV from 200 kHz, and the pair's gate current 10.8 and 0.5 uV. The other current
   sources give 0.07 uV either way. At gain 8 the enable switches are on, and most of the 8.0 uV is
   their thermal noise, which the band's start moves by under 0.5%.

   ``signoff sim signoff/pga.toml noise -j 2 --corner tt,ss,ss_cold,ff,ff_hot --at gain=8`` on
   commit 45beab3, OTA and bias extracted, at 85 C:

   =======  ==============  ==========  ==============  ============  =========
   Corner   Channel noise   Of it       Current noise   Sampled term  Total
                            flicker
   =======  ==============  ==========  ==============  ============  =========
   tt       48.7 uV         21.3 uV     8.3 uV          65.7 uV       82.2 uV
   ss       49.5 uV         21.5 uV     7.8 uV          62.1 uV       79.8 uV
   ss_cold  53.2 uV         22.8 uV     8.0 uV          69.6 uV       88.0 uV
   ff       49.4 uV         21.4 uV     9.3 uV          69.9 uV       86.2 uV
   ff_hot   46.2 uV         20.2 uV     8.1 uV          62.3 uV       78.0 uV
   =======  ==============  ==========  ==============  ============  =========

   The input pair gives about 90% of the flicker power (M1 and M2 15.3 uV each at ss_cold), and the
   bleeds Mb1 and Mb2 4.3 uV each. The same runs' output spectra, integrated whole from 100 kHz as
   before, give 80.8, 78.3, 86.4, 84.8 and 76.6 uV in the order of the table, so the split adds 1.3
   to 1.6 uV. The total stays within the design's 90 uV aim at every corner, 2.0 uV under it at
   ss_cold, so no device was changed.

   0.8 mV short at one crossing and the five corners keep 57.9 mV or more. By the relation above,
   M1c's room rests on its VSG less its VDSsat, so it gains only where M1c runs denser or longer.
   ``ota_op --schematic`` at that crossing on edited netlists of commit c3d0fc5 read:

   ==============  ============================  ====================
   M1c and M2c     Stage 1's least margin (mV)   Gain-1 crossover
   ==============  ============================  ====================
   32u/0.5u        49.2                          48.0 MHz
   64u/1u          41.4                          48.0 MHz
   16u/0.5u        68.2                          41.3 MHz
   24u/0.5u        58.7                          45.5 MHz
   32u/1u          64.0                          41.8 MHz
   32u/0.6u        52.8                          46.6 MHz
   ==============  ============================  ====================

   Every gain of room costs crossover frequency, because the higher dn takes room from the input pair
   M1 and M2. 32u/0.6u kept 52.8 mV or more at every crossing and 61.5 mV at the five corners, and
   settling at ss, gain 8 read 122.5 ns. But in the CI run on commit 116f70b the loop bench found no
   operating point at ss_cold at any gain (Newton, gmin and source stepping all failed, with ngspice
   naming vcmi), where the same layout with 0.5 um read 89.6 deg at gain 1. M1c and M2c are back at
   0.5 um, and the crossing stays in ``signoff/pending`` (crossing_m1c).

Output CM after a step of the input CM (E2)
   ``cm_offset`` moves both inputs 150 mV below (cm_step -150) or above (cm_step 150) vcm and reads
   the output CM at the end of the first two p2 at the new common mode, against the project's
   20 mV. On the drawn OTA and bias (the bench of commit d9b9396 on the design of 9f1f742,
   ``signoff sim signoff/pga.toml cm_offset --corner C --at cm_step=-150,150``) it misses at ss,
   ss_cold and ff. The gain error at the new common mode stays within 0.61% (ss, cm_step 150).

   =========  =====================  ===================  ===================
   Corner     Output CM before step  First p2, step -150  First p2, step 150
   =========  =====================  ===================  ===================
   tt         -2.1 mV                18.0 mV              15.7 mV
   ss         -15.9 mV               3.7 mV               26.9 mV
   ss_cold    -8.7 mV                32.6 mV              26.4 mV
   ff         12.3 mV                39.3 mV              5.8 mV
   ff_hot     -5.1 mV                11.2 mV              16.3 mV
   =========  =====================  ===================  ===================

   At gain 8 the input capacitors move the summing-node CM by about 125 mV in p2, and the reset
   puts it back at vcmi in p1. The tail follows by 118 to 122 mV, and stage 1's output CM ends the
   first p2 3.3 to 9.0 mV off. M7 turns that into an output CM step about 25 to 30 times as large,
   and the CMFB in p2 (sense and refresh capacitors against M6b's gate) takes out about five sixths
   of it, which leaves 11 to 41 mV. In the ss_cold run with the step below vcm, stage 1's output CM
   falls 18 mV early in the p2 and the trim climbs at about 0.45 mV/ns, which brings it back to
   9 mV by the end of the p2. But the step is there in p2 only, and the trim nulls stage 1's output
   over the whole period, so it moves back in p1. The output CM before the step also sits 15.9 mV below vcm
   at ss and 12.3 mV above it at ff, which leaves only 4 to 8 mV for the step at those corners.
   The attempts ran on the schematic (the same deck read 30.5 mV at ss_cold, step -150, and
   27.1 mV at ss, step 150) with netlists passed by ``-D``:

   ==============================================================  ====================  ===================
   Change                                                          ss_cold, step -150    ss, step 150
   ==============================================================  ====================  ===================
   none                                                            30.5 mV               27.1 mV
   1: Ct a quarter of its area (12.9 um square), so the trim is    4.1 mV                not run
   about four times faster
   2: as 1, and the CMFB's sense and refresh capacitors twice as   not run               20.9 mV
   large (10.9 and 18.87 um square)
   3: as 2, with Ct a sixth of its area (10.53 um square)          not run               19.97 mV
   ==============================================================  ====================  ===================

   Attempt 1 cuts the step's share at ss_cold from 39.3 to 16.0 mV, but it also moves the settled
   output CM there 3.1 mV further below vcm. Attempt 2 leaves 5.0 mV of step at ss on top of
   15.9 mV of settled error, and at ff with the step below vcm it reads 25.9 mV (9.5 mV settled
   above vcm and 16.4 mV of step, against 39.3 mV on the drawn cells). Attempt 3 meets ss by
   0.03 mV. By the trim's rate in these runs, a trim fast enough to take out the rest within a p2
   at ff would need its integrator near the crossover of stage 1's fast CM loop, and no loop run
   was made with any attempt, so none is kept.

   As a measure of the cure, a scratch copy on the drawn cells took the bottom-plate switches of
   both arrays to one ideal source that steps to the new input CM at the start of the p1 that
   samples it, which is where the bottom plates would settle if the two arrays were joined in p2
   instead of each taken to vcm. The summing-node CM then moves by 2 mV or less, and ``cm_offset``
   reads 15.1 and 18.4 mV at ss, 8.0 and 17.3 mV at ss_cold and 11.7 and 3.8 mV at ff (steps -150
   and 150). With the step above vcm the output CM still moves by 8.7 mV at ss_cold and 8.6 mV at
   ff, with stage 1's output 2.2 and 1.6 mV off, which no run here explains. Two changes would reach the row: sampling that does not pass the
   input CM to the summing nodes, or a CMFB with integral action that also takes out the settled
   error. Both change the architecture and wait for their own review, and the row stays open. The first,
   joined bottom plates in p2, was reviewed before it was built and is not built: with real switches
   the input gates' channel charge still moves the summing-node CM by 81 to 146 mV, and ``cm_offset``
   at ff with the offset above vcm reads 84.4 mV (design review, H1 to H3).

   The cure that was built keeps the vcm TGs, now join TGs, and takes their far ends from vcm to
   the join nets ja to jd, which the two arrays share. In p2 each pair of units is then joined
   through two join TGs in series, whose channel charge, taken as they close, has the opposite slope
   against the input CM to the input TGs' (18 um2 of gate against 31 um2 per pair of units), where
   the reviewed single join gate had 4.5 um2. On the drawn OTA and bias, in a scratch copy of
   commit 34119d3 with the change in the netlists (``signoff sim signoff/pga.toml cm_offset``), the
   summing-node CM moves by -21 to +40 mV after the step instead of about 125 mV, and the output CM
   stays within 17.9 mV of vcm in the first two p2:

   =========  =====================  ===================  ===================
   Corner     Output CM before step  Step -150            Step 150
   =========  =====================  ===================  ===================
   tt         -3.4 mV                4.8 mV               5.4 mV
   ss         -17.6 mV               17.9 mV              17.2 mV
   ss_cold    -9.5 mV                11.9 mV              13.5 mV
   ff         11.5 mV                8.9 mV               13.9 mV
   ff_hot     -6.5 mV                7.6 mV               7.2 mV
   =========  =====================  ===================  ===================

   What is left is mostly the settled output CM error before the step, which the join TGs' own
   charge at vcm raises by about 1.4 to 1.9 mV at ss (design review, J3). This variant was reviewed
   before it was built (design review, J1 to J6). In the CI run on commit 5d05291, with the change
   built from the sheet, ``cm_offset`` read 18.0 mV at most (ss, step -150) and the row left
   ``signoff/pending``.

M11 out of room at the ss, 1.08 V, 85 C crossing with bcs passives (F4, continued)
   With M11 already a vbp unit, ``ota_op`` on the schematic at that crossing (``signoff sim
   signoff/crossings.toml ota_op --schematic``, commit cb92f0d) read 13.7 mV of VDS - VDSsat on M11
   against the 50 mV of its row. M11 sees vdd less vbr, 190.3 mV there, and its VDSsat of 176.6 mV
   is the overdrive of every vbp unit. vbr is vbo plus VGS18. vbo must stay M7's VGS at M12's
   density, and M11 must stay one vbp unit, because ID7 is 24 times ID12. VGS18 is then the only
   term that the stack can give up. The low passives raise the constant-gm current, and with it
   both VGS18 and the VDSsat. A lower VGS18 also lowers M16's overdrive and raises R16, so gm7 R16
   rises and its spread over the corners moves.

   The search edited M18 in the built bias netlist and ran ``ota_op`` at the crossing and at the
   five corners (``signoff sim signoff/schematic.toml ota_op``), both on commit cb92f0d:

   ======================  ===========  =============  ============  ======  =============
   M18 fingers, W/L (um)   M11 at the   M11, least of  gm7 R16       Spread  Veff16, least
                           crossing     five corners                         (mV)
   ======================  ===========  =============  ============  ======  =============
   5, 0.8/2 (before)       13.7 mV      68.0 mV        5.54 to 5.82  4.88%   156.6
   6, 0.8/2                36.8 mV      90.3 mV        6.16 to 6.54  6.00%   142.4
   7, 0.8/2                55.6 mV      108.0 mV       6.74 to 7.23  6.96%   131.1
   10, 0.8/2               95.7 mV      133.9 mV       8.36 to 9.17  9.23%   107.2
   7, 0.8/2.5              34.3 mV      88.4 mV        6.03 to 6.63  9.46%   140.8
   5, 0.8/1.5              40.8 mV      93.3 mV        6.29 to 6.57  4.31%   144.4
   6, 0.8/1.5 (best)       62.1 mV      109.9 mV       7.01 to 7.31  4.26%   131.6
   5, 0.8/1                71.2 mV      108.2 mV       7.08 to 7.54  6.27%   133.3
   7, 0.8/1.5              79.1 mV      120.0 mV       7.69 to 8.02  4.18%   121.3
   6, 0.8/1.2              78.5 mV      115.9 mV       7.62 to 7.93  3.99%   125.5
   ======================  ===========  =============  ============  ======  =============

   At M16's own L of 2 um every finger added buys about 20 mV of room and 1% of spread, so the
   50 mV cannot be met inside the 5% goal. At L = 1.5 um the spread stays near 4%. The best candidate is
   six 0.8u/1.5u fingers, the smallest rise of gm7 R16 among the sizes that clear 50 mV inside
   the 5% goal, because the zero falls with R16 and a zero nearer the crossover widens the gain-1
   margin spread (margin spread with the zero at 1.2 times the crossover). M18 is then shorter
   than M16's fingers, and their tracking rests on the five corners' figures above.

   The best candidate was run in full in a separate worktree on cb92f0d, which was not merged. ``func``,
   ``cmstart``, ``startup``, ``settle``, ``loop``, ``ota_loop``, ``noise`` and ``thd`` ran with the
   OTA and the bias drawn, and ``ota_op`` on the schematic:

   =============================================  ==================================  =================
   Row                                            Figure                              Before
   =============================================  ==================================  =================
   m11_margin at ss, 1.08 V, 85 C, bcs passives   62.1 mV                             13.7 mV
   m11_margin, five corners                       109.9 mV or more (ss_cold)          68.0 mV (ss)
   gm7 R16 spread, five corners                   4.26% (7.01 to 7.31)                4.88%
   veff16                                         131.6 mV (ss_cold)                  156.6 mV
   sat_margin                                     57.4 mV (ff_hot)                    57.9 mV
   Zero over the gain-1 crossover                 1.92 to 2.71                        2.73 to 3.72
   vocm_err, gains 1 and 8 at ss and ff           16.3 mV (ff, gain 1)                16.5 mV
   cm_start, ss and ff                            15.7 mV (ss)                        15.9 mV
   startup, five corners, both ramps              0.080 us (ss)                       0.080 us
   settle_g8, five corners                        124.6 ns (ss)                       121.4 ns
   Gain-1 margin, five corners                    87.4 (ff) to 95.1 deg, spread 7.8   spread 6.85 deg
   Gain-2 margin, five corners                    88.5 (ff) to 94.8 deg, spread 6.3   spread 5.67 deg
   Gain-4 margin, five corners                    89.4 (ff) to 93.8 deg, spread 4.4   spread 4.28 deg
   Gain-8 margin, five corners                    89.9 (ff) to 92.7 deg, spread 2.8   spread 2.72 deg
   pm_cm, five corners and four gains             65.2 deg (ss_cold, gain 1)          65.8 deg
   OTA alone, gain-1 margin (``ota_loop``)        88.7 deg (ff)                       83.4 deg
   noise_g8, five processes at 85 C               87.8 uV (ss_cold)                   86.5 uV
   thd_g4, ff_hot and ss                          -79.6 dBc (ff_hot)                  -79.6 dBc
   =============================================  ==================================  =================

   The figures before are those of the CI run on commit 9f1f742, and on the schematic those of
   ``ota_op`` on cb92f0d. At the eight crossings M11 keeps 62.1 mV or more, and stage 1's least
   margin at ff, 1.08 V, 85 C with bcs passives reads 48.5 mV (49.2 mV before). M11's larger VDS
   raises its current through channel-length modulation (ID12 0.8% higher at tt), and at that
   crossing o1 sits 0.7 mV higher. ``func`` at gain 8 reads the output CM 21.9 mV from vcm at ss,
   1.08 V, 85 C with bcs passives (22.0 mV before) and 16.8 mV at ff, 1.32 V, -40 C with wcs
   passives (17.0 mV). ``signoff run signoff/bias.toml`` ended SIGNOFF PASS on the six-finger
   layout.

   The change is not kept. It leaves the gain-1 margin spread 0.23 deg inside its locked 8 deg, it
   costs stage 1 another 0.7 mV at the crossing where its input cascodes are tightest, and it gives
   up M18 and M16's shared finger, on which the tracking of R16 by W/L ratios rests (design review,
   E1). M18 keeps five 0.8u/2u fingers, and M11's room at that crossing stays in
   ``signoff/pending`` (crossing_m11) with this search as its attempts.

Planted nulling-gate fault out of step with the mirrored OTA layout
   In the CI run on commit 116f70b the planted fault nulling_gate could not be applied: its patch
   still held the channel table of the OTA layout script before the cell was drawn as its own
   mirror image, and one hunk failed. The patch now edits the new script's rows and gate channels,
   and in a copy with it applied ``loop`` at tt, gain 1 reads 10.8 deg against 60 deg (commit
   58d685b's patch on the tree before it).
