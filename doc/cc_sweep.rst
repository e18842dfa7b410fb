Miller capacitor sweep
======================

The Miller capacitors of robia_output were scaled by 0.9, 1.0 and 1.1 in area, and the settle and stab benches were run at ss_hot and ff_cold on the schematic, once, outside CI, by ``make cc_sweep`` (bench/cc_sweep.py, which writes this file). Run of 2026-12-22 on commit ca3ec7f, nominal codes, input common mode at mid-supply, no mismatch samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Cc x 0.9
     - Cc x 1
     - Cc x 1.1
   * - settle_diff
     - ss_hot
     - 39.32 ns
     - 42.84 ns
     - 46.29 ns
   * - settle_diff
     - ff_cold
     - 27.48 ns
     - 29.68 ns
     - 31.86 ns
   * - settle_cm
     - ss_hot
     - 25.34 ns
     - 27.09 ns
     - 27.94 ns
   * - settle_cm
     - ff_cold
     - 21.06 ns
     - 21.71 ns
     - 22.29 ns
   * - ring
     - ss_hot
     - 0.0006144 band
     - 0.0001439 band
     - 9.677e-05 band
   * - ring
     - ff_cold
     - 0.001284 band
     - 0.001249 band
     - 0.001213 band
   * - pm_main
     - ss_hot
     - 90.87 deg
     - 93.36 deg
     - 95.4 deg
   * - pm_main
     - ff_cold
     - 82.81 deg
     - 85.64 deg
     - 87.96 deg
   * - pm_cmfb
     - ss_hot
     - 82.67 deg
     - 86.86 deg
     - 90.34 deg
   * - pm_cmfb
     - ff_cold
     - 69.65 deg
     - 74.25 deg
     - 78.13 deg
