Crossings of the specification's ranges
=======================================

The benches of every block were run once at the crossings of the specification's ranges, outside CI, by ``make crossings`` (bench/crossings.py, which writes this file). Run of 2026-12-21 on commit c1aabae, with the extracted core and the other blocks as schematics, parallel identical transistors merged as in CI (bench/merge_parallel.py), no mismatch samples. Each crossing is at 1.7 V.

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
   * - bandwidth
     - x_slow_cold
     - 28.1 MHz
     - at least 10
     - met
   * - bandwidth
     - x_fast_hot_low
     - 41.27 MHz
     - at least 10
     - met
   * - bandwidth
     - x_ss_lowrc_cold
     - 44.06 MHz
     - at least 10
     - met
   * - bandwidth
     - x_ss_lowrc_hot
     - 51.43 MHz
     - at least 10
     - met
   * - bandwidth
     - x_ff_highrc_cold
     - 16.78 MHz
     - at least 10
     - met
   * - bandwidth
     - x_ff_highrc_hot
     - 18.33 MHz
     - at least 10
     - met
   * - cm_error
     - x_slow_cold
     - -7.704 mV
     - at least -50, at most 50
     - met
   * - cm_error
     - x_fast_hot_low
     - 7.223 mV
     - at least -50, at most 50
     - met
   * - cm_error
     - x_ss_lowrc_cold
     - -8.406 mV
     - at least -50, at most 50
     - met
   * - cm_error
     - x_ss_lowrc_hot
     - 2.189 mV
     - at least -50, at most 50
     - met
   * - cm_error
     - x_ff_highrc_cold
     - -2.891 mV
     - at least -50, at most 50
     - met
   * - cm_error
     - x_ff_highrc_hot
     - 7.071 mV
     - at least -50, at most 50
     - met
   * - dc_operating_point
     - x_slow_cold
     - 0.0001577 mV
     - at most 1
     - met
   * - dc_operating_point
     - x_fast_hot_low
     - 0.0003385 mV
     - at most 1
     - met
   * - dc_operating_point
     - x_ss_lowrc_cold
     - 0.0003205 mV
     - at most 1
     - met
   * - dc_operating_point
     - x_ss_lowrc_hot
     - 0.0002265 mV
     - at most 1
     - met
   * - dc_operating_point
     - x_ff_highrc_cold
     - 0.003777 mV
     - at most 1
     - met
   * - dc_operating_point
     - x_ff_highrc_hot
     - 0.0006406 mV
     - at most 1
     - met
   * - gain
     - x_slow_cold
     - 12.02 dB
     - at least 11.8, at most 12.2
     - met
   * - gain
     - x_fast_hot_low
     - 11.99 dB
     - at least 11.8, at most 12.2
     - met
   * - gain
     - x_ss_lowrc_cold
     - 12.02 dB
     - at least 11.8, at most 12.2
     - met
   * - gain
     - x_ss_lowrc_hot
     - 12.02 dB
     - at least 11.8, at most 12.2
     - met
   * - gain
     - x_ff_highrc_cold
     - 12.01 dB
     - at least 11.8, at most 12.2
     - met
   * - gain
     - x_ff_highrc_hot
     - 12 dB
     - at least 11.8, at most 12.2
     - met
   * - gain_typical
     - x_slow_cold
     - 12.02 dB
     - at least 11.9, at most 12.1
     - printed only, the row holds at tt
   * - gain_typical
     - x_fast_hot_low
     - 11.99 dB
     - at least 11.9, at most 12.1
     - printed only, the row holds at tt
   * - gain_typical
     - x_ss_lowrc_cold
     - 12.02 dB
     - at least 11.9, at most 12.1
     - printed only, the row holds at tt
   * - gain_typical
     - x_ss_lowrc_hot
     - 12.02 dB
     - at least 11.9, at most 12.1
     - printed only, the row holds at tt
   * - gain_typical
     - x_ff_highrc_cold
     - 12.01 dB
     - at least 11.9, at most 12.1
     - printed only, the row holds at tt
   * - gain_typical
     - x_ff_highrc_hot
     - 12 dB
     - at least 11.9, at most 12.1
     - printed only, the row holds at tt
   * - headroom
     - x_slow_cold temp=-40 vin_shift=-0.125
     - 62.9 mV
     - at least 100
     - MISSED
   * - headroom
     - x_slow_cold temp=-40 vin_shift=0
     - 62.9 mV
     - at least 100
     - MISSED
   * - headroom
     - x_slow_cold temp=-40 vin_shift=0.125
     - 62.9 mV
     - at least 100
     - MISSED
   * - headroom
     - x_slow_cold temp=125 vin_shift=-0.125
     - 86 mV
     - at least 100
     - MISSED
   * - headroom
     - x_slow_cold temp=125 vin_shift=0
     - 90.5 mV
     - at least 100
     - MISSED
   * - headroom
     - x_slow_cold temp=125 vin_shift=0.125
     - 90.5 mV
     - at least 100
     - MISSED
   * - headroom
     - x_fast_hot_low temp=-40 vin_shift=-0.125
     - 128.3 mV
     - at least 100
     - met
   * - headroom
     - x_fast_hot_low temp=-40 vin_shift=0
     - 146 mV
     - at least 100
     - met
   * - headroom
     - x_fast_hot_low temp=-40 vin_shift=0.125
     - 145.7 mV
     - at least 100
     - met
   * - headroom
     - x_fast_hot_low temp=125 vin_shift=-0.125
     - 100.1 mV
     - at least 100
     - met
   * - headroom
     - x_fast_hot_low temp=125 vin_shift=0
     - 97.6 mV
     - at least 100
     - MISSED
   * - headroom
     - x_fast_hot_low temp=125 vin_shift=0.125
     - 95.1 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_cold temp=-40 vin_shift=-0.125
     - 16.3 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_cold temp=-40 vin_shift=0
     - 16.3 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_cold temp=-40 vin_shift=0.125
     - 16.3 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_cold temp=125 vin_shift=-0.125
     - 15.5 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_cold temp=125 vin_shift=0
     - 11 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_cold temp=125 vin_shift=0.125
     - 6.6 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_hot temp=-40 vin_shift=-0.125
     - 16.3 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_hot temp=-40 vin_shift=0
     - 16.3 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_hot temp=-40 vin_shift=0.125
     - 16.3 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_hot temp=125 vin_shift=-0.125
     - 15.5 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_hot temp=125 vin_shift=0
     - 11 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_hot temp=125 vin_shift=0.125
     - 6.6 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ff_highrc_cold temp=-40 vin_shift=-0.125
     - 151 mV
     - at least 100
     - met
   * - headroom
     - x_ff_highrc_cold temp=-40 vin_shift=0
     - 150.5 mV
     - at least 100
     - met
   * - headroom
     - x_ff_highrc_cold temp=-40 vin_shift=0.125
     - 150.1 mV
     - at least 100
     - met
   * - headroom
     - x_ff_highrc_cold temp=125 vin_shift=-0.125
     - 48.8 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ff_highrc_cold temp=125 vin_shift=0
     - 46 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ff_highrc_cold temp=125 vin_shift=0.125
     - 43.3 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ff_highrc_hot temp=-40 vin_shift=-0.125
     - 151 mV
     - at least 100
     - met
   * - headroom
     - x_ff_highrc_hot temp=-40 vin_shift=0
     - 150.5 mV
     - at least 100
     - met
   * - headroom
     - x_ff_highrc_hot temp=-40 vin_shift=0.125
     - 150.1 mV
     - at least 100
     - met
   * - headroom
     - x_ff_highrc_hot temp=125 vin_shift=-0.125
     - 48.8 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ff_highrc_hot temp=125 vin_shift=0
     - 46 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ff_highrc_hot temp=125 vin_shift=0.125
     - 43.3 mV
     - at least 100
     - MISSED
   * - idd_off
     - x_slow_cold temp=125
     - 0.01741 uA
     - at most 2
     - met
   * - idd_off
     - x_fast_hot_low temp=125
     - 0.06808 uA
     - at most 2
     - met
   * - idd_off
     - x_ss_lowrc_cold temp=125
     - 0.01727 uA
     - at most 2
     - met
   * - idd_off
     - x_ss_lowrc_hot temp=125
     - 0.01727 uA
     - at most 2
     - met
   * - idd_off
     - x_ff_highrc_cold temp=125
     - 0.06789 uA
     - at most 2
     - met
   * - idd_off
     - x_ff_highrc_hot temp=125
     - 0.06789 uA
     - at most 2
     - met
   * - idd_on
     - x_slow_cold
     - 810.5 uA
     - at most 1200
     - printed only, the row holds at tt
   * - idd_on
     - x_fast_hot_low
     - 1702 uA
     - at most 1200
     - printed only, the row holds at tt
   * - idd_on
     - x_ss_lowrc_cold
     - 1042 uA
     - at most 1200
     - printed only, the row holds at tt
   * - idd_on
     - x_ss_lowrc_hot
     - 1931 uA
     - at most 1200
     - printed only, the row holds at tt
   * - idd_on
     - x_ff_highrc_cold
     - 585.9 uA
     - at most 1200
     - printed only, the row holds at tt
   * - idd_on
     - x_ff_highrc_hot
     - 1027 uA
     - at most 1200
     - printed only, the row holds at tt
   * - line_share_at_release
     - x_slow_cold
     - 0.9506 share
     - at least 0.9
     - met
   * - line_share_at_release
     - x_fast_hot_low
     - 0.7629 share
     - at least 0.9
     - MISSED
   * - line_share_at_release
     - x_ss_lowrc_cold
     - 0.9756 share
     - at least 0.9
     - met
   * - line_share_at_release
     - x_ss_lowrc_hot
     - 0.7821 share
     - at least 0.9
     - MISSED
   * - line_share_at_release
     - x_ff_highrc_cold
     - 0.9627 share
     - at least 0.9
     - met
   * - line_share_at_release
     - x_ff_highrc_hot
     - 0.9364 share
     - at least 0.9
     - met
   * - pm_cmfb
     - x_slow_cold
     - 76.32 deg
     - at least 55
     - met
   * - pm_cmfb
     - x_fast_hot_low
     - 73.38 deg
     - at least 55
     - met
   * - pm_cmfb
     - x_ss_lowrc_cold
     - 68.98 deg
     - at least 55
     - met
   * - pm_cmfb
     - x_ss_lowrc_hot
     - 71.18 deg
     - at least 55
     - met
   * - pm_cmfb
     - x_ff_highrc_cold
     - 83.82 deg
     - at least 55
     - met
   * - pm_cmfb
     - x_ff_highrc_hot
     - 87.88 deg
     - at least 55
     - met
   * - pm_main
     - x_slow_cold
     - 90.81 deg
     - at least 55
     - met
   * - pm_main
     - x_fast_hot_low
     - 93.85 deg
     - at least 55
     - met
   * - pm_main
     - x_ss_lowrc_cold
     - 86.32 deg
     - at least 55
     - met
   * - pm_main
     - x_ss_lowrc_hot
     - 91.8 deg
     - at least 55
     - met
   * - pm_main
     - x_ff_highrc_cold
     - 94.35 deg
     - at least 55
     - met
   * - pm_main
     - x_ff_highrc_hot
     - 100.6 deg
     - at least 55
     - met
   * - ref_ramp
     - x_slow_cold
     - 1 ratio
     - at least 0.98, at most 1.02
     - met
   * - ref_ramp
     - x_fast_hot_low
     - 1 ratio
     - at least 0.98, at most 1.02
     - met
   * - ref_ramp
     - x_ss_lowrc_cold
     - 1 ratio
     - at least 0.98, at most 1.02
     - met
   * - ref_ramp
     - x_ss_lowrc_hot
     - 1 ratio
     - at least 0.98, at most 1.02
     - met
   * - ref_ramp
     - x_ff_highrc_cold
     - 1 ratio
     - at least 0.98, at most 1.02
     - met
   * - ref_ramp
     - x_ff_highrc_hot
     - 1 ratio
     - at least 0.98, at most 1.02
     - met
   * - ref_startup
     - x_slow_cold
     - 38.65 ns
     - at most 100
     - met
   * - ref_startup
     - x_fast_hot_low
     - 34.26 ns
     - at most 100
     - met
   * - ref_startup
     - x_ss_lowrc_cold
     - 38.84 ns
     - at most 100
     - met
   * - ref_startup
     - x_ss_lowrc_hot
     - 38.71 ns
     - at most 100
     - met
   * - ref_startup
     - x_ff_highrc_cold
     - 40.77 ns
     - at most 100
     - met
   * - ref_startup
     - x_ff_highrc_hot
     - 42.87 ns
     - at most 100
     - met
   * - ring
     - x_slow_cold
     - 2.767e-05 band
     - at most 0.5
     - met
   * - ring
     - x_fast_hot_low
     - 0.0005683 band
     - at most 0.5
     - met
   * - ring
     - x_ss_lowrc_cold
     - 2.311e-05 band
     - at most 0.5
     - met
   * - ring
     - x_ss_lowrc_hot
     - 0.0001706 band
     - at most 0.5
     - met
   * - ring
     - x_ff_highrc_cold
     - 0.0001573 band
     - at most 0.5
     - met
   * - ring
     - x_ff_highrc_hot
     - 0.0004339 band
     - at most 0.5
     - met
   * - ring_trimmed
     - x_slow_cold
     - 2.768e-05 band
     - at most 0.5
     - met
   * - ring_trimmed
     - x_fast_hot_low
     - 0.0004867 band
     - at most 0.5
     - met
   * - ring_trimmed
     - x_ss_lowrc_cold
     - 1.609e-05 band
     - at most 0.5
     - met
   * - ring_trimmed
     - x_ss_lowrc_hot
     - 0.0002694 band
     - at most 0.5
     - met
   * - ring_trimmed
     - x_ff_highrc_cold
     - 0.0001435 band
     - at most 0.5
     - met
   * - ring_trimmed
     - x_ff_highrc_hot
     - 0.000426 band
     - at most 0.5
     - met
   * - settle_cm
     - x_slow_cold
     - 44.55 ns
     - at most 100
     - met
   * - settle_cm
     - x_fast_hot_low
     - 25.91 ns
     - at most 100
     - met
   * - settle_cm
     - x_ss_lowrc_cold
     - 46.52 ns
     - at most 100
     - met
   * - settle_cm
     - x_ss_lowrc_hot
     - 32.02 ns
     - at most 100
     - met
   * - settle_cm
     - x_ff_highrc_cold
     - 33.91 ns
     - at most 100
     - met
   * - settle_cm
     - x_ff_highrc_hot
     - 28.88 ns
     - at most 100
     - met
   * - settle_cm_trimmed
     - x_slow_cold
     - 44.35 ns
     - at most 100
     - met
   * - settle_cm_trimmed
     - x_fast_hot_low
     - 27.76 ns
     - at most 100
     - met
   * - settle_cm_trimmed
     - x_ss_lowrc_cold
     - 48.67 ns
     - at most 100
     - met
   * - settle_cm_trimmed
     - x_ss_lowrc_hot
     - 33.17 ns
     - at most 100
     - met
   * - settle_cm_trimmed
     - x_ff_highrc_cold
     - 35.61 ns
     - at most 100
     - met
   * - settle_cm_trimmed
     - x_ff_highrc_hot
     - 30.65 ns
     - at most 100
     - met
   * - settle_diff
     - x_slow_cold
     - 64.72 ns
     - at most 100
     - met
   * - settle_diff
     - x_fast_hot_low
     - 39.82 ns
     - at most 100
     - met
   * - settle_diff
     - x_ss_lowrc_cold
     - 55.8 ns
     - at most 100
     - met
   * - settle_diff
     - x_ss_lowrc_hot
     - 42.15 ns
     - at most 100
     - met
   * - settle_diff
     - x_ff_highrc_cold
     - 77.28 ns
     - at most 100
     - met
   * - settle_diff
     - x_ff_highrc_hot
     - 58.35 ns
     - at most 100
     - met
   * - settle_diff_trimmed
     - x_slow_cold
     - 74.58 ns
     - at most 100
     - met
   * - settle_diff_trimmed
     - x_fast_hot_low
     - 46.92 ns
     - at most 100
     - met
   * - settle_diff_trimmed
     - x_ss_lowrc_cold
     - 74.48 ns
     - at most 100
     - met
   * - settle_diff_trimmed
     - x_ss_lowrc_hot
     - 52.13 ns
     - at most 100
     - met
   * - settle_diff_trimmed
     - x_ff_highrc_cold
     - 67.79 ns
     - at most 100
     - met
   * - settle_diff_trimmed
     - x_ff_highrc_hot
     - 52.99 ns
     - at most 100
     - met
   * - thd
     - x_slow_cold temp=-40 vdd=1.7
     - -77.3 dBc
     - at most -40
     - met
   * - thd
     - x_fast_hot_low temp=-40 vdd=1.7
     - -79.9 dBc
     - at most -40
     - met
   * - thd
     - x_ss_lowrc_cold temp=-40 vdd=1.7
     - -84.43 dBc
     - at most -40
     - met
   * - thd
     - x_ss_lowrc_hot temp=-40 vdd=1.7
     - -84.43 dBc
     - at most -40
     - met
   * - thd
     - x_ff_highrc_cold temp=-40 vdd=1.7
     - -72.34 dBc
     - at most -40
     - met
   * - thd
     - x_ff_highrc_hot temp=-40 vdd=1.7
     - -72.34 dBc
     - at most -40
     - met
   * - vod_at_release
     - x_slow_cold
     - -3.978 mV
     - at least -10, at most 10
     - met
   * - vod_at_release
     - x_fast_hot_low
     - -3.455 mV
     - at least -10, at most 10
     - met
   * - vod_at_release
     - x_ss_lowrc_cold
     - -5.011 mV
     - at least -10, at most 10
     - met
   * - vod_at_release
     - x_ss_lowrc_hot
     - -6.062 mV
     - at least -10, at most 10
     - met
   * - vod_at_release
     - x_ff_highrc_cold
     - -1.853 mV
     - at least -10, at most 10
     - met
   * - vod_at_release
     - x_ff_highrc_hot
     - -2.19 mV
     - at least -10, at most 10
     - met

28 values missed their limits.

signoff sim exited with 1, as it does when a row is missed.
