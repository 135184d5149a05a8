pga_ctrl gate netlist on the kit's cell transistors

.include build/logic/pga_ctrl.spice

* Supplies
* The logic has its own source so that its power is read apart from the phase buffers.
Vdd vdd 0 {vdd}
Vctrl vddc 0 {vdd}
Vss vss 0 0

* Phases at 2 MS/s
* p1 10 to 245 ns and p2 260 to 495 ns of each 500 ns period, p1e and p2e falling 3 ns early
Vp1 p1_src 0 PWL(0 0 10n 0 11n {vdd} 244n {vdd} 245n 0 500n 0) r=0
Vp1e p1e_src 0 PWL(0 0 10n 0 11n {vdd} 241n {vdd} 242n 0 500n 0) r=0
Vp2 p2_src 0 PWL(0 0 260n 0 261n {vdd} 494n {vdd} 495n 0 500n 0) r=0
Vp2e p2e_src 0 PWL(0 0 260n 0 261n {vdd} 491n {vdd} 492n 0 500n 0) r=0

* Reset and gain code
* rst_n is released inside p1 of period 3 and asserted again inside p2 of period 10. The code moves
* inside p2 (300 ns into the period) so that a register that follows p2's rising edge, or no edge,
* shows up at the checks. Codes by period: 11 11 11 01 10 11 00 11 01 10 00 10 10.
Vrst rst_src 0 PWL(0 0 1620n 0 1621n {vdd} 5370n {vdd} 5371n 0 5620n 0 5621n {vdd})
Vg1 g1_src 0 PWL(0 {vdd} 1800n {vdd} 1801n 0 2300n 0 2301n {vdd} 3300n {vdd} 3301n 0
+ 3800n 0 3801n {vdd} 4300n {vdd} 4301n 0 4800n 0 4801n {vdd} 5300n {vdd} 5301n 0 5800n 0 5801n {vdd})
Vg0 g0_src 0 PWL(0 {vdd} 2300n {vdd} 2301n 0 2800n 0 2801n {vdd} 3300n {vdd} 3301n 0
+ 3800n 0 3801n {vdd} 4800n {vdd} 4801n 0)

* Input buffers
Xb_p1 p1 p1_src vdd vss sg13g2_buf_2
Xb_p1e p1e p1e_src vdd vss sg13g2_buf_2
Xb_p2 p2 p2_src vdd vss sg13g2_buf_2
Xb_p2e p2e p2e_src vdd vss sg13g2_buf_2
Xb_rst rst_n rst_src vdd vss sg13g2_buf_2
Xb_g1 g1 g1_src vdd vss sg13g2_buf_2
Xb_g0 g0 g0_src vdd vss sg13g2_buf_2

* Device under test
Xdut vddc vss p1 p1e p2 p2e g1 g0 rst_n rs sa sb sc sd va vb vc vd eb ec ed fv fo c1 c2 sh pga_ctrl

* Switch gate loads
* Each output drives TG gates in two samplers and the wire between them.
Crs rs 0 200f
Csa sa 0 200f
Csb sb 0 200f
Csc sc 0 200f
Csd sd 0 200f
Cva va 0 200f
Cvb vb 0 200f
Cvc vc 0 200f
Cvd vd 0 200f
Ceb eb 0 200f
Cec ec 0 200f
Ced ed 0 200f
Cfv fv 0 200f
Cfo fo 0 200f
Cc1 c1 0 200f
Cc2 c2 0 200f
Csh sh 0 200f

.tran 0.5n 6510n

.control
save v(vddc) i(vctrl) p1 p2 rst_n g1 g0 rs sa sb sc sd va vb vc vd eb ec ed fv fo c1 c2 sh
run

let supply = v(vddc)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* Measure output edges
let worst_edge = 0
foreach out rs sa sb sc sd va vb vc vd eb ec ed fv fo c1 c2 sh
  let rise = 1u
  let fall = 1u
  meas tran rise trig v($out) val=$&low rise=1 targ v($out) val=$&high rise=1
  meas tran fall trig v($out) val=$&high fall=1 targ v($out) val=$&low fall=1
  if rise gt worst_edge
    let worst_edge = rise
  end
  if fall gt worst_edge
    let worst_edge = fall
  end
end

* Measure logic power at gain 8
let power = 0
meas tran current avg i(vctrl) from=4000n to=4500n
let power = -current*supply

let worst_edge_ns = worst_edge*1e9
echo "edge_ns = $&worst_edge_ns"
let power_uw = power*1e6
echo "power_uw = $&power_uw"

* Sample every net on a 0.5 ns grid
* linearize makes a new plot, so the threshold is taken again from its supply vector.
linearize
let half = v(vddc)[0]/2

* Check every output against the expected state
* Checks per period: 5 ns after p1 rises, middle of p1, between the phases, 5 ns after p2 rises,
* middle of p2, 5 ns before p2 falls, and 10 ns after it falls. The expected run flag and code
* follow the stimulus alone.
let offsets = 0*vector(7)
let phase1 = 0*vector(7)
let phase1e = 0*vector(7)
let phase2 = 0*vector(7)
let phase2e = 0*vector(7)
let offsets[0] = 30
let offsets[1] = 255
let offsets[2] = 505
let offsets[3] = 530
let offsets[4] = 755
let offsets[5] = 980
let offsets[6] = 1010
let phase1[0] = 1
let phase1[1] = 1
let phase1e[0] = 1
let phase1e[1] = 1
let phase2[3] = 1
let phase2[4] = 1
let phase2[5] = 1
let phase2e[3] = 1
let phase2e[4] = 1
let phase2e[5] = 1
let want = 0*vector(17)
let errors = 0
let checks = 0
let run_flag = 0
let code = 0
let period = 0
while period lt 13
  let check = 0
  while check lt 7
    if check eq 6
      let event = period*1000 + 990
      if rst_n[event] gt half
        let run_flag = 1
        let code = 2*(g1[event] gt half) + (g0[event] gt half)
      end
    end
    let index = period*1000 + offsets[check]
    if rst_n[index] lt half
      let run_flag = 0
      let code = 0
    end
    let p1_on = phase1[check]
    let p2_on = phase2[check]
    let off = 1 - run_flag
    let en_b = code gt 0
    let en_c = code gt 1
    let en_d = code gt 2
    let want[0] = phase1e[check] + off - phase1e[check]*off
    let want[1] = p1_on*run_flag
    let want[2] = p1_on*run_flag*en_b
    let want[3] = p1_on*run_flag*en_c
    let want[4] = p1_on*run_flag*en_d
    let want[5] = run_flag*p2_on
    let want[6] = run_flag*(p2_on + (1 - en_b) - p2_on*(1 - en_b))
    let want[7] = run_flag*(p2_on + (1 - en_c) - p2_on*(1 - en_c))
    let want[8] = run_flag*(p2_on + (1 - en_d) - p2_on*(1 - en_d))
    let want[9] = en_b
    let want[10] = en_c
    let want[11] = en_d
    let want[12] = p1_on + off - p1_on*off
    let want[13] = p2_on + off - p2_on*off
    let want[14] = p1_on + off - p1_on*off
    let want[15] = phase2e[check] + off - phase2e[check]*off
    let want[16] = p1_on + off - p1_on*off
    let position = 0
    foreach out rs sa sb sc sd va vb vc vd eb ec ed fv fo c1 c2 sh
      let got = v($out)[index] gt half
      let expected = want[position]
      let checks = checks + 1
      if got ne expected
        let errors = errors + 1
        let time_ns = index*0.5
        echo "ctrl_gates: $out is $&got at $&time_ns ns, $&expected expected"
      end
      let position = position + 1
    end
    let check = check + 1
  end
  let period = period + 1
end

* Check that the code moves only at p2's falling edge
* Every edge of eb, ec and ed must lie between 490 and 505 ns into its period, unless rst_n is low.
let samples = length(eb)
let grid = vector(samples - 1) + 1
let position = grid - 1000*floor(grid/1000)
let released = rst_n[1,samples - 1] gt half
let outside = ((position lt 980) + (position gt 1010))*released
let code_edges = 0
foreach out eb ec ed
  let level = v($out) gt half
  let change = abs(level[1,samples - 1] - level[0,samples - 2])
  let stray = mean(change*outside)*length(change)
  let code_edges = code_edges + mean(change)*length(change)
  if stray gt 0
    let errors = errors + stray
    echo "ctrl_gates: $out has $&stray edges away from the falling edge of p2"
  end
end

echo "checks = $&checks"
echo "errors = $&errors"
echo "code_edges = $&code_edges"
.endc

.end
