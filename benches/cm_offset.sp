PGA output common mode after a step of the input common mode

.include spice/pga.spice
.include benches/fixture.spice
.include benches/clocks.spice

.param gain=8
.param cm_step=-150
.param vdo=0.5
.param vid={vdo/gain}
.param vic={vdd/2+cm_step*1e-3}
.param g1v={gain>=4 ? vdd : 0}
.param g0v={(gain==2 || gain==8) ? vdd : 0}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm vcms 0 {vdd/2}
vgain ngain 0 {gain}
vg1 g1s 0 {g1v}
vg0 g0s 0 {g0v}

* Reset is released 100 ns into the first p1, so the first p2 loads the gain code. Inputs alternate
* sign each period and change mid-p2, away from sampling. Both inputs move by cm_step (mV) at
* 1.87 us, so the fifth p2 after release is the first that transfers the new common mode.
vrst rsts 0 pwl(0 0 100n 0 100.1n {vdd})
vinp inps 0 pwl(0 {vdd/2+vid/2} 370n {vdd/2+vid/2} 370.1n {vdd/2-vid/2} 870n {vdd/2-vid/2}
+ 870.1n {vdd/2+vid/2} 1370n {vdd/2+vid/2} 1370.1n {vdd/2-vid/2} 1870n {vdd/2-vid/2}
+ 1870.1n {vic+vid/2} 2370n {vic+vid/2} 2370.1n {vic-vid/2})
vinn inns 0 pwl(0 {vdd/2-vid/2} 370n {vdd/2-vid/2} 370.1n {vdd/2+vid/2} 870n {vdd/2+vid/2}
+ 870.1n {vdd/2-vid/2} 1370n {vdd/2-vid/2} 1370.1n {vdd/2+vid/2} 1870n {vdd/2+vid/2}
+ 1870.1n {vic-vid/2} 2370n {vic-vid/2} 2370.1n {vic+vid/2})

xfix vddb 0 p1s p1es p2s p2es g1s g0s rsts vcms inps inns outp outn
+ p1 p1e p2 p2e g1 g0 rst_n vcm inp inn fixture
xdut vdd 0 inp inn outp outn vcm p1 p1e p2 p2e g1 g0 rst_n pga

* The CMFB's sense node starts at vbc's nominal level
.ic v(xdut.vcmfb)={vdd-vbc_drop}
.param vbc_drop=0.54

.tran 0.2n 3u 0 1n

.control
save v(outp) v(outn) v(inp) v(inn) v(vcm) v(ngain) v(xdut.vcmfb) v(xdut.sump) v(xdut.sumn)
+ v(xdut.s1n) v(xdut.s1p) v(xdut.xota.trim) v(xdut.xota.tail)
run
let ocm = (v(outp) + v(outn)) / 2
let cm_error = abs(ocm - v(vcm)) * 1000
let vod = v(outp) - v(outn)
let vid_in = v(inp) - v(inn)
let g = v(ngain)[0]

* output CM just before p2e falls, in the last p2 before the step and the two after it
meas tran ocm_before find ocm at=1.984u
meas tran ocm_first find ocm at=2.484u
meas tran ocm_second find ocm at=2.984u
meas tran err_before find cm_error at=1.984u
meas tran err_first find cm_error at=2.484u
meas tran err_second find cm_error at=2.984u
let shift_mv = (ocm_first - ocm_before) * 1000

* worst of the two p2 after the step
let worst = vector(2)
let worst[0] = err_first
let worst[1] = err_second
let cm_err_mv = vecmax(worst)

* summing-node CM, stage 1's output CM and vcmfb in the first p2, against the p2 before
let sum_cm = (v(xdut.sump) + v(xdut.sumn)) / 2
let stage1_cm = (v(xdut.s1n) + v(xdut.s1p)) / 2
meas tran sum_before find sum_cm at=1.984u
meas tran sum_first find sum_cm at=2.484u
meas tran stage1_before find stage1_cm at=1.984u
meas tran stage1_first find stage1_cm at=2.484u
meas tran vcmfb_before find v(xdut.vcmfb) at=1.984u
meas tran vcmfb_first find v(xdut.vcmfb) at=2.484u
meas tran tail_before find v(xdut.xota.tail) at=1.984u
meas tran tail_first find v(xdut.xota.tail) at=2.484u
meas tran trim_before find v(xdut.xota.trim) at=1.984u
meas tran trim_second find v(xdut.xota.trim) at=2.984u
let sum_shift_mv = (sum_first - sum_before) * 1000
let stage1_shift_mv = (stage1_first - stage1_before) * 1000
let vcmfb_shift_mv = (vcmfb_first - vcmfb_before) * 1000
let tail_shift_mv = (tail_first - tail_before) * 1000
let trim_shift_mv = (trim_second - trim_before) * 1000

* gain from the positive and the negative sample taken at the new common mode
meas tran vo_pos find vod at=2.484u
meas tran vo_neg find vod at=2.984u
meas tran vi_pos find vid_in at=2.2u
meas tran vi_neg find vid_in at=2.7u
let slope = (vo_pos - vo_neg) / (vi_pos - vi_neg)
let gain_err_pct = abs(slope / g - 1) * 100

echo "cm_before_mv = $&err_before"
echo "cm_first_mv = $&err_first"
echo "cm_second_mv = $&err_second"
echo "cm_shift_mv = $&shift_mv"
echo "sum_shift_mv = $&sum_shift_mv"
echo "stage1_shift_mv = $&stage1_shift_mv"
echo "vcmfb_shift_mv = $&vcmfb_shift_mv"
echo "tail_shift_mv = $&tail_shift_mv"
echo "trim_shift_mv = $&trim_shift_mv"
echo "slope = $&slope"
echo "gain_err_pct = $&gain_err_pct"
echo "cm_err_mv = $&cm_err_mv"
.endc
.end
