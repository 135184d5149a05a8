Nulling zero of the fixed-resistor OTA at gain 1, schematic only

* Run with --schematic and -D ota_schematic=spice/ota_fixed_nulling.spice. The resistance is read
* from the kit's r3_cmc device inside XR16p, which the product's OTA lacks.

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

* gain-1 network, loads and DC paths, as in ota_op
xcsp sump vcm cap_cmim w=15.75u l=15.75u
xcsn sumn vcm cap_cmim w=15.75u l=15.75u
xcfp sump outn cap_cmim w=15.75u l=15.75u
xcfn sumn outp cap_cmim w=15.75u l=15.75u
cwp sump vss 20f
cwn sumn vss 20f
xclp outp vss cap_cmim w=25.8u l=25.8u
xcln outn vss cap_cmim w=25.8u l=25.8u
xcsep outp vcmfb cap_cmim w=7.7u l=7.7u
xcsen outn vcmfb cap_cmim w=7.7u l=7.7u
xcrep outp vcmfb cap_cmim w=13.34u l=13.34u
xcren outn vcmfb cap_cmim w=13.34u l=13.34u
lsp sump vcmi 1g
lsn sumn vcmi 1g
bcmfb ncmfb 0 v = v(vbc) + (v(outp) + v(outn)) / 2 - v(vcm)
lcmfb vcmfb ncmfb 1g

.control
set num_threads=1
op

* zero of R16 and Cc
let gm7 = @n.xota.xm7p.nsg13_lv_nmos[gm]
let r16 = @n.xota.xr16p.nr1[r_dc]
let cc = @c.xota.xccp.c1[capacitance]
let gm7_r16 = gm7 * r16
let fz = 1 / (2 * pi * cc * (r16 - 1 / gm7))
setplot const
let r16_ohm = op1.r16
let gm7_r16 = op1.gm7_r16
let fz = op1.fz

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
  echo "fixed_zero: return ratio phase at 1 kHz is $&ac2.ph_low deg, not a negative loop"
  let zero_over_ugf = -1
end

echo "r16_ohm = $&r16_ohm"
echo "ugf_mhz = $&ugf_mhz"
echo "gm7_r16 = $&gm7_r16"
echo "zero_over_ugf = $&zero_over_ugf"
.endc
.end
