PGA samples after an overload, against a steady run

.include spice/pga.spice
.include benches/fixture.spice
.include benches/clocks.spice

.param gain=8
.param over=1
.param vdo=0.5
.param vid={vdo/gain}
.param g1v={gain>=4 ? vdd : 0}
.param g0v={(gain==2 || gain==8) ? vdd : 0}

* input levels of the third and fourth periods after release: the rails when over is 1
.param inp3={over ? vdd : vdd/2-vid/2}
.param inn3={over ? 0 : vdd/2+vid/2}
.param inp4={over ? 0 : vdd/2+vid/2}
.param inn4={over ? vdd : vdd/2-vid/2}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm vcms 0 {vdd/2}
vg1 g1s 0 {g1v}
vg0 g0s 0 {g0v}

* Reset is released 100 ns into the first p1, so the first p2 loads the gain code. Inputs alternate
* sign each period and change mid-p2, away from sampling. The third period after release samples
* inp at vdd and inn at 0 V, the fourth the other way round, and the samples of the sixth to eighth
* periods are compared with a run that has the alternating inputs throughout.
vrst rsts 0 pwl(0 0 100n 0 100.1n {vdd})
vinp inps 0 pwl(0 {vdd/2+vid/2} 370n {vdd/2+vid/2} 370.1n {vdd/2-vid/2} 870n {vdd/2-vid/2}
+ 870.1n {vdd/2+vid/2} 1370n {vdd/2+vid/2} 1370.1n {inp3} 1870n {inp3}
+ 1870.1n {inp4} 2370n {inp4} 2370.1n {vdd/2-vid/2} 2870n {vdd/2-vid/2}
+ 2870.1n {vdd/2+vid/2} 3370n {vdd/2+vid/2} 3370.1n {vdd/2-vid/2} 3870n {vdd/2-vid/2}
+ 3870.1n {vdd/2+vid/2})
vinn inns 0 pwl(0 {vdd/2-vid/2} 370n {vdd/2-vid/2} 370.1n {vdd/2+vid/2} 870n {vdd/2+vid/2}
+ 870.1n {vdd/2-vid/2} 1370n {vdd/2-vid/2} 1370.1n {inn3} 1870n {inn3}
+ 1870.1n {inn4} 2370n {inn4} 2370.1n {vdd/2+vid/2} 2870n {vdd/2+vid/2}
+ 2870.1n {vdd/2-vid/2} 3370n {vdd/2-vid/2} 3370.1n {vdd/2+vid/2} 3870n {vdd/2+vid/2}
+ 3870.1n {vdd/2-vid/2})

xfix vddb 0 p1s p1es p2s p2es g1s g0s rsts vcms inps inns outp outn
+ p1 p1e p2 p2e g1 g0 rst_n vcm inp inn fixture
xdut vdd 0 inp inn outp outn vcm p1 p1e p2 p2e g1 g0 rst_n pga

* The CMFB's sense node starts at vbc's nominal level
.ic v(xdut.vcmfb)={vdd-vbc_drop}
.param vbc_drop=0.54

.tran 0.2n 4.5u 0 1n

.control
save v(outp) v(outn) v(inps) v(vcm) v(xdut.vcmfb) v(xdut.s1n) v(xdut.s1p) v(xdut.xota.trim)

* run with the overload
run
meas tran inp_third find v(inps) at=1.6u
echo "overload run done, inp at $&inp_third V in the third period"
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn)) / 2
meas tran over5 find vod at=2.984u
meas tran over6 find vod at=3.484u
meas tran over7 find vod at=3.984u
meas tran over8 find vod at=4.484u
meas tran over_cm6 find ocm at=3.484u
meas tran over_trim6 find v(xdut.xota.trim) at=3.484u
set over5_value = "$&over5"
set over6_value = "$&over6"
set over7_value = "$&over7"
set over8_value = "$&over8"
set over_cm6_value = "$&over_cm6"
set over_trim6_value = "$&over_trim6"

* steady run, its samples at the same times
alterparam over=0
reset
run
meas tran inp_steady find v(inps) at=1.6u
echo "steady run done, inp at $&inp_steady V in the third period"
let vod = v(outp) - v(outn)
let ocm = (v(outp) + v(outn)) / 2
meas tran steady5 find vod at=2.984u
meas tran steady6 find vod at=3.484u
meas tran steady7 find vod at=3.984u
meas tran steady8 find vod at=4.484u
meas tran steady_cm6 find ocm at=3.484u
meas tran steady_trim6 find v(xdut.xota.trim) at=3.484u

* distance of each sample from the steady run's, worst from the sixth period on
let apart = vector(4)
let apart[0] = abs($over5_value - steady5) * 1000
let apart[1] = abs($over6_value - steady6) * 1000
let apart[2] = abs($over7_value - steady7) * 1000
let apart[3] = abs($over8_value - steady8) * 1000
let later = vector(3)
let later[0] = apart[1]
let later[1] = apart[2]
let later[2] = apart[3]
let first_err_mv = apart[0]
let overload_err_mv = vecmax(later)
let cm_apart_mv = ($over_cm6_value - steady_cm6) * 1000
let trim_apart_mv = ($over_trim6_value - steady_trim6) * 1000
print apart
echo "first_err_mv = $&first_err_mv"
echo "cm_apart_mv = $&cm_apart_mv"
echo "trim_apart_mv = $&trim_apart_mv"
echo "overload_err_mv = $&overload_err_mv"
.endc
.end
