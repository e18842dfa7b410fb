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

The figures come from ``signoff run signoff/robia.toml`` on commit ca3ec7f (2026-12-22), which ended in SIGNOFF OPEN, and from ``signoff run signoff/robia_core.toml`` on commit ca3ec7f (2026-12-22), which ended in SIGNOFF PASS.

.. end generated: runs

The corners are tt; ss at 1.7 V and 125 C (ss_hot) or -40 C (ss_cold) with high resistors and capacitors; ff at 1.9 V and -40 C with low resistors and capacitors (ff_cold); and ss at 1.7 V and 125 C with low resistors and capacitors (ss_lowrc_hot), a crossing of passives against transistors.

.. begin generated: electrical (doc/datasheet.py)

Power-up and settling
^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 24 26 8 8 8 7 11 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
   * - Differential settling to 1%
     - 250 mV input, from pd falling through 50%
     - 32.65
     - 39.02
     - 62.44
     - ns
     - at most 100
     - extracted core
   * - Common-mode settling to 1%
     - 250 mV input, from pd falling through 50%
     - 25.93
     - 29.45
     - 48.91
     - ns
     - at most 100
     - extracted core
   * - Largest error after band entry
     - over the 1% band's half-width
     - 0.00003234
     - 0.0001494
     - 0.02322
     - band
     - at most 0.5
     - extracted core
   * - Differential output at hold release
     - 
     - -6.240
     - -2.529
     - -1.800
     - mV
     - -10 to 10
     - extracted core
   * - Least core bias line share at hold release
     - 
     - 0.8083
     - 0.9460
     - 0.9764
     - share
     - at least 0.9
     - extracted core
   * - Reference current within 1%
     - from pd falling through 50%
     - 21.79
     - 21.79
     - 38.73
     - ns
     - at most 100
     - extracted core
   * - Reference after a supply ramp with pd low
     - over its pulsed value
     - 1.0000
     - 1.000
     - 1.000
     - ratio
     - 0.98 to 1.02
     - extracted core

Amplifier, held on
^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 24 26 8 8 8 7 11 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
   * - Closed-loop gain
     - vod over vid
     - 12.01
     - 12.02
     - 12.02
     - dB
     - 11.8 to 12.2
     - extracted core
   * - Closed-loop -3 dB bandwidth
     - 1 pF on each output
     - 27.41
     - 40.76
     - 85.76
     - MHz
     - at least 10
     - extracted core
   * - Differential loop phase margin
     - 
     - 78.11
     - 83.91
     - 88.23
     - deg
     - at least 55
     - extracted core
   * - Common-mode loop phase margin
     - 
     - 66.97
     - 73.35
     - 79.57
     - deg
     - at least 55
     - extracted core
   * - Total harmonic distortion
     - 2 Vpp differential output, 1 MHz, 1.7 V, -40 C
     - -84.97
     - -79.20
     - -72.05
     - dBc
     - at most -40
     - extracted core
   * - Output common mode less vdd/2
     - 
     - -7.864
     - 0.5698
     - 3.355
     - mV
     - -50 to 50
     - extracted core
   * - Input-referred noise density
     - 1 MHz, estimate from .noise
     - 23.91
     - 26.48
     - 30.54
     - nV/rtHz
     - at most 15
     - extracted core

Supply
^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 24 26 8 8 8 7 11 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
   * - Supply current, on
     - nominal codes, tt only
     - 1100
     - 1100
     - 1100
     - uA
     - at most 1200
     - extracted core
   * - Supply current, off
     - pd high, 125 C
     - 0.01774
     - 0.02662
     - 0.07364
     - uA
     - at most 2
     - extracted core

Trim
^^^^

.. list-table::
   :header-rows: 1
   :widths: 24 26 8 8 8 7 11 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
   * - Bias current after trim
     - 27 C, 1.8 V, against 10 uA
     - -1.318
     - -0.4370
     - 1.398
     - %
     - -5 to 5
     - extracted core
   * - Input offset before trim, sigma
     - tt, 27 C, 1.8 V, 20 samples
     - 
     - 3.106
     - 
     - mV
     - 
     - extracted core
   * - Input offset after trim
     - tt, 27 C, 1.8 V, 20 samples
     - -0.2343
     - 
     - 0.1695
     - mV
     - -1.5 to 1.5
     - extracted core
   * - Drift of the trimmed offset, sigma
     - -40 C to 125 C, 20 samples
     - 
     - 8.440
     - 
     - uV/C
     - 
     - extracted core

Model
^^^^^

.. list-table::
   :header-rows: 1
   :widths: 24 26 8 8 8 7 11 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
   * - Model against transistors, settling time
     - differential settling
     - -8.160
     - -4.811
     - 4.082
     - %
     - -10 to 10
     - model against extracted core

.. end generated: electrical

The noise figure is an estimate from .noise of the held-on amplifier. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the pulsed operation is not covered.

Power-up and the off state
--------------------------

While pd is high the reference and every bias line are clamped to their off rails, the output headers are open, the vdd/2 divider of the CMFB is open and the offset DAC is off. Only leakage flows. The output gates are clamped off and the two outputs are shorted to each other by the equalizing switch, so the detector sees no differential signal from ROBIA between pulses.

When pd falls, the reference starts, the lines charge and the bias-ready detector releases hold. The outputs then slew and settle. Every pulse starts from the same clamped state, so the first pulse after a long sleep settles like every later one, and the reference also starts after a supply ramp with pd already low (row ref_ramp).

.. begin generated: powerup (doc/datasheet.py)

.. list-table::
   :header-rows: 1

   * - Event, ns after pd falls
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_lowrc_hot
   * - Reference current within 1%
     - 21.79
     - 32.26
     - 32.01
     - 29.02
     - 38.73
   * - Latest bias line within 1% of its final value
     - 36.62
     - 33.79
     - 60.85
     - 33.22
     - 49.98
   * - hold released
     - 13.95
     - 13.15
     - 24.01
     - 12.65
     - 21.26
   * - Common mode within 1%
     - 29.45
     - 32.80
     - 48.91
     - 25.93
     - 28.34
   * - Differential output within 1%
     - 39.02
     - 45.80
     - 62.44
     - 32.65
     - 34.80

.. end generated: powerup

.. figure:: settle.png

   First pulse of the settle bench at tt and at the corner where settling is slowest (doc/plots.py on the same netlists as the sign-off run). The grey band is the 1% band of the final value.

Closed-loop response
--------------------

.. figure:: closed_loop.png

   Closed-loop response vod/vid held on, 1 pF on each output (doc/plots.py, ac bench).

.. figure:: spectrum.png

   Spectrum of the differential output at 2 Vpp and 1 MHz at ss_cold (1.7 V, -40 C), from four whole periods of the thd bench after 2 us of start-up (doc/plots.py).

The response has a shelf near 100 MHz, 5 to 8 dB under the pass band, before it falls off. It lies far above the IF band.

Offset and bias trim
--------------------

The part is trimmed once on the tester, held on at 27 C and 1.8 V. The bias code is trimmed first. The tester measures the current that ibias_mon sinks at bias codes 0, 16 and 31, with ibias_mon held at vdd/2, and the procedure fits the reference current to the (16 + code)/32 law and names the codes to measure next, until two adjacent codes bracket 10 uA. The offset code is then trimmed at the picked bias code. The tester measures the differential output with the inputs shorted at mid-supply at offset codes -32, 0 and 32, and once more with a differential input step of about 20 mV so that the output offset can be referred to the input. The procedure fits the DAC's slope on the part, because the step moves with bias, temperature and process, and steps to the code that brings the offset nearest zero. Both codes are then programmed into the trim pins.

The procedure is the Python package robia_trim with its console command robia-trim. doc/trim.rst describes the production flow, the tester's file formats and every error that the command refuses with. The trim bench of signoff/robia.toml runs the same code on ngspice measurements, so the figures in the table under Trim come from the procedure that ships.

Layout
------

robia_core (robia_input, robia_output and robia_cmfb) is drawn in Magic from Tcl scripts in layout/, with the kit's device generators. The N and P input pairs are common-centroid with dummies, and the two halves of the core are mirror images about a common vertical axis. layout/README.md gives the floorplan and the finger plans.

.. begin generated: core (doc/datasheet.py)

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Differential open-loop gain at 1 khz, bias lines fed from unit mirrors of robia_ref's sizes, 1 pf and the feedback resistors on each output
     - 62.57
     - 65.58
     - 66.35
     - dB
     - at least 60
   * - Frequency at which the open-loop gain falls to 0 db
     - 134.1
     - 217.6
     - 233.4
     - MHz
     - at least 100
   * - Drawn area
     - 
     - 44913
     - 
     - um2
     - 
   * - Extracted wiring capacitance
     - 
     - 2378
     - 
     - fF
     - 

.. end generated: core

.. figure:: robia_core_layout.png

   robia_core, 244.8 um by 187.5 um, the area of the table above (make picture).

robia_ref, robia_osdac and the gain resistors are not drawn yet. The macro therefore has no layout, pin placement or LEF abstract of its own, and the figures of this datasheet take those three blocks from their schematics.

Verilog-A model
---------------

model/robia.va is a behavioural model of the macro with the same pins, for system simulation of the receiver. pd is a continuous input. doc/model.rst gives its equations and where each parameter comes from. The model bench of signoff/robia.toml takes the parameters from block simulations of the transistors at each corner and compares the model's settling time with the transistors' (row model_settle). The model follows the differential settling. It does not reproduce the dip of the output common mode at hold's release, nor mismatch, noise or the input common mode (doc/model.rst, Limits). doc/model_records.rst holds the records that are too long for the sign-off run (settling against amplitude, on-time and input common mode, THD against amplitude and frequency, and a train of 1000 pulses), run on the model. The records below are copied from it. Their parameters come from the model bench at tt, and doc/model_records.rst names that run.

.. begin generated: records (doc/datasheet.py)

Settling against input amplitude
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - Condition
     - Settling
     - Status
   * - vid 0.05 V (vod 0.2 V)
     - 34.85 ns
     - met
   * - vid 0.1 V (vod 0.4 V)
     - 35.10 ns
     - met
   * - vid 0.15 V (vod 0.6 V)
     - 35.57 ns
     - met
   * - vid 0.2 V (vod 0.8 V)
     - 36.27 ns
     - met
   * - vid 0.25 V (vod 1 V)
     - 37.15 ns
     - met
   * - vid 0.3 V (vod 1.2 V)
     - 38.07 ns
     - met
   * - vid 0.35 V (vod 1.4 V)
     - 39.15 ns
     - met
   * - vid 0.4 V (vod 1.6 V)
     - 40.34 ns
     - met
   * - vid 0.45 V (vod 1.8 V)
     - 40.22 ns
     - met

Settling against on-time
^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - Condition
     - Settling
     - Status
   * - on for 40 ns in every 1 us
     - 37.15 ns
     - met
   * - on for 50 ns in every 1 us
     - 37.15 ns
     - met
   * - on for 60 ns in every 1 us
     - 37.15 ns
     - met
   * - on for 80 ns in every 1 us
     - 37.15 ns
     - met
   * - on for 100 ns in every 1 us
     - 37.15 ns
     - met
   * - on for 150 ns in every 1 us
     - 37.15 ns
     - met
   * - on for 200 ns in every 1 us
     - 37.15 ns
     - met
   * - on for 300 ns in every 1 us
     - 37.15 ns
     - met
   * - on for 500 ns in every 1 us
     - 37.15 ns
     - met

Settling against input common mode
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - Condition
     - Settling
     - Status
   * - vdd/2 -0.3 V
     - 37.13 ns
     - met
   * - vdd/2 -0.2 V
     - 37.14 ns
     - met
   * - vdd/2 -0.125 V
     - 37.14 ns
     - met
   * - vdd/2 +0 V
     - 37.15 ns
     - met
   * - vdd/2 +0.125 V
     - 37.14 ns
     - met
   * - vdd/2 +0.2 V
     - 37.11 ns
     - met
   * - vdd/2 +0.3 V
     - 37.11 ns
     - met

Distortion, held on
^^^^^^^^^^^^^^^^^^^

Harmonics 2 to 10 over four whole periods, against the specification's -40 dBc.

.. list-table::
   :header-rows: 1

   * - Condition
     - THD
     - Status
   * - vod 0.25 V peak, 1 MHz
     - -126.8 dBc
     - met
   * - vod 0.5 V peak, 1 MHz
     - -114.8 dBc
     - met
   * - vod 1 V peak, 1 MHz
     - -102.7 dBc
     - met
   * - vod 1.4 V peak, 1 MHz
     - -96.9 dBc
     - met
   * - vod 1.6 V peak, 1 MHz
     - -93.6 dBc
     - met
   * - vod 1.7 V peak, 1 MHz
     - -73.4 dBc
     - met
   * - vod 1 V peak, 0.1 MHz
     - -152.5 dBc
     - met
   * - vod 1 V peak, 0.3 MHz
     - -132.6 dBc
     - met
   * - vod 1 V peak, 1 MHz
     - -102.7 dBc
     - met
   * - vod 1 V peak, 3 MHz
     - -74.4 dBc
     - met
   * - vod 1 V peak, 10 MHz
     - -44.6 dBc
     - met
   * - vod 1 V peak, 20 MHz
     - -31.1 dBc
     - missed

Train of 1000 pulses
^^^^^^^^^^^^^^^^^^^^

1000 pulses of 200 ns in every 1 us, the input's sign reversed in each off time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - first pulse
     - 37.15 ns
   * - last pulse
     - 37.15 ns
   * - fastest pulse
     - 37.15 ns
   * - slowest pulse
     - 37.15 ns
   * - spread, slowest less fastest
     - 0.000 ns
   * - pulses over 100 ns or not settled
     - 0

.. end generated: records

Application notes
-----------------

ibias_mon is for production trim only. In the application it is tied to vss, where it carries no current, because the monitor's mirror then sits with its drain at its source. Left open it floats and also carries no current.

pd must be driven at vdd logic levels. The settling figures assume edges of 0.5 ns from a 50 ohm source, 200 ns on in every 1 us, and an input that is steady from the falling edge of pd. The output is valid from the time given by settle_diff after pd falls through its 50% level, and it should be sampled before pd rises.

Each output is specified for a 1 pF capacitive load, the detector input. The closed-loop gain is set by the ratio of Rf to Rin, and the source that drives inp and inn adds its own impedance to Rin, so a source of 50 ohm lowers the gain by 20 log(3000/3050), 0.14 dB. The input common mode must stay within vdd/2 plus or minus 0.125 V.

The trim pins are static levels. They are read only through transistor gates, so they may be tied to a fuse block or a register that holds its value through the off time.

All rows
--------

Every row of signoff/robia.toml: the specification's rows and the project's own, with the typical value, the worst value over the corners, points and mismatch samples that the row names, and where that worst value was taken.

.. begin generated: rows (doc/datasheet.py)

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 26 12

   * - Row
     - Limit
     - Typical
     - Worst
     - Where
     - Status
   * - settle_diff
     - at most 100 ns
     - 39.02 ns
     - 62.44 ns
     - ss_cold
     - met
   * - settle_cm
     - at most 100 ns
     - 29.45 ns
     - 48.91 ns
     - ss_cold
     - met
   * - gain_typical
     - 11.9 to 12.1 dB
     - 12.02 dB
     - 12.02 dB
     - tt
     - met
   * - gain
     - 11.8 to 12.2 dB
     - 12.02 dB
     - 12.02 dB
     - ss_cold
     - met
   * - bandwidth
     - at least 10 MHz
     - 40.76 MHz
     - 27.41 MHz
     - ss_cold
     - met
   * - thd
     - at most -40 dBc
     - 
     - -72.05 dBc
     - ss_hot temp=-40 vdd=1.7
     - met
   * - pm_main
     - at least 55 deg
     - 83.91 deg
     - 78.11 deg
     - ss_lowrc_hot
     - met
   * - pm_cmfb
     - at least 55 deg
     - 73.35 deg
     - 66.97 deg
     - ff_cold
     - met
   * - ref_startup
     - at most 100 ns
     - 21.79 ns
     - 38.73 ns
     - ss_lowrc_hot
     - met
   * - ref_ramp
     - 0.98 to 1.02 ratio
     - 1.000 ratio
     - 1.0000 ratio
     - ss_hot
     - met
   * - offset_trimmed
     - -1.5 to 1.5 mV
     - 
     - -0.2343 mV
     - tt temp=27 vdd=1.8 sample 11
     - met
   * - offset_untrimmed
     - no limit
     - 
     - 3.106 mV
     - tt temp=27 vdd=1.8, sigma of 20 samples
     - printed only
   * - offset_drift
     - no limit
     - 
     - 8.440 uV/C
     - tt temp=27 vdd=1.8, sigma of 20 samples
     - printed only
   * - bias_trimmed
     - -5 to 5 %
     - 
     - 1.398 %
     - ss_hot temp=27 vdd=1.8
     - met
   * - idd_on
     - at most 1200 uA
     - 1100 uA
     - 1100 uA
     - tt
     - met
   * - idd_off
     - at most 2 uA
     - 
     - 0.07364 uA
     - ff_cold temp=125
     - met
   * - noise
     - at most 15 nV/rtHz
     - 26.48 nV/rtHz
     - 30.54 nV/rtHz
     - ss_hot
     - printed only, missed
   * - model_settle
     - -10 to 10 %
     - -4.811 %
     - -8.160 %
     - ss_cold
     - met
   * - ring
     - at most 0.5 band
     - 0.0001494 band
     - 0.02322 band
     - ss_lowrc_hot
     - met
   * - cm_error
     - -50 to 50 mV
     - 0.5698 mV
     - -7.864 mV
     - ss_cold
     - met
   * - vod_at_release
     - -10 to 10 mV
     - -2.529 mV
     - -6.240 mV
     - ss_lowrc_hot
     - met
   * - line_share_at_release
     - at least 0.9 share
     - 0.9460 share
     - 0.8083 share
     - ss_lowrc_hot
     - missed, pending
   * - settle_diff_mismatch
     - at most 100 ns
     - 
     - 67.12 ns
     - ss_cold sample 9
     - met
   * - settle_cm_mismatch
     - at most 100 ns
     - 
     - 55.51 ns
     - ss_cold sample 8
     - met
   * - ring_mismatch
     - at most 0.5 band
     - 
     - 0.001537 band
     - tt sample 10
     - met
   * - cm_error_mismatch
     - -50 to 50 mV
     - 
     - -45.55 mV
     - ss_cold sample 8
     - met
   * - line_share_mismatch
     - at least 0.9 share
     - 
     - 0.9034 share
     - tt sample 10
     - met
   * - settle_diff_trimmed
     - at most 100 ns
     - 42.50 ns
     - 61.00 ns
     - ss_cold
     - met
   * - settle_cm_trimmed
     - at most 100 ns
     - 31.58 ns
     - 48.16 ns
     - ss_cold
     - met
   * - ring_trimmed
     - at most 0.5 band
     - 0.0001682 band
     - 0.08112 band
     - ss_lowrc_hot
     - met
   * - pm_main_trimmed
     - at least 55 deg
     - 83.22 deg
     - 78.37 deg
     - ss_lowrc_hot
     - met
   * - pm_cmfb_trimmed
     - at least 55 deg
     - 72.43 deg
     - 65.06 deg
     - ss_lowrc_hot
     - met
   * - pm_cmfb_trimmed_lowrc_cold
     - at least 55 deg
     - 
     - 60.03 deg
     - ss_lowrc_hot temp=-40 vin_shift=-0.125
     - met
   * - settle_diff_trimmed_mismatch
     - at most 100 ns
     - 
     - 64.30 ns
     - ss_cold sample 8
     - met
   * - ring_trimmed_mismatch
     - at most 0.5 band
     - 
     - 0.0008015 band
     - tt sample 10
     - met
   * - headroom_trimmed
     - at least 100 mV
     - 
     - 78.00 mV
     - ff_cold temp=125 vin_shift=0.125
     - missed, pending
   * - idd_on_trimmed
     - at most 1200 uA
     - 976.4 uA
     - 1239 uA
     - ss_lowrc_hot
     - printed only, missed
   * - output_stage_current_trimmed
     - no limit
     - 187.1 uA
     - 187.1 uA
     - tt
     - printed only
   * - output_stage_ratio_trimmed
     - no limit
     - 0.7617 ratio
     - 0.7617 ratio
     - tt
     - printed only
   * - settle_diff_offset_trim
     - at most 100 ns
     - 
     - 64.79 ns
     - ss_cold os_code=-63
     - met
   * - settle_cm_offset_trim
     - at most 100 ns
     - 
     - 46.75 ns
     - ss_cold os_code=-63
     - met
   * - settle_diff_cm_range
     - at most 100 ns
     - 
     - 64.25 ns
     - ss_cold vin_shift=-0.125
     - met
   * - settle_cm_cm_range
     - at most 100 ns
     - 
     - 54.28 ns
     - ss_cold vin_shift=-0.125
     - met
   * - pm_main_cm_range
     - at least 55 deg
     - 
     - 78.15 deg
     - ss_lowrc_hot vin_shift=-0.125
     - met
   * - pm_cmfb_cm_range
     - at least 55 deg
     - 
     - 66.70 deg
     - ff_cold vin_shift=-0.125
     - met
   * - thd_cm_range
     - at most -40 dBc
     - 
     - -71.06 dBc
     - ss_hot temp=-40 vdd=1.7 vin_shift=-0.125
     - met
   * - settle_diff_ff_hot
     - at most 100 ns
     - 
     - 31.35 ns
     - ff_cold temp=125 vdd=1.7
     - met
   * - line_share_ff_hot
     - at least 0.9 share
     - 
     - 0.7682 share
     - ff_cold temp=125 vdd=1.7
     - missed, pending
   * - cm_error_ff_hot
     - -50 to 50 mV
     - 
     - 12.53 mV
     - ff_cold temp=125 vdd=1.9
     - met
   * - settle_cm_ff_hot
     - at most 100 ns
     - 
     - 26.26 ns
     - ff_cold temp=125 vdd=1.7
     - met
   * - gain_ff_hot
     - 11.8 to 12.2 dB
     - 
     - 11.99 dB
     - ff_cold temp=125 vdd=1.7
     - met
   * - pm_main_ff_hot
     - at least 55 deg
     - 
     - 80.95 deg
     - ff_cold temp=125 vdd=1.7
     - met
   * - pm_cmfb_ff_hot
     - at least 55 deg
     - 
     - 69.03 deg
     - ff_cold temp=125 vdd=1.9
     - met
   * - thd_ff_hot
     - at most -40 dBc
     - 
     - -62.72 dBc
     - ff_cold temp=125 vdd=1.7
     - met
   * - pm_main_end_codes
     - at least 45 deg
     - 
     - 72.35 deg
     - ss_lowrc_hot bias_code=31
     - met
   * - pm_cmfb_end_codes
     - at least 45 deg
     - 
     - 63.37 deg
     - ff_cold bias_code=0
     - met
   * - dc_operating_point
     - at most 1 mV
     - 0.00005644 mV
     - 0.0005439 mV
     - ff_cold
     - met
   * - headroom
     - at least 100 mV
     - 
     - 19.20 mV
     - ss_lowrc_hot temp=-40 vin_shift=-0.125
     - missed, pending
   * - output_stage_current
     - no limit
     - 210.7 uA
     - 210.7 uA
     - tt
     - printed only
   * - output_stage_ratio
     - no limit
     - 0.7526 ratio
     - 0.7526 ratio
     - tt
     - printed only

.. end generated: rows

Open items
----------

signoff/pending lists what is not met or not built yet.

.. begin generated: open (doc/datasheet.py)

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Reason
   * - ``robia:spec:headroom``
     - not met: 19.2 mV at ss_lowrc_hot (-40 C) at the out_pbias sinks, where out_pbias sits about 0.1 V above vss, and 26.0 mV at ss_lowrc_hot (125 C, input common mode 0.125 V high) at the floating PMOS (signoff run of commit ca3ec7f); 12 of 30 points under 100 mV; the two-diode class-AB stacks do not fit in 1.7 V there, and the attempts on sources, sinks, wells, cascodes and replicas are in doc/failures.rst
   * - ``robia:spec:headroom_trimmed``
     - not met: 78.0 mV at ff_cold (125 C, input common mode 0.125 V high) at the top folding cascode of the outn half (trim code 7), and 94.7 mV at ss, -40 C at the top folding sources (code 17) (signoff run of commit ca3ec7f); three attempts on the pcas diode, the folding sources and the in_pbias family in doc/failures.rst (Folding stage headroom at the trimmed codes)
   * - ``robia:spec:line_share_at_release``
     - not met: 0.808 at ss_lowrc_hot (signoff run of commit ca3ec7f), where out_pbias lags its replica and the reference is still rising when hold falls; 0.937 to 0.976 at the other corners; a tighter out_pbias trip stalls at ss_cold, and a larger hold-time sink overshoots at tt (doc/failures.rst)
   * - ``robia:spec:line_share_ff_hot``
     - not met: 0.768 at ff, 1.7 V, 125 C and 0.867 at 1.9 V, low resistors and capacitors (signoff run of commit ca3ec7f); out_pbias lags its replica there as at ss_lowrc_hot
   * - ``robia:goals:spec.settle_diff``
     - not met: 62.44 ns at ss_cold against the 60 ns goal, 32.6 to 45.8 ns at the other corners (signoff run of commit ca3ec7f); hold falls about 24 ns after pd there; smaller or cascoded Miller capacitors rang at ss_lowrc_hot and ff_cold, cost pm_cmfb or moved the outputs before release (doc/failures.rst, Compensation and class-AB replicas, Hold release)
   * - ``robia:goals:spec.settle_diff_trimmed``
     - not met: 61.00 ns at ss_cold (code 17) against the 60 ns goal, 41.4 to 45.0 ns at the other corners (signoff run of commit ca3ec7f); the same attempts as the settle_diff goal
   * - ``top_stack_ff_hot``
     - at ff, 1.7 V, 125 C with high resistors and capacitors the least headroom is 42.2 to 47.7 mV over the input common-mode range, at the top folding cascode of the outn half, and 92.7 to 97.8 mV there with low resistors and capacitors (make crossings on commit ca3ec7f, doc/crossings.rst); the fold node follows pcas, and no pcas size serves the ss corners and this one (doc/failures.rst, Folding stage headroom at the trimmed codes)
   * - ``class_ab_replicas``
     - the floating-pair replicas XM9 and XM10 of robia_output are at L 0.35 um against 0.42 um for the floating pair, and the output stage carries 0.56 to 0.78 of its class-AB design value (rows output_stage_ratio and output_stage_ratio_trimmed, signoff run of commit ca3ec7f); replicas at exact lengths starved the out_pbias stack at ss, -40 C on mismatch samples (doc/failures.rst)
   * - ``class_ab_every_code``
     - at bias code 31 at ss_lowrc_hot the floating PMOS reads -150 to -158 mV at 125 C and the out_pbias sinks -15.7 mV at -40 C (signoff sim signoff/robia.toml op --corner ss_lowrc_hot --at bias_code=31 on commit ca3ec7f); the two-diode stacks do not fit in 1.7 V at three times nominal current (doc/failures.rst, Class-AB line sinks and sources)
   * - ``pm_main_window``
     - pm_main is 78.1 to 88.2 deg at the nominal code and 78.4 to 88.4 deg at the trimmed codes (signoff run of commit ca3ec7f), above the 60 to 75 deg aimed at, because every smaller Miller capacitor tried rang at ss_lowrc_hot or ff_cold or took pm_cmfb toward 55 deg first (doc/failures.rst, Compensation and class-AB replicas)
   * - ``noise_stretch``
     - the stretch row noise prints 23.9 to 30.5 nV/rtHz against 15 nV/rtHz (signoff run of commit ca3ec7f, worst at ss_hot); flicker noise of the NMOS bottom folding sources dominates at 1 MHz, three recorded attempts in doc/failures.rst
   * - ``idd_on_trimmed_stretch``
     - the stretch row idd_on_trimmed prints 1239.2 uA at ss_lowrc_hot and 1212.4 uA at ss_hot against 1200 uA, and 691 to 976 uA at the other corners (signoff run of commit ca3ec7f); the trim sets the current at 27 C, and at 125 C the trimmed part's currents rise above it

.. end generated: open
