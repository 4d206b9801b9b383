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

## Folded-cascode buffer (second revision)

**Trim bench too slow with 56 um units.** One trim run took 5.5 minutes at tt with the stacks of the first draft (56 um units, 178 per stack, 88 in the VBN diode). The number of units, not their width, sets the step, so the units are now 10 um wide: narrow units run in strong inversion, and there the step law is flatter (largest over mean step 1.28 at 8 um against 1.42 at 56 um with 115 fixed units, scratch stack-only DC sweep at tt). The diode has 64 units.

**Narrow units with a short diode lost range.** Shrinking the VBN diode from 64 to 52 units of 8 um (same 20 uA) raised VBN and put the stacks deeper into triode at the 0.35 V folding node, and the range at ss_cold fell from -6.8/+6.8 mV to -5.8/+6.5 mV (trim bench, ss_cold) although the stacks carried more current. The stack current was raised at the same current density instead: 10 um units, 64 in the diode at 25 uA. Range -7.3/+9.4 mV at ss_cold, largest step 0.436 mV at ff_hot (trim bench). A diode of a few units cannot set the stacks' current within the budget, since it is saturated while the stacks are in triode: the stacks' current is about (M/n)(2 Vds/Vov) of the diode's.

**VNW without headroom.** With the VNW follower's gate on VBN, which the narrow units lift to 1.1 V, VNW sat at 1.65 V at tt and 1.71 V at ss_cold against a 1.71 V supply (scratch operating-point deck). The follower's gate is now vref, a VSS-referenced diode pair near 0.8 V at every corner, and the follower (W 30, L 1) runs in weak inversion. VNW is 1.26, 1.45 and 1.05 V at tt, ss_cold and ff_hot, 1.28 V at ss, 85 C and 1.71 V (bias bench), and stays above the tail at 0.8 V in within 0.03 V.

**VNW rejection of 16 dB at ff_hot.** Once VNW was lowered, the start-up device (gate and drain on VDD, source on VNW) conducted at ff_hot, where VDD - VNW exceeded its threshold, and carried the ripple into VNW (16.1 dB, bias bench at ff_hot). It is removed: VNW now settles within 1.4 to 2.4 us of the ramp from the follower's current source alone, and its rejection is 32.6 to 34.3 dB over the corners and 32.9 dB at ss, 85 C and 1.71 V (bias bench).

**Slew rate of 2.8 to 3.3 V/us.** Each sink (stack and main device) carried 7.2 uA against a 10 uA tail, so in a full-scale step the pair pulled one folding node out of its cascode's range and the first stage slewed with the sink's current, not the tail's (scratch transient of the stability bench at tt). The main devices now carry 3.7 uA, each sink 12.6 uA, and the slew rate is 5.6 to 8.1 V/us over the corners (stability bench).

**Mirror pole at 2.1 to 2.4 times the crossover.** The top mirror of W 7.5, L 2.5 put its pole, and so the pole-zero doublet, at 16 to 18 MHz against a 7.5 MHz crossover (stability bench, tt). At W 2, L 2.5 (about 0.5 V of overdrive, 1.8 mV of input-referred mismatch) the pole is 3.45 to 3.7 times the crossover at tt and ss_cold, and still 2.6 to 2.8 times at ff_hot (open).

**Open-loop gain of 71 to 78 dB at ff_hot.** The first stage's output sits at the Vgs of the second stage, 0.48 V at ff_hot with a W 40 lvt device, only 0.09 V above the folding node, so the NMOS cascode left saturation (scratch operating-point deck, stability bench). A longer cascode made it worse (76 dB), since its larger Vgs pulled the folding node and the triode stacks down, and a 40 uA second stage worse still (71 dB). The second stage is now W 10, L 1 at 60 uA, which puts the first stage's output at 0.65 to 0.72 V, midway between the cascodes, and the gain is 83.5 to 87 dB (stability bench).

**Trim gates stuck at VDD at ss_cold.** The unit's switch to VBN was a minimum nfet_01v8 with its gate on SEL_B. With the narrow units VBN is about 1.1 V, so the switch had 0.6 V of Vgs against about 1 V of threshold (with body effect) at ss_cold: after a downward code step a unit's gate stayed 0.62 V above VBN for 40 us (scratch transient of one trim unit at ss_cold), and the buffer took 15 to 16.5 us to settle after the supply ramp (startup bench, ss_cold). The trim bench, which takes operating points, could not see it. The switch is now an lvt PMOS (W 0.42, L 0.35) driven by a local minimum inverter, and a gate reaches VBN within 1 mV in 2 ns at every corner (same scratch transient). This was found after the sizes were frozen and changes the unit cell only.

**VBN lifted by the new switch's leakage at ff_hot.** At L 0.35 the lvt PMOS to VBN leaked 0.18 uA from VDD into VBN in each selected unit at ff_hot (scratch operating point of one unit), 11 uA at code 63. VBN rose by 0.1 V and the open-loop gain fell from 84.3 dB at code 0 to 78.0 dB at code 63 (stability bench, ff_hot). At L 2 the leakage is 0.5 nA a unit and a gate still reaches VBN within 1 mV in 25 ns at ss_cold.

**Benches ran at 1.8 V at every corner.** The bias and sampler decks set `.param vdd=1.8` after the corner's header, and the later definition wins in ngspice, so their ss_cold and ff_hot runs used 1.8 V. The line is removed.

**Stability bench took over 20 minutes.** Its DC sweep of the input over 0.3 to 0.8 V in 10 mV steps needed gmin stepping at every point. The common-mode error now comes from three operating points (0.3, 0.55 and 0.8 V).

**No margin on the trim step, and too little range at ss_cold.** With 178 units of 10 um the largest step was 0.504 mV at ff_hot with the drawn bias extracted, and the low-side range at ss_cold was -6.63 mV on the schematic, below 3 sigma (7.9 mV) of the 2.63 mV offset before trim that the mismatch run found. Both go with the unit step, so only their ratio can be designed, and it was about 15 where 17 is needed for a step of at most 0.47 mV. Scratch operating points of the schematic buffer with the drawn unit figures (codes 0, 32, 62 and 63 at ff_hot, 0, 32 and 63 at ss_cold) separated the levers. More fixed units flatten the step law: with 10 um units and VBN between 1.01 and 1.06 V at ff_hot the ratio rose from 16.9 with 210 units to 18.6 with 240, while the step fell from 0.35 to 0.23 mV. A higher VBN, from more diode units or more diode current, made each unit's switched step smaller and raised the offset at code 32 at ss_cold (+2.2 mV at VBN 1.28 V), which ate the low-side range, so the ratio fell to 15.5 or below. The unit width scales the step and the range together. The stacks now have 260 units of W 27 um (197 fixed above the 63 switchable ones, the twin 228 on VBN above 32 on VDD), and the VBN diode 88 such units at 35 uA. A diode of 44 units at 70 uA, tried first, gives VBN within 2.4 mV of it, but the trim bench's circuit then drew 184 uA at tt against 150 uA with 88 units and 135 uA before (scratch operating points), which would have brought the macro's 143.5 uA (CI run of c1e3224) near 193 uA against its 200 uA. On the extracted core and bias (trim bench, commit 56fadb0) the largest step is 0.463 mV at ff_hot, 0.412 at tt and 0.361 at ss_cold with no reversal, and the range is -8.14 to +11.07 mV at ss_cold, a ratio of 17.6. Over six mismatch samples at ff_hot (codes 40 to 63, the new `trim_step_mismatch` row) the largest step is 0.460 to 0.477 mV.

## Comparator

**Wrong decisions at ff_hot.** At 0.1 mV every decision came out on the wrong side (comparator bench at ff_hot). The NOR SR latch sat directly on the StrongARM's outputs, so their loads depended on its state, and ngspice ran at its default tolerance. Each output is now buffered by two inverters, and the comparator bench runs at reltol 1e-4. Which of the two carried the fix was not isolated.

**Input kick through the pair's well.** With the preamplifier pair's n-well on its common source, the latch kick reached the gates through the drain-to-well capacitance, 11.4 mV on the inputs. With the well on VDD it is 0.7 mV (comparator bench), at the cost of more input capacitance.

**Latch reset on the sampling edge.** With CMPCLK as CLK and CMP_EN the latch reset at the falling edge, and its kick of 0.55 to 1.36 mV (comparator bench) landed in the sample. CMPCLK is now (CLK or the 20 ns copy) and CMP_EN, so the latch resets 25 ns into the hold phase, after the bottom plate is grounded again.

**Idle comparator on VIN and VOUT.** With CMP_EN low the preamplifier's tail was off, but the swap switches still joined VIN and VOUT to its gates (pfet_01v8_lvt W 170 L 1.18 on an n-well at VDD). Each input carried 284 fF at 0.3 V and 322 fF at 0.8 V at ff_hot, 278 and 307 fF of it to VDD (AC scratch deck of the comparator schematic alone, idle). The four switches are now driven from CMP_EN and SWAP together, a NAND and an inverter for each pair, so all four open while CMP_EN is low, and two minimum nfets hold the gates at VSS once both pairs are open. The same deck gives 5.75 fF at 0.3 V and 5.72 fF at 0.8 V, 2.8 and 3.1 fF of it to VDD. With that change alone the comparator bench read the same noise, decision time, gain and kickback as before at tt, ss_cold and ff_hot, and 409 nA of idle current at ff_hot against 322 nA. With the comparator idle at code 32 at ff_hot, the held error falls from 0.3 to 0.8 V by 0.23 to 0.25 mV, against 0.29 to 0.33 mV before (scratch copies of the fixed-code bench's deck with the input at 0.3 and then 0.8 V, reltol 1e-4, extracted core and bias, comparator schematic).

**Calibration against a load that is gone afterwards.** Once the idle comparator let go of VIN and VOUT, the held offset at code 32 at ff_hot read -2.24 mV with CMP_EN high and -2.72 mV with it low, a disturbance of 0.48 mV against the project's 0.1 mV (fixed-code bench, reltol 1e-4, extracted core and bias). With the comparator as it was, the same deck read -2.24 and -2.24 mV (0.003 mV). The running comparator was not changed, so calibration still nulls the offset with both gates on VIN and VOUT, and the part then holds 0.48 mV away from it at ff_hot. The idle load had hidden this, because it loaded both nodes about as much as the running preamplifier does. The running comparator's disturbance is therefore 0.31 mV at tt and 0.17 mV at ss_cold as well (same bench). It comes with the switches closed in the track phase: with a third input on clk_b in each switch pair's NAND, so that the switches also open from the evaluation to the latch reset (CMPCLK high, the whole track phase and the first 20 ns of hold), a scratch copy of the same deck at ff_hot reads -2.72 mV with CMP_EN high and low (0.001 mV). That is now the design, and the fixed-code bench reads a disturbance of 0.005, 0.002 and 0.002 mV at tt, ss_cold and ff_hot, with held-offset spreads of 0.011, 0.021 and 0.010 mV (`signoff sim` at each corner, 795, 654 and 858 s of analysis). The preamplifier takes its inputs until the evaluation and keeps them on its gates through it. The comparator bench then reads the same noise and gain, decisions 0.006 to 0.010 ns slower, and a kick on the inputs of -491 and -336 uV at tt (-728 and -555 uV before), 4 and 35 uV at ss_cold (-305 and -233 uV before) and -1399 and -1032 uV at ff_hot (-1358 and -1026 uV before). The macro bench has not been run on it.

## Clock generator

**Delay cells too fast.** Without junctions a dlygate4sd3_1 gives only 0.37 ns (clockgen bench), so 20 ns would need about 55 cells. Two RC stages of kit resistors and MIM capacitors make the 6 ns and 20 ns copies.

## Macro

**Trim and swap lines switching on the sampling edge.** The plan's logic clock rose 1 ns after the falling clock edge, together with the bottom plate. The code and swap lines then switched while the sample was being taken, and the held offset at one code moved by up to 1.2 mV from one cycle to the next (make cal at tt). The logic clock now rises after the bottom plate is grounded again, at falling CLK + 7.2 ns at tt and with 0.7 ns to spare at ss_cold.

**Downward trim steps judged too early.** A downward step moves a unit gate from VDD back onto the mirror gate, and the charge it brings still raised the held offset by about 3.8 mV when the step was judged 480 ns later (make cal at tt, walk 2). The downward walk passed its toggle by ten codes and the residual offset was -1.5 mV. Upward steps showed no such error. The walk now turns at a downward toggle and climbs one code a cycle until the decision toggles back, so each toggle code is taken on an upward step, and the final code is held for two hold phases before READY.

**Comparator switched off in the first hold phase after READY.** CMP_EN falls at the logic clock edge that raises READY, and the held offset of that hold phase moved by about 0.5 mV (make cal at tt). The residual offset is measured over the four hold phases after it.

## Residual offset over mismatch

**Held offset alternating from cycle to cycle.** At a fixed code the held offset alternated by 0.55 mV from one hold phase to the next (scratch block run at ss_cold of the sampler, hold capacitor, buffer at code 32, bias, clock generator, comparator and converter stand-in), and by 1.08 mV over the four hold phases after READY in the macro bench at ff_hot, mismatch sample 6, with the first-cut buffer. In the same macro run the held offset of the downward walk went up and down by about 0.65 mV from code to code. The cause is numerical. With the trapezoidal rule and the large time steps of the hold phase, VIN (behind 1 kOhm) and H rang from one time point to the next by about 0.5 mV and 0.1 mV, and the ringing that was left at each clock edge depended on the step sequence, which the stand-in's pattern repeats every two cycles. With the stand-in's switching removed the alternation disappeared, though one hold phase of seven still read 1 mV off. The macro bench now integrates with Gear's method. The block run then held -2.70 to -2.84 mV with no alternation, and the macro run at ff_hot sample 6 gave a held offset that falls monotonically by 0.2 to 0.45 mV a code in both walks and a spread of 0.12 mV over the four hold phases. The run took 38 minutes on one thread against 27 with the trapezoidal rule.

**Held-offset spread over mismatch samples at the default tolerance.** In `make mc` (`doc/runs/mc.txt`, tt, extracted core) 16 of 30 mismatch samples read a held-offset spread above the project's 0.1 mV (up to 0.480 mV in sample 30), where the nominal run reads 0.010 mV. The held offset alternates from one hold phase to the next at the final code: -0.263, +0.149, -0.184 and +0.150 mV at code 33 in sample 2 (spread 0.413 mV, as in the CI's tt sample 2). Four scratch copies of that sample's deck, with the sequence cut and run by ngspice with signoff's settings and the sample's seed beside other runs, separate the causes. With the DAC's connect switch held open the alternation stays (-0.286, +0.043, -0.286, +0.043 mV), so the DAC is not the cause. With the stand-in's logic held low it goes (0.133, 0.114, 0.204, 0.071 mV at code 34, and 5079 time points instead of 23223). With the stand-in's one edge at the sampling instant, which falls in alternate cycles and rises in the others, moved 20 ns later, it goes as well (0.137, 0.184, 0.165, 0.191 mV at code 34). And the unchanged deck at reltol 1e-4 gives -0.127, -0.109, -0.124 and -0.105 mV at code 33, a spread of 0.022 mV, with 50242 time points and 2778 s of analysis against 23223 and about 1600 s. So the alternation is numerical: at the default tolerance the supply edge that falls on the sampling instant, rising in one cycle and falling in the next, leaves a different error in the sampled charge in the two kinds of cycle, as in the settling bench's crossing below. The circuit is unchanged. The macro bench keeps the default tolerance, because the tighter one roughly doubles its time points and the CI's two hours cannot carry it, and the spread row stays judged at the three signed corners. At the default tolerance a mismatch sample's held figures can therefore move by up to about 0.4 mV from one cycle to the next, which the 1.5 mV limit of the held error still covers.

**Decision threshold bound to the nodes.** In the trapezoidal runs the threshold at ss_cold lay at +0.3 to +0.65 mV of held offset in both swap states, so the swap could not cancel it. With Gear's method and the first-cut buffer, ss_cold sample 2 toggled between +0.11 and +0.46 mV before the swap and between -0.53 and -0.19 mV after it. The comparator's own offset (about 0.32 mV) now flips with the swap, less than 0.1 mV stays with the nodes, and the residual offset is 0.18 mV with a spread of 0.03 mV (code 40). At ff_hot sample 6 the first-cut buffer still left -0.72 mV with the nodes (toggles between -2.34 and -1.89 mV before the swap and between +0.45 and +0.89 mV after it) and a residual offset of -0.60 mV. There its downward steps raised the held offset by up to 4.5 mV, and the climb back was judged while that kick decayed. With the folded-cascode buffer the same sample toggled between +0.18 and +0.50 mV and between -0.87 and -0.55 mV, -0.19 mV stays with the nodes, and the residual offset is 0.20 mV with a spread of 0.03 mV and a held error of 0.40 mV. Sample 1 at ff_hot toggled between -1.25 and -0.91 mV and between +0.80 and +1.18 mV, which leaves a comparator offset of 1.03 mV that flips with the swap and -0.05 mV with the nodes, and its residual offset is 0.08 mV (spread 0.04 mV, held error 0.22 mV). These macro runs are single mismatch samples of the macro bench, run by ngspice on the deck that signoff wrote for the corner, with the sample's seed.

At ss_cold, mismatch sample 4, an earlier CI run read a residual offset of 0.711 mV, with the toggles at about -2.5 mV before the swap and +1.15 mV after it and steps alternating between about 0.08 and 0.48 mV. On the circuits of the CI run of fbb08ca the same sample reads -0.069 mV at the default tolerance: toggles at -0.62 and -0.74 mV before the swap and at +0.24 and +0.71 mV after it, about -0.10 mV bound to the nodes, and the steps still alternating between 0.12 and 0.50 mV. The deck that signoff writes for that sample, with reltol 1e-4 added and run by ngspice on one thread with signoff's settings beside other runs, gives READY at cycle 24 with code 23, toggles at -0.60 and -0.90 mV and at +0.55 and +0.84 mV (a comparator offset of about 0.72 mV that flips with the swap, and -0.03 mV with the nodes, within one step), steps of 0.29 to 0.31 mV without alternation, a residual offset of -0.042 mV, a spread of 0.008 mV, a comparator disturbance of 0.005 mV and a held error of 0.211 mV (0.298 mV at the default tolerance), in 3920 s of analysis. No part bound to the nodes remains above the step, so the evaluation's kick was not pursued further.

**DAC switch opening at the decision.** The converter's DAC switch opens 0.2 ns before CMPCLK rises, and VOUT fell by 1.7 mV within 0.3 ns of the rising edge and recovered in about 10 ns (scratch block run at ss_cold). With the switch opened 5 ns after the edge in a scratch stand-in, VOUT at the decision was 0.4 mV below its held level instead. The preamplifier's output is slow (133 kOhm loads), and its difference moved by only 0.13 mV, 0.013 mV at the input, before the latch fired (same run with Gear's method). The part bound to the nodes fell below 0.2 mV without a change to the timing. The converter interface is therefore unchanged. The effect on the threshold itself was not isolated, because the tracking run at ff_hot with the late switch stopped at its first time point (time step too small).

**Downward trim steps stall at ss_cold with the folded-cascode buffer.** In the macro bench at ss_cold, mismatch sample 2, the held offset stayed between 1.02 and 1.21 mV while walk 1 moved the code down from 32 to 3, so the residual offset is 1.17 mV (spread 0.18 mV, held error 1.22 mV). The trim itself works in this sample: with the code forced, the output at the end of track is -4.56 mV at code 3 and +2.49 mV at code 32 (scratch copies of the same deck), and the trim bench gives -7.3 to +9.4 mV at ss_cold. The cause is the switch that returns a unit's gate to VBN. In `trim_unit` it is an nfet_01v8 of W 0.42 um with its gate on VDD, and with VBN at 1.12 V its gate-source voltage is 0.59 V at 1.71 V, below its threshold with body effect at -20 C. An upward step pulls a gate to VDD through the PMOS at once, but a downward step leaves the gate near VDD for far longer than a cycle. The ff_hot samples walk mostly upward and trim normally. The switch is now an lvt pfet to VBN driven through a local inverter (see "Trim gates stuck at VDD at ss_cold" under the folded-cascode buffer). This sample has not been rerun outside CI since, so its figure on the new switch is the CI run's.

## Calibration logic in ngspice

**Co-simulation hang.** The first macro runs never left the operating point (macro bench at tt, and a short deck of the logic alone). The Icarus shim of d_cosim handles a port as one 32-bit word, so a 73-bit output vector made it loop forever once an output above the ninth bit changed. The logic's outputs are now three ports of at most 32 bits, which the bridge sees in declaration order.

**Macro bench too slow.** The first macro bench took about 20 s of CPU a simulated microsecond at tt, so a run of 116 us would have taken 40 minutes (a 3 us copy of the macro bench with rusage). ngspice cuts its truncation tolerance to 1 for the whole circuit when XSPICE devices are present, which doubled the time points; `set xtrtol=7` keeps the analog default. KLU cut the matrix time by a quarter, and the bench now follows READY and stops after the last ramp sample instead of waiting for the slowest calibration.

**Walk stepped twice in one logic clock cycle, and trim lines left unselected.** In a 6 µs copy of the CI's tt macro deck at reltol 1e-4 on Magic's extracted core, the co-simulated walk made its first step at the logic clock edge of 4.5 µs and went from code 33 to 35 at the edge of 5.5 µs, where the RTL steps once an edge from the third edge after the release. LCLK, RST_N and DEC were clean at every accepted time point. A rejected time step was first suspected and was not the cause. The input bridge of the logic's view (an adc_bridge with in_low at 0.4 VDD and in_high at 0.6 VDD) put out an unknown level at every time point at which an input lay between the two, and Verilog counts both 0 to x and x to 1 as a posedge. d_cosim cuts the time step where the logic's outputs change after the first of them, so the second reached the logic as an edge of its own, and the walk moved two codes on one decision. The trim line of the code that was passed then stayed high (its unit not selected) for the rest of the run; reading d_cosim's source, the output sent on the first edge is dropped with the time step that the second edge cuts, and Icarus does not send an unchanged bit again (read in the source, not traced in a run). `benches/logic_view.sp` shows it: the view driven by the clock generator as in the macro (its schematic, with its kit cells extracted from their layouts; no core), DEC low for a climb from code 32 to 63 and then high for a fall to 0, at the macro bench's settings (Gear, default tolerance, 100 ns step) and at reltol 1e-4 with a 5 ns largest step. With the band, `signoff sim signoff/spuhold.toml logic_view` at each corner (the bench's first run, on the view with the band) read, at the default settings and at reltol 1e-4: at tt, no double step and then 15 edges of two codes and one of five, with trim lines that differ from the thermometer of the code after 60 of the 79 edges in the finer run; at ss_cold, 2 and 31 edges of two codes; at ff_hot, none and 5. No trim line differed at ss_cold or ff_hot, which shows that a line is lost only in some of the double steps. The bridge now has one threshold at half the supply (in_low = in_high = 0.5 VDD), so the logic never sees an unknown level: at tt both settings step one code on each of the 63 stepping edges, the first at the RTL's third edge after the release, and no trim line differs from the thermometer at any edge. The macro bench also compares the 63 trim lines with the code on the CODE pins 400 ns after READY (`trim_lines_wrong`), and reads 0 in all 21 runs of the CI rehearsal of 07e32d8. In that rehearsal every figure equals that of the rehearsal of 42fcafa but the most cycles to READY over the mismatch samples, 32 (ss_cold sample 1) against 31 (ss_cold sample 3), so at least one walk at ss_cold had taken a double step before; the nominal runs at the three corners walk as before. A pair of 12 µs copies of the CI's tt macro deck at reltol 1e-4, one with each bridge (scratch copies of the deck of a `signoff run`, extracted core and bias, 1,177 and 1,142 s of analysis), held VOUT at the end of each cycle within 3 µV of each other at every code from 32 to 38. With the band the first step came one edge early (code 33 at 5 µs against 6 µs), and the code then stood at 38 over the edge of 10.5 µs, so the bridge moves the walk and not the analog part.

## Layout

**Hold capacitor above its bottom-plate track.** Once the input pair's gates were wired in the channel above the pair, the top of the hold capacitor had to clear the highest hold-node track, and its lower plates no longer reached the B track in the channel below the sampler (make layout stopped in the drawing). A B track that passes below the capacitor now rises on third metal into the lower plates.

**Miller capacitor clipped to 30 um.** The kit's MIM generator limits a side to 30 um, so the buffer's 32 um Miller capacitor was drawn at 30 um and LVS found a property error (900 against 1024 um2). Neither the KLayout deck nor Magic's rules limit the side, so the script raises the generator's limit for a larger capacitor, and both DRC runs stayed clean. The final Miller capacitor is 25 um and is drawn within the limit.

**Phase margin a whole turn off.** On the extracted core at ss_cold the core stability bench printed 432 degrees at code 0, because the continuous phase at the crossover came out one turn high (signoff run of signoff/core.toml). A turn the other way would have reported a false failure. The bench now folds the margin into -180 to 180 degrees.

**Trim step over its limit on the extracted core.** With the cascodes, the top mirror, the second stage and the VCN source split into fingers of half their schematic width, each finger fell into a narrower bin of the kit's models, and the folding nodes sat 43 mV higher than in the schematic (0.397 against 0.354 V at tt, code 32). The stacks, which run in triode at the folding nodes, carried more current, and the largest trim step on the extracted core was 0.507 mV at ff_hot against 0.5 mV (trim bench). Those devices are now drawn as single fingers of their schematic width, every finger of the others stays in the bin of its schematic width, and the folding nodes match within 2 mV. The largest step is 0.493 mV at ff_hot on the extracted core, still above the schematic's 0.437 mV. The rest comes from the units' source and drain resistance: xschem's symbols give nrd and nrs of 0.29/W, Magic's netlist gives none, and the kit's default of 0.14/W halves the series resistance of each unit. The schematic with 0.14/W moves the offset at code 0 and tt from -8.67 to -9.97 mV, against -9.68 mV on the extracted core (scratch operating-point decks).

**Core twice as large with the local inverters.** Each switchable unit's PMOS pass to VBN needs its select line on the same side as its inverter's output, so the inverters are drawn turned over, and every TRIM_B line then reaches two channels. Each TRIM_B line gets its own spine, and the core grew from 75,502 to 187,010 um2 (make layout). DRC, LVS and the hold node's couplings are unaffected, and no TRIM_B line couples to H in the extracted netlist. A row of its own for the inverters would keep TRIM_B in one channel and was not tried.

**Bias cell named after a kit device.** The first drawing of the bias block saved its cell under the name of the last kit transistor placed, because the drawing loop of `layout/core.tcl` keeps each placed device's cell name in `cell`, which the script also used for the cell being drawn. The drawn cell's name is now kept in `top_cell`, and the core's drawing is unchanged (its GDS compared layer by layer with the one drawn before the change).

**Trim step over its limit with the drawn bias block.** With the bias block drawn and the macro's benches simulating it as extracted, the trim bench gave a largest step of 0.504 mV at ff_hot against the 0.5 mV limit, where the schematic bias had given 0.493 mV (CI rehearsal of commit 1535a47, against the CI run of 640f199). The whole trim range grew by the same 2.4 percent (-12.29 to +12.58 mV against -12.00 to +12.36 mV), so the unit current of the trim stacks rose, which points at VBN's level rather than at a single unit. The trim bench is a DC sweep, so the extracted capacitance cannot move it, and the likely cause is a device property that the drawing changes, such as the diffusion shared along the 64-unit VBN diode or the fingers of the VBP mirror. An operating point of the trim bench's circuit at ff_hot, code 32, with each bias netlist (scratch decks from the CI rehearsal's and a `signoff sim` run's trim folders) puts VBN at 1.0598 V with the drawn bias against 1.0726 V with the schematic, VBP at 0.9507 V against 0.9470 V and VNW at 1.0375 V against 1.0469 V. VBP moves by 3.7 mV although the VBP diode's size is unchanged, and the drawing splits that diode (W 50 um) and the VBN source (W 125 um) into fingers of 12.5 um, which the kit's binned models may treat differently from one wide device. The same deck with the schematic's VBP diode and VBN source split into 12.5 um devices (m=4 and m=10) gives VBP 0.9507 V, exactly as drawn, so the finger width accounts for VBP. VBN still sits 15.6 mV above the drawn bias's, which leaves the 64-unit diode itself: the schematic gives each unit its own drain and source with xschem's nrd and nrs, while the drawing shares diffusion along the chain and its extraction gives no such resistance. The bias schematic now draws every device as the drawing's fingers (MP1 and MP3 of 12.5 um, MP2, MF, MC1 and MCB likewise) with the extracted areas and perimeters, and gives every device the kit's default nrd and nrs of 0.14/W, which is what the extracted netlist leaves them. Standalone operating points of the schematic and the extracted bias (scratch decks, both netlists side by side) then agree within 0.6 uV on VBN, 8 nV on VBP and 24 nV on VNW at ff_hot, and within 0.1 uV at tt and ss_cold, and within 0.8 uV on VBN with the final 88-unit diode (commit 56fadb0), where the former schematic was 12.7 mV off on VBN, 3.7 mV on VBP and 9.4 mV on VNW at ff_hot. LVS still matches, and every bench of `signoff/spuhold.toml` now simulates the drawn bias as extracted. The step's margin was then restored by the stacks (see "No margin on the trim step" under the folded-cascode buffer).

## Sign-off

**Macro runs too slow on the extracted core.** In the CI run of commit ee4d4e4 one macro run took 36 minutes at ss_cold, 46 at tt and 52 at ff_hot on one thread (57 for tt sample 5) (nine or ten runs on eight cores), against about 30 minutes on the schematic with Gear's method and the plan's 6. The 21 macro runs of the locked rows then needed about 2.5 hours on 8 cores, and the run was stopped before it ended. The extracted core holds 714 devices and 8117 capacitors. The first 8 µs of the CI's tt deck, run with signoff's ngspice settings beside four other runs, took 305 s: 6635 equations, 1065 accepted time points a microsecond, 3.3 Newton iterations a point, 204 s loading the devices and 52 s factoring. The same 8 µs on the schematic core took about half as long (103 against 199 s, both with device bypass and without signoff's settings), so the extraction doubles the cost. The attempts, each on scratch copies of the CI's deck:

1. Removing the 6899 capacitors below 1 fF that touch neither H nor VDD (7.9 % of the extracted capacitance) cut the first 12 µs at tt from 694 s to 595 s. Not taken, because it drops drawn coupling. Without KLU the same 12 µs ran over 1000 s, so KLU stays.
2. Device bypass (`.option bypass=1`) cut the load time by about 30%, but over the whole tt run the held samples moved by up to 0.37 mV against the run without it (0.20 mV after a full-scale step down), and the held-offset spread rose from 0.010 to 0.072 mV. Not taken.
3. Driving the 63 TRIM_B lines from the bridges through 3 kOhm instead of the logic's inv_1 cells saved 10% of the load time and nothing overall (312 against 305 s for the first 8 µs). Not taken.
4. Merging to VSS the 3621 capacitors between two nets that only logic drives (TRIM_B lines and the units' select nodes), with each value added to both nets' capacitance to VSS, made the first 6 µs of the CI's tt deck 1.19 times faster at the default tolerance (145 against 173 s of analysis) and 1.16 times faster at reltol 1e-4 (408 against 475 s), two runs at once beside other runs on the machine. At reltol 1e-4, with the walk replaced by fixed steps from code 32 to 33 and 34, the held output moved by at most 0.0017 mV over six hold phases (`doc/runs/reduced_netlist.txt`, scratch copies of the deck, extracted core). Taken: `make build` writes the reduced netlist with `layout/reduce.tcl`, and the macro's benches simulate it.
5. A converter stand-in with the same 0.2 ns edges from a B source, which sets no breakpoints, made the same 6 µs on the reduced core 1.37 times faster at the default tolerance, with every edge still there. At reltol 1e-4 it was no faster (431 against 432 s) and moved the held output by at most 0.0021 mV, but at the default tolerance the held output alternated from one hold phase to the next by up to 0.23 mV at one code, against 0.07 mV with the PWL source (scratch copies of the deck, `doc/runs/reduced_netlist.txt`). Not taken, because the CI's runs use the default tolerance and the held-offset spread row allows 0.1 mV.
6. Device bypass again, on the design of commit 632cdb8 (VON trim gates, the switched comparator, the extracted kit cells), judged by a pair at reltol 1e-4: the first 9 µs of the CI's tt deck took 803 s with it against 971 s without (1.21 times faster; 429 against 505 s at the default tolerance), but from 6 µs on the held output at the end of each hold phase moved by 0.30 to 0.32 mV, one step of the walk, against the 0.02 mV that a change of the macro's time points may move it (scratch copies of the deck, six runs beside the CI's own benches). Not taken.
7. The twelve mismatch samples at ss_cold and ff_hot serve only the residual-offset rows (`residual_offset_mismatch`, its stretch row and the offset before trim), so their runs now end six cycles after READY, once the residual offset and the supply current are read, instead of after the 7-sample sequence. The bench's stimulus decides it from the run itself (mismatch on and a temperature other than the typical corner's 27 C), the run prints why it skipped its sequence, and `scripts/held_error.tcl` then prints no held error. The nominal runs at every corner and the six samples at tt, which the held-error rows judge, keep the whole sequence, and the decks that the scripts write (`make mc`, `make drift`, `make corners`) hold it in every run. Each of those twelve runs is about 6.5 µs shorter, about a fifth of its length. The two sources that decide it add no time point: the first 9 µs of the CI's tt deck at reltol 1e-4 with and without them (scratch copies, the same ngspice settings for both) held the same output at the end of all six hold phases to the last printed digit (548.275 to 551.338 mV).

The time lies in the devices and the time points, which the converter's 23 edges a cycle set (each rings the supply for 30 to 45 points). The sequence after calibration is now 7 samples instead of 30, so a run is about 17 µs plus its walk. A first cut to 12 samples (with both 2 mV steps after a full-scale one) was projected from the runs of its CI rehearsal to take about 111 minutes in all, too close to the CI's two hours, and was stopped. With 7 samples the CI run of 640f199 took 107 minutes (macro runs of 18 to 37 minutes). A trim bench that swept the code by a DC sweep instead of an operating point for each code was tried to shorten the fault's run, and it was no faster (scratch runs), so it was not kept. Tried again with B sources on the 260-unit stacks at ff_hot, it took 358 s against the trim bench's 333 s in the CI run of fbb08ca, with the same offsets to the last printed digit, because every code still fell back to gmin stepping (with itl2 raised to 300 as well). This does not reach the plan's 6 minutes, and `macro_cpu_time` stays in `signoff/pending`.

**Planted trim-line fault no longer reaches the circuit.** The fault patched `cells/trim_stack.sch`, which the stack's instance array replaced, so the patch no longer applied (a partial sign-off run of the faults). It was rewritten for the array, but signoff now simulates the stack from the drawn core, so a schematic patch changes nothing that the trim bench runs. The patch now makes the same slip in the select wiring of `layout/buffer.tcl` too, and draws the pin of the unused TRIM_B[21] on a bare pad, since the layout script labels only ports that reach a device and signoff refuses a port without a label. The patched core still matches its schematic, and its largest trim step is 0.531, 0.617 and 0.704 mV at ss_cold, tt and ff_hot, against 0.368, 0.430 and 0.493 mV without the patch (trim bench on the extracted core). With the 260-unit stacks both planted faults still apply without offsets and still fail their rows on a patched copy of commit 56fadb0: the shared trim line gives a step of 0.731 mV between codes 20 and 21 at ff_hot (trim bench, against 0.463 mV unpatched), and the tied unit makes the core's LVS fail with 797 devices in the layout against 805 (`tclsh layout/run.tcl draw lvs`). With the trim gates on VON the shared-line patch was moved onto the new pull-up lines of `cells/trim_stack.sch` and `layout/buffer.tcl`. To shorten the fault's run in CI, the slip was then moved from unit 21 to unit 45, among the codes 40 to 63 that `trim_high` sweeps, and the fault is judged by the project's `trim_step_mismatch` row (six samples at ff_hot) instead of `trim_step` at three corners. On a patched copy (`make reduced`, then `signoff sim signoff/spuhold.toml trim_high --corner ff_hot --samples 2`) the largest step is 0.706 and 0.718 mV, against 0.5 mV.

**CI over its two hours.** The CI run of commit 372107a did not end within the CI's 7,200 s, and the rehearsal of 07e32d8 took 8,608 s on a machine on which the benches that it did not change ran 1.4 to 2 times longer than before. signoff starts the runs eight at once in the order of the rows, the locked rows first, and the project's rows then stood in the order in which they were written, so long runs such as the settling bench's and drift_dc's started last, and in the rehearsal of 07e32d8 the logic view's three runs at reltol 1e-4, then listed last, ran alone at the end. A run of each bench at tt by `signoff sim`, with two to nine other runs beside it, took 904 s of CPU for the fixed-code bench, 599 s for settling, 589 s for the sampler, 394 s for drift_dc, 353 s for the logic view at reltol 1e-4, 126 s for trim_high at ff_hot and at most 63 s for the rest, and the project's rows now stand in that order. The CI rehearsal of 888415e then took 5,909 s (spec check 5,287 s, faults 590 s), on a machine on which one macro run took 530 to 1,896 s, and a second one of 0ad198a on the same machine 6,555 s, its macro runs 12 % slower; the figures are unchanged. This does not cut the CPU that the runs need, so a machine as slow as that of 07e32d8 would still take about two hours and more, and `macro_cpu_time` stays in `signoff/pending`.

**CI over its two hours again, and two cuts of the macro bench that broke calibrations.** The CI run on record of commit 925b70f, with the rows in that order, did not end within its 7,200 s either: its spec check alone took 6,907 s, against 5,287 and 6,045 s in the two rehearsals here, and the faults come after it. Two cuts of the macro bench, the largest consumer (21 runs, about two thirds of the CPU), were tried together in commit 1281ff8 and then taken back:

1. Reset released at 1.3 µs instead of 3.3 µs, with the offset before trim read in the first two hold phases after the release. A 4 µs scratch copy of the CI's tt deck read it at 1.999 and 2.999 µs as intended.
2. A current tolerance of 100 pA instead of 1 pA (`.option abstol=1e-10`). The first 8 µs of the CI's tt deck took 197 s against 217 s and held the same output at the end of each of five hold phases to the last printed digit (0.1 µV), six scratch copies run at once. In the same set, `itl4=30`, `maxord=3` and `trtol=10` changed neither the time nor the figures, and `chgtol=1e-13` took 176 s but moved the held output at 6.499 and 7.499 µs by 0.64 mV (-0.263 against 0.374 mV and 0.056 against 0.694 mV from 0.55 V), more than a step of the walk, so it was not tried further. Neither cut was compared by a pair of runs at reltol 1e-4 before the rehearsal below; both were taken back, so no figure rests on them.

The CI rehearsal of 1281ff8 (fresh clone, empty HOME) was stopped after 13 of its 21 macro runs, because they broke locked rows: at tt sample 4 the walk took its first toggle at code 32 within three cycles of the release, the mid-code jump then went from 26 to 29, and the part ended at code 29 with a residual offset of 1.746 mV and a held error of 2.226 mV (code 25, 0.283 and 0.690 mV in the rehearsal of 0ad198a); tt sample 2 ended with 0.916 mV, ss_cold sample 5 with -1.005 mV at code 33 (code 37 before). The held-offset spread at the final code read 0.961 mV at tt sample 4 (0.255 mV before), and within the range of the earlier rehearsal in the other samples (0.005 to 0.854 mV, the macro bench's known numerical noise at the default tolerance). The run times moved with the walks: the nominal runs took 1,401, 866 and 1,372 s at tt, ss_cold and ff_hot against 1,399, 1,001 and 1,438 s, tt sample 3 took 1,809 against 1,782 s, and ss_cold sample 5, whose walk ended early at the wrong code, 689 against 1,340 s. In the walk lines the decisions in the first cycles after the early release alternate although the held output lies 2 to 3 mV from the input, so the start decisions are taken before the part has settled; which of the two changes moved these walks was not found. Scratch reruns of four of those samples with `ngspice -b` on the rehearsal's own decks, each with one of the two changes, drew other parts than signoff's runs: the two at ss_cold stopped at a kit model's parameter check, and tt sample 4 ended at code 45 with either change alone, where signoff's runs of that sample ended at codes 25 and 29. They cannot tell the two changes apart, and what signoff's runs add to a bare ngspice run was not looked for. Both changes were taken back, the macro bench is again that of 925b70f, and `macro_cpu_time` stays in `signoff/pending`.

**A planted fault that moves a figure of the model.** The second circuit fault (`tests/faults/miller_too_small.patch`) types the hold buffer's Miller capacitor with a side of 17.7 µm instead of 25 µm in both the schematic and the layout script, so about half its area, and the schematic and the drawing still agree. On a patched copy of commit 05223ef (`make build`, then `signoff sim signoff/spuhold.toml stability --corner ff_hot --samples 0`, extracted core and bias) the worst of the nine stability cases read a phase margin of 37.0 degrees, a crossover of 13.7 MHz, a slew rate of 11.98 V/µs and a doublet ratio of 0.92, against 58.2 degrees, 8.05 MHz, 6.72 V/µs and 1.90 from the same command on the unpatched checkout. At tt and ss_cold the patched copy read 44.5 and 50.2 degrees (`signoff run signoff/spuhold.toml --only faults` on the same checkout, stopped before its clean baseline ended). The crossover passes the mirror's pole-zero doublet, so the locked `phase_margin` row (at least 55 degrees) catches it at every signed corner, and the slew rate, one of the model's block fits, nearly doubles. The plan's example, a sampling switch drawn twice as wide, was not tried.

**Settling after a full-scale step down at ss, cold, with low resistors and capacitors.** At ss, 1.71 V and -20 C with resistors and capacitors low, the end of hold after a step from 0.8 to 0.3 V read 1.278 mV below the repeat of the same level, against the project's 0.1 mV row (settling bench on the extracted core, `make crossings`). A rerun of that deck with the hold node, the bottom plate, the switch's boosted gate and the clock lines saved showed that the buffer was not at fault: VOUT followed H within 0.67 mV in both cycles. H itself settled 1.3 mV lower after the step, because H swung 22 mV instead of 11 mV while the bottom plate floated. The bench ran with the trapezoidal rule at the default tolerance, whose time points 0.2 ns apart straddle the 0.3 ns fall of TRK, and TRK and BOT rang point to point by 40 to 60 mV after it, so the switch's turn-off and its charge split fell differently in the two cycles. The same deck at reltol 1e-4 gives held errors of -0.99, -0.96, -0.93 and -0.97 mV in the four judged cycles and settling errors of 0.029 mV up and 0.043 mV down, and Gear's method at the default tolerance gives 0.060 and 0.057 mV. Gear's method is no cure by itself: with it the bench read 0.280 mV after the step up at ff_hot. At reltol 1e-4 the bench gives at most 0.045 mV at tt, ss_cold and ff_hot (0.033/0.028, 0.033/0.031 and 0.038/0.045 mV up/down; both trials were scratch copies of the bench run by `signoff sim` at commit 76057fc), but takes 17 to 19 minutes a run instead of 11, which the CI's two hours cannot carry yet, so the bench keeps the default tolerance, meets its rows at the three signed corners, and the crossing stays listed in `signoff/pending`.

**No fault flagged with the input at VDD during calibration.** With VIN held at VDD until 85 µs, the part raised READY at 14.5 µs with code 35 and ERR low, where the bad-input case expects READY and ERR raised (`make badinputs`, commit 1535a47, tt, extracted core). The held output and the input both sit at the rail, so the comparator still sees decisions that alternate with the trim code, and the walk ends as on a valid input. After the input returns and RST_N is pulsed, the part calibrates again to code 37 with a residual offset of 0.038 mV. Not mended: the logic would need a check that the held output lies inside the input range, or the converter must keep VIN at its calibration level. The case stays in the record as a listed miss.

**make drift passed with no runs.** With no run folders under its output, `make drift` wrote "Every run completed" and exited 0, because each phase only looped over the folders that it found (read in the script, not met in a run). Each phase now fails unless it finds one folder for the nominal run and each mismatch sample.

**make drift over mismatch samples left out the nominal part.** The first run of `make drift` with six mismatch samples (`JOBS=8`, tt) calibrated samples 1 to 6 at both ends but not the nominal part: `signoff sim --samples 6` on the calibration deck, a bench without rows, runs its six samples alone, while the forced-code benches run the nominal part as well. The record therefore lists the nominal part's missing calibration and its forced-code runs without a code as failures. Each end now has a nominal run (`--samples 0`) beside the run of its samples, started together; a scratch copy of the script with a stand-in for `signoff sim` that makes the same folders found the nominal part and both samples of `SAMPLES=2`, and the nominal part alone of `SAMPLES=0`. The nominal part's drift on this design is the record of `make drift SAMPLES=0` (`doc/runs/drift.txt`), whose circuits and benches are those of the six-sample run.

**Record headers that called the bias block a schematic.** The records that `make drift`, `make crossings`, `make badinputs`, `make corners` and `make mc` write said "extracted core with the other blocks as schematics", though `signoff/spuhold.toml` gives the bias block its layout and every bench simulates it extracted (its netlist in each run's `cells.spice` is the extraction). The scripts now write "extracted core and bias block, the comparator and the clock generator as schematics". The records `doc/runs/drift_mismatch.txt` (commit f5c787b with local changes) and `doc/runs/drift.txt` and `doc/runs/crossings.txt` (commits 891c445 and 34cc9d7) keep the old line, though their runs simulated the extracted bias.

**Held-offset spread at the ends of the ranges.** At the ends of `make drift` (tt at -20 C and 1.71 V, and at 85 C and 1.89 V, commit 21c90c2, extracted core) the held offset spread over four hold phases by 0.294 and 0.163 mV against the project's 0.1 mV, which is met at the three signed corners. The cause was not looked for at the ends; at tt a spread of this kind in a mismatch sample is numerical (see "Held-offset spread over mismatch samples at the default tolerance"), but that was not checked by a run at the ends. The worst held error at both ends is still within 1.5 mV.

**READY high at the first time point of a bad-input run.** The clock-stopped and reset cases of `make badinputs` (tt, extracted core, the first run of that target) reported READY high during the fault. READY was high only at the initial operating point, where the output inverters start from the bridges' low outputs before the co-simulated logic's first event. The check now skips the first 100 ns, and the rerun passes all three cases (`doc/runs/badinputs.txt`). A stand-in that starts in its reset state would mend this at its source, and was not tried because it changes every macro run.

**A one-corner run recorded as make corners.** The ramp at ss_cold alone, started by hand with `tclsh scripts/macro_run.tcl corners typ ss_cold 0`, wrote a record headed "make corners" (`doc/runs/corners_ss_cold.txt`), because the script named the make target after its first argument whatever the corners were. The Makefile's targets now pass their own command line to the script (MAKE_COMMAND), and a run started by hand is recorded as "run by hand" (as `doc/runs/corners_ff_hot.txt` is).

**Forced-code runs counted as running before they started.** In the first split run of `make typ` (a shortened ramp in two forced-code runs, one at a time) the progress lines reported both runs as running while the first was still alone. signoff writes each command bench's folder ahead of its run, and the count took every folder as started. A folder now counts once its run has written a log.

**Spread and disturbance rows judged within the macro bench's noise.** At the default tolerance the macro bench's held values carry 0.13 to 0.3 mV of numerical noise, so its held-offset spread (up to 0.480 mV) and its comparator disturbance (up to 0.281 mV) over the mismatch samples could not judge a 0.1 mV row (`make mc` on the 178-unit stacks, `doc/runs/mc.txt`). Both rows now read the fixed-code bench (`benches/hold_fixed.sp`) at reltol 1e-4: the macro at code 32 with the walk replaced by fixed levels, the comparator clocking for two hold phases and idle for four after the one that turns it off. The macro bench's spread is still printed beside it as a stretch row.

**A residual offset too good to be read.** At ss_cold the nominal part calibrated to a residual offset of 0.009 mV (`signoff sim signoff/spuhold.toml macro --corner ss_cold --samples 2` on commit 632cdb8 with the early end of the mismatch runs), and signoff refused the figure as one that seems to lack its unit's prefix, so the locked `residual_offset` row would have failed in CI on a good part. The macro bench now lists its residual offset, spread and held error as printed in mV (`as_printed`), since each can lie within a few microvolts of zero.

**Held-offset spread wrong beyond 1 mV.** The macro bench began its search for the lowest and highest held offset at +1 and -1 mV, so four held offsets all below -1 mV read a spread of 1.727 mV instead of 0.010 mV (first run of the fixed-code bench at ff_hot, which had copied those lines). Both benches now start from 1e6 and -1e6.

## Drift over temperature and supply

**The trimmed offset moves between the ends of the ranges.** The part calibrates once at power-up, but at a fixed code the offset moves by up to 2.00 mV at tt, 1.78 mV at ss_cold and 2.42 mV at ff_hot between two of the four ends (-20 or 85 C, 1.71 or 1.89 V), against the project's 0.5 mV (`benches/drift_dc.sp` on the extracted core, `doc/runs/drift_dc.txt`). The worst code is the lowest one judged (code 4), the change falls to about 0.9 mV at code 32 and to about 0.2 mV near code 50, and it rises again toward code 60. Over six mismatch samples at tt it is 1.75 to 2.07 mV. On the schematic core the bench gives 2.073, 1.840 and 2.501 mV at tt, ss_cold and ff_hot. The causes below were separated on the schematic core at tt with scratch copies of the drift bench at codes 4, 32 and 60, each with one device resized or one line held at its value at -20 C and 1.71 V.

1. The first stage's output and the mirror node sit at different voltages, and the difference changes. The first stage's output is held at the second stage's Vgs (0.673 to 0.694 V at the four ends), while the mirror node sits a mirror Vsg below VDD and moves from 0.615 V (-20 C, 1.71 V) to 0.790 V (-20 C, 1.89 V), 0.700 V (85 C, 1.71 V) and 0.873 V (85 C, 1.89 V). Through the finite output resistance of the folded stage this gives 3.0 to 3.4 mV of offset per volt, so the offset at code 32 moves by -0.52 mV with the supply and by -0.35 mV with temperature (0.909 mV between the ends). The folding nodes follow the same step, and the offset equals 0.21 times their difference at all four ends. Single changes at code 32: the NMOS cascodes at L 1 um (W 20) give 0.625 mV, the PMOS cascodes at L 1 um (W 16) 0.819 mV, the top mirror at L 5 um (W 4) 0.807 mV, VCP held at a fixed depth below VDD 0.871 mV, and VBN held 0.866 mV. At 85 C and 1.89 V the mirror-side PMOS cascode keeps only 0.107 V of source-drain voltage. This part is the same at every code.
2. Units whose gate is on VDD carry a share of the stack current that grows with VDD. With the gates of the switched units and of the twin's 32 units held at 1.71 V, the change at code 4 falls from 2.073 to 1.267 mV, and the supply's part at code 4 falls from -0.94 to -0.43 mV at -20 C and from -1.30 to -0.49 mV at 85 C. That part grows with the distance from code 32: the units on VDD move the offset by -0.51 mV (-20 C) and -0.81 mV (85 C) at code 4 and by +0.69 and +1.08 mV at code 60 for 0.18 V of supply. The trim step over codes 4 to 60 grows by 6.6 % (-20 C) and 10.6 % (85 C) from 1.71 to 1.89 V.
3. VBN rises with temperature, from 1.062 V at -20 C to 1.126 V at 85 C (1.71 V), since its 64-unit diode is saturated well above its zero-temperature-coefficient current. With VBN held at its cold value the step is the same at both temperatures (0.272 and 0.274 mV a code over codes 4 to 60, 1.71 V), and the change at code 4 falls from 2.073 to 1.397 mV. VBN's rise also offsets part of the first cause's temperature part at code 32 (-0.35 mV against -0.53 mV with VBN held). The folding node rises with temperature as well (0.308 to 0.402 V), and VCN held gives 1.985 mV at code 4 and 0.315 mV at code 60 against 0.493 mV.

VNW held changes the figures by at most 0.06 mV. VBP could not be judged this way: held at its cold depth below VDD, it left the tail far from its current at 85 C and the offset at several hundred millivolts. H's leakage is not a cause in this bench, because the bench ties H to the input through the front end's 1 kOhm, so a leakage of nanoamperes gives microvolts.

The attempts below change the first cause, the only one that a resize in the buffer reaches. Each was judged on the drift bench at tt, ss_cold and ff_hot, the stability bench at ff_hot and a scratch copy of the trim bench at ff_hot and ss_cold that solves with KLU (on the present design it gives the trim bench's 0.437 mV and -6.63 mV), all with `signoff sim --schematic` on the changed core schematic and the bias schematic. On the same benches the present design gives 2.073, 1.840 and 2.501 mV of drift, a largest step of 0.437 mV at ff_hot, a low-side range of -6.63 mV at ss_cold, and 66.0 degrees of phase margin with a mirror pole at 2.95 times the crossover at ff_hot.

| Attempt | Change in `cells/buffer.sch` | Drift tt / ss_cold / ff_hot (mV) | Step, ff_hot (mV) | Range low, ss_cold (mV) | Phase margin, ff_hot (deg) | Mirror pole / crossover | Kept |
|---|---|---|---|---|---|---|---|
| 1 | MCASP, MCASN: L 0.5 to 1 um, W 10 to 20 um | 1.790 / 1.529 / 2.236 | 0.445 | -6.95 | 65.3 | 2.99 | yes |
| 2 | attempt 1, and MPCP, MPCN: L 0.5 to 1 um, W 8 to 16 um | 1.699 / 1.478 / 2.086 | 0.445 | -6.98 | 63.9 | 2.64 | no |
| 3 | attempt 2, and MCASP, MCASN: L 2 um, W 40 um | 1.558 / 1.325 / 1.953 | 0.449 | -7.15 | 58.8 | 2.46 | no |

Attempt 1 cuts the drift at code 32 from 0.909 to 0.624 mV at tt and costs 0.7 degrees. Attempt 2 saves a further 0.05 to 0.15 mV but lowers the mirror pole to 2.64 times the crossover, against the plan's 3 and the 2.95 of the present design. Attempt 3 gives the lowest drift (0.398 mV at code 32 at tt) but leaves 58.8 degrees on the schematic, and the extracted core has run about 8 degrees below the schematic at ff_hot (57.6 degrees in the CI run of c1e3224 against 66.0 here), so it would not hold 55 degrees once drawn. Attempt 1 is kept, and the trim bench itself gives its 0.445 mV at ff_hot and -6.95 mV at ss_cold, as the copy did (`signoff sim signoff/spuhold.toml trim --schematic`). Code 4 stays the worst code in every attempt, because the second and third causes are not touched and both grow with the distance from code 32, and as the first cause shrinks the drift at code 60 grows (0.493 to 0.780 mV at tt with attempt 1), since the first cause had cancelled part of the other two there. To reach 0.5 mV the trim device itself must change: the switched units' gate level must not follow VDD, and VBN must not rise with temperature. That is a change of the trim stack and the bias block, and the row is listed in `signoff/pending`.

The attempts below change the trim device itself, for the second and third causes. The gates of the shorted units and of the twin's 32 units move from VDD to a new line, VON, made in the buffer from VBP, so the shorted units' share no longer follows the supply. Each was first judged on scratch copies of the drift bench at codes 4, 32 and 60 and of the trim bench at codes 0, 31 to 33 and 61 to 63, with `signoff sim --schematic` on the core schematic and the bias schematic. On these copies the design of attempt 1 gives 1.631, 1.487 and 1.915 mV of drift at tt, ss_cold and ff_hot, a largest step of 0.490 mV at ff_hot and a low-side range of -8.91 mV at ss_cold.

An ideal VON source set the target first. A fixed 1.6 V gave 0.803, 1.012 and 1.025 mV of drift, a step of 0.423 mV and a range of -8.41 mV, and the offset at code 4 still moved with temperature, because the step still grew toward 85 C. A 1.6 V source that falls by 0.5 mV/K gave 0.783, 1.145 and 0.759 mV, and one that falls by 1 mV/K overcorrected (1.148, 1.533 and 0.915 mV). A source at 1.45 V with the same slope overcorrected as well and cut the range to -7.60 mV. VON must therefore sit near 1.6 V and fall slightly with temperature, which also takes the place of a change to VBN's own temperature law. These ideal sources were scratch runs only.

| Attempt | VON made from (2 uA from VBP unless noted) | Drift tt / ss_cold / ff_hot (mV) | Step, ff_hot (mV) | Range low, ss_cold (mV) | Phase margin, ff_hot (deg) | Mirror pole / crossover | Kept |
|---|---|---|---|---|---|---|---|
| 4 | VNW itself | 4.415 / 3.656 / 5.564 | 0.079 | -7.36 | not run | not run | no |
| 5 | 8 trim units in series as a diode, 8 uA | VON 0.54 to 0.69 V, the shorted units cut the stack off | | | not run | not run | no |
| 6 | nfet_01v8_lvt diode W 0.42 L 20 | 1.946 / 2.143 / 2.085 | 0.364 | -7.05 | not run | not run | no |
| 7 | two nfet_01v8 diodes W 2 L 2 in series | 1.569 / 1.753 / 1.518 | 0.351 | -8.36 | not run | not run | no |
| 8 | two nfet_01v8 diodes W 1.5 L 2 in series | 1.277 / 1.422 / 1.248 | 0.372 | -8.56 | not run | not run | no |
| 9 | nfet_01v8_lvt diode W 1 L 8 above an nfet_01v8 diode W 2 L 2 | 0.662 / 0.818 / 0.802 | 0.406 | -8.62 | 66.5 | 3.12 | yes |

On VNW (attempt 4) the shorted units keep too little gate drive, and the step at ff_hot collapses to 0.079 mV. The long lvt diode (attempt 6) rises by about 1.7 mV/K, and the two regular diodes (attempts 7 and 8) fall by about 1 mV/K, so each moves the step with temperature more than VDD did. In attempt 9 the lvt diode sits near its zero-temperature-coefficient point and the lower diode in moderate inversion, so VON is 1.58 to 1.63 V at tt over the four ends and falls by about 0.3 mV/K. Attempt 9's figures come from the full benches (`signoff sim` of drift_dc, trim and stability with `--schematic`), and the trim bench gives -8.62 to +11.16 mV at ss_cold with no reversal. What remains is the first cause's supply part, which is nearly the same at every code: from 1.71 to 1.89 V the offset at code 32 moves by -0.36 mV at tt and by up to -0.77 mV at ss_cold and 85 C, so the row is still missed at every corner. VON is 66 mV below VDD at ss_cold, -20 C and 1.71 V, where the PMOS from VBP leaves saturation, and there VON moves by 40 mV between the supply ends, against 180 mV for VDD. The ratio of the low-side range at ss_cold to the largest step at ff_hot rises from 18.2 to 21.2 on the schematic, because VON falls at the hot end.

Attempt 9 is drawn (commit 0b7990f). The pull-ups and the twin's 32 gates take VON from a track of its own, and the three devices that make it sit in the buffer's rows (`tclsh layout/run.tcl draw drc lvs extraction`: 0 DRC errors in Magic and KLayout, both cells match). Each figure below with VON is one `signoff sim` run at that corner on the extracted core and bias, and the drift before the change is the CI run of fbb08ca.

| Extracted figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| drift_dc (mV), before | 1.683 | 1.523 | 1.969 |
| drift_dc (mV), with VON | 0.748 | 0.776 | 0.898 |
| Largest trim step (mV) | 0.377 | 0.352 | 0.388 |
| Trim range (mV) | -9.39 to +10.80 | -8.21 to +10.55 | -10.25 to +10.60 |
| Phase margin (degrees) | 64.4 | 68.8 | 58.2 |
| Mirror pole over crossover | 2.32 | 1.85 | 1.90 |
| Core phase margin, `signoff/core.toml` (degrees) | 64.8 | 69.1 | 58.8 |

No code reverses at any corner. Over the six mismatch samples at ff_hot (`trim_high`, `--samples 6`) the largest step is 0.404, 0.384, 0.387, 0.388, 0.387 and 0.388 mV. The drift at ss_cold falls to 0.51 of its value, and the worst code there is still code 4, at 0.776 mV. The row stays missed at every corner, and the first cause's supply part now sets it. VON adds 2 uA to the supply current, which was not measured on the macro bench. A scratch transient bench that steps the code from 32 to 33 in the hold phase leaves the offset within 0.002 mV of its final value 500 ns after the step at tt, ss_cold and ff_hot on the extracted core and bias, so VON's recovery after a code change does not reach the comparison. On the schematic at ss_cold, 0.0051 mV was left 200 ns after the step with the gates on VDD and 0.0067 mV with them on VON.

**One trim code moved by the solver.** With KLU the trim bench at tt reads code 61 0.04 mV lower than without it (10.005 against 10.045 mV; every other code agrees within 0.1 µV), so its largest step at tt reads 0.415 mV where the CI run of 9db7d90, without KLU, read 0.377 mV (`signoff sim signoff/spuhold.toml trim --corner tt` on commit 632cdb8, and a scratch copy of that run without `.option klu`). At ff_hot, where the row binds, both solvers gave the same offsets to the last printed digit. Which of the two operating points at code 61 is the better converged one has not been found, and both steps are within the 0.5 mV row.

**Model agreement missed at ss_cold by a numerical alternation.** The model bench's transistor run read the sampled level alternating from one cycle to the next by about 0.5 mV at ss_cold (H minus input -1.71, -1.14, -1.60, -1.12 mV and so on), with the converter stand-in's two-cycle pattern, and the agreement read 0.364 mV against 0.3 mV (CI rehearsal of 663d1de, Gear at the default tolerance). The same transistor deck at reltol 1e-4 gives -1.43, -1.48, -1.37, -1.48, -1.44, -1.46 and -1.45 mV, and the agreement 0.054 mV (`signoff sim signoff/spuhold.toml model --corner ss_cold` on the changed bench; its transistor run took 590 s of CPU against about 300 s). The rehearsal's tt and ff_hot decks at reltol 1e-4 give 0.085 and 0.109 mV against 0.191 and 0.113 mV. The model's transistor run now uses reltol 1e-4.

**make drift's check missed at the cold end.** On the nominal part of commit 891c445 (`doc/runs/drift.txt`), the forced-code hold at -20 C and 1.71 V with the code found there read a worst held error of 0.908 mV against 1.416 mV in the walked run, over the 0.1 mV that the check allows, and single samples of both runs jumped by about 1 mV while their neighbours read 0.04 to 0.5 mV. The hold with the hot end's code read 2.054 mV. That hold run again at reltol 1e-4 (scratch copy of its deck with signoff's ngspice settings) reads 1.156 to 1.285 mV over the seven samples and a residual offset of 1.203 mV with a spread of 0.009 mV, so the jumps are the default tolerance's at the cold end. The scripts of `make drift` still run at the default tolerance, so their check fails there; the drift row in `signoff/pending` quotes the reltol 1e-4 figure.

**Mismatched parts calibrated at one end and held at the other.** `make drift` over six mismatch samples (`JOBS=8`, tt, extracted core and bias, `doc/runs/drift_mismatch.txt`, 55 minutes) found codes of 19 to 38 at the cold end and 21 to 40 at the hot end. At the default tolerance its forced-code holds read up to 2.226 mV, and its check at the cold end missed the walked runs of samples 1 and 2 by 0.33 and 0.38 mV in the residual offset. To rule out a different mismatch draw in the forced deck, an operating point of the walked and the forced deck of sample 1 at the cold end (scratch copies, `op` in place of the transient) gave VBN, VBP and VNW within 0.2, 3.0 and 0.1 µV of each other, so both carry the same draw and the miss is the tolerance's noise. The twelve forced-code decks run again at reltol 1e-4 (scratch copies with `.option reltol=1e-4`, twelve at once, 2,458 to 2,710 s of CPU each) held a residual offset of -0.20 to -1.38 mV calibrated cold and held hot and +0.63 to +1.59 mV calibrated hot and held cold, with spreads of 0.006 to 0.028 mV, and worst held errors of 0.239 to 1.444 and 0.688 to 1.654 mV. Sample 1 calibrated hot (code 28) and held cold misses 1.5 mV by 0.154 mV. Calibrated hot and held cold, the two parts at codes 39 and 40 move least (+0.63 and +0.92 mV), as the DC change of the offset at a fixed code is smaller at the higher codes, but among the parts at codes 21 to 28 the move does not follow the code (+1.02 mV at code 21, +1.59 mV at code 28), so each part's own draw sets much of it. Not mended: it is the `drift_dc` row's drift, and the attempts above stand.

## Benches that could not fail

**Start-up read a stuck output as settled.** The start-up bench timed the last excursion of OUT and VNW from their own final values, so an output held at a rail, or one still drifting when the window closed, read as settled. With OUT tied to VSS through 1 ohm (`Rstuck out 0 1` beside the load, in a scratch copy), the timing alone gives 2.00 us at tt (the run below), which the 10 us row would have passed. The bench now also judges each case's final state. OUT must lie within 11 mV of VIN, because an offset at code 32 beyond the trim range cannot be calibrated out (the trim bench's range is -10.21 to +11.83 mV at tt, -8.48 to +10.90 mV at ss_cold and -11.98 to +12.79 mV at ff_hot in the CI run of fbb08ca, extracted core and bias). VNW must lie within 0.1 V of the bias bench's VNW at that corner (1.25, 1.44 and 1.04 V at tt, ss_cold and ff_hot, `signoff sim` runs of commit 54c364e, extracted bias), and neither may move in the last tenth of the window. A case that misses counts as the whole window (40 or 140 us). A scratch copy of commit 1bd4dd4 with the same patch then gives 140 us at tt with `signoff sim signoff/spuhold.toml startup --corner tt` (extracted core and bias, 267 s of CPU), and the row fails. On the unpatched bench the figures are unchanged.

| Start-up bench | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| Settled after the supply ramp (us, row at most 10) | 1.79 | 1.79 | 2.19 | 2.20 | 1.30 | 1.30 |
| Final OUT less VIN (mV) | | +0.07 | | +0.57 | | -0.46 |
| Final VNW (V) | | 1.247 | | 1.443 | | 1.038 |
| CPU (s) | 284 (wall) | 341 | 309 | 361 | 266 | 315 |

Before is commit 54c364e and after is commit 1bd4dd4 with the kit cells of commit d9b8b53, each one `signoff sim signoff/spuhold.toml startup` run on the extracted core and bias. The deck adds no analysis, so the extra CPU most likely comes with the 63 extracted inv_1 cells on the trim lines, or with the load of the machine.

**Phase margin judged at one input level.** The stability bench measured the loop at 0.55 V only, with 3.9 degrees to spare at ff_hot, while the pair's and the second stage's operating points move over the input range. It now measures the loop at 0.3, 0.55 and 0.8 V at codes 0, 32 and 63, one operating point and one AC sweep a case, and prints the worst of the nine as the phase margin, and likewise the crossover, the gain and the mirror pole over the crossover. The headroom of the input device is read from the common-mode error's operating point at 0.3 V, which is the same circuit, instead of a fourth one. The worst margin stays at 0.55 V at ff_hot and moves to 0.3 V at tt and ss_cold, where the open-loop gain also falls by 4 to 10 dB.

| Stability bench figure, worst case | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| Phase margin (degrees, row at least 55) | 64.88 | 64.67 | 69.21 | 68.86 | 58.86 | 58.86 |
| Crossover (MHz) | 8.14 | 7.89 | 7.86 | 7.37 | 8.27 | 8.06 |
| Open-loop gain (dB) | 90.2 | 83.9 | 90.0 | 85.7 | 88.3 | 78.4 |
| Mirror pole over crossover | 2.44 | 2.41 | 1.89 | 1.87 | 2.02 | 2.02 |
| CPU (s) | 278 | 420 | 285 | 449 | 265 (wall) | 291 |

Before is commit 54c364e (0.55 V, three codes) and after is commit 76dcde6 with the kit cells of commit d9b8b53, each one `signoff sim signoff/spuhold.toml stability` run on the extracted core and bias. The CPU times were taken with other simulations sharing the machine, so they vary by some tens of percent from run to run.

**Settling judged against a repeat with the same DAC kick.** The settling bench read the tracking error 1.3 ns before BOT falls, and judged the end of hold against the same level two cycles later, whose converter DAC kick is identical, so the DAC's recovery cancelled. The tracking error is now read where BOT starts to fall (90 % of the supply, measured in each cycle), and the bench also prints the held error at the end of hold against the source level at the sampling instant (`hold_error_up_mv`, `hold_error_down_mv`), with the offset at code 32 included. The transient is as long as before (7 us).

| Settling bench figure (mV) | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| Sampling instant, up / down, against the repeat (row at most 0.1) | 0.0042 / 0.0034 | 0.0004 / 0.0285 | 0.0030 / 0.0024 | 0.0152 / 0.0021 | 0.0060 / 0.0049 | 0.0064 / 0.0042 |
| End of hold, up / down, against the repeat (row at most 0.1) | 0.0383 / 0.0444 | 0.0295 / 0.0369 | 0.0319 / 0.0261 | 0.0258 / 0.0269 | 0.0338 / 0.0387 | 0.0301 / 0.0668 |
| End of hold against the source level, at 0.8 V / 0.3 V (signed) | -0.797 / -0.595 | -0.773 / -0.651 | -0.388 / +0.072 | -0.123 / +0.013 | -1.493 / -1.274 | -1.476 / -2.337 |
| CPU (s) | 553 (wall) | 634 | 504 | 604 | 530 | 685 |

Before is commit 54c364e and after is commit ddd8e1d with the kit cells of commit d9b8b53, each one `signoff sim signoff/spuhold.toml settling` run on the extracted core and bias. That commit read the tracking error at BOT's 50 % point, where the buffer trails H by 0.9 to 2.1 mV, because BOT's edge has already kicked H. There the reading depends on the time step: at reltol 1e-4 (scratch copy, ff_hot) the step up read 0.441 mV from its repeat, with BOT's crossings 4 ps apart. Read at 90 % of the supply instead (the committed bench), ff_hot gives 0.0055 and 0.0046 mV at the default tolerance (scratch copy of the committed deck, 484 s of CPU), with tracking errors of -0.45 and -0.14 mV, close to the earlier instant's. At reltol 1e-4 (scratch copy, ff_hot, 1017 s of CPU) the 90 % reading still gives 0.156 mV for the step up (tracking errors of -0.149 and +0.007 mV, BOT's crossings 1 ps apart) and 0.0051 mV for the step down, against 0.0061 and 0.0049 mV for the earlier fixed instant at the same tolerance. So the row at the sampling instant misses at ff_hot at reltol 1e-4 while it is met at the default tolerance, and whether the step up's difference at BOT's edge is in the circuit or in the time step is not resolved. The 90 % reading has not been run at tt and ss_cold. The new measurements add no analysis, so the extra CPU most likely comes with the extracted kit cells in the clock generator and the converter stand-in, or with the load of the machine; no run separated the two.

**Held level at ff_hot at the default tolerance.** With the extracted kit cells the settling bench at ff_hot read -2.34 and -2.40 mV against the source level at 0.3 V (cycles 4 and 6), against -1.27 and -1.31 mV with the kit's netlists (the runs in the table above). The same bench at reltol 1e-4 (scratch copies, extracted core and bias) gives -3.01, -2.95, -2.67 and -2.72 mV in cycles 1, 3, 4 and 6 with the extracted cells, and -2.96, -2.93, -2.69 and -2.73 mV with the kit's, so the kit cells' junctions move the held level by at most 0.05 mV. The default tolerance misplaces the held level at ff_hot by 1.2 to 1.6 mV in both, equally in the step and its repeat, so the rows against the repeat hold while the printed error against the source level does not mean much at that tolerance. A scratch deck that samples 0.3 V in its first cycle gives -1.29 mV with the extracted cells and -1.31 mV with the kit's at the default tolerance.

**Clock separations computed without junctions.** The kit's standard-cell netlists carry no drain or source areas, so the clock generator's delays and its separations (at least 0.73 ns against the 0.5 ns rows) were computed without junction capacitance. `make build` now extracts the clock generator's kit cells and the trim drivers' inv_1 from the kit's own layouts with Magic (`scripts/stdcells.tcl`, through `signoff extract`), with their junction areas and wiring capacitance, and `signoff/spuhold.toml` simulates those netlists wherever the cells are used, in the clock generator and at the benches' top level. Every separation still meets its row, but the sampling switch now opens 1.3 ns later at tt, so the separation between it and the regrounding of the bottom plate shrinks by 0.6 to 1.1 ns.

| Clock bench figure (ns), clock generator's netlist with the kit's cells (before) or their extractions (after) | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| BOT falls after CLK | 0.92 | 1.37 | 0.80 | 1.20 | 0.73 | 1.06 |
| TRK falls after CLK | 2.60 | 3.92 | 2.17 | 3.31 | 2.06 | 3.01 |
| BOT rises after CLK | 6.08 | 6.31 | 8.83 | 9.36 | 4.61 | 4.74 |
| LCLK rises after CLK | 7.20 | 8.04 | 9.56 | 10.58 | 5.48 | 6.06 |
| BOT fall to TRK fall (row at least 0.5) | 1.68 | 2.54 | 1.37 | 2.11 | 1.32 | 1.94 |
| TRK fall to BOT rise (row at least 0.5) | 3.49 | 2.39 | 6.67 | 6.06 | 2.56 | 1.73 |
| BOT rise to LCLK rise (row at least 0.5) | 1.11 | 1.73 | 0.73 | 1.22 | 0.86 | 1.32 |

The figures come from `signoff sim signoff/spuhold.toml clockgen` at each corner, before on commit 54c364e and after on commit d9b8b53. Each run takes 45 to 53 s of CPU.

**Extracted kit cells cost a tenth of the macro's CPU.** The extracted kit cells carry 15 to 43 wiring capacitors each, a few tenths of a femtofarad apiece, and with 73 trim drivers and the clock generator's cells they added about 1,700 capacitors to each macro run, which with the other changes of this revision brought the CI run of 9db7d90 close to or over its two hours (macro runs of 949 to 2,950 s, against 889 to 2,111 s before). `scripts/stdcells.tcl` now lumps each signal node's capacitance to the rails into one capacitor to VGND and keeps the couplings between signal nodes, which leaves 3 to 19 capacitors a cell. The clock bench at tt gives the same edges to 0.1 ps as the unlumped cells in the CI run of 9db7d90 (BOT falls at 1.374 ns, TRK at 3.916 ns, LCLK rises at 8.043 ns, separations 2.542, 2.393 and 1.734 ns, `signoff sim signoff/spuhold.toml clockgen --corner tt`). Lumping all of them to VGND, couplings included, had moved TRK's fall by 0.29 ns, so the couplings are kept.

## Datasheet plots

**Supply-rejection curves under the wrong corner's name.** Plotted at three corners from the CI rehearsal of 42fcafa, the supply-rejection plot drew four curves instead of six: the curves named ss_cold were ff_hot's data, and ff_hot's were missing. The script took each corner's data block from the number of curves already drawn, two a corner, instead of the number of corners; with tt alone, the only case plotted before, the two agree. gnuplot warned that it skipped a block, and the script passed that on and went on. Each corner's curves now come from its own block (`psrr_lines`, with a test), and any output of gnuplot fails the plot. The loop-gain plot at three corners had the same kind of key with 27 names, and now names each corner once.

## Runs outside CI

The records of these runs are in `doc/runs/`, each with the command and commit that made it. What follows is what they showed when they were made, with the circuits of their commit, so a figure here can be older than the design.

### Trim bench and buffer rows after the resize

You can run the bench at one corner with `signoff sim signoff/spuhold.toml trim --corner ff_hot`. The figures below come from those runs on the extracted core and bias at commit 56fadb0.

| Trim bench figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest step (mV) | 0.412 | 0.361 | 0.463 |
| Reversals | 0 | 0 | 0 |
| Range (mV) | -10.11 to +11.74 | -8.14 to +11.07 | -12.09 to +12.46 |
| Offset at code 32 (mV) | +0.07 | +0.82 | -0.65 |

With the NMOS cascodes lengthened to L 1 um for the drift at code 32 (commit c736e77, drawn and extracted), the trim bench on the extracted core and bias gives a largest step of 0.468 mV at ff_hot and 0.365 mV at ss_cold with no reversal, and a range of -8.48 to +10.90 mV at ss_cold and -11.98 to +12.79 mV at ff_hot, so the ratio of the low-side range at ss_cold to the largest step at ff_hot is 18.1. On the same commit the stability bench gives 58.9 degrees of phase margin at ff_hot with the mirror pole at 2.02 times the crossover, and `trim_high` gives 0.460 to 0.479 mV over the six mismatch samples at ff_hot. Each was one `signoff sim` run at that corner.

The buffer's other rows were run again on the extracted core and bias at commit 56fadb0, each bench at the corners shown with `signoff sim`. Settling and start-up were not run at the other corners in those runs. The CI run of fbb08ca (see the held-offset spread above) ran every bench at every corner, and the macro on the new stacks, after the NMOS cascodes were lengthened.

| Bench figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Phase margin, worst of codes 0, 32, 63 (degrees) | 65.0 | 69.1 | 59.5 |
| Crossover (MHz) | 7.85 | 7.58 | 8.02 |
| Slew rate (V/µs) | 5.88 | 5.20 | 6.58 |
| Open-loop gain, worst code (dB) | 86.5 | 86.8 | 84.5 |
| Mirror pole over crossover | 2.29 | 2.20 | 1.90 |
| Settling error at the sampling instant, up / down (mV) | | | 0.0057 / 0.0046 |
| Settling error at the end of hold, up / down (mV) | | | 0.0287 / 0.0363 |
| Supply rejection at 100 kHz (dB) | | 48.5 | 60.1 |
| VNW rejection at 100 kHz (dB) | | 32.6 | 34.3 |
| Start-up after the supply ramp (µs) | | 2.19 | |

The bias bench on the drawn bias at commit 0aff935 gives a VNW rejection of 33.9, 32.7 and 34.4 dB at tt, ss_cold and ff_hot (the project's row asks for 28 dB), and the bias block draws 50.0 µA at tt, with 35 µA of it in the VBN diode (25 µA before the resize).

A mismatched part steps by more than the nominal one, so the project's own row `trim_step_mismatch` judges the largest step at ff_hot over six fixed-seed mismatch samples, at most 0.5 mV. Its bench (`benches/trim_high.sp`) sweeps codes 40 to 63 only, where the steps are largest. You can run it with `signoff sim signoff/spuhold.toml trim_high --corner ff_hot --samples 6 -j 2`. On the extracted core and bias at commit 56fadb0 the six samples gave 0.477, 0.469, 0.477, 0.467, 0.460 and 0.472 mV with no reversal, at most 3.0 % above the nominal part's 0.463 mV.

### Drawn core and bias block

The size, DRC, LVS and hold-node figures below are from `tclsh layout/run.tcl draw drc lvs extraction` on commit 56fadb0, with the size from the GDS bounding box. The phase margin is from the core's own bench at each corner, and the last row was made with the 178-unit stacks before that commit and has not been run again.

| Figure of the drawn core | Value |
|---|---|
| Size | 491.2 x 425.6 um (209,020 um2) |
| Magic DRC, full rules | 0 errors |
| KLayout DRC, kit deck | 0 errors |
| LVS in netgen | 805 devices and 737 nets match, sizes included |
| Extracted capacitance from H to VDD | 0.117 fF |
| Phase margin on the extracted core and bias (`signoff sim signoff/core.toml core_stability`, commit 0aff935) | 60.0 deg at ff_hot, 65.4 at tt, 69.3 at ss_cold |

| Bias voltage, schematic less extracted (commit 56fadb0) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VBN (1.007, 1.034 and 0.981 V) | 0.04 µV | 0.04 µV | 0.80 µV |
| VBP | 0.3 nV | -2 nV | -8 nV |
| VNW | -4 nV | 4 nV | 24 nV |

The figures below are from `tclsh layout/run.tcl draw drc lvs extraction` on commit 56fadb0, with the size from the GDS bounding box.

| Figure of the drawn bias block | Value |
|---|---|
| Size | 91.0 x 88.0 um (8,008 um2) |
| Magic DRC, full rules, and KLayout DRC | 0 errors |
| LVS in netgen | 99 devices and 95 nets match, sizes included |

### State at the CI run of fbb08ca

The project's other rows were met: settling at most 0.044 mV, hold node to VDD at most 3.43 fF, VNW rejection at least 32.7 dB, and the clock separations at least 0.73 ns. The planted trim-line fault was caught by `trim_step` (0.737 mV at ff_hot on the patched core). The core's own sign-off found 0 DRC errors in both tools and an LVS match for the core and the bias block, held a phase margin of 59.5 degrees at ff_hot on the extracted core and bias (`core_phase_margin`), and caught the planted layout fault.

The held-offset spread row judges the nominal corners, where it is met. In some mismatch samples the held offset alternates from one hold phase to the next at a fixed code (0.414 mV in ss_cold sample 1), the numerical alternation at the default tolerance that `doc/failures.md` traces to the converter stand-in's edge at the sampling instant (0.022 mV for tt sample 2 of an earlier run at reltol 1e-4).

Run times on one thread, with up to eight runs at once: each macro run took 889 to 2111 s of ngspice analysis, the macro's spec check 5222 s and its fault 597 s. The macro runs cost more than in the CI run of c1e3224 (681 to 1699 s) in spite of the reduced core netlist, because the resized stacks and VBN diode add 188 transistors and the bias block is now simulated from its drawing of 99 transistors. The whole CI is over the 70 minutes that the plan now aims at (`signoff/pending`, macro_cpu_time).

The supply current counts every transistor of the macro, including the 73 output inverters of the logic and the 10 µA bench current. The co-simulated logic itself draws nothing in ngspice, and it is not counted until the logic's power comes from its own flow.

The macro bench (`benches/macro.sp`) runs reset, calibration at 0.55 V, four hold phases of the residual offset, and a sequence of 7 samples that starts 6 µs after READY: a full-scale step up and one down, two fixed-seed random levels and a 20 mV ramp. It follows READY, so a short calibration makes a short run. It integrates with Gear's method, because the trapezoidal rule rang on VIN and H in hold. The sequence was 30 samples long until the CI run of ee4d4e4 showed that the extracted core costs about 40 s of CPU a simulated microsecond.

Every figure not yet met and every part not yet built stands in `signoff/pending`, which CI prints. In short:

- The macro's run time. One macro run on the extracted core and bias takes 889 to 2111 s of ngspice analysis on one thread with eight runs at once, and the whole CI took 5959 s on this machine (CI run of fbb08ca), against the plan's 6 minutes a run and 70 minutes for the CI before the model and the logic. The reduced core netlist saves 1.16 to 1.19 times, and the resized stacks cost more than that. The attempts to cut it are in `doc/failures.md`.
- The real-number model, the model rows (agreement, SFDR), the logic bench around the model, the Icarus reset test and the OpenROAD flow, and the planted faults of the model and the logic.
- `make drift` has run its nominal part only (`make drift SAMPLES=0`, `doc/runs/drift.txt`, commit 21c90c2, tt, with the drawn bias extracted in the macro as well). Calibrated at -20 C and 1.71 V (code 35) and held at 85 C and 1.89 V, the worst held error of the sequence is 1.335 mV. Calibrated at 85 C and 1.89 V (code 38) and held at -20 C and 1.71 V, it is 0.969 mV. Both are within the specification's 1.5 mV, so on the nominal part the calibration at power-up still covers the whole temperature and supply range, with 0.165 mV to spare. The forced-code check at the cold end matches the walked run within 0.006 mV. The held-offset spread at the two ends is 0.294 and 0.163 mV, above the project's 0.1 mV, which is judged at the signed corners only. That record was made with the drawn bias extracted in the macro but with the trim stacks of 178 units, which have since been resized (commit 56fadb0), and the six mismatch samples have not run.
- The DC drift row `drift_dc` (`benches/drift_dc.sp`, at most 0.5 mV between any two of the four ends of the temperature and supply ranges at one code, every fourth code from 4 to 60) is missed. On the extracted core and bias of commit c736e77 (the resized stacks and the NMOS cascodes at L 1 um) the offset moves by up to 1.683, 1.523 and 1.969 mV at tt, ss_cold and ff_hot, worst at code 4, and by 0.49 mV at code 32 at tt (`doc/runs/drift_dc.txt`). Before those changes it moved by 2.00, 1.78 and 2.42 mV. What remains grows with the distance from code 32: the switched trim units' gates follow VDD, and VBN rises with temperature (`doc/failures.md`). Until it is met, a part calibrated at one end of the ranges and held at the other can keep up to about 1.7 mV more offset at tt than the residual, so the specification's 1.5 mV is not shown over the whole range for parts that calibrate far from code 32.
- `make mc` (`doc/runs/mc.txt`, on the 178-unit stacks before the resize, not run since) met every limit of the specification in all 30 samples, but the held-offset spread exceeds the project's 0.1 mV in 16 of them (up to 0.480 mV), a numerical alternation at the default tolerance (see the held-offset spread above), kept as a listed miss.
- `make badinputs` has run every case on the extracted core at tt. The clock-stopped and reset cases (`doc/runs/badinputs_clock_reset.txt`, commit 931f1fc) keep READY and ERR low and the code (or 32 in reset) during the fault, and afterwards calibrate again within 14 cycles. The three long cases (`doc/runs/badinputs.txt`, commit 1535a47, with the drawn bias extracted in the macro as well) all return to normal operation after the fault and a reset pulse, with READY within 15 cycles, code 37, a residual offset of 0.038 mV and 139 µA. Without bench current the part raises READY and ERR with code 0 and draws 1.2 µA. With the input at 0 V it raises READY and ERR with code 0 and draws 139 µA. With the input at VDD it does not flag the fault: the held output and the input both sit at the rail, the walk still sees its decisions alternate, and READY rises at 14.5 µs with code 35 and ERR low. That case misses its defined state and stays in the record as a listed miss.
- `make crossings` ran on commit 34cc9d7 (`doc/runs/crossings.txt`, extracted core and bias, 13 minutes at `JOBS=8`), and every row of its six benches holds at all seven crossings. The settling bench, which now reads the sampling instant where BOT starts to fall (90 % of the supply) and still uses the trapezoidal rule at the default tolerance, reads 0.042 mV after the step down at ss, 1.71 V, -20 C with resistors and capacitors low, where the record of commit 91faa07 read 1.278 mV with the trapezoidal rule. The closest to its limit is the tracking error after the step down at ff, 1.71 V, 85 C with resistors and capacitors low, 0.070 mV against 0.1, at the default tolerance. The worst phase margin at the crossings is 58.3 degrees (ff, 1.71 V, 85 C, low), and the smallest clock separation 0.96 ns (switch open before the bottom plate is grounded again, tt with resistors and capacitors low).
- The mirror pole is 1.90 times the crossover at ff_hot, 2.29 at tt and 2.20 at ss_cold (stability bench, extracted core and bias, commit 56fadb0), against the plan's 3. With the 178-unit stacks it was 2.93 at tt on the extracted core. The phase margin is not hurt , and the cause of the drop has not been traced.

### make corners

This run was made on the 178-unit trim stacks with the bias schematic, before the stacks and the VBN diode were resized and the NMOS cascodes lengthened, and it has not been made again since. `make corners` has run as its two corners, each by hand with `tclsh scripts/macro_run.tcl` (`doc/runs/corners_ss_cold.txt` and `doc/runs/corners_ff_hot.txt`, extracted core, circuits of commit 5e70279; the records name 0ff3c92, which changed documents and record headers only). The ss_cold record's header still says make corners, since it was written before the script named a target only for that target's own run. Both calibrations match the CI run's: READY at cycle 10 with code 34 at ss_cold and at cycle 15 with code 39 at ff_hot, ERR low, and the forced runs matched the walked runs' residual offset and spread within 0.001 mV. Over the 285 codes and five full-scale pairs the held error lies between -0.103 and +0.229 mV at ss_cold (the worst at 0.3 V after the step down from the run's lead-in level) and between -0.507 and +0.063 mV at ff_hot, whose worst, -0.507 mV, is at 0.8 V after a full-scale step up. At ff_hot the held error stays between about -0.06 and -0.16 mV up to 0.68 V and then falls to about -0.45 mV at 0.8 V. Over the range it changes by about 0.35 mV, as at tt (about 0.3 mV), but gathered at the top. The settling bench, with the same 1 kOhm source, shows no such knee: at ff_hot its output at the end of hold is 0.23 mV lower at 0.8 V than at 0.3 V at code 32 (CI run of c1e3224; 0.20 mV at tt), and 0.07 to 0.10 mV lower at code 39 (a scratch copy of that deck, extracted core). The sampler bench's pedestal changes by only 0.03 mV from 0.55 to 0.8 V there. In scratch copies of the CI's nominal ff_hot macro deck (extracted core), the current through that resistor 1 ns after the sampling edge is 2.14 µA at 0.3 V and 1.95 µA at 0.8 V, and with the resistor made 1 mOhm the part calibrates to code 37 instead of 39 and the held error over the macro bench's sequence runs from +0.163 mV at 0.3 V to -0.027 mV at 0.8 V (a change of 0.19 mV), against -0.105 to -0.413 mV (0.31 mV) with it. So about half of the input dependence at ff_hot comes with charge drawn through the source resistance at the sampling edge, and since the settling bench's sampler sees the same resistance, what draws more of it in the macro lies in what the macro adds (the comparator on VIN and VOUT, the clock generator, the logic and the shared supply); which of these, and where on the ramp the knee sits, has not been resolved. The full-scale steps add about 0.05 mV to the level's own error there (-0.498 to -0.507 mV after a step up against -0.453 mV on the ramp). At ss_cold the samples alternate from one to the next by about 0.06 mV near 0.8 V, the stand-in's two-cycle pattern again. Every sample of both corners is within the specification's 1.5 mV.

### make mc

This run was made on the 178-unit trim stacks with the bias schematic, before the stacks and the VBN diode were resized and the NMOS cascodes lengthened, and it has not been made again since. `make mc JOBS=8` (`doc/runs/mc.txt`, extracted core, tt, 30 fixed-seed mismatch samples) ran on the circuits of commit 5e70279; its record names c1e3224, which the run reached before it ended and which changed documents only. It took 122 minutes of wall time with `make typ` and scratch runs beside it. Every sample calibrated with ERR low: READY within 11 to 32 cycles (limit 80), codes 19 to 52 from offsets before trim of -7.05 to +4.24 mV, residual offsets of at most 0.303 mV (limit 0.8, sample 9), a worst held error over the macro bench's sequence of at most 0.481 mV (limit 1.5, sample 13) and a supply current of 133.9 to 150.0 µA (limit 200). The held-offset spread over four hold phases exceeds the project's 0.1 mV in 16 of the 30 samples (up to 0.480 mV in sample 30). That is the numerical alternation described under "Held-offset spread over mismatch samples at the default tolerance" (checked in sample 2 at reltol 1e-4, 0.022 mV), and it stays a listed miss of `make mc`. Analysis times were 902 to 3371 s a run, with 8 to 19 simulations sharing the 8 cores.

### make typ

This run was made on the 178-unit trim stacks with the bias schematic, before the stacks and the VBN diode were resized and the NMOS cascodes lengthened, and it has not been made again since. `make typ JOBS=8` on commit 5e70279 (`doc/runs/typ.txt`, extracted core, tt) took 76 minutes of wall time on this machine with the 30 runs of `make mc` and scratch runs sharing its 8 cores, so its CPU figures (725 s for the calibration, 3729 to 3823 s for each forced run of 36 or 37 samples) overstate a run alone. The calibration raised READY at cycle 13 with ERR low and code 37. The offset before trim was -1.62 mV, the residual offset 0.065 mV and the held-offset spread 0.010 mV, and the forced runs matched them within 0.001 mV. Over the 285 codes of the ramp and the five full-scale pairs (295 samples) the worst held error was +0.339 mV, at 342.3 mV. The held error falls with the input, from about +0.27 to +0.34 mV at 0.3 V to about 0 at 0.8 V (the lowest, -0.120 mV, at 793.0 mV), which is the pedestal's and the buffer's dependence on the input. After a full-scale step down to 0.3 V it is +0.312 to +0.328 mV, and after a step up to 0.8 V -0.024 to +0.026 mV, so the steps add nothing that the level itself does not. Near 0.3 V consecutive samples alternate by about 0.08 mV (for example 0.240 and 0.319 mV), with the converter stand-in's two-cycle pattern.
