spuhold calibration logic view: the co-simulated walk clocked by the clock generator

* The macro's view of the calibration logic (spice/cal_logic.spice) must step the code once on each
* logic clock edge, and its 63 trim lines must be the thermometer of the code, wherever the solver
* puts its time points. Here the clock generator drives it as in the macro: CLK through a kit buffer
* on a supply fed through 1 Ohm, CMP_EN fed back from the logic, and RST_N through a kit buffer.
* DEC comes through a kit buffer too: low for a walk that must climb one code a clock from the reset
* code to 63, then, after a second reset, high for a walk that must fall one code a clock to 0.
* fine = 0 runs the macro bench's own solver settings (Gear, default tolerance, 100 ns step),
* fine = 1 reltol 1e-4 with a largest step of 5 ns.

.option klu
.option method=gear

.include $ROOT/spice/cal_logic.spice

.param fine = 0
.param t_release = 1.2u
.param t_reset2 = 40.2u
.param t_release2 = 41.2u
.param t_stop = 80u
.csparam fine = {fine}
.csparam t_reset2 = {t_reset2}
.csparam t_stop = {t_stop}

* supply, as the macro bench has it
Vsupply supply 0 {vdd}
Rsupply supply supply_r 1
Lsupply supply_r vdd 1n
Cdecouple vdd 0 200p

* clock, reset and decision through kit buffers
Vclock clock_in 0 PULSE(0 {vdd} 0 0.2n 0.2n 0.4998u 1u)
Xclock clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Vreset reset_in 0 PWL(0 0 {t_release} 0 {t_release + 0.2n} {vdd} {t_reset2} {vdd} {t_reset2 + 0.2n} 0
+ {t_release2} 0 {t_release2 + 0.2n} {vdd})
Xreset reset_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Vdecide decide_in 0 PWL(0 0 {t_reset2 + 0.3u} 0 {t_reset2 + 0.3u + 0.2n} {vdd})
Xdecide decide_in 0 0 vdd vdd dec sky130_fd_sc_hd__buf_1

* clock generator and the logic, wired as in the macro
Xclockgen vdd 0 clk cmp_en trk trk_b bot cmpclk lclk clockgen
* estimated loads of the sampling switch, its complement, the bottom plate and the comparator
Ctrk trk 0 100f
Ctrk_b trk_b 0 100f
Cbot bot 0 200f
Ccmpclk cmpclk 0 20f

Xlogic vdd 0 lclk rst_n dec
+ t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40
+ t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17
+ t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ code5 code4 code3 code2 code1 code0 swap cmp_en ready err
+ cal_logic

.control
set num_threads=1
* The bridges and the co-simulated logic would cut trtol to 1, as in the macro bench.
set xtrtol=7
if fine > 0.5
  option reltol=1e-4
  let t_max = 5n
  echo "settings: Gear, reltol 1e-4, largest step 5 ns"
else
  let t_max = 100n
  echo "settings: Gear, default tolerance, 100 ns step"
end
tran 100n $&t_stop 0 $&t_max
let half = v(vdd)[0] / 2

* the code on the CODE pins over the whole run, and the number of trim lines that differ from its
* thermometer (unit u is selected, its line low, when u < code)
let code_v = 32 * (v(code5) gt half) + 16 * (v(code4) gt half) + 8 * (v(code3) gt half)
+ + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
let lines_wrong_v = 0 * time
let unit = 0
while unit < 63
  let lines_wrong_v = lines_wrong_v + ((v(t$&unit) lt half) ne (code_v gt $&unit))
  let unit = unit + 1
end

* every logic clock edge: the code 50 ns before and 50 ns after it, and the trim lines 400 ns after it
* The clock's falling edges lie at 0.5 us + k us, and LCLK follows each by about 8 ns, so the run
* holds 79 of them. A missing edge fails its measure and voids the run.
let edges = 79
let edge = 1
let step_max = 0
let wrong_edges = 0
let wrong_lines_total = 0
echo "edge: number, time in ns, code before, code after, lines that differ from the thermometer"
while edge <= edges
  unlet t_edge
  unlet code_before
  unlet code_after
  unlet wrong_lines
  meas tran t_edge when v(lclk) = half rise = $&edge
  let t_before = t_edge - 50n
  let t_after = t_edge + 50n
  let t_lines = t_edge + 400n
  meas tran code_before find code_v at = $&t_before
  meas tran code_after find code_v at = $&t_after
  meas tran wrong_lines find lines_wrong_v at = $&t_lines
  let step = abs(code_after - code_before)
  if step > step_max
    let step_max = step
  end
  if wrong_lines > 0
    let wrong_edges = wrong_edges + 1
  end
  let wrong_lines_total = wrong_lines_total + wrong_lines
  let t_edge_ns = t_edge * 1e9
  echo "edge $&edge $&t_edge_ns $&code_before $&code_after $&wrong_lines"
  let edge = edge + 1
end

* each walk must end at its rail
let t_climb_end = t_reset2 - 0.1u
let t_fall_end = t_stop - 0.1u
meas tran climb_end find code_v at = $&t_climb_end
meas tran fall_end find code_v at = $&t_fall_end
let climb_end_code = climb_end
let fall_end_code = fall_end
echo "climb_end_code = $&climb_end_code"
echo "fall_end_code = $&fall_end_code"
echo "wrong_trim_lines_total = $&wrong_lines_total"
echo "code_step_max = $&step_max"
echo "trim_mismatch_edges = $&wrong_edges"
rusage time totiter accept rejected
.endc

.end
