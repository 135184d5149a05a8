PGA function and power from a supply ramp

.include spice/pga.spice
.include benches/fixture.spice

.param gain=8
.param vdo=0.5
.param vid={vdo/gain}
.param g1v={gain>=4 ? vdd : 0}
.param g0v={(gain==2 || gain==8) ? vdd : 0}

* supplies ramp from zero, so bias, CMFB and logic start from nothing
vdd vdd 0 pwl(0 0 1u {vdd})
vddb vddb 0 pwl(0 0 1u {vdd})
vcm vcms 0 pwl(0 0 1u {vdd/2})
vgain ngain 0 {gain}

.include benches/clocks.spice
vg1 g1s 0 {g1v}
vg0 g0s 0 {g0v}
vrst rsts 0 pwl(0 0 3.1u 0 3.101u {vdd})

* inputs alternate sign each period from 4 us; each changes mid-p2, away from sampling, and the
* last two periods give the figures
vinp inps 0 pwl(0 {vdd/2} 3.87u {vdd/2}
+ 3.871u {vdd/2+vid/2} 4.37u {vdd/2+vid/2} 4.371u {vdd/2-vid/2}
+ 4.87u {vdd/2-vid/2} 4.871u {vdd/2+vid/2} 5.37u {vdd/2+vid/2} 5.371u {vdd/2-vid/2}
+ 5.87u {vdd/2-vid/2} 5.871u {vdd/2+vid/2} 6.37u {vdd/2+vid/2} 6.371u {vdd/2-vid/2})
vinn inns 0 pwl(0 {vdd/2} 3.87u {vdd/2}
+ 3.871u {vdd/2-vid/2} 4.37u {vdd/2-vid/2} 4.371u {vdd/2+vid/2}
+ 4.87u {vdd/2+vid/2} 4.871u {vdd/2-vid/2} 5.37u {vdd/2-vid/2} 5.371u {vdd/2+vid/2}
+ 5.87u {vdd/2+vid/2} 5.871u {vdd/2-vid/2} 6.37u {vdd/2-vid/2} 6.371u {vdd/2+vid/2})

xfix vddb 0 p1s p1es p2s p2es g1s g0s rsts vcms inps inns outp outn
+ p1 p1e p2 p2e g1 g0 rst_n vcm inp inn fixture
xdut vdd 0 inp inn outp outn vcm p1 p1e p2 p2e g1 g0 rst_n pga

.options method=gear reltol=1e-4
.tran 0.5n 7u 0 2n

.control
save v(outp) v(outn) v(inp) v(inn) v(vcm) i(vdd) v(vdd) v(ngain)
run
let vod = v(outp) - v(outn)
let vid_in = v(inp) - v(inn)

* sample both outputs and inputs just before p2e falls in the last two periods
let g = v(ngain)[0]
meas tran vo_pos find vod at=6.484u
meas tran vo_neg find vod at=6.984u
meas tran vi_pos find vid_in at=6.2u
meas tran vi_neg find vid_in at=6.7u
let slope = (vo_pos - vo_neg) / (vi_pos - vi_neg)
let gain_err_pct = abs(slope / g - 1) * 100
let offset_mv = (vo_pos + vo_neg) / 2 * 1000
meas tran vocm_pos find v(outp) at=6.484u
meas tran vocn_pos find v(outn) at=6.484u
let vocm_mv = (vocm_pos + vocn_pos) / 2 * 1000

* output CM's distance from vcm at the end of p2, as a magnitude
meas tran vcm_end find v(vcm) at=6.484u
let vocm_err_mv = abs(vocm_mv - vcm_end * 1000)

* supply power over the last two periods
meas tran idd_avg avg i(vdd) from=6u to=7u
meas tran vdd_avg avg v(vdd) from=6u to=7u
let power_mw = -idd_avg * vdd_avg * 1000

echo "gain = $&g"
echo "slope = $&slope"
echo "gain_err_pct = $&gain_err_pct"
echo "offset_mv = $&offset_mv"
echo "vocm_mv = $&vocm_mv"
echo "vocm_err_mv = $&vocm_err_mv"
echo "power_mw = $&power_mw"
.endc
.end
