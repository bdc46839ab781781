Crossing runs
=============

The block benches ac, loop, noise, im3 and recover were run once at the crossings
of the specification's ranges with `make crossings` on commit bd8e2f9,
and ac, loop, noise and im3 again at GAIN 01, 10 and 11 for the step rows,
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
     - 5.449
     - 4.509
     - 4.564
     - 5.445
   * - im3
     - at most -60 dBc
     - -77.08
     - -93.66
     - -95.2
     - -85.07
     - -93.53
   * - input_impedance
     - at most 250 Ohm
     - 143.2
     - 116.5
     - 88.26
     - 154.1
     - 108
   * - noise
     - at most 14 pA/rtHz
     - 11.12
     - 7.741
     - 7.656
     - 11.74
     - 7.39
   * - dm_phase_margin
     - at least 45 deg
     - 81.88
     - 78.69
     - 76.55
     - 82.23
     - 77.89
   * - cm_phase_margin
     - at least 45 deg
     - 58.1
     - 61.34
     - 59.32
     - 55.33
     - 62.98
   * - cm_phase_margin_held
     - at least 50 deg
     - 58.1
     - 61.34
     - 59.32
     - 55.33
     - 62.98
   * - cm_sensing_at_swing
     - at least 0.8
     - 0.9303
     - 1.001
     - 0.9954
     - 0.9895
     - 0.9987
   * - latch_recovery
     - at most 1000 ns
     - 94.31
     - 152.7
     - 85.52
     - 110.1
     - 128.8
   * - gain_step_accuracy, GAIN 01
     - at least -0.5 and at most 0.5 dB
     - 0.1259
     - 0.1431
     - 0.07895
     - 0.136
     - 0.1336
   * - gain_step_accuracy, GAIN 10
     - at least -0.5 and at most 0.5 dB
     - 0.1626
     - 0.1856
     - 0.1022
     - 0.1817
     - 0.1716
   * - gain_step_accuracy, GAIN 11
     - at least -0.5 and at most 0.5 dB
     - 0.1843
     - 0.1915
     - 0.1035
     - 0.1931
     - 0.1754
   * - input_impedance_steps, GAIN 01
     - at most 250 Ohm
     - 81.86
     - 70.52
     - 49.7
     - 88.39
     - 65.23
   * - input_impedance_steps, GAIN 10
     - at most 250 Ohm
     - 45.58
     - 39.01
     - 27.06
     - 49.33
     - 35.99
   * - input_impedance_steps, GAIN 11
     - at most 250 Ohm
     - 25.24
     - 20.98
     - 14.76
     - 27.53
     - 19.3
   * - dm_phase_margin_steps, GAIN 00
     - at least 50 deg
     - 81.88
     - 78.69
     - 76.55
     - 82.23
     - 77.89
   * - dm_phase_margin_steps, GAIN 01
     - at least 50 deg
     - 71.73
     - 74.11
     - 69.77
     - 71.47
     - 73.66
   * - dm_phase_margin_steps, GAIN 10
     - at least 50 deg
     - 58.02
     - 65.46
     - 58.46
     - 57.49
     - 65.51
   * - dm_phase_margin_steps, GAIN 11
     - at least 50 deg
     - 55.29
     - 59.21
     - 54.6
     - 54.84
     - 59.24
   * - cm_phase_margin_steps, GAIN 01
     - at least 50 deg
     - 59.08
     - 62.01
     - 60.05
     - 56.28
     - 63.63
   * - cm_phase_margin_steps, GAIN 10
     - at least 50 deg
     - 59.69
     - 62.82
     - 60.77
     - 56.98
     - 64.38
   * - cm_phase_margin_steps, GAIN 11
     - at least 50 deg
     - 57.99
     - 62.38
     - 60
     - 56.05
     - 63.64
   * - im3_steps, GAIN 01
     - at most -60 dBc
     - -76.95
     - -95.48
     - -97.39
     - -85.55
     - -96.64
   * - im3_steps, GAIN 10
     - at most -60 dBc
     - -70.4
     - -92.66
     - -93.09
     - -80.54
     - -94.9
   * - im3_steps, GAIN 11
     - at most -60 dBc
     - -65.58
     - -87.78
     - -86.47
     - -74.33
     - -90.07
   * - noise_step1, GAIN 01
     - at most 19.8 pA/rtHz
     - 13.18
     - 8.995
     - 9.116
     - 13.88
     - 8.598
   * - noise_step2, GAIN 10
     - at most 28 pA/rtHz
     - 17.22
     - 11.44
     - 11.95
     - 18.09
     - 10.94
   * - noise_step3, GAIN 11
     - at most 39.6 pA/rtHz
     - 25.17
     - 16.22
     - 17.49
     - 26.4
     - 15.53
