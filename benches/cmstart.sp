PGA output common mode after reset, vcmfb starting at a rail

.include spice/pga.spice
.include benches/fixture.spice
.include benches/clocks.spice

.param gain=8
.param start=0
.param vdo=0.5
.param vid={vdo/gain}
.param g1v={gain>=4 ? vdd : 0}
.param g0v={(gain==2 || gain==8) ? vdd : 0}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm vcms 0 {vdd/2}
vg1 g1s 0 {g1v}
vg0 g0s 0 {g0v}

* Reset is released 100 ns into the first p1, so the first p2 after release is the one that loads
* the gain code. Inputs alternate sign each period and change mid-p2, away from sampling.
vrst rsts 0 pwl(0 0 100n 0 100.1n {vdd})
vinp inps 0 pwl(0 {vdd/2+vid/2} 370n {vdd/2+vid/2} 370.1n {vdd/2-vid/2} 870n {vdd/2-vid/2}
+ 870.1n {vdd/2+vid/2} 1370n {vdd/2+vid/2} 1370.1n {vdd/2-vid/2} 1870n {vdd/2-vid/2}
+ 1870.1n {vdd/2+vid/2} 2370n {vdd/2+vid/2} 2370.1n {vdd/2-vid/2})
vinn inns 0 pwl(0 {vdd/2-vid/2} 370n {vdd/2-vid/2} 370.1n {vdd/2+vid/2} 870n {vdd/2+vid/2}
+ 870.1n {vdd/2-vid/2} 1370n {vdd/2-vid/2} 1370.1n {vdd/2+vid/2} 1870n {vdd/2+vid/2}
+ 1870.1n {vdd/2-vid/2} 2370n {vdd/2-vid/2} 2370.1n {vdd/2+vid/2})

xfix vddb 0 p1s p1es p2s p2es g1s g0s rsts vcms inps inns outp outn
+ p1 p1e p2 p2e g1 g0 rst_n vcm inp inn fixture
xdut vdd 0 inp inn outp outn vcm p1 p1e p2 p2e g1 g0 rst_n pga

* vcmfb at a rail when the run starts: 0 V for start=0, vdd for start=1
.ic v(xdut.vcmfb)={start*vdd}

.tran 0.2n 3u 0 1n

.control
save v(outp) v(outn) v(vcm) v(xdut.vcmfb) v(xdut.vbc)
run
let ocm = (v(outp) + v(outn)) / 2
let cm_error = abs(ocm - v(vcm)) * 1000

* output CM against vcm just before p2e falls, second to sixth p2 after release
meas tran err2 find cm_error at=0.984u
meas tran err3 find cm_error at=1.484u
meas tran err4 find cm_error at=1.984u
meas tran err5 find cm_error at=2.484u
meas tran err6 find cm_error at=2.984u
meas tran vcmfb_start find v(xdut.vcmfb) at=0
meas tran vcmfb_end find v(xdut.vcmfb) at=2.984u
meas tran vbc_end find v(xdut.vbc) at=2.984u

* worst from the fourth p2 on
let worst = vector(3)
let worst[0] = err4
let worst[1] = err5
let worst[2] = err6
let cm_err_mv = vecmax(worst)

* movement of the output CM over the last three p2, which tells a slow start from a static error
meas tran ocm4 find ocm at=1.984u
meas tran ocm5 find ocm at=2.484u
meas tran ocm6 find ocm at=2.984u
let moves = vector(2)
let moves[0] = abs(ocm4 - ocm6) * 1000
let moves[1] = abs(ocm5 - ocm6) * 1000
let cm_move_mv = vecmax(moves)
echo "vcmfb_start = $&vcmfb_start"
echo "vcmfb_end = $&vcmfb_end"
echo "vbc_end = $&vbc_end"
echo "cm_err2_mv = $&err2"
echo "cm_err3_mv = $&err3"
echo "cm_move_mv = $&cm_move_mv"
echo "cm_err_mv = $&cm_err_mv"
.endc
.end
