# Design failures

Each failure met while the first-cut macro was built, with its cause and the fix. Figures are from schematic simulations at the corner named.

## Sampler

**Boost collapse at 0.8 V input.** The device that turns the boost PMOS off in hold was gated by TRK, so in track its source-gate voltage was about VIN and it leaked the boost capacitor away. The switch's gate-source voltage fell to 1.41 V at 0.8 V in. It is now gated from the switch gate, so it is off in track, and the gate-source voltage is 1.70 V.

**Input dragged at turn-off.** A strong pull-down on the boost capacitor's bottom plate, or its top plate following the gate down through a strong PMOS, dragged VIN by 50 to 150 mV while the switch was still on and the bottom plate already floating. H keeps about 15 % of such a dip, which gave a pedestal of -5 to -8 mV that moved by 1.5 to 2.6 mV over the input range. The boost PMOS is now minimum size and the gate pull-down is 2 um wide, so the gate falls first. The pedestal is -1.45 mV with a span of 0.07 mV at tt.

**Pedestal of a 5 um switch.** At 5 um the constant pedestal was -3.4 mV at tt, which would use up trim range. The switch is 2.5 um wide, with 422 ohm of on-resistance at the worst input.

## Bias

**VNW stack too high at ss_cold.** A stack of diodes in moderate inversion rose by about 0.13 V at ss_cold and pushed its current source out of saturation at 1.71 V, which left 3 to 20 dB of rejection. One long nfet in strong inversion replaced the stack. Its threshold and mobility shifts cancel, so VNW stays within 1.48 to 1.58 V over the corners.

**Slow VNW start-up.** With 10 pF of decoupling VNW settled 5.7 us after the supply ramp. With 8 pF and a start-up device it settles in 4.6 us.

**Model bin gap.** An nfet_01v8 of W 40 um and L 30 um stopped ngspice with "could not find a valid modelname". Long devices are kept at L 20 um or less.

## Buffer

**Input pair out of saturation at 0.3 V, ff_hot.** With 24 um trim units and their short-channel threshold the mirror gate sat at 0.69 V, which left the pair about 0.05 V of source-drain voltage. Gain fell to 36 dB and the offset moved by -24 mV between 0.55 and 0.3 V. The units are 56 um wide, which lowers the mirror gate by about 80 mV, and the second stage is an lvt device whose gate-source voltage tracks the mirror gate. The input device now has 134 mV.

**Open-loop gain of 72 dB.** DIBL of a 0.5 um second-stage device limited the gain. At L 4 um the gain is 81.4 dB at tt.

**Crossover below the target.** The mirror's pole-zero doublet halves the gain above it, so 4 pF of Miller capacitance gave 0.9 MHz. With 2.5 pF the buffer crosses over at 1.15 MHz with at least 73 degrees at tt.

## Calibration logic in ngspice

**Co-simulation hang.** The first macro runs never left the operating point. The Icarus shim of d_cosim handles a port as one 32-bit word, so a 73-bit output vector made it loop forever once an output above the ninth bit changed. The logic's outputs are now three ports of at most 32 bits, which the bridge sees in declaration order.
