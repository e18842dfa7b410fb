Design failures
===============

Each entry records a design attempt that failed, its cause and the fix. Entries are grouped by block and kept in the order they were met. Figures in the block entries come from block-level scratch simulations at the corner named, which are not kept in the repository. Figures in the entries that name a bench or a row come from ``signoff sim`` or ``signoff run`` on signoff/robia.toml.

Build
-----

Ports missing from the leaf netlists
   xschem wraps a long ``.subckt`` line onto a commented continuation line, and only the first line was uncommented, so robia_ref and robia_input lost their last ports. The Makefile now uncomments the continuation lines of the subcircuit header too.

Benches
-------

The settle bench measured nothing at first
   Cause: ngspice's meas does not take the form v(outp,outn), and the held-on final values, measured in the first transient, were not visible after the second one, which makes a new plot. Fix: differences are measured as let vectors, and the held-on values are read as tran1 vectors.

The op bench reported -642 mV of headroom at tt
   Cause: the output headers are driven by an inverter of on, so they were not recognised as switches and their triode drop counted as a stack margin. Fix: the bench treats the outputs of inverters driven from the control lines, down any chain, as control lines too. A test case with a header behind an inverter covers it.

The op and trim command benches could not find robia_ref
   Cause: the netlist that signoff hands a command bench holds only the cells named in the bench's cell key. Fix: both benches name all five leaf cells.

Bias-line 1% times printed under a broken name
   Cause: ngspice's echo does not join a quoted empty string to a variable. Fix: the line name ends the printed name (line_ns_in_nbias).

pd's 50% point taken at the foot of the edge
   Cause: the settle and startup benches took the level from @vsupply[dc], which is 0 for a PWL source, so every settling and start-up figure started 0.5 to 0.7 ns late. Fix: the threshold is the mean of pd's own levels just before and 20 ns after the edge, and the settle measures moved into bench/settle.control, which a known-answer deck in tests/cases also runs.

A hold that never falls printed passing release figures
   Cause: the failed measure of hold's fall left the line shares and the output at release unset, and their initial values (1 and 0) were printed. Fix: without a fall of hold the least share is 0 and the output at release is taken at the end of the window, so both rows fail. A known-answer case keeps it.

Operating point at -40 C only by the transient fallback
   Cause: with ngspice's default reltol of 1e-3, dynamic gmin stepping, true gmin stepping and source stepping all fail at -40 C, and the transient fallback ends before the slow lines settle (out_nbias 1.6 mV off at ss_cold, against the state after a power-up). A 1 F coupling capacitor in an early open-loop bench even kept the fallback at a wrong, latched point. Fix: reltol of 1e-4 in the benches that linearize the held-on state (ac, stab, noise, op, dcop, core_open), which then converge directly at every corner, and the dcop row, which holds the operating point to the powered-up state within 1 mV.

Open-loop bench latched its outputs at 1.76 V
   Cause: a choke from each output to its own input closed the common-mode loop through the input pairs at unity gain, where it is positive. Fix: the core runs in its own feedback network, and its gain is the ratio of its output and input nodes.

Settle runs of 6.5 to 9 minutes on the extracted core
   Cause: the flat extraction of robia_core (about 530 devices and their wiring capacitance) at a 0.2 ns step limit through three 1 us pulse periods. Attempts: a 0.5 ns step limit halved the run time but moved cm_ns from 28.6 to 34.2 ns at ss_cold on the schematic, so it was dropped; ``option klu`` set from the control block changed neither time nor figures. Kept: the held-on run at a 2 ns limit over 1.72 us, with the third pulse's final values taken from the first, which left every figure unchanged (25.571 ns at tt). A settle run takes about 3.3 minutes on an unloaded core, and ``make test`` 86 minutes.

Crossings record judged rows outside their own corners
   Cause: bench/crossings.py judged every row at every crossing, so idd_on, which the specification holds only at tt, was marked missed at two crossings, and its list of failed runs matched every figure line that named cm_error_mv. Fix: a row with its own corners is printed only, with those corners named, and only lines that report a failed, crashed or timed-out run are listed.

Pulsed settle transient at a 1 ns maximum step
   Cause: one settle run at tt on the extracted core took half the time of the 0.2 ns step, but cm_ns moved by 1.5 ns and line_share by 0.02, beyond the 0.1 ns that the measures are tested to. Not adopted then; the entry on bench runs below took the run times down another way.

Bench runs of 2 to 10 minutes, and CI at 92 minutes
   Cause: three costs, found with ngspice's rusage on a settle run at tt on the extracted core (368 s). Each of the kit's transistors is a subcircuit that carries its own copy of every size bin's model, so loading the netlist's 849 transistor instances took 24 s, and each ``alterparam`` with ``reset`` loads it again (three loads in a settle run, six in a startup run, two in an op run). Evaluating those instances took 200 s of the 287 s of the pulsed transient. And the 0.2 ns step limit forced 15,330 time points through three 1 us periods, 80% of them in the off times where nothing moves.
   Fix: bench/merge_parallel.py merges parallel identical transistors (same nodes, model and sizes, drain and source exchanged too where the sides' areas go with them) into their first instance with m=N and mult=N in the netlists that robia.toml simulates: 330 of robia_core's 492 (from Magic's extraction), 79 of robia_ref's 248 and 91 of robia_osdac's 109. The kit scales its only mismatch term, the threshold, by 1/sqrt(l*w*mult), the spread of the mean of N units, so the merged circuit is the same in nominal and, to first order, in distribution, though the fixed-seed samples draw other numbers. The settle deck at tt on the merged netlist gave figures within 0.03 ns and 0.02 mV of the unmerged one in 65 s against 144 s (ngspice run directly on the deck that signoff wrote for the CI run of 4ec5544, without signoff's start-up file, both at trapezoidal trtol 0.5). The pulsed transients of the settle and startup benches take their steps from the truncation-error tolerance (trtol 0.25 against ngspice's 7) with Gear integration under a 2 ns limit. ``.option klu`` in the transient decks puts ngspice on its KLU solver, which took the pulsed transient's analysis from 287 to 258 s with the same figures on that deck; the earlier ``option klu`` from the control block came after the netlist was read, so ngspice had kept its Sparse solver. The settle deck is loaded held on, the startup deck switches its cases by altering the pwl points of vpd and vsupply, and the op deck sets its input common mode before loading, so none of them loads twice for that. The loop margins at the trimmed code run in their own bench, trimmed_stab, only at the corners that its rows name. `signoff run signoff/robia.toml` went from 90 minutes (CI run of 4ec5544 on a clean clone) to 24.5 minutes on eight cores with the same-orientation merge alone (run of c735ff0), and to 20.3 minutes with exchanged drains and sources merged too (run of c1aabae) (154 CPU-minutes, of which the trim bench took 45, the settle bench 41 and the trimmed bench 36).
   Step settings tried, against a reference run at reltol 1e-4 and a 0.2 ns limit (ngspice run directly, in signoff's start-up settings, on settle decks that signoff wrote on the merged netlist, tt sample 3 and ss_lowrc_hot): trapezoidal steps at trtol 0.5 were 2.0 ns off in cm_ns and read ring_ratio 0.20 and 0.11 where the reference reads 0.0001, from a wobble of about 1 mV after band entry; trapezoidal at trtol 0.25 was within 0.4 ns but still read ring_ratio 0.08; Gear at trtol 0.5 was 0.6 ns off. Kept: Gear at trtol 0.25, within +0.23 and +0.57 ns of the reference in diff_ns and +0.35 and +0.32 ns in cm_ns (slower, never faster), 0.06 mV in vod_hold_mv, 0.0002 in line_share, and ring_ratio at the reference's 0.0001. The old 0.2 ns limit at ngspice's trtol was 0.6 mV off in vod_hold_mv at tt (unmerged deck of the CI run of 4ec5544, without signoff's start-up file). The startup deck at ss_cold, the same way: ref_ns 0.32 ns under the reference (38.45 against 38.77 ns) and each bias line's 1% time within 0.43 ns.
   Merged mismatch, checked: tests/test_merge_parallel.py holds the spread of four units' drain current against their merged instance over 40 seeds (ratio 1.10; m alone, without mult, gives 2). The whole macro's held-on output offset at tt over seeds 1 to 80 had a standard deviation of 16.2 mV merged and 13.6 mV unmerged (17.3 and 11.4 mV over the first 40, 14.9 and 15.4 mV over the next 40), a difference within what 80 samples resolve (ngspice run directly on the trim deck of sample 1 with pd held low, without signoff's start-up file).

thd and trim bench steps
   The thd bench's transient went from a 1 ns limit at ngspice's trtol to trapezoidal steps at trtol 0.5 under a 5 ns limit: at ss_hot, -40 C, 1.7 V it read -70.27 dBc against -71.03 dBc, in 115 s against about 170 s (ngspice run directly on the deck of the CI run of 4ec5544, without signoff's start-up file). No tighter reference was run; the difference is at the simulator's accuracy for harmonics 70 dB down, against a -40 dBc limit. The trim bench's transients allow 2 ns steps in the 80 ns bias runs and 5 ns in the 300 ns offset runs, where the figures are averages over settled windows: at tt, bias_trimmed moved from -0.424 to -0.427% and the offset figures not at all.

dcop_mv taken for a unit error
   Cause: with the merged netlists dcop_mv fell to 0.031 mV, and signoff judged a figure that far under its 1 mV limit to be printed in the wrong unit, so the row failed (run of 2c158b8). Fix: the dcop bench names dcop_mv as printed (``as_printed``), which is what it is.

Trim bench on operating points
   Cause: measuring ibias_mon and the output offset at the held-on operating point, as a tester holds pd low, in place of a transient of 80 or 300 ns after pd falls, was tried to shorten the trim bench. Each operating point took 4 to 18 s against about 3.4 s for a transient, and at tt dynamic gmin stepping failed with no later method completing, so the bench stopped. Not adopted; the transients stay.

Held-on settle run at a 10 ns step limit
   Cause: the second held-on final value, 219 ns after the input reverses, came out 0.8 mV off, which moved the 1% band's centre; ring_ratio at tt read 0.079 and diff_ns 49.93 against 49.60 ns. Fix: the held-on run keeps its 2 ns limit.

Ring measure took a flat stretch for a crossing
   Cause: with 2 ns steps through the known-answer waveforms, ngspice's ``when`` on a stretch of exactly zero error or slope returned -inf or -2095 s, so the largest error was taken from the start of the run and ring_ratio read 100. The known-answer tests caught it. Fix: a zero or turn time before band entry counts as no crossing.

robia_ref
---------

Trimmed line took 15 ns at tt
   Cause: 63 weak-inversion trim-DAC gates hung on a 10 uA diode, and the trimmed PMOS line slewed about 1.2 V from its clamp. Fix: MIM kick capacitors on the DAC line and both trimmed lines, a 20 uA DAC diode and a 40 uA trimmed line.

Reference settled to 1% only after 12.7 ns
   Cause: a slow closed-loop pole near 117 MHz in the beta multiplier. Fix: L of 0.35 um in the multiplier and kick capacitors on its nodes.

Mirror outputs at about 40% of their design value
   Cause: a multi-finger device (nf above 1) simulates each finger at W/nf, with the narrow-width effect of that finger, so it does not scale from a single-finger unit. Fix: every ratio built from single-finger unit instances.

Start-up delayed by 2 ns
   Cause: the channel charge of the long load PMOS, switched by off, pulled the sense node low at release. Fix: load gate on vss with its own enable switch, and the sense preset released by the kick pulse.

Reference stuck at 0.6 uA at ss and -40 C
   Cause: the start-up device joined the two multiplier nodes and held them equal below the sense threshold, a stable wrong state. Fix: the start-up device now pulls the PMOS gate node towards vss.

hold never fell
   Cause: the replica legs of the bias-ready comparators were nearly balanced because of the narrow-width effect. Fix: replicas re-ratioed.

Off current of 6.2 uA at ff, 1.9 V, 125 C
   Cause: standard PMOS at L = 0.15 um leaks about 0.19 uA per um with its gate at vdd. Fix: logic and switch PMOS at L = 0.25 um, 6 nA for the block.

Trim DAC gain 12% low
   Cause: drain-induced barrier lowering, with the DAC drains at 0.58 V against 0.70 V on the diode. Fix: DAC diode made of 14 units instead of 16.

Mismatch sample 3 at tt never released hold
   Cause: the bias-ready comparators compared a 1 um NMOS against 4 um line units, so their 0.8 trip ratio sat near 1.0 through the narrow-width effect, and mismatch pushed it past 1. Fix: single wide comparator devices (5 um against 4 um units), tripping at 80% of the line current. All 20 seeds release hold at every corner.

Reference overshoot of 2.4 to 2.9 times its final current
   Cause: the sense node tripped late, at vn near 1.0 V, while the start device pulled vp hard. Fix: a weaker start device (0.42/4), a stronger sense device and small kick capacitors on vn and vp sized to land short of the final value. Overshoot is now at most 1.26.

Reference current spread of 23% at code 16 over mismatch
   Cause: a small beta-multiplier mirror at low overdrive. Attempts with reference sizes for a sigma of 1.3 to 5% (three recorded) settled in 40 to 100 ns, because the loop gain of 0.6 to 0.7 slows the mode set by the two multiplier nodes. Fix: a resistor-side device of 16 times the diode's W/L, kept short, with a sigma of about 7% for the reference and 9.75% at ibias_mon, which the trim absorbs.

Source resistors in the PMOS mirror of the reference
   Cause: they halved its mismatch but slowed vp and took 0.1 V of headroom at ss, -40 C. Dropped.

hold released at about 50% of the lines
   Cause: each comparator measured a line against the stage before it, so a slowly rising reference passed both checks early. Fix: a fast reference, so that the whole chain settles together.

Bias trim could not reach 10 uA at ss (27 C)
   Cause: the untrimmed reference carried about 0.64 of nominal there. Fix: the untrimmed current is set near 1.1 times nominal (11.35 uA at tt, 9.83 uA at ss, 13.87 uA at ff), so the trim picks about codes 12, 17 and 7.

Cascode gate of the out_pbias sink mirror from a PMOS follower on out_pbias
   Cause: a low line starved the cascode, and the stack latched with out_pbias near 0 V and the sinks at 4 to 7 times their current at tt, ss_hot and ff. Fix: the cascode gate comes from a half-scale replica of the out_pbias stack fed from vtn.

Class-AB line detectors with the replica's drain as the comparison node
   Cause: the node swung only to 0.94 V (psense) and 0.68 V (osense) at ss_cold. Fix: the detector current is copied through a diode onto a full-swing node.

Class-AB line detector with a series diode and its drain at vss
   Cause: the current ratio at the final value was 1.13 to 1.47 and soft, so out_pbias read ready 0.23 V above its final value at tt. Fix: the detector's source sits on a node of a replica stack.

Differential-pair comparators against a replica line
   Cause: the pair's tail followed the kicked line down to 0.05 V, so the comparator was dead for 8 ns at ss_cold, and a late stop let out_pbias undershoot by 0.32 V at ff, 125 C. Dropped.

Boosts of the class-AB lines gated from vtn
   Cause: they loaded vtn and slewed out_pbias at only 0.1 V/ns at ss_cold. Fix: boosts gated by their own detectors, which fade as the detectors trip.

Charge-cancel capacitor of 50 fF from hold_b to out_pbias
   Cause: the dip at release that it cancels depends on the corner, so it fixed ff at 125 C (share 0.73 to 0.94) and overshot at tt (0.99 to 0.88). Dropped.

out_nbias detector of 1.5 um on a half-scale replica
   Cause: the narrow-width effect halved its current, and hold never fell at ss_cold. Fix: a full-scale replica and a 3 um detector.

Leakage of the LVT detector mirror while off
   Cause: 0.71 uA at ff, 1.9 V, 125 C. Fix: a series enable device cut by off (Mndet_en).

in_nbias share at tt down to 0.90 with the detectors' load on vtp
   Fix: a larger vtp kick capacitor (17.85 um) and a smaller psense reference.

in_nbias and in_ptail late at hold release
   Cause: neither line had a kick or a detector, and in_nbias carries about 0.6 pF of the replica source while hold is high, so the least line share was 0.765 at ss_lowrc_hot, 0.795 at ff_cold and 0.873 at tt (settle bench, extracted core). Attempts: MIM kicks of 14 um from kick and kick_b onto both lines slowed the shared kick inverters, so the other kicked lines came late. Kicks of 10 and 14 um on inverters of their own brought both lines to 0.98, but cm_ns rose from 28 to 49 ns at tt and from 44 to 65 ns at ss_cold, because the input stage biased early under hold recovers its common mode more slowly. A kick or a gated boost on in_nbias alone gave cm_ns of 59 to 64 ns at ss_cold. Fix: replica detectors of both lines (half-size copies of their diodes, tripping at a half and a quarter of the final current) in hold's release. The in_nbias and in_ptail lines now reach 0.96 or more at every corner, and out_pbias is the least line (0.749 at ss_lowrc_hot).

in_ptail detector driving the hold gate directly
   Cause: ptsense charged about 50 fF on one unit of net current, so hold fell 29.6 ns after pd at ss_cold and settle_diff rose to 78.1 ns. Fix: a small inverter and a buffer on ptsense, and a trip ratio of a quarter.

Detector nodes that float while off
   Cause: ndet_src, ndet, pdet, nrep_mid, prep_head, prep_mid and the nodes of the hold gate were not reset while pd is high, so they kept charge from one pulse to the next, and hold fell 17.9 ns after pd in the first pulse at tt and 16.1 ns in the second and third. Fix: a reset on every such node while off, to vss or to vdd as its off level requires (settle bench, extracted core: 16.37, 16.39 and 16.38 ns at tt, 27.55 to 27.63 ns at ss_cold).

Resets of the first pass only
   Cause: nodes held only by source followers (dfix, the trim bit drains, start, ndet) sat 60 to 120 mV higher after a long sleep than after a pulse at -40 C, so hold still fell at 27.30, 27.15 and 27.02 ns at ss_cold. Fix: hard resets of dfix, the bit drains and start to vdd.

ndet reset to a rail
   Cause: reset to vss, the detector copies charged osense at the edge, which weakened the out_nbias boost and delayed hold by 1.8 ns. Reset to vdd, 0.35 uA leaked through the LVT diode at ff, 1.9 V, 125 C. Fix: an NMOS follower from vdd, gated by off, presets ndet about a threshold below vdd.

out_pbias detector tripping at half its replica current
   Cause: a second psense reference unit held hold until out_pbias was within 0.05 V at ss_lowrc_hot (share 0.967), but at ss_cold the detector runs at 0.25 V of drain-source voltage against 0.70 V on the replica diode, and drain-induced barrier lowering cut its current by about a third, so psense settled at 0.55 V next to the inverter threshold. Reverted to the quarter trip. out_pbias remains the least line at ss_lowrc_hot (0.785), where the reference itself is still rising when hold falls and the 0.7 pF line lags its replica by 0.15 V.

out_nbias sources at 0.29 V of Vdsat under the class-AB stack
   Cause: the sources shared the vtp density, and at ss with low resistors and capacitors at 125 C only about 0.29 V is left between vdd and the out_nbias stack, so they sat at -4.4 mV of margin (op bench, extracted core). Attempts: 16/0.5 units on a diode of their own without a kick released hold 15 ns later at ss_cold and gave cm_ns of 71.6 ns (66 ns with a 6 um kick), because the diode line carries about 0.3 pF and swings 1.15 V on 20 uA. Units of 8.4/0.35 with a 4 um kick were fast, but the stack current came out 16% low at ss and -40 C. Fix: 12/0.5 units on their own low-density diode with a 7 um kick, 8% low at ss and -40 C and within 0.1% at 125 C. The sources now keep 111 mV, and the worst device there is the floating PMOS (4.0 to 12.5 mV).

Class-AB stacks and floating pair with their n-wells on their sources
   Cause: in scratch netlists the out_pbias sinks reached 111.7 mV, but the XM9 diode fell to -5.4 mV at ff, 1.7 V, 125 C, because a diode keeps only about its threshold there, and XM29 fell to -34.6 mV at ss with low resistors and capacitors at 125 C. Dropped.

Top folding cascodes at 90 um
   Cause: XM19 rose to 102 to 114 mV at the ss corners, but XM21 fell to 31.9 mV at ff, 1.7 V, 125 C with high resistors and capacitors, because the fold node follows pcas plus the cascode's gate voltage and no single size serves both ends. Not kept. pcas would have to track the output PMOS gate instead.

robia_core
----------

PMOS cascodes in triode at the first operating point
   Cause: the cascode bias diode was too weak (W = 1 um, L = 1 um). Fix: diode of 1.2/0.3.

Output common mode at 1.1 V while hold is high, and 1.33 mA of supply current
   Cause: the output-gate clamps fought the floating pair, whose gates stayed on the live class-AB stacks. Fix: the floating pair is opened while hold is high.

Class-AB stacks pulled by 0.6 V at release
   Cause: charge sharing through pass switches on the floating gates. Fix: series NMOS switches inside the floating pair instead.

42 uA of off current at ff, 125 C
   Cause: the LVT floating PMOS conducted at zero gate-source voltage between the clamped output gates. Fix: the same series switches.

Headers leaked 0.25 uA each at ff, 125 C
   Cause: standard PMOS at L = 0.15 um. Fix: headers of 100/0.25, 10 nA of off current for the core.

CMFB systematic offset of 20 to 25 mV
   Cause: mirror ratios off through channel-length modulation. Fix: CMFB mirror of 6.8 um and bottom CMFB source of 4.2 um.

CMFB phase margin of 56.6 degrees at 45 MHz
   Cause: too much CMFB loop gain. Fix: 4 um error-amplifier pair and short-L loads, 66.6 degrees.

out_pbias at 0.17 V and out_nbias at 1.48 V at ss, -40 C
   Cause: dense floating-pair replicas in the class-AB stacks. Fix: replicas widened to 32 um and 12 um and the floating devices 1.5 times wider, giving 0.285 V and 1.382 V.

The off line loaded with 0.47 pF
   Cause: 100 um header gates driven directly. Fix: a local inverter from on drives the headers, leaving 10 fF on off.

Output PMOS at L = 0.5 um for more cascode margin at the hot corners
   Cause: out_pbias fell to 0.20 V at ss, -40 C. Reverted.

Weaker floating-pair switches (1 um) to soften the release
   Cause: differential ringing of 1.7 band widths. Reverted to 4 um.

NMOS replica cascode gated by in_nbias
   Cause: its gate-source voltage equals in_nbias, so the replica foot sat at 20 mV and the output common mode went 880 mV high. Fix: a plain diode at L = 0.75 um, where drain-induced barrier lowering is small.

Cascodes of the replica and of the in_pbias diode gated by pcas and ncas
   Cause: pcas arrives late, so in_pbias collapsed to 0.34 V at ss_cold and the common mode dipped 490 mV (cm_ns 42.7 ns at tt, 67.7 ns at ss_cold). Fix: both cascodes gated from in_ptail.

Large CMFB amplifier (12/0.5 pair, 5.8/0.5 loads)
   Cause: it brought the mismatch sigma of the output common mode down to 7.5 mV, but cm_ctrl arrived about 10 ns after hold (cm_ns 41.9 ns at tt). Reverted; only the load mirror stays at L = 0.5 um.

CMFB load mirror at L = 0.5 um with the old ratio of 2.34
   Cause: pm_cmfb fell to 55.5 deg at ff_cold and 50.7 deg at ss with low resistors and capacitors at 125 C. Fix: a ratio of 1.8 with a wider fixed part.

MIM kick capacitor on rep_gate
   Cause: the operating point then converged only through the transient fallback at -40 C, which stalled for more than 12 minutes at two points. Fix: rep_gate is tied to in_nbias while hold is high.

Replica of the top folding source with neither kick nor tie
   Cause: the 0.6 pF on rep_gate arrived late, with cm_ns of 33.9 ns at tt and 59.7 ns at ss_cold and a common-mode peak of 400 mV. Fix: the tie to in_nbias while hold is high.

Floating pair headroom at ss with low resistors and capacitors, 125 C
   Attempts: 24 um hold switches alone moved XM31 from -38 to +26 mV; L = 0.5 um gave the floating PMOS 128 mV but left the top cascodes at 43 mV at ff, 1.7 V, 125 C with high resistors and capacitors; a narrower pair at L = 0.35 um gave 48 to 62 mV and cut the quiescent current at tt to 96 uA. Kept: L = 0.42 um with 16 um switches (77.5 to 80 mV there on the schematic), so the headroom row is still open at that point.

Cascode of the in_pbias diode at 40 um
   Cause: the diode kept 67 mV of margin at ss with low resistors and capacitors at 125 C. Fix: 60 um, with the common mode re-centred by the bottom fixed sources.

LVT output equalizing switches of 8/0.15 and 16/0.35
   Cause: 1.0 kohm at ss, -40 C, 1.7 V with the outputs at 0.975 V, about 8 mV at release, too close to the 10 mV row. Fix: both widths doubled.

Compensation for the release at low resistors and capacitors
   Attempts at ss_lowrc_hot and at ss with low resistors and capacitors at -40 C: 0.43 pF with 2.9, 4 and 6 kohm in series gave ring ratios of 2.4, 0.78 to 5.8 and 1.9 to 3.4; 0.32 pF with 4.6 kohm was fastest but rang at 10.9 at code 26; 0.48 pF with 6 kohm rang at 1.28; 0.54 pF with 4.9 kohm reached 0.26, too little margin; 0.61 pF with 4.3 kohm was damped but took 86.5 ns at ss_cold with code 7. Kept: 0.54 pF with 6 kohm. It rings at 7.4 only at ss, -40 C, low resistors and capacitors and bias code 26, where out_pbias settles at 0.075 V and starves the floating PMOS; the trim picks codes 0 to 8 there. The damping costs speed (43 ns at tt and 65 ns at ss_cold on the schematic, against 25.6 and 44 ns before).

robia_osdac and the trim procedure
----------------------------------

Unit-to-diode ratio moved from 0.67 at ss, -40 C to 1.31 at ff, 125 C
   Cause: the diode was one 47-finger device, which the models shift across process differently from a 0.42 um unit. Fix: the diode is made of 35 separate unit devices.

Worst step error of 4.8 steps over 10 mismatch seeds with L = 0.5 um
   Cause: units of 0.21 um² in weak inversion mismatch by about 27%. Fix: L = 1.0 um, which costs 6 ns of settling (16 ns to 1% at tt instead of 10 ns).

The trim bench's measure of v(outp,outn) failed
   Cause: the interactive meas command does not accept that form. Fix: the difference is measured as a let vector.

The bias fit rejected a part that could be trimmed (mismatch seed 9, 17% away from the nominal code law)
   Cause: a 15% tolerance on the fitted law. Fix: 30% tolerance, a check that the current rises with the code, and the neighbouring codes measured to find the best one.

The offset fit accepted a dead amplifier (mismatch seed 3, 5 uV across the probe codes)
   Cause: the only check was against the scatter of the fit. Fix: the offset must move by at least 1 mV across the probe codes.

Trim bench stopped by a recovered operating point
   Cause: after the reference resets were added, the trim bench's operating point at ff_cold (27 C, 1.8 V) needed ngspice's true gmin stepping once its dynamic gmin stepping had failed, and the bench took the warning of the failed method for a failure, so row bias_trimmed had no value there. Fix: a stepping method's failure counts only when no later method completes (tests/test_trim_log.py).

PMOS cascodes of the summing stage in triode when hot (-21 mV at tt, 125 C, -99.5 mV at ff, 1.9 V, 125 C)
   Cause: a fixed high-overdrive diode set the cascode gate, so the fold node fell as temperature rose and too little voltage was left above the output PMOS gate. Fix: a short standard PMOS diode (5/0.3) for the gate bias, wider folding sources (48/0.3) and cascodes (60/0.15), and the output PMOS at L = 0.5 um.

NMOS cascodes of the summing stage at 2 to 59 mV of margin when hot
   Cause: a long high-overdrive bias diode raised the bottom fold node by 0.33 V from cold to hot. Fix: a narrow diode (0.5/0.15) on a 7.5 um poly resistor, so the fold level follows the sources' saturation voltage, and wider cascodes.

Output PMOS replica diode at 69 mV of margin at ff, 125 C
   Cause: the LVT PMOS threshold at L = 0.35 um falls to about 0.03 V there. Fix: replica and output device at L = 0.5 um.

N tail at 46 to 72 mV of margin at ss, 125 C, with the virtual ground 0.1 V low
   Cause: too high a current density in the in_nbias family and too large an N-pair gate-source voltage. Fix: a less dense in_nbias family (diode 15 um, tail 24 um, L = 0.5 um) and a 50/0.35 N pair.

No output current at the cold corners
   Cause: the lengthened fixed part of the bottom folding sources took more current at cold and starved the CMFB part. Fix: the fixed part narrowed.

Phase margin of 64.8 degrees and a ring ratio of 0.57 at ff, -40 C after the headroom changes
   Cause: more input gm and more capacitance on the cascode and gate nodes. Fix: Miller capacitors 10% larger (0.44 pF).

Input-referred noise of 35.6 nV/rtHz at tt against the 15 nV/rtHz stretch row
   Cause: flicker noise of the NMOS bottom folding sources dominates at 1 MHz. Three recorded attempts: the CMFB part of those sources at L = 0.7 um gave 30.4 nV/rtHz but a CMFB phase margin of 58.7 degrees; the fixed part at L = 0.75 um and the CMFB part at L = 0.5 um gave 28.1 nV/rtHz with 61.3 degrees; the fixed part at L = 0.75 um alone, kept, gives 30.7 nV/rtHz. Reaching 15 nV/rtHz needs more input-stage current or much more gate area on the fast bias lines, which would cost start-up and settling time. The stretch row stays unmet.

op and stab hung at ff, -40 C with some core sizes
   Cause: the whole macro's DC operating point does not converge at -40 C, and ngspice's transient fallback stalled for some sizes. The core alone with ideal bias currents converges. The current sizes run every bench to completion, but the root cause is open.

Headroom of 89.7 mV at ss, 1.7 V, 125 C with the second-pass reference
   Cause: the reference now runs near 1.1 times nominal, which raised the saturation voltage of the N tail and of the CMFB tail. Fix: the in_nbias family made 1.5 times wider (diode 22.5 um, N tail 36 um) and the CMFB diode and tail twice as wide, giving 102.7 mV at the worst point.

Layout
------

Generator cells full of DRC errors
   Cause: Magic's units were set to microns before the sky130 generators ran, and they then draw wrong geometry. Fix: the generators run in default units, and the scripts switch to microns only for their own paint.

Metal1 spacing errors at the gate bars of multi-finger NMOS
   Cause: NMOS and PMOS gate contacts sit 5 nm apart in height, and a bar centred for one type left slivers beside the gate stub. Fix: the bar spans the contact heights of both types.

MIM spacing errors in robia_output
   Cause: the via3 that takes each Miller capacitor's top plate down to metal3 sat 0.7 um below the bottom plate, inside the 1.2 um and 1.34 um rules. Fix: 1.5 um below.

robia_cmfb first drawn at 5357 um2
   Cause: two long single-finger devices in mid-row pushed the gate channel up, and the long resistors set the height. Fix: those devices at the row ends and the resistors split into series units, 3153 um2.

Header gates not all contacted from the top
   Cause: below L = 0.26 um the generator alternates multi-finger gate contacts between top and bottom. Fix: a gate bar at each end, with source and drain combed on metal2.

robia_output off-centre by 0.09 um
   Cause: every guard-ring tie was on the left, so the outn half was no true mirror. Fix: mirrored generator cells for the outn half.

Fingers drawn 4 to 12% narrow
   Cause: Tcl divided whole numbers as integers (50/2/4 gave 6). Fix: the division is done in doubles. LVS caught it as a size mismatch.

Metal1 spacing errors at L = 0.15 um with more than one finger
   Cause: the strip pitch was taken as L + 0.29 um, but the generator uses 0.48 um there. Fix: a minimum pitch of 0.48 um.

vg_p shorted to fold_p
   Cause: a gate riser from the PMOS row and a fold riser from the NMOS row sat at the same x and overlapped in height. Fix: the vg risers moved next to the outer units of the P pair. LVS caught it.

Empty track file of a leaf
   Cause: a loop variable overwrote the global list of channels. Fix: renamed.

Miller capacitors too close to the vss feedthroughs
   Cause: with the MIM capacitors of robia_output 1.2 um above the new upper vss track, the feedthrough via pads came within 1.2 um of the bottom plate (capm.2b_a) and 1.34 um of the capacitor (capm.11). Fix: capacitors and resistors stand 1.8 um above the track.

No generator for 1 um high-po resistors
   Cause: the kit draws res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um. Fix: the 0.69 um generator is called with its width limits set to 1 um, and Magic extracts a res_high_po of W = 1.

Output common-mode error after the finger plan
   Cause: the drawn fingers changed the narrow-width balance of the mirrors that set the common mode. The cm_ctrl family (2.1 um fingers of M25 and M26 against the 2.8 um diode M11) accounts for about 16 mV, the 1.2 um fingers of the in_pbias family for about 10 mV and the in_ptail family for about 3 mV, so the held-on common mode moved from -6.9 mV to -36.8 mV at tt and -47.7 mV at ss_cold. Equal 0.7 um fingers in the cm_ctrl family made it slightly worse (-37.9 mV). The error came almost wholly from two mirror ratios of the CMFB path, which drifted with temperature: XM10 against XM9 (single fingers of 5.2 and 2.9 um) from 1.53 at -40 C to 1.72 at 125 C, and XM25 against XM11 at L = 0.35 um from 1.70 to 1.89, so the error amplifier pair ran at 8.1 against 14.3 uA at tt.
   Attempts: a fixed part at 8/7 of XM39 with a CMFB part twice as wide, still at L = 0.35 um, gave -42 to -52 mV, because the ratio product still moved from 2.81 to 3.25. The cm_ctrl mirror at L = 0.5 um alone left XM10/XM9 moving from 1.48 to 1.70 and spread the error from -1 to +29 mV. XM10 as two 2.9 um fingers (a ratio of 2) was flat but the CMFB then supplied 1.4 times the current needed, +20 to +52 mV.
   Fix: every mirror of the CMFB path from equal fingers, XM9 and XM10 as two and three 2.9 um fingers, XM11 as three 2.1 um fingers at L = 0.5 um like XM25 and XM26, the CMFB part of the bottom folding sources raised from 32 to about 45% (XM25 and XM26 at 16.8/0.5, XM23 and XM24 at 32.8 um) and the cm_nbias diode at 12 fingers. The CMFB transconductance rose about 2.3 times, and pm_cmfb fell from 88 to 73 deg at ff_cold. cm_error is +0.9 mV at tt and -7.3 mV at ss_cold, and -35.9 to +11.8 mV over the ss_cold mismatch samples (settle bench, extracted core).

Open-loop bench with unit mirrors off a poly resistor in place of robia_ref
   Cause: the mirrors starved the core at ss_cold, where the output common mode fell to 23 mV. Fix: the bench keeps robia_ref and robia_osdac as its bias fixture, netlisted from their schematics.

Verilog-A model
---------------

Figures in these entries come from development runs of the model bench (``signoff sim signoff/robia.toml model``) before the commit that added it, or from the model's own tests, as named.

Model with no held-on operating point
   Cause: the power-up ramp integrated pd's on state with nothing to stop it, so with pd held low it had no operating point, and the common-mode state regulated the pins through the output clamp, whose slope vanishes near the rails. Newton drove the state to 1e32 V, the pins sat at 0 V in the settle deck's held-on run and cm_error_mv read -899. Fix: a leak of 100 us on the ramp, and the common-mode state regulated directly, the pins following it through the stiff drive.

Open-loop fit with one real second pole
   Cause: a0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)) fitted the core at every corner, but with the Miller capacitors halved in area the core's response has a complex pole pair near 250 MHz, and the fit returned poles in the right half-plane, so the bench stopped. Fix: the second pole is a pair (fp2, qp2), fitted with a third-order denominator up to where the loop gain falls to 0.1. The healthy core has a pair too, with qp2 of 0.93 to 0.97.

Model ahead of the transistors when hold falls
   Cause: with its states cleared while hold was high, the model's output jumped by the zero's lead, sr (1/wz - 1/wp2), about 0.13 V at tt, as hold fell. The transistors' output starts from zero once the output gates leave their clamps. settle_error_pct read -5.2% at tt and -5.7% at ff_cold. Fix: the clamps preset the states of an output that slews through zero, -2.2% at tt.

Model's tail fast at ss_cold
   Cause: with A(s) taken at vid = 0, the model's closed-loop tail ran about 8% faster than the transistors' at ss_cold, where the output stage at its settled 0.49 V from mid-supply on each pin gives a slower pole (15.8 MHz against 16.5 MHz at vod = 0). settle_error_pct read -4.7% there. Fix: A(s) is taken at the settle bench's input of +250 mV, -2.4% at ss_cold.

Offset code by a second operating point
   Cause: at ss_cold an operating point after the held-on transient, with the offset code altered, failed every stepping method and then the transient fallback with "timestep too small". Fix: the core run drives the offset pins from sources of its own and changes the code within the held-on transient.

hold's edge between time steps
   Cause: the straight ramp gave ngspice no reason to shorten its steps, so it stepped 1 ns across hold's edge, and the model's own test read hold 83 ps late. Fix: the model bounds the step to half the time left to the edge, and to half the edge's width.

Integrator wound up in overdrive
   Cause: with the input 1.2 V past the swing the Miller state ran to a0 sr / wu, about 170 V, and took 1.7 us to slew back, so the model's own held-on test read a swing of 1.26 V from each rail. Fix: the integrator stops at 1.1 times the output swing.

Production trim
---------------

Trim bench ngspice on two threads
   Cause: the trim bench starts ngspice with -n, which leaves out the start-up files and with them signoff's num_threads=1, so every run took two threads at full load (seen with ps on a trim run at tt). Fix: the trim deck sets ``num_threads=1`` in its options, which the trimmed benches' bias passes share. The figures at tt did not move.

Bias search left open at exactly 10 uA
   Cause: the tester file's microamperes were turned into amperes by multiplying by 1e-6, which made 10 uA come out just under 10e-6 A, so a part measuring exactly 10 uA at code 16 had its search reopened at code 17. A code measured at exactly 10 uA then divided by zero when its own bracket was interpolated. The known-answer tests caught both. Fix: the units are converted by division by 1e6 and 1e3, and a code measured at exactly the target closes the search.

Operating point of the trimmed settle deck at ff_cold, mismatch sample 1
   ``signoff sim signoff/robia.toml trimmed`` over all five corners with their mismatch samples (commit b6ae69c) stopped at ff_cold sample 1, where the trim picks bias code 8: the held-on transient's operating point failed after gmin and source stepping ("Transient solution failed"). The same deck at bias code 16, run by hand with that run's start-up file, converges. The trimmed mismatch rows run at tt and ss_cold only, where all 20 samples converged, so no row misses. Cause not found, and not fixed.

Datasheet
---------

Spectrum data not found by the plot script
   Cause: doc/plots.py looked for the thd run in a folder named by the corner alone, but the thd row carries its own temperature and supply, and signoff names that run's folder ``ss_cold_temp_-40_vdd_1.7``, so the script stopped with no data. Fix: the script takes the one folder named by the corner or by the corner and its point, and stops when there is not exactly one.

Stretch rows printed as not run
   Cause: the first tables from the run of 81cfee2 gave offset_untrimmed, offset_drift and noise the status "not run" and the first two "sigma of 1 samples", because the run's report lists stretch rows only as notes and values.csv gives a statistic as one value whose place names its samples. Fix: doc/datasheet.py prints a stretch row as printed only, and missed where its figure is outside its limit, and keeps the place of a statistic as the run gives it (tests/test_datasheet.py).

No typical value for rows with their own conditions
   Cause: bias_trimmed, thd and idd_off run at their own temperature or supply, so no value of theirs was at the plain tt corner and the typical column was empty. Fix: the typical value is the one point of such a row at the tt process, and rows over mismatch samples keep none.


Trimmed parts and the output stage current
------------------------------------------

The figures in this section come from ``signoff sim signoff/robia.toml BENCH --samples 0 -j 2`` on commit 5cffd1f, run at tt and ss_lowrc_hot and then at ss_hot, ss_cold and ff_cold, for the benches op, trimmed_op, trimmed_supply and stab.

Output stage current under its class-AB design value
   The op bench compares the held-on current of each output device with its design value, the current of its class-AB stack device (XM8 for the output PMOS, XM11 for the output NMOS) times their W/L ratio, and the floating pair of robia_input with its replicas XM9 and XM10 in the same way. At nominal codes the output PMOS carries 0.751 of its design value at tt (212.1 uA for both halves against 282.3 uA), 0.701 at ss_lowrc_hot and 0.557 at ss_cold. The trimmed parts read 0.556 to 0.779 at the corners' own temperatures and down to 0.506 at ss_lowrc_hot, -40 C. The floating NMOS carries 1.45 times its design current at tt and the floating PMOS 0.93. Cause: the replica XM9 is drawn at L = 0.35 um, and the floating PMOS that it copies at 0.42 um, so equal current densities do not give equal gate-source voltages and the PMOS translinear loop closes at a lower output current. In a scratch run at tt, with XM9's fingers set to 0.42 um in a copy of the extracted netlist (W scaled to keep W/L), the output PMOS read 0.908 and the output NMOS 1.008. With XM10 also at 0.42 um they read 0.877 and 0.973, so the NMOS replica's length is not a cause. The two stacks also carry unequal currents (23.5 uA in the PMOS stack and 21.0 uA in the NMOS stack at tt), so the PMOS and NMOS design values differ by 12% and one output current cannot meet both. Not fixed on this commit. The stretch rows output_stage_ratio and output_stage_ratio_trimmed print the ratio.

Supply current of the trimmed part over 1200 uA at ss_lowrc_hot
   idd_on_trimmed reads 1222.5 uA at ss_lowrc_hot, where the trim picks bias code 3, and 1195.8 uA at ss_hot (code 17). The trim sets the bias current at 27 C and 1.8 V, and at 125 C the trimmed part's currents rise above their value at the trim. The other corners read 680.0 to 961.8 uA, and the untrimmed part at code 16 reads 1931.5 uA at ss_lowrc_hot (supply bench, same commit). Not fixed. The specification bounds idd_on at tt only, so idd_on_trimmed is a stretch row.

Headroom of the trimmed part under 100 mV
   headroom_trimmed reads 79.0 mV at ff_cold, 125 C with the input common mode 0.125 V high, at the top folding cascode of the outn half (trim code 7), 94.8 mV at ss_hot and ss_cold, -40 C, at the NMOS input tail and the top folding sources (code 17), and 96.2 mV at ss_lowrc_hot, -40 C, at the top folding sources (code 3). tt reads 120.5 mV or more. At ss_lowrc_hot, 125 C the trimmed part reads 102.7 mV against the 6.6 mV of the headroom row at code 16, because the trim picks a lower code there. Not fixed.

Hold release
------------

Input lines slewing on their own currents
   Cause: in_ptail and in_nbias slew 1.17 V and 0.73 V from their clamps on the line currents alone, about 0.06 and 0.04 V/ns at ss_cold, so they reached 90% of their swing 22 and 20 ns after pd, their detectors tripped at 27 and 24 ns, and hold fell at 27.6 ns (settle bench, extracted core, commit ebe7e2c). Fix: a follower on each line from its own detector node, an LVT PMOS from in_ptail to vss with its gate on ptsense and a weak NMOS from vdd to in_nbias with its gate on nbsense. Each fades as its line nears the detector threshold and is cut once the detector trips, and each has a series device cut while off. With them alone hold fell at 24.1 ns at ss_cold, 14.0 ns at tt and 12.6 ns at ff_cold, and settle_diff at ss_cold fell from 76.9 to 73.1 ns (commit fa0f6eb).

in_nbias up well before the release
   Cause: settle_cm follows how early in_nbias arrives under hold more than the release time. In the first pulse of the settle deck at ss_cold, run by hand, the in_ptail follower alone released hold at 24.0 ns and left settle_cm at 46.3 ns, but settle_diff only moved from 76.7 to 75.3 ns. A strong in_nbias follower (4/0.15) brought in_nbias to 90% at 9.6 ns, hold fell at 21.8 ns and settle_diff came to 70.9 ns, but settle_cm rose to 55.4 ns, because the common mode dips to about 0.4 V at the release and climbs back at about 15 mV/ns. Fix: the in_nbias follower is kept weak (0.42/1). It still costs common-mode settling at ss_cold (46.6 to 51.3 ns, and 46.9 to 57.7 ns at -0.125 V of input shift), less than it gains in settle_diff there.

out_pbias share at tt below 0.9 over mismatch
   Cause: with hold at 13.8 ns at tt, line_share_mismatch read 0.894 at sample 4 (commit fa0f6eb). out_pbias sits above its final value under hold, and the release edge couples a further 35 mV into it just as hold crosses its midpoint (first pulse at tt: 0.575 V before the edge and 0.614 V at hold's midpoint, against 0.541 V held on). Fix: while hold is high, an extra quarter of the sink current (Mpsink_hold, in series with a switch on hold) holds out_pbias lower. A half was too much, and out_pbias then ended below its final value (0.934 at tt, first pulse run by hand). With the quarter, line_share_mismatch reads at least 0.913 at tt and 0.975 at ss_cold, line_share_at_release 0.802 at ss_lowrc_hot (0.782 before) and line_share_ff_hot 0.768 at ff, 1.7 V, 125 C (0.763 before), but the same row fell at three of its other points, to 0.862 at ff and 1.9 V (0.864), 0.865 at ss_cold and 1.9 V (0.894) and 0.831 at tt and 1.7 V (0.835). At ss_cold and 1.9 V out_pbias now sits 0.16 V below its final value at the release, and at the other two hold falls 1.0 and 1.5 ns earlier than before (commit 4003add).

out_nbias detector slower after a pulse than after a long sleep
   Cause: the follower that presets ndet leaves it at 1.10 V after the long off time before the first pulse but at 0.98 V after 800 ns at ss_cold, so osense starts higher, the out_nbias boost is weaker, and osense trips 2.5 ns later. Once the input lines came early, this set hold at ss_cold, 22.0 ns in the first pulse against 24.1 ns in the second and third. An LVT preset follower gave 21.8 and 22.2 ns (first and second pulse, run by hand), but it also released hold 0.4 ns earlier at ff, 1.7 V, 125 C, where the out_pbias share then fell to 0.749. Not kept, and open.

Compensation and class-AB replicas
----------------------------------

Figures in these entries come from ``signoff sim`` on signoff/robia.toml with the extracted core, nominal codes and no mismatch samples, or, where an entry says so, from scratch configurations that ran the same benches on the extracted netlist with its Miller network edited (not kept in the repository). The compensation entries were simulated with the 4/3 class-AB replicas of the first entry, except where a figure names commit a96e3d5.

Class-AB replicas at another length than the devices they copy
   Cause: the floating-pair replicas XM9 and XM10 in the class-AB stacks were drawn at L = 0.35 um against 0.42 um for the floating pair XM29 to XM32, so the output stage carried 106 uA at tt, 48.8 uA at ss_cold and 186 uA at ss_lowrc_hot (held-on operating point of the stab deck, run as a scratch deck) with the p stack at 23.5, 14.6 and 44.2 uA, 0.75, 0.56 and 0.70 of the six stack currents that its replica ratio asks for. Attempts: the replicas at 0.42 um raised the output current to 132, 62 and 213 uA, but the floating PMOS fell to -74.5 mV of headroom at ss_lowrc_hot, 125 C, and the out_pbias sinks to -10.7 mV at -40 C (op bench, against 6.6 and 16.3 mV before); at 0.42 um with replicas of 1:1 and 4/3 of the floating pair it was -31 and -4.1 mV. The floating pair at 0.35 um, the length of both its replicas and of the replicas in robia_ref, gave -53.9 mV with replicas of 2/3, -31.2 mV with 5/6 and -13.3 mV with 1:1. The floating pair at 0.35 um with XM9 and XM10 as 4/3 of it (eight 7 um and eight 3 um fingers) gave 106 uA at tt, 49.2 uA at ss_cold and 178 uA at ss_lowrc_hot, and the least headroom at ss_lowrc_hot rose to 13.6 mV at 125 C and 40.3 mV at -40 C, with no other point more than 0.6 mV lower except ff_cold at 125 C (105.1 mV against 112.2 to 117.4 mV).
   Not kept: the bias-ready detectors of robia_ref compare out_pbias and out_nbias with their own replicas of XM9 (XMprep_bot, 14 um at 0.35 um, half of the old XM9) and of XM10 (XMnrep_top, 12 um at 0.35 um), so with the new sizes the lines settled away from those replicas. hold fell 31.6 ns after pd at ss_lowrc_hot against 21.3 ns with the former sizes, and over the settle bench's mismatch samples at ss_cold hold fell 0.3 ns after pd on sample 3 (settle_diff 198.75 ns) and sample 5 had no held-on output (vod of 3 mV). XM9, XM10 and the floating pair are back at their former sizes, which must change together with the replicas in robia_ref.

Miller capacitors with a series resistor to the output gates
   Cause: the 0.54 pF and 6 kohm were set for bias code 26 at ss, -40 C with low resistors and capacitors, which no trimmed part reaches, and left pm_main at 91.6 to 100.8 deg, settle_diff at 49.6 ns at tt and 76.9 ns at ss_cold. With plain Miller compensation the common-mode loop crosses over above the differential one, through the same capacitors, so smaller capacitors cost pm_cmfb first (0.6 of the area, 32 to 49 deg at half area).

Cascoded Miller compensation
   Each capacitor was moved from its output gate to the folding node that feeds that gate through its cascode (fold_p and fold_n for the PMOS gates, foldb_p and foldb_n for the NMOS gates), with its series resistor kept in the path. Scratch configurations on the extracted netlist: with about 1.0 kohm in series and full area, pm_main was 77 to 83 deg and pm_cmfb 59 to 67 deg, with settle_diff 42.0 ns at tt and 68.9 ns at ss_cold. At 0.6 of the area pm_cmfb fell to 38 to 51 deg. The series resistor raises both margins: 1.7 kohm at 0.85 of the area gave pm_cmfb 57.6 deg at ss_lowrc_hot, and 1.0 kohm at 0.85 gave 53.0 deg. 3.3 kohm at 0.75 of the area was fast (37.9 ns at tt, 62.0 ns at ss_cold) but rang at 10.9 bands at ss_lowrc_hot and 0.68 to 1.33 at the other corners, and 4.3 kohm at 0.65 left pm_cmfb at 46 deg. Drawn with 0.49 pF and 2.3 kohm, it gave pm_main 82.5 to 90.3 deg, pm_cmfb 64.0 to 75.6 deg and settle_diff 35.8 to 67.5 ns with no ring, but vod_at_release read -15.9 mV at tt, -25.7 mV at ss_hot and -18.2 mV at ss_cold against the 10 mV row.
   Likely cause, not traced in the waveforms: the equalizing switch opens before the gate clamps let go, so the outputs float for a moment while the gates are still held, and the folding nodes, which are not clamped and settle from their state under hold, pull the outputs through the capacitors. With the capacitors on the gates the outputs stay put until the gates move. Cascoding only the PMOS-gate capacitors left -7.3 mV at tt but -15.1 mV at ss_hot, and only the NMOS-gate ones -11.3 and -16.1 mV. Dropped.

Smaller Miller capacitors on the output gates
   Scratch configurations on the extracted netlist, at 0.8 of the area: with the 5.9 kohm resistor, settle_diff was 67.7 ns at ss_cold and 46.4 ns at ss_lowrc_hot, but ring_ratio reached 0.43 at ss_lowrc_hot. 7.3 kohm rang at 1.61 there and at 0.85 at ff_cold, and 3.3 kohm rang at 0.78 at ss_lowrc_hot with pm_cmfb at 54.5 deg. Drawn at 0.44 pF (14.76 um square) with 4.6 kohm (W = 1 um, L = 13 um), it rang at 0.57 of a band at ss_lowrc_hot, from a small turn of the output 2 ns after band entry in two of the three pulses, where the scratch run had read 0.04. On that extraction, 3.9 and 5.3 kohm read 0.17 and 0.15, and 0.85 and 0.9 of the full area with 4.6 kohm read 0.002 and 0.0001. Kept: 0.46 pF (15.2 um square, 0.85 of the old area) with 4.6 kohm. With the former class-AB replicas (commit a96e3d5, nominal code) pm_main is 80.2 to 89.7 deg, pm_cmfb 61.4 to 75.3 deg, settle_diff 35.6 to 66.8 ns against 42.0 to 76.9 ns before (commit ebe7e2c), ring_ratio at most 0.009 and settle_diff at most 71.1 ns over the ss_cold mismatch samples. The target of 60 ns is missed at ss_cold (66.8 ns, of which 39.2 ns after hold falls), and pm_main stays above 75 deg, because every smaller capacitor tried either rang at ss_lowrc_hot or ff_cold or took pm_cmfb toward 55 deg first.

Class-AB replicas at exact lengths, with robia_ref's bias-ready replicas
   The floating pair at 0.35 um with XM9 and XM10 at 4/3 of it, and robia_ref's replicas of them (Mprep_bot, Mnrep_top) scaled with them at 7 um and 3 um fingers, raised line_share_at_release at ss_lowrc_hot to 0.907 and settled in 39.0 ns at tt and 62.7 ns at ss_cold, but two ss_cold mismatch samples failed: in one hold fell 0.3 ns after pd, in the other the output never entered its band (198.75 ns), with out_pbias held at 0.13 and 0.16 V. XM9 and XM10 at 4/3 of the floating pair at its own 0.42 um, with the same replicas in robia_ref, settled in 38.9 and 62.7 ns, but ss_cold sample 4 held no output at all (vod 2.8 mV held on), because out_pbias sat at 0.064 V and starved the stack. The op bench read the output stage at 0.54 of its design value at ss_cold and the floating PMOS at 2.37 times its replica's density, and -1.9 mV of headroom at ss_lowrc_hot (settle with 10 samples at tt and ss_cold, op at ss_cold and ss_lowrc_hot, on the tree of commit fd82989 with these sizes). The output stage is low mostly because the summing stage drives more current through the floating pair than its replica's share, so a replica of the right length alone does not restore it, and the denser replica that would needs more voltage than the out_pbias stack has at ss, -40 C and 1.7 V. Reverted to the former sizes. Not fixed.

Folding stage headroom at the trimmed codes
-------------------------------------------

Figures in these entries come from ``signoff sim signoff/robia.toml trimmed_op op`` at the five corners, ``settle stab`` at tt, ss_cold and ss_lowrc_hot (all with ``--samples 0``), and a scratch configuration in build/ that includes signoff/robia.toml and adds ff at 125 C with 1.7 and 1.9 V and high resistors and capacitors, and 1.7 V with low ones, run with ``--at temp=125``. The starting point is commit cd38f40, where headroom_trimmed reads 83.4 mV at ff_cold, 125 C (the out_pbias stack diode of robia_output, with the top folding cascodes XM21 and XM22 at 85.4 mV), 94.6 mV at ss_cold and ss_hot, -40 C (the top folding sources XM19 and XM20, with the N tail XM13 close behind at the low end of the input common-mode range) and 96.0 mV at ss_lowrc_hot, -40 C. Schematic figures come from the op bench's deck run on the leaf netlists, with scratch sizes.

pcas diode alone
   The fold level sits at pcas plus the cascode's gate-source voltage, so the margin left to XM19 is the pcas diode's gate-source voltage less the cascode's. At 125 C the schematic needs that difference to be at least 0.288 V at ss and at most 0.259 V at ff, 1.7 V with high resistors and capacitors (bias code 7), so no single value serves both. The pcas diode (XM10, 5/0.3) was tried at L = 0.15 um (1 and 2 um wide), at L = 0.5 and 1 um (5 um wide) and at 10/0.3. Each moved the fold level by nearly the same amount at ss and at ff. At 10/0.3 the top cascodes at ff, 1.7 V, 125 C with high resistors and capacitors (bias code 16) went from 52.9 to 100.0 mV, but XM20 at ss_hot, 125 C fell from 102.8 to 50.7 mV. At L = 0.5 um XM20 there reached 192.5 mV and the cascodes fell to -37.3 mV. Both the diode and the cascode are standard PMOS and move with process together, while the output PMOS gate follows the LVT device and the output current. Dropped. A pcas made from an LVT replica of the output PMOS does not fit at ss, -40 C, where that replica (0.78 V) and the cascode (0.99 V) together need more than 1.7 V.

Top folding sources at 72 um
   XM19 and XM20 mirror in_pbias, so widening them alone raised the fold current by half and the outputs left their stacks (-404 mV of headroom at ff_cold, 125 C on the schematic). Dropped.

in_pbias family 1.5 and 2 times wider
   XM2, XM19, XM20, XM37 and XM7 were widened together to keep every ratio and lower the sources' saturation voltage. Twice as wide (schematic, pcas diode 7/0.3) gave XM19 106.1 mV at ss_cold, -40 C, but the CMFB bottom sources fell to 96.3 mV at ff_cold, -40 C and 99.1 mV at tt, -40 C. At 1.5 times (XM2 32.4 um, XM19 and XM20 72 um, XM37 36 um, XM7 9 um) with the pcas diode at 6.2/0.3, and with the in_nbias family also 1.5 times wider for the N tail (XM1 33.75 um, XM13 54 um, XM9 16.875 um), the extracted core (commit 24bc74d) kept every top folding device at 101.3 mV or more at every corner and point of headroom_trimmed, the N tail at 103.0 mV and the top cascodes at 102.4 mV at ff_cold, 125 C. At the ff, 125 C crossings the top cascodes went from 51.0 to 64.3 mV (1.7 V, high), 67.8 to 81.6 mV (1.9 V, high) and 96.9 to 114.2 mV (1.7 V, low) at code 16, and from 64.9 to 79.4 mV, 81.8 to 96.8 mV and 67.4 to 82.0 mV at the picked codes. The row stayed open at 83.4 mV at ff_cold, 125 C, on the out_pbias stack diode. The settling got worse, so the change was dropped. At ss_cold the ring ratio went from 0.00002 to 3.23 band widths, settle_cm from 47.3 to 75.3 ns (44.2 to 82.6 ns at the low end of the input common-mode range) and vod_at_release from -18.2 to 24.0 mV, and settle_cm at tt went from 28.7 to 38.0 ns. With the in_nbias family back at its old size, ss_cold still rang at 4.20 with settle_cm at 76.1 ns, so the in_pbias family causes it. Its 1.5 times larger gate area on a line fed by a fixed current is the likely cause, which was not confirmed. The sizes are back at those of cd38f40.

N tail at the low end of the input common-mode range
   With the top folding sources clear, XM13 is the next device at ss_cold, -40 C with the input common mode 0.125 V low (94.6 mV at the picked code with the in_pbias family widened, and 96.4 mV at code 16 on cd38f40, extracted). On the schematic the in_nbias family 1.2 times wider gave 3.9 mV more and 1.5 times wider gave 8.4 mV more. It was tried only together with the in_pbias family above and was dropped with it.

Result
   The three attempts above leave headroom_trimmed under 100 mV: 83.4 mV at ff_cold, 125 C on the out_pbias stack diode of robia_output, 85.4 mV there on the top folding cascodes, and 94.6 mV at ss_cold and ss_hot, -40 C on XM19 and XM20 (commit cd38f40). Both ends can reach 100 mV together only with a wider in_pbias family, which costs common-mode settling and the ring at ss_cold. It also needs a pcas that follows the output PMOS gate and fits in 1.7 V at ss, -40 C, which has not been found.

Class-AB line sinks and sources
-------------------------------

Figures in this section come from ``signoff sim signoff/robia.toml op --samples 0 --at bias_code=0,16,31`` and ``signoff sim signoff/robia.toml settle --corner tt,ss_cold --samples 0``. A sink or source margin is Vds - Vdsat of Mout_pbias or Mout_nbias, the least over the three input common-mode points of the op bench. The op bench sets the temperature itself, so ss_hot and ss_cold read the same there.

out_pbias sinks in triode at high bias codes
   At code 31 at ss_lowrc_hot, 125 C, the sinks sat at -202 mV and the floating PMOS at -317 mV (commit ec9e538). A run of the bench's deck by hand showed the sinks carrying 90.5 uA against 29.0 uA in Mpsink_ref, three times its current where twice is designed, with out_pbias at 21 mV. Cause: the 3/0.5 cascode Mpsink_cas needs about 0.7 V of gate-source voltage at that current, so it held the drain of Mpsink_ref near 13 mV instead of at the replica line (0.185 V at prep_bot). Mpsink_ref then ran in triode and drove psink_gate high. Fix: Mpsink_cas at 6/0.25, four times the W/L at the same gate area (commit beb70b9). At code 31 at ss_lowrc_hot, 125 C the sinks now keep 97 mV and carry 64.3 uA in the stack against 90.7 uA before, and the floating PMOS reads -156 mV. At nominal code the floating PMOS at ss_lowrc_hot, 125 C rises from 13.6 to 29.7 mV, the least margin at ff_cold, 125 C falls from 105.1 to 104.4 mV at XM9, and tt and ss are unchanged within 0.1 mV. At the other codes and corners the sinks gain 0 to 16 mV and the sources do not move, settle_diff, settle_cm and hold_ns at tt and ss_cold move by less than 0.07 ns at every point of the settle bench, and line_share_at_release reads 0.974 at tt against 0.976. The trimmed part at ss_lowrc_hot (code 3) reads 95.9 mV in headroom_trimmed against 96.0 mV, at the top folding sources, and its output stage carries 224.0 uA against 226.5 uA (``signoff sim signoff/robia.toml trimmed_op --corner ss_lowrc_hot --samples 0``).

Shorter sinks, and shorter sources on a cascoded diode
   The sinks and their mirror at L = 0.35 um, with the sources and their diode at 16/0.35 and a 6/0.5 LVT cascode from nrep_mid holding the diode's drain at the out_nbias replica level (scratch change on commit ec9e538, op bench at ss_cold and ss_lowrc_hot). The sinks gained only 2 to 4 mV at -40 C, where they run in weak inversion at a Vdsat of 40 to 50 mV, and still read -159 mV at code 31 at ss_lowrc_hot, 125 C. The cascode removed the drain-voltage error of the source mirror, so the out_nbias stack carried 15.2 uA instead of 13.0 uA at ss, -40 C, but at code 31 at ss_lowrc_hot it left the diode in triode as Mpsink_cas did, and the stack carried 59.4 uA (29.7 uA before) at -40 C and 74.2 uA (52.3 uA) at 125 C, with the sources at -5 and -11 mV. The floating PMOS at nominal code fell to 3 mV. Dropped.

Sink cascode at 12/0.5 and 24/0.5
   At 12/0.5 (commit 8383e75) the sinks kept 127 mV and the floating PMOS -128 mV at code 31 at ss_lowrc_hot, 125 C, and the floating PMOS read 37.6 mV at nominal code there. 24/0.5 added only 2 to 9 mV, and 6/0.15 left the sinks at 95 mV against 97 mV at 6/0.25. With 12/0.5, out_pbias arrived late, at 0.650 to 0.663 V at hold's release in the three pulses at tt against 0.606 to 0.614 V before, with final values of 0.589 and 0.584 V. line_share_at_release fell from 0.976 to 0.939 at tt. The cause was not isolated. The 12/0.5 device puts four times the earlier gate area on prep_mid, which 6/0.25 does not, and 6/0.25 left out_pbias on time. Not kept.

Fixed and code-scaled parts of the sink current
   Not simulated. A part of the sink current taken from vn, the untrimmed reference, would lower the stack current at high codes. The untrimmed reference carries about 1.7 times nominal at ss_lowrc_hot, where the trim picks code 3, so with half of the sink current from vn the trimmed part there would run its out_pbias stack a third above the floating pair's current, where headroom_trimmed reads 102.7 mV. Not built.

Lines at code 31 at ss_lowrc_hot and sinks at -40 C
   Not fixed. At code 31 at ss_lowrc_hot, 125 C the out_nbias stack carries 52.3 uA against 27.9 uA at tt and code 16, and the two-diode stacks of robia_output do not fit in 1.7 V at that current. At 125 C the floating PMOS reads -156 mV and the floating NMOS 16 mV at mid common mode, and the out_nbias sources keep 56 mV at a Vdsat of 0.21 V. At -40 C the sinks read -6 mV at code 31 and 44 mV at code 16, and at ss, -40 C 64 mV at code 31. At -40 C the sinks run in weak inversion, so a wider or shorter sink gains little, and out_pbias itself sits only 40 to 110 mV above vss. The margin could only come from a lower stack current or a smaller stack.

Sign-off runs of the final tree
-------------------------------

stab stalled at ff_cold, bias code 0
   Cause: in the first sign-off run of the retuned core (commit 26cb4df), the operating point of the stab deck for row pm_main_end_codes at ff, -40 C and code 0 failed every stepping method, and ngspice's transient fallback ran for more than 6 minutes without finishing. Run by hand, the deck with rshunt = 1e12 (1 Tohm from every node to ground) finished its fallback and gave pm_main 78.84 deg, as reltol = 1e-3 did (78.84 deg). More gmin and source steps, or more iterations without gmin stepping, still failed. Fix: rshunt = 1e12 in bench/stab.sp (commit e55226c), which trimmed_stab shares.

Miller half-area fault no longer applied
   Cause: new text labels beside the Miller capacitors of robia_output.sch (commit 4050333) changed the context lines of the fault patch's schematic hunk, so the faults check of a clean-clone CI run reported the patch as failed to apply. Fix: the schematic hunk was made again from the new file with the same change, the capacitors at 15.2 by 7.6 um (commit ba968f2). The next CI run caught both circuit faults.

Common-mode loop
----------------

Figures in this section come from ``signoff sim signoff/robia.toml trimmed_stab --corner ss_lowrc_hot``, with ``--at temp=-40 --at vin_shift=-0.125 --samples 10`` for the mismatch samples, and from scratch copies of that bench's deck with the extracted netlist edited (not kept in the repository).

Common-mode margin of the trimmed part at ss, -40 C with low resistors and capacitors
   The trim picks bias code 3 there, and pm_cmfb_trimmed_lowrc_cold read 54.61 deg at the low end of the input common-mode range and 55.61 deg at the high end (commit e13113d), with the loop crossing over at 37 MHz. Ten mismatch samples, each trimmed on its own, read 51.7 to 62.8 deg. Cause: the low MIM corner shrinks the Miller capacitors, so the common-mode crossover rises, while the error amplifier's poles are set by transistors. With high capacitors and the same code the margin was 64.6 deg. At the crossover the sense network (feed-forward capacitors against the cm_sense parasitics) lost 4.3 deg, the pair and the cm_load_r mirror 10.8 deg and the cm_ctrl mirror 12.3 deg. Over the mismatch samples the margin falls where the CMFB branch carries less current, because both mirror poles slow with it while the loop gain does not.
   First fix: XM10 at twice XM9 and XM11 at half of XM25 (four fingers each), which doubles the cm_ctrl mirror's current at the same loop gain and operating point, and feed-forward capacitors of 8.5 by 8.5 um. The row read 58.0 and 59.1 deg, but the mismatch samples still read 53.9 to 65.9 deg. In scratch runs on the two lowest samples, capacitors of 10 by 10 um, the pair at L = 0.5 um and six fingers each for XM10 and XM11 each added 0.6 to 1.3 deg, and all three together 2.7 to 2.9 deg.
   Fix: all three. The row reads 60.03 and 61.14 deg, and the ten mismatch samples 59.9 to 65.8 deg at codes 0 to 6 (the mismatch run again on commit 16e3b5e, whose circuit is that of commit e47b43d). The fault of Miller capacitors at half area is still caught: in .ci/run on a clean clone of commit 16e3b5e its faults check read pm_cmfb 29.6 deg at ss_lowrc_hot. In the sign-off run of commit ca3ec7f against that of commit f7af989, settle_diff at ss_cold reads 62.44 ns against 62.66 ns and settle_cm 48.91 ns against 47.57 ns. The faster mirrors cost supply current: idd_on at tt reads 1100.4 uA against 1082.5 uA, and the stretch row idd_on_trimmed 1239.2 uA against 1219.8 uA at ss_lowrc_hot and 1212.4 uA against 1192.9 uA at ss_hot, both above its 1200 uA bound.

Operating points at ff, -40 C after the mend
   Cause: the first sign-off run of the mended core (commit e47b43d) lost three figures to the operating point, not to a limit: the stab deck at ff_cold (-40 C, 1.9 V) and the low end of the input common-mode range (rows pm_main_cm_range, pm_cmfb_cm_range), and the op deck of trimmed_op at ff_cold, -40 C, code 7 and the high end (row headroom_trimmed). Every stepping method failed, and ngspice's transient fallback stopped with its time step too small. Run by hand without signoff's .spiceinit (so without its HSPICE compatibility mode), the stab deck converged by dynamic gmin stepping, so only copies run with that file beside them reproduce it. Beside it, the fallback finished with KLU instead of ngspice's default solver, with rshunt = 1e10 or 1e11, with gmin = 1e-11 or with reltol = 1e-3; their pm_main and pm_cmfb agreed within 0.003 deg (79.46 and 66.70 deg). For the op deck, KLU with or without rshunt = 1e12, and rshunt alone, agreed within 0.08% on every printed Vds, Vdsat and current.
   Fix: KLU in bench/stab.sp (beside rshunt = 1e12) and in the op deck of bench/op.py, which changes no limit or circuit. With it ``signoff sim signoff/robia.toml stab --corner ff_cold --at vin_shift=-0.125`` gives pm_main 79.46 and pm_cmfb 66.70 deg, and the rows' other points there moved by at most 0.002 deg. ``signoff sim signoff/robia.toml trimmed_op --corner ff_cold --at temp=-40 --at vin_shift=0.125`` gives headroom_trimmed 149.6 mV. The sign-off run of commit ca3ec7f then ended in SIGNOFF OPEN, with every miss listed in signoff/pending.
