# spuhold datasheet

spuhold is a self-calibrating sample-and-hold for the 10-bit SAR converter of a wearable ECG and EEG acquisition chip, on SKY130 at 1.8 V (1.71 to 1.89 V, -20 to 85 C). It samples inputs of 0.3 to 0.8 V at 1 MS/s onto a 2 pF MIM capacitor with a bootstrapped switch and bottom-plate sampling, and a two-stage Miller-compensated buffer in unity gain drives the converter's 1 pF DAC. One current sink of the buffer's folded first stage is an L-decomposed trim device with 63 switchable units. After you release reset, a StrongARM comparator compares the held output with the input and the calibration logic walks the trim code until the offset is nulled, then asserts READY.

The macro is the subcircuit `spuhold` in `spice/spuhold.spice`. It contains the drawn core (`spuhold_core`: switch, hold capacitor and buffer), the drawn bias block, the comparator, the clock generator and the calibration logic `spuhold_cal`, which is SystemVerilog with a kit inverter on every output.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.71 to 1.89 V |
| VSS | supply | ground |
| VIN | in | input, 0.3 to 0.8 V, from a source of about 1 kΩ |
| VOUT | out | held output, loaded by the converter's 1 pF DAC |
| CLK | in | 1 MHz clock, 50 % duty cycle, high is track and low is hold |
| RST_N | in | low resets the calibration, and its release starts it |
| IBIAS | in | bias current of 10 µA flowing into the pin |
| READY | out | asserted when the calibration has ended |
| ERR | out | asserted with READY when the calibration failed (see Calibration) |
| CODE[5:0] | out | trim code, 32 after reset |

## Timing

The sample is taken when the bottom plate of the hold capacitor opens, shortly after CLK falls. The times below come from `benches/clockgen.sp` at tt in the CI run of commit 9db7d90, on the clock generator's schematic with its kit cells extracted from the kit's layouts. The smallest separation between these edges at each corner is in the results table.

| Event | Time at tt | Signal |
|---|---|---|
| Bottom plate opens (sampling instant) | falling CLK + 1.4 ns | BOT falls |
| Sampling switch opens | falling CLK + 3.9 ns | TRK falls |
| Bottom plate grounded again | falling CLK + 6.3 ns | BOT rises |
| Trim code and swap lines change | falling CLK + 8.0 ns | LCLK rises |
| Comparator latch evaluates (calibration only) | rising CLK | CMPCLK rises |
| Comparator latch resets | falling CLK + 26 ns | CMPCLK falls |
| Sampling switch closes | rising CLK + 20 ns | TRK rises |

The code lines change only after the bottom plate is grounded again, and the latch resets only after the sample is held, so that neither kick reaches the sample.

## Converter interface

The converter must connect its DAC to VOUT only after the sample is complete, and take the held value at the end of the hold phase. The held error is VOUT at the rising edge of CLK minus VIN at the sampling instant. The conversion runs during track and shares the supply with the macro. Every testbench that drives VOUT models this interface with kit switches and gates, and with a kit clock buffer into 0.5 pF that switches 11 times in each track phase, 11 times in each hold phase and once at the sampling edge.

| Event | Time | Requirement |
|---|---|---|
| DAC connected to VOUT | falling CLK + 10 ns | not before the bottom plate is grounded again |
| VOUT taken by the converter | rising CLK | DAC switch opens |
| DAC reset to 0.55 V | during track | the DAC starts each hold phase near mid-range |
| Time for VOUT to recover from the DAC's connection | about 490 ns | |

## Calibration

Reset sets the code to 32 and enables the comparator. The walk starts two clock cycles after RST_N is released, and in each hold phase the comparator decides whether VOUT lies above VIN. At the next logic clock the code moves one step against that decision. A walk that goes down turns when the decision changes and climbs back one code a cycle, so every turning point is taken on an upward step. At the first turning point the code is noted, SWAP exchanges the comparator's inputs, and the walk runs again. At the second turning point the code is set to the midpoint of the two, which cancels the comparator's own offset. The final code is held for two more hold phases, and then READY is asserted and the comparator is switched off.

ERR is asserted together with READY when the walk would step past code 0 or 63, or when the calibration has not ended by cycle 77. READY therefore always comes within 80 cycles of the release of RST_N. A stop at cycle 77 that comes while the final code is already being held asserts READY without ERR. A part whose calibration ends with ERR keeps the code that it reached.

During calibration you must hold VIN within 0.3 to 0.8 V, keep CLK running and supply IBIAS. The code is then kept for as long as the part is powered and RST_N stays high. To calibrate again, pulse RST_N low.

The cycles to READY, the final code and the offset before trim at each corner are in the results table below.

## Results

The results below come from the CI rehearsal of commit 888415e (`.ci/run` on a fresh clone with an empty HOME, the whole `signoff run` of both configurations, 5,909 s). Its figures equal those of the rehearsal of 07e32d8, which ran the same circuits on a slower machine, and those of the rehearsal of 42fcafa except the most cycles to READY over the mismatch samples (32 against 31); the logic view's and the trim lines' rows are new since 42fcafa. Every transistor figure comes from the extracted drawn core and the extracted bias block, with the comparator and the clock generator simulated as schematics. Note that signoff's own report calls every simulated figure "on the schematic". The model's rows come from the real-number model, fitted from block simulations at the same corner. A limit marked as the project's own is not a row of the specification.

| Row | Limit | tt | ss_cold | ff_hot | Worst of 18 mismatch samples |
|---|---|---|---|---|---|
| Held error over the macro bench's 7-sample sequence (mV) | at most 1.5 | 0.487 | 0.393 | 0.345 | 0.756 (tt sample 1; the samples at ss_cold and ff_hot end after the residual offset) |
| Residual offset after calibration (mV) | at most 0.8 (stretch 0.3) | 0.453 | 0.009 | 0.240 | 0.416 (ff_hot sample 4) |
| Cycles to READY | at most 80 | 15 | 8 | 15 | 32 (ss_cold sample 1) |
| Final code | | 39 | 33 | 40 | 13 to 41 |
| Trim lines that differ from the thermometer of the code at READY | 0 (the project's own) | 0 | 0 | 0 | 0 |
| Offset before trim, at code 32 (mV) | reported | -2.00 | -0.14 | -2.93 | -3.14 to +5.42 |
| Held-offset spread over four hold phases at a fixed code, reltol 1e-4 (mV) | at most 0.1 (the project's own) | 0.013 | 0.002 | 0.013 | |
| Comparator disturbance at a fixed code, reltol 1e-4 (mV) | at most 0.1 (the project's own) | 0.002 | 0.000 | 0.001 | |
| Supply current after calibration, bias current included (µA) | at most 200 (tt) | 156.2 | 154.0 | 159.6 | 151.9 to 162.0 |
| Largest trim step (mV) | at most 0.5 | 0.415 | 0.352 | 0.388 | 0.404 (ff_hot, codes 40 to 63) |
| Trim steps against the direction of the code | 0 | 0 | 0 | 0 | |
| Trim range (mV) | 3 sigma of the offset before trim, about 7.9 | -9.39 to +10.80 | -8.21 to +10.55 | -10.25 to +10.60 | |
| DC drift of the offset at one code over the four ends of the ranges (mV) | at most 0.5 (the project's own) | 0.748 | 0.776 | 0.898 | |
| Model against transistors, held error over the sequence (mV) | at most 0.3 | 0.085 | 0.054 | 0.109 | |
| SFDR at 1 MS/s near Nyquist, on the model (dB) | at least 66 (stretch) | 87.3 | 84.7 | 90.6 | |
| Supply rejection at 100 kHz in hold (dB) | at least 40 | 63.5 | 51.6 | 66.2 | |
| Phase margin into 1 pF, worst of 0.3, 0.55 and 0.8 V at codes 0, 32 and 63 (degrees) | at least 55 | 64.2 | 68.5 | 58.2 | |
| Smallest crossover (MHz) | | 7.88 | 7.37 | 8.05 | |
| Mirror pole over crossover, smallest | 3 in the design plan | 2.29 | 1.82 | 1.90 | |
| Start-up after the supply ramp, final state judged (µs) | at most 10 | 1.75 | 2.18 | 1.40 | |
| Comparator input-referred noise, estimated from .noise (µV rms) | at most 300 | 84.6 | 68.9 | 107.1 | |
| Smallest clock separation (ns) | at least 0.5 | 1.73 | 1.22 | 1.32 | |
| Logic bench around the model, Icarus (failures of 158 cases) | 0 | 0 | | | |
| Calibration walk cases that miss their code, Icarus (failures) | 0 | 0 | | | |
| Logic outputs unknown after reset, Icarus | 0 | 0 | | | |
| Logic view in ngspice: largest code step on one logic clock edge, at the macro bench's settings and at reltol 1e-4 | at most 1 (the project's own) | 1, 1 | 1, 1 | 1, 1 | |
| Logic view in ngspice: edges after which a trim line differs from the code, both settings | 0 (the project's own) | 0, 0 | 0, 0 | 0, 0 | |
| Logic worst setup slack, slow Liberty corner, 5 % derate (ns) | at least 0 | 93.6 | | | |
| Logic worst hold slack, fast Liberty corner, 5 % derate (ns) | at least 0 | 0.31 | | | |
| Routing and antenna violations of the routed logic | 0 | 0 | | | |

The trim step at tt reads 0.415 mV because the trim bench solves with KLU, which puts code 61 0.04 mV lower than the default solver does. The model's agreement is that of its transistor run at reltol 1e-4, in the same rehearsal. At the default tolerance the rehearsal of 663d1de read 0.191, 0.364 and 0.113 mV, because the sampled level alternated from cycle to cycle by about 0.5 mV at ss_cold.

The three logic rows and the walk row do not depend on a transistor corner, so their figures stand in the tt column. The mismatch column covers six fixed-seed mismatch samples at each of the three corners. The held-error sequence contains a full-scale step up and one down, two fixed-seed random levels and a 20 mV ramp, and it starts 6 µs after READY.

## Drift over temperature and supply

The part calibrates once at power-up, so its code must serve wherever the temperature and supply go afterwards. The rows above calibrate and hold at the same corner, which cannot show this drift.

The `drift_dc` row measures, at the process of each corner, the largest change of the offset at one code between any two of the four ends of the ranges (-20 C and 85 C, 1.71 V and 1.89 V), over every fourth code from 4 to 60. Its figures in the results table exceed the project's own 0.5 mV at every corner. The part that remains is the folded stage's own supply dependence, about the same at every code. Added to the held error of a part calibrated and held at one corner (at most 0.49 mV at the three corners in the same run), this gives an estimate of about 1.4 mV for the nominal part calibrated at one end of the ranges and held at the other, within the specification's 1.5 mV. For the mismatch samples at tt (held error up to 0.76 mV) the same sum reaches about 1.7 mV, so the 1.5 mV is not shown over the whole range for every part. These are estimates from DC offsets and from held errors at fixed conditions.

`make drift` calibrates at -20 C and 1.71 V and holds at 85 C and 1.89 V on transistors, and the reverse, at tt with the extracted core and bias. The held figures below are the worst held error over the macro bench's sequence, read from the forced-code holds at reltol 1e-4 (held offset spread at most 0.03 mV), except the nominal part's hold at the hot end, which is at the default tolerance.

| Part | Calibrated cold (code), held hot (mV) | Calibrated hot (code), held cold (mV) |
|---|---|---|
| nominal | 38, 0.619 | 40, 1.285 |
| sample 1 | 22, 1.444 | 28, 1.654 |
| sample 2 | 25, 0.239 | 26, 1.237 |
| sample 3 | 19, 0.717 | 21, 1.251 |
| sample 4 | 24, 0.569 | 26, 1.362 |
| sample 5 | 38, 0.456 | 40, 0.976 |
| sample 6 | 35, 1.397 | 39, 0.688 |

The nominal part is the record `doc/runs/drift.txt` (commit 891c445, the same circuits and benches), its hold at the cold end run again at reltol 1e-4 from a scratch copy of its deck. The samples are the record `doc/runs/drift_mismatch.txt` (`make drift` with six samples), whose twelve forced-code decks were run again at reltol 1e-4 as scratch copies (2,458 to 2,710 s of CPU each, twelve at once). At the default tolerance the same holds read up to 2.226 mV, and the check at the cold end missed the walked runs by up to 0.38 mV in the residual offset: the numerical noise of that tolerance at -20 C. An operating point of the walked and the forced deck of sample 1 gave the same bias voltages within 3 µV, so both decks carry the same mismatch draw.

So the 1.5 mV holds after a change from one end of both ranges to the other (105 C and 0.18 V at once) for the nominal part and 11 of the 12 mismatched cases. Sample 1, calibrated hot and held cold, reads 1.654 mV. Parts calibrated hot and held cold drift most: their held offset moves by +0.6 to +1.6 mV.

## Behaviour on bad inputs

`make badinputs` applies each fault during calibration, reads the state just before the fault ends, and then checks normal operation: READY within 80 cycles, ERR low, a residual offset of at most 0.8 mV and a supply current of at most 200 µA. Both records were made at tt on an earlier design (178-unit trim stacks, trim gates switched to VDD, the comparator before it opened its inputs in track, kit cells without junctions), the first three cases at commit 2ac990d with local changes and on the extracted core with the bias block as a schematic, the last three at commit 1535a47 on the extracted core and bias. They have not run on the present design. The kit's models contain no parasitic thyristor, so latch-up is not simulated, only stuck states and supply current.

| Fault | State before it ends | Supply current during the fault (µA) | After the fault | Result |
|---|---|---|---|---|
| CLK held high (track) from 10 to 30.5 µs | READY low, ERR low, code kept | 151.7 | READY after 14 cycles, ERR low, offset 0.065 mV | pass |
| CLK held low (hold) from 10.5 to 31 µs | READY low, ERR low, code kept | 151.7 | READY after 13 cycles, ERR low, offset 0.065 mV | pass |
| RST_N held low until 30.3 µs | READY low, ERR low, code 32 | 153.2 | READY after 14 cycles, ERR low, offset 0.065 mV | pass |
| No current into IBIAS until 85 µs | READY and ERR raised at code 0 | 1.2 | READY after 13 cycles, ERR low, offset 0.038 mV | pass |
| VIN source at 0 V until 85 µs | READY and ERR raised at code 0 | 138.9 | READY after 15 cycles, ERR low, offset 0.038 mV | pass |
| VIN source at VDD until 85 µs | READY raised with code 35 and ERR low | 81.4 | READY after 13 cycles, ERR low, offset 0.038 mV | fail |

With the input at VDD the held output and the input both sit at the rail, so the comparator's decisions still alternate with the code, the walk ends as on a valid input, and ERR does not flag the fault. You must keep VIN within 0.3 to 0.8 V during calibration, as stated above, and calibrate again after a fault.

## Area

| Cell | Size (µm) | Area (mm²) |
|---|---|---|
| `spuhold_core` (switch, hold capacitor, buffer) | 493.2 × 439.6 | 0.217 |
| `bias` | 91.0 × 88.0 | 0.008 |

The sizes are the bounding boxes of `build/layout/spuhold_core.gds` and `build/layout/bias/bias.gds` as `make build` drew them at commit 632cdb8. The comparator and the clock generator are not drawn yet, and the routed logic's area is not reported by the flow script.

![Drawn core](plots/core_layout.png)

The picture is `build/layout/spuhold_core.gds` from `make build` in the CI rehearsal of commit 42fcafa, drawn by `scripts/plots.tcl` (the same cell size as at commit 632cdb8).

## Power

| Figure | tt (1.8 V) | ss_cold (1.71 V) | ff_hot (1.89 V) |
|---|---|---|---|
| Power from VDD after calibration, 10 µA bias current included (µW) | 281 | 263 | 302 |
| Logic, routed, typical Liberty corner, OpenSTA default activity (µW) | 11.1 | | |

The analog power is the supply current of the results table times the corner's supply. That current comes from the macro bench in the CI rehearsal of 42fcafa on the extracted core and bias, averaged over four cycles after calibration. It counts every transistor of the macro, including the 73 output inverters of the logic and the 10 µA bias current, but not the converter's stand-in, which hangs on the shared supply outside the macro. The co-simulated logic draws nothing in ngspice, so its power from the routed flow in the same run must be added.

## Curves

The curves below are drawn by `make plots` (`scripts/plots.tcl` with gnuplot) from the run folders of the CI rehearsal of commit 42fcafa, at tt, ss_cold and ff_hot (`tclsh scripts/plots.tcl -corners tt,ss_cold,ff_hot -macro_corners tt,ss_cold,ff_hot` in that clone). Every curve comes from a simulation of the extracted drawn core and bias block, with the comparator and the clock generator as schematics, and none is from the model. Their figures are those of the results table. `make plots` reads the run folders that `signoff sim` or `signoff run` leave in `build/signoff`; `CORNERS=` and `MACRO_CORNERS=` choose the corners.

![Offset against trim code](plots/trim_offset.png)

Offset against trim code, from the trim bench (one operating point a code). The largest step is 0.415, 0.352 and 0.388 mV at tt, ss_cold and ff_hot, and the range -9.39 to +10.80, -8.21 to +10.55 and -10.25 to +10.60 mV. The step at tt, from code 61 to 62, follows one of 0.332 mV, while the steps beside them are 0.371 and 0.377 mV, so the operating point at code 61 reads about 0.04 mV low. A scratch copy of the tt run of an earlier rehearsal without `.option klu` read 10.045 mV at code 61 against KLU's 10.005 mV, every other code within 0.1 µV, and a largest step of 0.377 mV, so the trim_step row at tt reads 0.04 mV high under KLU.

![Loop gain and phase](plots/loop_gain.png)

Loop gain and phase of the hold buffer into the converter's DAC and the comparator's input, from the stability bench at inputs of 0.3, 0.55 and 0.8 V and codes 0, 32 and 63, nine curves a corner. The worst phase margin is 64.2, 68.5 and 58.2 degrees at tt, ss_cold and ff_hot, with crossovers of 7.88 to 8.05 MHz. Beyond about 50 MHz the gain rises again through the Miller capacitor's feedforward, about 20 dB below unity.

![Supply rejection](plots/supply_rejection.png)

Rejection of a ripple on VDD at VOUT and at the hold node H in hold, from the psrr bench. At 100 kHz, where the limit is 40 dB at VOUT, it is 63.5, 51.6 and 66.2 dB at VOUT and 57.2, 57.3 and 56.4 dB at H at tt, ss_cold and ff_hot. At ss_cold the buffer adds ripple of its own, so VOUT rejects less than H, flat up to about 200 kHz. The rejection at VOUT falls to 40 dB near 1.2 to 1.8 MHz.

![Held error against input](plots/held_error.png)

Held error of every sample of the macro bench's sequence against its input, after the part's own calibration, from the macro bench's post step (`scripts/held_error.tcl`). The worst is 0.487, 0.393 and 0.345 mV at tt, ss_cold and ff_hot, with codes 39, 33 and 40.

![Held error over the sequence](plots/held_sequence.png)

The same samples in the order that the sequence applies them, with the input level at each sampling instant (gray, right axis): a full-scale step up and one down, two fixed-seed levels, and a 20 mV ramp down, with the converter's DAC switching in both phases. The two samples at 0.3 V, the first of the sequence and the one after the full-scale step down, differ by 0.033, 0.034 and 0.012 mV at tt, ss_cold and ff_hot, and the offset that calibration leaves (0.45 mV at tt) shifts the whole curve. At ss_cold the ramp's middle sample (425 mV) reads -0.393 mV between +0.065 and -0.043 mV: the macro bench runs at the default tolerance, where the sampled level at ss_cold alternates from cycle to cycle by up to about 0.5 mV (the same alternation that the model bench's transistor run removes at reltol 1e-4), so single samples carry that much numerical noise.

## Not met and not built

Every unmet figure and unbuilt part is a row of `signoff/pending`. In short:

- The offset at a fixed code moves by more than the project's 0.5 mV between the ends of the temperature and supply ranges (`drift_dc`). Calibrated at one end and held at the other, one of twelve mismatched cases at tt (sample 1, calibrated hot and held cold) holds 1.654 mV, over the specification's 1.5 mV (see Drift over temperature and supply).
- The residual offset meets the stretch goal of 0.3 mV at ss_cold and ff_hot but not at tt (0.453 mV) or over the mismatch samples (up to 0.416 mV).
- The mirror pole is 1.82 to 2.29 times the crossover, against the design plan's 3.
- The CI rehearsals of 888415e and 0ad198a (the same circuits and benches, one machine) took 5,909 and 6,555 s, against the plan's aim of 30 minutes and the CI's two hours. That of 07e32d8, with the same circuits, took 8,608 s, over the CI's two hours, on a machine on which the same benches ran 1.4 to 2 times longer than in the rehearsal of 42fcafa (4,120 s). The CI run on record of 925b70f did not end within its two hours either (spec check 6,907 s).
- `make badinputs`, `make mc` and `make corners` last ran on an earlier design. With VIN at VDD during calibration that design raised READY without ERR.
- The comparator and the clock generator are simulated as schematics and are not drawn.
