* macro stimulus

* sequence timing, in microseconds after READY
.param sequence_samples = 7
.param sequence_start = 6
.param t_release = 3.3u

* clock and reset through kit buffers
Vclock clock_in 0 PULSE(0 {vdd} 0 0.2n 0.2n 0.4998u 1u)
Xclock clock_in 0 0 vdd_shared vdd_shared clk sky130_fd_sc_hd__buf_2
Vreset reset_in 0 PWL(0 0 {t_release} 0 {t_release + 0.2n} {vdd})
Xreset reset_in 0 0 vdd_shared vdd_shared rst_n sky130_fd_sc_hd__buf_2

* count microseconds once READY is high
Bsince 0 since I = v(ready) > {vdd / 2} && v(rst_n) > {vdd / 2} ? 1 : 0
Csince since 0 1u
Rsince since 0 1T

* input sequence through the front end's 1 kOhm
* READY rises about 8 ns after a falling edge, so sample k of the sequence changes 20 ns into
* the track phase, at since = sequence_start + k - 0.488, and is taken 480 ns later.
* Levels: a full-scale step up and one down, the first two levels drawn by Tcl's rand() after
* srand(7), and a 20 mV ramp down from the second. The sequence is this short because each
* microsecond of the extracted macro costs about 50 s of CPU with eight runs at once, and the
* 21 runs of the locked rows must fit the CI's two hours.
Binput vin_src 0 V = pwl(v(since) - {sequence_start - 1},
+ -1000, 0.550,
+ 0.512, 0.550, 0.517, 0.300,
+ 1.512, 0.300, 1.517, 0.800,
+ 2.512, 0.800, 2.517, 0.300,
+ 3.512, 0.300, 3.517, 0.760,
+ 4.512, 0.760, 4.517, 0.445,
+ 5.512, 0.445, 5.517, 0.425,
+ 6.512, 0.425, 6.517, 0.405,
+ 1000, 0.405)
Rinput vin_src vin 1k

* bench current
Ibias vdd_macro ibias 10u

* whole sequence (1), or the residual offset alone (0)
* Mismatch samples away from the typical corner's 27 C serve only the residual-offset rows,
* so their runs end once the residual offset and the supply current are read, six cycles
* after READY; the nominal runs and the typical corner's samples hold the whole sequence.
Bwhole whole 0 V = {mc_mm_switch} > 0.5 && abs(temper - 27) > 1 ? 0 : 1
