Sampler switch on-resistance

* supplies and bias levels
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vvcmi vcmi 0 0.3
vsweep sweep 0 dc {vdd/2} ac 1

* one sampler per switch path, controls tied to vdd or vss
* ports: vdd vss in vcm vcmi sum out ja jb jc jd rs sa sb sc sd va vb vc vd eb ec ed fv fo
xina vdd 0 sweep mid vcmi sum1 mid mid mid mid mid 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 sampler
xinb vdd 0 sweep mid vcmi sum2 mid mid mid mid mid 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 sampler
xinc vdd 0 sweep mid vcmi sum3 mid mid mid mid mid 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 sampler
xind vdd 0 sweep mid vcmi sum4 mid mid mid mid mid 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 sampler
xvca vdd 0 mid mid vcmi sum5 mid sweep mid mid mid 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 sampler
xvcb vdd 0 mid mid vcmi sum6 mid mid sweep mid mid 0 0 0 0 0 0 vdd 0 0 vdd 0 0 0 0 sampler
xvcc vdd 0 mid mid vcmi sum7 mid mid mid sweep mid 0 0 0 0 0 0 0 vdd 0 0 vdd 0 0 0 sampler
xvcd vdd 0 mid mid vcmi sum8 mid mid mid mid sweep 0 0 0 0 0 0 0 0 vdd 0 0 vdd 0 0 sampler
xfv vdd 0 mid sweep vcmi sum9 mid mid mid mid mid 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sampler
xfo vdd 0 mid mid vcmi sum10 sweep mid mid mid mid 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd sampler

* summing nodes held at vcmi, current sensed here
vsum1 sum1 vcmi 0
vsum2 sum2 vcmi 0
vsum3 sum3 vcmi 0
vsum4 sum4 vcmi 0
vsum5 sum5 vcmi 0
vsum6 sum6 vcmi 0
vsum7 sum7 vcmi 0
vsum8 sum8 vcmi 0
vsum9 sum9 vcmi 0
vsum10 sum10 vcmi 0

.control
set num_threads=1
op
let half = v(mid)
setplot const
let center = op1.half
let steps = 60
let frequency = 100e6
let omega = 2*pi*frequency
let tau_max = vector(10)*0 - 1
let tau_min = vector(10)*0 + 1
let unit_c = 0

* Take tau as Re(Z) times C of one small-signal run at 100 MHz, with Z seen from the held summing
* node. It includes the channel and junction load on the bottom plate, so it reads above Ron Cu.
* Start from -1 so that a path never measured fails.

* step the switch voltage over vcm +-0.3 V
let point = 0
while point <= steps
  let level = center - 0.3 + 0.6*point/steps
  alter vsweep dc = $&level
  ac lin 1 $&frequency $&frequency
  let path = 0
  foreach branch vsum1#branch vsum2#branch vsum3#branch vsum4#branch vsum5#branch vsum6#branch vsum7#branch vsum8#branch vsum9#branch vsum10#branch
    let impedance = 1/$branch
    let capacitance = -1/(omega*imag(impedance))
    let tau = real(impedance)*capacitance
    if tau > tau_max[path]
      let tau_max[path] = tau
    end
    if tau < tau_min[path]
      let tau_min[path] = tau
    end
    if path = 0
      if point = steps/2
        let unit_c = capacitance
      end
    end
    let path = path + 1
  end
  let point = point + 1
end

* report per path, then the worst
let tau_ns = tau_max/1e-9
let spread_ns = (tau_max - tau_min)/1e-9
let unit_ff = unit_c/1e-15
echo "cu_ff = $&unit_ff"
let worst_tau = vecmax(tau_ns)
let input_spread = vector(4)
let input_spread[0] = spread_ns[0]
let input_spread[1] = spread_ns[1]
let input_spread[2] = spread_ns[2]
let input_spread[3] = spread_ns[3]
let worst_spread = vecmax(input_spread)
let tau_in = tau_ns[0]
let tau_vcm = tau_ns[4]
let tau_fv = tau_ns[8]
let tau_fo = tau_ns[9]
let spread_fo = spread_ns[9]
echo "tau_in_ns = $&tau_in"
echo "tau_vcm_ns = $&tau_vcm"
echo "tau_fv_ns = $&tau_fv"
echo "tau_fo_ns = $&tau_fo"
echo "dtau_fo_ns = $&spread_fo"
echo "tau_unit_ns = $&worst_tau"
echo "dtau_in_ns = $&worst_spread"
.endc
.end
