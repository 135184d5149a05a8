* OTA netlist written by hand as the design reference that xschem/ota.sch must netlist to
.subckt ota vdd vss inp inn outp outn vcmfb vbp vbn vbr vbc vbo o1n_drive o1p_drive o1n o1p
*.PININFO vdd:B vss:B inp:I inn:I outp:O outn:O vcmfb:I vbp:I vbn:I vbr:I vbc:I vbo:I o1n_drive:O o1p_drive:O o1n:I o1p:I
XM5 tail vbp vdd vdd sg13_lv_pmos w=256u l=0.5u ng=32 m=1
XM1 dn inp tail tail sg13_lv_pmos w=192u l=0.3u ng=24 m=1
XM2 dp inn tail tail sg13_lv_pmos w=192u l=0.3u ng=24 m=1
XM1c o1n_drive vss dn vdd sg13_lv_pmos w=32u l=0.5u ng=4 m=1
XM2c o1p_drive vss dp vdd sg13_lv_pmos w=32u l=0.5u ng=4 m=1
XMb1 dn cmz vss vss sg13_lv_nmos w=9u l=2u ng=3 m=1
XMb2 dp cmz vss vss sg13_lv_nmos w=9u l=2u ng=3 m=1
XM3 o1n_drive vbn vss vss sg13_lv_nmos w=40u l=2u ng=4 m=1
XM4 o1p_drive vbn vss vss sg13_lv_nmos w=40u l=2u ng=4 m=1
XMs1 cmsense o1n vss vss sg13_lv_nmos w=8u l=1u ng=1 m=1
XMs2 cmsense o1p vss vss sg13_lv_nmos w=8u l=1u ng=1 m=1
XMy cmsense cmsense vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=1
XMym cmz cmsense vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=1
XMz cmz cmz vss vss sg13_lv_nmos w=3u l=2u ng=1 m=1
XMs3 trim o1n vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XMs4 trim o1p vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XMr1 cmref vbo vss vss sg13_lv_nmos w=2.05u l=4u ng=1 m=1
XMr2 cmref vbo vss vss sg13_lv_nmos w=2.05u l=4u ng=1 m=1
XMy2 cmref cmref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMym2 trim cmref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMcl tsrc vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=1
XMtr cmz trim tsrc vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
XCt trim vdd cap_cmim w=25.8e-6 l=25.8e-6 m=1
XM6ap outp vbp vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16 m=1
XM6bp outp vcmfb vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 m=1
XM7p outp o1n vss vss sg13_lv_nmos w=240u l=1u ng=24 m=1
XM16p ccp vbr o1n vss sg13_lv_nmos w=32u l=2u ng=40 m=1
XCcp outp ccp cap_cmim w=33.7e-6 l=33.7e-6 m=1
XM6an outn vbp vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16 m=1
XM6bn outn vcmfb vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 m=1
XM7n outn o1p vss vss sg13_lv_nmos w=240u l=1u ng=24 m=1
XM16n ccn vbr o1p vss sg13_lv_nmos w=32u l=2u ng=40 m=1
XCcn outn ccn cap_cmim w=33.7e-6 l=33.7e-6 m=1
.ends
