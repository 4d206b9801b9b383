bootstrapped sampler with hold capacitor, pedestal and on-resistance
.param vin=0.55
.options reltol=1e-5 abstol=1e-14 chgtol=1e-17

* feed the supply through its package
vsupply supply 0 dc {vdd} ac 0
rsupply supply supply_l 1
lsupply supply_l vdda 1n
cdecouple vdda 0 200p

* drive the input through the source impedance
vsource source 0 {vin}
rsource source vin 1k

* generate the phases through kit cells
* The falling CLK edge is at 600 ns, so BOT is low from 601 to 606 ns and TRK falls at 602.5 ns.
vtrack_in track_in 0 pulse(0 {vdd} 120n 0.1n 0.1n 482.4n 1u)
vbottom_in bottom_in 0 pulse({vdd} 0 601n 0.1n 0.1n 4.9n 1u)
xtrack track_in 0 0 vdda vdda trk sky130_fd_sc_hd__buf_2
xtrack_b track_in 0 0 vdda vdda trk_b sky130_fd_sc_hd__inv_2
xbottom bottom_in 0 0 vdda vdda bot sky130_fd_sc_hd__buf_2

* place the sampler and the hold capacitor
xsampler vdda 0 vin h trk trk_b sampler
xhold h b bot 0 holdcap

* load H with the buffer input estimate
* The 1 GOhm path only sets the operating point of H for the .ac in hold.
cbuffer_est h well 0.3p
vwell well 0 1.55
rdc h source 1G

* inject a test current into H late in the third track phase
itest 0 h dc 0 ac 0 pwl(0 0 2300n 0 2310n 10u 2560n 10u 2570n 0)

.ic v(h)=0

.control
set num_threads=1
save v(h) v(vin) v(source) v(b) v(trk) v(bot) v(xsampler.g) v(xsampler.cbp) v(xsampler.cbn) v(xsampler.np) v(xsampler.x) v(vdda) v(trk_b)

* measure held error, settling and on-resistance at each input
compose levels values 0.3 0.55 0.8
let pedestal_all = vector(3)
let settle_all = vector(3)
let ron_all = vector(3)
let droop_all = vector(3)
let stress_all = vector(3)
foreach index 0 1 2
  let level = levels[$index]
  alterparam vin = $&level
  reset
  tran 0.1n 2600n 0 0.5n
  meas tran held_first find v(h) at=1110n
  meas tran held_start find v(h) at=1615n
  meas tran held_second find v(h) at=2110n
  let drop = v(h) - v(vin)
  meas tran offset_before find drop at=2290n
  meas tran offset_during find drop at=2540n
  let pedestal_all[$index] = (held_second - level) * 1e3
  let settle_all[$index] = abs(held_first - held_second) * 1e6
  let ron_all[$index] = (offset_during - offset_before) / 10u
  let droop_all[$index] = abs(held_second - held_start) * 1e6

  * find the largest voltage across two terminals of a boosted device
  let gate = v(xsampler.g)
  let boost = v(xsampler.cbp)
  let bottom = v(xsampler.cbn)
  let gate_p = v(xsampler.np)
  let pairs = vector(11)
  let pairs[0] = vecmax(abs(boost - v(vdda)))
  let pairs[1] = vecmax(abs(boost - gate))
  let pairs[2] = vecmax(abs(boost - gate_p))
  let pairs[3] = vecmax(abs(gate_p - bottom))
  let pairs[4] = vecmax(abs(gate - bottom))
  let pairs[5] = vecmax(abs(gate - v(xsampler.x)))
  let pairs[6] = vecmax(abs(gate - v(vin)))
  let pairs[7] = vecmax(abs(gate - v(h)))
  let pairs[8] = vecmax(abs(boost - v(trk)))
  let pairs[9] = vecmax(abs(gate - v(vdda)))
  let pairs[10] = vecmax(abs(gate_p - gate))
  let stress_all[$index] = vecmax(pairs)
  let pedestal_now = pedestal_all[$index]
  let settle_now = settle_all[$index]
  let ron_now = ron_all[$index]
  let droop_now = droop_all[$index]
  let stress_now = stress_all[$index]
  echo "input $&level V: pedestal $&pedestal_now mV, settling $&settle_now uV, droop $&droop_now uV, Ron $&ron_now Ohm, stress $&stress_now V"
  echo "terminal pairs $&pairs"
end

* report the figures over the inputs
let pedestal_low = pedestal_all[0]
let pedestal_mid = pedestal_all[1]
let pedestal_high = pedestal_all[2]
let span = vecmax(pedestal_all) - vecmin(pedestal_all)
let settle_max = vecmax(settle_all)
let ron_max = vecmax(ron_all)
let droop_max = vecmax(droop_all)
let stress_max = vecmax(stress_all)
echo "pedestal_low_mv = $&pedestal_low"
echo "pedestal_mv = $&pedestal_mid"
echo "pedestal_high_mv = $&pedestal_high"
echo "pedestal_span_mv = $&span"
echo "settle_error_uv = $&settle_max"
echo "ron_ohm = $&ron_max"
echo "droop_uv = $&droop_max"
echo "stress_max_v = $&stress_max"

* measure the capacitance from H to VDD in hold
alterparam vin = 0.55
reset
alter vsupply acmag=1
ac lin 1 100k 100k
let ripple_h = mag(v(h) / v(vdda))
set ripple = "$&ripple_h"
alter vsupply acmag=0
alter itest acmag=1
ac lin 1 100k 100k
let c_h = 1 / (2 * pi * 100e3 * mag(v(h)))
let cvdd = $ripple * c_h * 1e15
let c_h_pf = c_h * 1e12
echo "ch_total_pf = $&c_h_pf"
echo "cvdd_h_ff = $&cvdd"
.endc
.end
