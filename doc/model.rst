Verilog-A model
===============

model/robia.va is a behavioural model of the whole macro, module ``robia``. It has the macro's pins in the order of ``.subckt robia`` in spice/robia.spice, and pd is a continuous input. Its equations follow the circuit: a power-up state for the reference, the bias lines and hold, a slew-limited differential loop closed by Rin and Rf, a common-mode loop, output swing limits and the supply current. Every parameter is an instance parameter, given on the instance line, and the model bench (bench/model.py) takes each one from block simulations of the transistors at the corner where it compares the two.

``make sim`` compiles the model with OpenVAF into build/model/robia.osdi. ngspice loads it with an ``osdi`` line in its start-up file, which signoff writes from ``[spice] osdi`` in signoff/robia.toml and which the model bench writes into its own run folder. The model uses continuous-time Verilog-A only, because OpenVAF compiles ``cross``, ``timer``, ``transition``, ``idtmod`` and ``absdelay`` but evaluates them wrongly. Each delay is therefore a state that ramps and is cleared, and each threshold is a logistic function of a node voltage.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Model
   * - vdd, vss
     - supply. Every node of the model is referred to vss, and the supply current flows from vdd to vss
   * - inp, inn
     - each through rin to an internal virtual-ground node, vg_p and vg_n, with cin to vss
   * - outp, outn
     - driven through 10 ohm while hold is low, joined through 100 ohm while hold is high, each through rf to its virtual-ground node
   * - pd
     - logic threshold at half the supply, 20 mV wide
   * - bias_trim4..0
     - bias code, logic thresholds at half the supply
   * - os_trim6..0
     - offset code, os_trim6 the sign
   * - ibias_mon
     - sinks the trimmed bias current while on
   * - hold, bias
     - optional probes after the macro's pins. hold is the bias-ready signal at logic levels, bias the share of its final current that the bias has reached, in volts. Left off, both stay internal nodes

Power-up
--------

A ramp u counts the time since pd fell. It is a node whose voltage is the time in ns::

   on    = 1 / (1 + exp((v(pd) - vdd/2) / 20 mV))
   du/dt = on - (1 - on) u / 1 ns - u / 100 us

While pd is high the ramp is cleared within a few ns. The leak of 100 us gives the ramp an operating point when pd is held low and moves hold by about 1 ps. The bias lines start after t_start and rise with the time constant t_bias, and hold falls when the ramp passes t_hold::

   share = 1 - exp(-softplus(u - t_start) / t_bias)
   hold  = 1 / (1 + exp((u - t_hold) / w)),   w = t_fall / (2 ln 9)

softplus has a knee of 0.2 ns. t_fall is the time from 90% to 10% of hold's swing. Because u is a straight ramp, nothing in the circuit makes the simulator shorten its steps ahead of hold's edge, so the model bounds the step to half the remaining time to the edge, and to half its width, while u approaches t_hold.

Differential loop
-----------------

The first stage is a transconductor whose current saturates. In volts per second at the output it is::

   e = v(vg_n) - v(vg_p) + vos + os_step * offset code
   D = share * k * sr * tanh(wu e / sr),   k = (16 + bias code) / 32

so its small-signal gain is wu and its slew rate sr, both in proportion to the share of bias current and to the bias code. The Miller integrator y, the second pole pair (w, r) and the Miller zero give the differential drive::

   dy/dt = D - wp1 y                      wp1 = wu / a0
   dw/dt = wp2 r
   dr/dt = wp2 (y - w - r / qp2)
   vdrive = w + (wp2 / wz) r

which is the open-loop response::

   A(s) = a0 (1 + s/wz) / ((1 + s/wp1) (1 + s/(qp2 wp2) + s^2/wp2^2))

from the virtual-ground nodes to vod, with wu = 2 pi fu, wz = 2 pi fz and wp2 = 2 pi fp2. A negative fz is a zero in the right half-plane. With rin and rf around it, vod = -(rf/rin) vid (1 + (1 + rf/rin)/a0)^-1 at low frequency, so the gain of -4 follows from the resistor ratio. The integrator stops at 1.1 times the output swing, as the Miller node stops at the rails, so an overdriven loop recovers at its slew rate.

While hold is high the dynamics stop and the clamps hold y, w and r at::

   y = D (1/(qp2 wp2) - 1/wz),   w = -D/wz,   r = D/wp2

This is the state of an output that slews at D through vod = 0. In the circuit the clamped Miller network takes the first stage's current while hold is high, and when hold falls the output starts to slew from zero without the step that the zero would give. Without the presets the model led the transistors by about 2.5 ns at tt.

Outputs and common mode
-----------------------

Each pin is driven through 10 ohm from ``cm + vdrive/2`` and ``cm - vdrive/2``, limited to between vss + swing_low and vdd - swing_high by a soft clamp with a 20 mV knee. While hold is high the drive is off and the pins are joined through 100 ohm, so they float at the common mode that rf and rin give them. The common-mode state is a first-order loop with its crossover fcm::

   d cm/dt = 2 pi fcm (vdd/2 + cm_offset - cm)

and while hold is high it tracks the pins' common mode, so the drive resumes where the pins are.

Supply and monitor
------------------

::

   i(vdd -> vss)       = idd_off + share (k idd_on - idd_off)
   i(ibias_mon -> vss) = share k imon tanh(v(ibias_mon) / 50 mV)

Parameters
----------

The model bench runs three block simulations at each corner, all through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the core from its extracted layout. The power-up run is robia_ref with its loads (the whole macro, inputs at mid-supply), pd falling at 100 ns and held low for 250 ns. The core run takes the open-loop response of robia_core inside its feedback network, biased by robia_ref and held on, at the settle bench's input of +250 mV, where the settle bench's output settles. It then steps the input from -250 mV to +250 mV, sets the offset code to +63, and drives the input 1.2 V past the swing either way. The common-mode run opens the loop at the outputs as the stab bench does and injects a voltage and a current in common mode. Every threshold comes from the node's own levels. bench/model_fit.py holds the measures and tests/test_model_measures.py their known-answer tests.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - Taken from
   * - rin, rf
     - ohm
     - gain network
     - core run, input current against the voltage across each resistor at 1 kHz
   * - cin
     - F
     - capacitance on each virtual-ground node
     - core run, the current that neither resistor carries, at the loop crossover
   * - a0, fu, fz, fp2, qp2
     - V/V, Hz, Hz, Hz, 1
     - open-loop response A(s)
     - core run, A(s) fitted to vod over the virtual-ground voltage up to where the loop gain has fallen to 0.1 (Sanathanan-Koerner iteration), fu = a0 fp1
   * - sr
     - V/s
     - slew rate of vod
     - core run, mean slope between 20% and 60% of the held-on step
   * - vos, os_step
     - V
     - offset at the core's input, and its step per offset code
     - core run, settled vod at -250 mV and +250 mV, and at +250 mV with code +63, through the closed loop
   * - swing_low, swing_high
     - V
     - least distance of a pin from vss and from vdd
     - core run, settled pins with the input 1.2 V past the swing either way
   * - cm_offset
     - V
     - output common mode less half the supply
     - core run, settled pins at +250 mV
   * - fcm
     - Hz
     - common-mode loop crossover
     - common-mode run, loop gain by double injection
   * - t_hold, t_fall
     - s
     - hold's fall after pd's 50% point, and its 90% to 10% time
     - power-up run
   * - t_start, t_bias
     - s
     - start and time constant of the bias lines
     - power-up run, a first-order rise through the 50% and the 90% times of the latest core line
   * - idd_on, idd_off, imon
     - A
     - supply current on and off, monitor current
     - power-up run, means over the last 50 ns before pd falls and before the run ends

Agreement with the transistors
------------------------------

After the block simulations the bench runs bench/settle.sp with its measures in bench/settle.control twice, once on the transistors and once with the model's wrapper in place of the cells, and prints ``settle_error_pct``, 100 (model diff_ns - transistor diff_ns) / transistor diff_ns, for the row model_settle, with every parameter. The wrapper has the macro's pins and brings out the model's hold and bias states on the names that settle.control reads (xdut.hold and the six core lines, which all carry the one bias state), so each of its measures runs on the model too. The figures below come from the model bench in ``signoff run signoff/robia.toml`` on commit ca3ec7f, with the extracted core. With the retuned Miller capacitors the model settles up to 8.2% ahead of the transistors (ss_cold), against at most 2.7% with the former ones (commit d132c2a). The cause has not been traced.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Error
     - Loop crossover
     - fu
     - sr
     - t_hold
   * - tt
     - 39.02 ns
     - 37.15 ns
     - -4.81%
     - 33.9 MHz
     - 161 MHz
     - 116.0 V/us
     - 13.77 ns
   * - ss_cold
     - 62.44 ns
     - 57.34 ns
     - -8.16%
     - 23.8 MHz
     - 114 MHz
     - 66.1 V/us
     - 21.97 ns
   * - ss_hot
     - 45.80 ns
     - 44.27 ns
     - -3.34%
     - 25.6 MHz
     - 121 MHz
     - 111.3 V/us
     - 13.03 ns
   * - ff_cold
     - 32.65 ns
     - 30.86 ns
     - -5.48%
     - 42.2 MHz
     - 203 MHz
     - 123.2 V/us
     - 12.61 ns
   * - ss_lowrc_hot
     - 34.80 ns
     - 36.22 ns
     - +4.08%
     - 47.0 MHz
     - 224 MHz
     - 242.7 V/us
     - 21.12 ns

With the planted fault miller_capacitors_half_area applied (tests/faults/miller_capacitors_half_area.patch on a copy of commit 2a539d3, ``make sim``, then ``signoff sim signoff/robia.toml model --corner tt``), the parameters followed the circuit: fu rose from 138 to 261 MHz, sr from 100 to 201 V/us, fz from 68 to 281 MHz and fcm from 56 to 83 MHz. The transistors settled in 30.2 ns and the model in 28.5 ns (-5.6%), and the common-mode loop's phase margin fell to 41.8 degrees, which the fault's row pm_cmfb catches. An earlier scratch run with only the extracted netlist edited gave -6.8% at tt and -9.5% at ss_cold.

doc/model_records.rst holds the records that are too long for CI (settling against amplitude, on-time and input common mode, distortion, a train of 1000 pulses), which ``make records`` runs on the model with the parameters of a model bench run at tt.

Limits
------

- The model does not reproduce the common-mode excursion at hold's release, where the output gates leave their clamps and both outputs dip by up to 0.46 V at tt. Its cm_ns reads 0, against 26 to 49 ns on the transistors (row settle_cm, signoff run of commit ca3ec7f).
- The transistors' output starts to move 0.5 ns (tt) to 1.5 ns (ss_cold) after hold's 50% point, while the gates recover. The model starts at hold's edge.
- A(s) is taken at the settled output of the settle bench. At ss_cold the slow closed-loop pole of the fitted loop lay 4.5% lower with the response taken at vod = -1 V than at vod = 0 (scratch runs of the core run's ac analysis), so small-signal figures at vod = 0 can differ by as much.
- The model has no mismatch, no noise and no dependence on the input common mode or on temperature beyond its parameters. Its distortion comes only from the tanh of the first stage, the slew limit and the output clamp, so it reads far lower than the transistors at low frequency.
- The bias code scales every current and wu in proportion, and the offset code is linear, taken at code +63. Neither is checked against the transistors at other codes.
- The parameters hold for the load of the benches (1 pF and rf on each pin), which is inside A(s). The model's outputs are stiff.
