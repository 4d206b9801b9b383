start-up of the bias and the hold buffer
* Supply ramps of 100 ns and 100 us, input at both ends of its range

.param code=32 vin=0.3 rise=100n

* supply ramp through the package and its decoupling
Vsupply vsupply 0 pwl(0 0 {rise} {vdd})
Rsupply vsupply vsupply_r 1
Lsupply vsupply_r vdd 1n
Csupply vdd 0 200p

* bias and buffer in unity gain
Ibias vdd ibias 10u
Xbias vdd 0 ibias vbp vbn vnw bias
Vin vin 0 {vin}
Rin vin inp 1k
* hold phase from kit cells: track off, bottom plate grounded
Vlow low 0 0
Xtrk low 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
Xtrk_b low 0 0 vdd vdd trk_b sky130_fd_sc_hd__inv_2
Xbot low 0 0 vdd vdd bot sky130_fd_sc_hd__inv_2
Xdut vdd 0 vin inp out out trk trk_b bot vbp vbn vnw trim_b62 trim_b61 trim_b60 trim_b59 trim_b58 trim_b57 trim_b56 trim_b55 trim_b54 trim_b53 trim_b52 trim_b51 trim_b50 trim_b49 trim_b48 trim_b47 trim_b46 trim_b45 trim_b44 trim_b43 trim_b42 trim_b41 trim_b40 trim_b39 trim_b38 trim_b37 trim_b36 trim_b35 trim_b34 trim_b33 trim_b32 trim_b31 trim_b30 trim_b29 trim_b28 trim_b27 trim_b26 trim_b25 trim_b24 trim_b23 trim_b22 trim_b21 trim_b20 trim_b19 trim_b18 trim_b17 trim_b16 trim_b15 trim_b14 trim_b13 trim_b12 trim_b11 trim_b10 trim_b9 trim_b8 trim_b7 trim_b6 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 spuhold_core
Cload out 0 1p

* mid-scale code through the logic's output inverters, its levels following the supply
Ecode0 code0 0 vdd 0 {code > 0 ? 1 : 0}
Ecode1 code1 0 vdd 0 {code > 1 ? 1 : 0}
Ecode2 code2 0 vdd 0 {code > 2 ? 1 : 0}
Ecode3 code3 0 vdd 0 {code > 3 ? 1 : 0}
Ecode4 code4 0 vdd 0 {code > 4 ? 1 : 0}
Ecode5 code5 0 vdd 0 {code > 5 ? 1 : 0}
Ecode6 code6 0 vdd 0 {code > 6 ? 1 : 0}
Ecode7 code7 0 vdd 0 {code > 7 ? 1 : 0}
Ecode8 code8 0 vdd 0 {code > 8 ? 1 : 0}
Ecode9 code9 0 vdd 0 {code > 9 ? 1 : 0}
Ecode10 code10 0 vdd 0 {code > 10 ? 1 : 0}
Ecode11 code11 0 vdd 0 {code > 11 ? 1 : 0}
Ecode12 code12 0 vdd 0 {code > 12 ? 1 : 0}
Ecode13 code13 0 vdd 0 {code > 13 ? 1 : 0}
Ecode14 code14 0 vdd 0 {code > 14 ? 1 : 0}
Ecode15 code15 0 vdd 0 {code > 15 ? 1 : 0}
Ecode16 code16 0 vdd 0 {code > 16 ? 1 : 0}
Ecode17 code17 0 vdd 0 {code > 17 ? 1 : 0}
Ecode18 code18 0 vdd 0 {code > 18 ? 1 : 0}
Ecode19 code19 0 vdd 0 {code > 19 ? 1 : 0}
Ecode20 code20 0 vdd 0 {code > 20 ? 1 : 0}
Ecode21 code21 0 vdd 0 {code > 21 ? 1 : 0}
Ecode22 code22 0 vdd 0 {code > 22 ? 1 : 0}
Ecode23 code23 0 vdd 0 {code > 23 ? 1 : 0}
Ecode24 code24 0 vdd 0 {code > 24 ? 1 : 0}
Ecode25 code25 0 vdd 0 {code > 25 ? 1 : 0}
Ecode26 code26 0 vdd 0 {code > 26 ? 1 : 0}
Ecode27 code27 0 vdd 0 {code > 27 ? 1 : 0}
Ecode28 code28 0 vdd 0 {code > 28 ? 1 : 0}
Ecode29 code29 0 vdd 0 {code > 29 ? 1 : 0}
Ecode30 code30 0 vdd 0 {code > 30 ? 1 : 0}
Ecode31 code31 0 vdd 0 {code > 31 ? 1 : 0}
Ecode32 code32 0 vdd 0 {code > 32 ? 1 : 0}
Ecode33 code33 0 vdd 0 {code > 33 ? 1 : 0}
Ecode34 code34 0 vdd 0 {code > 34 ? 1 : 0}
Ecode35 code35 0 vdd 0 {code > 35 ? 1 : 0}
Ecode36 code36 0 vdd 0 {code > 36 ? 1 : 0}
Ecode37 code37 0 vdd 0 {code > 37 ? 1 : 0}
Ecode38 code38 0 vdd 0 {code > 38 ? 1 : 0}
Ecode39 code39 0 vdd 0 {code > 39 ? 1 : 0}
Ecode40 code40 0 vdd 0 {code > 40 ? 1 : 0}
Ecode41 code41 0 vdd 0 {code > 41 ? 1 : 0}
Ecode42 code42 0 vdd 0 {code > 42 ? 1 : 0}
Ecode43 code43 0 vdd 0 {code > 43 ? 1 : 0}
Ecode44 code44 0 vdd 0 {code > 44 ? 1 : 0}
Ecode45 code45 0 vdd 0 {code > 45 ? 1 : 0}
Ecode46 code46 0 vdd 0 {code > 46 ? 1 : 0}
Ecode47 code47 0 vdd 0 {code > 47 ? 1 : 0}
Ecode48 code48 0 vdd 0 {code > 48 ? 1 : 0}
Ecode49 code49 0 vdd 0 {code > 49 ? 1 : 0}
Ecode50 code50 0 vdd 0 {code > 50 ? 1 : 0}
Ecode51 code51 0 vdd 0 {code > 51 ? 1 : 0}
Ecode52 code52 0 vdd 0 {code > 52 ? 1 : 0}
Ecode53 code53 0 vdd 0 {code > 53 ? 1 : 0}
Ecode54 code54 0 vdd 0 {code > 54 ? 1 : 0}
Ecode55 code55 0 vdd 0 {code > 55 ? 1 : 0}
Ecode56 code56 0 vdd 0 {code > 56 ? 1 : 0}
Ecode57 code57 0 vdd 0 {code > 57 ? 1 : 0}
Ecode58 code58 0 vdd 0 {code > 58 ? 1 : 0}
Ecode59 code59 0 vdd 0 {code > 59 ? 1 : 0}
Ecode60 code60 0 vdd 0 {code > 60 ? 1 : 0}
Ecode61 code61 0 vdd 0 {code > 61 ? 1 : 0}
Ecode62 code62 0 vdd 0 {code > 62 ? 1 : 0}
Xinv0 code0 0 0 vdd vdd trim_b0 sky130_fd_sc_hd__inv_1
Xinv1 code1 0 0 vdd vdd trim_b1 sky130_fd_sc_hd__inv_1
Xinv2 code2 0 0 vdd vdd trim_b2 sky130_fd_sc_hd__inv_1
Xinv3 code3 0 0 vdd vdd trim_b3 sky130_fd_sc_hd__inv_1
Xinv4 code4 0 0 vdd vdd trim_b4 sky130_fd_sc_hd__inv_1
Xinv5 code5 0 0 vdd vdd trim_b5 sky130_fd_sc_hd__inv_1
Xinv6 code6 0 0 vdd vdd trim_b6 sky130_fd_sc_hd__inv_1
Xinv7 code7 0 0 vdd vdd trim_b7 sky130_fd_sc_hd__inv_1
Xinv8 code8 0 0 vdd vdd trim_b8 sky130_fd_sc_hd__inv_1
Xinv9 code9 0 0 vdd vdd trim_b9 sky130_fd_sc_hd__inv_1
Xinv10 code10 0 0 vdd vdd trim_b10 sky130_fd_sc_hd__inv_1
Xinv11 code11 0 0 vdd vdd trim_b11 sky130_fd_sc_hd__inv_1
Xinv12 code12 0 0 vdd vdd trim_b12 sky130_fd_sc_hd__inv_1
Xinv13 code13 0 0 vdd vdd trim_b13 sky130_fd_sc_hd__inv_1
Xinv14 code14 0 0 vdd vdd trim_b14 sky130_fd_sc_hd__inv_1
Xinv15 code15 0 0 vdd vdd trim_b15 sky130_fd_sc_hd__inv_1
Xinv16 code16 0 0 vdd vdd trim_b16 sky130_fd_sc_hd__inv_1
Xinv17 code17 0 0 vdd vdd trim_b17 sky130_fd_sc_hd__inv_1
Xinv18 code18 0 0 vdd vdd trim_b18 sky130_fd_sc_hd__inv_1
Xinv19 code19 0 0 vdd vdd trim_b19 sky130_fd_sc_hd__inv_1
Xinv20 code20 0 0 vdd vdd trim_b20 sky130_fd_sc_hd__inv_1
Xinv21 code21 0 0 vdd vdd trim_b21 sky130_fd_sc_hd__inv_1
Xinv22 code22 0 0 vdd vdd trim_b22 sky130_fd_sc_hd__inv_1
Xinv23 code23 0 0 vdd vdd trim_b23 sky130_fd_sc_hd__inv_1
Xinv24 code24 0 0 vdd vdd trim_b24 sky130_fd_sc_hd__inv_1
Xinv25 code25 0 0 vdd vdd trim_b25 sky130_fd_sc_hd__inv_1
Xinv26 code26 0 0 vdd vdd trim_b26 sky130_fd_sc_hd__inv_1
Xinv27 code27 0 0 vdd vdd trim_b27 sky130_fd_sc_hd__inv_1
Xinv28 code28 0 0 vdd vdd trim_b28 sky130_fd_sc_hd__inv_1
Xinv29 code29 0 0 vdd vdd trim_b29 sky130_fd_sc_hd__inv_1
Xinv30 code30 0 0 vdd vdd trim_b30 sky130_fd_sc_hd__inv_1
Xinv31 code31 0 0 vdd vdd trim_b31 sky130_fd_sc_hd__inv_1
Xinv32 code32 0 0 vdd vdd trim_b32 sky130_fd_sc_hd__inv_1
Xinv33 code33 0 0 vdd vdd trim_b33 sky130_fd_sc_hd__inv_1
Xinv34 code34 0 0 vdd vdd trim_b34 sky130_fd_sc_hd__inv_1
Xinv35 code35 0 0 vdd vdd trim_b35 sky130_fd_sc_hd__inv_1
Xinv36 code36 0 0 vdd vdd trim_b36 sky130_fd_sc_hd__inv_1
Xinv37 code37 0 0 vdd vdd trim_b37 sky130_fd_sc_hd__inv_1
Xinv38 code38 0 0 vdd vdd trim_b38 sky130_fd_sc_hd__inv_1
Xinv39 code39 0 0 vdd vdd trim_b39 sky130_fd_sc_hd__inv_1
Xinv40 code40 0 0 vdd vdd trim_b40 sky130_fd_sc_hd__inv_1
Xinv41 code41 0 0 vdd vdd trim_b41 sky130_fd_sc_hd__inv_1
Xinv42 code42 0 0 vdd vdd trim_b42 sky130_fd_sc_hd__inv_1
Xinv43 code43 0 0 vdd vdd trim_b43 sky130_fd_sc_hd__inv_1
Xinv44 code44 0 0 vdd vdd trim_b44 sky130_fd_sc_hd__inv_1
Xinv45 code45 0 0 vdd vdd trim_b45 sky130_fd_sc_hd__inv_1
Xinv46 code46 0 0 vdd vdd trim_b46 sky130_fd_sc_hd__inv_1
Xinv47 code47 0 0 vdd vdd trim_b47 sky130_fd_sc_hd__inv_1
Xinv48 code48 0 0 vdd vdd trim_b48 sky130_fd_sc_hd__inv_1
Xinv49 code49 0 0 vdd vdd trim_b49 sky130_fd_sc_hd__inv_1
Xinv50 code50 0 0 vdd vdd trim_b50 sky130_fd_sc_hd__inv_1
Xinv51 code51 0 0 vdd vdd trim_b51 sky130_fd_sc_hd__inv_1
Xinv52 code52 0 0 vdd vdd trim_b52 sky130_fd_sc_hd__inv_1
Xinv53 code53 0 0 vdd vdd trim_b53 sky130_fd_sc_hd__inv_1
Xinv54 code54 0 0 vdd vdd trim_b54 sky130_fd_sc_hd__inv_1
Xinv55 code55 0 0 vdd vdd trim_b55 sky130_fd_sc_hd__inv_1
Xinv56 code56 0 0 vdd vdd trim_b56 sky130_fd_sc_hd__inv_1
Xinv57 code57 0 0 vdd vdd trim_b57 sky130_fd_sc_hd__inv_1
Xinv58 code58 0 0 vdd vdd trim_b58 sky130_fd_sc_hd__inv_1
Xinv59 code59 0 0 vdd vdd trim_b59 sky130_fd_sc_hd__inv_1
Xinv60 code60 0 0 vdd vdd trim_b60 sky130_fd_sc_hd__inv_1
Xinv61 code61 0 0 vdd vdd trim_b61 sky130_fd_sc_hd__inv_1
Xinv62 code62 0 0 vdd vdd trim_b62 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(out) v(vnw) v(vdd)
let settle_us = 0
let worst = 0

* An offset beyond the trim range at code 32 cannot be calibrated out, so a final OUT further than
* this from VIN is a failed start, whatever its timing.
let trim_range = 11e-3

* run the four cases: 100 ns and 100 us ramps, 0.3 V and 0.8 V in
compose rises values 100n 100n 100u 100u
compose inputs values 0.3 0.8 0.3 0.8
foreach case 0 1 2 3
  let rise_now = rises[$case]
  let vin_now = inputs[$case]
  alterparam rise = $&rise_now
  alterparam vin = $&vin_now
  reset
  if rise_now < 1u
    tran 5n 40u 0 20n uic
  else
    tran 20n 140u 0 50n uic
  end

  * time the supply, then the last excursion of OUT and VNW outside their bands
  let last = length(time) - 1
  let window = time[last]
  let supply_ok = 1.71
  if v(vdd)[last] - 0.002 < supply_ok
    let supply_ok = v(vdd)[last] - 0.002
  end
  meas tran supply_time when v(vdd)=$&supply_ok rise=1
  let out_error = abs(v(out) - v(out)[last])
  let well_error = abs(v(vnw) - v(vnw)[last])
  let out_late = vecmax((out_error gt 1e-3) * time)
  let well_late = vecmax((well_error gt 10e-3) * time)
  let worst = out_late
  if well_late > worst
    let worst = well_late
  end
  let case_us = (worst - supply_time) * 1e6
  if case_us < 0
    let case_us = 0
  end
  let final_out = v(out)[last]
  let final_well = v(vnw)[last]
  let out_us = (out_late - supply_time) * 1e6
  let well_us = (well_late - supply_time) * 1e6

  * judge the final state: OUT near VIN, VNW in its band, nothing moving in the last tenth
  * The signed corners differ in supply, so the supply picks VNW's band (bias bench's VNW +-0.1 V).
  let well_mid = 1.25
  if v(vdd)[last] < 1.75
    let well_mid = 1.44
  end
  if v(vdd)[last] > 1.85
    let well_mid = 1.04
  end
  let final_ok = 1
  if abs(final_out - vin_now) > trim_range
    let final_ok = 0
  end
  if abs(final_well - well_mid) > 0.1
    let final_ok = 0
  end
  if worst > 0.9 * window
    let final_ok = 0
  end
  let offset_mv = 1000 * (final_out - vin_now)
  echo "rise $&rise_now s, input $&vin_now V: settled $&case_us us after the supply (OUT $&out_us, VNW $&well_us), OUT $&final_out V ($&offset_mv mV from VIN), VNW $&final_well V"
  if final_ok = 0
    let case_us = window * 1e6
    echo "rise $&rise_now s, input $&vin_now V: final state out of its bands, counted as the whole window"
  end
  if case_us > settle_us
    let settle_us = case_us
  end
end
echo "settle_us = $&settle_us"
.endc
.end
