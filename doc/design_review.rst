Design review
=============

The architecture was reviewed against the specification before any circuit was drawn. The reviewers worked concrete cases through the plan by hand and reported only faults they could show. The figures in the failing cases are the reviewers' hand estimates. Each finding below was fixed in the plan, and the table names the bench and row that cover it. A row name refers to signoff/robia.toml and the locked rows it includes. Where the covering row is not met yet it stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Standard-threshold class-AB stage at ss, -40 C, 1.7 V needs 2.1 V for the floating loop and 2.3 V for the PMOS bias stack.
     - serious
     - LVT output pair, floating transistors and class-AB bias stacks, with 100 mV of saturation margin on every stack device.
     - op bench, row headroom (ss_cold, ff_cold and ff at 125 C). thd at ss_cold.
   * - R2
     - LVT output PMOS with its gate at vdd leaks 2 to 4.6 uA at ff, 125 C, 1.9 V.
     - serious
     - Standard-threshold header switch in series with each output PMOS, driven by pd.
     - supply bench, row idd_off at 125 C on every process. settle and thd at ss_cold with the headers in place.
   * - R3
     - A level-sensing start-up injects current through the whole off time, and a pd-edge start-up never fires after a supply ramp with pd low.
     - serious
     - Level-sensing start-up enabled only while pd is low, with every start-up branch cut by pd.
     - startup bench, rows ref_startup and ref_ramp (ramps of 1 us and 1 ms printed, and a ramp with pd high followed by a pulse). supply bench, row idd_off.
   * - R4
     - A PMOS bias line of 0.2 to 0.9 pF fed from a 10 uA diode needs 28 to 98 ns to settle.
     - serious
     - Bias delivered by robia_ref as currents of 10 to 40 uA into diodes in each receiving block, so each line charges locally. MIM kick capacitors move the reference's own trimmed lines off their clamp rails at release.
     - settle rows at ss_cold. startup bench.
   * - R5
     - ss_hot was taken as the slowest corner, but the beta multiplier carries only 0.52 to 0.70 of nominal at ss, -40 C.
     - serious
     - Current-limited phases budgeted at ss_cold, the loop at ss_hot.
     - settle and startup rows at ss_cold and ss_hot.
   * - R6
     - 50 uA folding sources limit the slew to 27 to 36 V/us at ss_cold and cut the cascode off at release.
     - serious
     - Folding sources at 1.5 times the tail current (90 uA).
     - settle rows at every corner. stab bench prints both crossovers.
   * - R7
     - The LVT PMOS pair's tail enters triode at ss, -40 C with the virtual-ground nodes at 0.85 V.
     - serious
     - n-well of the PMOS pair tied to its common source, tail at 80 mV or less of saturation voltage.
     - op bench, row headroom with the virtual-ground nodes at vdd/2 and 0.1 V either side. ac and settle at ss_cold.
   * - R8
     - NMOS bias lines arrive before PMOS lines, so the output common mode is pulled low at release and settle_cm reaches 103 to 109 ns at ss_hot.
     - serious
     - CMFB crossover at least the differential one. Outputs shorted and drive clamped until the bias-ready detector sees both line types up.
     - settle bench (cm_ns and cm_peak_mv) at ss_hot and ss_cold. stab bench, row pm_cmfb.
   * - R9
     - The offset DAC step was computed at the virtual-ground nodes, 0.9 mV instead of 0.37 mV per unit.
     - moderate
     - The DAC injects into the folding nodes, and the trim procedure measures the DAC slope on each part.
     - tests/test_trim*.py with the slope 30% high and low and offsets of both signs. trim bench, rows offset_trimmed and offset_untrimmed.
   * - R10
     - At ss_hot the resistors alone give 14.1 nV/rtHz, above the 15 nV/rtHz stretch row with the opamp added.
     - moderate
     - Rin and Rf kept at 3 kohm and 12 kohm. The stretch row is expected to print unmet at the hot corner.
     - noise bench, stretch row noise at every corner. It prints unmet at every corner, because flicker noise of the bottom folding sources adds far more than the plan assumed (doc/failures.rst).
   * - R11
     - The offset DAC on a 0.3 uA diode has a 33 ns time constant, and trimmed parts were never benched.
     - moderate
     - DAC units on a 10 uA diode. The settle bench takes the codes as parameters.
     - rows settle_diff_bias_trim, settle_cm_bias_trim, settle_diff_offset_trim and settle_cm_offset_trim at every corner.
   * - R12
     - Settling time jumps by 10 ns where one ring crosses the band edge, so model and transistors can land on opposite sides.
     - moderate
     - Well-damped response at every corner.
     - settle bench prints ring_ratio, the largest extremum after first band entry over the band. The Cc sweep of plus and minus 10% has not been run yet.

Second review of the plan
-------------------------

Two more cases were worked by hand from the plan and the specification. Both were run on the first cut, where neither fault appeared as stated. Both points are now held by rows of the project's own configuration, and the second one holds at a crossing of the ranges.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Finding and fix
     - Covered by
   * - S1
     - At ss, -40 C, 1.7 V with the input common mode at 0.975 V the P pair's common source would sit near 1.64 V, leaving its tail 60 mV at most, and the loss of half the input gm would take settling to 111 ns. No bench set the input common mode away from mid-supply.
     - serious
     - Not seen on the first cut, because the P pair's n-well on its common source removes the body effect. The P tail kept 136 mV of margin there and settling took 45.5 ns (``signoff sim`` of settle and op at ss_cold with vin_shift = 0.125), and 104 mV and 47.5 ns after the folding-stage retune. The input common-mode range is stated as vdd/2 plus or minus 0.125 V, and the rows hold at both ends.
     - rows settle_diff_cm_range, settle_cm_cm_range, pm_main_cm_range, pm_cmfb_cm_range, thd_cm_range, and headroom at vin_shift of -0.125, 0 and 0.125 V.
   * - S2
     - At ff and 125 C the LVT output PMOS threshold falls to 0.1 to 0.2 V, so its gate sits about 0.3 V below vdd, and the top folding source and its cascode would not fit above it with 100 mV of margin each. Only idd_off was judged at ff and 125 C.
     - serious
     - Not seen on the first cut with low resistors and capacitors, where the cascode gate tracks temperature: at ff, 1.7 V, 125 C the least margin was 111.2 mV, settling 28.3 ns and pm_main 62.6 deg. With high resistors and capacitors at the same point the top cascodes keep only 55.6 to 62.7 mV after the folding-stage retune (schematic sweep), so the case holds at that crossing and stays open. The uniform 100 mV rule stays, and the rows hold at both supply ends.
     - rows settle_diff_ff_hot, settle_cm_ff_hot, gain_ff_hot, pm_main_ff_hot, pm_cmfb_ff_hot and thd_ff_hot at ff, 125 C, 1.7 V and 1.9 V, and headroom at 125 C.

Review of the first cut
-----------------------

The first cut was run at the four corners, over mismatch samples and at the crossings of the specification's ranges. Every locked row was met on the schematic. The faults below were each shown by a run, and each is now held by a row of the project's own configuration or by a kept run. Where such a row is not met yet, it stands in signoff/pending with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - At ss_cold hold fell 18.5 ns after pd with out_pbias at 0.64 V (final 0.16 V) and out_nbias at 1.14 V (final 1.40 V), because the bias-ready detector saw only lines inside robia_ref. The out_pbias sinks kept 71 mV of margin and carried 10% less than ibias_mon's device.
     - serious
     - Both class-AB lines are kicked at release and pulled by boosts that fade as their detectors trip. Each detector has its gate on the real line and its source on a replica of the line's stack, and hold falls only when ready and both detectors agree. in_nbias and in_ptail, which had neither kick nor detector, have replica detectors too (half-size copies of their diodes, tripping at a half and a quarter of the final current). The out_pbias sinks sit on a mirror of their own whose reference is cascoded at the line's level (104 mV of margin and 0.98 of the ibias_mon current at ss_cold).
     - rows line_share_at_release, line_share_mismatch and line_share_ff_hot. op bench over the reference devices that feed the core's lines (row headroom).
   * - R14
     - pd's 50% level was taken from @vsupply[dc], which is 0 for a PWL source, so every settling and start-up figure started 0.5 to 0.7 ns late.
     - moderate
     - The threshold is the mean of pd's own levels before and after the edge. The settle measures are one file, bench/settle.control, shared with a known-answer deck.
     - tests/test_settle_measures.py on tests/cases/settle_known_*.sp (1% times to 0.1 ns, a later extremum twice the first, a 50 mV offset, both orders, a hold that never falls).
   * - R15
     - ring_ratio reached 1.46 at tt with bias code 26, 2.15 at ff_cold, 1.7 to 2.3 at ff and 125 C and 7 to 9.5 at ss with low resistors and capacitors, and the measure saw only the first extremum after band entry.
     - serious
     - The measure takes the largest error after the first extremum or zero crossing that follows band entry. Miller capacitors of 0.54 pF with a 6 kohm res_high_po in series damp the release at every corner.
     - rows ring, ring_mismatch, ring_trimmed and ring_trimmed_mismatch. stab at the picked code, trimmed_stab bench (rows pm_main_trimmed, pm_cmfb_trimmed). make cc_sweep, doc/cc_sweep.rst.
   * - R16
     - The folding mirrors did not track (lengths 0.75 and 0.5 um, drain voltages 0.2 to 0.3 V against 1.16 V), so the held-on output common mode sat 55 mV low at ff, 1.9 V, 125 C, with 22 mV sigma over mismatch.
     - serious
     - The in_pbias diode runs with its drain at the fold level through a cascode, and the bottom fixed sources mirror a replica of the top source at their own length. Every mirror of the CMFB path is built from equal fingers at L = 0.5 um, and the CMFB part carries about 45% of the bottom folding current, which gives 2.3 times the CMFB transconductance.
     - rows cm_error, cm_error_mismatch, cm_error_ff_hot and settle_cm_mismatch.
   * - R17
     - The standard-threshold output equalizing switches were both off at mid-supply at ss_cold and 1.7 V, so vod was 71 mV at release.
     - moderate
     - LVT switches (NMOS 16/0.15, PMOS 32/0.35), 0.5 kohm at the worst point.
     - row vod_at_release.
   * - R18
     - The floating PMOS left saturation with ss transistors and low resistors and capacitors at 125 C (-45 mV), margins were 78 mV and 82 mV at two other crossings, and the N tail kept 55 mV at ss_cold with the input common mode 0.2 V low.
     - serious
     - The floating pair runs at L = 0.42 um behind wider hold switches. The input common-mode range is stated as vdd/2 plus or minus 0.125 V, and the op bench covers the reference devices that feed the core.
     - row headroom at every corner, ss_lowrc_hot included, at -40 C and 125 C and at both ends and the middle of the input common-mode range. make crossings, doc/crossings.rst.
   * - R19
     - With ss transistors and low resistors and capacitors the trim picks bias codes 0 to 8, outside the 7 to 26 bracket of the project's rows, and pm_main fell to 47.8 deg at code 26 there. The settle bench's gain included the offset.
     - moderate
     - The trimmed bench trims each part through the trim package on ibias_mon currents at 27 C and 1.8 V, as production does, then runs the settle deck at the picked code at the corner; the trimmed_stab bench trims the same way and runs the stab deck. The gain is taken between pulses of opposite input sign.
     - rows settle_diff_trimmed, settle_cm_trimmed, ring_trimmed, pm_main_trimmed, pm_cmfb_trimmed and their mismatch rows, at every corner including ss_lowrc_hot.
   * - OFF
     - Runs of the drawn core showed hold falling 1.8 ns earlier in the second and third pulses than in the first at tt, because detector and hold-gate nodes of robia_ref kept charge from the previous pulse, against the plan's rule that every pulse starts from the same off state.
     - moderate
     - Every node of robia_ref that floated while off has a reset to its off level, ndet a follower preset a threshold below vdd. Hold now falls within 0.08 ns in all three pulses at tt, ss_cold, ss_hot and ff_cold. Core nodes still carry some pulse history (fold_p), which moves hold by about 0.2 ns at ss_lowrc_hot through the in_ptail detector.
     - settle bench, hold's fall times th0 to th2 (the first pulse starts from the operating point with pd high).
   * - DC
     - At -40 C the whole macro's operating point converged only by ngspice's transient fallback, which ended with out_nbias 1.6 mV off the powered-up state at ss_cold.
     - moderate
     - reltol of 1e-4 in the benches that linearize the held-on state, which then converge directly at every corner.
     - row dc_operating_point (dcop bench: the operating point against the state 1 us after a power-up, within 1 mV).
   * - SIM
     - The plan keeps copies of a unit device as separate instances, never one device with m, because copies made with m share one mismatch draw. Simulated that way, each bench run loaded and evaluated 849 transistor subcircuits, each with its own copy of the kit's size bins, and CI took 92 minutes against its 30-minute aim.
     - moderate
     - The schematics and the layout keep every copy. Only the netlists that robia.toml simulates merge parallel identical transistors into one instance with m=N and mult=N (bench/merge_parallel.py), and the kit scales its threshold mismatch by 1/sqrt(l*w*mult), so the merged draw spreads as the mean of the N copies.
     - tests/test_merge_parallel.py (merged against units in current, and in spread over 40 seeds). doc/failures.rst, bench runs (output offset spread of the whole macro over 80 seeds, merged and not).

Review of the model, trim and fault work
----------------------------------------

The Verilog-A model, the production-trim procedure and the planted faults were run against the extracted core at every corner of signoff/robia.toml. The cases below were each shown by a run. doc/failures.rst keeps the attempts behind each fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With its loop states cleared while hold was high, the model's output jumped by the Miller zero's lead when hold fell and led the transistors by about 2.5 ns at tt.
     - moderate
     - While hold is high the model holds its integrator and second-pole states at the values of an output that slews through vod = 0, as the clamped Miller network of the circuit does.
     - row model_settle at every corner (model bench).
   * - M2
     - A fit of the core's open loop with one real second pole returned poles in the right half-plane with the Miller capacitors at half their area, where the core has a complex pole pair near 250 MHz, so the model could not follow that circuit.
     - moderate
     - The second pole is a pair (fp2, qp2), fitted with a third-order denominator up to where the loop gain falls to 0.1.
     - planted fault miller_capacitors_half_area, and the model bench run on the patched copy in doc/model.rst (fu 138 to 261 MHz at tt, model_settle -5.6%).
   * - F1
     - With the Miller capacitors at half their area pm_main stays at 57 to 75 deg over the corners, but pm_cmfb falls to 32 to 49 deg, because the common-mode loop also closes through the output stage and loses its margin first. Any speed-up of the differential loop by smaller Miller capacitors must keep the common-mode loop's margin.
     - moderate
     - The Miller capacitors are unchanged. The fault is aimed at pm_cmfb.
     - planted fault miller_capacitors_half_area (row pm_cmfb at every corner). Rows pm_cmfb, pm_cmfb_trimmed and pm_cmfb_cm_range.
   * - T1
     - The trim procedure took its measurements through callbacks inside one ngspice process, so it could not run on tester data, and the re-measurements of its searches had no place in a production flow.
     - moderate
     - robia-trim reads the tester's bias and offset files and names the codes for the tester's next pass. The trim and trimmed benches write the same files and call the same function (robia_trim.trim_files).
     - tests/test_trim_files.py and tests/test_trim_command.py (known answers, both orders, garbled, missing and inconsistent files), rows offset_trimmed, bias_trimmed and the trimmed rows.

Review of the drawn core's speed
--------------------------------

The drawn core was reviewed for speed against the states that ship: the nominal codes at every corner, the code that the trim picks on each part, and the mismatch samples. Each case below was shown by a run, and doc/failures.rst keeps the attempts behind each fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The main loop was damped far beyond need, with pm_main of 88 to 96 deg and a ring ratio of at most 0.0003, because its Miller capacitors (0.54 pF with 6 kohm) were set against bias code 26 at ss, -40 C with low resistors and capacitors, a state that no trimmed part is in.
     - serious
     - Miller capacitors of 0.46 pF with 4.6 kohm on the output gates. Cascoded Miller capacitors into the folding nodes were tried and dropped, because they moved the outputs by up to 26 mV before hold fell. Smaller capacitors rang at ss_lowrc_hot and ff_cold or took pm_cmfb toward 55 deg first, so pm_main stays above 75 deg (doc/failures.rst, Compensation and class-AB replicas).
     - goals on settle_diff and settle_diff_trimmed (60 ns). Rows ring, ring_trimmed, ring_mismatch, pm_main, pm_main_trimmed, pm_cmfb, pm_cmfb_trimmed and pm_main_end_codes (45 deg at bias codes 0 and 31). make cc_sweep (doc/cc_sweep.rst) and make crossings (doc/crossings.rst).
   * - R21
     - The replica of the floating PMOS in robia_output (XM9) is at L 0.35 um against 0.42 um for the device it copies, and the output stage's quiescent current is low.
     - moderate
     - Not fixed. Replicas at exact lengths left ss_cold mismatch samples with out_pbias at 0.06 to 0.16 V and no output, and the output stage is low mostly because the floating pair carries more than its replica's share of current (doc/failures.rst). The op bench now prints the output stage's current against its design value.
     - rows output_stage_current, output_stage_ratio and their trimmed forms (printed). signoff/pending, class_ab_replicas.
   * - R22
     - idd_on and headroom were judged at the nominal code only, though every part ships trimmed.
     - moderate
     - The trimmed bench runs the op and supply benches at the picked code.
     - rows headroom_trimmed (100 mV, every corner, both temperature ends and three input common modes) and idd_on_trimmed (printed, 1200 uA).
   * - R23
     - hold fell 15 to 28 ns after pd, a third of the budget at ss_cold, and the settle bench did not print it.
     - moderate
     - Followers on in_ptail and in_nbias driven by their own detectors, which fade as the lines near their thresholds, and a quarter more out_pbias sink current while hold is high.
     - settle bench figure hold_ns at every corner and mismatch sample, with its known-answer cases in tests/test_settle_measures.py. Rows line_share_at_release and line_share_mismatch. The datasheet's power-up table.
   * - R24
     - Trimmed part (code 3) at ss, 1.7 V, -40 C with low resistors and capacitors: pm_cmfb 54.6 deg (commit e13113d).
     - moderate
     - Faster cm_ctrl mirror, 200 fF feed-forward capacitors, error amplifier pair at L 0.5 um.
     - row pm_cmfb_trimmed_lowrc_cold.
