OTA differential loop at gain 1

* Measured from nodes only, so the same deck runs on the drawn and extracted OTA.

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
meas ac phase find tph at=ugf
let t0_db = tdb[0]
let ph_low = tph[0]
let pm = 180 + phase
while pm gt 180
  let pm = pm - 360
end
setplot const
let ugf_mhz = ac2.ugf / 1e6
let pm_dm_deg = ac2.pm
let t0_db = ac2.t0_db

* a loop whose phase at 1 kHz is not near 0 deg is positive feedback and has no margin
if abs(ac2.ph_low) > 45
  echo "ota_loop: return ratio phase at 1 kHz is $&ac2.ph_low deg, not a negative loop"
  let pm_dm_deg = -180
end

echo "t0_db = $&t0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_dm_deg = $&pm_dm_deg"
.endc
.end
