Bias start-up from the dead state and from a supply ramp

* Two copies of the bias run side by side. xdead has its supply from the start and its loop held
* dead by .ic (n13 at vss, pg at vdd), where a self-biased loop stays without a start-up leg. xramp
* sees a supply ramp of ramp_us from zero. Each copy drives its own loads from its own load supply,
* so its supply current is the bias alone.

* dead-state copy
vdd_d vdd_d 0 {vdd}
vddl_d vddl_d 0 {vdd}
xdead vdd_d 0 vbp_d vbn_d vbr_d vbc_d vcmi_d vbo_d bias
.ic v(xdead.n13)=0 v(xdead.pg)={vdd}

* ramp copy
vdd_r vdd_r 0 pwl(0 0 {ramp_us*1u} {vdd})
vddl_r vddl_r 0 pwl(0 0 {ramp_us*1u} {vdd})
vrampend rampend 0 {ramp_us}
xramp vdd_r 0 vbp_r vbn_r vbr_r vbc_r vcmi_r vbo_r bias

* representative mirror loads on each copy
.subckt biasload vddl vbp vbn vbr vbc
xtail tailload vbp vddl vddl sg13_lv_pmos w=144u l=0.5u ng=18
rtail tailload 0 1k
xm6 m6load vbc vddl vddl sg13_lv_pmos w=64u l=0.5u ng=8
rm6 m6load 0 1k
xcas casload vbn casdrain 0 sg13_lv_nmos w=20u l=0.5u ng=2
rcas vddl casload 2k
xsink casdrain casdrain 0 0 sg13_lv_nmos w=5u l=1u
xm16 nulld vbr nulls 0 sg13_lv_nmos w=11u l=1u
rnull nulls nulld 1meg
cnulls nulls 0 1p
.ends
xload_d vddl_d vbp_d vbn_d vbr_d vbc_d biasload
xload_r vddl_r vbp_r vbn_r vbr_r vbc_r biasload

* ID13 sense: a copy of M31 on vbp carries ID30 = ID13/2
xsense_d sense_d vbp_d vddl_d vddl_d sg13_lv_pmos w=8u l=0.5u
vsense_d sense_d 0 {vdd/2}
xsense_r sense_r vbp_r vddl_r vddl_r sg13_lv_pmos w=8u l=0.5u
vsense_r sense_r 0 {vdd/2}

* leg replica: a copy of M22 on the kick node carries what the leg would from pg
xleg_d legd_d xdead.kick 0 0 sg13_lv_nmos w=0.5u l=2u
vleg_d legd_d 0 {vdd/2}
xleg_r legd_r xramp.kick 0 0 sg13_lv_nmos w=0.5u l=2u
vleg_r legd_r 0 {vdd/2}

.options method=gear reltol=1e-4
.tran 5n {ramp_us*1u + 30u}

.control
set num_threads=1
save vdd_d#branch vdd_r#branch vsense_d#branch vsense_r#branch vleg_d#branch vleg_r#branch
+ rampend xdead.kick xramp.kick
run

let tend = time[length(time) - 1]
let tavg = tend - 1u
let tramp = v(rampend)[0] * 1u

* check the dead-state copy, then the ramp copy
let start_d = 0
let start_r = tramp
let t_worst = 0
foreach copy d r
  let ibias = -i(vdd_$copy)
  wrdata startup_wave_$copy ibias
  meas tran ifinal avg ibias from = $&tavg to = $&tend
  meas tran isense avg i(vsense_$copy) from = $&tavg to = $&tend
  let ileg = i(vleg_$copy)
  let ileg_end = abs(ileg[length(ileg) - 1])
  let id13 = 2 * isense

  * settling time: last exit from the 1% band
  let start = start_$copy
  let relerr = abs(ibias - ifinal) / ifinal
  let tlast = -1
  meas tran tlast when relerr = 0.01 cross = last
  let t_copy = (tlast - start) * 1e6
  if t_copy < 0
    let t_copy = 0
  end
  if relerr[length(relerr) - 1] > 0.01
    let t_copy = 1000
  end

  * final current window
  * The five corners read 105 to 152 uA on the schematic, the extracted bias 8% more at tt, and ff
  * at 1.32 V and 85 C reads 194 uA (206 uA before the bias layout took the schematic's fingers),
  * so 80 to 260 uA leaves room beyond each. A dead bias reads nA,
  * a leg left on 501 uA and half of RB 330 uA (both at tt).
  let ibias_ua = ifinal * 1e6
  if ibias_ua < 80
    let t_copy = 1000
  end
  if ibias_ua > 260
    let t_copy = 1000
  end

  * start-up leg off: under 1% of ID13
  let leg_pct = 100 * ileg_end / id13
  if id13 <= 0
    let leg_pct = 1000
  end
  if leg_pct > 1
    let t_copy = 1000
  end

  let id13_ua = id13 * 1e6
  echo ibias_ua_$copy = $&ibias_ua
  echo id13_ua_$copy = $&id13_ua
  echo leg_pct_$copy = $&leg_pct
  echo t_us_$copy = $&t_copy
  if t_copy > t_worst
    let t_worst = t_copy
  end
end
echo t_us = $&t_worst
.endc
.end
