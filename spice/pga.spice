* hodo-gain top level

.subckt pga vdd vss inp inn outp outn vcm p1 p1e p2 p2e g1 g0 rst_n

* bias and common-mode reference
xbias vdd vss vbp vbn vbr vbc vcmi vbo bias

* amplifier; each side's charge enters the input that turns its own output the other way, so the
* transfer, which inverts, and the amplifier together give a non-inverting PGA. Stage 1's outputs
* leave the OTA as drains and as the gates they feed (s1n, s1p), joined here.
xota vdd vss sumn sump outp outn vcmfb vbp vbn vbr vbc vbo s1n s1p s1n s1p ota

* input arrays with their feedback capacitors, joined at ja to jd in p2
xsamp_p vdd vss inp vcm vcmi sump outp ja jb jc jd rs sa sb sc sd va vb vc vd eb ec ed fv fo sampler
xsamp_n vdd vss inn vcm vcmi sumn outn ja jb jc jd rs sa sb sc sd va vb vc vd eb ec ed fv fo sampler

* output common mode
xcmfb vdd vss outp outn vcm vbc vcmfb c1 c2 sh cmfb

* phase gating and gain register
xctrl vdd vss p1 p1e p2 p2e g1 g0 rst_n rs sa sb sc sd va vb vc vd eb ec ed fv fo c1 c2 sh pga_ctrl

* estimated wire loads between blocks
cw_sump sump vss 20f
cw_sumn sumn vss 20f
cw_outp outp vss 15f
cw_outn outn vss 15f
cw_vcmfb vcmfb vss 5f
cw_vcmi vcmi vss 10f
cw_vbc vbc vss 5f
cw_vbo vbo vss 5f

* estimated wire loads of the join nets, which run from one array to the other
cw_ja ja vss 10f
cw_jb jb vss 10f
cw_jc jc vss 10f
cw_jd jd vss 10f

* estimated wire loads of the switch controls, which run past both arrays
cw_rs rs vss 10f
cw_sa sa vss 10f
cw_sb sb vss 10f
cw_sc sc vss 10f
cw_sd sd vss 10f
cw_va va vss 10f
cw_vb vb vss 10f
cw_vc vc vss 10f
cw_vd vd vss 10f
cw_eb eb vss 10f
cw_ec ec vss 10f
cw_ed ed vss 10f
cw_fv fv vss 10f
cw_fo fo vss 10f
cw_c1 c1 vss 10f
cw_c2 c2 vss 10f
cw_sh sh vss 10f

.ends pga

.include ../build/logic/pga_ctrl.spice
