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

robia_core is drawn by Magic Tcl scripts in layout/, one for each leaf and layout/robia_core.tcl, which places the three leaves on a common vertical axis and wires them. Every device comes from the kit's generators in Magic's sky130 Tcl, and the wiring is plain paint. The N and P input pairs are common-centroid (ABBA, with dummies at the row ends), the folding sources, cascodes and floating pairs are interdigitated per side, and the Miller capacitors, their series resistors and the CMFB sense resistors are mirror images about the axis. A guard ring surrounds each device and the input stage, and the core carries its own substrate and well taps. The schematics give each device the fingers that are drawn. `make layout` writes build/layout/robia_core.gds, and signoff/robia_core.toml checks it (zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match against the schematics, capacitance-only extraction). The core measures 244.8 um by 188.7 um (46186 um2).

![robia_core layout](doc/robia_core_layout.png)

## Results

The figures below come from one `signoff run signoff/robia.toml` on the schematic: every leaf cell as transistors with junction areas and estimated wire loads, the levels above as SPICE, at the four corners of the specification (tt; ss at 1.7 V and 125 C or -40 C with high resistors and capacitors; ff at 1.9 V and -40 C with low ones). Typical is tt, 1.8 V, 27 C with the nominal trim codes. Worst is the worst value over the corners the row names. No figure yet comes from an extracted layout or from the model. The run ended in SIGNOFF OPEN, with every miss on the pending list.

| Row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| settle_diff | at most 100 ns | 25.0 ns | 44.4 ns | ss_cold | met on the schematic |
| settle_cm | at most 100 ns | 14.9 ns | 29.1 ns | ss_hot | met on the schematic |
| gain_typical | 11.9 to 12.1 dB | 12.02 dB | | tt | met |
| gain | 11.8 to 12.2 dB | | 12.02 dB | ss_cold | met |
| bandwidth | at least 10 MHz | 68.3 MHz | 45.0 MHz | ss_cold | met on the schematic |
| thd, 1.7 V, -40 C | at most -40 dBc | | -79.2 dBc | ff_cold | met |
| pm_main | at least 55 deg | | 65.7 deg | ff_cold | met |
| pm_cmfb | at least 55 deg | | 64.8 deg | ff_cold | met |
| ref_startup | at most 100 ns | 26.1 ns | 35.5 ns | ss_cold | met |
| ref_ramp | 0.98 to 1.02 | | 1.00 | every corner | met |
| offset_trimmed, 20 mismatch samples | within 1.5 mV | | -0.26 mV | tt, sample 7 | met |
| offset_untrimmed (reported) | | | 3.48 mV sigma | tt | |
| offset_drift (reported) | | | 8.45 uV/C sigma | tt | |
| bias_trimmed | within 5% | -0.46% | 1.31% | ss_hot process at 27 C | met |
| idd_on | at most 1200 uA | 977 uA | | tt | met |
| idd_off, 125 C | at most 2 uA | | 0.021 uA | ff_cold process | met |
| noise (stretch) | at most 15 nV/rtHz | | 34.8 nV/rtHz | ss_hot | missed, printed only |
| model_settle | within 10% | | | | not built |
| settle at bias codes 7 and 26 (project row) | at most 100 ns | | 60.1 ns diff, 40.6 ns cm | ss_cold, code 7 | met |
| settle at offset codes -63 and +63 (project row) | at most 100 ns | | 46.7 ns diff, 35.4 ns cm | ss_cold | met |
| headroom (project row) | at least 100 mV | | 102.7 mV | ss, 125 C, virtual ground 0.1 V low | met |

What is not met or not built yet is listed in signoff/pending, which `make test` prints at its end: the Verilog-A model, the drawn and extracted robia_core, the planted faults, the datasheet, the crossings of the ranges, the Cc sweep, the DC convergence at -40 C and the noise stretch row.

## Building and testing

The project needs the SKY130 PDK under $PDK_ROOT, ngspice, xschem, Magic, Python 3.11 with numpy and pytest, and `signoff`, the project's sign-off command. Only a run of `signoff` that ends in SIGNOFF PASS signs ROBIA off. Until every open item is closed it ends in SIGNOFF OPEN.

```
make              # netlists the leaf cells, draws the core and runs the settle bench at the typical corner
make test         # Python tests, then signoff run on every configuration in signoff/, then the open items
make crossings    # once, outside CI: every bench at the crossings of the ranges, into doc/crossings.rst
make cc_sweep     # once, outside CI: Miller capacitors 10% either side, into doc/cc_sweep.rst
make picture      # the layout picture in doc/, with the klayout module of $PYTHON_EXE
```

`make test` took 8.5 to 9 minutes on eight cores in the runs of .ci/run on a clean clone. .ci/run installs the Python packages and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the five leaf cells, netlisted by make into build/xschem/ |
| spice/ | robia_core.spice and robia.spice, the levels above the leaves |
| layout/ | Magic Tcl scripts of the drawn core and the picture script |
| bench/ | ngspice decks, the shared settle measures, the op, trim and trimmed command benches, and the crossings and Miller capacitor sweep scripts |
| trim/ | robia_trim, the production-trim procedure |
| signoff/ | robia.toml, the locked limits it includes, robia_core.toml for the drawn core, and the pending list |
| doc/ | design review table, design failure notes, crossings and Miller capacitor sweep records, layout picture |
| tests/ | tests of the Python code and of the settle measures, with their cases in tests/cases/ and the planted faults in tests/faults/ |
