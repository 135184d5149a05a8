Output CM against vcmfb

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}

xbias vdd vss vbp vbn vbr vbc vcmi vbo bias
xota vdd vss sump sumn outp outn vcmfb vbp vbn vbr vbc vbo s1n s1p s1n s1p ota

* resistive differential feedback for DC, inputs kept near vcmi
rfp sump outn 100meg
rfn sumn outp 100meg
rsp sump vcmi 1meg
rsn sumn vcmi 1meg

* loads
xclp outp vss cap_cmim w=25.8u l=25.8u
xcln outn vss cap_cmim w=25.8u l=25.8u

* vcmfb offset from vbc
vdelta delta 0 0
bvcmfb vcmfb 0 v = v(vbc) + v(delta)

.control
set num_threads=1
dc vdelta -0.15 0.15 1m
let ocm = (v(outp) + v(outn)) / 2
let slope = deriv(ocm)
let half = v(vcm)[0]
meas dc dcross when ocm = $&half cross = 1
meas dc slope_at_vcm find slope when ocm = $&half cross = 1
let offset_mv = dcross * 1e3
echo vcmfb_offset_mv = $&offset_mv
echo docm_dvcmfb = $&slope_at_vcm
let cm_sense = -slope_at_vcm
echo cm_sense = $&cm_sense
.endc
.end
