Dynamic-range record
====================

Made by ``make dynamic-range`` on commit 75ce78d, run 2026-12-26 00:22 UTC, from fresh fits of the model
at every corner (``build/records/dynamic-range/spec/model/CORNER``).

At each corner and gain step the model finds the tone level (peak
differential, each of two tones at 1.0 and 1.2 MHz) at which its two-tone
IM3 reaches -60 dBc. One tone at that level is held against the differential
output noise integrated from 0.1 to 2.1 MHz (DR). Noise is the model's: the
input-referred density fitted to that step's .noise run (white current, OTA
voltage noise with its flicker corner) times the step's transimpedance. The
specification holds GAIN 00 at the typical corner to at least 64 dB.

=======  ====  ==========================================================  ==============  =====================  =======  ========================================
corner   GAIN  tone (mV)                                                   noise (uV rms)  in at 1 MHz (pA/rtHz)  DR (dB)  IM3 at 200 mV, model / transistors (dBc)
=======  ====  ==========================================================  ==============  =====================  =======  ========================================
tt       00    389                                                         72.4            9.59                   71.6     -91.9 / -90.5
         01    401                                                         43.0            11.24                  76.4     -93.9 / -92.8
         10    406                                                         27.8            14.46                  80.3     -89.6 / -88.9
         11    396                                                         20.0            20.80                  82.9     -84.3 / -84.2
ss_cold        no fit (model: OTA fit gives gm1 = -0.00175, not positive)
ss_hot   00    333                                                         93.5            11.35                  68.0     -84.9 / -83.7
         01    345                                                         55.4            13.12                  72.9     -86.0 / -85.1
         10    351                                                         35.3            16.60                  76.9     -82.6 / -82.0
         11    335                                                         24.9            23.45                  79.6     -76.2 / -78.2
ff_hot   00    370                                                         73.1            10.78                  71.1     -86.0 / -84.2
         01    381                                                         43.9            12.78                  75.7     -83.5 / -81.6
         10    358                                                         28.8            16.71                  78.9     -74.6 / -73.0
         11    311                                                         21.1            24.43                  80.3     -70.6 / -70.4
=======  ====  ==========================================================  ==============  =====================  =======  ========================================

The level at GAIN 00 is checked with a transistor two-tone at that level in
the same run. The output stage's swing is its largest excursion as a share of
its swept range, of which 90% is VSS.

======  =========  ===========  =================  ===============  ======================  ====================
corner  tone (mV)  model (dBc)  transistors (dBc)  difference (dB)  output stage swing (%)  output CM shift (mV)
======  =========  ===========  =================  ===============  ======================  ====================
tt      389.2      -60.00       -58.57             1.43             83                      -1.24
ss_hot  332.9      -60.00       -59.16             0.84             78                      -2.03
ff_hot  369.8      -60.00       -58.24             1.76             78                      -0.86
======  =========  ===========  =================  ===============  ======================  ====================

From GAIN 00 to 10 the level is where the output nears VSS at the negative
peaks and M6 enters triode. At GAIN 11 the level is lower: the 320 Ohm
networks ask each output stage for about 1 mA at the positive peaks, close to
M6's bias, so M6 nears cut-off first. Either way IM3 climbs about 1 dB for
each 1% of level there at tt.

.. image:: dynamic_range.png
