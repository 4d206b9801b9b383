spuhold macro: reset, calibration at 0.55 V, then a sequence of held samples

.option klu

* Gear integration, because the trapezoidal rule rings from one time point to the next on VIN
* and H in hold (about 0.5 mV on VIN), which made the held offset and the comparator's decisions
* alternate from cycle to cycle by up to 1.1 mV.
.option method=gear

.include $ROOT/spice/spuhold.spice
.include $ROOT/spice/cal_logic.spice
.include $ROOT/benches/converter.spice

* supply, shared with the converter's logic
Vsupply supply 0 {vdd}
Rsupply supply supply_r 1
Lsupply supply_r vdd_shared 1n
Cdecouple vdd_shared 0 200p
Vmacro vdd_shared vdd_macro 0

* clock, reset, input sequence and bench current, with their timing
.include $ROOT/benches/macro_stimulus.spice
.param t_limit = {t_release + 82u + (sequence_start + sequence_samples + 1) * 1u}
.csparam vdd = {vdd}
.csparam sequence_samples = {sequence_samples}
.csparam sequence_start = {sequence_start}
.csparam t_release = {t_release}
.csparam t_limit = {t_limit}

* end of the run: after the last sample of the sequence, or six cycles after READY in a run
* that reads the residual offset alone (see macro_stimulus.spice)
Bend run_end 0 V = v(since) - (v(whole) > 0.5 ? {sequence_start + sequence_samples - 0.45} : 6.05)
Rend run_end 0 1T

Xdut vdd_macro 0 vin vout clk rst_n ibias ready err code5 code4 code3 code2 code1 code0 spuhold

* converter: switched DAC on VOUT and its switching logic on the shared supply
Xconverter vdd_shared 0 clk vout converter

.control
set num_threads=1
* The bridges and the co-simulated logic would cut trtol to 1 for the whole circuit,
* which doubles the time points. The analog blocks keep the default of 7.
set xtrtol=7
save v(vin_src) v(vout) v(ready) v(err) v(since) v(whole) v(run_end) v(xdut.dec) v(xdut.swap) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vmacro)
* the 63 trim lines, whose names hold brackets and are saved one at a time
let unit = 0
while unit < 63
  save "xdut.trim_b[$&unit]"
  let unit = unit + 1
end
stop when v(run_end) > 0
tran 100n $&t_limit
let t_end = time[length(time) - 1] - 1n
let whole_run = v(whole)[length(time) - 1]
echo "bench: stopped at $&t_end s"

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

* the code on the CODE pins over the whole run, and the number of trim lines that differ from its
* thermometer (unit u is selected, its TRIM_B line low, when u < code)
let code_v = 32 * (v(code5) gt half) + 16 * (v(code4) gt half) + 8 * (v(code3) gt half)
+ + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
let lines_wrong_v = 0 * time
let unit = 0
while unit < 63
  let lines_wrong_v = lines_wrong_v + ((("xdut.trim_b[$&unit]") lt half) ne (code_v gt $&unit))
  let unit = unit + 1
end
meas tran code_read find code_v at = $&t_end
let code = code_read
echo "code = $&code"

* trim lines against the code on the CODE pins, 400 ns after READY rises
let t_lines = t_ready + 400n
meas tran lines_wrong_read find lines_wrong_v at = $&t_lines
let trim_lines_wrong = lines_wrong_read
echo "trim_lines_wrong = $&trim_lines_wrong"

* offset before trim: code 32, the two hold phases before the first step
* Each hold phase is read 1 ns before the rising edge, where the DAC's switch opens.
meas tran before1 find v(vout) at = 3.999u
meas tran before2 find v(vout) at = 4.999u
let offset_before_mv = ((before1 + before2) / 2 - 0.55) * 1000
echo "offset_before_mv = $&offset_before_mv"

* sampling edge that READY follows
let t_edge = (floor(t_ready / 1u - 0.5) + 0.5) * 1u

* walk: code, swap and held offset at the end of each hold phase, and the decision on it
let t_walk = (floor(t_release / 1u - 0.5) + 0.5) * 1u
while t_walk < t_edge + 2u
  let t_held = t_walk + 0.499u
  let t_decided = t_walk + 0.9u
  unlet held
  unlet decided
  unlet swapped
  meas tran held find v(vout) at = $&t_held
  meas tran decided find v(xdut.dec) at = $&t_decided
  meas tran swapped find v(xdut.swap) at = $&t_held
  unlet walk_code
  meas tran walk_code find code_v at = $&t_held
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

* residual offset and its spread: four hold phases once the comparator is off
* The first hold phase after READY still carries the comparator's turn-off, so it is skipped.
let residual_sum = 0
let held_low = 1e6
let held_high = -1e6
let cycle = 2
while cycle <= 5
  let t_held = t_edge + cycle * 1u + 0.499u
  unlet held
  meas tran held find v(vout) at = $&t_held
  let held_mv = (held - 0.55) * 1000
  echo "residual $&cycle $&held_mv"
  let residual_sum = residual_sum + held_mv
  if held_mv < held_low
    let held_low = held_mv
  end
  if held_mv > held_high
    let held_high = held_mv
  end
  let cycle = cycle + 1
end
let residual_signed_mv = residual_sum / 4
let residual_offset_mv = abs(residual_signed_mv)
let held_offset_spread_mv = held_high - held_low
echo "residual_signed_mv = $&residual_signed_mv"
echo "residual_offset_mv = $&residual_offset_mv"
echo "held_offset_spread_mv = $&held_offset_spread_mv"

* comparator still running: the last hold phase at the final code before READY
let t_running = t_edge - 1u + 0.499u
meas tran held_running find v(vout) at = $&t_running
let comparator_disturbance_mv = (held_running - 0.55) * 1000 - residual_signed_mv
echo "comparator_disturbance_mv = $&comparator_disturbance_mv"

* supply current of the macro over the same four whole cycles
let t_from = t_edge + 2u
let t_to = t_edge + 6u
meas tran supply_current avg i(vmacro) from = $&t_from to = $&t_to
let supply_current_ua = supply_current * 1e6
echo "supply_current_ua = $&supply_current_ua"

* sequence: input at each sampling instant and output at the end of its hold phase
if whole_run < 0.5
  echo "sequence_skipped: a mismatch sample away from the typical corner reads the residual offset alone"
  let sequence_samples = 0
else
  echo "sequence_begin $&sequence_samples $&vdd 550"
end
let sample = 0
while sample < sequence_samples
  let t_sample = t_edge + (sequence_start + sample) * 1u + 1n
  let t_held = t_edge + (sequence_start + sample) * 1u + 0.499u
  unlet vin_at
  unlet vout_at
  meas tran vin_at find v(vin_src) at = $&t_sample
  meas tran vout_at find v(vout) at = $&t_held
  let vin_mv = vin_at * 1000
  let vout_mv = vout_at * 1000
  echo "sample $&sample $&vin_mv $&vout_mv"
  let sample = sample + 1
end
if whole_run > 0.5
  echo "sequence_end"
end
rusage time totiter accept rejected
.endc

.end
