# Layout

The drawn leaves of robia_core are Magic Tcl scripts. Every device is placed by the kit's own generators (the `sky130::` procedures behind Magic's device menu) with its guard ring, so each cell carries its own substrate and n-well taps. The wiring is plain paint: straight metal runs and vias at coordinates that the script computes from the device table at its top. layout/draw.tcl holds the placement and paint procedures that the leaf scripts share.

## Floorplan

Every transistor stands on one row with its bounding box bottom at y = 0, and x = 0 is the axis of symmetry of the core. Gate contacts are drawn on the top of each device only. Sources, drains and guard ring ties run down on metal1 to the lower channel, and gates run up on metal1 to the upper channel. Each channel net has its own horizontal metal2 track over the span of its pins. A net that appears in both channels is joined by a vertical metal3 feedthrough in a gap between devices. Resistors and MIM capacitors sit above the upper channel and reach it on metal1 (resistors) or metal3 (capacitor plates).

Multi-finger devices have their gate contacts joined by a metal1 bar. Below a gate length of 0.26 um the generator alternates the gate contacts between top and bottom, so those devices get a bar at each end joined on the side away from the guard ring tie, and their strips are combed on metal2 and dropped to the lower channel on metal3.

A transistor drawn mirrored has its strips counted from the right and its guard ring tie on the right, so a mirrored copy of a half circuit is an exact mirror image.

## Building and checking

The scripts run in batch from the project's root and write build/layout/CELL.gds.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/robia_cmfb.tcl
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/robia_output.tcl
```

A leaf is checked by `signoff` through a configuration of kind analog that lists it in [library] cells with `layout = "build/layout/{cell}.gds"`. `signoff run CONFIG --only drc,lvs` runs the kit's KLayout deck, Magic's full rules and the netgen match in under a minute. `signoff extract CONFIG CELL` writes build/extracted/CELL.spice, the netlist that the benches simulate in place of the schematic.

The schematic that LVS compares must have exactly the devices drawn: the finger plan below, with no wire-load capacitors, because an ideal capacitor has no layout. Parallel units and series resistor units are merged by the match, but the schematic should still hold them as drawn so that schematic and extraction simulate the same devices.

## Finger plans

W is the width of one finger. Devices not listed are drawn exactly as in the schematic, with one finger.

robia_cmfb:

| Device | Type | W (um) | L (um) | nf | Instances | Note |
|---|---|---|---|---|---|---|
| XM6a, XM6b | nfet_01v8_lvt | 2 | 0.35 | 1 | 2 in parallel | error amplifier, cm_sense side |
| XM7a, XM7b | nfet_01v8_lvt | 2 | 0.35 | 1 | 2 in parallel | error amplifier, cm_ref side |
| XR1a, XR1b | res_high_po | 0.35 | 24.5 | | 2 in series, node sense_mid_p | sense resistor to outp |
| XR2a, XR2b | res_high_po | 0.35 | 24.5 | | 2 in series, node sense_mid_n | sense resistor to outn |
| XR3a to XR3d | res_high_po | 0.35 | 24.7 | | 4 in series, divider_top to cm_ref | upper divider half |
| XR4a to XR4d | res_high_po | 0.35 | 24.7 | | 4 in series, divider_bottom to cm_ref | lower divider half |

The error amplifier pair is drawn ABBA (XM6a, XM7a, XM7b, XM6b) about the axis with every source on an inner strip. The sense resistors, the divider halves and the feed-forward capacitors are mirror images about the axis. XM3 and XM5 stand at the two ends of the row, because their 20.8 and 22.4 um single fingers are twice as tall as any other device.

robia_output:

| Device | Type | W (um) | L (um) | nf | Total W (um) | Note |
|---|---|---|---|---|---|---|
| XM1, XM2 | pfet_01v8 | 8.35 | 0.25 | 12 | 100.2 | headers, six units of XM7 |
| XM7 | pfet_01v8 | 8.35 | 0.25 | 2 | 16.7 | header replica |
| XM3, XM4 | pfet_01v8_lvt | 3.6 | 0.5 | 6 | 21.6 | output PMOS, six units of XM8 |
| XM5, XM6 | nfet_01v8_lvt | 3 | 0.35 | 6 | 18 | output NMOS, six units of XM11 |
| XM9 | pfet_01v8_lvt | 7 | 0.35 | 4 | 28 | floating PMOS replica |
| XM10 | nfet_01v8_lvt | 3 | 0.35 | 4 | 12 | floating NMOS replica |

The 2/3 replica ratios hold against the floating pair of robia_input when its PMOS is drawn as 7 um fingers (nf 6) and its NMOS as 3 um fingers (nf 6). The outn half is the mirror image of the outp half. The bias stacks, the header inverter and the output equalizing switches sit between the two halves. The device table at the top of layout/robia_output.tcl sets every size, so the cell follows the schematic when its sizes change.

## Results

| Cell | Size (um) | Area (um²) | DRC | LVS |
|---|---|---|---|---|
| robia_cmfb | 55.8 x 56.5 | 3153 | no errors | match |
| robia_output | 105.3 x 53.8 | 5669 | no errors | match |

DRC covers the kit's KLayout deck and Magic's full rules. Density and antenna rules are not run on these cells.
