# Design failures

Each failure met while the first-cut macro was built, with its cause and the fix. Every figure is from a schematic simulation: the block bench or macro run named beside it, at tt unless another corner is named. Block runs that were made with scratch copies of a bench are named as such.

## Sampler

**Boost collapse at 0.8 V input.** The device that turns the boost PMOS off in hold was gated by TRK, so in track its source-gate voltage was about VIN and it leaked the boost capacitor away. The switch's gate-source voltage fell to 1.41 V at 0.8 V in (scratch copy of the sampler bench). It is now gated from the switch gate, so it is off in track, and the gate-source voltage is 1.70 V.

**Input dragged at turn-off.** A strong pull-down on the boost capacitor's bottom plate, or its top plate following the gate down through a strong PMOS, dragged VIN by 50 to 150 mV while the switch was still on and the bottom plate already floating. H keeps about 15 % of such a dip, which gave a pedestal of -5 to -8 mV that moved by 1.5 to 2.6 mV over the input range. The boost PMOS is now minimum size and the gate pull-down is 2 um wide, so the gate falls first. The pedestal is -1.45 mV with a span of 0.07 mV at tt (sampler bench).

**Pedestal of a 5 um switch.** At 5 um the constant pedestal was -3.4 mV at tt (scratch copy of the sampler bench), which would use up trim range. The switch is 2.5 um wide, with 422 ohm of on-resistance at the worst input.

## Bias

**VNW stack too high at ss_cold.** A stack of diodes in moderate inversion rose by about 0.13 V at ss_cold and pushed its current source out of saturation at 1.71 V, which left 3 to 20 dB of rejection (scratch copies of the bias bench). One long nfet in strong inversion replaced the stack. Its threshold and mobility shifts cancel, so VNW stays within 1.48 to 1.58 V over the corners (bias bench).

**Slow VNW start-up.** With 10 pF of decoupling VNW settled 5.7 us after the supply ramp. With 8 pF and a start-up device it settles in 4.6 us (scratch copies of the bias bench).

**Model bin gap.** An nfet_01v8 of W 40 um and L 30 um stopped ngspice with "could not find a valid modelname". Long devices are kept at L 20 um or less.

## Buffer

**Input pair out of saturation at 0.3 V, ff_hot.** With 24 um trim units and their short-channel threshold the mirror gate sat at 0.69 V, which left the pair about 0.05 V of source-drain voltage. Gain fell to 36 dB and the offset moved by -24 mV between 0.55 and 0.3 V (scratch copies of the stability and trim benches at ff_hot). The units are 56 um wide, which lowers the mirror gate by about 80 mV, and the second stage is an lvt device whose gate-source voltage tracks the mirror gate. The input device now has 134 mV (stability bench, ff_hot).

**Open-loop gain of 72 dB.** DIBL of a 0.5 um second-stage device limited the gain. At L 4 um the gain is 81.4 dB at tt (stability bench).

**Crossover below the target.** The mirror's pole-zero doublet halves the gain above it, so 4 pF of Miller capacitance gave 0.9 MHz (scratch copy of the stability bench). With 2.5 pF the buffer crosses over at 1.15 MHz with at least 73 degrees at tt (stability bench).

## Comparator

**Wrong decisions at ff_hot.** At 0.1 mV every decision came out on the wrong side (comparator bench at ff_hot). The NOR SR latch sat directly on the StrongARM's outputs, so their loads depended on its state, and ngspice ran at its default tolerance. Each output is now buffered by two inverters, and the comparator bench runs at reltol 1e-4. Which of the two carried the fix was not isolated.

**Input kick through the pair's well.** With the preamplifier pair's n-well on its common source, the latch kick reached the gates through the drain-to-well capacitance, 11.4 mV on the inputs. With the well on VDD it is 0.7 mV (comparator bench), at the cost of more input capacitance.

**Latch reset on the sampling edge.** With CMPCLK as CLK and CMP_EN the latch reset at the falling edge, and its kick of 0.55 to 1.36 mV (comparator bench) landed in the sample. CMPCLK is now (CLK or the 20 ns copy) and CMP_EN, so the latch resets 25 ns into the hold phase, after the bottom plate is grounded again.

## Clock generator

**Delay cells too fast.** Without junctions a dlygate4sd3_1 gives only 0.37 ns (clockgen bench), so 20 ns would need about 55 cells. Two RC stages of kit resistors and MIM capacitors make the 6 ns and 20 ns copies.

## Macro

**Trim and swap lines switching on the sampling edge.** The plan's logic clock rose 1 ns after the falling clock edge, together with the bottom plate. The code and swap lines then switched while the sample was being taken, and the held offset at one code moved by up to 1.2 mV from one cycle to the next (make cal at tt). The logic clock now rises after the bottom plate is grounded again, at falling CLK + 7.2 ns at tt and with 0.7 ns to spare at ss_cold.

**Downward trim steps judged too early.** A downward step moves a unit gate from VDD back onto the mirror gate, and the charge it brings still raised the held offset by about 3.8 mV when the step was judged 480 ns later (make cal at tt, walk 2). The downward walk passed its toggle by ten codes and the residual offset was -1.5 mV. Upward steps showed no such error. The walk now turns at a downward toggle and climbs one code a cycle until the decision toggles back, so each toggle code is taken on an upward step, and the final code is held for two hold phases before READY.

**Comparator switched off in the first hold phase after READY.** CMP_EN falls at the logic clock edge that raises READY, and the held offset of that hold phase moved by about 0.5 mV (make cal at tt). The residual offset is measured over the four hold phases after it.

## Residual offset over mismatch

**Held offset alternating from cycle to cycle.** At a fixed code the held offset alternated by 0.55 mV from one hold phase to the next (scratch block run at ss_cold of the sampler, hold capacitor, buffer at code 32, bias, clock generator, comparator and converter stand-in), and by 1.08 mV over the four hold phases after READY in the macro bench at ff_hot, mismatch sample 6. In the same macro run the held offset of the downward walk went up and down by about 0.65 mV from code to code. The cause is numerical. With the trapezoidal rule and the large time steps of the hold phase, VIN (behind 1 kOhm) and H rang from one time point to the next by about 0.5 mV and 0.1 mV, and the ringing that was left at each clock edge depended on the step sequence, which the stand-in's pattern repeats every two cycles. With the stand-in's switching removed the alternation disappeared. The macro bench now integrates with Gear's method. The block run then held -2.70 to -2.84 mV with no alternation, and the macro run at ff_hot sample 6 gave a held offset that falls monotonically by 0.2 to 0.45 mV a code in both walks and a spread of 0.12 mV over the four hold phases. The run took 38 minutes on one thread against 27 with the trapezoidal rule.

## Calibration logic in ngspice

**Co-simulation hang.** The first macro runs never left the operating point (macro bench at tt, and a short deck of the logic alone). The Icarus shim of d_cosim handles a port as one 32-bit word, so a 73-bit output vector made it loop forever once an output above the ninth bit changed. The logic's outputs are now three ports of at most 32 bits, which the bridge sees in declaration order.

**Macro bench too slow.** The first macro bench took about 20 s of CPU a simulated microsecond at tt, so a run of 116 us would have taken 40 minutes (a 3 us copy of the macro bench with rusage). ngspice cuts its truncation tolerance to 1 for the whole circuit when XSPICE devices are present, which doubled the time points; `set xtrtol=7` keeps the analog default. KLU cut the matrix time by a quarter, and the bench now follows READY and stops after the last ramp sample instead of waiting for the slowest calibration.
