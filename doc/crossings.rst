Crossing runs
=============

The block benches ac, loop, noise, im3 and recover were run once at the crossings
of the specification's ranges with `make crossings` on commit cb9562c,
on the schematic netlists. This file is written by
``tb/crossings_table.py`` from that run; a figure outside its limit is marked
missed. The four sign-off corners are not repeated here.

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
     - 5.449
     - 4.509
     - 4.564
     - 5.446
   * - im3
     - at most -60 dBc
     - -77.04
     - -94.1
     - -95.09
     - -84.25
     - -93.51
   * - input_impedance
     - at most 250 Ohm
     - 132
     - 108.3
     - 81.78
     - 141.1
     - 101
   * - noise
     - at most 14 pA/rtHz
     - 11.12
     - 7.741
     - 7.654
     - 11.74
     - 7.388
   * - dm_phase_margin
     - at least 45 deg
     - 81.92
     - 78.67
     - 76.63
     - 82.26
     - 77.9
   * - cm_phase_margin
     - at least 45 deg
     - 57.65
     - 60.8
     - 59.15
     - 54.52
     - 62.94
   * - cm_phase_margin_held
     - at least 50 deg
     - 57.65
     - 60.8
     - 59.15
     - 54.52
     - 62.94
   * - cm_sensing_at_swing
     - at least 0.8
     - 0.7663 (missed)
     - 0.9918
     - 0.9852
     - 0.9082
     - 0.9899
   * - latch_recovery
     - at most 1000 ns
     - 92.4
     - 146.3
     - 85.12
     - 106.8
     - 127.6
