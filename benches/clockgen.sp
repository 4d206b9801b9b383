clockgen timing

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 1
lsup vdd_l vdd 1n
cdec vdd 0 200p

* clock and enable through kit cells
vclk clk_src 0 pulse(0 {vdd} 100n 0.5n 0.5n 499.5n 1u)
xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
ven en_n 0 0
xen en_n 0 0 vdd vdd cmp_en sky130_fd_sc_hd__inv_1

xdut vdd 0 clk cmp_en trk trk_b bot cmpclk lclk clockgen

* estimated loads
ctrk_est trk 0 100f
ctrkb_est trk_b 0 100f
cbot_est bot 0 20f
clclk_est lclk 0 10f
ccmp_est cmpclk 0 20f

.include ../spice/clockgen.spice

.control
set num_threads=1
save vdd_src clk trk trk_b bot lclk cmpclk vsup#branch
tran 20p 1.2u
meas tran vdd_dc find v(vdd_src) at=1n
let half = vdd_dc/2
meas tran t_fall when v(clk)=half fall=1
meas tran t_rise when v(clk)=half rise=2
meas tran t_bot_fall when v(bot)=half fall=1 td=550n
meas tran t_bot_rise when v(bot)=half rise=1 td=550n
meas tran t_trk_fall when v(trk)=half fall=1 td=550n
meas tran t_trkb_rise when v(trk_b)=half rise=1 td=550n
meas tran t_trk_rise when v(trk)=half rise=1 td=1050n
meas tran t_lclk_rise when v(lclk)=half rise=1 td=550n
meas tran t_cmp_rise when v(cmpclk)=half rise=1 td=1050n
meas tran t_cmp_fall when v(cmpclk)=half fall=1 td=550n
meas tran i_avg avg vsup#branch from=100n to=1.1u
let bot_fall_ns = (t_bot_fall - t_fall)*1e9
let trk_fall_ns = (t_trk_fall - t_fall)*1e9
let trkb_rise_ns = (t_trkb_rise - t_fall)*1e9
let bot_rise_ns = (t_bot_rise - t_fall)*1e9
let trk_rise_ns = (t_trk_rise - t_rise)*1e9
let lclk_rise_ns = (t_lclk_rise - t_fall)*1e9
let cmpclk_rise_ns = (t_cmp_rise - t_rise)*1e9
let cmpclk_fall_ns = (t_cmp_fall - t_fall)*1e9
let sep_bot_trk_ns = trk_fall_ns - bot_fall_ns
let sep_trk_botrise_ns = bot_rise_ns - trk_fall_ns
let sep_botrise_lclk_ns = lclk_rise_ns - bot_rise_ns
let supply_ua = -i_avg*1e6
echo "bot_fall_ns = $&bot_fall_ns"
echo "trk_fall_ns = $&trk_fall_ns"
echo "trkb_rise_ns = $&trkb_rise_ns"
echo "bot_rise_ns = $&bot_rise_ns"
echo "trk_rise_ns = $&trk_rise_ns"
echo "lclk_rise_ns = $&lclk_rise_ns"
echo "cmpclk_rise_ns = $&cmpclk_rise_ns"
echo "cmpclk_fall_ns = $&cmpclk_fall_ns"
echo "sep_bot_trk_ns = $&sep_bot_trk_ns"
echo "sep_trk_botrise_ns = $&sep_trk_botrise_ns"
echo "sep_botrise_lclk_ns = $&sep_botrise_lclk_ns"
echo "supply_ua = $&supply_ua"
.endc
.end
