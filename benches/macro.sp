spuhold macro: reset, calibration at 0.55 V, then a 0.3 to 0.8 V ramp

* The run follows READY: one hold phase for the comparator to turn off, four at the
* calibration level for the residual offset, two to reach the ramp, then one ramp
* sample per cycle. It stops after the
* last sample, so a short calibration makes a short run.
.param ramp_samples = 26
.param ramp_step = 20m
.param t_release = 5.3u
.param t_limit = {t_release + 82u + ramp_samples * 1u + 8u}
.csparam vdd = {vdd}
.csparam ramp_samples = {ramp_samples}
.csparam t_release = {t_release}
.csparam t_limit = {t_limit}

.option klu

.include $ROOT/spice/spuhold.spice
.include $ROOT/spice/cal_logic.spice

* supply, shared with the converter's logic
Vsupply supply 0 {vdd}
Rsupply supply supply_r 1
Lsupply supply_r vdd_shared 1n
Cdecouple vdd_shared 0 200p
Vmacro vdd_shared vdd_macro 0

* clock and reset through kit buffers
Vclock clock_in 0 PULSE(0 {vdd} 0 0.2n 0.2n 0.4998u 1u)
Xclock clock_in 0 0 vdd_shared vdd_shared clk sky130_fd_sc_hd__buf_2
Vreset reset_in 0 PWL(0 0 {t_release} 0 {t_release + 0.2n} {vdd})
Xreset reset_in 0 0 vdd_shared vdd_shared rst_n sky130_fd_sc_hd__buf_2

* microseconds since READY rose after the reset release
Bsince 0 since I = v(ready) > {vdd / 2} && v(rst_n) > {vdd / 2} ? 1 : 0
Csince since 0 1u
Rsince since 0 1T

* input through the front end's 1 kOhm: the calibration level, then the ramp from the
* eighth sample after READY
Binput vin_src 0 V = v(since) < 5.5 ? 0.55 :
+ v(since) < 6.5 ? 0.55 + (v(since) - 5.5) * ({0.3 - 1.5 * ramp_step} - 0.55) :
+ {0.3 - 8 * ramp_step} + v(since) * {ramp_step}
Rinput vin_src vin 1k

* bench current for the bias
Ibias vdd_macro ibias 10u

Xdut vdd_macro 0 vin vout clk rst_n ibias ready err code5 code4 code3 code2 code1 code0 spuhold

* converter's capacitor DAC
Cdac vout 0 1p

* converter's logic: 11 edges in each hold phase and one at the sampling edge
Vstandin standin_in 0 PWL(0 0 0.5005u 0 0.5007u {vdd} 0.540u {vdd} 0.5402u 0 0.580u 0 0.5802u {vdd} 
+ 0.620u {vdd} 0.6202u 0 0.660u 0 0.6602u {vdd} 0.700u {vdd} 0.7002u 0 0.740u 0 0.7402u {vdd} 
+ 0.780u {vdd} 0.7802u 0 0.820u 0 0.8202u {vdd} 0.860u {vdd} 0.8602u 0 0.900u 0 0.9002u {vdd} 
+ 0.940u {vdd} 0.9402u 0 1u 0) r=0
Xstandin standin_in 0 0 vdd_shared vdd_shared standin_out sky130_fd_sc_hd__clkbuf_4
Cstandin standin_out 0 0.5p

.control
set num_threads=1
* The bridges and the co-simulated logic would cut trtol to 1 for the whole circuit,
* which doubles the time points; the analog blocks keep the default of 7.
set xtrtol=7
save v(vin_src) v(vout) v(ready) v(err) v(since) v(xdut.dec) v(xdut.swap) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vmacro)
let since_end = ramp_samples + 7.6
stop when v(since) > $&since_end
tran 100n $&t_limit
let t_end = time[length(time) - 1] - 1n

* calibration
let half = vdd / 2
meas tran t_ready when v(ready) = half rise = 1
let ready_cycles = ceil((t_ready - t_release) / 1u)
echo "ready_cycles = $&ready_cycles"
meas tran err_end find v(err) at = $&t_end
let err_flag = 0
if err_end > half
  let err_flag = 1
end
echo "err = $&err_flag"
let code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  unlet code_bit
  meas tran code_bit find v(code$bit) at = $&t_end
  if code_bit > half
    let code = code + weight
  end
  let weight = weight / 2
end
echo "code = $&code"

* offset before trim: code 32 in reset, end of two hold phases
meas tran before1 find v(vout) at = 3.99u
meas tran before2 find v(vout) at = 4.99u
let offset_before_mv = ((before1 + before2) / 2 - 0.55) * 1000
echo "offset_before_mv = $&offset_before_mv"

* sampling edge that READY follows; the hold phase of each sample ends 0.49 us later
let t_edge = (floor(t_ready / 1u - 0.5) + 0.5) * 1u

* walk: code, swap and held offset at the end of each hold phase, and the decision on it
let t_walk = (floor(t_release / 1u - 0.5) + 0.5) * 1u
while t_walk < t_edge + 2u
  let t_held = t_walk + 0.489u
  let t_decided = t_walk + 0.9u
  unlet held
  unlet decided
  unlet swapped
  meas tran held find v(vout) at = $&t_held
  meas tran decided find v(xdut.dec) at = $&t_decided
  meas tran swapped find v(xdut.swap) at = $&t_held
  let walk_code = 0
  let weight = 32
  foreach bit 5 4 3 2 1 0
    unlet code_bit
    meas tran code_bit find v(code$bit) at = $&t_held
    if code_bit > half
      let walk_code = walk_code + weight
    end
    let weight = weight / 2
  end
  let walk_mv = (held - 0.55) * 1000
  let walk_swap = 0
  if swapped > half
    let walk_swap = 1
  end
  let walk_dec = 0
  if decided > half
    let walk_dec = 1
  end
  echo "walk $&t_walk $&walk_code $&walk_swap $&walk_mv $&walk_dec"
  let t_walk = t_walk + 1u
end

* residual offset: four hold phases, once the comparator has turned off
let residual_sum = 0
let cycle = 2
while cycle <= 5
  let t_held = t_edge + cycle * 1u + 0.489u
  unlet held
  meas tran held find v(vout) at = $&t_held
  let residual_sum = residual_sum + held - 0.55
  let cycle = cycle + 1
end
let residual_signed_mv = residual_sum / 4 * 1000
let residual_offset_mv = abs(residual_signed_mv)
echo "residual_signed_mv = $&residual_signed_mv"
echo "residual_offset_mv = $&residual_offset_mv"

* comparator still running: the second hold phase at the final code, just before READY
let t_running = t_edge - 1u + 0.489u
meas tran held_running find v(vout) at = $&t_running
let comparator_disturbance_mv = (held_running - 0.55) * 1000 - residual_signed_mv
echo "comparator_disturbance_mv = $&comparator_disturbance_mv"

* supply current of the macro over the same four whole cycles
let t_from = t_edge + 2u
let t_to = t_edge + 6u
meas tran supply_current avg i(vmacro) from = $&t_from to = $&t_to
let supply_current_ua = supply_current * 1e6
echo "supply_current_ua = $&supply_current_ua"

* ramp: input at each sampling instant and output at the end of its hold phase
echo "ramp_begin $&ramp_samples $&vdd"
let sample = 0
while sample < ramp_samples
  let t_sample = t_edge + (8 + sample) * 1u + 1n
  let t_held = t_sample + 0.488u
  unlet vin_at
  unlet vout_at
  meas tran vin_at find v(vin_src) at = $&t_sample
  meas tran vout_at find v(vout) at = $&t_held
  let vin_mv = vin_at * 1000
  let vout_mv = vout_at * 1000
  echo "ramp $&sample $&vin_mv $&vout_mv"
  let sample = sample + 1
end
echo "ramp_end"
.endc

.end
