PGA gain error under mismatch

.include spice/pga.spice
.include benches/fixture.spice
.include benches/clocks.spice

.param gain=8
.param vdo=0.5
.param vid={vdo/gain}
.param g1v={gain>=4 ? vdd : 0}
.param g0v={(gain==2 || gain==8) ? vdd : 0}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm vcms 0 {vdd/2}
vgain ngain 0 {gain}
vg1 g1s 0 {g1v}
vg0 g0s 0 {g0v}

* Start in p1 with reset asserted, from the operating point; the first p2 falling edge loads the
* gain code. Inputs alternate sign each period and change mid-p2, away from sampling.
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

* Largest step 2 ns, as in func: 1 ns moved err_pct by 1e-5 % (tt, sample 1) and took 11% longer
.tran 0.2n 3u 0 2n

.control
save v(outp) v(outn) v(inp) v(inn) v(ngain)
run
let vod = v(outp) - v(outn)
let vid_in = v(inp) - v(inn)

* periods 4 (+) and 5 (-), read just before p2e falls
let g = v(ngain)[0]
meas tran vo_pos find vod at=2.484u
meas tran vo_neg find vod at=2.984u
meas tran vi_pos find vid_in at=2.2u
meas tran vi_neg find vid_in at=2.7u
let slope = (vo_pos - vo_neg) / (vi_pos - vi_neg)
let err_pct = abs(slope / g - 1) * 100
let offset_mv = (vo_pos + vo_neg) / 2 * 1000
echo "slope = $&slope"
echo "err_pct = $&err_pct"
echo "offset_mv = $&offset_mv"
.endc
.end
