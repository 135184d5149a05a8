OTA loop gain in the amplify phase

.param cu=15.8u
.param cs={cu*sqrt(gain)}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}

xbias vdd vss vbp vbn vbr vbc vcmi vbo bias
xota vdd vss gp gn outp outn vcmfb vbp vbn vbr vbc vbo s1n_d s1p_d s1n s1p ota

* loop break at the OTA inputs
vip gp sump dc 0 ac 1
vin gn sumn dc 0 ac 1 180
iip 0 sump dc 0 ac 0
iin 0 sumn dc 0 ac 0 180

* feedback network in the amplify phase
xcsp sump vcm cap_cmim w={cs} l={cs}
xcsn sumn vcm cap_cmim w={cs} l={cs}
xcfp sump outn cap_cmim w={cu} l={cu}
xcfn sumn outp cap_cmim w={cu} l={cu}
cpp sump vss 200f
cpn sumn vss 200f

* next stage and CMFB loads
xclp outp vss cap_cmim w=25.8u l=25.8u
xcln outn vss cap_cmim w=25.8u l=25.8u
cfbp outp vss 150f
cfbn outn vss 150f

* DC paths far below crossover
rdcp sump vcmi 1g
rdcn sumn vcmi 1g
rfp sump outn 100g
rfn sumn outp 100g

* Output CM held for the operating point only; the 1 F cap grounds vcmfb in AC.
bcm cmdrv 0 v = v(vbc) + 20*((v(outp)+v(outn))/2 - v(vcm))
rcm cmdrv vcmfb 1meg
ccm vcmfb 0 1

* Stage 1's outputs joined through Tian probes from the drains to the gates, opened later in AC only
vlprobe_n s1n s1n_d dc 0 ac 0
vlprobe_p s1p s1p_d dc 0 ac 0
ilprobe_n 0 s1n_d dc 0 ac 0
ilprobe_p 0 s1p_d dc 0 ac 0

.nodeset v(outp)=0.6 v(outn)=0.6 v(sump)=0.3 v(sumn)=0.3

.control
set num_threads=1

* operating point
op
let vdd_v = v(vdd)
let vsd11 = v(vdd) - v(vbr)
* needs the schematic: device probes
let veff16 = v(vbr) - v(s1n) - @n.xota.xm16p.nsg13_lv_nmos[vth]
echo veff16 = $&veff16
echo vsd11 = $&vsd11
print v(outp) v(outn) v(s1n) v(s1p) v(xota.tail) v(xota.dn) v(xota.cmz) v(vcmfb) v(vbc) v(sump)

* voltage injection
ac dec 40 1 10g
let tv = -(v(sump) - v(sumn)) / (v(gp) - v(gn))
let aol = (v(outp) - v(outn)) / (v(gp) - v(gn))
let freq1 = frequency
setplot const

* current injection
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 40 1 10g
let ivd = i(vin) - i(vip)
let ti = 2 / ivd - 1
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf when tdb = 0 fall = 1
meas ac phu find tph when tdb = 0 fall = 1
let pm = 180 + phu
while pm > 180
  let pm = pm - 360
end
let ugf_mhz = ugf / 1e6
echo ugf_mhz = $&ugf_mhz
echo pm_dm_deg = $&pm
let adb = db(ac1.aol)
meas ac a0 find adb at = 10
meas ac a1m find adb at = 1e6
let gbw_mhz = 10^(a1m / 20)
echo a0_db = $&a0
echo gbw_mhz = $&gbw_mhz

* local CM loop of stage 1
alter @iip[acmag] = 0
alter @iin[acmag] = 0
* The gates load the break with M7's and M16's capacitance, so a voltage injection alone reads the
* loop far too high; combine it with a current injection as the loop bench does.
alter @vlprobe_n[acmag] = 0.5
alter @vlprobe_p[acmag] = 0.5
ac dec 40 1 10g
let tv = -(v(s1n_d) + v(s1p_d)) / (v(s1n) + v(s1p))
set tv_plot = "$curplot"
alter @vlprobe_n[acmag] = 0
alter @vlprobe_p[acmag] = 0
alter @ilprobe_n[acmag] = 0.5
alter @ilprobe_p[acmag] = 0.5
ac dec 40 1 10g
let icm = i(vlprobe_n) + i(vlprobe_p)
let ti = -(1 + icm) / icm
let tl = ({$tv_plot}.tv * ti - 1) / ({$tv_plot}.tv + ti + 2)
let tldb = db(tl)
let tlph = 180 / pi * cph(tl)

* Start from values that fail, because a failed measure keeps them
let ugfl = 0
let phl = -360
meas ac ugfl when tldb = 0 fall = 1
meas ac phl find tlph when tldb = 0 fall = 1
let pml = 180 + phl
while pml > 180
  let pml = pml - 360
end
let ugfl_mhz = ugfl / 1e6
echo ugf_lcm_mhz = $&ugfl_mhz
echo pm_lcm_deg = $&pml
.endc
.end
