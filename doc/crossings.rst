Crossings of the specification's ranges
=======================================

The benches of every block were run once at the crossings of the specification's ranges, outside CI, by ``make crossings`` (bench/crossings.py, which writes this file). Run of 2026-12-22 on commit ca3ec7f, with the extracted core and the other blocks as schematics, parallel identical transistors merged as in CI (bench/merge_parallel.py), no mismatch samples. Each crossing is at 1.7 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Resistors and capacitors
     - Crossing
   * - x_slow_cold
     - ss
     - -40 C
     - typical
     - slow and cold
   * - x_fast_hot_low
     - ff
     - 125 C
     - low
     - fast and hot at low supply
   * - x_ss_lowrc_cold
     - ss
     - -40 C
     - low
     - slow transistors, low resistors and capacitors
   * - x_ss_lowrc_hot
     - ss
     - 125 C
     - low
     - slow transistors, low resistors and capacitors
   * - x_ff_highrc_cold
     - ff
     - -40 C
     - high
     - fast transistors, high resistors and capacitors
   * - x_ff_highrc_hot
     - ff
     - 125 C
     - high
     - fast transistors, high resistors and capacitors

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Limit
     - Verdict
     - Worst device
   * - bandwidth
     - x_slow_cold
     - 39.97 MHz
     - at least 10
     - met
     - 
   * - bandwidth
     - x_fast_hot_low
     - 61.29 MHz
     - at least 10
     - met
     - 
   * - bandwidth
     - x_ss_lowrc_cold
     - 64.6 MHz
     - at least 10
     - met
     - 
   * - bandwidth
     - x_ss_lowrc_hot
     - 85.76 MHz
     - at least 10
     - met
     - 
   * - bandwidth
     - x_ff_highrc_cold
     - 22.58 MHz
     - at least 10
     - met
     - 
   * - bandwidth
     - x_ff_highrc_hot
     - 24.57 MHz
     - at least 10
     - met
     - 
   * - cm_error
     - x_slow_cold
     - -8.387 mV
     - at least -50, at most 50
     - met
     - 
   * - cm_error
     - x_fast_hot_low
     - 6.679 mV
     - at least -50, at most 50
     - met
     - 
   * - cm_error
     - x_ss_lowrc_cold
     - -9.298 mV
     - at least -50, at most 50
     - met
     - 
   * - cm_error
     - x_ss_lowrc_hot
     - 0.761 mV
     - at least -50, at most 50
     - met
     - 
   * - cm_error
     - x_ff_highrc_cold
     - -3.345 mV
     - at least -50, at most 50
     - met
     - 
   * - cm_error
     - x_ff_highrc_hot
     - 6.815 mV
     - at least -50, at most 50
     - met
     - 
   * - dc_operating_point
     - x_slow_cold
     - 0.001064 mV
     - at most 1
     - met
     - 
   * - dc_operating_point
     - x_fast_hot_low
     - 0.0003385 mV
     - at most 1
     - met
     - 
   * - dc_operating_point
     - x_ss_lowrc_cold
     - 0.0009823 mV
     - at most 1
     - met
     - 
   * - dc_operating_point
     - x_ss_lowrc_hot
     - 0.0002265 mV
     - at most 1
     - met
     - 
   * - dc_operating_point
     - x_ff_highrc_cold
     - 0.0009842 mV
     - at most 1
     - met
     - 
   * - dc_operating_point
     - x_ff_highrc_hot
     - 0.000658 mV
     - at most 1
     - met
     - 
   * - gain
     - x_slow_cold
     - 12.02 dB
     - at least 11.8, at most 12.2
     - met
     - 
   * - gain
     - x_fast_hot_low
     - 11.99 dB
     - at least 11.8, at most 12.2
     - met
     - 
   * - gain
     - x_ss_lowrc_cold
     - 12.02 dB
     - at least 11.8, at most 12.2
     - met
     - 
   * - gain
     - x_ss_lowrc_hot
     - 12.02 dB
     - at least 11.8, at most 12.2
     - met
     - 
   * - gain
     - x_ff_highrc_cold
     - 12.01 dB
     - at least 11.8, at most 12.2
     - met
     - 
   * - gain
     - x_ff_highrc_hot
     - 12 dB
     - at least 11.8, at most 12.2
     - met
     - 
   * - gain_typical
     - x_slow_cold
     - 12.02 dB
     - at least 11.9, at most 12.1
     - printed only, the row holds at tt
     - 
   * - gain_typical
     - x_fast_hot_low
     - 11.99 dB
     - at least 11.9, at most 12.1
     - printed only, the row holds at tt
     - 
   * - gain_typical
     - x_ss_lowrc_cold
     - 12.02 dB
     - at least 11.9, at most 12.1
     - printed only, the row holds at tt
     - 
   * - gain_typical
     - x_ss_lowrc_hot
     - 12.02 dB
     - at least 11.9, at most 12.1
     - printed only, the row holds at tt
     - 
   * - gain_typical
     - x_ff_highrc_cold
     - 12.01 dB
     - at least 11.9, at most 12.1
     - printed only, the row holds at tt
     - 
   * - gain_typical
     - x_ff_highrc_hot
     - 12 dB
     - at least 11.9, at most 12.1
     - printed only, the row holds at tt
     - 
   * - headroom
     - x_slow_cold temp=-40 vin_shift=-0.125
     - 65.3 mV
     - at least 100
     - MISSED
     - xdut.xref.xmout_pbias_0 (d out_pbias, g xref.psink_gate, s vss)
   * - headroom
     - x_slow_cold temp=-40 vin_shift=0
     - 65.3 mV
     - at least 100
     - MISSED
     - xdut.xref.xmout_pbias_0 (d out_pbias, g xref.psink_gate, s vss)
   * - headroom
     - x_slow_cold temp=-40 vin_shift=0.125
     - 65.3 mV
     - at least 100
     - MISSED
     - xdut.xref.xmout_pbias_0 (d out_pbias, g xref.psink_gate, s vss)
   * - headroom
     - x_slow_cold temp=125 vin_shift=-0.125
     - 85.9 mV
     - at least 100
     - MISSED
     - xdut.xcore.x95 (d xcore.xinput_ntail, g in_nbias, s vss)
   * - headroom
     - x_slow_cold temp=125 vin_shift=0
     - 90.5 mV
     - at least 100
     - MISSED
     - xdut.xcore.x118 (d xcore.xinput_pdiode_foot, g in_pbias, s vdd)
   * - headroom
     - x_slow_cold temp=125 vin_shift=0.125
     - 90.5 mV
     - at least 100
     - MISSED
     - xdut.xcore.x118 (d xcore.xinput_pdiode_foot, g in_pbias, s vdd)
   * - headroom
     - x_fast_hot_low temp=-40 vin_shift=-0.125
     - 128.2 mV
     - at least 100
     - met
     - xdut.xcore.x85 (d xcore.xinput_ntail, g in_nbias, s vss)
   * - headroom
     - x_fast_hot_low temp=-40 vin_shift=0
     - 145.9 mV
     - at least 100
     - met
     - xdut.xcore.x251 (d fold_p, g in_pbias, s vdd)
   * - headroom
     - x_fast_hot_low temp=-40 vin_shift=0.125
     - 145.5 mV
     - at least 100
     - met
     - xdut.xcore.x82 (d fold_n, g in_pbias, s vdd)
   * - headroom
     - x_fast_hot_low temp=125 vin_shift=-0.125
     - 97.8 mV
     - at least 100
     - MISSED
     - xdut.xcore.x6 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - headroom
     - x_fast_hot_low temp=125 vin_shift=0
     - 95.3 mV
     - at least 100
     - MISSED
     - xdut.xcore.x6 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - headroom
     - x_fast_hot_low temp=125 vin_shift=0.125
     - 92.7 mV
     - at least 100
     - MISSED
     - xdut.xcore.x6 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - headroom
     - x_ss_lowrc_cold temp=-40 vin_shift=-0.125
     - 19.2 mV
     - at least 100
     - MISSED
     - xdut.xref.xmout_pbias_0 (d out_pbias, g xref.psink_gate, s vss)
   * - headroom
     - x_ss_lowrc_cold temp=-40 vin_shift=0
     - 19.2 mV
     - at least 100
     - MISSED
     - xdut.xref.xmout_pbias_0 (d out_pbias, g xref.psink_gate, s vss)
   * - headroom
     - x_ss_lowrc_cold temp=-40 vin_shift=0.125
     - 19.2 mV
     - at least 100
     - MISSED
     - xdut.xref.xmout_pbias_0 (d out_pbias, g xref.psink_gate, s vss)
   * - headroom
     - x_ss_lowrc_cold temp=125 vin_shift=-0.125
     - 34.9 mV
     - at least 100
     - MISSED
     - xdut.xcore.x111 (d xcore.pgate_n, g out_pbias, s xcore.xinput_float_drain_n)
   * - headroom
     - x_ss_lowrc_cold temp=125 vin_shift=0
     - 30.4 mV
     - at least 100
     - MISSED
     - xdut.xcore.x111 (d xcore.pgate_n, g out_pbias, s xcore.xinput_float_drain_n)
   * - headroom
     - x_ss_lowrc_cold temp=125 vin_shift=0.125
     - 26 mV
     - at least 100
     - MISSED
     - xdut.xcore.x111 (d xcore.pgate_n, g out_pbias, s xcore.xinput_float_drain_n)
   * - headroom
     - x_ss_lowrc_hot temp=-40 vin_shift=-0.125
     - 19.2 mV
     - at least 100
     - MISSED
     - xdut.xref.xmout_pbias_0 (d out_pbias, g xref.psink_gate, s vss)
   * - headroom
     - x_ss_lowrc_hot temp=-40 vin_shift=0
     - 19.2 mV
     - at least 100
     - MISSED
     - xdut.xref.xmout_pbias_0 (d out_pbias, g xref.psink_gate, s vss)
   * - headroom
     - x_ss_lowrc_hot temp=-40 vin_shift=0.125
     - 19.2 mV
     - at least 100
     - MISSED
     - xdut.xref.xmout_pbias_0 (d out_pbias, g xref.psink_gate, s vss)
   * - headroom
     - x_ss_lowrc_hot temp=125 vin_shift=-0.125
     - 34.9 mV
     - at least 100
     - MISSED
     - xdut.xcore.x111 (d xcore.pgate_n, g out_pbias, s xcore.xinput_float_drain_n)
   * - headroom
     - x_ss_lowrc_hot temp=125 vin_shift=0
     - 30.4 mV
     - at least 100
     - MISSED
     - xdut.xcore.x111 (d xcore.pgate_n, g out_pbias, s xcore.xinput_float_drain_n)
   * - headroom
     - x_ss_lowrc_hot temp=125 vin_shift=0.125
     - 26 mV
     - at least 100
     - MISSED
     - xdut.xcore.x111 (d xcore.pgate_n, g out_pbias, s xcore.xinput_float_drain_n)
   * - headroom
     - x_ff_highrc_cold temp=-40 vin_shift=-0.125
     - 151 mV
     - at least 100
     - met
     - xdut.xcore.x251 (d fold_p, g in_pbias, s vdd)
   * - headroom
     - x_ff_highrc_cold temp=-40 vin_shift=0
     - 150.5 mV
     - at least 100
     - met
     - xdut.xcore.x251 (d fold_p, g in_pbias, s vdd)
   * - headroom
     - x_ff_highrc_cold temp=-40 vin_shift=0.125
     - 150 mV
     - at least 100
     - met
     - xdut.xcore.x82 (d fold_n, g in_pbias, s vdd)
   * - headroom
     - x_ff_highrc_cold temp=125 vin_shift=-0.125
     - 47.7 mV
     - at least 100
     - MISSED
     - xdut.xcore.x6 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - headroom
     - x_ff_highrc_cold temp=125 vin_shift=0
     - 44.9 mV
     - at least 100
     - MISSED
     - xdut.xcore.x6 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - headroom
     - x_ff_highrc_cold temp=125 vin_shift=0.125
     - 42.2 mV
     - at least 100
     - MISSED
     - xdut.xcore.x6 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - headroom
     - x_ff_highrc_hot temp=-40 vin_shift=-0.125
     - 151 mV
     - at least 100
     - met
     - xdut.xcore.x251 (d fold_p, g in_pbias, s vdd)
   * - headroom
     - x_ff_highrc_hot temp=-40 vin_shift=0
     - 150.5 mV
     - at least 100
     - met
     - xdut.xcore.x251 (d fold_p, g in_pbias, s vdd)
   * - headroom
     - x_ff_highrc_hot temp=-40 vin_shift=0.125
     - 150 mV
     - at least 100
     - met
     - xdut.xcore.x82 (d fold_n, g in_pbias, s vdd)
   * - headroom
     - x_ff_highrc_hot temp=125 vin_shift=-0.125
     - 47.7 mV
     - at least 100
     - MISSED
     - xdut.xcore.x6 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - headroom
     - x_ff_highrc_hot temp=125 vin_shift=0
     - 44.9 mV
     - at least 100
     - MISSED
     - xdut.xcore.x6 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - headroom
     - x_ff_highrc_hot temp=125 vin_shift=0.125
     - 42.2 mV
     - at least 100
     - MISSED
     - xdut.xcore.x6 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - idd_off
     - x_slow_cold temp=125
     - 0.01786 uA
     - at most 2
     - met
     - 
   * - idd_off
     - x_fast_hot_low temp=125
     - 0.06857 uA
     - at most 2
     - met
     - 
   * - idd_off
     - x_ss_lowrc_cold temp=125
     - 0.01774 uA
     - at most 2
     - met
     - 
   * - idd_off
     - x_ss_lowrc_hot temp=125
     - 0.01774 uA
     - at most 2
     - met
     - 
   * - idd_off
     - x_ff_highrc_cold temp=125
     - 0.06852 uA
     - at most 2
     - met
     - 
   * - idd_off
     - x_ff_highrc_hot temp=125
     - 0.06852 uA
     - at most 2
     - met
     - 
   * - idd_on
     - x_slow_cold
     - 823.9 uA
     - at most 1200
     - printed only, the row holds at tt
     - 
   * - idd_on
     - x_fast_hot_low
     - 1725 uA
     - at most 1200
     - printed only, the row holds at tt
     - 
   * - idd_on
     - x_ss_lowrc_cold
     - 1060 uA
     - at most 1200
     - printed only, the row holds at tt
     - 
   * - idd_on
     - x_ss_lowrc_hot
     - 1948 uA
     - at most 1200
     - printed only, the row holds at tt
     - 
   * - idd_on
     - x_ff_highrc_cold
     - 595.2 uA
     - at most 1200
     - printed only, the row holds at tt
     - 
   * - idd_on
     - x_ff_highrc_hot
     - 1042 uA
     - at most 1200
     - printed only, the row holds at tt
     - 
   * - line_share_at_release
     - x_slow_cold
     - 0.9428 share
     - at least 0.9
     - met
     - 
   * - line_share_at_release
     - x_fast_hot_low
     - 0.7682 share
     - at least 0.9
     - MISSED
     - 
   * - line_share_at_release
     - x_ss_lowrc_cold
     - 0.9892 share
     - at least 0.9
     - met
     - 
   * - line_share_at_release
     - x_ss_lowrc_hot
     - 0.8083 share
     - at least 0.9
     - MISSED
     - 
   * - line_share_at_release
     - x_ff_highrc_cold
     - 0.9529 share
     - at least 0.9
     - met
     - 
   * - line_share_at_release
     - x_ff_highrc_hot
     - 0.927 share
     - at least 0.9
     - met
     - 
   * - output_stage_current
     - x_slow_cold
     - 116 uA
     - printed
     - stretch, printed only
     - 
   * - output_stage_current
     - x_fast_hot_low
     - 369.2 uA
     - printed
     - stretch, printed only
     - 
   * - output_stage_current
     - x_ss_lowrc_cold
     - 140.4 uA
     - printed
     - stretch, printed only
     - 
   * - output_stage_current
     - x_ss_lowrc_hot
     - 359.2 uA
     - printed
     - stretch, printed only
     - 
   * - output_stage_current
     - x_ff_highrc_cold
     - 108 uA
     - printed
     - stretch, printed only
     - 
   * - output_stage_current
     - x_ff_highrc_hot
     - 238.7 uA
     - printed
     - stretch, printed only
     - 
   * - output_stage_ratio
     - x_slow_cold
     - 0.5505 ratio
     - printed
     - stretch, printed only
     - 
   * - output_stage_ratio
     - x_fast_hot_low
     - 0.8442 ratio
     - printed
     - stretch, printed only
     - 
   * - output_stage_ratio
     - x_ss_lowrc_cold
     - 0.5429 ratio
     - printed
     - stretch, printed only
     - 
   * - output_stage_ratio
     - x_ss_lowrc_hot
     - 0.707 ratio
     - printed
     - stretch, printed only
     - 
   * - output_stage_ratio
     - x_ff_highrc_cold
     - 0.6944 ratio
     - printed
     - stretch, printed only
     - 
   * - output_stage_ratio
     - x_ff_highrc_hot
     - 0.9187 ratio
     - printed
     - stretch, printed only
     - 
   * - pm_cmfb
     - x_slow_cold
     - 69 deg
     - at least 55
     - met
     - 
   * - pm_cmfb
     - x_fast_hot_low
     - 69.64 deg
     - at least 55
     - met
     - 
   * - pm_cmfb
     - x_ss_lowrc_cold
     - 62.51 deg
     - at least 55
     - met
     - 
   * - pm_cmfb
     - x_ss_lowrc_hot
     - 68.05 deg
     - at least 55
     - met
     - 
   * - pm_cmfb
     - x_ff_highrc_cold
     - 76.37 deg
     - at least 55
     - met
     - 
   * - pm_cmfb
     - x_ff_highrc_hot
     - 81.18 deg
     - at least 55
     - met
     - 
   * - pm_cmfb_end_codes
     - x_slow_cold bias_code=0
     - 64.51 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_slow_cold bias_code=31
     - 70.36 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_fast_hot_low bias_code=0
     - 66.39 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_fast_hot_low bias_code=31
     - 71.26 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ss_lowrc_cold bias_code=0
     - 59.66 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ss_lowrc_cold bias_code=31
     - 61.81 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ss_lowrc_hot bias_code=0
     - 64.03 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ss_lowrc_hot bias_code=31
     - 70.16 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ff_highrc_cold bias_code=0
     - 70.86 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ff_highrc_cold bias_code=31
     - 80.14 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ff_highrc_hot bias_code=0
     - 75.81 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ff_highrc_hot bias_code=31
     - 82.84 deg
     - at least 45
     - met
     - 
   * - pm_main
     - x_slow_cold
     - 79.19 deg
     - at least 55
     - met
     - 
   * - pm_main
     - x_fast_hot_low
     - 80.95 deg
     - at least 55
     - met
     - 
   * - pm_main
     - x_ss_lowrc_cold
     - 73.91 deg
     - at least 55
     - met
     - 
   * - pm_main
     - x_ss_lowrc_hot
     - 78.11 deg
     - at least 55
     - met
     - 
   * - pm_main
     - x_ff_highrc_cold
     - 84.8 deg
     - at least 55
     - met
     - 
   * - pm_main
     - x_ff_highrc_hot
     - 89.43 deg
     - at least 55
     - met
     - 
   * - pm_main_end_codes
     - x_slow_cold bias_code=0
     - 77.11 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_slow_cold bias_code=31
     - 79.04 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_fast_hot_low bias_code=0
     - 80.52 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_fast_hot_low bias_code=31
     - 79.42 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ss_lowrc_cold bias_code=0
     - 74.07 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ss_lowrc_cold bias_code=31
     - 69.91 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ss_lowrc_hot bias_code=0
     - 78.14 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ss_lowrc_hot bias_code=31
     - 72.35 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ff_highrc_cold bias_code=0
     - 81.76 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ff_highrc_cold bias_code=31
     - 87.87 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ff_highrc_hot bias_code=0
     - 86.22 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ff_highrc_hot bias_code=31
     - 91.75 deg
     - at least 45
     - met
     - 
   * - ref_ramp
     - x_slow_cold
     - 1 ratio
     - at least 0.98, at most 1.02
     - met
     - 
   * - ref_ramp
     - x_fast_hot_low
     - 1 ratio
     - at least 0.98, at most 1.02
     - met
     - 
   * - ref_ramp
     - x_ss_lowrc_cold
     - 1 ratio
     - at least 0.98, at most 1.02
     - met
     - 
   * - ref_ramp
     - x_ss_lowrc_hot
     - 1 ratio
     - at least 0.98, at most 1.02
     - met
     - 
   * - ref_ramp
     - x_ff_highrc_cold
     - 1 ratio
     - at least 0.98, at most 1.02
     - met
     - 
   * - ref_ramp
     - x_ff_highrc_hot
     - 1 ratio
     - at least 0.98, at most 1.02
     - met
     - 
   * - ref_startup
     - x_slow_cold
     - 37.74 ns
     - at most 100
     - met
     - 
   * - ref_startup
     - x_fast_hot_low
     - 34.21 ns
     - at most 100
     - met
     - 
   * - ref_startup
     - x_ss_lowrc_cold
     - 38.62 ns
     - at most 100
     - met
     - 
   * - ref_startup
     - x_ss_lowrc_hot
     - 38.73 ns
     - at most 100
     - met
     - 
   * - ref_startup
     - x_ff_highrc_cold
     - 42.04 ns
     - at most 100
     - met
     - 
   * - ref_startup
     - x_ff_highrc_hot
     - 42.54 ns
     - at most 100
     - met
     - 
   * - ring
     - x_slow_cold
     - 1.711e-05 band
     - at most 0.5
     - met
     - 
   * - ring
     - x_fast_hot_low
     - 0.05862 band
     - at most 0.5
     - met
     - 
   * - ring
     - x_ss_lowrc_cold
     - 0.0004153 band
     - at most 0.5
     - met
     - 
   * - ring
     - x_ss_lowrc_hot
     - 0.02322 band
     - at most 0.5
     - met
     - 
   * - ring
     - x_ff_highrc_cold
     - 0.0001706 band
     - at most 0.5
     - met
     - 
   * - ring
     - x_ff_highrc_hot
     - 0.0004527 band
     - at most 0.5
     - met
     - 
   * - ring_trimmed
     - x_slow_cold
     - 3.145e-05 band
     - at most 0.5
     - met
     - 
   * - ring_trimmed
     - x_fast_hot_low
     - 0.05189 band
     - at most 0.5
     - met
     - 
   * - ring_trimmed
     - x_ss_lowrc_cold
     - 4.325e-05 band
     - at most 0.5
     - met
     - 
   * - ring_trimmed
     - x_ss_lowrc_hot
     - 0.08112 band
     - at most 0.5
     - met
     - 
   * - ring_trimmed
     - x_ff_highrc_cold
     - 0.0001538 band
     - at most 0.5
     - met
     - 
   * - ring_trimmed
     - x_ff_highrc_hot
     - 0.0005372 band
     - at most 0.5
     - met
     - 
   * - settle_cm
     - x_slow_cold
     - 46.18 ns
     - at most 100
     - met
     - 
   * - settle_cm
     - x_fast_hot_low
     - 26.26 ns
     - at most 100
     - met
     - 
   * - settle_cm
     - x_ss_lowrc_cold
     - 44.55 ns
     - at most 100
     - met
     - 
   * - settle_cm
     - x_ss_lowrc_hot
     - 28.34 ns
     - at most 100
     - met
     - 
   * - settle_cm
     - x_ff_highrc_cold
     - 38.82 ns
     - at most 100
     - met
     - 
   * - settle_cm
     - x_ff_highrc_hot
     - 29.19 ns
     - at most 100
     - met
     - 
   * - settle_cm_trimmed
     - x_slow_cold
     - 52.02 ns
     - at most 100
     - met
     - 
   * - settle_cm_trimmed
     - x_fast_hot_low
     - 30.43 ns
     - at most 100
     - met
     - 
   * - settle_cm_trimmed
     - x_ss_lowrc_cold
     - 56.63 ns
     - at most 100
     - met
     - 
   * - settle_cm_trimmed
     - x_ss_lowrc_hot
     - 35.96 ns
     - at most 100
     - met
     - 
   * - settle_cm_trimmed
     - x_ff_highrc_cold
     - 35.48 ns
     - at most 100
     - met
     - 
   * - settle_cm_trimmed
     - x_ff_highrc_hot
     - 27.38 ns
     - at most 100
     - met
     - 
   * - settle_diff
     - x_slow_cold
     - 52.89 ns
     - at most 100
     - met
     - 
   * - settle_diff
     - x_fast_hot_low
     - 31.35 ns
     - at most 100
     - met
     - 
   * - settle_diff
     - x_ss_lowrc_cold
     - 47.73 ns
     - at most 100
     - met
     - 
   * - settle_diff
     - x_ss_lowrc_hot
     - 34.8 ns
     - at most 100
     - met
     - 
   * - settle_diff
     - x_ff_highrc_cold
     - 61.59 ns
     - at most 100
     - met
     - 
   * - settle_diff
     - x_ff_highrc_hot
     - 45.77 ns
     - at most 100
     - met
     - 
   * - settle_diff_trimmed
     - x_slow_cold
     - 61.03 ns
     - at most 100
     - met
     - 
   * - settle_diff_trimmed
     - x_fast_hot_low
     - 36.89 ns
     - at most 100
     - met
     - 
   * - settle_diff_trimmed
     - x_ss_lowrc_cold
     - 61.45 ns
     - at most 100
     - met
     - 
   * - settle_diff_trimmed
     - x_ss_lowrc_hot
     - 41.4 ns
     - at most 100
     - met
     - 
   * - settle_diff_trimmed
     - x_ff_highrc_cold
     - 53.7 ns
     - at most 100
     - met
     - 
   * - settle_diff_trimmed
     - x_ff_highrc_hot
     - 41.19 ns
     - at most 100
     - met
     - 
   * - thd
     - x_slow_cold temp=-40 vdd=1.7
     - -78.02 dBc
     - at most -40
     - met
     - 
   * - thd
     - x_fast_hot_low temp=-40 vdd=1.7
     - -80.75 dBc
     - at most -40
     - met
     - 
   * - thd
     - x_ss_lowrc_cold temp=-40 vdd=1.7
     - -84.97 dBc
     - at most -40
     - met
     - 
   * - thd
     - x_ss_lowrc_hot temp=-40 vdd=1.7
     - -84.97 dBc
     - at most -40
     - met
     - 
   * - thd
     - x_ff_highrc_cold temp=-40 vdd=1.7
     - -73.61 dBc
     - at most -40
     - met
     - 
   * - thd
     - x_ff_highrc_hot temp=-40 vdd=1.7
     - -73.61 dBc
     - at most -40
     - met
     - 
   * - vod_at_release
     - x_slow_cold
     - -4.136 mV
     - at least -10, at most 10
     - met
     - 
   * - vod_at_release
     - x_fast_hot_low
     - -3.647 mV
     - at least -10, at most 10
     - met
     - 
   * - vod_at_release
     - x_ss_lowrc_cold
     - -4.55 mV
     - at least -10, at most 10
     - met
     - 
   * - vod_at_release
     - x_ss_lowrc_hot
     - -6.24 mV
     - at least -10, at most 10
     - met
     - 
   * - vod_at_release
     - x_ff_highrc_cold
     - -1.802 mV
     - at least -10, at most 10
     - met
     - 
   * - vod_at_release
     - x_ff_highrc_hot
     - -2.237 mV
     - at least -10, at most 10
     - met
     - 

29 values missed their limits.

signoff sim exited with 1, as it does when a row is missed.
