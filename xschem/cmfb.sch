v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB and output short} -300 -900 0 0 0.6 0.6 {}
T {During c1 the refresh capacitors are charged between vbc and vcm, and during c2 they are switched between vcmfb and the outputs.} -300 -830 0 0 0.25 0.25 {}
T {The cell draws no bias current. Levels in brackets are the tt operating point (1.2 V, 27 C) of the ota_op testbench, whose DC path holds vcmfb where this loop settles.} -300 -790 0 0 0.25 0.25 {}
T {sense 7.7 um square,
90 fF each; refresh
13.34 um square, about
270 fF, three times
the sense, so each p2
removes about 70% of
the sense charge error
against 0.6 pF of M6b
gate on vcmfb} -280 -380 0 0 0.2 0.2 {}
T {refresh TGs N 0.5/0.5 and P 1/0.2. Ron C of a few ns is ample in a 230 ns phase,
and small gates keep the charge injected into vcmfb low} -40 -720 0 0 0.2 0.2 {}
T {output short, TG N 5/0.5 and P 10/0.2,
about 2 kohm at ss_cold, enough to
hold the p1 swing down} 1140 40 0 0 0.2 0.2 {}
T {complement inverters, minimum, each drives under 10 fF of gate} 120 200 0 0 0.2 0.2 {}
T {estimated wire loads} 1300 330 0 0 0.3 0.3 {}
T {[636 mV]} -290 -630 0 0 0.2 0.2 {}
T {[634 mV]} 650 -572 0 0 0.2 0.2 {}
T {[600 mV]} 650 -82 0 0 0.2 0.2 {}
T {[602 mV]} -290 -20 0 0 0.2 0.2 {}
T {[602 mV]} 2000 -20 0 0 0.2 0.2 {}
N 20 -450 120 -450 {lab=refresh_p_top}
N 120 -450 220 -450 {lab=refresh_p_top}
N 20 -510 120 -510 {lab=vcmfb}
N 120 -510 220 -510 {lab=vcmfb}
N 420 -450 520 -450 {lab=refresh_p_top}
N 520 -450 620 -450 {lab=refresh_p_top}
N 420 -510 520 -510 {lab=vbc}
N 520 -510 620 -510 {lab=vbc}
N 20 -190 120 -190 {lab=refresh_p_bottom}
N 120 -190 220 -190 {lab=refresh_p_bottom}
N 20 -130 120 -130 {lab=outp}
N 120 -130 220 -130 {lab=outp}
N 420 -190 520 -190 {lab=refresh_p_bottom}
N 520 -190 620 -190 {lab=refresh_p_bottom}
N 420 -130 520 -130 {lab=vcm}
N 520 -130 620 -130 {lab=vcm}
N 120 -600 120 -510 {lab=vcmfb}
N 120 -450 120 -400 {lab=refresh_p_top}
N 120 -400 120 -350 {lab=refresh_p_top}
N 520 -450 520 -400 {lab=refresh_p_top}
N 120 -400 520 -400 {lab=refresh_p_top}
N 520 -560 520 -510 {lab=vbc}
N 120 -290 120 -240 {lab=refresh_p_bottom}
N 120 -240 120 -190 {lab=refresh_p_bottom}
N 520 -240 520 -190 {lab=refresh_p_bottom}
N 120 -240 520 -240 {lab=refresh_p_bottom}
N 520 -130 520 -70 {lab=vcm}
N -150 -600 -150 -350 {lab=vcmfb}
N 120 -130 120 -40 {lab=outp}
N -150 -40 120 -40 {lab=outp}
N -150 -290 -150 -40 {lab=outp}
N 1680 -450 1780 -450 {lab=refresh_n_top}
N 1580 -450 1680 -450 {lab=refresh_n_top}
N 1680 -510 1780 -510 {lab=vcmfb}
N 1580 -510 1680 -510 {lab=vcmfb}
N 1280 -450 1380 -450 {lab=refresh_n_top}
N 1180 -450 1280 -450 {lab=refresh_n_top}
N 1280 -510 1380 -510 {lab=vbc}
N 1180 -510 1280 -510 {lab=vbc}
N 1680 -190 1780 -190 {lab=refresh_n_bottom}
N 1580 -190 1680 -190 {lab=refresh_n_bottom}
N 1680 -130 1780 -130 {lab=outn}
N 1580 -130 1680 -130 {lab=outn}
N 1280 -190 1380 -190 {lab=refresh_n_bottom}
N 1180 -190 1280 -190 {lab=refresh_n_bottom}
N 1280 -130 1380 -130 {lab=vcm}
N 1180 -130 1280 -130 {lab=vcm}
N 1680 -600 1680 -510 {lab=vcmfb}
N 1680 -450 1680 -400 {lab=refresh_n_top}
N 1680 -400 1680 -350 {lab=refresh_n_top}
N 1280 -450 1280 -400 {lab=refresh_n_top}
N 1280 -400 1680 -400 {lab=refresh_n_top}
N 1280 -560 1280 -510 {lab=vbc}
N 1680 -290 1680 -240 {lab=refresh_n_bottom}
N 1680 -240 1680 -190 {lab=refresh_n_bottom}
N 1280 -240 1280 -190 {lab=refresh_n_bottom}
N 1280 -240 1680 -240 {lab=refresh_n_bottom}
N 1280 -130 1280 -70 {lab=vcm}
N 1950 -600 1950 -350 {lab=vcmfb}
N 1680 -130 1680 -40 {lab=outn}
N 1680 -40 1950 -40 {lab=outn}
N 1950 -290 1950 -40 {lab=outn}
N -300 -600 -150 -600 {lab=vcmfb}
N -150 -600 120 -600 {lab=vcmfb}
N 120 -600 1680 -600 {lab=vcmfb}
N 1680 -600 1950 -600 {lab=vcmfb}
N 520 -560 590 -560 {lab=vbc}
N 520 -70 590 -70 {lab=vcm}
N -300 -40 -150 -40 {lab=outp}
N 1950 -40 2100 -40 {lab=outn}
N 840 30 940 30 {lab=outp}
N 940 30 1040 30 {lab=outp}
N 840 90 940 90 {lab=outn}
N 940 90 1040 90 {lab=outn}
N 120 -40 940 -40 {lab=outp}
N 940 -40 940 30 {lab=outp}
N 940 90 940 140 {lab=outn}
N 940 140 1680 140 {lab=outn}
N 1680 -40 1680 140 {lab=outn}
N 180 330 180 390 {lab=c1}
N 180 390 180 450 {lab=c1}
N 120 390 180 390 {lab=c1}
N 220 360 220 390 {lab=c1_n}
N 220 390 220 420 {lab=c1_n}
N 220 330 240 330 {lab=vdd}
N 240 300 240 330 {lab=vdd}
N 220 300 240 300 {lab=vdd}
N 220 450 240 450 {lab=vss}
N 240 450 240 480 {lab=vss}
N 220 480 240 480 {lab=vss}
N 220 260 220 300 {lab=vdd}
N 220 480 220 520 {lab=vss}
N 480 330 480 390 {lab=c2}
N 480 390 480 450 {lab=c2}
N 420 390 480 390 {lab=c2}
N 520 360 520 390 {lab=c2_n}
N 520 390 520 420 {lab=c2_n}
N 520 330 540 330 {lab=vdd}
N 540 300 540 330 {lab=vdd}
N 520 300 540 300 {lab=vdd}
N 520 450 540 450 {lab=vss}
N 540 450 540 480 {lab=vss}
N 520 480 540 480 {lab=vss}
N 520 260 520 300 {lab=vdd}
N 520 480 520 520 {lab=vss}
N 780 330 780 390 {lab=sh}
N 780 390 780 450 {lab=sh}
N 720 390 780 390 {lab=sh}
N 820 360 820 390 {lab=sh_n}
N 820 390 820 420 {lab=sh_n}
N 820 330 840 330 {lab=vdd}
N 840 300 840 330 {lab=vdd}
N 820 300 840 300 {lab=vdd}
N 820 450 840 450 {lab=vss}
N 840 450 840 480 {lab=vss}
N 820 480 840 480 {lab=vss}
N 820 260 820 300 {lab=vdd}
N 820 480 820 520 {lab=vss}
N 60 260 220 260 {lab=vdd}
N 220 260 520 260 {lab=vdd}
N 520 260 820 260 {lab=vdd}
N 60 520 220 520 {lab=vss}
N 220 520 520 520 {lab=vss}
N 520 520 820 520 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -150 -320 0 0 {name=CSP model=cap_cmim w=7.7e-6 l=7.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1950 -320 0 0 {name=CSN model=cap_cmim w=7.7e-6 l=7.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 -320 0 0 {name=CRP model=cap_cmim w=13.34e-6 l=13.34e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1680 -320 0 0 {name=CRN model=cap_cmim w=13.34e-6 l=13.34e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -160 0 0 {name=MNVP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 2 1 {name=MPVP l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 2 1 {name=MNBP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -480 0 0 {name=MPBP l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MNOP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 2 1 {name=MPOP l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 2 1 {name=MNFP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -480 0 0 {name=MPFP l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -160 0 1 {name=MNVN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 2 0 {name=MPVN l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -480 2 0 {name=MNBN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -480 0 1 {name=MPBN l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -160 0 1 {name=MNON l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -160 2 0 {name=MPON l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -480 2 0 {name=MNFN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -480 0 1 {name=MPFN l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 60 0 0 {name=MNSH l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 60 2 1 {name=MPSH l=0.2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 330 0 0 {name=MPIC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MNIC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 330 0 0 {name=MPIC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=MNIC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 330 0 0 {name=MPISH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=MNISH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 1300 440 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/capa.sym} 1600 440 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/capa.sym} 1900 440 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/capa.sym} 2200 440 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/capa.sym} 1300 600 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/capa.sym} 1600 600 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/capa.sym} 1900 600 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire load"}
C {devices/capa.sym} 2200 600 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire load"}
C {devices/iopin.sym} 60 260 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 520 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -40 0 1 {name=p3 lab=outp}
C {devices/iopin.sym} 2100 -40 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 590 -70 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} 590 -560 0 0 {name=p6 lab=vbc}
C {devices/iopin.sym} -300 -600 0 1 {name=p7 lab=vcmfb}
C {devices/ipin.sym} 120 390 0 0 {name=p8 lab=c1}
C {devices/ipin.sym} 420 390 0 0 {name=p9 lab=c2}
C {devices/ipin.sym} 720 390 0 0 {name=p10 lab=sh}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l1 sig_type=std_logic lab=refresh_p_top}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l2 sig_type=std_logic lab=refresh_p_bottom}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l3 sig_type=std_logic lab=refresh_n_top}
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l4 sig_type=std_logic lab=refresh_n_bottom}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l5 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l7 sig_type=std_logic lab=c1_n}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l9 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -480 0 0 {name=l11 sig_type=std_logic lab=c1_n}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l13 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l15 sig_type=std_logic lab=c2_n}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l17 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -480 0 0 {name=l19 sig_type=std_logic lab=c2_n}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -160 0 1 {name=l21 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1380 -130 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1380 -160 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l24 sig_type=std_logic lab=c1_n}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l26 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1380 -510 0 0 {name=l27 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1380 -480 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l29 sig_type=std_logic lab=c1_n}
C {devices/lab_pin.sym} 1180 -480 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -160 0 1 {name=l31 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1780 -160 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l33 sig_type=std_logic lab=c2_n}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -480 0 1 {name=l35 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1780 -480 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -480 0 1 {name=l37 sig_type=std_logic lab=c2_n}
C {devices/lab_pin.sym} 1580 -480 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 60 0 0 {name=l39 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 840 60 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 60 0 0 {name=l41 sig_type=std_logic lab=sh_n}
C {devices/lab_pin.sym} 1040 60 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 360 0 1 {name=l43 sig_type=std_logic lab=c1_n}
C {devices/lab_pin.sym} 520 360 0 1 {name=l44 sig_type=std_logic lab=c2_n}
C {devices/lab_pin.sym} 820 360 0 1 {name=l45 sig_type=std_logic lab=sh_n}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l46 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 410 0 1 {name=l48 sig_type=std_logic lab=refresh_p_top}
C {devices/lab_pin.sym} 1600 470 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 410 0 1 {name=l50 sig_type=std_logic lab=refresh_p_bottom}
C {devices/lab_pin.sym} 1900 470 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 410 0 1 {name=l52 sig_type=std_logic lab=refresh_n_top}
C {devices/lab_pin.sym} 2200 470 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l54 sig_type=std_logic lab=refresh_n_bottom}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l56 sig_type=std_logic lab=c1_n}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 570 0 1 {name=l58 sig_type=std_logic lab=c2_n}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 570 0 1 {name=l60 sig_type=std_logic lab=sh_n}
C {devices/lab_pin.sym} 2200 630 0 1 {name=l61 sig_type=std_logic lab=vss}
