Crossings of the specification's ranges
=======================================

The benches of every block were run once at the crossings of the specification's ranges, outside CI, by ``make crossings`` (bench/crossings.py, which writes this file). Run of 2026-12-21 on commit e7422dc, with the extracted core and the other blocks as schematics, parallel identical transistors merged as in CI (bench/merge_parallel.py), no mismatch samples. Each crossing is at 1.7 V.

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
     - 38.76 MHz
     - at least 10
     - met
     - 
   * - bandwidth
     - x_fast_hot_low
     - 58.73 MHz
     - at least 10
     - met
     - 
   * - bandwidth
     - x_ss_lowrc_cold
     - 62.65 MHz
     - at least 10
     - met
     - 
   * - bandwidth
     - x_ss_lowrc_hot
     - 78.99 MHz
     - at least 10
     - met
     - 
   * - bandwidth
     - x_ff_highrc_cold
     - 22.12 MHz
     - at least 10
     - met
     - 
   * - bandwidth
     - x_ff_highrc_hot
     - 24.09 MHz
     - at least 10
     - met
     - 
   * - cm_error
     - x_slow_cold
     - -7.698 mV
     - at least -50, at most 50
     - met
     - 
   * - cm_error
     - x_fast_hot_low
     - 7.255 mV
     - at least -50, at most 50
     - met
     - 
   * - cm_error
     - x_ss_lowrc_cold
     - -8.398 mV
     - at least -50, at most 50
     - met
     - 
   * - cm_error
     - x_ss_lowrc_hot
     - 2.261 mV
     - at least -50, at most 50
     - met
     - 
   * - cm_error
     - x_ff_highrc_cold
     - -2.886 mV
     - at least -50, at most 50
     - met
     - 
   * - cm_error
     - x_ff_highrc_hot
     - 7.087 mV
     - at least -50, at most 50
     - met
     - 
   * - dc_operating_point
     - x_slow_cold
     - 0.001405 mV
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
     - 0.0006404 mV
     - at most 1
     - met
     - 
   * - dc_operating_point
     - x_ss_lowrc_hot
     - 0.0002301 mV
     - at most 1
     - met
     - 
   * - dc_operating_point
     - x_ff_highrc_cold
     - 0.003252 mV
     - at most 1
     - met
     - 
   * - dc_operating_point
     - x_ff_highrc_hot
     - 0.0006612 mV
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
     - 86.1 mV
     - at least 100
     - MISSED
     - xdut.xcore.x84 (d xcore.xinput_ntail, g in_nbias, s vss)
   * - headroom
     - x_slow_cold temp=125 vin_shift=0
     - 90.5 mV
     - at least 100
     - MISSED
     - xdut.xcore.x116 (d xcore.xinput_pdiode_foot, g in_pbias, s vdd)
   * - headroom
     - x_slow_cold temp=125 vin_shift=0.125
     - 90.5 mV
     - at least 100
     - MISSED
     - xdut.xcore.x116 (d xcore.xinput_pdiode_foot, g in_pbias, s vdd)
   * - headroom
     - x_fast_hot_low temp=-40 vin_shift=-0.125
     - 128.3 mV
     - at least 100
     - met
     - xdut.xcore.x84 (d xcore.xinput_ntail, g in_nbias, s vss)
   * - headroom
     - x_fast_hot_low temp=-40 vin_shift=0
     - 145.9 mV
     - at least 100
     - met
     - xdut.xcore.x11 (d vdd, g in_pbias, s fold_n)
   * - headroom
     - x_fast_hot_low temp=-40 vin_shift=0.125
     - 145.5 mV
     - at least 100
     - met
     - xdut.xcore.x1 (d fold_p, g in_pbias, s vdd)
   * - headroom
     - x_fast_hot_low temp=125 vin_shift=-0.125
     - 97.9 mV
     - at least 100
     - MISSED
     - xdut.xcore.x7 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - headroom
     - x_fast_hot_low temp=125 vin_shift=0
     - 95.3 mV
     - at least 100
     - MISSED
     - xdut.xcore.x7 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - headroom
     - x_fast_hot_low temp=125 vin_shift=0.125
     - 92.7 mV
     - at least 100
     - MISSED
     - xdut.xcore.x7 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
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
     - 35 mV
     - at least 100
     - MISSED
     - xdut.xcore.x109 (d xcore.pgate_n, g out_pbias, s xcore.xinput_float_drain_n)
   * - headroom
     - x_ss_lowrc_cold temp=125 vin_shift=0
     - 30.5 mV
     - at least 100
     - MISSED
     - xdut.xcore.x109 (d xcore.pgate_n, g out_pbias, s xcore.xinput_float_drain_n)
   * - headroom
     - x_ss_lowrc_cold temp=125 vin_shift=0.125
     - 26.1 mV
     - at least 100
     - MISSED
     - xdut.xcore.x109 (d xcore.pgate_n, g out_pbias, s xcore.xinput_float_drain_n)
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
     - 35 mV
     - at least 100
     - MISSED
     - xdut.xcore.x109 (d xcore.pgate_n, g out_pbias, s xcore.xinput_float_drain_n)
   * - headroom
     - x_ss_lowrc_hot temp=125 vin_shift=0
     - 30.5 mV
     - at least 100
     - MISSED
     - xdut.xcore.x109 (d xcore.pgate_n, g out_pbias, s xcore.xinput_float_drain_n)
   * - headroom
     - x_ss_lowrc_hot temp=125 vin_shift=0.125
     - 26.1 mV
     - at least 100
     - MISSED
     - xdut.xcore.x109 (d xcore.pgate_n, g out_pbias, s xcore.xinput_float_drain_n)
   * - headroom
     - x_ff_highrc_cold temp=-40 vin_shift=-0.125
     - 151 mV
     - at least 100
     - met
     - xdut.xcore.x11 (d vdd, g in_pbias, s fold_n)
   * - headroom
     - x_ff_highrc_cold temp=-40 vin_shift=0
     - 150.5 mV
     - at least 100
     - met
     - xdut.xcore.x11 (d vdd, g in_pbias, s fold_n)
   * - headroom
     - x_ff_highrc_cold temp=-40 vin_shift=0.125
     - 150 mV
     - at least 100
     - met
     - xdut.xcore.x81 (d fold_n, g in_pbias, s vdd)
   * - headroom
     - x_ff_highrc_cold temp=125 vin_shift=-0.125
     - 47.8 mV
     - at least 100
     - MISSED
     - xdut.xcore.x7 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - headroom
     - x_ff_highrc_cold temp=125 vin_shift=0
     - 44.9 mV
     - at least 100
     - MISSED
     - xdut.xcore.x7 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - headroom
     - x_ff_highrc_cold temp=125 vin_shift=0.125
     - 42.2 mV
     - at least 100
     - MISSED
     - xdut.xcore.x7 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - headroom
     - x_ff_highrc_hot temp=-40 vin_shift=-0.125
     - 151 mV
     - at least 100
     - met
     - xdut.xcore.x11 (d vdd, g in_pbias, s fold_n)
   * - headroom
     - x_ff_highrc_hot temp=-40 vin_shift=0
     - 150.5 mV
     - at least 100
     - met
     - xdut.xcore.x11 (d vdd, g in_pbias, s fold_n)
   * - headroom
     - x_ff_highrc_hot temp=-40 vin_shift=0.125
     - 150 mV
     - at least 100
     - met
     - xdut.xcore.x81 (d fold_n, g in_pbias, s vdd)
   * - headroom
     - x_ff_highrc_hot temp=125 vin_shift=-0.125
     - 47.8 mV
     - at least 100
     - MISSED
     - xdut.xcore.x7 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - headroom
     - x_ff_highrc_hot temp=125 vin_shift=0
     - 44.9 mV
     - at least 100
     - MISSED
     - xdut.xcore.x7 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - headroom
     - x_ff_highrc_hot temp=125 vin_shift=0.125
     - 42.2 mV
     - at least 100
     - MISSED
     - xdut.xcore.x7 (d xcore.pgate_n, g xcore.xinput_pcas, s fold_n)
   * - idd_off
     - x_slow_cold temp=125
     - 0.0179 uA
     - at most 2
     - met
     - 
   * - idd_off
     - x_fast_hot_low temp=125
     - 0.06858 uA
     - at most 2
     - met
     - 
   * - idd_off
     - x_ss_lowrc_cold temp=125
     - 0.01779 uA
     - at most 2
     - met
     - 
   * - idd_off
     - x_ss_lowrc_hot temp=125
     - 0.01779 uA
     - at most 2
     - met
     - 
   * - idd_off
     - x_ff_highrc_cold temp=125
     - 0.06853 uA
     - at most 2
     - met
     - 
   * - idd_off
     - x_ff_highrc_hot temp=125
     - 0.06853 uA
     - at most 2
     - met
     - 
   * - idd_on
     - x_slow_cold
     - 809.4 uA
     - at most 1200
     - printed only, the row holds at tt
     - 
   * - idd_on
     - x_fast_hot_low
     - 1698 uA
     - at most 1200
     - printed only, the row holds at tt
     - 
   * - idd_on
     - x_ss_lowrc_cold
     - 1041 uA
     - at most 1200
     - printed only, the row holds at tt
     - 
   * - idd_on
     - x_ss_lowrc_hot
     - 1916 uA
     - at most 1200
     - printed only, the row holds at tt
     - 
   * - idd_on
     - x_ff_highrc_cold
     - 585.4 uA
     - at most 1200
     - printed only, the row holds at tt
     - 
   * - idd_on
     - x_ff_highrc_hot
     - 1026 uA
     - at most 1200
     - printed only, the row holds at tt
     - 
   * - line_share_at_release
     - x_slow_cold
     - 0.9427 share
     - at least 0.9
     - met
     - 
   * - line_share_at_release
     - x_fast_hot_low
     - 0.7681 share
     - at least 0.9
     - MISSED
     - 
   * - line_share_at_release
     - x_ss_lowrc_cold
     - 0.9899 share
     - at least 0.9
     - met
     - 
   * - line_share_at_release
     - x_ss_lowrc_hot
     - 0.8081 share
     - at least 0.9
     - MISSED
     - 
   * - line_share_at_release
     - x_ff_highrc_cold
     - 0.953 share
     - at least 0.9
     - met
     - 
   * - line_share_at_release
     - x_ff_highrc_hot
     - 0.9269 share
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
     - 140.5 uA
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
     - 0.5507 ratio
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
     - 0.5432 ratio
     - printed
     - stretch, printed only
     - 
   * - output_stage_ratio
     - x_ss_lowrc_hot
     - 0.7071 ratio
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
     - 64.03 deg
     - at least 55
     - met
     - 
   * - pm_cmfb
     - x_fast_hot_low
     - 63.75 deg
     - at least 55
     - met
     - 
   * - pm_cmfb
     - x_ss_lowrc_cold
     - 56.68 deg
     - at least 55
     - met
     - 
   * - pm_cmfb
     - x_ss_lowrc_hot
     - 61.58 deg
     - at least 55
     - met
     - 
   * - pm_cmfb
     - x_ff_highrc_cold
     - 72.13 deg
     - at least 55
     - met
     - 
   * - pm_cmfb
     - x_ff_highrc_hot
     - 76.97 deg
     - at least 55
     - met
     - 
   * - pm_cmfb_end_codes
     - x_slow_cold bias_code=0
     - 60.05 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_slow_cold bias_code=31
     - 65.38 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_fast_hot_low bias_code=0
     - 60.8 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_fast_hot_low bias_code=31
     - 64.71 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ss_lowrc_cold bias_code=0
     - 54.44 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ss_lowrc_cold bias_code=31
     - 55.82 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ss_lowrc_hot bias_code=0
     - 58.21 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ss_lowrc_hot bias_code=31
     - 62.37 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ff_highrc_cold bias_code=0
     - 67.1 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ff_highrc_cold bias_code=31
     - 76.06 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ff_highrc_hot bias_code=0
     - 71.7 deg
     - at least 45
     - met
     - 
   * - pm_cmfb_end_codes
     - x_ff_highrc_hot bias_code=31
     - 78.1 deg
     - at least 45
     - met
     - 
   * - pm_main
     - x_slow_cold
     - 80.58 deg
     - at least 55
     - met
     - 
   * - pm_main
     - x_fast_hot_low
     - 82.27 deg
     - at least 55
     - met
     - 
   * - pm_main
     - x_ss_lowrc_cold
     - 75.38 deg
     - at least 55
     - met
     - 
   * - pm_main
     - x_ss_lowrc_hot
     - 79.66 deg
     - at least 55
     - met
     - 
   * - pm_main
     - x_ff_highrc_cold
     - 85.89 deg
     - at least 55
     - met
     - 
   * - pm_main
     - x_ff_highrc_hot
     - 90.49 deg
     - at least 55
     - met
     - 
   * - pm_main_end_codes
     - x_slow_cold bias_code=0
     - 78.16 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_slow_cold bias_code=31
     - 80.77 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_fast_hot_low bias_code=0
     - 81.44 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_fast_hot_low bias_code=31
     - 81.11 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ss_lowrc_cold bias_code=0
     - 75.17 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ss_lowrc_cold bias_code=31
     - 71.7 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ss_lowrc_hot bias_code=0
     - 79.23 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ss_lowrc_hot bias_code=31
     - 74.27 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ff_highrc_cold bias_code=0
     - 82.58 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ff_highrc_cold bias_code=31
     - 89.19 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ff_highrc_hot bias_code=0
     - 86.95 deg
     - at least 45
     - met
     - 
   * - pm_main_end_codes
     - x_ff_highrc_hot bias_code=31
     - 93.13 deg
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
     - 37.78 ns
     - at most 100
     - met
     - 
   * - ref_startup
     - x_fast_hot_low
     - 34.16 ns
     - at most 100
     - met
     - 
   * - ref_startup
     - x_ss_lowrc_cold
     - 38.59 ns
     - at most 100
     - met
     - 
   * - ref_startup
     - x_ss_lowrc_hot
     - 38.74 ns
     - at most 100
     - met
     - 
   * - ref_startup
     - x_ff_highrc_cold
     - 42.02 ns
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
     - 1.18e-05 band
     - at most 0.5
     - met
     - 
   * - ring
     - x_fast_hot_low
     - 0.02355 band
     - at most 0.5
     - met
     - 
   * - ring
     - x_ss_lowrc_cold
     - 0.0004308 band
     - at most 0.5
     - met
     - 
   * - ring
     - x_ss_lowrc_hot
     - 0.008338 band
     - at most 0.5
     - met
     - 
   * - ring
     - x_ff_highrc_cold
     - 0.0001732 band
     - at most 0.5
     - met
     - 
   * - ring
     - x_ff_highrc_hot
     - 0.0004394 band
     - at most 0.5
     - met
     - 
   * - ring_trimmed
     - x_slow_cold
     - 2.55e-05 band
     - at most 0.5
     - met
     - 
   * - ring_trimmed
     - x_fast_hot_low
     - 0.01314 band
     - at most 0.5
     - met
     - 
   * - ring_trimmed
     - x_ss_lowrc_cold
     - 0.1235 band
     - at most 0.5
     - met
     - 
   * - ring_trimmed
     - x_ss_lowrc_hot
     - 0.0175 band
     - at most 0.5
     - met
     - 
   * - ring_trimmed
     - x_ff_highrc_cold
     - 0.0001519 band
     - at most 0.5
     - met
     - 
   * - ring_trimmed
     - x_ff_highrc_hot
     - 0.0004418 band
     - at most 0.5
     - met
     - 
   * - settle_cm
     - x_slow_cold
     - 45.16 ns
     - at most 100
     - met
     - 
   * - settle_cm
     - x_fast_hot_low
     - 29.31 ns
     - at most 100
     - met
     - 
   * - settle_cm
     - x_ss_lowrc_cold
     - 43.65 ns
     - at most 100
     - met
     - 
   * - settle_cm
     - x_ss_lowrc_hot
     - 30.85 ns
     - at most 100
     - met
     - 
   * - settle_cm
     - x_ff_highrc_cold
     - 37.5 ns
     - at most 100
     - met
     - 
   * - settle_cm
     - x_ff_highrc_hot
     - 27.3 ns
     - at most 100
     - met
     - 
   * - settle_cm_trimmed
     - x_slow_cold
     - 51.12 ns
     - at most 100
     - met
     - 
   * - settle_cm_trimmed
     - x_fast_hot_low
     - 35.15 ns
     - at most 100
     - met
     - 
   * - settle_cm_trimmed
     - x_ss_lowrc_cold
     - 56.19 ns
     - at most 100
     - met
     - 
   * - settle_cm_trimmed
     - x_ss_lowrc_hot
     - 41.94 ns
     - at most 100
     - met
     - 
   * - settle_cm_trimmed
     - x_ff_highrc_cold
     - 33.97 ns
     - at most 100
     - met
     - 
   * - settle_cm_trimmed
     - x_ff_highrc_hot
     - 24.88 ns
     - at most 100
     - met
     - 
   * - settle_diff
     - x_slow_cold
     - 52.92 ns
     - at most 100
     - met
     - 
   * - settle_diff
     - x_fast_hot_low
     - 30.94 ns
     - at most 100
     - met
     - 
   * - settle_diff
     - x_ss_lowrc_cold
     - 47.77 ns
     - at most 100
     - met
     - 
   * - settle_diff
     - x_ss_lowrc_hot
     - 34.97 ns
     - at most 100
     - met
     - 
   * - settle_diff
     - x_ff_highrc_cold
     - 61.88 ns
     - at most 100
     - met
     - 
   * - settle_diff
     - x_ff_highrc_hot
     - 45.97 ns
     - at most 100
     - met
     - 
   * - settle_diff_trimmed
     - x_slow_cold
     - 61.16 ns
     - at most 100
     - met
     - 
   * - settle_diff_trimmed
     - x_fast_hot_low
     - 36.46 ns
     - at most 100
     - met
     - 
   * - settle_diff_trimmed
     - x_ss_lowrc_cold
     - 61.29 ns
     - at most 100
     - met
     - 
   * - settle_diff_trimmed
     - x_ss_lowrc_hot
     - 41.07 ns
     - at most 100
     - met
     - 
   * - settle_diff_trimmed
     - x_ff_highrc_cold
     - 53.94 ns
     - at most 100
     - met
     - 
   * - settle_diff_trimmed
     - x_ff_highrc_hot
     - 41.26 ns
     - at most 100
     - met
     - 
   * - thd
     - x_slow_cold temp=-40 vdd=1.7
     - -78.12 dBc
     - at most -40
     - met
     - 
   * - thd
     - x_fast_hot_low temp=-40 vdd=1.7
     - -80.76 dBc
     - at most -40
     - met
     - 
   * - thd
     - x_ss_lowrc_cold temp=-40 vdd=1.7
     - -85.08 dBc
     - at most -40
     - met
     - 
   * - thd
     - x_ss_lowrc_hot temp=-40 vdd=1.7
     - -85.08 dBc
     - at most -40
     - met
     - 
   * - thd
     - x_ff_highrc_cold temp=-40 vdd=1.7
     - -73.73 dBc
     - at most -40
     - met
     - 
   * - thd
     - x_ff_highrc_hot temp=-40 vdd=1.7
     - -73.73 dBc
     - at most -40
     - met
     - 
   * - vod_at_release
     - x_slow_cold
     - -4.07 mV
     - at least -10, at most 10
     - met
     - 
   * - vod_at_release
     - x_fast_hot_low
     - -3.95 mV
     - at least -10, at most 10
     - met
     - 
   * - vod_at_release
     - x_ss_lowrc_cold
     - -4.747 mV
     - at least -10, at most 10
     - met
     - 
   * - vod_at_release
     - x_ss_lowrc_hot
     - -6.547 mV
     - at least -10, at most 10
     - met
     - 
   * - vod_at_release
     - x_ff_highrc_cold
     - -1.918 mV
     - at least -10, at most 10
     - met
     - 
   * - vod_at_release
     - x_ff_highrc_hot
     - -2.385 mV
     - at least -10, at most 10
     - met
     - 

29 values missed their limits.

signoff sim exited with 1, as it does when a row is missed.
