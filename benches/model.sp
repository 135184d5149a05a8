PGA block figures for the real-number model

* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is
* the noise bench's estimate: .noise with p2 held, over the measured gain, plus the sampled kT/C term.

.include build/bench/pga_open.spice
.include build/logic/pga_ctrl.spice
.include benches/fixture.spice

.param gain=8
.param g1v={gain>=4 ? vdd : 0}
.param g0v={(gain==2 || gain==8) ? vdd : 0}

* output levels of periods 2 to 7, in volts differential
.param level_check=0.5
.param level_low=0.25
.param level_high=0.6
.param vcheck={level_check/gain/2}
.param vlow={level_low/gain/2}
.param vhigh={level_high/gain/2}

* check level at gains 4, 2 and 1, periods 10 to 15
.param vcheck4={level_check/4/2}
.param vcheck2={level_check/2/2}
.param vcheck1={level_check/1/2}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vcm vcms 0 {vdd/2}
vgain ngain 0 {gain}
btemp ntemp 0 v=temper

* The code moves to gain 4 in period 9's p2, to 2 in period 11's and to 1 in period 13's, and is
* registered as p2 falls. The DC values keep gain 8 for the held state.
vg1 g1s 0 dc {g1v} pwl(0 {g1v} 5870n {g1v} 5870.1n 0)
vg0 g0s 0 dc {g0v} pwl(0 {g0v} 4870n {g0v} 4870.1n 0 5870n 0 5870.1n {vdd} 6870n {vdd} 6870.1n 0)

* The DC values give the reset state in p1 for the transient, which runs the clocks; the control
* block alters them to hold p2 for .noise
vp1 p1s 0 dc {vdd} pulse({vdd} 0 237.5n 0.1n 0.1n 264.9n 500n)
vp1e p1es 0 dc {vdd} pulse({vdd} 0 234.5n 0.1n 0.1n 267.9n 500n)
vp2 p2s 0 dc 0 pulse(0 {vdd} 252.5n 0.1n 0.1n 234.9n 500n)
vp2e p2es 0 dc 0 pulse(0 {vdd} 252.5n 0.1n 0.1n 231.9n 500n)
vrst rsts 0 dc 0 pwl(0 0 100n 0 100.1n {vdd})

* Inputs change mid-p2 and are sampled in the next period: plus and minus the check level in
* periods 2 and 3, the low level in 4 and 5, the high level in 6 and 7, and zero from period 8,
* whose p2 and the p1 after it give the held levels. The differential output is settled within
* 10 uV from period 1 after reset, so no period is spent on warm-up.
vinp inps 0 dc {vdd/2} ac 0 pwl(0 {vdd/2} 870n {vdd/2}
+ 870.1n {vdd/2+vcheck} 1370n {vdd/2+vcheck} 1370.1n {vdd/2-vcheck} 1870n {vdd/2-vcheck}
+ 1870.1n {vdd/2+vlow} 2370n {vdd/2+vlow} 2370.1n {vdd/2-vlow} 2870n {vdd/2-vlow}
+ 2870.1n {vdd/2+vhigh} 3370n {vdd/2+vhigh} 3370.1n {vdd/2-vhigh} 3870n {vdd/2-vhigh}
+ 3870.1n {vdd/2} 4870n {vdd/2}
+ 4870.1n {vdd/2+vcheck4} 5370n {vdd/2+vcheck4} 5370.1n {vdd/2-vcheck4} 5870n {vdd/2-vcheck4}
+ 5870.1n {vdd/2+vcheck2} 6370n {vdd/2+vcheck2} 6370.1n {vdd/2-vcheck2} 6870n {vdd/2-vcheck2}
+ 6870.1n {vdd/2+vcheck1} 7370n {vdd/2+vcheck1} 7370.1n {vdd/2-vcheck1} 7870n {vdd/2-vcheck1}
+ 7870.1n {vdd/2})
vinn inns 0 dc {vdd/2} pwl(0 {vdd/2} 870n {vdd/2}
+ 870.1n {vdd/2-vcheck} 1370n {vdd/2-vcheck} 1370.1n {vdd/2+vcheck} 1870n {vdd/2+vcheck}
+ 1870.1n {vdd/2-vlow} 2370n {vdd/2-vlow} 2370.1n {vdd/2+vlow} 2870n {vdd/2+vlow}
+ 2870.1n {vdd/2-vhigh} 3370n {vdd/2-vhigh} 3370.1n {vdd/2+vhigh} 3870n {vdd/2+vhigh}
+ 3870.1n {vdd/2} 4870n {vdd/2}
+ 4870.1n {vdd/2-vcheck4} 5370n {vdd/2-vcheck4} 5370.1n {vdd/2+vcheck4} 5870n {vdd/2+vcheck4}
+ 5870.1n {vdd/2-vcheck2} 6370n {vdd/2-vcheck2} 6370.1n {vdd/2+vcheck2} 6870n {vdd/2+vcheck2}
+ 6870.1n {vdd/2-vcheck1} 7370n {vdd/2-vcheck1} 7370.1n {vdd/2+vcheck1} 7870n {vdd/2+vcheck1}
+ 7870.1n {vdd/2})

xfix vddb 0 p1s p1es p2s p2es g1s g0s rsts vcms inps inns outp outn
+ p1 p1e p2 p2e g1 g0 rst_n vcm inp inn fixture

* probes at zero join the opened netlist; itp measures the summing node's capacitance
vtp sump_o sump 0
vtn sumn_o sumn 0
vtc vcmfb_o vcmfb 0
vlcmn s1n_o s1n 0
vlcmp s1p_o s1p 0
itp 0 sump dc 0 ac 0

.include benches/held.spice

.control
save v(vdd) v(outp) v(outn) v(inp) v(inn) v(ntemp) v(sump) v(sumn) v(vcmfb) v(xfix.ldp) v(xfix.ldn) v(ja) v(jb) v(jc) v(jd)
+ v(xota.trim)
tran 0.5n 8u 0 2n
let vod = v(outp) - v(outn)
let vid_in = v(inp) - v(inn)

* settled output just before p2e falls and the input during p1, periods 1 to 15
let period = 1
while period <= 15
  let t_out = period * 500e-9 + 484e-9
  let t_in = period * 500e-9 + 200e-9
  meas tran vo find vod at=$&t_out
  meas tran vi find vid_in at=$&t_in
  echo "vo_$&period = $&vo"
  echo "vi_$&period = $&vi"
  let period = period + 1
end

* settling constant from the tail of period 6's step, between 10 mV and 1 mV from its final value
* Each time starts at -1 so that a crossing that never happens gives a negative tau.
meas tran v_final find vod at=3.484u
let settle_error = abs(vod - v_final)
let t_10mv = -1
let t_1mv = -1
meas tran t_10mv when settle_error=10e-3 fall=last from=3.2525u to=3.484u
meas tran t_1mv when settle_error=1e-3 fall=last from=3.2525u to=3.484u
let tau_ns = (t_1mv - t_10mv) / ln(10) * 1e9
let ts_ns = (t_1mv - 3.2525e-6) * 1e9
echo "tau_ns = $&tau_ns"
echo "ts_1mv_ns = $&ts_ns"

* settling constants at gains 4, 2 and 1 from the 1 V steps of periods 11, 13 and 15
let step = 11
while step <= 15
  let t_end = step * 500e-9 + 484e-9
  let t_edge = step * 500e-9 + 252.5e-9
  meas tran v_end find vod at=$&t_end
  let step_error = abs(vod - v_end)
  let t_10mv = -1
  let t_1mv = -1
  meas tran t_10mv when step_error=10e-3 fall=last from=$&t_edge to=$&t_end
  meas tran t_1mv when step_error=1e-3 fall=last from=$&t_edge to=$&t_end
  let tau_step = (t_1mv - t_10mv) / ln(10) * 1e9
  echo "tau_step_$&step = $&tau_step"
  let step = step + 2
end

* gain for referring the noise, from the check level as in the noise bench
meas tran vo_pos find vod at=1.484u
meas tran vo_neg find vod at=1.984u
meas tran vi_pos find vid_in at=1.2u
meas tran vi_neg find vid_in at=1.7u
let g = (vo_pos - vo_neg) / (vi_pos - vi_neg)
let kelvin = v(ntemp)[0] + 273.15
let vdd_level = v(vdd)[0]
set vdd_value = "$&vdd_level"
set g_value = "$&g"
set kelvin_value = "$&kelvin"
let sumcm = (v(sump) + v(sumn)) / 2
let ocm = (v(outp) + v(outn)) / 2
meas tran sum_p2 find sumcm at=4.484u
meas tran fb_p2 find v(vcmfb) at=4.484u
meas tran ocm_p2 find ocm at=4.484u
meas tran sum_p1 find sumcm at=4.733u
meas tran fb_p1 find v(vcmfb) at=4.733u
meas tran ldp_p1 find v(xfix.ldp) at=4.733u
meas tran ldn_p1 find v(xfix.ldn) at=4.733u
meas tran trim_p2 find v(xota.trim) at=4.484u
meas tran ja_p2 find v(ja) at=4.484u
meas tran jb_p2 find v(jb) at=4.484u
meas tran jc_p2 find v(jc) at=4.484u
meas tran jd_p2 find v(jd) at=4.484u
set sum_p2_value = "$&sum_p2"
set fb_p2_value = "$&fb_p2"
set ocm_p2_value = "$&ocm_p2"
set sum_p1_value = "$&sum_p1"
set fb_p1_value = "$&fb_p1"
set ldp_p1_value = "$&ldp_p1"
set ldn_p1_value = "$&ldn_p1"
set trim_p2_value = "$&trim_p2"

* hold p2: summing nodes, vcmfb and the OTA's CM trim tied to the transient's levels, registers
* to a run
alter vp1 dc = 0
alter vp1e dc = 0
alter vp2 dc = $vdd_value
alter vp2e dc = $vdd_value
alter vrst dc = $vdd_value
alter vhsum dc = $sum_p2_value
alter vhfb dc = $fb_p2_value
alter vhldp dc = $ldp_p1_value
alter vhldn dc = $ldn_p1_value
alter vhtrim dc = $trim_p2_value
alter vhja dc = $&ja_p2
alter vhjb dc = $&jb_p2
alter vhjc dc = $&jc_p2
alter vhjd dc = $&jd_p2
alter lhp 1g
alter lhn 1g
alter lhfb 1g
alter lhldp 1g
alter lhldn 1g
alter lhtrim 1g
alter lhja 1g
alter lhjb 1g
alter lhjc 1g
alter lhjd 1g
alter rhp 1
alter rhn 1
alter rhfb 1
alter rhtrim 1
alter rhja 1
alter rhjb 1
alter rhjc 1
alter rhjd 1
alter rset_run 1k
alter rset_code1 1k
alter rset_code0 1k
save all
op
let sum_held = (v(sump) + v(sumn)) / 2
let ocm_held = (v(outp) + v(outn)) / 2
let fb_held = v(vcmfb)
let errors = vector(3)
let errors[0] = abs(sum_held - $sum_p2_value) * 1000
let errors[1] = abs(fb_held - $fb_p2_value) * 1000
let errors[2] = abs(ocm_held - $ocm_p2_value) * 1000
let held_err = vecmax(errors)
set held_err_value = "$&held_err"

* output noise with p2 held, by device and source, as in the noise bench: channel noise from 500 Hz
* and current into the summing nodes from 200 kHz, split by tools/noise_split.tcl
alter @vinp[acmag] = 1
noise v(outp,outn) vinp dec 20 500 2g 1
print all > noise_channel.txt
noise v(outp,outn) vinp dec 20 200k 2g 1
print all > noise_current.txt
alter @vinp[acmag] = 0

* summing node in p1 after p1e has opened: total capacitance, then the share that is Cs
alter vp1 dc = $vdd_value
alter vp2 dc = 0
alter vp2e dc = 0
alter vhsum dc = $sum_p1_value
alter vhfb dc = $fb_p1_value
alter rhldp 1
alter rhldn 1
alter @itp[acmag] = 1
ac lin 1 1meg 1meg
let csum = 1 / (2 * pi * 1e6 * abs(v(sump)))
set csum_value = "$&csum"
alter @itp[acmag] = 0
alter @vinp[acmag] = 1
ac lin 1 1meg 1meg
let share = abs(v(sump)) / abs(v(inp))
set share_value = "$&share"

* sampled charge on each side, referred by Cs, both sides
setplot const
let g = $g_value
let vn_samp_uv = sqrt(2 * 1.380649e-23 * $kelvin_value / ($share_value^2 * $csum_value)) * 1e6
print g vn_samp_uv > noise_terms.txt
echo "held_err_mv = $held_err_value"
echo "g = $&g"
echo "vn_samp_uv = $&vn_samp_uv"
.endc
.end
