v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage OTA} -1750 -1000 0 0 0.6 0.6 {}
T {Every PMOS current source on vbp is a whole number of 16u/0.5u units, each carrying one ID13 (M31, the vbp diode, is one unit).} -1750 -930 0 0 0.25 0.25 {}
T {Figures in brackets are the tt operating point (1.2 V, 27 C) of the ota_op testbench at gain 1, read from the schematic netlists.} -1750 -890 0 0 0.25 0.25 {}
T {Currents are drain currents and voltages are to vss.} -1750 -850 0 0 0.25 0.25 {}
T {16 units on vbp
[271 uA]} 520 -590 0 0 0.2 0.2 {}
T {well on tail, near weak inversion,
so the tail keeps 50 mV at 1.08 V
[135 uA]} -460 -340 0 0 0.2 0.2 {}
T {[135 uA]} 1460 -290 0 0 0.2 0.2 {}
T {gate on vss, sets dn
midway between the
pair's headroom and
its own
[23.5 uA]} -460 -190 0 0 0.2 0.2 {}
T {[23.5 uA]} 1460 -140 0 0 0.2 0.2 {}
T {takes most of ID1 at dn, as
much as the CM loop sets.
Its high Veff keeps its
noise low
[112 uA]} -1020 160 0 0 0.2 0.2 {}
T {[112 uA]} 1700 160 0 0 0.2 0.2 {}
T {two units of M35, the only
device under o1
[23.5 uA]} -460 110 0 0 0.2 0.2 {}
T {[23.5 uA]} 1460 160 0 0 0.2 0.2 {}
T {fast CM sense, at
o1 = vbo they carry
most of what Mz needs
and leave Mtr a small
trim share
[15.9 uA each]} -400 300 0 0 0.2 0.2 {}
T {[31.8 uA]} -180 -260 0 0 0.2 0.2 {}
T {copies the sensed current
[32.1 uA]} 320 -240 0 0 0.2 0.2 {}
T {a third of the bleeds
[37.7 uA]} 300 310 0 0 0.2 0.2 {}
T {fixed part
[145 uA]} -1600 -660 0 0 0.2 0.2 {}
T {CMFB part, eight times
the vbc replica
[351 uA]} -1280 -490 0 0 0.2 0.2 {}
T {24 fingers of M12's 10u/1u,
so with o1 at vbo ID7 is
a ratio of M12's current
[497 uA]} -1260 410 0 0 0.2 0.2 {}
T {40 fingers of M18's 0.8u/2u,
the ratio sets gm7 R16 near 7,
where the PGA's margin spreads
least over the corners
[no DC current, VGS 498 mV]} -1020 10 0 0 0.2 0.2 {}
T {1.7 pF} -1200 -110 0 0 0.2 0.2 {}
T {[145 uA]} 2440 -660 0 0 0.2 0.2 {}
T {[351 uA]} 2240 -470 0 0 0.2 0.2 {}
T {[497 uA]} 2260 410 0 0 0.2 0.2 {}
T {[no DC current]} 2020 90 0 0 0.2 0.2 {}
T {tail [950 mV]} -530 -420 0 0 0.2 0.2 {}
T {dn [546 mV]} -700 -245 0 0 0.2 0.2 {}
T {dp [546 mV]} 1420 -245 0 0 0.2 0.2 {}
T {[309 mV]} -640 -22 0 0 0.2 0.2 {}
T {[309 mV]} 1420 -20 0 0 0.2 0.2 {}
T {cmsense [690 mV]} -230 130 0 0 0.2 0.2 {}
T {cmz [609 mV]} 250 130 0 0 0.2 0.2 {}
T {[595 mV]} -1310 -220 0 0 0.2 0.2 {}
T {[595 mV]} 2060 -220 0 0 0.2 0.2 {}
T {ccp [309 mV]} -1090 -40 0 0 0.2 0.2 {}
T {ccn [309 mV]} 1860 -40 0 0 0.2 0.2 {}
T {[309 mV]} -1090 430 0 0 0.2 0.2 {}
T {[309 mV]} 1730 420 0 0 0.2 0.2 {}
T {[530 mV]} -800 -330 0 0 0.2 0.2 {}
T {[530 mV]} 1560 -330 0 0 0.2 0.2 {}
T {[736 mV]} -1660 -440 0 0 0.2 0.2 {}
T {[576 mV]} -1460 -440 0 0 0.2 0.2 {}
T {[261 mV]} -670 160 0 0 0.2 0.2 {}
T {[807 mV]} -1300 70 0 0 0.2 0.2 {}
T {o1n_drive and o1p_drive are stage 1's drains, o1n and o1p the gates they feed.} -1750 660 0 0 0.25 0.25 {}
T {The pairs are joined one level up, because every CM path of stage 1 passes there, so a testbench can open stage 1's CM loop at that pair.} -1750 690 0 0 0.25 0.25 {}
T {vbc is not connected inside this cell.} -1750 720 0 0 0.25 0.25 {}
T {output stage, p side} -1600 -780 0 0 0.3 0.3 {}
T {input pair, cascodes and loads} -700 -780 0 0 0.3 0.3 {}
T {stage-1 CM loop} -230 -345 0 0 0.3 0.3 {}
T {output stage, n side} 2060 -780 0 0 0.3 0.3 {}
T {stage-1 CM trim} 540 -345 0 0 0.3 0.3 {}
T {adds the trim share
into Mz
[5.53 uA]} 360 -75 0 0 0.2 0.2 {}
T {one vbp unit in series
with Mtr, caps the trim's
share, so a trim driven to
a rail at power-up or after
an overload cannot starve
stage 1
[5.53 uA]} 335 -205 0 0 0.2 0.2 {}
T {about 1 pF, the comparator
tracks all the time, with no
gating, and Ct keeps its slow
loop well below the fast one} 620 -100 0 0 0.2 0.2 {}
T {the comparator's mirror,
its density puts trim near
cmref, so both pairs see
the same VDS
[2.28 uA each]} 910 -50 0 0 0.2 0.2 {}
T {L of 4u in both pairs,
so that VDS barely
matters
[1.14 uA each]} 780 180 0 0 0.2 0.2 {}
T {2.5% wider than Ms3 and
Ms4, which holds o1's CM
about 1.5 mV above vbo in
operation and centres the
output CM on vcm over
the corners
[1.14 uA each]} 1120 180 0 0 0.2 0.2 {}
T {trim [672 mV]} 900 -150 0 0 0.2 0.2 {}
T {cmref [631 mV]} 1180 -110 0 0 0.2 0.2 {}
T {[1177 mV]} 570 -150 0 0 0.2 0.2 {}
N 440 -550 460 -550 {lab=vdd}
N 460 -580 460 -550 {lab=vdd}
N 440 -580 460 -580 {lab=vdd}
N 440 -700 440 -580 {lab=vdd}
N -1520 -550 -1500 -550 {lab=vdd}
N -1500 -580 -1500 -550 {lab=vdd}
N -1520 -580 -1500 -580 {lab=vdd}
N -1520 -700 -1520 -580 {lab=vdd}
N -1320 -550 -1300 -550 {lab=vdd}
N -1300 -580 -1300 -550 {lab=vdd}
N -1320 -580 -1300 -580 {lab=vdd}
N -1320 -700 -1320 -580 {lab=vdd}
N 2360 -550 2380 -550 {lab=vdd}
N 2360 -580 2360 -550 {lab=vdd}
N 2360 -580 2380 -580 {lab=vdd}
N 2380 -700 2380 -580 {lab=vdd}
N 2160 -550 2180 -550 {lab=vdd}
N 2160 -580 2160 -550 {lab=vdd}
N 2160 -580 2180 -580 {lab=vdd}
N 2180 -700 2180 -580 {lab=vdd}
N -540 -300 -520 -300 {lab=tail}
N -520 -330 -520 -300 {lab=tail}
N -540 -330 -520 -330 {lab=tail}
N 1380 -300 1400 -300 {lab=tail}
N 1380 -330 1380 -300 {lab=tail}
N 1380 -330 1400 -330 {lab=tail}
N -780 100 -760 100 {lab=vss}
N -760 100 -760 130 {lab=vss}
N -780 130 -760 130 {lab=vss}
N -780 130 -780 500 {lab=vss}
N 1620 100 1640 100 {lab=vss}
N 1620 100 1620 130 {lab=vss}
N 1620 130 1640 130 {lab=vss}
N 1640 130 1640 500 {lab=vss}
N -540 150 -520 150 {lab=vss}
N -520 150 -520 180 {lab=vss}
N -540 180 -520 180 {lab=vss}
N -540 180 -540 500 {lab=vss}
N 1380 150 1400 150 {lab=vss}
N 1380 150 1380 180 {lab=vss}
N 1380 180 1400 180 {lab=vss}
N 1400 180 1400 500 {lab=vss}
N -240 250 -220 250 {lab=vss}
N -220 250 -220 280 {lab=vss}
N -240 280 -220 280 {lab=vss}
N -240 280 -240 500 {lab=vss}
N -80 250 -60 250 {lab=vss}
N -80 250 -80 280 {lab=vss}
N -80 280 -60 280 {lab=vss}
N -60 280 -60 500 {lab=vss}
N 220 250 240 250 {lab=vss}
N 220 250 220 280 {lab=vss}
N 220 280 240 280 {lab=vss}
N 240 280 240 500 {lab=vss}
N -1340 350 -1320 350 {lab=vss}
N -1340 350 -1340 380 {lab=vss}
N -1340 380 -1320 380 {lab=vss}
N -1320 380 -1320 500 {lab=vss}
N 2180 350 2200 350 {lab=vss}
N 2200 350 2200 380 {lab=vss}
N 2180 380 2200 380 {lab=vss}
N 2180 380 2180 500 {lab=vss}
N -260 -200 -240 -200 {lab=vdd}
N -260 -230 -260 -200 {lab=vdd}
N -260 -230 -240 -230 {lab=vdd}
N -240 -260 -240 -230 {lab=vdd}
N 240 -200 260 -200 {lab=vdd}
N 260 -230 260 -200 {lab=vdd}
N 240 -230 260 -230 {lab=vdd}
N 240 -260 240 -230 {lab=vdd}
N -1750 -700 -1700 -700 {lab=vdd}
N -1750 500 -1700 500 {lab=vss}
N -540 -400 -540 -330 {lab=tail}
N -540 -400 440 -400 {lab=tail}
N 440 -400 1400 -400 {lab=tail}
N 1400 -400 1400 -330 {lab=tail}
N 440 -520 440 -400 {lab=tail}
N -680 -300 -580 -300 {lab=inp}
N 1440 -300 1540 -300 {lab=inn}
N -540 -270 -540 -225 {lab=dn}
N -540 -225 -540 -180 {lab=dn}
N -780 -225 -780 70 {lab=dn}
N -780 -225 -540 -225 {lab=dn}
N 1400 -270 1400 -225 {lab=dp}
N 1400 -225 1400 -180 {lab=dp}
N 1640 -225 1640 70 {lab=dp}
N 1400 -225 1640 -225 {lab=dp}
N -540 -120 -540 0 {lab=o1n_drive}
N -540 0 -540 120 {lab=o1n_drive}
N -660 0 -540 0 {lab=o1n_drive}
N 1400 -120 1400 0 {lab=o1p_drive}
N 1400 0 1400 120 {lab=o1p_drive}
N 1400 0 1520 0 {lab=o1p_drive}
N -680 150 -580 150 {lab=vbn}
N -200 -200 -160 -200 {lab=cmsense}
N -160 -200 200 -200 {lab=cmsense}
N -240 -170 -240 -120 {lab=cmsense}
N -240 -120 -240 150 {lab=cmsense}
N -240 150 -240 220 {lab=cmsense}
N -240 -120 -160 -120 {lab=cmsense}
N -160 -200 -160 -120 {lab=cmsense}
N -240 150 -60 150 {lab=cmsense}
N -60 150 -60 220 {lab=cmsense}
N 240 -170 240 150 {lab=cmz}
N 240 150 240 220 {lab=cmz}
N 240 150 320 150 {lab=cmz}
N 320 150 320 250 {lab=cmz}
N 280 250 320 250 {lab=cmz}
N -1520 -520 -1520 -480 {lab=outp}
N -1520 -480 -1320 -480 {lab=outp}
N -1320 -520 -1320 -480 {lab=outp}
N -1320 -480 -1320 -200 {lab=outp}
N -1320 -200 -1320 320 {lab=outp}
N -1750 -200 -1320 -200 {lab=outp}
N -1320 -200 -1100 -200 {lab=outp}
N -1100 -200 -1100 -130 {lab=outp}
N -1100 -70 -1100 -30 {lab=ccp}
N -1100 -30 -1100 20 {lab=ccp}
N -1100 80 -1100 350 {lab=o1n}
N -1280 350 -1100 350 {lab=o1n}
N -1100 350 -1100 450 {lab=o1n}
N -1100 450 -980 450 {lab=o1n}
N -1240 50 -1140 50 {lab=vbr}
N -1440 -470 -1360 -470 {lab=vcmfb}
N -1360 -550 -1360 -470 {lab=vcmfb}
N -1640 -470 -1560 -470 {lab=vbp}
N -1560 -550 -1560 -470 {lab=vbp}
N 2380 -520 2380 -480 {lab=outn}
N 2180 -480 2380 -480 {lab=outn}
N 2180 -520 2180 -480 {lab=outn}
N 2180 -480 2180 -200 {lab=outn}
N 2180 -200 2180 320 {lab=outn}
N 2180 -200 2610 -200 {lab=outn}
N 1960 -200 2180 -200 {lab=outn}
N 1960 -200 1960 -130 {lab=outn}
N 1960 -70 1960 -30 {lab=ccn}
N 1960 -30 1960 20 {lab=ccn}
N 1960 80 1960 350 {lab=o1p}
N 1960 350 2140 350 {lab=o1p}
N 1960 350 1960 450 {lab=o1p}
N 1840 450 1960 450 {lab=o1p}
N -1700 -700 -1520 -700 {lab=vdd}
N -1520 -700 -1320 -700 {lab=vdd}
N -1320 -700 440 -700 {lab=vdd}
N 440 -700 2180 -700 {lab=vdd}
N 2180 -700 2380 -700 {lab=vdd}
N -1700 500 -1320 500 {lab=vss}
N -1320 500 -780 500 {lab=vss}
N -780 500 -540 500 {lab=vss}
N -540 500 -240 500 {lab=vss}
N -240 500 -60 500 {lab=vss}
N -60 500 240 500 {lab=vss}
N 240 500 1030 500 {lab=vss}
N 1030 500 1400 500 {lab=vss}
N 1400 500 1640 500 {lab=vss}
N 1640 500 2180 500 {lab=vss}
N 540 -200 560 -200 {lab=vdd}
N 540 -230 540 -200 {lab=vdd}
N 540 -230 560 -230 {lab=vdd}
N 560 -260 560 -230 {lab=vdd}
N 560 -170 560 -140 {lab=tsrc}
N 560 -140 560 -110 {lab=tsrc}
N 540 -80 560 -80 {lab=vdd}
N 540 -80 540 -30 {lab=vdd}
N 560 -50 560 150 {lab=cmz}
N 320 150 560 150 {lab=cmz}
N 600 -120 600 -80 {lab=trim}
N 600 -200 600 -170 {lab=vbp}
N 600 -120 740 -120 {lab=trim}
N 740 -170 740 -120 {lab=trim}
N 740 -260 740 -230 {lab=vdd}
N 740 -120 890 -120 {lab=trim}
N 870 -200 890 -200 {lab=vdd}
N 870 -230 870 -200 {lab=vdd}
N 870 -230 890 -230 {lab=vdd}
N 890 -260 890 -230 {lab=vdd}
N 890 -170 890 -120 {lab=trim}
N 890 -120 890 -80 {lab=trim}
N 890 -80 890 40 {lab=trim}
N 890 -80 930 -80 {lab=trim}
N 1170 -200 1190 -200 {lab=vdd}
N 1190 -230 1190 -200 {lab=vdd}
N 1170 -230 1190 -230 {lab=vdd}
N 1170 -260 1170 -230 {lab=vdd}
N 930 -200 1090 -200 {lab=cmref}
N 1090 -200 1130 -200 {lab=cmref}
N 1170 -170 1170 -120 {lab=cmref}
N 1090 -120 1170 -120 {lab=cmref}
N 1090 -200 1090 -120 {lab=cmref}
N 1170 -120 1170 40 {lab=cmref}
N 820 40 890 40 {lab=trim}
N 890 40 960 40 {lab=trim}
N 820 40 820 70 {lab=trim}
N 960 40 960 70 {lab=trim}
N 1100 40 1170 40 {lab=cmref}
N 1170 40 1240 40 {lab=cmref}
N 1100 40 1100 70 {lab=cmref}
N 1240 40 1240 70 {lab=cmref}
N 820 100 840 100 {lab=vss}
N 840 100 840 130 {lab=vss}
N 820 130 840 130 {lab=vss}
N 960 100 980 100 {lab=vss}
N 980 100 980 130 {lab=vss}
N 960 130 980 130 {lab=vss}
N 1100 100 1120 100 {lab=vss}
N 1120 100 1120 130 {lab=vss}
N 1100 130 1120 130 {lab=vss}
N 1240 100 1260 100 {lab=vss}
N 1260 100 1260 130 {lab=vss}
N 1240 130 1260 130 {lab=vss}
N 820 130 820 160 {lab=vss}
N 960 130 960 160 {lab=vss}
N 1100 130 1100 160 {lab=vss}
N 1240 130 1240 160 {lab=vss}
N 820 160 960 160 {lab=vss}
N 960 160 1030 160 {lab=vss}
N 1030 160 1100 160 {lab=vss}
N 1100 160 1240 160 {lab=vss}
N 1030 160 1030 500 {lab=vss}
N -540 -150 -520 -150 {lab=vdd}
N -520 -150 -520 -110 {lab=vdd}
N 1380 -150 1400 -150 {lab=vdd}
N 1380 -150 1380 -110 {lab=vdd}
N -1100 50 -1080 50 {lab=vss}
N -1080 50 -1080 90 {lab=vss}
N 1940 50 1960 50 {lab=vss}
N 1940 50 1940 90 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -550 0 0 {name=M5 l=0.5u w=256u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -300 0 0 {name=M1 l=0.3u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -300 0 1 {name=M2 l=0.3u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -150 0 0 {name=M1c l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -150 0 1 {name=M2c l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 100 0 0 {name=Mb1 l=2u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 100 0 1 {name=Mb2 l=2u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 150 0 0 {name=M3 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 150 0 1 {name=M4 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 250 0 0 {name=Ms1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 250 0 1 {name=Ms2 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -200 0 1 {name=My l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -200 0 0 {name=Mym l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 250 0 1 {name=Mz l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1540 -550 0 0 {name=M6ap l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1340 -550 0 0 {name=M6bp l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 350 0 1 {name=M7p l=1u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 50 0 0 {name=M16p l=2u w=32u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1100 -100 0 0 {name=Ccp model=cap_cmim w=33.7e-6 l=33.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -550 0 1 {name=M6an l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -550 0 1 {name=M6bn l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 350 0 0 {name=M7n l=1u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 50 0 1 {name=M16n l=2u w=32u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1960 -100 0 0 {name=Ccn model=cap_cmim w=33.7e-6 l=33.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=Ms3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=Ms4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 100 0 0 {name=Mr1 l=4u w=2.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 100 0 0 {name=Mr2 l=4u w=2.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -200 0 0 {name=My2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 910 -200 0 1 {name=Mym2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -200 0 1 {name=Mcl l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -80 0 1 {name=Mtr l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 -200 2 0 {name=Ct model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/iopin.sym} -1750 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1750 500 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -680 -300 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 1540 -300 0 1 {name=p4 lab=inn}
C {devices/opin.sym} -1750 -200 0 1 {name=p5 lab=outp}
C {devices/opin.sym} 2610 -200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -1440 -470 0 0 {name=p7 lab=vcmfb}
C {devices/ipin.sym} -1640 -470 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -680 150 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -1240 50 0 0 {name=p10 lab=vbr}
C {devices/ipin.sym} -1750 800 0 0 {name=p11 lab=vbc}
C {devices/ipin.sym} 1060 100 0 0 {name=p16 lab=vbo}
C {devices/opin.sym} -660 0 0 1 {name=p12 lab=o1n_drive}
C {devices/opin.sym} 1520 0 0 0 {name=p13 lab=o1p_drive}
C {devices/ipin.sym} -980 450 0 1 {name=p14 lab=o1n}
C {devices/ipin.sym} 1840 450 0 0 {name=p15 lab=o1p}
C {devices/lab_pin.sym} -240 -260 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -260 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -540 -400 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 -550 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -780 -225 0 0 {name=l5 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1640 -225 0 1 {name=l6 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -580 -150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -520 -110 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 -150 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -110 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -820 100 0 0 {name=l11 sig_type=std_logic lab=cmz}
C {devices/lab_pin.sym} 1680 100 0 1 {name=l12 sig_type=std_logic lab=cmz}
C {devices/lab_pin.sym} 1440 150 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -160 -120 0 1 {name=l14 sig_type=std_logic lab=cmsense}
C {devices/lab_pin.sym} -280 250 0 0 {name=l15 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} -20 250 0 1 {name=l16 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 320 250 0 1 {name=l17 sig_type=std_logic lab=cmz}
C {devices/lab_pin.sym} -1100 -30 0 0 {name=l18 sig_type=std_logic lab=ccp}
C {devices/lab_pin.sym} -1080 90 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -550 0 1 {name=l20 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2220 -550 0 1 {name=l21 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1960 -30 0 1 {name=l22 sig_type=std_logic lab=ccn}
C {devices/lab_pin.sym} 2000 50 0 1 {name=l23 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 1940 90 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -260 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -260 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 890 -260 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1170 -260 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l29 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 920 100 0 0 {name=l30 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1200 100 0 0 {name=l31 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 1090 -120 0 0 {name=l32 sig_type=std_logic lab=cmref}
C {devices/lab_pin.sym} 930 -80 0 1 {name=l33 sig_type=std_logic lab=trim}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -140 0 0 {name=l36 sig_type=std_logic lab=tsrc}
