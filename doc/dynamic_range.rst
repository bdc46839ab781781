Dynamic-range record
====================

Made by ``make dynamic-range`` on commit de4e7d7, run 2026-12-26 06:25 UTC, from fresh fits of the model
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
tt       00    389        72.4            9.59                   71.6     -92.0 / -90.9
         01    401        43.0            11.24                  76.4     -94.0 / -93.0
         10    406        27.8            14.46                  80.3     -89.6 / -89.0
         11    391        20.0            20.80                  82.8     -83.2 / -82.8
ss_cold  00    382        67.1            8.15                   72.1     -91.4 / -90.9
         01    382        39.7            9.44                   76.7     -79.0 / -78.7
         10    372        25.3            11.97                  80.4     -74.8 / -74.6
         11    345        17.9            16.93                  82.7     -72.1 / -71.8
ss_hot   00    333        93.5            11.35                  68.0     -84.8 / -83.8
         01    345        55.4            13.12                  72.9     -86.0 / -85.2
         10    351        35.3            16.60                  76.9     -82.6 / -82.0
         11    341        24.9            23.46                  79.7     -77.8 / -77.4
ff_hot   00    369        73.1            10.78                  71.1     -85.8 / -85.0
         01    381        43.9            12.78                  75.7     -83.4 / -82.0
         10    358        28.8            16.71                  78.9     -74.6 / -73.0
         11    286        21.1            24.43                  79.6     -68.6 / -67.7
=======  ====  =========  ==============  =====================  =======  ========================================

The level at GAIN 00 is checked with a transistor two-tone at that level in
the same run. The output stage's swing is its largest excursion as a share of
its swept range, of which 90% is VSS.

=======  =========  ===========  =================  ===============  ======================  ====================
corner   tone (mV)  model (dBc)  transistors (dBc)  difference (dB)  output stage swing (%)  output CM shift (mV)
=======  =========  ===========  =================  ===============  ======================  ====================
tt       389.3      -60.00       -59.44             0.70             83                      -1.24
ss_cold  381.9      -60.00       -59.37             0.82             85                      -5.16
ss_hot   332.9      -60.00       -59.39             0.72             78                      -2.03
ff_hot   369.4      -60.00       -59.87             0.25             78                      -0.86
=======  =========  ===========  =================  ===============  ======================  ====================

From GAIN 00 to 10 the level is where the output nears VSS at the negative
peaks and M6 enters triode. At GAIN 11 the level is lower: the 320 Ohm
networks ask each output stage for about 1 mA at the positive peaks, close to
M6's bias, so M6 nears cut-off first. Either way IM3 climbs about 1 dB for
each 1% of level there at tt.

.. image:: dynamic_range.png
