Miller capacitor sweep
======================

The Miller capacitors of robia_output were scaled by 0.9, 1.0 and 1.1 in area, and the settle and stab benches were run at ss_hot and ff_cold on the schematic, once, outside CI, by ``make cc_sweep`` (bench/cc_sweep.py, which writes this file). Run of 2026-12-21 on commit e7422dc, nominal codes, input common mode at mid-supply, no mismatch samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Cc x 0.9
     - Cc x 1
     - Cc x 1.1
   * - settle_diff
     - ss_hot
     - 39.67 ns
     - 43.1 ns
     - 46.57 ns
   * - settle_diff
     - ff_cold
     - 27.68 ns
     - 29.93 ns
     - 32.04 ns
   * - settle_cm
     - ss_hot
     - 23.97 ns
     - 26.29 ns
     - 27.38 ns
   * - settle_cm
     - ff_cold
     - 20.39 ns
     - 21.1 ns
     - 21.71 ns
   * - ring
     - ss_hot
     - 9.95e-05 band
     - 8.622e-05 band
     - 8.36e-05 band
   * - ring
     - ff_cold
     - 0.001296 band
     - 0.001266 band
     - 0.001228 band
   * - pm_main
     - ss_hot
     - 92.11 deg
     - 94.47 deg
     - 96.39 deg
   * - pm_main
     - ff_cold
     - 84.04 deg
     - 86.75 deg
     - 88.97 deg
   * - pm_cmfb
     - ss_hot
     - 81.06 deg
     - 85.55 deg
     - 89.32 deg
   * - pm_cmfb
     - ff_cold
     - 67.73 deg
     - 72.52 deg
     - 76.59 deg
