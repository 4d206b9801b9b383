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
     - ``make drift`` (calibrate at -20 C, force the code, hold the sequence at 85 C on the same sample, and the reverse), and the project's ``drift_dc`` row. ``make drift`` has run on the nominal part of the present design only (``doc/runs/drift.txt``); the six mismatch samples stand in ``signoff/pending``.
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

A second reading of the plan and the specification raised four more cases. S4 was checked against the first-cut circuit with the macro bench at tt, and S1 with a scratch copy of the buffer bench. The state of each case in the second revision is given in the last column.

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
     - The case held in the first cut: a scratch copy of the buffer bench (schematic, tt, ideal bias) took about 555 ns to settle a 0.3 to 0.8 V step within 1 mV. The second revision folds the first stage (crossover 8.1 to 8.7 MHz, slew 5.7 to 7.2 V/us, stability bench on the schematic at each corner).
     - Closed. In schematic runs at each corner, before the core was drawn, the ``settling`` bench (sampler, hold capacitor, buffer and bias with the switched DAC) gave at most 0.001 mV at the sampling instant and at most 0.039 mV at the end of hold after full-scale steps at every corner, against the project's own 0.1 mV rows. The macro bench's sequence includes full-scale alternation. At the crossing of ss, 1.71 V, -20 C with resistors and capacitors low, the settling bench on the extracted core read 1.278 mV after the step down, which the trapezoidal rule at the default tolerance made at the sampling edge (``doc/failures.md``). The same deck at reltol 1e-4 gives 0.043 mV. The settling bench as repaired since (sampling instant where BOT starts to fall) reads 0.042 mV there at the default tolerance (``make crossings`` on commit 34cc9d7, every row met at all seven crossings).
   * - S2
     - A part calibrated at -20 C and 1.71 V and held at 85 C and 1.89 V: the trim also cancels the constant pedestal, whose correction grows with I/gm, and the supply change shifts the pedestal and the trimmed gates. The total can exceed 1.5 mV, and ``make drift`` as planned changes only temperature.
     - serious
     - ``make drift`` changes supply and temperature together over six mismatch samples: calibration at -20 C and 1.71 V with the sequence held at 85 C and 1.89 V, and the reverse, with the code forced from the calibration run.
     - Open. The nominal part has run (``doc/runs/drift.txt``, tt, extracted core): 1.335 mV calibrated at -20 C and 1.71 V and held at 85 C and 1.89 V, and 0.969 mV the reverse, within the 1.5 mV. The six mismatch samples have not run, so ``drift`` stays in ``signoff/pending``.
   * - S3
     - The converter takes VOUT early in the hold phase, but the held error is judged at its end. On the ramp the buffer still lags by a few mV when the hold begins.
     - serious
     - The converter interface is specified: the DAC is connected from falling CLK + 10 ns, and the converter takes VOUT when the DAC switch opens at the rising edge. The held error is VOUT at that instant minus the input at the sampling instant, with the switched DAC in every bench that drives VOUT.
     - Closed. The ``held_error`` rows and the settling bench's end-of-hold figures measure at that instant.
   * - S4
     - A downward trim step moves a unit gate from VDD back to the mirror node and puts its charge there, which opposes the step when it is judged, so the walk may pass the true toggle by a code or two.
     - serious
     - The case held, and worse than estimated: at tt the charge still raised the held offset by about 3.8 mV when each downward step was judged, and walk 2 passed its toggle by ten codes. The walk now turns at a downward toggle and climbs one code a cycle until the decision toggles back, so both toggle codes are taken on upward steps, and the final code is held for two hold phases before READY.
     - ``walk_downward_kick`` row (the walk test with each downward step kicked by 3.8 mV), the macro bench's walk trace (``make cal``), and the ``residual_offset`` rows.

Review of the first-cut macro
-----------------------------

The first-cut macro was read as a designer reads it: its schematics, its benches, the walk lines and figures of a ``.ci/run`` on a clean clone, and two block runs at tt of the sampler, hold capacitor and buffer at code 32 with steps between consecutive samples. Its findings changed the plan to a folded first stage and a defined converter interface.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The input alternates between 0.3 and 0.8 V from one sample to the next, as a multiplexed front end or a tone near Nyquist makes it. The held error was +20 to +27 mV after each upward step and -32 to -35 mV after each downward one (block run at tt, code 32). The buffer had not settled when the sample was taken, and its unbalanced input pair then moved its channel charge onto H. The locked rows passed because the ramp moved only 20 mV a sample.
     - serious
     - A folded-cascode first stage whose current sinks, trim stack included, sit on a decoupled VBN off the signal path, and the plan's buffer targets (settled within 0.1 mV at the sampling instant after a full-scale step). The macro bench's sequence gained full-scale alternation and pseudo-random levels.
     - ``held_error`` rows with the new sequence, and the settling bench's rows (``settle_sample_up``, ``settle_sample_down``, ``settle_hold_up``, ``settle_hold_down``) at every corner.
   * - M2
     - Every bench loaded VOUT with a fixed 1 pF and the converter's stand-in switched only in hold. A real DAC is switched, and it comes back from its conversion near the converter's threshold, so each connection takes up to 0.25 pC from VOUT.
     - serious
     - The converter interface: the DAC is connected from 0.55 V at falling CLK + 10 ns until the rising edge, and the conversion switches the shared supply during track (``benches/converter.spice``, in every bench that drives VOUT).
     - ``held_error`` rows and the settling bench's end-of-hold figures.
   * - M3
     - In the ss_cold walk the decision toggled at +0.3 to +0.65 mV of held offset in both swap states, so that threshold belonged to the nodes and stayed in the mid-code. In ss_cold sample 2 the held offset at the final code alternated by about 0.8 mV between hold phases, and in ff_hot sample 1 a further -1.6 mV stayed with the nodes after the comparator's own offset had flipped with the swap. Three of 18 mismatch samples missed 0.8 mV.
     - serious
     - Find the cause in the failing samples and remove it there (see ``doc/failures.md``). The macro bench prints the spread of the held offset over the four hold phases at the final code.
     - ``residual_offset_mismatch`` at every corner, and ``held_offset_spread`` (at most 0.1 mV) as a row of the project's own.
   * - M4
     - A downward trim step raised the held offset by about 3 mV for as long as the downward walk lasted (ss_cold walk), and in ff_hot sample 1 the walk ran 16 codes down before it toggled. Each step's charge landed on the trim mirror's gate, about 20 pF in the signal path, faster than the mirror could discharge it.
     - serious
     - The trim stacks are DC current sinks on VBN, which is decoupled and shared by both sinks.
     - The macro bench's walk lines, the trim bench and ``residual_offset_mismatch``.
   * - M5
     - Supply rejection in hold was 41.9 dB at ff_hot against 40 dB, and VNW's rejection 25.6 dB at ss_cold against 25 dB, before any layout coupling.
     - moderate
     - At least 43 dB and 28 dB on the schematic at every corner, so that the drawn core keeps a margin.
     - ``supply_rejection`` row and the project's ``vnw_rejection`` row at 28 dB.
   * - M6
     - A part calibrated at 1.71 V and held at 1.89 V moves its pedestal and its trimmed gates with VDD, and the planned drift run changed only temperature. One macro run took 7.5 to 13.3 minutes at ss_cold with mismatch, and CI 37 minutes.
     - moderate
     - ``make drift`` changes temperature and supply together over mismatch samples. The macro run's budget is 6 minutes on one thread, with at most 30 samples after calibration.
     - ``make drift`` (``doc/runs/drift.txt``) and the run times in the README.

Review of the second revision
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - By the long-device law the trim stack's current at a fixed gate grows as 178/(178 - k), so the step would grow by 2.4 from code 0 to 63 and reach 0.85 mV at ff_hot. The first cut measured far flatter steps, but the new stack had to be checked.
     - moderate
     - The stack is sized from the trim bench, the largest step judged at ff_hot and the range at ss_cold.
     - ``trim_step`` and ``trim_monotonic`` at every corner, and the trim bench's range figures.
   * - P2
     - A twin stack with every gate on VBN matches the trim stack only at code 0. At code 32 the trim sink would carry 22 % more stack current, about 12 mV of built-in offset at ss_cold, and a part that needs a correction of the other sign walks to code 0 and ends in ERR.
     - serious
     - The twin keeps the same drawn units with the gates of its lowest 32 switchable positions on VDD, so both sinks balance at code 32.
     - ``offset_before_trim`` rows, the trim bench's range figures and ``ready_cycles`` over the mismatch run.
   * - P3
     - A DAC connected at the falling edge pulls VOUT by 0.1 to 0.2 V while H is still joined to VIN. The input device on H nearly cuts off, its channel charge is refilled from VIN and returns to H as the buffer recovers, which leaves 1.5 to 7 mV with the sign of the input's distance from 0.55 V.
     - serious
     - The DAC is connected at falling CLK + 10 ns, after the bottom plate is grounded again.
     - ``held_error`` rows with the switched DAC, at both ends of the input range.
   * - P4
     - 20 fF from H to VDD against about 2.05 pF on H gives 40.3 dB by itself, which leaves nothing of the 40 dB row for the buffer, VBP and VNW paths.
     - serious
     - At most 5 fF from H to VDD in the drawn core, with H shielded by VSS metal. The psrr bench reports the path through H apart.
     - The project's ``hold_node_to_vdd`` row at 5 fF on the extracted core, and ``supply_rejection``.
   * - P5
     - With about 900 devices and about 30 edges a cycle, each ringing the 1 nH supply, a cycle costs about 4 s, so calibration at ss_cold takes about 4 minutes and every 100 further samples about 7 minutes.
     - moderate
     - At most 30 samples after calibration on transistors, the long records on the model, and fewer devices where they carry no function.
     - The run times in the README, against 6 minutes at ss_cold. Open: on the extracted core a macro run takes 18 to 37 minutes with eight runs at once, and the sequence after calibration is 7 samples (CI run of 640f199, 107 minutes in all).

Review of the folded design
---------------------------

The folded buffer with its drawn core and bias was read on its netlists, its benches and the walk lines of a CI run on a clean clone, and run where the project had not run it. A multiplexed sequence of 27 samples through the macro's ports (full-scale alternation, repeats, twelve pseudo-random levels and mid-scale steps, Gear integration, extracted core) held within 0.460, 0.707 and 0.665 mV at tt, ss_cold and ff_hot, so the first-cut findings M1 to M6 are closed. The findings below concern calibration over the operating range, the trim step's margin and the CI's time.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The part calibrates once at power-up and then runs anywhere in -20 to 85 C and 1.71 to 1.89 V. On the extracted core at tt the offset at a fixed code moves from (-20 C, 1.71 V) to (85 C, 1.89 V) by -2.15 mV at code 0, -0.89 mV at code 32 and +0.58 mV at code 63, and the trim slope grows from 0.309 to 0.352 mV a code. Calibrated cold and held hot, ``make drift`` read 1.335 mV at nominal. Over six mismatch draws two parts would miss 1.5 mV, and a part at 3 sigma (near code 5) drifts by about 2 mV. Every locked row calibrates and holds at one corner, so none sees it.
     - serious
     - Remove the drift at the balanced code and the slope's temperature and supply coefficient by design. A DC drift bench judges the worst change of the offset at one code between any two of the four ends of the ranges, over every fourth code that 3 sigma of the offset before trim reach, at most 0.5 mV.
     - The project's ``drift_dc`` row at every corner, and ``make drift`` over six mismatch samples in both directions. Open: the longer NMOS cascodes, the resized stacks and the trim gates on VON (a supply-independent level made in the buffer, in place of VDD) bring ``drift_dc`` to 0.748, 0.776 and 0.898 mV (CI run of 9db7d90 and CI rehearsal of 42fcafa) at tt, ss_cold and ff_hot, and what remains is the folded stage's own supply dependence at every code. ``make drift`` over six mismatch samples at tt, its forced-code holds read at reltol 1e-4, holds 0.239 to 1.444 mV calibrated cold and held hot and 0.688 to 1.654 mV calibrated hot and held cold (``doc/runs/drift_mismatch.txt``), so one of twelve cases misses 1.5 mV.
   * - D2
     - With CMP_EN low the swap switches still joined VIN and VOUT to the preamplifier's gates (pfet_01v8_lvt W 170 L 1.18, n-well on VDD), 284 fF at VIN at 0.3 V and 322 fF at 0.8 V at ff_hot, most of it to VDD. The stand-in's edge at the sampling instant then reached VIN through an input-dependent capacitance behind the 1 kOhm source, which fits the knee of the held error above 0.68 V at ff_hot.
     - moderate
     - All four swap switches open while CMP_EN is low, and the preamplifier's gates are held at a fixed level.
     - The idle comparator now presents 5.7 fF at VIN and at VOUT at ff_hot against 284 to 322 fF, and with it idle at code 32 the held error falls over the input range by 0.23 to 0.25 mV against 0.29 to 0.33 mV (scratch decks, extracted core and bias). Opening the switches only while idle showed that calibration had run against a load that is gone afterwards (0.48 mV at ff_hot), so the switches also stay open through each track phase and the first 20 ns of hold. The project's ``comparator_disturbance`` row judges that on ``benches/hold_fixed.sp``.
   * - D3
     - The largest trim step is 0.493 mV at ff_hot with the bias schematic and 0.504 mV with the drawn bias extracted. Over six mismatch draws the step at the hot end grew by up to 4.5 %, so such a part steps by about 0.515 mV. The macro's benches simulated a bias schematic whose VBN was 15.6 mV away from the drawing's.
     - serious
     - The bias schematic follows its drawing, and every bench simulates the drawn bias extracted. The stacks are sized for at most 0.47 mV at ff_hot, with a trim range of 3 sigma of the offset before trim at ss_cold.
     - ``trim_step`` at every corner, and the project's ``trim_step_mismatch`` row (largest step over six mismatch samples at ff_hot, codes 40 to 63). With 260 units of W 27 um a stack and the trim gates on VON, the step is 0.388 mV at ff_hot, the six samples reach 0.404 mV, and the low-side range at ss_cold is -8.21 mV (CI run of 9db7d90).
   * - D4
     - The landing CI runs took 79 to 103 minutes of their 120, which leaves no room for the drift bench, the model and the logic. Of a macro run's CPU time, 78 % of the time points follow the converter stand-in's edges, and the 8,117 extracted capacitors take about 43 %.
     - moderate
     - The extracted couplings among nets that only logic cells drive (TRIM_B lines and the trim units' select nodes) are merged to VSS, with every net keeping its total. Any change to the macro's time points is judged with a pair of runs at reltol 1e-4.
     - The CI's wall time on a clean clone, recorded in the README, and the recorded pair of the reduced netlist (1.16 times faster at reltol 1e-4 and 1.19 at the default tolerance, at most 0.0017 mV on the held output). The mismatch samples at ss_cold and ff_hot, which only the residual-offset rows judge, end after the residual offset. The CI rehearsal of 42fcafa, with the model, the logic bench, the flow and four planted faults, took 4,120 s. Open: that of 07e32d8, with the logic view bench, took 8,608 s on a slower machine, and those of 888415e and 0ad198a, with the project's rows ordered longest run first, 5,909 and 6,555 s on one machine; the CI run on record of 925b70f did not end within 7,200 s (spec check 6,907 s).
   * - D5
     - The held-offset spread (0.1 mV) was judged on the macro bench at the default tolerance, whose numerical alternation reads up to 0.480 mV in ``make mc`` and 0.413 mV in tt sample 2 of a CI run, against 0.022 mV at reltol 1e-4.
     - moderate
     - The spread and the comparator's disturbance are judged on a short bench at a fixed code at reltol 1e-4, at the signed corners in CI and over the mismatch samples in ``make mc``. The macro bench still prints its own spread.
     - The project's ``held_offset_spread`` and ``comparator_disturbance`` rows on ``benches/hold_fixed.sp`` (code 32, reltol 1e-4) at every corner, with the macro bench's spread printed beside them as a stretch row. ``make mc`` runs the fixed-code bench over its samples, and has not run yet.
   * - D6
     - ``startup`` measured when OUT and VNW stop moving against their own last value, so an output stuck at a rail, or still drifting at the end of the window, read as settled.
     - moderate
     - The final state is judged too: OUT within the trim range of VIN, VNW within its band, and no movement in the last tenth of the window, or the figure is the whole window.
     - ``startup``. A scratch copy with OUT tied to VSS reads 140 us, the whole window, against 2.00 us with the old judgement (``doc/failures.md``).
   * - D7
     - The stability bench ran at 0.55 V of input only, with 3.9 degrees to spare at ff_hot, while the pair's and the second stage's operating points move over 0.3 to 0.8 V.
     - moderate
     - The bench runs at 0.3, 0.55 and 0.8 V and at codes 0, 32 and 63, and judges the worst of the nine.
     - ``phase_margin`` and the mirror pole over crossover, the worst of the nine cases at every corner.
   * - D8
     - The settling bench read the tracking error 1.3 ns before BOT falls, and judged the end of hold against a repeat of the same level whose DAC kick is identical, so the DAC's recovery cancelled.
     - moderate
     - The tracking error is read at BOT's measured fall, and the end-of-hold error is printed against the source level as well.
     - ``settling_sample_up`` and ``settling_sample_down`` read at BOT's fall, and the bench prints ``hold_error_up_mv`` and ``hold_error_down_mv`` against the source level.
   * - D9
     - The clock separations (at least 0.73 ns) came from kit standard cells simulated without junction capacitance, since the kit's netlists of them carry no junction areas.
     - moderate
     - The clock generator's cells and the trim drivers are simulated from netlists extracted from the kit's cell layouts, with their junctions.
     - The three clock separation rows, with the kit cells extracted by ``scripts/stdcells.tcl`` at ``make build`` and used wherever those cells appear. The separations fell by up to 1.1 ns (sampling switch to regrounding) and rose elsewhere, and every one stays at least 1.2 ns (``doc/failures.md``).
   * - D10
     - The logic view's input bridge had an unknown band, so one LCLK edge could step the walk twice and leave trim lines unselected.
     - serious
     - One bridge threshold at half the supply.
     - The project's ``logic_view`` and ``trim_lines_at_ready`` rows.

Review of the third revision
----------------------------

The fixes of the findings above were worked against the measured figures before any of them was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The held-error budget did not add up to 1.5 mV, and the cold-end residual of ``make drift`` (-0.30 mV) had been read as dynamic drift. The DC curve accounts for -0.76 of the -0.80 mV that the held offset moved, so the dynamic part is about -0.04 mV.
     - moderate
     - The budget is residual offset 0.45, input dependence 0.40, DC drift 0.50, dynamic drift 0.05 and numerical noise 0.10 mV.
     - ``drift_dc`` at 0.5 mV, and ``make drift`` read at a tolerance whose noise is under 0.05 mV.
   * - V2
     - The offset per code goes as (I_stack/I_pair)(I/gm)/N, so the ratio of the low-side trim range at ss_cold to the largest step at ff_hot does not depend on the stack's current or length. It was 15.2 on the schematic, so a 0.45 mV step gives only 2.6 sigma of range, and parts beyond it end in ERR.
     - serious
     - A largest step of at most 0.47 mV at ff_hot with 3 sigma of range at ss_cold needs a ratio of about 17, from a flatter step law and from removing the slope's temperature and supply coefficient.
     - ``trim_step`` at ff_hot, and the trim bench's ``range_low_mv`` at ss_cold against 3 sigma of ``make mc``.
   * - V3
     - A drift row over codes 12 to 52 covers about 2.2 sigma, while a 3 sigma part calibrates near code 5, where the curve drifts by about 2 mV. Because the units whose gates are on VDD still carry a share of the current that depends on VDD, the supply alone moves the step by about 11 %, and a fix that cancels temperature against supply on one diagonal doubles the drift on the other.
     - moderate
     - The drift row judges every fourth code from 4 to 60 at all four ends of the ranges, the worst change between any two.
     - ``drift_dc``.
   * - V4
     - A reltol 1e-4 spread bench over 18 mismatch samples and a step row over 18 samples would add 42 to 61 minutes, so the CI would take 113 to 152 minutes before the model.
     - moderate
     - The spread bench runs at the signed corners in CI and over the samples in ``make mc``, and the step row over samples runs at ff_hot only, over codes 40 to 63.
     - The CI's wall time in the README.
   * - V5
     - ``comparator_disturbance_mv`` is one hold phase with the comparator running less the idle ones, read on the macro bench at the default tolerance. It reads 0.117 to 0.281 mV in 13 of the 30 samples of ``make mc``, within that bench's noise.
     - moderate
     - The disturbance is judged on the fixed-code bench at reltol 1e-4, CMP_EN high against low.
     - The project's ``comparator_disturbance`` row, at most 0.1 mV at every corner.
