bias cell operating point, supply current and VNW rejection

* ramp the supply through its package
vsupply supply 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
rsupply supply supply_l 1
lsupply supply_l vdda 1n
cdecouple vdda 0 200p

* feed the reference current into IBIAS from its own source
vreference reference 0 {vdd}
ireference reference ibias 10u

* sense the supply current of the bias cell
vsense vdda vdd_bias 0
xbias vdd_bias 0 ibias vbp vbn vnw bias

* load VBP with the buffer tail, second stage and preamplifier tail
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xstage stage vbp vdda vdda sky130_fd_pr__pfet_01v8 W=200 L=1 ad=58 as=58 pd=400.58 ps=400.58
xpreamp preamp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
vtail tail 0 1.2
vstage stage 0 0.9
vpreamp preamp 0 0.9

* load VNW with the input pair n-well (estimate)
cwell_est vnw 0 0.5p

.control
set num_threads=1

* report the operating point
op
let vbp_v = v(vbp)
let vsg_v = v(vdda) - v(vbp)
let vnw_v = v(vnw)
let tail_ua = i(vtail) * 1e6
let stage_ua = i(vstage) * 1e6
let preamp_ua = i(vpreamp) * 1e6
echo "vbp = $&vbp_v"
echo "vsg_vbp = $&vsg_v"
echo "vnw = $&vnw_v"
echo "tail_ua = $&tail_ua"
echo "stage_ua = $&stage_ua"
echo "preamp_ua = $&preamp_ua"

* find the tail saturation voltage, where its current is 95 % of that at 0.5 V
dc vtail 0 1.89 0.002
let itail = i(vtail)
let vsd = v(vdda) - v(tail)
meas dc ihalf find itail when vsd=0.5
let iknee = 0.95 * ihalf
meas dc vknee find vsd when itail=$&iknee fall=last
echo "tail_vdsat_v = $&vknee"

* measure the rejection of a supply ripple at VNW
ac lin 1 100k 100k
let rejection = -db(v(vnw) / v(vdda))
echo "vnw_rejection_db = $&rejection"
let rejection_vbp = -db((v(vdda) - v(vbp)) / v(vdda))
echo "vsg_rejection_db = $&rejection_vbp"

* measure start-up and supply current
tran 20n 20u
meas tran bias_current avg i(vsense) from=15u to=20u
let bias_ua = bias_current * 1e6
echo "bias_supply_ua = $&bias_ua"
meas tran vnw_final find v(vnw) at=20u
let vnw_low = 0.99 * vnw_final
meas tran vnw_settle when v(vnw)=$&vnw_low rise=last
let settle_us = vnw_settle * 1e6 - 1
echo "vnw_settle_us = $&settle_us"
.endc
.end
