PGA input-referred noise estimate

* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate: the OTA's and switches' noise from .noise with p2 held, over the measured gain, plus
* the charge sampled on the summing node when p1e opens, kT (Cs + Cf + Cp) / Cs^2, counted once.

.include build/bench/pga_open.spice
.include build/logic/pga_ctrl.spice
.include benches/fixture.spice

.param gain=8
.param vdo=0.5
.param vid={vdo/gain}
.param g1v={gain>=4 ? vdd : 0}
.param g0v={(gain==2 || gain==8) ? vdd : 0}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vcm vcms 0 {vdd/2}
vgain ngain 0 {gain}
btemp ntemp 0 v=temper
vg1 g1s 0 {g1v}
vg0 g0s 0 {g0v}

* The DC values give the reset state in p1 for the transient, which runs the clocks; the control
* block alters them to hold p2 for .noise
vp1 p1s 0 dc {vdd} pulse({vdd} 0 237.5n 0.1n 0.1n 264.9n 500n)
vp1e p1es 0 dc {vdd} pulse({vdd} 0 234.5n 0.1n 0.1n 267.9n 500n)
vp2 p2s 0 dc 0 pulse(0 {vdd} 252.5n 0.1n 0.1n 234.9n 500n)
vp2e p2es 0 dc 0 pulse(0 {vdd} 252.5n 0.1n 0.1n 231.9n 500n)
vrst rsts 0 dc 0 pwl(0 0 100n 0 100.1n {vdd})
* inputs: a positive sample in period 4, a negative one in period 5, zero in period 6, whose p2
* gives the held levels
vinp inps 0 dc {vdd/2} ac 0 pwl(0 {vdd/2} 1870n {vdd/2} 1870.1n {vdd/2+vid/2} 2370n {vdd/2+vid/2}
+ 2370.1n {vdd/2-vid/2} 2870n {vdd/2-vid/2} 2870.1n {vdd/2})
vinn inns 0 dc {vdd/2} pwl(0 {vdd/2} 1870n {vdd/2} 1870.1n {vdd/2-vid/2} 2370n {vdd/2-vid/2}
+ 2370.1n {vdd/2+vid/2} 2870n {vdd/2+vid/2} 2870.1n {vdd/2})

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
* gain from a positive and a negative sample (periods 4 and 5), started in p1 with reset asserted
* and every tie let go; the held levels come from the end of period 6's p2 and the p1 after it
save v(vdd) v(outp) v(outn) v(inp) v(inn) v(ntemp) v(sump) v(sumn) v(vcmfb) v(xfix.ldp) v(xfix.ldn) v(ja) v(jb) v(jc) v(jd)
+ v(xota.trim)
tran 0.2n 3.74u 0 1n
let vod = v(outp) - v(outn)
let vid_in = v(inp) - v(inn)
meas tran vo_pos find vod at=2.484u
meas tran vo_neg find vod at=2.984u
meas tran vi_pos find vid_in at=2.2u
meas tran vi_neg find vid_in at=2.7u
let g = (vo_pos - vo_neg) / (vi_pos - vi_neg)
let kelvin = v(ntemp)[0] + 273.15
let vdd_level = v(vdd)[0]
set vdd_value = "$&vdd_level"
set g_value = "$&g"
set kelvin_value = "$&kelvin"
let sumcm = (v(sump) + v(sumn)) / 2
let ocm = (v(outp) + v(outn)) / 2
meas tran sum_p2 find sumcm at=3.484u
meas tran fb_p2 find v(vcmfb) at=3.484u
meas tran ocm_p2 find ocm at=3.484u
meas tran sum_p1 find sumcm at=3.733u
meas tran fb_p1 find v(vcmfb) at=3.733u
meas tran ldp_p1 find v(xfix.ldp) at=3.733u
meas tran ldn_p1 find v(xfix.ldn) at=3.733u
meas tran trim_p2 find v(xota.trim) at=3.484u
meas tran ja_p2 find v(ja) at=3.484u
meas tran jb_p2 find v(jb) at=3.484u
meas tran jc_p2 find v(jc) at=3.484u
meas tran jd_p2 find v(jd) at=3.484u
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
set sum_held_value = "$&sum_held"
set fb_held_value = "$&fb_held"
set ocm_held_value = "$&ocm_held"
set held_err_value = "$&held_err"

* output noise with p2 held, by device and source
* The stage has no correlated double sampling, so the sample keeps the OTA's voltage noise, flicker
* included, down to the lowest bin of a 4096-sample record at 2 MS/s: channel noise counts from
* 500 Hz. Current into the summing nodes only builds up from reset to the end of p2, about 250 ns,
* which equals its 1/f^2 spectrum's integral from 1/(2 pi^2 250 ns), so it counts from 200 kHz.
* tools/noise_split.tcl sorts the sources and sums each class from its own summary.
alter @vinp[acmag] = 1
noise v(outp,outn) vinp dec 20 500 2g 1
print all > noise_channel.txt

* write the output spectrum for the datasheet's plot
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

noise v(outp,outn) vinp dec 20 200k 2g 1
print all > noise_current.txt
alter @vinp[acmag] = 0

* summing node in p1 after p1e has opened: total capacitance, then the share that is Cs. The
* summing nodes float there, so their ties hold them at the level where p1e let go.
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
let csum_ff = $csum_value * 1e15
let cs_ff = $share_value * csum_ff
let vn_samp_uv = sqrt(2 * 1.380649e-23 * $kelvin_value / ($share_value^2 * $csum_value)) * 1e6
print g vn_samp_uv > noise_terms.txt
echo "sum_tran = $sum_p2_value"
echo "sum_held = $sum_held_value"
echo "vcmfb_tran = $fb_p2_value"
echo "vcmfb_held = $fb_held_value"
echo "ocm_tran = $ocm_p2_value"
echo "ocm_held = $ocm_held_value"
echo "held_err_mv = $held_err_value"
echo "g = $&g"
echo "csum_ff = $&csum_ff"
echo "cs_ff = $&cs_ff"
echo "vn_samp_uv = $&vn_samp_uv"
.endc
.end
