Miller capacitor sweep
======================

The Miller capacitors of robia_output were scaled by 0.9, 1.0 and 1.1 in area, and the settle and stab benches were run at ss_hot and ff_cold on the schematic, once, outside CI, by ``make cc_sweep`` (bench/cc_sweep.py, which writes this file). Run of 2026-12-21, nominal codes, input common mode at mid-supply, no mismatch samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Cc x 0.9
     - Cc x 1
     - Cc x 1.1
   * - settle_diff
     - ss_hot
     - 48.32 ns
     - 52.61 ns
     - 56.9 ns
   * - settle_diff
     - ff_cold
     - 33.98 ns
     - 36.6 ns
     - 39.21 ns
   * - settle_cm
     - ss_hot
     - 24.17 ns
     - 24.1 ns
     - 23.95 ns
   * - settle_cm
     - ff_cold
     - 28.03 ns
     - 29.17 ns
     - 30.21 ns
   * - ring
     - ss_hot
     - 8.796e-05 band
     - 8.419e-05 band
     - 8.109e-05 band
   * - ring
     - ff_cold
     - 0.0001361 band
     - 0.0001347 band
     - 0.0001317 band
   * - pm_main
     - ss_hot
     - 103.6 deg
     - 105.8 deg
     - 107.6 deg
   * - pm_main
     - ff_cold
     - 94.81 deg
     - 97.31 deg
     - 99.35 deg
   * - pm_cmfb
     - ss_hot
     - 101.8 deg
     - 103.7 deg
     - 105.1 deg
   * - pm_cmfb
     - ff_cold
     - 93.52 deg
     - 95.47 deg
     - 97.07 deg
