OTA operating point and nulling zero at gain 1, schematic only

* Device probes (@n.xota...) name the schematic's devices, which an extracted netlist renumbers, so
* run this bench with --schematic.

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm_source vcms 0 {vdd/2}
rvcm vcms vcm 100
xdec vcm vss cap_cmim w=81.5u l=81.5u

xbias vdd vss vbp vbn vbr vbc vcmi vbo bias

xota vdd vss gp gn outp outn vcmfb vbp vbn vbr vbc vbo s1n s1p s1n s1p ota

* Tian probes between the network (sump, sumn) and the OTA's inputs (gp, gn)
vip gp sump dc 0 ac 0
vin gn sumn dc 0 ac 0
iip 0 sump dc 0 ac 0
iin 0 sumn dc 0 ac 0

* gain-1 network in the amplify phase: group A's unit on vcm, Cf to the opposite output
xcsp sump vcm cap_cmim w=15.75u l=15.75u
xcsn sumn vcm cap_cmim w=15.75u l=15.75u
xcfp sump outn cap_cmim w=15.75u l=15.75u
xcfn sumn outp cap_cmim w=15.75u l=15.75u
cwp sump vss 20f
cwn sumn vss 20f

* next-stage sample capacitors and the CMFB's sense and refresh capacitors in p2
xclp outp vss cap_cmim w=25.8u l=25.8u
xcln outn vss cap_cmim w=25.8u l=25.8u
xcsep outp vcmfb cap_cmim w=7.7u l=7.7u
xcsen outn vcmfb cap_cmim w=7.7u l=7.7u
xcrep outp vcmfb cap_cmim w=13.34u l=13.34u
xcren outn vcmfb cap_cmim w=13.34u l=13.34u

* DC-only paths: the summing nodes to vcmi, vcmfb to where the switched-capacitor CMFB settles
* (vbc plus the output CM's distance from vcm). A 1 GH inductor holds exactly at DC against any
* leakage and is open at every frequency of the loop.
lsp sump vcmi 1g
lsn sumn vcmi 1g
bcmfb ncmfb 0 v = v(vbc) + (v(outp) + v(outn)) / 2 - v(vcm)
lcmfb vcmfb ncmfb 1g

.control
set num_threads=1
op

* saturation margin of stage 1 with its CM loops, M6 and M7
let margins = vector(27)
let margins[0] = abs(@n.xota.xm5.nsg13_lv_pmos[vds]) - abs(@n.xota.xm5.nsg13_lv_pmos[vdss])
let margins[1] = abs(@n.xota.xm1.nsg13_lv_pmos[vds]) - abs(@n.xota.xm1.nsg13_lv_pmos[vdss])
let margins[2] = abs(@n.xota.xm2.nsg13_lv_pmos[vds]) - abs(@n.xota.xm2.nsg13_lv_pmos[vdss])
let margins[3] = abs(@n.xota.xm1c.nsg13_lv_pmos[vds]) - abs(@n.xota.xm1c.nsg13_lv_pmos[vdss])
let margins[4] = abs(@n.xota.xm2c.nsg13_lv_pmos[vds]) - abs(@n.xota.xm2c.nsg13_lv_pmos[vdss])
let margins[5] = abs(@n.xota.xmy.nsg13_lv_pmos[vds]) - abs(@n.xota.xmy.nsg13_lv_pmos[vdss])
let margins[6] = abs(@n.xota.xmym.nsg13_lv_pmos[vds]) - abs(@n.xota.xmym.nsg13_lv_pmos[vdss])
let margins[7] = abs(@n.xota.xm6ap.nsg13_lv_pmos[vds]) - abs(@n.xota.xm6ap.nsg13_lv_pmos[vdss])
let margins[8] = abs(@n.xota.xm6bp.nsg13_lv_pmos[vds]) - abs(@n.xota.xm6bp.nsg13_lv_pmos[vdss])
let margins[9] = abs(@n.xota.xm6an.nsg13_lv_pmos[vds]) - abs(@n.xota.xm6an.nsg13_lv_pmos[vdss])
let margins[10] = abs(@n.xota.xm6bn.nsg13_lv_pmos[vds]) - abs(@n.xota.xm6bn.nsg13_lv_pmos[vdss])
let margins[11] = @n.xota.xmb1.nsg13_lv_nmos[vds] - @n.xota.xmb1.nsg13_lv_nmos[vdss]
let margins[12] = @n.xota.xmb2.nsg13_lv_nmos[vds] - @n.xota.xmb2.nsg13_lv_nmos[vdss]
let margins[13] = @n.xota.xm3.nsg13_lv_nmos[vds] - @n.xota.xm3.nsg13_lv_nmos[vdss]
let margins[14] = @n.xota.xm4.nsg13_lv_nmos[vds] - @n.xota.xm4.nsg13_lv_nmos[vdss]
let margins[15] = @n.xota.xms1.nsg13_lv_nmos[vds] - @n.xota.xms1.nsg13_lv_nmos[vdss]
let margins[16] = @n.xota.xms2.nsg13_lv_nmos[vds] - @n.xota.xms2.nsg13_lv_nmos[vdss]
let margins[17] = @n.xota.xmz.nsg13_lv_nmos[vds] - @n.xota.xmz.nsg13_lv_nmos[vdss]
let margins[18] = @n.xota.xm7p.nsg13_lv_nmos[vds] - @n.xota.xm7p.nsg13_lv_nmos[vdss]
let margins[19] = @n.xota.xm7n.nsg13_lv_nmos[vds] - @n.xota.xm7n.nsg13_lv_nmos[vdss]
let margins[20] = @n.xota.xms3.nsg13_lv_nmos[vds] - @n.xota.xms3.nsg13_lv_nmos[vdss]
let margins[21] = @n.xota.xms4.nsg13_lv_nmos[vds] - @n.xota.xms4.nsg13_lv_nmos[vdss]
let margins[22] = @n.xota.xmr1.nsg13_lv_nmos[vds] - @n.xota.xmr1.nsg13_lv_nmos[vdss]
let margins[23] = @n.xota.xmr2.nsg13_lv_nmos[vds] - @n.xota.xmr2.nsg13_lv_nmos[vdss]
let margins[24] = abs(@n.xota.xmy2.nsg13_lv_pmos[vds]) - abs(@n.xota.xmy2.nsg13_lv_pmos[vdss])
let margins[25] = abs(@n.xota.xmym2.nsg13_lv_pmos[vds]) - abs(@n.xota.xmym2.nsg13_lv_pmos[vdss])
let margins[26] = abs(@n.xota.xmtr.nsg13_lv_pmos[vds]) - abs(@n.xota.xmtr.nsg13_lv_pmos[vdss])
let sat_margin_mv = vecmin(margins) * 1000
* the tail's own room, which the ratio ID7/ID13 needs
let m5_margin_mv = margins[0] * 1000

* nulling stack: M16's overdrive on both sides, read from its own gate, and M11's room
let veff16p = @n.xota.xm16p.nsg13_lv_nmos[vgs] - @n.xota.xm16p.nsg13_lv_nmos[vth]
let veff16n = @n.xota.xm16n.nsg13_lv_nmos[vgs] - @n.xota.xm16n.nsg13_lv_nmos[vth]
let veffs = vector(2)
let veffs[0] = veff16p
let veffs[1] = veff16n
let veff16_mv = 1000 * vecmin(veffs)
let vsd11_mv = (v(vdd) - v(vbr)) * 1000
let m11_margin_mv = (abs(@n.xbias.xm11.nsg13_lv_pmos[vds]) - abs(@n.xbias.xm11.nsg13_lv_pmos[vdss])) * 1000

* zero of the nulling device and Cc
let gm7 = @n.xota.xm7p.nsg13_lv_nmos[gm]
let r16 = 1 / @n.xota.xm16p.nsg13_lv_nmos[gds]
let cc = @c.xota.xccp.c1[capacitance]
let gm7_r16 = gm7 * r16
let fz = 1 / (2 * pi * cc * (r16 - 1 / gm7))
let o1_mv = v(s1n) * 1000
let o1_vbo_mv = (v(s1n) - v(vbo)) * 1000
let id7_id13 = @n.xota.xm7p.nsg13_lv_nmos[ids] / @n.xbias.xm13.nsg13_lv_nmos[ids]
let vocm_mv = (v(outp) + v(outn)) / 2 * 1000
let vcm_mv = v(vcm) * 1000
setplot const
let sat_margin_mv = op1.sat_margin_mv
let m5_margin_mv = op1.m5_margin_mv
let veff16_mv = op1.veff16_mv
let vsd11_mv = op1.vsd11_mv
let m11_margin_mv = op1.m11_margin_mv
let gm7_r16 = op1.gm7_r16
let fz = op1.fz
let cc_ff = op1.cc * 1e15
let o1_mv = op1.o1_mv
let o1_vbo_mv = op1.o1_vbo_mv
let id7_id13 = op1.id7_id13
let vocm_mv = op1.vocm_mv
let vcm_mv = op1.vcm_mv

* differential return ratio by voltage, then current injection
alter @vip[acmag] = 0.5
alter @vin[acmag] = 0.5
alter @vin[acphase] = 180
ac dec 40 1k 10g
let tv = -(v(sump) - v(sumn)) / (v(gp) - v(gn))
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 0.5
alter @iin[acmag] = 0.5
alter @iin[acphase] = 180
ac dec 40 1k 10g
let id = i(vip) - i(vin)
let ti = -(1 + id) / id
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = cph(t) * 180 / pi
meas ac ugf when tdb=0 fall=1
let ph_low = tph[0]
setplot const
let ugf_mhz = ac2.ugf / 1e6
let zero_over_ugf = fz / ac2.ugf

* a loop whose phase at 1 kHz is not near 0 deg is positive feedback, so no ratio is read from it
if abs(ac2.ph_low) > 45
  echo "ota_op: return ratio phase at 1 kHz is $&ac2.ph_low deg, not a negative loop"
  let zero_over_ugf = -1
end

echo "o1_mv = $&o1_mv"
echo "o1_vbo_mv = $&o1_vbo_mv"
echo "id7_id13 = $&id7_id13"
echo "vocm_mv = $&vocm_mv"
echo "vcm_mv = $&vcm_mv"
echo "cc_ff = $&cc_ff"
echo "ugf_mhz = $&ugf_mhz"
echo "sat_margin_mv = $&sat_margin_mv"
echo "m5_margin_mv = $&m5_margin_mv"
echo "veff16_mv = $&veff16_mv"
echo "vsd11_mv = $&vsd11_mv"
echo "m11_margin_mv = $&m11_margin_mv"
echo "gm7_r16 = $&gm7_r16"
echo "zero_over_ugf = $&zero_over_ugf"
.endc
.end
