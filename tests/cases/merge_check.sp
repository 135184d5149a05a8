Drawn OTA and bias at gain 1, for comparing two extracted netlists of the same layout

* tests/merge_devices.test writes the model and netlist includes above this deck and runs it once
* on Magic's extraction and once on the same with each device's fingers merged. It prints an
* operating point, the loop's gain at 10 MHz and the output noise at 1 MHz, which must agree.

vdd vdd 0 1.2
vss vss 0 0
vcm_source vcms 0 0.6
rvcm vcms vcm 100
xdec vcm vss cap_cmim w=81.5u l=81.5u

xbias vdd vss vbp vbn vbr vbc vcmi vbo bias
xota vdd vss sump sumn outp outn vcmfb vbp vbn vbr vbc vbo s1n s1p s1n s1p ota

* gain-1 network in the amplify phase with an input step source on one sampling capacitor
vin nin vcm dc 0 ac 1
xcsp sump nin cap_cmim w=15.75u l=15.75u
xcsn sumn vcm cap_cmim w=15.75u l=15.75u
xcfp sump outn cap_cmim w=15.75u l=15.75u
xcfn sumn outp cap_cmim w=15.75u l=15.75u
xclp outp vss cap_cmim w=25.8u l=25.8u
xcln outn vss cap_cmim w=25.8u l=25.8u

* DC paths: the summing nodes to vcmi, vcmfb to vbc
lsp sump vcmi 1g
lsn sumn vcmi 1g
lcmfb vcmfb vbc 1g

.control
set num_threads=1
set numdgt=10
op
let vout_cm = (v(outp) + v(outn)) / 2
let v_s1n = v(s1n)
let v_vbp = v(vbp)
let i_vdd = -i(vdd)
print vout_cm
print v_s1n
print v_vbp
print i_vdd
ac lin 1 10meg 10meg
let gain_10m = mag(v(outp) - v(outn))
let phase_10m = cph(v(outp) - v(outn)) * 180 / pi
print gain_10m
print phase_10m
noise v(outp,outn) vin lin 1 1meg 1meg
setplot noise1
let vn_1m = onoise_spectrum
print vn_1m
.endc
.end
