spuhold held offset at a fixed code, comparator running and idle

* Gear integration as in the macro bench, at a tight tolerance, because the default one leaves
* 0.13 to 0.3 mV of numerical noise in the held offset, more than the 0.1 mV judged here.
.option klu
.option method=gear
.option reltol=1e-4

* code, swap, and the fall of CMP_EN 8 ns after a falling edge, where the walk drops it
.param fixed_code = 32
.param fixed_swap = 0
.param fixed_idle_from = 3.508u
.param t_stop = 8u
.csparam vdd = {vdd}
.csparam t_stop = {t_stop}

.include $ROOT/spice/spuhold.spice
.include $ROOT/build/cal_logic_fixed.spice
.include $ROOT/benches/converter.spice

* supply, shared with the converter's logic
Vsupply supply 0 {vdd}
Rsupply supply supply_r 1
Lsupply supply_r vdd_shared 1n
Cdecouple vdd_shared 0 200p
Vmacro vdd_shared vdd_macro 0

* clock through a kit buffer, reset released from the start
Vclock clock_in 0 PULSE(0 {vdd} 0 0.2n 0.2n 0.4998u 1u)
Xclock clock_in 0 0 vdd_shared vdd_shared clk sky130_fd_sc_hd__buf_2
Xreset vdd_shared 0 0 vdd_shared vdd_shared rst_n sky130_fd_sc_hd__buf_2

* input at mid-range through the front end's 1 kOhm
Vinput vin_src 0 0.55
Rinput vin_src vin 1k

* bench current for the bias
Ibias vdd_macro ibias 10u

Xdut vdd_macro 0 vin vout clk rst_n ibias ready err code5 code4 code3 code2 code1 code0 spuhold

* converter: switched DAC on VOUT and its switching logic on the shared supply
Xconverter vdd_shared 0 clk vout converter

.control
set num_threads=1
* The bridges would cut trtol to 1 for the whole circuit; the analog blocks keep the default of 7.
set xtrtol=7
save v(vout) v(xdut.cmp_en)
tran 100n $&t_stop

* held offset at the end of every hold phase, read 1 ns before the rising edge
* The stand-in repeats every two cycles, so each mean below covers both of its cycles.
* Holds 1 and 2 run the comparator, hold 3 carries its turn-off, holds 4 to 7 are idle.
let half = vdd / 2
meas tran enabled_before find v(xdut.cmp_en) at = 2.999u
meas tran enabled_after find v(xdut.cmp_en) at = 4.999u
if enabled_before < half | enabled_after > half
  echo "hold_fixed: CMP_EN did not fall between the running and the idle holds"
  quit 1
end
let running_sum = 0
let idle_sum = 0
let idle_low = 1e6
let idle_high = -1e6
let cycle = 1
while cycle <= 7
  let t_held = cycle * 1u + 0.999u
  unlet held
  meas tran held find v(vout) at = $&t_held
  let held_mv = (held - 0.55) * 1000
  echo "hold $&cycle $&held_mv"
  if cycle <= 2
    let running_sum = running_sum + held_mv
  end
  if cycle >= 4
    let idle_sum = idle_sum + held_mv
    if held_mv < idle_low
      let idle_low = held_mv
    end
    if held_mv > idle_high
      let idle_high = held_mv
    end
  end
  let cycle = cycle + 1
end
let idle_offset_mv = idle_sum / 4
let running_offset_mv = running_sum / 2
let held_offset_spread_mv = idle_high - idle_low
let comparator_disturbance_mv = abs(running_offset_mv - idle_offset_mv)
echo "idle_offset_mv = $&idle_offset_mv"
echo "running_offset_mv = $&running_offset_mv"
echo "held_offset_spread_mv = $&held_offset_spread_mv"
echo "comparator_disturbance_mv = $&comparator_disturbance_mv"
rusage time totiter accept rejected
.endc

.end
