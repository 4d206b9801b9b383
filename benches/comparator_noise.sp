comparator noise and decision time

* tighten the tolerance, which otherwise moves the decision by a few tenths of a millivolt
.option reltol=1e-4

* supply
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_l 1
lsup vdd_l vdd 1n
cdec vdd 0 200p
vcmp vdd vdd_cmp 0

* bias, a stand-in for the bias cell's pfet diode at 10 uA
ibias vbp 0 10u
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=50 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 mult=1 m=1

* inputs, 0.1 mV apart at 0.55 V, through the source impedance
* The estimated loads stand for the converter's DAC on the held output and for the hold capacitor on the input in track.
* The difference is +0.1, -0.1 and +0.1 mV in the three evaluations and changes mid-reset.
vcm cm 0 0.55
va ina_src cm dc 50u ac 1 pwl(0 50u 1000n 50u 1001n -50u 2000n -50u 2001n 50u)
vb inb_src cm dc -50u pwl(0 -50u 1000n -50u 1001n 50u 2000n 50u 2001n -50u)
ra ina_src ina 1k
rb inb_src inb 1k
cina_est ina 0 1p
cinb_est inb 0 2p

* controls from kit cells
vswap swap_n 0 {vdd}
xswap swap_n 0 0 vdd vdd swap sky130_fd_sc_hd__inv_1
ven en_n 0 pwl(0 0 3000n 0 3001n {vdd})
xen en_n 0 0 vdd vdd cmp_en sky130_fd_sc_hd__inv_1
vclk clk_src 0 pulse(0 {vdd} 300n 0.5n 0.5n 499.5n 1u 3)
xclk clk_src 0 0 vdd vdd cmpclk sky130_fd_sc_hd__buf_2

vprobe ina ina_pin 0
xdut vdd_cmp 0 ina_pin inb vbp swap cmp_en cmpclk dec comparator
cdec_est dec 0 5f

* latch input pair replica, biased as in its integration phase
* Its drain currents are read through noiseless current-controlled sources. The gates sit at the
* preamplifier's output level, which the control section copies from the operating point.
vrcm rcm 0 0.5
vrin rga rcm dc 0 ac 1
xrt rts 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
xra rda rga rts vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
xrb rdb rcm rts vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
vrda rda rdrain 0
vrdb rdb rdrain 0
vrdrain rdrain 0 0.3
hra routa 0 vrda 1k
hrb routb 0 vrdb 1k

.control
set num_threads=1
save vdd_src cmpclk dec ina inb xdut.oa xdut.ob vcmp#branch

* run three decisions, then disable
tran 50p 4u
meas tran vdd_dc find v(vdd_src) at=1n
let half = vdd_dc/2
meas tran t_clk1 when v(cmpclk)=half rise=1
meas tran t_clk2 when v(cmpclk)=half rise=2
meas tran t_clk3 when v(cmpclk)=half rise=3
meas tran t_dec2 when v(dec)=half fall=1 td=1200n
meas tran t_dec3 when v(dec)=half rise=1 td=2200n
let decision2_ns = (t_dec2 - t_clk2)*1e9
let decision3_ns = (t_dec3 - t_clk3)*1e9
let decision_ns = decision2_ns
if decision3_ns gt decision2_ns
  let decision_ns = decision3_ns
end

* check each decision and its hold through reset
meas tran d_eval1 find v(dec) at=790n
meas tran d_reset1 find v(dec) at=1290n
meas tran d_eval2 find v(dec) at=1790n
meas tran d_reset2 find v(dec) at=2290n
meas tran d_eval3 find v(dec) at=2790n
meas tran d_reset3 find v(dec) at=2990n
let dec_ok = (d_eval1 gt half) and (d_reset1 gt half) and (d_eval2 lt half) and (d_reset2 lt half) and (d_eval3 gt half) and (d_reset3 gt half)

* measure the integration time up to the regeneration threshold
let out_cm = (v(xdut.oa) + v(xdut.ob))/2
meas tran t_regen when out_cm=0.4 rise=2
let t_int = t_regen - t_clk2
let t_int_ns = t_int*1e9

* measure the kickback on each input 1 ns after the reset edge
meas tran t_rst2 when v(cmpclk)=half fall=2
let t_kick = t_rst2 + 1n
let t_pre = t_rst2 - 1n
meas tran va_pre find v(ina) at=t_pre
meas tran vb_pre find v(inb) at=t_pre
meas tran va_kick find v(ina) at=t_kick
meas tran vb_kick find v(inb) at=t_kick
let kick_ina_uv = (va_kick - va_pre)*1e6
let kick_inb_uv = (vb_kick - vb_pre)*1e6

* take supply current on and off from the transient
meas tran i_on avg vcmp#branch from=1000n to=2000n
meas tran i_off avg vcmp#branch from=3500n to=4000n
let i_on_ua = i_on*1e6
let i_off_na = i_off*1e9

echo "decision_ns = $&decision_ns"
echo "decision2_ns = $&decision2_ns"
echo "decision3_ns = $&decision3_ns"
echo "dec_ok = $&dec_ok"
echo "t_int_ns = $&t_int_ns"
echo "i_on_ua = $&i_on_ua"
echo "kick_ina_uv = $&kick_ina_uv"
echo "kick_inb_uv = $&kick_inb_uv"
echo "i_off_na = $&i_off_na"
let fnb = 1/(2*t_int)
set fnb = "$&fnb"

* bias the latch replica at the preamplifier's output level
delete all
save all
op
let pa_cm = v(xdut.pa)
alter vrcm dc = $&pa_cm

* measure preamplifier gain and input capacitance
ac lin 1 100k 100k
let gain = abs(v(xdut.pa) - v(xdut.pb))
let cin_ff = abs(imag(vprobe#branch))/(2*pi*100e3)*1e15
echo "gain = $&gain"
echo "cin_ff = $&cin_ff"
set gain = "$&gain"

* integrate the preamplifier output noise over the latch's noise bandwidth
* Devices are silent in transient, so the noise is an estimate from .noise. The preamplifier's output
* noise from 1 kHz (slower noise acts as drift within the calibration) to 1/(2 t_int) is referred to the
* input by the low-frequency gain. The latch replica's input noise over the same band is divided by
* the same gain, and the two add in power.
noise v(xdut.pa, xdut.pb) va dec 20 1k $fnb
setplot noise2
let preamp_uv = onoise_total/$gain*1e6
set preamp_uv = "$&preamp_uv"

* refer the latch pair's noise to its input, then through the preamplifier gain
noise v(routa, routb) vrin dec 20 1k $fnb
setplot noise4
let latch_uv = inoise_total/$gain*1e6

let noise_uv = sqrt($preamp_uv^2 + latch_uv^2)
let fnb_mhz = $fnb/1e6
echo "fnb_mhz = $&fnb_mhz"
echo "preamp_uv = $preamp_uv"
echo "latch_uv = $&latch_uv"
echo "noise_uv = $&noise_uv"
.endc
.end
