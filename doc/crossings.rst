Crossings of the specification's ranges
=======================================

The benches of every block were run once at the crossings of the specification's ranges, outside CI, by ``make crossings`` (bench/crossings.py, which writes this file). Run of 2026-12-21 on commit 4a7ce27, with the extracted core and the other blocks as schematics, no mismatch samples. Each crossing is at 1.7 V.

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
     - 27.71 MHz
     - at least 10
     - met
   * - bandwidth
     - x_fast_hot_low
     - 41.02 MHz
     - at least 10
     - met
   * - bandwidth
     - x_ss_lowrc_cold
     - 43.23 MHz
     - at least 10
     - met
   * - bandwidth
     - x_ss_lowrc_hot
     - 50.98 MHz
     - at least 10
     - met
   * - bandwidth
     - x_ff_highrc_cold
     - 16.66 MHz
     - at least 10
     - met
   * - bandwidth
     - x_ff_highrc_hot
     - 18.26 MHz
     - at least 10
     - met
   * - cm_error
     - x_slow_cold
     - -50.39 mV
     - at least -50, at most 50
     - MISSED
   * - cm_error
     - x_fast_hot_low
     - -30.44 mV
     - at least -50, at most 50
     - met
   * - cm_error
     - x_ss_lowrc_cold
     - -50.73 mV
     - at least -50, at most 50
     - MISSED
   * - cm_error
     - x_ss_lowrc_hot
     - -41.52 mV
     - at least -50, at most 50
     - met
   * - cm_error
     - x_ff_highrc_cold
     - -41.99 mV
     - at least -50, at most 50
     - met
   * - cm_error
     - x_ff_highrc_hot
     - -28.45 mV
     - at least -50, at most 50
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
     - 78.5 mV
     - at least 100
     - MISSED
   * - headroom
     - x_slow_cold temp=125 vin_shift=0
     - 78.8 mV
     - at least 100
     - MISSED
   * - headroom
     - x_slow_cold temp=125 vin_shift=0.125
     - 78.8 mV
     - at least 100
     - MISSED
   * - headroom
     - x_fast_hot_low temp=-40 vin_shift=-0.125
     - 121.2 mV
     - at least 100
     - met
   * - headroom
     - x_fast_hot_low temp=-40 vin_shift=0
     - 144 mV
     - at least 100
     - met
   * - headroom
     - x_fast_hot_low temp=-40 vin_shift=0.125
     - 145.8 mV
     - at least 100
     - met
   * - headroom
     - x_fast_hot_low temp=125 vin_shift=-0.125
     - 99.2 mV
     - at least 100
     - MISSED
   * - headroom
     - x_fast_hot_low temp=125 vin_shift=0
     - 97 mV
     - at least 100
     - MISSED
   * - headroom
     - x_fast_hot_low temp=125 vin_shift=0.125
     - 94.7 mV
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
     - -4.4 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_cold temp=125 vin_shift=0
     - -4.4 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_cold temp=125 vin_shift=0.125
     - -4.4 mV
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
     - -4.4 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_hot temp=125 vin_shift=0
     - -4.4 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ss_lowrc_hot temp=125 vin_shift=0.125
     - -4.4 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ff_highrc_cold temp=-40 vin_shift=-0.125
     - 137.2 mV
     - at least 100
     - met
   * - headroom
     - x_ff_highrc_cold temp=-40 vin_shift=0
     - 139.4 mV
     - at least 100
     - met
   * - headroom
     - x_ff_highrc_cold temp=-40 vin_shift=0.125
     - 141.4 mV
     - at least 100
     - met
   * - headroom
     - x_ff_highrc_cold temp=125 vin_shift=-0.125
     - 46.7 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ff_highrc_cold temp=125 vin_shift=0
     - 44.1 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ff_highrc_cold temp=125 vin_shift=0.125
     - 41.7 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ff_highrc_hot temp=-40 vin_shift=-0.125
     - 137.2 mV
     - at least 100
     - met
   * - headroom
     - x_ff_highrc_hot temp=-40 vin_shift=0
     - 139.4 mV
     - at least 100
     - met
   * - headroom
     - x_ff_highrc_hot temp=-40 vin_shift=0.125
     - 141.4 mV
     - at least 100
     - met
   * - headroom
     - x_ff_highrc_hot temp=125 vin_shift=-0.125
     - 46.7 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ff_highrc_hot temp=125 vin_shift=0
     - 44.1 mV
     - at least 100
     - MISSED
   * - headroom
     - x_ff_highrc_hot temp=125 vin_shift=0.125
     - 41.7 mV
     - at least 100
     - MISSED
   * - idd_off
     - x_slow_cold temp=125
     - 0.01611 uA
     - at most 2
     - met
   * - idd_off
     - x_fast_hot_low temp=125
     - 0.03166 uA
     - at most 2
     - met
   * - idd_off
     - x_ss_lowrc_cold temp=125
     - 0.01599 uA
     - at most 2
     - met
   * - idd_off
     - x_ss_lowrc_hot temp=125
     - 0.01599 uA
     - at most 2
     - met
   * - idd_off
     - x_ff_highrc_cold temp=125
     - 0.03195 uA
     - at most 2
     - met
   * - idd_off
     - x_ff_highrc_hot temp=125
     - 0.03195 uA
     - at most 2
     - met
   * - idd_on
     - x_slow_cold
     - 791 uA
     - at most 1200
     - printed only, the row holds at tt
   * - idd_on
     - x_fast_hot_low
     - 1650 uA
     - at most 1200
     - printed only, the row holds at tt
   * - idd_on
     - x_ss_lowrc_cold
     - 1015 uA
     - at most 1200
     - printed only, the row holds at tt
   * - idd_on
     - x_ss_lowrc_hot
     - 1868 uA
     - at most 1200
     - printed only, the row holds at tt
   * - idd_on
     - x_ff_highrc_cold
     - 572.1 uA
     - at most 1200
     - printed only, the row holds at tt
   * - idd_on
     - x_ff_highrc_hot
     - 994.2 uA
     - at most 1200
     - printed only, the row holds at tt
   * - line_share_at_release
     - x_slow_cold
     - 0.9306 share
     - at least 0.9
     - met
   * - line_share_at_release
     - x_fast_hot_low
     - 0.7289 share
     - at least 0.9
     - MISSED
   * - line_share_at_release
     - x_ss_lowrc_cold
     - 0.9798 share
     - at least 0.9
     - met
   * - line_share_at_release
     - x_ss_lowrc_hot
     - 0.7647 share
     - at least 0.9
     - MISSED
   * - line_share_at_release
     - x_ff_highrc_cold
     - 0.9077 share
     - at least 0.9
     - met
   * - line_share_at_release
     - x_ff_highrc_hot
     - 0.8092 share
     - at least 0.9
     - MISSED
   * - pm_cmfb
     - x_slow_cold
     - 88.48 deg
     - at least 55
     - met
   * - pm_cmfb
     - x_fast_hot_low
     - 90.39 deg
     - at least 55
     - met
   * - pm_cmfb
     - x_ss_lowrc_cold
     - 84.85 deg
     - at least 55
     - met
   * - pm_cmfb
     - x_ss_lowrc_hot
     - 89.03 deg
     - at least 55
     - met
   * - pm_cmfb
     - x_ff_highrc_cold
     - 91.62 deg
     - at least 55
     - met
   * - pm_cmfb
     - x_ff_highrc_hot
     - 96.92 deg
     - at least 55
     - met
   * - pm_cmfb_trimmed
     - x_slow_cold
     - 87.1 deg
     - at least 55
     - met
   * - pm_cmfb_trimmed
     - x_fast_hot_low
     - 87.77 deg
     - at least 55
     - met
   * - pm_cmfb_trimmed
     - x_ss_lowrc_cold
     - 83.29 deg
     - at least 55
     - met
   * - pm_cmfb_trimmed
     - x_ss_lowrc_hot
     - 85.35 deg
     - at least 55
     - met
   * - pm_cmfb_trimmed
     - x_ff_highrc_cold
     - 93.45 deg
     - at least 55
     - met
   * - pm_cmfb_trimmed
     - x_ff_highrc_hot
     - 99.3 deg
     - at least 55
     - met
   * - pm_main
     - x_slow_cold
     - 91.65 deg
     - at least 55
     - met
   * - pm_main
     - x_fast_hot_low
     - 94.16 deg
     - at least 55
     - met
   * - pm_main
     - x_ss_lowrc_cold
     - 87.22 deg
     - at least 55
     - met
   * - pm_main
     - x_ss_lowrc_hot
     - 92.12 deg
     - at least 55
     - met
   * - pm_main
     - x_ff_highrc_cold
     - 94.86 deg
     - at least 55
     - met
   * - pm_main
     - x_ff_highrc_hot
     - 100.8 deg
     - at least 55
     - met
   * - pm_main_trimmed
     - x_slow_cold
     - 89.41 deg
     - at least 55
     - met
   * - pm_main_trimmed
     - x_fast_hot_low
     - 91.88 deg
     - at least 55
     - met
   * - pm_main_trimmed
     - x_ss_lowrc_cold
     - 84.08 deg
     - at least 55
     - met
   * - pm_main_trimmed
     - x_ss_lowrc_hot
     - 89.52 deg
     - at least 55
     - met
   * - pm_main_trimmed
     - x_ff_highrc_cold
     - 97.35 deg
     - at least 55
     - met
   * - pm_main_trimmed
     - x_ff_highrc_hot
     - 103.2 deg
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
     - 36.13 ns
     - at most 100
     - met
   * - ref_startup
     - x_fast_hot_low
     - 34.42 ns
     - at most 100
     - met
   * - ref_startup
     - x_ss_lowrc_cold
     - 43.69 ns
     - at most 100
     - met
   * - ref_startup
     - x_ss_lowrc_hot
     - 38.72 ns
     - at most 100
     - met
   * - ref_startup
     - x_ff_highrc_cold
     - 42.98 ns
     - at most 100
     - met
   * - ref_startup
     - x_ff_highrc_hot
     - 43.6 ns
     - at most 100
     - met
   * - ring
     - x_slow_cold
     - 7.505e-05 band
     - at most 0.5
     - met
   * - ring
     - x_fast_hot_low
     - 0.000565 band
     - at most 0.5
     - met
   * - ring
     - x_ss_lowrc_cold
     - 0.0008296 band
     - at most 0.5
     - met
   * - ring
     - x_ss_lowrc_hot
     - 0.0001519 band
     - at most 0.5
     - met
   * - ring
     - x_ff_highrc_cold
     - 0.0001574 band
     - at most 0.5
     - met
   * - ring
     - x_ff_highrc_hot
     - 0.0004407 band
     - at most 0.5
     - met
   * - ring_trimmed
     - x_slow_cold
     - 8.068e-05 band
     - at most 0.5
     - met
   * - ring_trimmed
     - x_fast_hot_low
     - 0.0004913 band
     - at most 0.5
     - met
   * - ring_trimmed
     - x_ss_lowrc_cold
     - 3.715e-05 band
     - at most 0.5
     - met
   * - ring_trimmed
     - x_ss_lowrc_hot
     - 0.0002793 band
     - at most 0.5
     - met
   * - ring_trimmed
     - x_ff_highrc_cold
     - 0.0001381 band
     - at most 0.5
     - met
   * - ring_trimmed
     - x_ff_highrc_hot
     - 0.0004279 band
     - at most 0.5
     - met
   * - settle_cm
     - x_slow_cold
     - 43.38 ns
     - at most 100
     - met
   * - settle_cm
     - x_fast_hot_low
     - 30.18 ns
     - at most 100
     - met
   * - settle_cm
     - x_ss_lowrc_cold
     - 59.61 ns
     - at most 100
     - met
   * - settle_cm
     - x_ss_lowrc_hot
     - 35.55 ns
     - at most 100
     - met
   * - settle_cm
     - x_ff_highrc_cold
     - 47.71 ns
     - at most 100
     - met
   * - settle_cm
     - x_ff_highrc_hot
     - 27.75 ns
     - at most 100
     - met
   * - settle_cm_trimmed
     - x_slow_cold
     - 46.57 ns
     - at most 100
     - met
   * - settle_cm_trimmed
     - x_fast_hot_low
     - 31.1 ns
     - at most 100
     - met
   * - settle_cm_trimmed
     - x_ss_lowrc_cold
     - 46.37 ns
     - at most 100
     - met
   * - settle_cm_trimmed
     - x_ss_lowrc_hot
     - 38.77 ns
     - at most 100
     - met
   * - settle_cm_trimmed
     - x_ff_highrc_cold
     - 36.13 ns
     - at most 100
     - met
   * - settle_cm_trimmed
     - x_ff_highrc_hot
     - 27.58 ns
     - at most 100
     - met
   * - settle_diff
     - x_slow_cold
     - 64.24 ns
     - at most 100
     - met
   * - settle_diff
     - x_fast_hot_low
     - 39.05 ns
     - at most 100
     - met
   * - settle_diff
     - x_ss_lowrc_cold
     - 55.05 ns
     - at most 100
     - met
   * - settle_diff
     - x_ss_lowrc_hot
     - 41.19 ns
     - at most 100
     - met
   * - settle_diff
     - x_ff_highrc_cold
     - 76.25 ns
     - at most 100
     - met
   * - settle_diff
     - x_ff_highrc_hot
     - 57.6 ns
     - at most 100
     - met
   * - settle_diff_trimmed
     - x_slow_cold
     - 73.68 ns
     - at most 100
     - met
   * - settle_diff_trimmed
     - x_fast_hot_low
     - 46.33 ns
     - at most 100
     - met
   * - settle_diff_trimmed
     - x_ss_lowrc_cold
     - 73.79 ns
     - at most 100
     - met
   * - settle_diff_trimmed
     - x_ss_lowrc_hot
     - 51.78 ns
     - at most 100
     - met
   * - settle_diff_trimmed
     - x_ff_highrc_cold
     - 67.58 ns
     - at most 100
     - met
   * - settle_diff_trimmed
     - x_ff_highrc_hot
     - 52.07 ns
     - at most 100
     - met
   * - thd
     - x_slow_cold temp=-40 vdd=1.7
     - -77.91 dBc
     - at most -40
     - met
   * - thd
     - x_fast_hot_low temp=-40 vdd=1.7
     - -83.2 dBc
     - at most -40
     - met
   * - thd
     - x_ss_lowrc_cold temp=-40 vdd=1.7
     - -85.92 dBc
     - at most -40
     - met
   * - thd
     - x_ss_lowrc_hot temp=-40 vdd=1.7
     - -85.92 dBc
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
     - -4.419 mV
     - at least -10, at most 10
     - met
   * - vod_at_release
     - x_fast_hot_low
     - -2.637 mV
     - at least -10, at most 10
     - met
   * - vod_at_release
     - x_ss_lowrc_cold
     - 6.223 mV
     - at least -10, at most 10
     - met
   * - vod_at_release
     - x_ss_lowrc_hot
     - 6.457 mV
     - at least -10, at most 10
     - met
   * - vod_at_release
     - x_ff_highrc_cold
     - 1.977 mV
     - at least -10, at most 10
     - met
   * - vod_at_release
     - x_ff_highrc_hot
     - -2.139 mV
     - at least -10, at most 10
     - met

32 values missed their limits.

signoff sim exited with 1, as it does when a row is missed.
