stability of the hold buffer
* Loop gain at trim codes 0, 32 and 63, slew, open-loop gain and common-mode error

.option klu
.param code=32 vin=0.55 step_low=0.55 step_high=0.55

* supply and bias
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Ibias vdd ibias 10u
Xbias vdd 0 ibias vbp vbn vnw bias

* input through the front-end resistance, a full-scale pulse for the slew test
Vin vin 0 pulse({vin} {vin + step_high - step_low} 0.2u 1n 1n 0.8u 2u)
Rin vin inp 1k
* hold phase from kit cells: track off, bottom plate grounded
Vlow low 0 0
Xtrk low 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
Xtrk_b low 0 0 vdd vdd trk_b sky130_fd_sc_hd__inv_2
Xbot low 0 0 vdd vdd bot sky130_fd_sc_hd__inv_2
Xdut vdd 0 vin inp out inn trk trk_b bot vbp vbn vnw trim_b62 trim_b61 trim_b60 trim_b59 trim_b58 trim_b57 trim_b56 trim_b55 trim_b54 trim_b53 trim_b52 trim_b51 trim_b50 trim_b49 trim_b48 trim_b47 trim_b46 trim_b45 trim_b44 trim_b43 trim_b42 trim_b41 trim_b40 trim_b39 trim_b38 trim_b37 trim_b36 trim_b35 trim_b34 trim_b33 trim_b32 trim_b31 trim_b30 trim_b29 trim_b28 trim_b27 trim_b26 trim_b25 trim_b24 trim_b23 trim_b22 trim_b21 trim_b20 trim_b19 trim_b18 trim_b17 trim_b16 trim_b15 trim_b14 trim_b13 trim_b12 trim_b11 trim_b10 trim_b9 trim_b8 trim_b7 trim_b6 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 spuhold_core

* converter DAC on VOUT through its switch, and the comparator running as in calibration
XMconnect out vdd dac 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdac dac 0 sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
Vcmp_on cmp_on 0 {vdd}
Vcmp_off cmp_off 0 0
Xcompare vdd 0 out inp vbp cmp_off cmp_on cmp_off compare_dec comparator

* Break the loop with a series source: DC stays closed, and INN keeps loading OUT.
Vbreak inn out dc 0 ac 1

* thermometer code through the logic's output inverters
Vcode0 code0 0 {code > 0 ? vdd : 0}
Vcode1 code1 0 {code > 1 ? vdd : 0}
Vcode2 code2 0 {code > 2 ? vdd : 0}
Vcode3 code3 0 {code > 3 ? vdd : 0}
Vcode4 code4 0 {code > 4 ? vdd : 0}
Vcode5 code5 0 {code > 5 ? vdd : 0}
Vcode6 code6 0 {code > 6 ? vdd : 0}
Vcode7 code7 0 {code > 7 ? vdd : 0}
Vcode8 code8 0 {code > 8 ? vdd : 0}
Vcode9 code9 0 {code > 9 ? vdd : 0}
Vcode10 code10 0 {code > 10 ? vdd : 0}
Vcode11 code11 0 {code > 11 ? vdd : 0}
Vcode12 code12 0 {code > 12 ? vdd : 0}
Vcode13 code13 0 {code > 13 ? vdd : 0}
Vcode14 code14 0 {code > 14 ? vdd : 0}
Vcode15 code15 0 {code > 15 ? vdd : 0}
Vcode16 code16 0 {code > 16 ? vdd : 0}
Vcode17 code17 0 {code > 17 ? vdd : 0}
Vcode18 code18 0 {code > 18 ? vdd : 0}
Vcode19 code19 0 {code > 19 ? vdd : 0}
Vcode20 code20 0 {code > 20 ? vdd : 0}
Vcode21 code21 0 {code > 21 ? vdd : 0}
Vcode22 code22 0 {code > 22 ? vdd : 0}
Vcode23 code23 0 {code > 23 ? vdd : 0}
Vcode24 code24 0 {code > 24 ? vdd : 0}
Vcode25 code25 0 {code > 25 ? vdd : 0}
Vcode26 code26 0 {code > 26 ? vdd : 0}
Vcode27 code27 0 {code > 27 ? vdd : 0}
Vcode28 code28 0 {code > 28 ? vdd : 0}
Vcode29 code29 0 {code > 29 ? vdd : 0}
Vcode30 code30 0 {code > 30 ? vdd : 0}
Vcode31 code31 0 {code > 31 ? vdd : 0}
Vcode32 code32 0 {code > 32 ? vdd : 0}
Vcode33 code33 0 {code > 33 ? vdd : 0}
Vcode34 code34 0 {code > 34 ? vdd : 0}
Vcode35 code35 0 {code > 35 ? vdd : 0}
Vcode36 code36 0 {code > 36 ? vdd : 0}
Vcode37 code37 0 {code > 37 ? vdd : 0}
Vcode38 code38 0 {code > 38 ? vdd : 0}
Vcode39 code39 0 {code > 39 ? vdd : 0}
Vcode40 code40 0 {code > 40 ? vdd : 0}
Vcode41 code41 0 {code > 41 ? vdd : 0}
Vcode42 code42 0 {code > 42 ? vdd : 0}
Vcode43 code43 0 {code > 43 ? vdd : 0}
Vcode44 code44 0 {code > 44 ? vdd : 0}
Vcode45 code45 0 {code > 45 ? vdd : 0}
Vcode46 code46 0 {code > 46 ? vdd : 0}
Vcode47 code47 0 {code > 47 ? vdd : 0}
Vcode48 code48 0 {code > 48 ? vdd : 0}
Vcode49 code49 0 {code > 49 ? vdd : 0}
Vcode50 code50 0 {code > 50 ? vdd : 0}
Vcode51 code51 0 {code > 51 ? vdd : 0}
Vcode52 code52 0 {code > 52 ? vdd : 0}
Vcode53 code53 0 {code > 53 ? vdd : 0}
Vcode54 code54 0 {code > 54 ? vdd : 0}
Vcode55 code55 0 {code > 55 ? vdd : 0}
Vcode56 code56 0 {code > 56 ? vdd : 0}
Vcode57 code57 0 {code > 57 ? vdd : 0}
Vcode58 code58 0 {code > 58 ? vdd : 0}
Vcode59 code59 0 {code > 59 ? vdd : 0}
Vcode60 code60 0 {code > 60 ? vdd : 0}
Vcode61 code61 0 {code > 61 ? vdd : 0}
Vcode62 code62 0 {code > 62 ? vdd : 0}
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
let phase_margin_deg = 360
let crossover_mhz = 1e3
let gain_db = 1e3
let doublet_ratio = 1e3
let offset_low_mv = 0
let offset_mid_mv = 0
let offset_high_mv = 0
let slew_v_per_us = 0
let cmrr_db = 0
let spread_mv = 0
let vsd_pair_mv = 0
let fold_mv = 0
let margin = 0
let crossing = 0
let gain = 0

* measure the loop at each input level and code, one operating point a case
foreach level 0.3 0.55 0.8
  foreach c 0 32 63
    alterparam vin = $level
    alterparam code = $c
    reset
    ac dec 50 1 1e9
    let loop = -v(out) / v(inn)
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    wrdata loop_{$level}_{$c}.txt loop_db loop_deg
    meas ac fc when loop_db=0
    meas ac phase find loop_deg at=fc
    meas ac dc_db find loop_db at=10
    let mirror_gain = db(v(xdut.xbuffer.mirror) / v(inn))
    meas ac mirror_dc find mirror_gain at=1e4
    let mirror_3db = mirror_dc - 3
    meas ac fmirror when mirror_gain=mirror_3db fall=1
    * The continuous phase can come out a whole turn off, so the margin is folded into -180 to 180 degrees.
    let margin = 180 + phase
    let margin = margin - 360 * floor((margin + 180) / 360)
    let crossing = fc / 1e6
    let gain = dc_db
    let doublet = fmirror / fc
    echo "input $level V, code $c: margin $&margin deg, crossover $&crossing MHz, gain $&gain dB, mirror pole $&fmirror Hz, $&doublet times the crossover"
    if margin < phase_margin_deg
      let phase_margin_deg = margin
    end
    if crossing < crossover_mhz
      let crossover_mhz = crossing
    end
    if doublet < doublet_ratio
      let doublet_ratio = doublet
    end
    if gain < gain_db
      let gain_db = gain
    end
  end
end

* time full-scale steps up and down, slew taken from 30 % to 70 % of the swing
alterparam code = 32
alterparam vin = 0.3
alterparam step_low = 0.3
alterparam step_high = 0.8
reset
tran 0.2n 2u
meas tran up_start when v(out)=0.45 rise=1
meas tran up_end when v(out)=0.65 rise=1
meas tran down_start when v(out)=0.65 fall=1
meas tran down_end when v(out)=0.45 fall=1
let slew_up = 0.2 / (up_end - up_start) / 1e6
let slew_down = 0.2 / (down_end - down_start) / 1e6
echo "slew up $&slew_up V/us, down $&slew_down V/us"
let slew_v_per_us = slew_up
if slew_down < slew_v_per_us
  let slew_v_per_us = slew_down
end

* the input at the ends and the middle of the hold range for the common-mode error
* (three operating points: a DC sweep needs gmin stepping at every point and takes many minutes)
alterparam step_low = 0.55
alterparam step_high = 0.55
alterparam vin = 0.3
reset
op
let offset_low_mv = 1000 * (v(out) - v(inp))

* find the headroom of the INP device at the low end of the input range
let vsd_pair_mv = 1000 * (v(xdut.xbuffer.tail) - v(xdut.xbuffer.fold_p))
let fold_mv = 1000 * v(xdut.xbuffer.fold_p)

alterparam vin = 0.55
reset
op
let offset_mid_mv = 1000 * (v(out) - v(inp))
alterparam vin = 0.8
reset
op
let offset_high_mv = 1000 * (v(out) - v(inp))
let spread_mv = max(max(offset_low_mv, offset_mid_mv), offset_high_mv) - min(min(offset_low_mv, offset_mid_mv), offset_high_mv)
let cmrr_db = 20 * log10(500 / spread_mv)
echo "offset at 0.3, 0.55 and 0.8 V: $&offset_low_mv, $&offset_mid_mv, $&offset_high_mv mV"

echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "slew_v_per_us = $&slew_v_per_us"
echo "gain_db = $&gain_db"
echo "doublet_ratio = $&doublet_ratio"
echo "cmrr_db = $&cmrr_db"
echo "vsd_pair_mv = $&vsd_pair_mv"
echo "folding node at 0.3 V: $&fold_mv mV"
.endc
.end
