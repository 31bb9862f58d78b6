Design review findings
======================

The plan was reviewed before design work by reading it against the specification, with hand arithmetic and numpy runs of the loop equations. Each finding below names the case that fails, the fix taken, and the test or run that covers it. A second review of the plan added the cases S1 to S4. The cases L1 and L2 were found in runs of the design once OTA1 was drawn. The cases B1 to B6 come from a review of the band mode and half-step calibration (:doc:`plan_band_mode`) by reading it against the specification, with numpy runs of the loop equations, and the failures found in runs while that change was built are in :doc:`failures/index`. The cases H1 to H3 were found by reading the clock generator against the controller's timing when the clock generator came to hold every phase off in calibration. The cases C1 to C5 were found by reading the model bench, ``measure/cal.py``, the datasheet and the layouts when OTA1 and the capacitor arrays were compacted. The cases M1 to M4 were found by reading the plan of the analog macro against the benches and against the way signoff builds a run's cells. The cases D1 to D10 come from a review of the decimation filter's plan (:doc:`plan_decimation`) by a reviewer who had no part in it and read only the specification and the plan, with numpy runs of a bit-true copy of the chain and of an ideal modulator. The status column says whether that test or run is present in the project now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 20 6

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The comparator was strobed, read and the code stepped on one CLK edge, so the controller read the latch's previous state. With +5 mV of offset and a stale negative sign, code 1 was held with 5.35 mV left.
     - serious
     - ``clkgen`` retimes ``cal_strobe`` on the falling edge, the decision is registered one clock after the strobe, and the sign comes from the first strobe in ``cal_mode``.
     - Logic bench cases with the model's latch left opposite to the first decision in every calibration and answers from 0 ns to 380 ns after the strobe; the ``cal`` deck with ``clkgen`` and ``comp`` on transistors.
     - present
   * - R2
     - OTA1 settles slowly in open loop (time constant A0 C / gm of several microseconds), so a toggle was seen two or three codes late and the residual reached 1.13 mV at 85 C.
     - serious
     - ``cal_short`` shorts the outputs in the first clock of every divided period and the outputs integrate for six clocks before the strobe.
     - Rows offset_after and cal_range; the own rows with a planted offset of 6 mV in each sign.
     - present
   * - R3
     - A second ``cal_start`` after ``cal_done`` cleared the code during conversion.
     - serious
     - ``cal_start`` is accepted only while ``cal_mode``, ``cal_done`` and ``ovr_en`` are low, and only reset re-arms it.
     - Logic bench cases with ``cal_start`` at every clock of a calibration, after ``cal_done`` and with the override, and the planted fault ``tests/faults/ctrl_sign_every_decision.patch``; the code_hold row.
     - present
   * - R4
     - With a2 = 0.5 the second integrator left its swing near full scale at 1.7 V.
     - serious
     - Ci2 = 1.0 pF gives a2 = 0.25 and b2 = 0.1, and the largest accepted input is 0.85 of full scale.
     - The swing row; ``make full-scale``, a recorded transistor run at plus and minus 0.85 of full scale at ss_cold and ss_hot; the model's clipping at the output levels that ``benches/large_signal.sp`` measures, over its amplitude sweep up to -1 dBFS.
     - present
   * - R5
     - The window count of a correct design can differ by two between model and transistors.
     - serious
     - Both runs start from the same ``int_reset`` release, and the model runs without noise. It takes OTA1's and OTA2's offsets, gains and loop bandwidths from their AC decks run on the same netlists at that corner, OTA1's offset at the transistors' calibrated code from the DAC step of the same deck, and the capacitor ratios from the unit counts. The quantizer's offset and the switches' charge injection are not among its terms.
     - The model_agreement row, from ``mod`` at every corner.
     - present
   * - R6
     - Regular-threshold transmission gates at mid-rail barely conduct at ss, 1.7 V and -20 C.
     - serious
     - Mid-rail switches use nfet_01v8_lvt and pfet_01v8_lvt.
     - ``make ron``, a recorded Ron sweep from 0.4 V to 1.4 V at ss_cold and the three crossings; the ones_corners row at ss_cold.
     - present (largest mid-rail Ron 3.74 kOhm at ss_cold)
   * - R7
     - The AC and noise benches had no operating point at full code or in the phase-2 configuration.
     - moderate
     - The decks hold the outputs at VCM with a bench-side DC servo and start the CMFB node from a clocked value.
     - ``ota1_ac``, ``ota2_ac`` and ``noise`` print the operating point at every code.
     - present
   * - R8
     - The step of Cs1's bottom plate at the start of phase 2 kicked OTA1's outputs past the swing limits with 0.1 pF on the output node.
     - moderate
     - The output node carries about 0.85 pF, and about 0.91 pF since OTA1 was compacted (C4).
     - The ``mod`` bench prints the largest phase-2 kick (kick_mv) beside the swing row, with the least distance of OTA1's outputs to the swing limits at any time point (x1_transient_margin_mv), which the row x1_transient_margin holds to at least 0 mV at every corner, and the time that they take to return inside (kick_recovery_ns).
     - present (on the final leaves, largest kick 375.9 mV at ss_cold and -0.85 of full scale, with the outputs at least 53.3 mV inside the swing limits in every full-scale run, every leaf extracted)
   * - R9
     - An offset read from an open-loop ramp lags by the ramp rate times the output time constant.
     - moderate
     - The ``cal`` deck reads each offset statically, with the device clock stopped and OTA1 closed around the bench's feedback through its calibration inputs, so no ramp lag enters. The read from a ramp up and a ramp down, averaged, stays as ``make ramp-read``.
     - A case in ``tests/cases`` plants a known offset with a bench source, which the static read must read within 0.05 mV; ``make ramp-read`` gives both reads of the planted offsets, the corners and the mismatch samples side by side in ``doc/sweeps.rst``.
     - present
   * - R10
     - A code stored at one temperature leaves more than one step at another, because the step is proportional to absolute temperature.
     - moderate
     - The PTAT step is kept and the datasheet states the residual of a stored code across temperature.
     - ``make stored-code``, a recorded run that calibrates two mismatch samples at 27 C and loads each code through the override at -20 C and 85 C.
     - present
   * - R11
     - With a full-range offset the ``mod`` bench spends most of its run calibrating.
     - moderate
     - None. Without mismatch the offset is small and calibration ends in a few divided periods.
     - ``mod`` prints cal_clocks, and the run time is recorded.
     - present
   * - S1
     - The corner runs have no mismatch, so calibration ends at code 1 or 2 and a calibration that cannot correct a real offset still passes offset_after and cal_time.
     - serious
     - The project's own rows run the ``cal`` deck with a planted offset of 6 mV in each sign at every corner, and hold every mismatch sample to 1.0 mV after calibration.
     - Rows offset_after_planted and offset_after_samples of ``signoff/pucdsm.toml``.
     - present
   * - S2
     - Calibration started before the bias is alive ends with a wrong sign and ``cal_done`` high.
     - serious
     - Reset must stay high, with CLK running, until at least 10 us after avdd reaches 1.7 V. The startup bench in the CI run of ``signoff run`` shows the bias alive within 0.57 us at every corner (schematic), and a plain ngspice transient of OTA1 from all nodes at zero at ss_cold, run once during design and not kept as a bench, settled its common-mode loop within about 5 us of the ramp (schematic).
     - The ``mod`` bench powers up from zero and releases reset 10 us after avdd reaches 1.7 V, then calibrates, at every corner.
     - present
   * - S3
     - The CMFB margin was taken with the heaviest load only, although calibration leaves about 0.85 pF on each output.
     - moderate
     - ``cmfb_pm_deg`` is the lowest margin over phase 1, phase 2 and calibration, and ``pm_deg`` the lowest over phases 1 and 2, each with its actual load.
     - ``ota1_ac`` and ``ota2_ac``.
     - present
   * - S4
     - A bias stuck in its zero-current state settles to leakage, which a start-up time taken against the run's own final value would pass.
     - serious
     - The final value comes from the live operating point at the same corner, and the deck prints no start-up time when the tail current never reaches 95 % of it.
     - The ``startup`` deck and the planted fault ``tests/faults/bias_startup_dead.patch``.
     - present
   * - L1
     - With avdd at 1.7 V and dvdd at 1.9 V, at ff and 85 C, the switch drivers' edges are fastest against the slowest analog supply. A run of that case with every leaf but OTA1 on its schematic left OTA1's outputs 16.9 mV inside the swing limits during a phase-2 kick, although every row was met.
     - moderate
     - Four split-supply corners (each supply at each end, at ff and 85 C and at ss and -20 C) join the crossings. No circuit was changed, since with every leaf extracted, the clock generator as redrawn, the lowest transient margin of the four was 127.2 mV, and on the final leaves it is 64.5 mV (band mode at ff_hot_avdd_low).
     - ``make crossings``, the ``mod`` runs at ff_hot_avdd_low, ff_hot_dvdd_low, ss_cold_avdd_low and ss_cold_dvdd_low, recorded in :doc:`sweeps`.
     - recorded, met
   * - L2
     - The model's peak SNDR was the largest of nine amplitudes run with one noise seed each, so it moved by up to 1.2 dB when a parameter changed in its sixth digit (80.77 dB and 81.97 dB at tt and -3 dBFS from the same model).
     - moderate
     - Each amplitude is run with four seeds, and its SNDR is the ratio of the mean signal power to the mean noise power. The peak is the largest of those nine means.
     - The ``model`` bench at every corner (sndr_peak row) in the CI run, and the tests of ``measure.sndr.averaged_sndr_db``.
     - present
   * - B1
     - A residual divided by the step on the other side of the held code reads 0.515 for a correct decision at code 15, where the step to 16 is 3 % small. Any decision error puts offsets within that error of a midpoint over half a step, and at ss_hot an open-loop clocked offset of 0.18 mV made an offset of +0.010 mV hold code 1 and leave 0.97 of a step.
     - serious
     - The ``cal`` deck reads the neighbouring code on the residual's own side, chosen from the sign of OTA1's output at the ends of the static reads, and divides by that step. The bit switches are sized by group, so the step at 16 is no longer small. The clock generator holds every phase off in calibration, which removes the clocked offset (:doc:`failures/calibration_clocked_offset`).
     - Rows residual_half_step, residual_half_step_samples and residual_half_step_planted, from the ``cal`` runs at every corner, in ten samples and with 6 mV planted in each sign.
     - present
   * - B2
     - In the band mode during calibration, the series gate on the band side conducts while p2ei is off, so Cg's top plate floats against the open-loop summing node while its bottom plate follows x2. An off-current of 100 pA would shift OTA1's offset by about 58 uV in the band mode only.
     - moderate
     - The controller drives ``band`` only while ``cal_mode`` is low, so both series gates are open in calibration in either mode.
     - The logic bench fails on ``band`` high with ``cal_mode`` and compares every other output of a calibration in both modes.
     - present
   * - B3
     - The band mode's loop has a DC gain of only b1 / g, so the error of the mean output depends on the input. At 0.85 of full scale and a tone near 1 kHz the loop equations give 80.4 dB to 82.3 dB of SNDR against 82.8 dB to 84.1 dB in the DC mode, with the third harmonic up by 7 dB to 15 dB. The peak at -3 dBFS is not affected.
     - moderate
     - None in the circuit, since halving g costs 1.8 dB of peak SNDR. The datasheet states the loss and the DC mode stays the default for slow quantities.
     - The ``model`` bench prints the SNDR of each mode at 0.85 of full scale and a tone of 1.016 kHz at every corner.
     - present
   * - B4
     - The dither's weights were given for counts 1 to 6 only. Holding k for half a clock before the strobe would move the decision by 4.5 % of a step.
     - minor
     - The dither was given up after a ``cal`` run showed each change of code inside a period pushing OTA1's outputs towards more correction (:doc:`failures/calibration_dither`). A half unit on through every search period now sets the midpoint, and the DAC changes only in the short at the start of a period.
     - The logic bench checks the half unit and the code in every clock of every calibration; ``make dac-steps`` prints the half unit in steps.
     - present
   * - B5
     - The comparator's offset and the noise of the decision were taken as a few microvolts without a figure.
     - moderate
     - The comparator's offset sigma of 2.35 mV over OTA1's gain of about 1000 across six clocks gives 7 uV at three sigma. The ten mismatch samples of the ``cal`` deck draw the comparator's mismatch as well as OTA1's.
     - Row residual_half_step_samples.
     - present
   * - B6
     - A mode register loaded only at reset release would be unknown during reset, and one flop samples an asynchronous pin.
     - minor
     - Reset clears the register. ``band_mode`` is static like the override pins and must be steady from two clocks before the release, which the datasheet states with what reset clears.
     - The logic bench checks ``band`` low during reset, taken at release in both modes, and steady while the pin toggles every clock.
     - present
   * - H1
     - With every phase held in calibration, OTA1's SC CMFB is not refreshed, so its control node floats on Cc through the search, for up to 267 clocks. A ``cal_start`` in the first clocks after power-up would start the search with the CMFB still settling.
     - moderate
     - The phases run through reset and until ``cal_mode`` rises, and the datasheet asks for at least 16 clocks with reset low or high before ``cal_start``. Between refreshes the CMFB already runs on Cc alone, and the ``ota1_ac`` deck adds that configuration with the calibration inputs closed (``cal_held``).
     - Row ota1_cmfb_pm over the ``cal_held`` configuration at every corner; the ``mod`` runs, which reset for 28 clocks and then calibrate and convert; the ``cal`` runs with 6 mV planted, which in the CI run of 4dc8392 held the CMFB for 147 to 187 clocks before the static read.
     - present
   * - H2
     - ``cal_mode`` rises and falls about a nanosecond after a rising CLK edge, while phase 1's nor is high, so the first phase 1 of calibration is cut short and the first after it starts late.
     - minor
     - None in the circuit. A cut phase 1 shorter than the rising-edge delay of 2.5 ns never reaches a driver. OTA1's outputs are shorted in the first clock of every divided period, and ``int_reset`` holds both integrators for two clocks after ``cal_done``.
     - The ``mod`` runs at every corner, which convert after calibration with every swing and ones row met.
     - present
   * - H3
     - The calibration strobe flip-flop was clocked by early phase 1, which no longer runs in calibration.
     - serious
     - The flip-flop and the strobe gate both take the buffered clock, and the gate closes three gates before the flip-flop can move (:doc:`failures/calibration_strobe_runt`).
     - Row cal_time and every ``cal`` run, which end only when the comparator is strobed and toggles.
     - present
   * - C1
     - The model bench toggled its clock every 195.3125 ns under a 1 ps time precision, so the clock period was 390.626 ns and the tone lay 1.6e-4 of a bin off bin 61. With the Hann window the leak reached the bins two away from the tone at about -93 dBc, against an in-band floor near -112 dBc a bin, and ``measure/sndr.py`` counted it as noise, about 1.9 dB of the band mode's SNDR and 0.7 dB of the DC mode's at tt and -3 dBFS.
     - moderate
     - The tone's phase comes from the count of clocks, not from the simulated time, so the record is coherent however the half period is rounded.
     - ``tests/test_model.py::test_model_bench_tone_is_coherent``, which runs a record without noise and fails when the bins two away from the tone are within 110 dB of it, and the rows sndr_peak, sndr_peak_stretch and sndr_peak_band.
     - present
   * - C2
     - With 14 mV planted at tt, beyond the DAC's range, calibration holds code 31 as designed, but ``measure/cal.py`` stopped at the residual's side test and printed no figure, not even the offset after calibration or the range margin.
     - moderate
     - At a saturated code ``measure/cal.py`` prints the offset after calibration, the negative range margin and the clocks, and fails only the residual step figures, with the reason that the neighbouring code lies outside the range.
     - ``tests/cases/saturated_code.toml`` and ``tests/test_cal_saturated.py``, which also fail a neighbour on the wrong side inside the range.
     - present
   * - C3
     - The datasheet's calibration section said that calibration runs OTA1 with the clock running, while its operation section said that every phase is held.
     - minor
     - The operation section states the phase hold, and the calibration section now says only that no switch moves while OTA1 integrates open loop.
     - Reading the two sections of the datasheet against each other.
     - present
   * - C4
     - Compacting OTA1 shortened the wires on its output and summing nodes. At tt the output node fell from 857 fF to 801 fF and the summing node from 464 fF to 437 fF, which raises the first-order phase-2 kick Ci1 Cs1 / (Ci1 (Cs1 + Cp) + Co (Cs1 + Cp + Ci1)) by 3.0 % to 3.5 %, toward the 400 mV budget of R8.
     - serious
     - Two more load units of 4.85 um by 4.85 um on each output, in the schematic and the layout alike, bring the output node to 909 fF and 911 fF (:doc:`failures/ota1_compact_layout`).
     - Row x1_transient_margin, which holds ``mod.x1_transient_margin_mv`` to at least 0 mV at every corner, and the ``full-scale`` run, which records the kick at plus and minus 0.85 of full scale.
     - present
   * - C5
     - The ``capacitor_ratios`` row had 0.04 % left, 0.96 % at ff_cold against 1 %, which is 0.1 fF of Cs2. Metal 2 under a metal 3 bottom plate couples about five times as much per area as metal 2 over the substrate, so a micrometre or two of a top-plate route under a unit of its own capacitor in a compacted array would fail the row.
     - serious
     - ``layout/arrays.tcl`` keeps every top-plate route from under the units of its own capacitor and routes the plates under the array in place of channels between rows.
     - Row capacitor_ratios in ``signoff/capacitors.toml`` at every corner, whose worst figure is now 0.0204 % at ff_cold.
     - present
   * - M1
     - The wire loads between the blocks in ``circuits/pucdsm.spice`` are estimates to ground, 40 fF on each phase and 20 fF on each strobe. No run shows what the phases couple into the summing nodes and the integrator outputs, where a difference between the p and n sides becomes an offset or a signal-dependent error.
     - moderate
     - The macro keeps the phases away from those nets and lays a grounded shield where they cross. ``layout/coupling.py`` lists the coupling from every phase into each pair of a flat extraction, and a ``cal`` run on the macro's extraction with 6 mV planted in each sign compares the offset after calibration with the leaves'.
     - The coupling list of the macro's second drawing in :doc:`sweeps`, whose largest p-n difference into a summing node or an integrator output is 0.142 fF, OTA2's own, against 5.06 fF in the first drawing (:doc:`failures/macro_first_cut`), and ``make cal-macro``, which calibrated the macro's extraction at tt to 0.154 mV and 0.153 mV with 6 mV planted in each sign, beside 0.161 mV and 0.165 mV on the leaves.
     - present
   * - M2
     - Once the macro is a listed cell, signoff builds the ``mod`` run's cells from what its deck reaches and drops the deck's copies, and the macro's flat extraction holds no ota1, ota2, bias, caps1 or caps2. The AC decks of the model's agreement, which run after the transient on the same cells, would find none of them, and every ``mod`` row would go unmeasured.
     - serious
     - ``mod`` is a command, ``measure/mod_command.py``, whose cell list names the leaves of the agreement beside those of the modulator. It drops the deck's own copies of the listed cells as signoff does, and writes out the controller's co-simulation path.
     - The CI run of 9c668d6, in which the ``mod`` command lists the macro beside those leaves and every ``mod`` row is met on the macro's extraction at every corner and in the band mode.
     - present
   * - M3
     - The ``cal`` deck plants and reads the offset through OTA1's calibration inputs, which ``circuits/pucdsm.spice`` ties to vcm inside the modulator, so no ``cal`` run on the macro could plant or read an offset.
     - moderate
     - The macro brings the calibration inputs out as two pins, vcalp and vcaln, which the chip ties to vcm and the ``mod`` deck too.
     - LVS of ``signoff/macro.toml`` matches the macro against ``circuits/pucdsm.spice`` with vcalp and vcaln as pins, and ``make cal-macro`` plants and reads the offset through them.
     - present
   * - M4
     - The macro adds to CI a conversion run on its full extraction, two extractions of about 700 transistors and 260 capacitor units, and a slower ``mod`` at every corner, on top of the five ``mod`` runs that took about 2,500 CPU seconds in the CI run.
     - moderate
     - Time one extraction and one ``mod`` run on the macro before its floorplan is fixed. The conversion row starts from a code loaded through the override, and the extraction that ``signoff/pucdsm.toml`` simulates leaves out the couplings under a stated size, as the leaves' do.
     - The CI run of 9c668d6 took 21.9 minutes and 127.2 CPU minutes with the macro's configuration started at once beside the others, its conversion run taking 669.6 s of CPU. The run before it, with that configuration in the loop of leaf configurations at the lower priority, took 26.0 minutes.
     - present

   * - D1
     - The words carry DC to 9 kHz, and above it their response falls, so over DC to 10 kHz a correct filter gives an SNDR up to 0.7 dB above the bitstream's (85.86 dB against 85.18 dB on a quantization-limited record in the reviewer's runs), which a two-sided 0.5 dB check fails, while a one-sided check would hide as much real loss.
     - moderate
     - Both SNDRs are read from DC to 9 kHz, the words' band, and the row holds the difference within 0.5 dB either way.
     - Row decimator_sndr_loss of ``signoff/pucdsm.toml`` on the model's records at -60 dBFS and -4 dBFS, two seeds at -4 dBFS, and a record of the model without noise.
     - present
   * - D2
     - FIR3's multiply-accumulate takes 58 of the 64 clocks between HB2's words, and with a shifting delay line only a few start phases keep HB2's write out of FIR3's read. A write in the middle of the read put an error of 0.11 of full scale on the words in the reviewer's runs.
     - moderate
     - The RTL fixes every stage's phases, and each stage reads its line only between the writes of the stage before.
     - Row decimator_match, bit for bit against the reference on every record.
     - present
   * - D3
     - A bitstream captured on the rising edge races the quantizer's output, which changes shortly after that edge. A slip of one bit in 1e5 clocks lowered the SNDR from 83.8 dB to 61.4 dB in the reviewer's runs.
     - moderate
     - The filter captures the bitstream on the falling edge, half a period from either change.
     - The recorded run of ``make flow-digital``, which timed the digital top with the filter at the slow and fast corners with positive setup and hold slack. It is outside CI, and ``signoff/pending`` lists it.
     - recorded run
   * - D4
     - The RTL and the reference read the same coefficients, so a wrong coefficient passes the bit-for-bit check. One FIR3 pair off by 256 steps lowered the rejection from 96.9 dB to 66.6 dB and left the ripple and the SNDR as they were.
     - moderate
     - The rows decimator_ripple and decimator_rejection compute the whole filter's response from the committed coefficients, and tones at 31 kHz, 71 kHz and 151 kHz, which fold onto 9 kHz, run through the reference.
     - Rows decimator_ripple and decimator_rejection, ``tests/test_decimation.py``, and the planted fault ``tests/faults/decimator_coefficient_sign.patch``.
     - present
   * - D5
     - The latency was left to be read from the RTL, so no check could fail it.
     - minor
     - The plan states the clocks from cal_done to the first valid word, and the bench compares the RTL with that number.
     - Row decimator_latency.
     - present
   * - D6
     - A start on the rising edge of cal_done never starts when the override raises cal_done at the release of reset, and a word register left out of the clear is unknown until the first word.
     - moderate
     - The filter runs while cal_done is high and its own reset is low, as a level, and every register, the word included, is cleared otherwise.
     - Row decimator_reset, with a record that releases reset while cal_done is high, drops cal_done inside FIR3's multiply-accumulate and asserts reset in the middle of a word.
     - present
   * - D7
     - The plan's 65 invalid word instants hold only for a schedule that reads FIR3's newest sample within about 100 clocks of the end of its word.
     - minor
     - The reference derives the first valid word from the support of each stage, and the RTL marks words from there.
     - ``tests/test_decimation.py::test_flushed_words_ignore_what_came_before`` and row decimator_match.
     - present
   * - D8
     - No listed pattern uses the guard bits. The worst bitstream drives a word to 2.11 of full scale, which a 23-bit word would not hold, and every listed pattern stays under 1.2.
     - minor
     - The bench and the reference tests add the bitstream that follows the sign of the word's response, in both polarities, and the step from all zeros to all ones.
     - Row decimator_match and ``tests/test_decimation.py::test_worst_case_bits_stay_inside_the_word``.
     - present
   * - D9
     - The plan said that an input at 29 kHz lands where FIR3 is in its transition and that HB2 alone rejects it. It is the input at 31 kHz that lands in FIR3's passband.
     - minor
     - The plan's text is corrected.
     - ``tests/test_decimation.py::test_tones_that_fold_onto_the_band_are_rejected`` at 31 kHz.
     - present
   * - D10
     - The plan did not say whether cal_done rises when the override loads a code, without which the filter would give no words in override mode.
     - minor
     - The controller raises cal_done at the release of reset when ovr_en is high, and the plan's port table says so.
     - Row decimator_reset's record that releases reset while cal_done is high.
     - present

Recorded runs
-------------

The runs below check the design beyond CI's corners and are not part of ``.ci/run``. :doc:`sweeps` gives every figure with its command. The crossings and full-scale runs were made on the final leaves, with OTA1 and the capacitor arrays compacted and every phase held in calibration, and simulate every analog leaf from its layout. The on-resistance and mismatch runs had Magic's full extraction of OTA1 and every other block on its schematic, and read the offsets in the ``cal`` runs from ramps. The stored-code and offset-read runs simulate every analog leaf from its layout with the static reads.

.. list-table::
   :header-rows: 1
   :widths: 18 16 46 20

   * - Run
     - Make target
     - Result
     - Status
   * - Crossings
     - ``crossings``
     - On the final leaves, every block works at ff_hot_low, ff_passive_high and ss_passive_low, and every row that applies there is met. The lowest figure against its limit is ota1_pm, 62.28 deg at ss_passive_low. At the four split-supply corners every ``mod`` row is met in both modes and OTA1's outputs stay at least 64.5 mV inside the swing limits (L1).
     - recorded, met
   * - R4, full scale
     - ``full-scale``
     - On the final leaves, at plus and minus 0.85 of full scale at ss_cold and ss_hot in both modes, the ones density is within one count of (1 +- 0.85) / 2, the swing margin is at least 74.2 mV, the largest phase-2 kick is 375.9 mV against the budget of 400 mV, and OTA1's outputs never leave the swing limits (at least 53.3 mV inside them).
     - recorded, met
   * - R6, on-resistance
     - ``ron``
     - Every gate that passes mid-rail voltages stays under 5 kOhm at ss_cold and at the crossings. The regular-threshold DAC bit gates, which pass only voltages near avdd, reach 7.66 kOhm in use at ss_cold.
     - recorded, met for the mid-rail gates
   * - Mismatch
     - ``mismatch``
     - In 200 samples at each of tt, ss_cold and ff_cold the offset sigma is 0.92 mV and no sample is out of the DAC's range, with 5.93 mV as the smallest margin (ss_cold). Ten full ``cal`` runs at ss_cold leave at most 0.330 mV after calibration, in at most 67 clocks.
     - recorded, met
   * - R10, stored code
     - ``stored-code``
     - Two mismatch samples calibrated at 27 C to codes -1 and -3 leave at most 0.340 mV with the code loaded through the override at -20 C and 85 C (sample 1 at 85 C).
     - recorded, within 1.0 mV
   * - R9, offset reads
     - ``ramp-read``
     - Both reads find 6 mV planted at every corner, and the 3 mV case of ``tests/cases``, within 0.05 mV. The ramp read lies up to 0.199 mV above the static read (ss_hot), an offset of the open-loop configuration with the clock running that the extracted layout adds. The closed loop with the clock running reads within 0.04 mV of the static read.
     - recorded, the reads differ by more than 0.05 mV, explained in :doc:`sweeps`
