# ROBIA

ROBIA is a hard macro for an industrial wake-up receiver on SKY130. It is a duty-cycled, fully differential IF amplifier with 12 dB of closed-loop gain and a rail-to-rail class-AB output that drives a 1 pF detector input on each pin. The receiver turns it on for 200 ns in every 1 us, and everything inside it, the current reference included, is off between pulses. Each pulse is therefore a cold start, and the output must settle to 1% within 100 ns of the falling edge of pd. It runs from one 1.7 to 1.9 V supply over -40 to 125 C.

```
            3k        12k (to outp)
 inp ──Rin──┬────────Rf──┐
            │   ┌────────────┐   ┌─────────────┐
            └───┤ robia_input├───┤ robia_output├──┬── outp
            ┌───┤  N and P   │   │ class AB,   │  │
            │   │  pairs,    │   │ Miller Cc   ├──┼── outn
 inn ──Rin──┘   │  folding   │   └─────────────┘  │
                └─────▲──────┘          ▲         │
                      │ CM control      │ sense   │
                ┌─────┴─────────────────┴─────────┘
                │ robia_cmfb (resistive sense, VCM = vdd/2)
 pd, bias_trim ─► robia_ref (beta multiplier, start-up, trim mirror, bias currents, bias ready)
 os_trim ───────► robia_osdac (current out of the folding nodes)
```

The closed loop is inverting, vod = -4 vid. Rf joins the virtual-ground node fed from inp to outp, and the one fed from inn to outn.

Every pulse starts from the same clamped state. pd cuts every current path, the reference and its start-up included. When pd falls, a level-sensing start-up brings the beta-multiplier reference up, the reference delivers its bias as currents into local diodes in each block, and a bias-ready detector keeps the outputs shorted and the output drive clamped until both the NMOS and the PMOS lines are up. The amplifier then slews and settles from zero differential output.

## Blocks

| Cell | Kind | Contents |
|---|---|---|
| robia_ref | xschem leaf | pd buffers, beta-multiplier reference with level-sensing start-up, 5-bit bias trim, bias currents for every block, bias-ready detector, ibias_mon copy |
| robia_input | xschem leaf | LVT NMOS and PMOS input pairs, folded-cascode summing stage, floating class-AB control pair |
| robia_output | xschem leaf | LVT class-AB output pair with standard-threshold headers, Miller capacitors, class-AB bias stacks, output equalizing switch |
| robia_cmfb | xschem leaf | resistive common-mode sense with feed-forward capacitors, switched vdd/2 divider, error amplifier |
| robia_osdac | xschem leaf | sign-magnitude offset-trim current DAC, 0.3 uA steps, out of the top folding nodes |
| robia_core | SPICE, spice/robia_core.spice, and drawn in Magic (layout/) | robia_input, robia_output and robia_cmfb, simulated from its extracted layout |
| robia | SPICE, spice/robia.spice | the blocks and the gain resistors (res_high_po, Rf of four Rin units) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | differential input, 3 kohm to each virtual-ground node |
| outp, outn | output | differential output, 1 pF detector load on each pin |
| pd | input | power-down, high turns everything off |
| bias_trim4..0 | input | bias trim, trimmed current (16 + code)/32 of the reference, code 16 nominal |
| os_trim6..0 | input | offset trim, os_trim6 the sign, os_trim5..0 the magnitude in 0.3 uA steps |
| ibias_mon | output | sinks a 1:1 copy of the trimmed bias current while on, for production trim. Tied to vss in the application |

The input common-mode range is vdd/2 - 0.125 V to vdd/2 + 0.125 V. Over it the virtual-ground nodes stay within 0.1 V of vdd/2, and the settle, stab, thd and headroom rows hold at both of its ends.

## Layout

robia_core is drawn by Magic Tcl scripts in layout/, one for each leaf and layout/robia_core.tcl, which places the three leaves on a common vertical axis and wires them. Every device comes from the kit's generators in Magic's sky130 Tcl, and the wiring is plain paint. The N and P input pairs are common-centroid (ABBA, with dummies at the row ends), the folding sources, cascodes and floating pairs are interdigitated per side, and the Miller capacitors, their series resistors and the CMFB sense resistors are mirror images about the axis. A guard ring surrounds each device and the input stage, and the core carries its own substrate and well taps. The schematics give each device the fingers that are drawn. `make layout` writes build/layout/robia_core.gds, and signoff/robia_core.toml checks it (zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match against the schematics, capacitance-only extraction). The core measures 244.8 um by 183.5 um (44913 um2).

![robia_core layout](doc/robia_core_layout.png)

## Results

The tables below are written by doc/datasheet.py from the sign-off run held in doc/runs/, as are the tables of doc/datasheet.rst. robia_core is simulated from its extracted layout (capacitance only), and robia_ref, robia_osdac and the gain resistors as schematics with junction areas and estimated wire loads, all with parallel identical transistors merged (below). The corners are the specification's four (tt; ss at 1.7 V and 125 C or -40 C with high resistors and capacitors; ff at 1.9 V and -40 C with low ones) and the project's ss_lowrc_hot (ss, 1.7 V, 125 C, low resistors and capacitors). Typical is tt, 1.8 V, 27 C with the nominal trim codes, and worst is the worst value over the corners, points and mismatch samples that the row names. Only model_settle comes from the model, compared with the transistors.

<!-- begin generated: runs (doc/datasheet.py) -->

The figures come from `signoff run signoff/robia.toml` on commit ca3ec7f (2026-12-22), which ended in SIGNOFF OPEN, and from `signoff run signoff/robia_core.toml` on commit ca3ec7f (2026-12-22), which ended in SIGNOFF PASS.

<!-- end generated: runs -->

<!-- begin generated: rows (doc/datasheet.py) -->

| Row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| settle_diff | at most 100 ns | 39.02 ns | 62.44 ns | ss_cold | met |
| settle_cm | at most 100 ns | 29.45 ns | 48.91 ns | ss_cold | met |
| gain_typical | 11.9 to 12.1 dB | 12.02 dB | 12.02 dB | tt | met |
| gain | 11.8 to 12.2 dB | 12.02 dB | 12.02 dB | ss_cold | met |
| bandwidth | at least 10 MHz | 40.76 MHz | 27.41 MHz | ss_cold | met |
| thd | at most -40 dBc |  | -72.05 dBc | ss_hot temp=-40 vdd=1.7 | met |
| pm_main | at least 55 deg | 83.91 deg | 78.11 deg | ss_lowrc_hot | met |
| pm_cmfb | at least 55 deg | 73.35 deg | 66.97 deg | ff_cold | met |
| ref_startup | at most 100 ns | 21.79 ns | 38.73 ns | ss_lowrc_hot | met |
| ref_ramp | 0.98 to 1.02 ratio | 1.000 ratio | 1.0000 ratio | ss_hot | met |
| offset_trimmed | -1.5 to 1.5 mV |  | -0.2343 mV | tt temp=27 vdd=1.8 sample 11 | met |
| offset_untrimmed | no limit |  | 3.106 mV | tt temp=27 vdd=1.8, sigma of 20 samples | printed only |
| offset_drift | no limit |  | 8.440 uV/C | tt temp=27 vdd=1.8, sigma of 20 samples | printed only |
| bias_trimmed | -5 to 5 % |  | 1.398 % | ss_hot temp=27 vdd=1.8 | met |
| idd_on | at most 1200 uA | 1100 uA | 1100 uA | tt | met |
| idd_off | at most 2 uA |  | 0.07364 uA | ff_cold temp=125 | met |
| noise | at most 15 nV/rtHz | 26.48 nV/rtHz | 30.54 nV/rtHz | ss_hot | printed only, missed |
| model_settle | -10 to 10 % | -4.811 % | -8.160 % | ss_cold | met |
| ring | at most 0.5 band | 0.0001494 band | 0.02322 band | ss_lowrc_hot | met |
| cm_error | -50 to 50 mV | 0.5698 mV | -7.864 mV | ss_cold | met |
| vod_at_release | -10 to 10 mV | -2.529 mV | -6.240 mV | ss_lowrc_hot | met |
| line_share_at_release | at least 0.9 share | 0.9460 share | 0.8083 share | ss_lowrc_hot | missed, pending |
| settle_diff_mismatch | at most 100 ns |  | 67.12 ns | ss_cold sample 9 | met |
| settle_cm_mismatch | at most 100 ns |  | 55.51 ns | ss_cold sample 8 | met |
| ring_mismatch | at most 0.5 band |  | 0.001537 band | tt sample 10 | met |
| cm_error_mismatch | -50 to 50 mV |  | -45.55 mV | ss_cold sample 8 | met |
| line_share_mismatch | at least 0.9 share |  | 0.9034 share | tt sample 10 | met |
| settle_diff_trimmed | at most 100 ns | 42.50 ns | 61.00 ns | ss_cold | met |
| settle_cm_trimmed | at most 100 ns | 31.58 ns | 48.16 ns | ss_cold | met |
| ring_trimmed | at most 0.5 band | 0.0001682 band | 0.08112 band | ss_lowrc_hot | met |
| pm_main_trimmed | at least 55 deg | 83.22 deg | 78.37 deg | ss_lowrc_hot | met |
| pm_cmfb_trimmed | at least 55 deg | 72.43 deg | 65.06 deg | ss_lowrc_hot | met |
| pm_cmfb_trimmed_lowrc_cold | at least 55 deg |  | 60.03 deg | ss_lowrc_hot temp=-40 vin_shift=-0.125 | met |
| settle_diff_trimmed_mismatch | at most 100 ns |  | 64.30 ns | ss_cold sample 8 | met |
| ring_trimmed_mismatch | at most 0.5 band |  | 0.0008015 band | tt sample 10 | met |
| headroom_trimmed | at least 100 mV |  | 78.00 mV | ff_cold temp=125 vin_shift=0.125 | missed, pending |
| idd_on_trimmed | at most 1200 uA | 976.4 uA | 1239 uA | ss_lowrc_hot | printed only, missed |
| output_stage_current_trimmed | no limit | 187.1 uA | 187.1 uA | tt | printed only |
| output_stage_ratio_trimmed | no limit | 0.7617 ratio | 0.7617 ratio | tt | printed only |
| settle_diff_offset_trim | at most 100 ns |  | 64.79 ns | ss_cold os_code=-63 | met |
| settle_cm_offset_trim | at most 100 ns |  | 46.75 ns | ss_cold os_code=-63 | met |
| settle_diff_cm_range | at most 100 ns |  | 64.25 ns | ss_cold vin_shift=-0.125 | met |
| settle_cm_cm_range | at most 100 ns |  | 54.28 ns | ss_cold vin_shift=-0.125 | met |
| pm_main_cm_range | at least 55 deg |  | 78.15 deg | ss_lowrc_hot vin_shift=-0.125 | met |
| pm_cmfb_cm_range | at least 55 deg |  | 66.70 deg | ff_cold vin_shift=-0.125 | met |
| thd_cm_range | at most -40 dBc |  | -71.06 dBc | ss_hot temp=-40 vdd=1.7 vin_shift=-0.125 | met |
| settle_diff_ff_hot | at most 100 ns |  | 31.35 ns | ff_cold temp=125 vdd=1.7 | met |
| line_share_ff_hot | at least 0.9 share |  | 0.7682 share | ff_cold temp=125 vdd=1.7 | missed, pending |
| cm_error_ff_hot | -50 to 50 mV |  | 12.53 mV | ff_cold temp=125 vdd=1.9 | met |
| settle_cm_ff_hot | at most 100 ns |  | 26.26 ns | ff_cold temp=125 vdd=1.7 | met |
| gain_ff_hot | 11.8 to 12.2 dB |  | 11.99 dB | ff_cold temp=125 vdd=1.7 | met |
| pm_main_ff_hot | at least 55 deg |  | 80.95 deg | ff_cold temp=125 vdd=1.7 | met |
| pm_cmfb_ff_hot | at least 55 deg |  | 69.03 deg | ff_cold temp=125 vdd=1.9 | met |
| thd_ff_hot | at most -40 dBc |  | -62.72 dBc | ff_cold temp=125 vdd=1.7 | met |
| pm_main_end_codes | at least 45 deg |  | 72.35 deg | ss_lowrc_hot bias_code=31 | met |
| pm_cmfb_end_codes | at least 45 deg |  | 63.37 deg | ff_cold bias_code=0 | met |
| dc_operating_point | at most 1 mV | 0.00005644 mV | 0.0005439 mV | ff_cold | met |
| headroom | at least 100 mV |  | 19.20 mV | ss_lowrc_hot temp=-40 vin_shift=-0.125 | missed, pending |
| output_stage_current | no limit | 210.7 uA | 210.7 uA | tt | printed only |
| output_stage_ratio | no limit | 0.7526 ratio | 0.7526 ratio | tt | printed only |

<!-- end generated: rows -->

<!-- begin generated: core (doc/datasheet.py) -->

robia_core alone (`signoff run signoff/robia_core.toml` on commit ca3ec7f (2026-12-22), extracted layout, biased by robia_ref): open-loop gain 62.57 dB and unity-gain frequency 134.1 MHz at the worst of its corners. DRC passed, LVS passed, and the planted layout fault was caught.

<!-- end generated: core -->

doc/crossings.rst records one run of `make crossings` on commit ca3ec7f (2 minutes 25 seconds with six jobs), with the device that sets the least headroom at each point. Its 29 misses are line_share_at_release at two crossings (0.768 at ff, 1.7 V, 125 C with low resistors and capacitors, the case of the row line_share_ff_hot, and 0.808 at ss_lowrc_hot) and headroom at 27 of its 36 points (19.2 mV at worst, at the out_pbias sinks at ss, -40 C with low resistors and capacitors, and 42.2 mV at the top folding cascodes at ff, 125 C with high ones); both rows are pending, with top_stack_ff_hot. doc/cc_sweep.rst records `make cc_sweep` on the same commit.

What is not met or not built yet is listed in signoff/pending, which `make test` prints at its end.

## Views for integration

doc/datasheet.rst is the macro's reference manual: pins, operating conditions, electrical characteristics over the corners, power-up timing, the trim flow, the layout and application notes. Its tables come from the sign-off run in doc/runs/ through doc/datasheet.py, which also writes the tables above, and its plots (settling, closed-loop response, output spectrum) from doc/plots.py.

| View | File | Notes |
|---|---|---|
| xschem symbols | xschem/robia.sym and xschem/CELL.sym of each leaf | written by xschem/make_symbols.py from the netlists' port order. robia.sym netlists as an instance of the subcircuit robia and includes spice/robia.spice. Put xschem/ on XSCHEM_USER_LIBRARY_PATH, and include spice/robia_core.spice and the leaf netlists as well |
| Verilog-A model | model/robia.va | pd is a continuous input. doc/model.rst gives its equations and where the model bench takes each parameter, and doc/model_records.rst its long records |
| production trim | trim/ (robia_trim, command robia-trim) | picks the bias and offset codes from tester files. doc/trim.rst gives the flow, the file formats and the errors |

signoff/robia.toml plants two circuit faults, each a patch in tests/faults/ that signoff applies to a copy: the Miller capacitors at half their area (caught by pm_cmfb, and the model bench's loop parameters follow it, doc/model.rst) and the start-up cut switch of robia_ref gated from vdd (caught by idd_off). signoff/robia_core.toml plants a layout fault that LVS catches.

## Building and testing

The project needs the SKY130 PDK under $PDK_ROOT, ngspice, xschem, Magic, OpenVAF, Python 3.11 with numpy and pytest, and `signoff`, the project's sign-off command. `make plots` also needs matplotlib. Only a run of `signoff` that ends in SIGNOFF PASS signs ROBIA off. Until every open item is closed it ends in SIGNOFF OPEN.

```
make              # netlists the leaf cells, draws the core and runs the settle bench at the typical corner
make sim          # the netlists that signoff/robia.toml simulates, in build/sim/ (below)
make test         # Python tests, then signoff run on every configuration in signoff/, then the open items
make crossings    # once, outside CI: every bench at the crossings of the ranges, into doc/crossings.rst
make cc_sweep     # once, outside CI: Miller capacitors 10% either side, into doc/cc_sweep.rst
make picture      # the layout picture in doc/, with the klayout module of $PYTHON_EXE
make model        # the Verilog-A model compiled by OpenVAF into build/model/robia.osdi (make sim does it too)
make records      # once, outside CI: long records on the model, into doc/model_records.rst
make plots        # once, after make signoff: the datasheet's plots in doc/
make datasheet    # after make signoff on a committed tree: the run into doc/runs/, then the generated tables
```

signoff/robia.toml simulates robia_ref and robia_osdac from their schematics' netlists and robia_core from Magic's extraction of its layout (`signoff extract`, capacitance only), each passed through bench/merge_parallel.py, which merges parallel identical transistors (same nodes, model and sizes, drain and source exchanged where their areas go with them) into one instance with m=N and mult=N. The schematics and the layout keep every copy as its own instance, as the plan asks (doc/design_review.rst, row SIM). The kit scales its threshold mismatch by 1/sqrt(l*w*mult), so a merged instance spreads as the mean of its N units; the merge removes 500 of 849 transistor instances, and with exchanged drains and sources left apart it already took one settle run at tt from 144 to 65 s (doc/failures.rst, bench runs). doc/failures.rst (bench runs) gives the checks of this and of the benches' step settings.

`make signoff` took 6 minutes 26 seconds on eight cores on commit ca3ec7f, the run behind the tables above, its two planted circuit faults (24 s) and the model bench included. Before the merge of parallel transistors and the benches' step settings, `make test` took 92 minutes (clean clone of 4ec5544). .ci/run installs the Python packages and the trim package and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the five leaf cells, netlisted by make into build/xschem/, and the symbols of the leaves and of robia |
| spice/ | robia_core.spice and robia.spice, the levels above the leaves |
| layout/ | Magic Tcl scripts of the drawn core and the picture script |
| model/ | robia.va, the Verilog-A model |
| bench/ | ngspice decks, the shared settle measures, the op, trim, trimmed and model command benches, the model's parameter fit and records, the merge of parallel transistors for simulation, and the crossings and Miller capacitor sweep scripts |
| trim/ | robia_trim, the production-trim procedure, with its command robia-trim |
| signoff/ | robia.toml, the locked limits it includes, robia_core.toml for the drawn core, and the pending list |
| doc/ | datasheet and its generators, model and trim manuals, design review table, design failure notes, crossings, Miller capacitor sweep and model records, the sign-off run of the datasheet (runs/), plots and layout picture |
| tests/ | tests of the Python code and of the settle measures, with their cases in tests/cases/ and the planted faults in tests/faults/ |
