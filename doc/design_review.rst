Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it by hand: headroom, range, stability and start-up at the worst corner, the logic's sequences and the CPU time of the longest run. Nothing was simulated in the review. The table keeps each finding that held, its severity, the fix that the plan took, and the row, figure or run that covers it. Rows are the specification's limits as signoff judges them (``signoff/spuhold.limits.toml``), and figures are printed by the benches in ``benches/``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The latch resets at the falling clock edge, 1 ns before the bottom plate opens. A pfet_01v8 input on VIN releases 75 to 150 fC while VIN is still joined to the hold capacitor, and H keeps 4 to 25 mV of the dip. The error exists only while the comparator runs, so the held output moves by that much after READY.
     - serious
     - A static preamplifier between the swap switches and the latch, on only while CMP_EN is high, so that no gate on VIN or VOUT changes state at a clock edge.
     - ``residual_offset`` rows (measured after READY with the comparator idle), and the macro bench's ``comparator_disturbance_mv`` (the hold phase at the final code with the comparator running, against the idle ones).
   * - R2
     - Each evaluation draws about 50 fC from each input. VIN and VOUT recover with different time constants, and the difference belongs to the nodes, not to the comparator's sides, so the input swap keeps it in the mid-code. In the worst estimate every decision is the same and the walk ends in ERR.
     - serious
     - The preamplifier of R1.
     - ``residual_offset`` rows and ``comparator_disturbance_mv``.
   * - R3
     - A PMOS-input StrongARM resets both outputs low for the whole hold phase. A NAND SR latch with both inputs low drives DEC high, so the logic reads 1 every cycle and walk 1 runs into a rail.
     - serious
     - A NOR SR latch.
     - The comparator's decision transient (``dec_ok``) and the ``ready_cycles`` and ``residual_offset`` rows.
   * - R4
     - pfet_01v8 has a threshold of about 1.15 V at ss and -20 C, against at most 1.16 V of source-gate voltage at 0.55 V in and 1.71 V. The pair carries under 1 uA and the decision comes after the switch has closed.
     - serious
     - pfet_01v8_lvt preamplifier inputs and an lvt latch, TRK delayed to the rising edge plus 20 ns, and a decision at 0.1 mV within 10 ns at ss_cold.
     - ``decision_ns`` of the comparator bench at every corner, and ``residual_offset`` at ss_cold.
   * - R5
     - With the pair's n-well on VDD, its gate-to-well capacitance couples VDD onto H (18 dB against the 40 dB row). With the well on the common source, the pair leaves saturation at 0.3 V when hot.
     - serious
     - The well on VNW, a quiet level near 1.55 V from a decoupled stack in the bias cell, at most 20 fF from H to VDD, and a folded first stage if the pair still has less than 4kT/q at 0.3 V and ff_hot.
     - ``supply_rejection`` row (with ``h_rejection_db`` and ``vnw_rejection_db`` beside it), the ``held_error`` row at every corner, and ``vsd_pair_mv`` of the stability bench.
   * - R6
     - A 0.15 um nfet_01v8_lvt segment has a much higher threshold and half the mobility of a long device, so short segments in series with a long load are not short channel. The planned steps would be 3 to 19 mV near the top code.
     - serious
     - The whole mirror built from one unit device, with the switchable units at the VSS end.
     - ``trim_step`` and ``trim_monotonic`` rows at every corner, and the trim bench's ``range_low_mv`` and ``range_high_mv``.
   * - R7
     - The mirror pole was taken as one device's transit frequency. With both gates of a long stack on the diode node it sits near 0.5 MHz, below the crossover.
     - moderate
     - The buffer is planned at about 1.2 MHz of crossover with its doublet, at least 60 degrees at tt at codes 0, 32 and 63.
     - ``phase_margin`` row (worst of codes 0, 32 and 63) at every corner.
   * - R8
     - In weak inversion I/gm is 30.6 mV at -20 C, so the trim range shrinks when cold below what both toggle points need, and the mean step makes the walk run near the cycle limit.
     - moderate
     - The input pair at an inversion coefficient near 1, with the unit stack of R6.
     - Trim bench at every corner (step and range), ``ready_cycles`` at every corner, and the ``residual_offset_mismatch`` run.
   * - R9
     - The trim correction is a current ratio and scales with I/gm, while the pair's threshold mismatch does not. A part calibrated at -20 C and held at 85 C keeps part of its mismatch, which no locked row sees because each calibrates and holds at one corner.
     - serious
     - The inversion coefficient of R8 cuts the drift to about 0.18 of the mismatch, and drift has its own line in the held-error budget.
     - ``make drift`` (calibrate at -20 C, force the code, ramp at 85 C on the same sample, and the reverse). It is not built yet and stands in ``signoff/pending``.
   * - R10
     - A stop at 78 counted cycles after the two-flop release puts READY just past cycle 80 when reset rises a few ns after a logic clock edge.
     - moderate
     - The stop is at 77 counted cycles.
     - The walk test's cycle-limit case (``make test``) and the ``ready_cycles`` row.
   * - R11
     - The locked rows need 21 macro runs. At 5 to 14 minutes a run on one thread, CI would take 25 to 60 minutes against its 30-minute aim.
     - moderate
     - The converter stand-in switches only in hold, the trim lines come from inv_1 cells, the ramp has 26 points, and the macro run is timed at ss_cold with mismatch before CI is laid out.
     - The time of each macro run, recorded in the README.

Second review
-------------

A second reading of the plan and the specification raised four more cases. S4 was checked against the first-cut circuit with the macro bench at tt, and S1 with a scratch copy of the buffer bench. S2 and S3 were not simulated yet. S1 to S3 stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Consecutive samples near 0.5 V apart (a sine near 500 kHz) need the buffer to slew for about 0.5 us and then settle at its 1.2 MHz crossover within one hold phase, which the planned buffer cannot do. The ramp moves 20 mV a sample, so no row sees it.
     - serious
     - Not fixed in the first cut. A scratch copy of the buffer bench (schematic, tt, ideal bias) took about 555 ns to settle a 0.3 to 0.8 V step within 1 mV, longer than the 480 ns hold phase, so the case holds. The faster first stage (stacks in parallel with main load devices, or a folded stage) is the planned change.
     - Listed as ``settling_full_scale`` in ``signoff/pending``.
   * - S2
     - A part calibrated at -20 C and 1.71 V and held at 85 C and 1.89 V: the trim also cancels the constant pedestal, whose correction grows with I/gm, and the supply change shifts the pedestal and the trimmed gates. The total can exceed 1.5 mV, and ``make drift`` as planned changes only temperature.
     - serious
     - ``make drift`` is to change supply and temperature together over mismatch samples and fail above 1.5 mV.
     - Listed as ``drift`` in ``signoff/pending``.
   * - S3
     - The converter takes VOUT early in the hold phase, but the held error is judged at its end. On the ramp the buffer still lags by a few mV when the hold begins.
     - serious
     - The instant at which the converter samples VOUT is to be specified and the held error measured there, with a switched DAC load.
     - Listed as ``dac_window`` in ``signoff/pending``.
   * - S4
     - A downward trim step moves a unit gate from VDD back to the mirror node and puts its charge there, which opposes the step when it is judged, so the walk may pass the true toggle by a code or two.
     - serious
     - The case held, and worse than estimated: at tt the charge still raised the held offset by about 3.8 mV when each downward step was judged, and walk 2 passed its toggle by ten codes. The walk now turns at a downward toggle and climbs one code a cycle until the decision toggles back, so both toggle codes are taken on upward steps, and the final code is held for two hold phases before READY.
     - ``walk_downward_kick`` row (the walk test with each downward step kicked by 3.8 mV), the macro bench's walk trace (``make cal``), and the ``residual_offset`` rows.
