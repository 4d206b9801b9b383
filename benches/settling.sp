settling of the sample, hold and buffer after full-scale steps
* Steps at the start of track in cycles 1 and 4, each judged against the same level two cycles later

.include $ROOT/benches/converter.spice

* supply through the package, shared with the converter
Vsupply supply 0 {vdd}
Rsupply supply supply_r 1
Lsupply supply_r vdd 1n
Cdecouple vdd 0 200p

* clock through a kit buffer, track from 0 to 0.5 us
Vclock clock_in 0 PULSE(0 {vdd} 0 0.2n 0.2n 0.4998u 1u)
Xclock clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xclockgen vdd 0 clk 0 trk trk_b bot cmpclk lclk clockgen

* input through the front end's 1 kOhm, stepping 2 ns after the clock rises
Vinput vin_src 0 PWL(0 0.3 1.002u 0.3 1.003u 0.8 4.002u 0.8 4.003u 0.3)
Rinput vin_src vin 1k

* bias, sample and hold, buffer at the mid-scale code
Ibias vdd ibias 10u
Xbias vdd 0 ibias vbp vbn vnw bias
Xcore vdd 0 vin h vout vout trk trk_b bot vbp vbn vnw
+ trim_b62 trim_b61 trim_b60 trim_b59 trim_b58 trim_b57 trim_b56 trim_b55 trim_b54 trim_b53 trim_b52 trim_b51 trim_b50 trim_b49 trim_b48 trim_b47 trim_b46 trim_b45 trim_b44 trim_b43 trim_b42 trim_b41 trim_b40 trim_b39 trim_b38 trim_b37 trim_b36 trim_b35 trim_b34 trim_b33 trim_b32 trim_b31 trim_b30 trim_b29 trim_b28 trim_b27 trim_b26 trim_b25 trim_b24 trim_b23 trim_b22 trim_b21 trim_b20 trim_b19 trim_b18 trim_b17 trim_b16 trim_b15 trim_b14 trim_b13 trim_b12 trim_b11 trim_b10 trim_b9 trim_b8 trim_b7 trim_b6 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ spuhold_core

* converter on the held output
Xconv vdd 0 clk vout converter

* mid-scale code through the logic's output inverters
Vcode0 code0 0 {32 > 0 ? vdd : 0}
Vcode1 code1 0 {32 > 1 ? vdd : 0}
Vcode2 code2 0 {32 > 2 ? vdd : 0}
Vcode3 code3 0 {32 > 3 ? vdd : 0}
Vcode4 code4 0 {32 > 4 ? vdd : 0}
Vcode5 code5 0 {32 > 5 ? vdd : 0}
Vcode6 code6 0 {32 > 6 ? vdd : 0}
Vcode7 code7 0 {32 > 7 ? vdd : 0}
Vcode8 code8 0 {32 > 8 ? vdd : 0}
Vcode9 code9 0 {32 > 9 ? vdd : 0}
Vcode10 code10 0 {32 > 10 ? vdd : 0}
Vcode11 code11 0 {32 > 11 ? vdd : 0}
Vcode12 code12 0 {32 > 12 ? vdd : 0}
Vcode13 code13 0 {32 > 13 ? vdd : 0}
Vcode14 code14 0 {32 > 14 ? vdd : 0}
Vcode15 code15 0 {32 > 15 ? vdd : 0}
Vcode16 code16 0 {32 > 16 ? vdd : 0}
Vcode17 code17 0 {32 > 17 ? vdd : 0}
Vcode18 code18 0 {32 > 18 ? vdd : 0}
Vcode19 code19 0 {32 > 19 ? vdd : 0}
Vcode20 code20 0 {32 > 20 ? vdd : 0}
Vcode21 code21 0 {32 > 21 ? vdd : 0}
Vcode22 code22 0 {32 > 22 ? vdd : 0}
Vcode23 code23 0 {32 > 23 ? vdd : 0}
Vcode24 code24 0 {32 > 24 ? vdd : 0}
Vcode25 code25 0 {32 > 25 ? vdd : 0}
Vcode26 code26 0 {32 > 26 ? vdd : 0}
Vcode27 code27 0 {32 > 27 ? vdd : 0}
Vcode28 code28 0 {32 > 28 ? vdd : 0}
Vcode29 code29 0 {32 > 29 ? vdd : 0}
Vcode30 code30 0 {32 > 30 ? vdd : 0}
Vcode31 code31 0 {32 > 31 ? vdd : 0}
Vcode32 code32 0 {32 > 32 ? vdd : 0}
Vcode33 code33 0 {32 > 33 ? vdd : 0}
Vcode34 code34 0 {32 > 34 ? vdd : 0}
Vcode35 code35 0 {32 > 35 ? vdd : 0}
Vcode36 code36 0 {32 > 36 ? vdd : 0}
Vcode37 code37 0 {32 > 37 ? vdd : 0}
Vcode38 code38 0 {32 > 38 ? vdd : 0}
Vcode39 code39 0 {32 > 39 ? vdd : 0}
Vcode40 code40 0 {32 > 40 ? vdd : 0}
Vcode41 code41 0 {32 > 41 ? vdd : 0}
Vcode42 code42 0 {32 > 42 ? vdd : 0}
Vcode43 code43 0 {32 > 43 ? vdd : 0}
Vcode44 code44 0 {32 > 44 ? vdd : 0}
Vcode45 code45 0 {32 > 45 ? vdd : 0}
Vcode46 code46 0 {32 > 46 ? vdd : 0}
Vcode47 code47 0 {32 > 47 ? vdd : 0}
Vcode48 code48 0 {32 > 48 ? vdd : 0}
Vcode49 code49 0 {32 > 49 ? vdd : 0}
Vcode50 code50 0 {32 > 50 ? vdd : 0}
Vcode51 code51 0 {32 > 51 ? vdd : 0}
Vcode52 code52 0 {32 > 52 ? vdd : 0}
Vcode53 code53 0 {32 > 53 ? vdd : 0}
Vcode54 code54 0 {32 > 54 ? vdd : 0}
Vcode55 code55 0 {32 > 55 ? vdd : 0}
Vcode56 code56 0 {32 > 56 ? vdd : 0}
Vcode57 code57 0 {32 > 57 ? vdd : 0}
Vcode58 code58 0 {32 > 58 ? vdd : 0}
Vcode59 code59 0 {32 > 59 ? vdd : 0}
Vcode60 code60 0 {32 > 60 ? vdd : 0}
Vcode61 code61 0 {32 > 61 ? vdd : 0}
Vcode62 code62 0 {32 > 62 ? vdd : 0}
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
save v(vout) v(h) v(vin_src) v(bot) v(supply)
tran 1n 7u
meas tran supply_dc find v(supply) at=10n

* BOT's edge kicks H within picoseconds, so the sample is read where BOT starts to fall, at 90 % of the supply.
let bot_start = 0.9 * supply_dc

* read the tracking error where BOT falls and the held error at the end of hold
foreach n 1 3 4 6
  let t_track = $n * 1u + 0.4u
  let t_end = $n * 1u + 0.9995u
  meas tran t_sample when v(bot)=$&bot_start fall=1 td=$&t_track
  meas tran out_sample find v(vout) at=$&t_sample
  meas tran h_sample find v(h) at=$&t_sample
  meas tran in_sample find v(vin_src) at=$&t_sample
  meas tran out_end find v(vout) at=$&t_end
  let track_$n = 1000 * (out_sample - h_sample)
  let held_$n = 1000 * (out_end - in_sample)
  let track_now = track_$n
  let held_now = held_$n
  let sample_ns = (t_sample - $n * 1u) * 1e9
  echo "cycle $n: BOT falls $&sample_ns ns into the cycle, input $&in_sample V, tracking error $&track_now mV, held error $&held_now mV"
end

* compare each step with the same level two cycles later
let settle_sample_up_mv = abs(track_1 - track_3)
let settle_sample_down_mv = abs(track_4 - track_6)
let settle_hold_up_mv = abs(held_1 - held_3)
let settle_hold_down_mv = abs(held_4 - held_6)
echo "settle_sample_up_mv = $&settle_sample_up_mv"
echo "settle_sample_down_mv = $&settle_sample_down_mv"
echo "settle_hold_up_mv = $&settle_hold_up_mv"
echo "settle_hold_down_mv = $&settle_hold_down_mv"

* The repeat sees the same DAC kick, so the step cycles are also judged against the source level,
* offset at code 32 included.
let hold_error_up_mv = abs(held_1)
let hold_error_down_mv = abs(held_4)
echo "hold_error_up_mv = $&hold_error_up_mv"
echo "hold_error_down_mv = $&hold_error_down_mv"
.endc
.end
