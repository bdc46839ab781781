Dynamic-range record
====================

Made by ``make dynamic-range`` on commit bc0f200, run 2026-12-25 23:34 UTC, from fresh fits of the model
at every corner (``build/records/dynamic-range/spec/model/CORNER``).

At each corner and gain step the model finds the tone level (peak
differential, each of two tones at 1.0 and 1.2 MHz) at which its two-tone
IM3 reaches -60 dBc. One tone at that level is held against the differential
output noise integrated from 0.1 to 2.1 MHz (DR). Noise is the model's: the
input-referred density fitted to that step's .noise run (white current, OTA
voltage noise with its flicker corner) times the step's transimpedance. The
specification holds GAIN 00 at the typical corner to at least 64 dB.

=======  ====  =========  ==============  =====================  =======  ========================================
corner   GAIN  tone (mV)  noise (uV rms)  in at 1 MHz (pA/rtHz)  DR (dB)  IM3 at 200 mV, model / transistors (dBc)
=======  ====  =========  ==============  =====================  =======  ========================================
tt       00    389        72.4            9.59                   71.6     -91.9 / -90.7
         01    401        43.0            11.24                  76.4     -94.0 / -92.8
         10    406        27.8            14.46                  80.3     -89.6 / -88.9
         11    323        20.0            20.79                  81.2     -76.4 / -76.2
ss_cold  00    382        67.1            8.15                   72.1     -91.4 / -90.9
         01    382        39.7            9.44                   76.7     -79.1 / -78.7
         10    372        25.3            11.97                  80.3     -74.9 / -74.6
         11    297        17.8            16.92                  81.4     -70.0 / -69.9
ss_hot   00    333        93.5            11.35                  68.0     -84.9 / -83.7
         01    346        55.4            13.12                  72.9     -86.0 / -85.1
         10    351        35.3            16.60                  76.9     -82.6 / -82.0
         11    297        24.9            23.45                  78.5     -72.1 / -71.9
ff_hot   00    370        73.1            10.78                  71.1     -86.0 / -84.2
         01    381        43.9            12.78                  75.7     -83.5 / -81.7
         10    358        28.8            16.71                  78.9     -74.6 / -73.0
         11    200        21.0            24.44                  76.6     -60.0 / -58.3
=======  ====  =========  ==============  =====================  =======  ========================================

The level at GAIN 00 is checked with a transistor two-tone at that level in
the same run. The output stage's swing is its largest excursion as a share of
its swept range, of which 90% is VSS.

=======  =========  ===========  =================  ===============  ======================  ====================
corner   tone (mV)  model (dBc)  transistors (dBc)  difference (dB)  output stage swing (%)  output CM shift (mV)
=======  =========  ===========  =================  ===============  ======================  ====================
tt       389.3      -60.00       -58.57             1.43             83                      -1.24
ss_cold  381.9      -60.00       -59.38             0.62             85                      -5.17
ss_hot   333.0      -60.00       -59.16             0.84             78                      -2.03
ff_hot   369.9      -60.00       -58.25             1.75             78                      -0.86
=======  =========  ===========  =================  ===============  ======================  ====================

From GAIN 00 to 10 the level is where the output nears VSS at the negative
peaks and M6 enters triode. At GAIN 11 the level is lower: the 320 Ohm
networks ask each output stage for about 1 mA at the positive peaks, close to
M6's bias, so M6 nears cut-off first. Either way IM3 climbs about 1 dB for
each 1% of level there at tt.

.. image:: dynamic_range.png
