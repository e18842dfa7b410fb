ROBIA datasheet
===============

ROBIA is a duty-cycled, fully differential IF amplifier for industrial wake-up receivers in SKY130. It amplifies by 12 dB with poly resistors around a two-stage operational amplifier and drives a 1 pF detector input on each output with a rail-to-rail class-AB stage. It runs from one 1.7 to 1.9 V supply over -40 to 125 C.

The receiver turns ROBIA on for 200 ns in every 1 us. Everything inside the macro is off between pulses, the current reference included, so every pulse is a cold start and the off current is leakage alone. When pd falls, a level-sensing start-up brings the beta-multiplier reference up, every bias line charges from a current of its own, and a bias-ready detector keeps the outputs shorted and the output drive clamped until the NMOS and PMOS lines of the core are up. The amplifier then slews and settles from zero differential output, and the differential and common-mode outputs are within 1% of their final values well inside 100 ns of the falling edge of pd.

The bias current and the input offset are trimmed in production through two trim buses, and a monitor pin carries a copy of the trimmed bias current for the tester.

Block diagram
-------------

::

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

The closed loop is inverting (vod = -4 vid). Rf joins the virtual-ground node fed from inp to outp, and the one fed from inn to outn.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - robia_ref
     - pd buffers, beta-multiplier reference with level-sensing start-up, 5-bit bias-trim mirror, bias currents for every block, bias-ready detector, ibias_mon copy
   * - robia_input
     - LVT NMOS and PMOS input pairs, folded-cascode summing stage, floating class-AB control pair
   * - robia_output
     - LVT class-AB output pair with standard-threshold headers, Miller capacitors, class-AB bias stacks, output equalizing switch
   * - robia_cmfb
     - resistive common-mode sense with feed-forward capacitors, switched vdd/2 divider, error amplifier
   * - robia_osdac
     - sign-magnitude offset-trim current DAC into the folding nodes
   * - robia_gain
     - Rin of one 3 kohm res_high_po unit and Rf of four such units on each side

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - inp, inn
     - input
     - differential input, 3 kohm to each virtual-ground node
   * - outp, outn
     - output
     - differential output, for a 1 pF detector input on each pin
   * - pd
     - input
     - power-down at vdd logic levels, high turns everything off
   * - bias_trim4 to bias_trim0
     - input
     - bias trim code, static logic levels. The trimmed current is (16 + code)/32 of the reference current, code 16 is nominal
   * - os_trim6 to os_trim0
     - input
     - offset trim, static logic levels. os_trim6 is the sign (low raises vod) and os_trim5 to os_trim0 the magnitude in 0.3 uA steps of the DAC
   * - ibias_mon
     - output
     - sinks a copy of the trimmed bias current (10 uA nominal) while on. Tied to vss in the application

An xschem symbol of the macro is xschem/robia.sym. It netlists as an instance of the subcircuit robia in spice/robia.spice, whose port order the table follows from vdd to ibias_mon.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 10 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply voltage vdd
     - 1.7
     - 1.8
     - 1.9
     - V
     -
   * - Temperature
     - -40
     - 27
     - 125
     - C
     -
   * - Input common mode
     - vdd/2 - 0.125
     - vdd/2
     - vdd/2 + 0.125
     - V
     - rows hold at both ends
   * - Differential input, linear
     - -0.25
     -
     - 0.25
     - V
     - 2 Vpp at the output
   * - Load on each output
     -
     - 1
     -
     - pF
     - detector input
   * - On-time of pd low
     -
     - 200
     -
     - ns
     - in every 1 us
   * - pd edge
     -
     - 0.5
     -
     - ns
     - from a 50 ohm source

The virtual-ground nodes stay within 0.1 V of vdd/2 over the stated input common-mode range. The settle, stab, thd and headroom rows are run at both of its ends.

Electrical characteristics
--------------------------

The tables are written by doc/datasheet.py from the values of one sign-off run, held in doc/runs/. Min and max are taken over the corners of signoff/robia.toml and the points that each row names. Typ is the tt corner (1.8 V, 27 C, typical resistors and capacitors) with the nominal trim codes. In the column "From", extracted core means robia_core simulated from its extracted layout (capacitance only) with robia_ref, robia_osdac and the gain resistors simulated from their schematics with junction areas and estimated wire loads.

.. begin generated: runs (doc/datasheet.py)

.. end generated: runs

The corners are tt; ss at 1.7 V and 125 C (ss_hot) or -40 C (ss_cold) with high resistors and capacitors; ff at 1.9 V and -40 C with low resistors and capacitors (ff_cold); and ss at 1.7 V and 125 C with low resistors and capacitors (ss_lowrc_hot), the worst crossing of passives against transistors.

.. begin generated: electrical (doc/datasheet.py)

.. end generated: electrical

The noise figure is an estimate from .noise of the held-on amplifier. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the pulsed operation is not covered.

Power-up and the off state
--------------------------

While pd is high the reference and every bias line are clamped to their off rails, the output headers are open, the vdd/2 divider of the CMFB is open and the offset DAC is off. Only leakage flows. The output gates are clamped off and the two outputs are shorted to each other by the equalizing switch, so the detector sees no differential signal from ROBIA between pulses.

When pd falls, the reference starts, the lines charge and the bias-ready detector releases hold. The outputs then slew and settle. Every pulse starts from the same clamped state, so the first pulse after a long sleep settles like every later one, and the reference also starts after a supply ramp with pd already low (row ref_ramp).

.. begin generated: powerup (doc/datasheet.py)

.. end generated: powerup

.. figure:: settle.png

   First pulse of the settle bench at tt and at the corner where settling is slowest (doc/plots.py on the same netlists as the sign-off run). The grey band is the 1% band of the final value.

Closed-loop response
--------------------

.. figure:: closed_loop.png

   Closed-loop response vod/vid held on, 1 pF on each output (doc/plots.py, ac bench).

.. figure:: spectrum.png

   Spectrum of the differential output at 2 Vpp and 1 MHz at ss_cold (1.7 V, -40 C), from four whole periods of the thd bench after 2 us of start-up (doc/plots.py).

The response has a shelf near 100 MHz, 5 dB under the pass band, where the Miller capacitors and Rf carry the input forward around the output stage. It lies far above the detector's band.

Offset and bias trim
--------------------

The part is trimmed once on the tester, held on at 27 C and 1.8 V. The bias code is trimmed first. The tester measures the current that ibias_mon sinks at bias codes 0, 16 and 31, with ibias_mon held at vdd/2, and the procedure fits the reference current to the (16 + code)/32 law and names the codes to measure next, until two adjacent codes bracket 10 uA. The offset code is then trimmed at the picked bias code. The tester measures the differential output with the inputs shorted at mid-supply at offset codes -32, 0 and 32, and once more with a differential input step of about 20 mV so that the output offset can be referred to the input. The procedure fits the DAC's slope on the part, because the step moves with bias, temperature and process, and steps to the code that brings the offset nearest zero. Both codes are then programmed into the trim pins.

The procedure is the Python package robia_trim with its console command robia-trim. doc/trim.rst describes the production flow, the tester's file formats and every error that the command refuses with. The trim bench of signoff/robia.toml runs the same code on ngspice measurements, so the figures in the table under Trim come from the procedure that ships.

Layout
------

robia_core (robia_input, robia_output and robia_cmfb) is drawn in Magic from Tcl scripts in layout/, with the kit's device generators. The N and P input pairs are common-centroid with dummies, and the two halves of the core are mirror images about a common vertical axis. layout/README.md gives the floorplan and the finger plans.

.. begin generated: core (doc/datasheet.py)

.. end generated: core

.. figure:: robia_core_layout.png

   robia_core, 244.8 um by 187.5 um (make picture).

robia_ref, robia_osdac and the gain resistors are not drawn yet. The macro therefore has no layout, pin placement or LEF abstract of its own, and the figures of this datasheet take those three blocks from their schematics.

Verilog-A model
---------------

model/robia.va is a behavioural model of the macro with the same pins, for system simulation of the receiver. pd is a continuous input. doc/model.rst gives its equations and where each parameter comes from. The model bench of signoff/robia.toml takes the parameters from block simulations of the transistors at each corner and compares the model's settling time with the transistors' (row model_settle). doc/model_records.rst holds the records that are too long for the sign-off run (settling against amplitude, on-time and input common mode, THD against amplitude and frequency, and a train of 1000 pulses), run on the model. The records below are copied from it. Their parameters come from the model bench at tt, and doc/model_records.rst names that run.

.. begin generated: records (doc/datasheet.py)

.. end generated: records

Application notes
-----------------

ibias_mon is for production trim only. In the application it is tied to vss, where it carries no current, because the monitor's mirror then sits with its drain at its source. Left open it floats and also carries no current.

pd must be driven at vdd logic levels. The settling figures assume edges of 0.5 ns from a 50 ohm source, 200 ns on in every 1 us, and an input that is steady from the falling edge of pd. The output is valid from the time given by settle_diff after pd falls through its 50% level, and it should be sampled before pd rises.

Each output is specified for a 1 pF capacitive load, the detector input. The closed-loop gain is set by the ratio of Rf to Rin, and the source that drives inp and inn adds its own impedance to Rin, so a source of 50 ohm lowers the gain by 0.14 dB. The input common mode must stay within vdd/2 plus or minus 0.125 V.

The trim pins are static levels. They are read only through transistor gates, so they may be tied to a fuse block or a register that holds its value through the off time.

All rows
--------

Every row of signoff/robia.toml: the specification's rows and the project's own, with the typical value, the worst value over the corners, points and mismatch samples that the row names, and where that worst value was taken.

.. begin generated: rows (doc/datasheet.py)

.. end generated: rows

Open items
----------

signoff/pending lists what is not met or not built yet.

.. begin generated: open (doc/datasheet.py)

.. end generated: open
