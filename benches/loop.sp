PGA loop return ratios

.include build/bench/pga_open.spice
.include build/logic/pga_ctrl.spice
.include benches/fixture.spice

.param g1v={gain>=4 ? vdd : 0}
.param g0v={(gain==2 || gain==8) ? vdd : 0}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vcm vcms 0 {vdd/2}
vinp inps 0 {vdd/2}
vinn inns 0 {vdd/2}
vg1 g1s 0 {g1v}
vg0 g0s 0 {g0v}
vlocal nlocal 0 {local_cm_loop}

* Newton's first guess for vcmi, a PMOS diode below vdd: at ss_cold with the drawn cells the
* transient's operating point fails without it (gmin and source stepping both give up)
.nodeset v(vcmi)={0.44*vdd}

* Phases and reset: the DC values give the reset state in p1 for the transient that finds the held
* levels, and the control block alters them to each held phase
vp1 p1s 0 dc {vdd} pulse({vdd} 0 237.5n 0.1n 0.1n 264.9n 500n)
vp1e p1es 0 dc {vdd} pulse({vdd} 0 234.5n 0.1n 0.1n 267.9n 500n)
vp2 p2s 0 dc 0 pulse(0 {vdd} 252.5n 0.1n 0.1n 234.9n 500n)
vp2e p2es 0 dc 0 pulse(0 {vdd} 252.5n 0.1n 0.1n 231.9n 500n)
vrst rsts 0 dc 0 pwl(0 0 100n 0 100.1n {vdd})

xfix vddb 0 p1s p1es p2s p2es g1s g0s rsts vcms inps inns outp outn
+ p1 p1e p2 p2e g1 g0 rst_n vcm inp inn fixture

* Tian probes: series sources from the network side (x) to the OTA's gates (y), current into x.
* Stage 1's local CM loop breaks at its outputs, between the drains (s1n, s1p) and the gates they
* feed (s1n_o, s1p_o), with one probe on each side driven alike.
vtp sump_o sump dc 0 ac 0
vtn sumn_o sumn dc 0 ac 0
itp 0 sump dc 0 ac 0
itn 0 sumn dc 0 ac 0
vtc vcmfb_o vcmfb dc 0 ac 0
itc 0 vcmfb dc 0 ac 0
vlcmn s1n_o s1n dc 0 ac 0
vlcmp s1p_o s1p dc 0 ac 0
ilcmn 0 s1n dc 0 ac 0
ilcmp 0 s1p dc 0 ac 0

.include benches/held.spice

.control

* Return ratio from the two injections (Middlebrook's general feedback theorem):
* Tv = -vx/vy under voltage injection, Ti = -(1 + i)/i under unit current injection,
* T = (Tv Ti - 1)/(Tv + Ti + 2). A negative loop has T's phase within 45 deg of 0 where |T| peaks.
* That is read at the peak rather than at 1 kHz because leakage at hot fast corners gives the loops a
* phase lead there. A loop that fails it, or that never falls through 0 dB, prints pm = -180 and no
* margin is read from it, because its phase at crossover says nothing about stability. Otherwise
* PM = 180 deg + phase of T where |T| falls through 1.

* Run six periods from reset with every tie let go, and read the levels at the end of the last p2
* (just before p2e falls) and of the p1 that follows
save v(sump) v(sumn) v(vcmfb) v(outp) v(outn) v(xfix.ldp) v(xfix.ldn) v(ja) v(jb) v(jc) v(jd) v(vdd) v(nlocal) v(xota.trim)
tran 0.2n 3.24u 0 1n
let vdd_level = v(vdd)[0]
let local_loop = v(nlocal)[0]
let sumcm = (v(sump) + v(sumn)) / 2
let ocm = (v(outp) + v(outn)) / 2
meas tran sum_p2 find sumcm at=2.984u
meas tran fb_p2 find v(vcmfb) at=2.984u
meas tran fb_p2_before find v(vcmfb) at=2.484u
meas tran ocm_p2 find ocm at=2.984u
meas tran fb_p1 find v(vcmfb) at=3.233u
meas tran ocm_p1 find ocm at=3.233u
meas tran ldp_p1 find v(xfix.ldp) at=3.233u
meas tran ldn_p1 find v(xfix.ldn) at=3.233u
meas tran trim_p2 find v(xota.trim) at=2.984u
meas tran ja_p2 find v(ja) at=2.984u
meas tran jb_p2 find v(jb) at=2.984u
meas tran jc_p2 find v(jc) at=2.984u
meas tran jd_p2 find v(jd) at=2.984u
meas tran trim_p1 find v(xota.trim) at=3.233u
let drift = abs(fb_p2 - fb_p2_before) * 1000
set vdd_value = "$&vdd_level"
set local_value = "$&local_loop"
set sum_p2_value = "$&sum_p2"
set fb_p2_value = "$&fb_p2"
set ocm_p2_value = "$&ocm_p2"
set fb_p1_value = "$&fb_p1"
set ocm_p1_value = "$&ocm_p1"
set drift_value = "$&drift"
set trim_p2_value = "$&trim_p2"
set trim_p1_value = "$&trim_p1"

* Hold p2 with the summing nodes and vcmfb tied to their levels and the registers to a run
alter vp1 dc = 0
alter vp1e dc = 0
alter vp2 dc = $vdd_value
alter vp2e dc = $vdd_value
alter vrst dc = $vdd_value
alter vhsum dc = $sum_p2_value
alter vhfb dc = $fb_p2_value
alter vhldp dc = $&ldp_p1
alter vhldn dc = $&ldn_p1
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
let vsd11 = v(vdd) - v(vbr)
let sum_held = (v(sump) + v(sumn)) / 2
let ocm_held = (v(outp) + v(outn)) / 2
let fb_held = v(vcmfb)
let err_sum = abs(sum_held - $sum_p2_value) * 1000
let err_fb_p2 = abs(fb_held - $fb_p2_value) * 1000
let err_ocm_p2 = abs(ocm_held - $ocm_p2_value) * 1000
set vsd11_value = "$&vsd11"
set sum_held_value = "$&sum_held"
set fb_held_p2_value = "$&fb_held"
set ocm_held_p2_value = "$&ocm_held"
set err_sum_value = "$&err_sum"
set err_fb_p2_value = "$&err_fb_p2"
set err_ocm_p2_value = "$&err_ocm_p2"

* differential, p2
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 40 1k 10g
let tv = -(v(sump) - v(sumn)) / (v(sump_o) - v(sumn_o))
set tv_plot = "$curplot"
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
alter @itn[acphase] = 180
ac dec 40 1k 10g
let id = i(vtp) - i(vtn)
let ti = -(1 + id) / id
let t = ({$tv_plot}.tv * ti - 1) / ({$tv_plot}.tv + ti + 2)
let tdb = db(t)
let tph = cph(t) * 180 / pi

* write the return ratio for the datasheet's plot
wrdata loop_dm.txt tdb tph
let peak = 0
let k = 1
while k lt length(tdb)
  if tdb[k] gt tdb[peak]
    let peak = k
  end
  let k = k + 1
end
let ph_peak = tph[peak]
while ph_peak gt 180
  let ph_peak = ph_peak - 360
end
while ph_peak le -180
  let ph_peak = ph_peak + 360
end
let f_cross = 0
let pm = -180
let sign = -1
if abs(ph_peak) lt 45
  let sign = 1
  if tdb[peak] gt 0
    if vecmin(tdb) lt 0
      meas ac f_cross when tdb=0 fall=1
      meas ac ph_cross find tph at=f_cross
      let pm = 180 + ph_cross
      while pm gt 180
        let pm = pm - 360
      end
    end
  end
end
set ph_peak_dm = "$&ph_peak"
let t_peak = tdb[peak]
set t_peak_dm = "$&t_peak"
let f_mhz = f_cross / 1e6
set f_dm = "$&f_mhz"
set pm_dm = "$&pm"
set sign_dm = "$&sign"
alter @itp[acmag] = 0
alter @itn[acmag] = 0

* common mode at vcmfb, p2
alter @vtc[acmag] = 1
ac dec 40 1k 10g
let tv = -v(vcmfb) / v(vcmfb_o)
set tv_plot = "$curplot"
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 40 1k 10g
let ti = -(1 + i(vtc)) / i(vtc)
let t = ({$tv_plot}.tv * ti - 1) / ({$tv_plot}.tv + ti + 2)
let tdb = db(t)
let tph = cph(t) * 180 / pi
let peak = 0
let k = 1
while k lt length(tdb)
  if tdb[k] gt tdb[peak]
    let peak = k
  end
  let k = k + 1
end
let ph_peak = tph[peak]
while ph_peak gt 180
  let ph_peak = ph_peak - 360
end
while ph_peak le -180
  let ph_peak = ph_peak + 360
end
let f_cross = 0
let pm = -180
let sign = -1
if abs(ph_peak) lt 45
  let sign = 1
  if tdb[peak] gt 0
    if vecmin(tdb) lt 0
      meas ac f_cross when tdb=0 fall=1
      meas ac ph_cross find tph at=f_cross
      let pm = 180 + ph_cross
      while pm gt 180
        let pm = pm - 360
      end
    end
  end
end
set ph_peak_cm_p2 = "$&ph_peak"
let t_peak = tdb[peak]
set t_peak_cm_p2 = "$&t_peak"
let f_mhz = f_cross / 1e6
set f_cm_p2 = "$&f_mhz"
set pm_cm_p2 = "$&pm"
set sign_cm_p2 = "$&sign"
alter @itc[acmag] = 0

* stage 1's local CM loop, p2
if $local_value gt 0.5
  alter @vlcmn[acmag] = 0.5
  alter @vlcmp[acmag] = 0.5
  ac dec 40 1k 10g
  let tv = -(v(s1n) + v(s1p)) / (v(s1n_o) + v(s1p_o))
  set tv_plot = "$curplot"
  alter @vlcmn[acmag] = 0
  alter @vlcmp[acmag] = 0
  alter @ilcmn[acmag] = 0.5
  alter @ilcmp[acmag] = 0.5
  ac dec 40 1k 10g
  let icm = i(vlcmn) + i(vlcmp)
  let ti = -(1 + icm) / icm
  let t = ({$tv_plot}.tv * ti - 1) / ({$tv_plot}.tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  let peak = 0
  let k = 1
  while k lt length(tdb)
    if tdb[k] gt tdb[peak]
      let peak = k
    end
    let k = k + 1
  end
  let ph_peak = tph[peak]
  while ph_peak gt 180
    let ph_peak = ph_peak - 360
  end
  while ph_peak le -180
    let ph_peak = ph_peak + 360
  end
  let f_cross = 0
  let pm = -180
  let sign = -1
  if abs(ph_peak) lt 45
    let sign = 1
    if tdb[peak] gt 0
      if vecmin(tdb) lt 0
        meas ac f_cross when tdb=0 fall=1
        meas ac ph_cross find tph at=f_cross
        let pm = 180 + ph_cross
        while pm gt 180
          let pm = pm - 360
        end
      end
    end
  end
  set ph_peak_lcm = "$&ph_peak"
  let t_peak = tdb[peak]
  set t_peak_lcm = "$&t_peak"
  let f_mhz = f_cross / 1e6
  set f_lcm = "$&f_mhz"
  set pm_lcm = "$&pm"
  set sign_lcm = "$&sign"
  alter @ilcmn[acmag] = 0
  alter @ilcmp[acmag] = 0
end

* Hold p1: outputs shorted, next-stage load let go and tied to its sample, summing nodes on vcmi
alter vp1 dc = $vdd_value
alter vp1e dc = $vdd_value
alter vp2 dc = 0
alter vp2e dc = 0
alter vhfb dc = $fb_p1_value
alter vhtrim dc = $trim_p1_value
alter rhp 1t
alter rhn 1t
alter rhldp 1
alter rhldn 1
op
let ocm_held = (v(outp) + v(outn)) / 2
let fb_held = v(vcmfb)
let err_fb_p1 = abs(fb_held - $fb_p1_value) * 1000
let err_ocm_p1 = abs(ocm_held - $ocm_p1_value) * 1000
set fb_held_p1_value = "$&fb_held"
set ocm_held_p1_value = "$&ocm_held"
set err_fb_p1_value = "$&err_fb_p1"
set err_ocm_p1_value = "$&err_ocm_p1"

* common mode at vcmfb, p1
alter @vtc[acmag] = 1
ac dec 40 1k 10g
let tv = -v(vcmfb) / v(vcmfb_o)
set tv_plot = "$curplot"
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 40 1k 10g
let ti = -(1 + i(vtc)) / i(vtc)
let t = ({$tv_plot}.tv * ti - 1) / ({$tv_plot}.tv + ti + 2)
let tdb = db(t)
let tph = cph(t) * 180 / pi
let peak = 0
let k = 1
while k lt length(tdb)
  if tdb[k] gt tdb[peak]
    let peak = k
  end
  let k = k + 1
end
let ph_peak = tph[peak]
while ph_peak gt 180
  let ph_peak = ph_peak - 360
end
while ph_peak le -180
  let ph_peak = ph_peak + 360
end
let f_cross = 0
let pm = -180
let sign = -1
if abs(ph_peak) lt 45
  let sign = 1
  if tdb[peak] gt 0
    if vecmin(tdb) lt 0
      meas ac f_cross when tdb=0 fall=1
      meas ac ph_cross find tph at=f_cross
      let pm = 180 + ph_cross
      while pm gt 180
        let pm = pm - 360
      end
    end
  end
end
set ph_peak_cm_p1 = "$&ph_peak"
let t_peak = tdb[peak]
set t_peak_cm_p1 = "$&t_peak"
let f_mhz = f_cross / 1e6
set f_cm_p1 = "$&f_mhz"
set pm_cm_p1 = "$&pm"
set sign_cm_p1 = "$&sign"
alter @itc[acmag] = 0

* stage 1's local CM loop, p1
if $local_value gt 0.5
  alter @vlcmn[acmag] = 0.5
  alter @vlcmp[acmag] = 0.5
  ac dec 40 1k 10g
  let tv = -(v(s1n) + v(s1p)) / (v(s1n_o) + v(s1p_o))
  set tv_plot = "$curplot"
  alter @vlcmn[acmag] = 0
  alter @vlcmp[acmag] = 0
  alter @ilcmn[acmag] = 0.5
  alter @ilcmp[acmag] = 0.5
  ac dec 40 1k 10g
  let icm = i(vlcmn) + i(vlcmp)
  let ti = -(1 + icm) / icm
  let t = ({$tv_plot}.tv * ti - 1) / ({$tv_plot}.tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  let peak = 0
  let k = 1
  while k lt length(tdb)
    if tdb[k] gt tdb[peak]
      let peak = k
    end
    let k = k + 1
  end
  let ph_peak = tph[peak]
  while ph_peak gt 180
    let ph_peak = ph_peak - 360
  end
  while ph_peak le -180
    let ph_peak = ph_peak + 360
  end
  let f_cross = 0
  let pm = -180
  let sign = -1
  if abs(ph_peak) lt 45
    let sign = 1
    if tdb[peak] gt 0
      if vecmin(tdb) lt 0
        meas ac f_cross when tdb=0 fall=1
        meas ac ph_cross find tph at=f_cross
        let pm = 180 + ph_cross
        while pm gt 180
          let pm = pm - 360
        end
      end
    end
  end
  set ph_peak_lcm_p1 = "$&ph_peak"
  let t_peak = tdb[peak]
  set t_peak_lcm_p1 = "$&t_peak"
  let f_mhz = f_cross / 1e6
  set f_lcm_p1 = "$&f_mhz"
  set pm_lcm_p1 = "$&pm"
  set sign_lcm_p1 = "$&sign"
  alter @ilcmn[acmag] = 0
  alter @ilcmp[acmag] = 0
end

* lowest common-mode margin over the CMFB and stage 1's local loop in both phases
setplot const
let margins = vector(4)
let margins[0] = $pm_cm_p2
let margins[1] = $pm_cm_p1
let margins[2] = 180
let margins[3] = 180
if $local_value gt 0.5
  let margins[2] = $pm_lcm
  let margins[3] = $pm_lcm_p1
end
let pm_cm_deg = vecmin(margins)

* worst distance of the held levels from the transient's
let errors = vector(5)
let errors[0] = $err_sum_value
let errors[1] = $err_fb_p2_value
let errors[2] = $err_ocm_p2_value
let errors[3] = $err_fb_p1_value
let errors[4] = $err_ocm_p1_value
let held_err_mv = vecmax(errors)

echo "sum_tran = $sum_p2_value"
echo "sum_held = $sum_held_value"
echo "vcmfb_p2_tran = $fb_p2_value"
echo "vcmfb_p2_held = $fb_held_p2_value"
echo "ocm_p2_tran = $ocm_p2_value"
echo "ocm_p2_held = $ocm_held_p2_value"
echo "vcmfb_p1_tran = $fb_p1_value"
echo "vcmfb_p1_held = $fb_held_p1_value"
echo "ocm_p1_tran = $ocm_p1_value"
echo "ocm_p1_held = $ocm_held_p1_value"
echo "vcmfb_drift_mv = $drift_value"
echo "held_err_mv = $&held_err_mv"
echo "vsd11 = $vsd11_value"
echo "t0_db = $t_peak_dm"
echo "ph_peak_dm = $ph_peak_dm"
echo "dm_sign = $sign_dm"
echo "ugf_dm_mhz = $f_dm"
echo "pm_dm_deg = $pm_dm"
echo "ph_peak_cm_p2 = $ph_peak_cm_p2"
echo "cm_p2_sign = $sign_cm_p2"
echo "ugf_cm_p2_mhz = $f_cm_p2"
echo "pm_cm_p2 = $pm_cm_p2"
echo "ph_peak_cm_p1 = $ph_peak_cm_p1"
echo "cm_p1_sign = $sign_cm_p1"
echo "ugf_cm_p1_mhz = $f_cm_p1"
echo "pm_cm_p1 = $pm_cm_p1"
echo "local_cm_loop = $local_value"
if $local_value gt 0.5
  echo "t_peak_lcm_db = $t_peak_lcm"
  echo "ph_peak_lcm = $ph_peak_lcm"
  echo "lcm_sign = $sign_lcm"
  echo "ugf_lcm_mhz = $f_lcm"
  echo "pm_lcm = $pm_lcm"
  echo "t_peak_lcm_p1_db = $t_peak_lcm_p1"
  echo "ph_peak_lcm_p1 = $ph_peak_lcm_p1"
  echo "lcm_p1_sign = $sign_lcm_p1"
  echo "ugf_lcm_p1_mhz = $f_lcm_p1"
  echo "pm_lcm_p1 = $pm_lcm_p1"
end
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
