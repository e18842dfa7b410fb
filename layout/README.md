# Layout

The drawn leaves of robia_core are Magic Tcl scripts. Every device is placed by the kit's own generators (the `sky130::` procedures behind Magic's device menu) with its guard ring, so each cell carries its own substrate and n-well taps. The wiring is plain paint: straight metal runs and vias at coordinates that the script computes from the device table at its top. layout/draw.tcl holds the placement and paint procedures that the leaf scripts share.

## Floorplan

Each transistor row has its bounding box bottom on one y, and x = 0 is the axis of symmetry of the core. robia_cmfb and robia_output have one row on y = 0. robia_input has an NMOS row on y = 0 and a PMOS row above it, and each row has its own pair of channels. Gate contacts are drawn on the top of each device only. Sources, drains and guard ring ties run down on metal1 to the lower channel of their row, and gates run up on metal1 to its upper channel. Each channel net has its own horizontal metal2 track over the span of its pins. A net that appears in more than one channel is joined by a vertical metal3 feedthrough, either in a gap between devices or over a device that has no metal3 of its own. Resistors and MIM capacitors sit above the upper channel and reach it on metal1 (resistors) or metal3 (capacitor plates), except the two ncas_foot resistor units of robia_input, which stand in the NMOS row.

Multi-finger devices have their gate contacts joined by a metal1 bar. Below a gate length of 0.26 um the generator alternates the gate contacts between top and bottom, so those devices get a bar at each end joined on the side away from the guard ring tie, and their strips are combed on metal2 and dropped to the lower channel on metal3. The strip pitch is L + 0.29 um, but never less than 0.48 um, which the contact to gate spacing sets at L = 0.15 um.

A transistor drawn mirrored has its strips counted from the right and its guard ring tie on the right, so a mirrored copy of a half circuit is an exact mirror image.

robia_input is drawn from the axis outwards. Its left half is its right half mirrored with every p and n device exchanged, so the two instances of a split device alternate with those of its partner along the row (XM19a, XM20a on the left and XM19b, XM20b on the right, in that order from left to right) and each device has one instance on each side. The input pairs are the exception. They are common-centroid ABBA about the axis (XM15a, XM16a, XM16b, XM15b, and the same for XM17 and XM18), every source on an outer strip, with a dummy of one finger at each end of each pair. The dummies have every terminal on vss (NMOS) or ptail (PMOS), so LVS drops them as shorted devices. The n-wells of the PMOS pair and of its dummies are tied to ptail. The bias devices stand at the two ends of the rows. A substrate ring drawn by the kit's `sky130::subconn_guard_draw` surrounds the cell and is strapped to vss at three points.

robia_core stacks robia_output, robia_input and robia_cmfb from the bottom, all on the axis, so the Miller capacitors and the CMFB sense resistors are symmetric about it. The class-AB bias stacks stay between the two output halves inside robia_output, beside the output devices they replicate. Every leaf script writes build/layout/CELL.tracks with its outline, its channel tracks and its port positions. The core script reads those files and runs each joined track out on metal2 to a metal3 column at the side of the stack. Columns are on a 0.8 um pitch, the supply columns are 1.2 um wide, the differential nets of the p half have their columns on the left and those of the n half on the right, and the bias, hold_b and supply columns are drawn on both sides. The core ports are labelled on the leaf ports they come from, sense_p and sense_n on the output plates of the CMFB feed-forward capacitors.

## Building and checking

`make layout` runs the scripts in batch from the project's root, the leaves first because robia_core reads their GDS files, and each writes build/layout/CELL.gds. One script can also be run by hand:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/robia_input.tcl </dev/null
```

signoff/robia_core.toml checks the drawn core: `signoff run signoff/robia_core.toml --only drc,lvs` runs the kit's KLayout deck, Magic's full rules and the netgen match in under a minute, and the whole run adds the capacitance-only extraction, the core's own rows and the planted layout fault. `signoff extract signoff/robia_core.toml robia_core` writes build/extracted/robia_core.spice, and `make sim` merges its parallel identical transistors into build/sim/robia_core.spice (bench/merge_parallel.py), the netlist that the benches of signoff/robia.toml simulate in place of the schematic. `make picture` draws doc/robia_core_layout.png.

The schematic that LVS compares must have exactly the devices drawn: the finger plan below, with no wire-load capacitors, because an ideal capacitor has no layout. For robia_core it is build/netlist/robia_core.spice, which make writes from spice/robia_core.spice and the three leaf netlists. Parallel units and series resistor units are merged by the match, but the schematic should still hold them as drawn so that schematic and extraction simulate the same devices.

## Finger plans

W is the width of one finger. Devices not listed are drawn exactly as in the schematic, with one finger.

robia_cmfb:

| Device | Type | W (um) | L (um) | nf | Instances | Note |
|---|---|---|---|---|---|---|
| XM3 | nfet_01v8 | 2.4 | 0.5 | 12 | 1 | cm_nbias diode |
| XM5 | nfet_01v8 | 2.4 | 0.5 | 14 | 1 | error amplifier tail |
| XM6a, XM6b | nfet_01v8_lvt | 2 | 0.5 | 1 | 2 in parallel | error amplifier, cm_sense side |
| XM7a, XM7b | nfet_01v8_lvt | 2 | 0.5 | 1 | 2 in parallel | error amplifier, cm_ref side |
| XM9 | pfet_01v8 | 2.9 | 0.5 | 2 | 1 | load diode, cm_ref side |
| XM10 | pfet_01v8 | 2.9 | 0.5 | 6 | 1 | load mirror, 3 x XM9 |
| XM11 | nfet_01v8 | 2.1 | 0.5 | 6 | 1 | cm_ctrl diode, fingers of XM25 and XM26 |
| XR1a, XR1b | res_high_po | 0.35 | 24.5 | | 2 in series, node sense_mid_p | sense resistor to outp |
| XR2a, XR2b | res_high_po | 0.35 | 24.5 | | 2 in series, node sense_mid_n | sense resistor to outn |
| XR3a to XR3d | res_high_po | 0.35 | 24.7 | | 4 in series, divider_top to cm_ref | upper divider half |
| XR4a to XR4d | res_high_po | 0.35 | 24.7 | | 4 in series, divider_bottom to cm_ref | lower divider half |

The error amplifier pair is drawn ABBA (XM6a, XM7a, XM7b, XM6b) about the axis with every source on an inner strip. The sense resistors, the divider halves and the feed-forward capacitors are mirror images about the axis. XM3 and XM5 stand at the two ends of the row, and their gates drop to the lower channel.

robia_output:

| Device | Type | W (um) | L (um) | nf | Total W (um) | Note |
|---|---|---|---|---|---|---|
| XM1, XM2 | pfet_01v8 | 8.35 | 0.25 | 12 | 100.2 | headers, six units of XM7 |
| XM7 | pfet_01v8 | 8.35 | 0.25 | 2 | 16.7 | header replica |
| XM3, XM4 | pfet_01v8_lvt | 3.6 | 0.5 | 6 | 21.6 | output PMOS, six units of XM8 |
| XM5, XM6 | nfet_01v8_lvt | 3 | 0.35 | 6 | 18 | output NMOS, six units of XM11 |
| XM9 | pfet_01v8_lvt | 7 | 0.35 | 4 | 28 | floating PMOS replica |
| XM10 | nfet_01v8_lvt | 3 | 0.35 | 4 | 12 | floating NMOS replica |
| XM18 | nfet_01v8_lvt | 4 | 0.15 | 4 | 16 | output equalizing switch, NMOS |
| XM19 | pfet_01v8_lvt | 8 | 0.35 | 4 | 32 | output equalizing switch, PMOS |

robia_input:

| Device | Type | W (um) | L (um) | nf | Instances | Note |
|---|---|---|---|---|---|---|
| XM15, XM16 | nfet_01v8_lvt | 6.25 | 0.35 | 4 | 2 each, a and b | N pair, ABBA |
| XD1, XD2 | nfet_01v8_lvt | 6.25 | 0.35 | 1 | 1 each | N pair dummies, all terminals on vss |
| XM17, XM18 | pfet_01v8_lvt | 7.5 | 0.35 | 4 | 2 each | P pair, ABBA, well on ptail |
| XD3, XD4 | pfet_01v8_lvt | 7.5 | 0.35 | 1 | 1 each | P pair dummies, all terminals on ptail |
| XM1 | nfet_01v8 | 2.25 | 0.5 | 10 | 1 | in_nbias diode |
| XM9 | nfet_01v8 | 2.25 | 0.5 | 5 | 1 | pcas source |
| XM13 | nfet_01v8 | 2.25 | 0.5 | 8 | 2 | N tail |
| XM39 | nfet_01v8 | 4.1 | 0.75 | 7 | 1 | rep_gate diode |
| XM14 | pfet_01v8 | 4 | 0.5 | 8 | 2 | P tail |
| XM3 | pfet_01v8 | 4 | 0.5 | 10 | 1 | in_ptail diode |
| XM2 | pfet_01v8 | 1.2 | 0.3 | 18 | 1 | in_pbias reference |
| XM7 | pfet_01v8 | 1.2 | 0.3 | 5 | 1 | ncas source |
| XM37 | pfet_01v8 | 1.2 | 0.3 | 20 | 1 | top folding source replica |
| XM43 | pfet_01v8 | 7.5 | 0.15 | 8 | 1 | in_pbias cascode |
| XM38 | pfet_01v8 | 7.5 | 0.15 | 9 | 1 | replica cascode |
| XM19, XM20 | pfet_01v8 | 1.2 | 0.3 | 20 | 2 each | top folding sources |
| XM21, XM22 | pfet_01v8 | 7.5 | 0.15 | 4 | 2 each | PMOS cascodes |
| XM23, XM24 | nfet_01v8 | 4.1 | 0.75 | 4 | 2 each | bottom folding sources, fixed part |
| XM25, XM26 | nfet_01v8 | 2.1 | 0.5 | 4 | 2 each | bottom folding sources, CMFB part |
| XM27, XM28 | nfet_01v8 | 6 | 0.15 | 2 | 2 each | NMOS cascodes |
| XM29, XM31 | pfet_01v8_lvt | 7 | 0.42 | 3 | 2 each | floating PMOS |
| XM30, XM32 | nfet_01v8_lvt | 3 | 0.42 | 3 | 2 each | floating NMOS |
| XM33 to XM36 | nfet_01v8 | 4 | 0.15 | 4 | 1 each | floating pair switches |
| XR1a, XR1b | res_high_po | 0.35 | 3.75 | | 2 in series, node ncas_mid | ncas_foot resistor |

Every mirror family is built from equal fingers: 2.25 um for in_nbias (XM1, XM9, XM13), 1.2 um for in_pbias (XM2, XM7, XM19, XM20, XM37), 4 um for in_ptail (XM3, XM14), 4.1 um for rep_gate (XM39, XM23, XM24) and 2.1 um for cm_ctrl (XM11 of robia_cmfb, XM25, XM26). In robia_cmfb the load mirror is built from 2.9 um fingers (XM9, XM10). The in_ptail and rep_gate families have no whole ratio at their design sizes, so XM14 is drawn at 64 um (63.4 in the design, 0.95% more) and XM39 at 28.7 um (28.5, 0.70% more), and the schematic carries the drawn sizes. The device table at the top of layout/robia_input.tcl sets every size, the instance count and the fingers per instance.

The 2/3 replica ratios hold against the floating pair of robia_input, whose PMOS is drawn as six 7 um fingers and its NMOS as six 3 um fingers, each in two instances of three. The outn half is the mirror image of the outp half. The bias stacks, the header inverter and the output equalizing switches sit between the two halves. The output PMOS has six 3.6 um fingers like its replica XM8, and the headers twelve 8.35 um fingers like the two of XM7.

The four Miller capacitors (15.2 x 15.2 um) stand above the upper channel, mirror images about the axis, each with its series resistor (XR1 to XR4, 1 x 13 um) on its outer side. A resistor joins its output gate track at its lower end, and its upper end reaches the top plate of its capacitor on metal4. The kit's generators draw high-po resistors only in the five standard widths, so the 1 um units are drawn by the 0.69 um generator with its width limits set to 1 um. Magic extracts them as res_high_po of W = 1 um. The device table at the top of layout/robia_output.tcl sets every size, so the cell follows the schematic when its sizes change.

## Results

| Cell | Size (um) | Area (um²) | DRC | LVS | Wiring capacitance |
|---|---|---|---|---|---|
| robia_cmfb | 81.6 x 53.7 | 4381 | no errors | match | |
| robia_output | 109.2 x 57.8 | 6306 | no errors | match | |
| robia_input | 226.3 x 68.0 | 15398 | no errors | match | |
| robia_core | 244.8 x 183.5 | 44913 | no errors | match | 2379 fF |

The leaf rows come from `signoff run --only drc,lvs` on a scratch configuration that lists each leaf alone, except the size of robia_output, which is the outline that layout/robia_output.tcl writes with its 0.46 pF Miller capacitors (commit fd82989). The robia_core row and the net table below come from `signoff run signoff/robia_core.toml` and `signoff extract signoff/robia_core.toml robia_core` on the committed scripts and schematics. DRC covers the kit's KLayout deck and Magic's full rules. Density and antenna rules are not run on these cells. The wiring capacitance is the total that `signoff extract` finds in robia_core, coupling included.

| Net | Wiring capacitance (fF) |
|---|---|
| pgate_p, pgate_n | 121.6, 120.8 |
| ngate_p, ngate_n | 73.8, 75.6 |
| miller_pgate_p, miller_pgate_n | 24.3, 24.3 |
| miller_ngate_p, miller_ngate_n | 24.3, 24.3 |
| fold_p, fold_n | 76.1, 83.7 |
| foldb_p, foldb_n | 59.8, 64.4 |
| outp, outn | 87.4, 85.4 |
| vg_p, vg_n | 20.0, 20.6 |
| out_nbias, out_pbias | 101.8, 121.2 |
| rep_gate | 99.8 |
| cm_ctrl | 72.0 |

The schematics carry no wire loads, so these are left to the extracted netlist. The folding nodes carry the most of the input stage, because each of them runs the full width of robia_input in two channels, and fold_p and fold_n also reach the 40 narrow fingers of each top folding source. Their p and n values differ by 7 to 10% because adjacent tracks in a channel have different neighbours.
