Crossing runs
=============

The block benches ac, loop, noise, im3 and recover were run once at the crossings
of the specification's ranges with `make crossings` on commit 39be01c,
with cmfb and ota extracted from the drawn core and the other leaves as schematics (signoff tags the run schematic).
This file is written by ``tb/crossings_table.py`` from that run; a figure
outside its limit is marked missed. The four sign-off corners are not
repeated here.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ff_hot_low (ff, 1.08 V, 85 C, bcs)
     - ss_cold_high (ss, 1.32 V, -40 C, wcs)
     - ff_cold_bcs (ff, 1.32 V, -40 C, bcs)
     - ss_hot_bcs (ss, 1.08 V, 85 C, bcs)
     - ff_cold_wcs (ff, 1.32 V, -40 C, wcs)
   * - transimpedance
     - at least 4.25 and at most 5.75 kOhm
     - 4.528
     - 5.448
     - 4.508
     - 4.564
     - 5.445
   * - im3
     - at most -60 dBc
     - -76.89
     - -93.51
     - -94.78
     - -84.36
     - -93.17
   * - input_impedance
     - at most 250 Ohm
     - 142.7
     - 116.3
     - 88.09
     - 153.7
     - 107.8
   * - noise
     - at most 14 pA/rtHz
     - 11.12
     - 7.74
     - 7.654
     - 11.74
     - 7.388
   * - dm_phase_margin
     - at least 45 deg
     - 82.79
     - 79.47
     - 77.43
     - 83.21
     - 78.65
   * - cm_phase_margin
     - at least 45 deg
     - 56.52
     - 58.87
     - 57.48
     - 53.57
     - 60.79
   * - cm_phase_margin_held
     - at least 50 deg
     - 56.52
     - 58.87
     - 57.48
     - 53.57
     - 60.79
   * - cm_sensing_at_swing
     - at least 0.8
     - 0.7761 (missed)
     - 0.9967
     - 0.9897
     - 0.9261
     - 0.9935
   * - latch_recovery
     - at most 1000 ns
     - 94.04
     - 149.6
     - 85.62
     - 107.1
     - 128.4
