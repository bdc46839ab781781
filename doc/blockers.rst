Blocker record
==============

Made by ``make blockers`` on commit 1b4c964, run 2026-12-25 23:44 UTC, from a fresh fit of the
model at tt (``build/records/blockers/spec/model/tt``). The fit's own two-tone check there
gave -91.92 dBc against -90.67 dBc on transistors.

The specification's two-tone test runs with one more tone, the blocker, at the
mixer's output. The wanted tones are 1.0 and 1.2 MHz at 200 mV peak
differential each (39.9 uA each at the input). Blocker levels are
peak differential input currents. The first table gives the change of the
wanted tones' gain caused by the blocker (the worse tone, dB, negative for
compression), the second the in-band IM3 at 0.8 and 1.4 MHz against the wanted
tones (dBc), both at GAIN 00. A point is marked "fails" past 1 dB of gain
change or past -60 dBc, and "outside" where the blocker takes an output below
VSS or the pair's input beyond 10 mV peak per half, where the model no longer
holds (model notes, section Limits).

The wanted tones alone take an output stage to
43% of its swept range, whose 90% is VSS. Inside
the model a blocker moves the wanted gain by 0.0085 dB and the
in-band IM3 by 29.6 dB at most.

Gain change of the wanted tones (dB):

===  =======  =======  =======  =======  =======  =======  =======  =======  =======
MHz  10 uA    14 uA    20 uA    28 uA    40 uA    56 uA    80 uA    113 uA   160 uA
===  =======  =======  =======  =======  =======  =======  =======  =======  =======
2    -0.0000  -0.0000  -0.0001  -0.0002  -0.0005  -0.0014  -0.0085  outside  outside
2.5  -0.0000  -0.0000  -0.0001  -0.0002  -0.0005  -0.0012  -0.0063  outside  outside
4    -0.0000  -0.0000  -0.0001  -0.0002  -0.0004  -0.0009  -0.0038  outside  outside
5    -0.0000  -0.0000  -0.0001  -0.0001  -0.0003  -0.0008  -0.0028  outside  outside
7    -0.0000  -0.0000  -0.0001  -0.0001  -0.0002  -0.0005  -0.0014  outside  outside
10   -0.0000  -0.0000  -0.0000  -0.0001  -0.0001  -0.0003  -0.0008  outside  outside
14   -0.0000  -0.0000  -0.0000  -0.0000  -0.0001  -0.0002  -0.0004  outside  outside
20   -0.0000  -0.0000  -0.0000  -0.0000  -0.0001  -0.0001  -0.0003  outside  outside
30   -0.0000  -0.0000  -0.0000  -0.0000  -0.0000  -0.0001  -0.0002  outside  outside
40   -0.0000  -0.0000  -0.0000  -0.0000  -0.0000  -0.0001  -0.0001  outside  outside
50   -0.0000  -0.0000  -0.0000  -0.0000  -0.0000  -0.0001  -0.0001  outside  outside
===  =======  =======  =======  =======  =======  =======  =======  =======  =======

In-band IM3 (dBc):

===  =====  =====  =====  =====  =====  =====  =====  =======  =======
MHz  10 uA  14 uA  20 uA  28 uA  40 uA  56 uA  80 uA  113 uA   160 uA
===  =====  =====  =====  =====  =====  =====  =====  =======  =======
2    -91.6  -91.5  -91.1  -90.1  -87.0  -79.4  -62.3  outside  outside
2.5  -91.7  -91.6  -91.2  -90.3  -87.7  -81.0  -65.2  outside  outside
4    -91.7  -91.6  -91.2  -90.4  -88.3  -83.0  -69.8  outside  outside
5    -91.9  -91.8  -91.5  -90.9  -89.5  -85.7  -74.5  outside  outside
7    -91.9  -91.8  -91.7  -91.3  -90.4  -88.2  -81.4  outside  outside
10   -91.8  -91.8  -91.7  -91.6  -91.1  -89.9  -86.4  outside  outside
14   -91.9  -91.9  -91.9  -91.7  -91.5  -90.9  -89.4  outside  outside
20   -91.9  -91.9  -91.9  -91.8  -91.7  -91.5  -90.9  outside  outside
30   -91.9  -91.9  -91.9  -91.9  -91.8  -91.7  -91.5  outside  outside
40   -91.9  -91.9  -91.9  -91.9  -91.9  -91.8  -91.7  outside  outside
50   -91.9  -91.9  -91.9  -91.9  -91.9  -91.9  -91.8  outside  outside
===  =====  =====  =====  =====  =====  =====  =====  =======  =======

.. image:: blockers.png
