* Bias netlist written by hand as the design reference that xschem/bias.sch must netlist to
.subckt bias vdd vss vbp vbn vbr vbc vcmi vbo
*.PININFO vdd:B vss:B vbp:O vbn:O vbr:O vbc:O vcmi:O vbo:O
XM10 n13 pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
XM9 pg pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
XM13 n13 n13 vss vss sg13_lv_nmos w=5u l=1u ng=1 m=1
XM15a pg n13 nrb vss sg13_lv_nmos w=5u l=1u ng=1 m=1
XM15b pg n13 nrb vss sg13_lv_nmos w=5u l=1u ng=1 m=1
XM15c pg n13 nrb vss sg13_lv_nmos w=5u l=1u ng=1 m=1
XM15d pg n13 nrb vss sg13_lv_nmos w=5u l=1u ng=1 m=1
XRB nrb vss vss rppd w=1e-6 l=23u m=1 b=0
XM20 kick vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 m=1
XM21 kick n13 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XM22 pg kick vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XM30 vbp n13 vss vss sg13_lv_nmos w=5u l=1u ng=1 m=1
XM31 vbp vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=1
XM33a vbc vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=1
XM33b vbc vbc vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
XM32 vbc vbo vss vss sg13_lv_nmos w=29.64u l=1u ng=3 m=1
XM34 vbn pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
XM35 vbn vbn vss vss sg13_lv_nmos w=20u l=2u ng=1 m=1
XM36a vcmi n13 vss vss sg13_lv_nmos w=5u l=1u ng=1 m=1
XM36b vcmi n13 vss vss sg13_lv_nmos w=5u l=1u ng=1 m=1
XM37 vcmi vcmi vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
XC1 vcmi vss cap_cmim w=40e-6 l=40e-6 m=1
XM11 vbr vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=1
XM18 vbr vbr vbo vss sg13_lv_nmos w=4u l=2u ng=5 m=1
XM12 vbo vbo vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1
.ends
