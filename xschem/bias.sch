v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias cell} -250 -800 0 0 0.6 0.6 {}
T {M15a to M15d, M30, M36a and M36b are copies of M13 (5u/1u), and M10 and M34 are copies of M9 (8u/0.5u).} -250 -730 0 0 0.25 0.25 {}
T {Each PMOS on vbp is a whole number of 16u/0.5u units, and M31, the vbp diode, is one unit.} -250 -690 0 0 0.25 0.25 {}
T {Figures in brackets are the tt operating point (1.2 V, 27 C) with the OTA as load, from the circuit of the ota_op testbench on the schematic netlists.} -250 -650 0 0 0.25 0.25 {}
T {Currents are drain currents and voltages are to vss.} -250 -610 0 0 0.25 0.25 {}
T {matches M9
[15.4 uA]} -120 -380 0 0 0.2 0.2 {}
T {L of 0.5u for the
mirror's ro
[14.8 uA]} 350 -380 0 0 0.2 0.2 {}
T {Veff about 0.1 V
at ID13
[15.4 uA]} -120 220 0 0 0.2 0.2 {}
T {four copies of M13
[3.70 uA each]} 220 250 0 0 0.2 0.2 {}
T {about 5 kohm,
sets gm13 = 1/RB} 385 320 0 0 0.2 0.2 {}
T {weak pull-up,
below 1 uA
[0.288 uA]} 1040 -380 0 0 0.2 0.2 {}
T {pulls kick low
once n13 is up
[0.288 uA]} 1040 210 0 0 0.2 0.2 {}
T {long, so that no
current leaks into
pg once it is off
[off]} 650 -10 0 0 0.2 0.2 {}
T {M13's geometry, so each
vbp unit carries one ID13
without a narrow-width error
[17.8 uA]} 1440 210 0 0 0.2 0.2 {}
T {the vbp diode, one unit
[17.8 uA]} 1440 -380 0 0 0.2 0.2 {}
T {M6a over eight
[18.2 uA]} 1740 -380 0 0 0.2 0.2 {}
T {M6b over eight
[41.6 uA]} 1940 -380 0 0 0.2 0.2 {}
T {M7 over eight in M12's
finger, gate on vbo, 0.5%
narrow to centre the output CM
over corners and swing} 1740 200 0 0 0.2 0.2 {}
T {one ID13
[15.5 uA]} 2140 -380 0 0 0.2 0.2 {}
T {long, and the low density
keeps M3 and M4 saturated
under o1
[15.5 uA]} 2140 210 0 0 0.2 0.2 {}
T {PMOS diode on vdd, vcmi sits
one VSG below vdd, so the tail
stays VSG37 - VSG1 below vdd
at every supply
[33.1 uA]} 2440 -380 0 0 0.2 0.2 {}
T {copies of M13, together
they sink 2 ID13 from M37
[16.5 uA each]} 2440 210 0 0 0.2 0.2 {}
T {decouples vcmi
against sampler kicks} 2930 210 0 0 0.2 0.2 {}
T {one vbp unit feeds the
vbr stack, its lower
VDSsat keeps it saturated
at ss, 1.08 V, 85 C
with low passives
[17.6 uA]} 3240 -380 0 0 0.2 0.2 {}
T {M16's finger, denser
and longer than M12,
so that M16's triode
conductance follows
gm over temperature
[17.6 uA]} 3320 40 0 0 0.2 0.2 {}
T {M7's finger at the
stack current, its
gate is vbo, the
reference for o1
[17.6 uA]} 3320 280 0 0 0.2 0.2 {}
T {pg [696 mV]} 330 -140 0 0 0.2 0.2 {}
T {n13 [363 mV]} -10 40 0 0 0.2 0.2 {}
T {nrb [88.5 mV]} 560 245 0 0 0.2 0.2 {}
T {kick [3.10 mV]} 1030 -70 0 0 0.2 0.2 {}
T {[736 mV]} 1430 -20 0 0 0.2 0.2 {}
T {[584 mV]} 1730 -20 0 0 0.2 0.2 {}
T {[261 mV]} 2130 -20 0 0 0.2 0.2 {}
T {[530 mV]} 2430 -20 0 0 0.2 0.2 {}
T {[807 mV]} 3230 -20 0 0 0.2 0.2 {}
T {vbo [308 mV]} 3230 210 0 0 0.2 0.2 {}
T {start-up} 820 -470 0 0 0.3 0.3 {}
T {reference outputs} 1380 -470 0 0 0.3 0.3 {}
T {beta multiplier} 0 -470 0 0 0.3 0.3 {}
T {nulling bias stack} 3140 -470 0 0 0.3 0.3 {}
N -40 -250 -20 -250 {lab=vdd}
N -40 -280 -40 -250 {lab=vdd}
N -40 -280 -20 -280 {lab=vdd}
N -20 -400 -20 -280 {lab=vdd}
N 320 -250 340 -250 {lab=vdd}
N 340 -280 340 -250 {lab=vdd}
N 320 -280 340 -280 {lab=vdd}
N 320 -400 320 -280 {lab=vdd}
N 1020 -250 1040 -250 {lab=vdd}
N 1040 -280 1040 -250 {lab=vdd}
N 1020 -280 1040 -280 {lab=vdd}
N 1020 -400 1020 -280 {lab=vdd}
N 1420 -250 1440 -250 {lab=vdd}
N 1440 -280 1440 -250 {lab=vdd}
N 1420 -280 1440 -280 {lab=vdd}
N 1420 -400 1420 -280 {lab=vdd}
N 1720 -250 1740 -250 {lab=vdd}
N 1740 -280 1740 -250 {lab=vdd}
N 1720 -280 1740 -280 {lab=vdd}
N 1720 -400 1720 -280 {lab=vdd}
N 1920 -250 1940 -250 {lab=vdd}
N 1940 -280 1940 -250 {lab=vdd}
N 1920 -280 1940 -280 {lab=vdd}
N 1920 -400 1920 -280 {lab=vdd}
N 2120 -250 2140 -250 {lab=vdd}
N 2140 -280 2140 -250 {lab=vdd}
N 2120 -280 2140 -280 {lab=vdd}
N 2120 -400 2120 -280 {lab=vdd}
N 2420 -250 2440 -250 {lab=vdd}
N 2440 -280 2440 -250 {lab=vdd}
N 2420 -280 2440 -280 {lab=vdd}
N 2420 -400 2420 -280 {lab=vdd}
N 2620 150 2640 150 {lab=vss}
N 2640 150 2640 180 {lab=vss}
N 2620 180 2640 180 {lab=vss}
N 2620 180 2620 500 {lab=vss}
N 3220 -250 3240 -250 {lab=vdd}
N 3240 -280 3240 -250 {lab=vdd}
N 3220 -280 3240 -280 {lab=vdd}
N 3220 -400 3220 -280 {lab=vdd}
N -40 150 -20 150 {lab=vss}
N -40 150 -40 180 {lab=vss}
N -40 180 -20 180 {lab=vss}
N -20 180 -20 500 {lab=vss}
N 1020 150 1040 150 {lab=vss}
N 1040 150 1040 180 {lab=vss}
N 1020 180 1040 180 {lab=vss}
N 1020 180 1020 500 {lab=vss}
N 810 -50 830 -50 {lab=vss}
N 810 -50 810 -20 {lab=vss}
N 810 -20 830 -20 {lab=vss}
N 830 -20 830 500 {lab=vss}
N 1420 150 1440 150 {lab=vss}
N 1440 150 1440 180 {lab=vss}
N 1420 180 1440 180 {lab=vss}
N 1420 180 1420 500 {lab=vss}
N 1720 150 1740 150 {lab=vss}
N 1740 150 1740 180 {lab=vss}
N 1720 180 1740 180 {lab=vss}
N 1720 180 1720 500 {lab=vss}
N 2120 150 2140 150 {lab=vss}
N 2140 150 2140 180 {lab=vss}
N 2120 180 2140 180 {lab=vss}
N 2120 180 2120 500 {lab=vss}
N 2420 150 2440 150 {lab=vss}
N 2440 150 2440 180 {lab=vss}
N 2420 180 2440 180 {lab=vss}
N 2420 180 2420 500 {lab=vss}
N 3220 300 3240 300 {lab=vss}
N 3240 300 3240 330 {lab=vss}
N 3220 330 3240 330 {lab=vss}
N 3220 330 3220 500 {lab=vss}
N 545 360 545 500 {lab=vss}
N 2900 180 2900 500 {lab=vss}
N -250 -400 -200 -400 {lab=vdd}
N -250 500 -200 500 {lab=vss}
N 20 -250 200 -250 {lab=pg}
N 200 -250 280 -250 {lab=pg}
N 320 -220 320 -150 {lab=pg}
N 320 -150 320 90 {lab=pg}
N 320 90 320 120 {lab=pg}
N 200 -150 320 -150 {lab=pg}
N 200 -250 200 -150 {lab=pg}
N 470 90 470 120 {lab=pg}
N 620 90 620 120 {lab=pg}
N 770 90 770 120 {lab=pg}
N 320 90 470 90 {lab=pg}
N 470 90 620 90 {lab=pg}
N 620 90 770 90 {lab=pg}
N -20 -220 -20 -100 {lab=n13}
N -20 -100 -20 60 {lab=n13}
N -20 60 -20 120 {lab=n13}
N -20 60 60 60 {lab=n13}
N 60 60 60 150 {lab=n13}
N 20 150 60 150 {lab=n13}
N 60 150 280 150 {lab=n13}
N 320 180 320 230 {lab=nrb}
N 470 180 470 230 {lab=nrb}
N 620 180 620 230 {lab=nrb}
N 770 180 770 230 {lab=nrb}
N 320 230 470 230 {lab=nrb}
N 470 230 545 230 {lab=nrb}
N 545 230 620 230 {lab=nrb}
N 620 230 770 230 {lab=nrb}
N 545 230 545 300 {lab=nrb}
N 1020 -220 1020 -140 {lab=kick}
N 1020 -140 1020 -50 {lab=kick}
N 1020 -50 1020 120 {lab=kick}
N 870 -50 1020 -50 {lab=kick}
N 830 -150 830 -80 {lab=pg}
N 320 -150 830 -150 {lab=pg}
N 1420 -220 1420 -180 {lab=vbp}
N 1420 -180 1420 0 {lab=vbp}
N 1420 0 1420 120 {lab=vbp}
N 1360 -180 1420 -180 {lab=vbp}
N 1360 -250 1360 -180 {lab=vbp}
N 1360 -250 1380 -250 {lab=vbp}
N 1420 -180 1660 -180 {lab=vbp}
N 1660 -250 1660 -180 {lab=vbp}
N 1660 -250 1680 -250 {lab=vbp}
N 1420 0 1520 0 {lab=vbp}
N 1720 -220 1720 -180 {lab=vbc}
N 1720 -180 1850 -180 {lab=vbc}
N 1850 -180 1920 -180 {lab=vbc}
N 1920 -220 1920 -180 {lab=vbc}
N 1850 -250 1850 -180 {lab=vbc}
N 1850 -250 1880 -250 {lab=vbc}
N 1720 -180 1720 0 {lab=vbc}
N 1720 0 1720 120 {lab=vbc}
N 1720 0 1820 0 {lab=vbc}
N 2120 -220 2120 0 {lab=vbn}
N 2120 0 2120 80 {lab=vbn}
N 2120 80 2120 120 {lab=vbn}
N 2060 80 2120 80 {lab=vbn}
N 2060 80 2060 150 {lab=vbn}
N 2060 150 2080 150 {lab=vbn}
N 2120 0 2220 0 {lab=vbn}
N 2420 -220 2420 -180 {lab=vcmi}
N 2420 -180 2420 0 {lab=vcmi}
N 2420 0 2420 80 {lab=vcmi}
N 2420 80 2420 120 {lab=vcmi}
N 2420 80 2620 80 {lab=vcmi}
N 2620 80 2620 120 {lab=vcmi}
N 2360 -180 2420 -180 {lab=vcmi}
N 2360 -250 2360 -180 {lab=vcmi}
N 2360 -250 2380 -250 {lab=vcmi}
N 2420 0 2900 0 {lab=vcmi}
N 2900 0 2900 120 {lab=vcmi}
N 2900 0 3000 0 {lab=vcmi}
N 3220 -220 3220 0 {lab=vbr}
N 3220 0 3220 40 {lab=vbr}
N 3220 40 3220 70 {lab=vbr}
N 3160 40 3220 40 {lab=vbr}
N 3160 40 3160 100 {lab=vbr}
N 3160 100 3180 100 {lab=vbr}
N 3220 0 3320 0 {lab=vbr}
N 3220 230 3320 230 {lab=vbo}
N 3220 130 3220 230 {lab=vbo}
N 3220 230 3220 270 {lab=vbo}
N 3160 230 3220 230 {lab=vbo}
N 3160 230 3160 300 {lab=vbo}
N 3160 300 3180 300 {lab=vbo}
N -200 -400 -20 -400 {lab=vdd}
N -20 -400 320 -400 {lab=vdd}
N 320 -400 1020 -400 {lab=vdd}
N 1020 -400 1420 -400 {lab=vdd}
N 1420 -400 1720 -400 {lab=vdd}
N 1720 -400 1920 -400 {lab=vdd}
N 1920 -400 2120 -400 {lab=vdd}
N 2120 -400 2420 -400 {lab=vdd}
N 2420 -400 3220 -400 {lab=vdd}
N -200 500 -20 500 {lab=vss}
N -20 500 545 500 {lab=vss}
N 545 500 830 500 {lab=vss}
N 830 500 1020 500 {lab=vss}
N 1020 500 1420 500 {lab=vss}
N 1420 500 1720 500 {lab=vss}
N 1720 500 2120 500 {lab=vss}
N 2120 500 2420 500 {lab=vss}
N 2420 500 2620 500 {lab=vss}
N 2620 500 2900 500 {lab=vss}
N 2900 500 3220 500 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 1 {name=M10 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=M9 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 1 {name=M13 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=M15a l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 150 0 0 {name=M15b l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M15c l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 0 0 {name=M15d l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 545 330 0 0 {name=RB w=1e-6 l=23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=M20 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M21 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -50 0 1 {name=M22 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=M30 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=M31 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -250 0 0 {name=M33a l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -250 0 0 {name=M33b l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=M32 l=1u w=29.85u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -250 0 0 {name=M34 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 150 0 0 {name=M35 l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 150 0 0 {name=M36a l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 150 0 0 {name=M36b l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -250 0 0 {name=M37 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 150 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -250 0 0 {name=M11 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 100 0 0 {name=M18 l=2u w=4u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=M12 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/iopin.sym} -250 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -250 500 0 1 {name=p2 lab=vss}
C {devices/opin.sym} 1520 0 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} 2220 0 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} 3320 0 0 0 {name=p5 lab=vbr}
C {devices/opin.sym} 1820 0 0 0 {name=p6 lab=vbc}
C {devices/opin.sym} 3000 0 0 0 {name=p7 lab=vcmi}
C {devices/opin.sym} 3320 230 0 0 {name=p8 lab=vbo}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 230 0 0 {name=l3 sig_type=std_logic lab=nrb}
C {devices/lab_pin.sym} 320 150 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 150 0 0 {name=l5 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 470 150 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 150 0 0 {name=l7 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 620 150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 730 150 0 0 {name=l9 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 770 150 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l11 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 150 0 0 {name=l13 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l14 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l15 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l16 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l17 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 2580 150 0 0 {name=l18 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 3180 -250 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l21 sig_type=std_logic lab=vss}
