Crossing runs
=============

The block benches ac, loop, noise, im3 and recover were run once at the crossings
of the specification's ranges with `make crossings` on commit bb8fcb4 with the CMFB change of commit 898975c applied (its pair bodies on VDD), the same circuit as 898975c,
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
     - -77.85
     - -93.68
     - -95.2
     - -85.08
     - -93.55
   * - input_impedance
     - at most 250 Ohm
     - 142.8
     - 116.3
     - 88.12
     - 153.7
     - 107.8
   * - noise
     - at most 14 pA/rtHz
     - 11.12
     - 7.74
     - 7.655
     - 11.74
     - 7.389
   * - dm_phase_margin
     - at least 45 deg
     - 82.78
     - 79.45
     - 77.41
     - 83.19
     - 78.63
   * - cm_phase_margin
     - at least 45 deg
     - 58.48
     - 61.68
     - 59.69
     - 55.76
     - 63.28
   * - cm_phase_margin_held
     - at least 50 deg
     - 58.48
     - 61.68
     - 59.69
     - 55.76
     - 63.28
   * - cm_sensing_at_swing
     - at least 0.8
     - 0.9303
     - 1.001
     - 0.9954
     - 0.9895
     - 0.9987
   * - latch_recovery
     - at most 1000 ns
     - 93.78
     - 151.8
     - 85.66
     - 110.1
     - 128.6
