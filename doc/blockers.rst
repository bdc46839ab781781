Blocker record
==============

Made by ``make blockers`` on commit 4b3b470, run 2026-12-25 17:10 UTC, from a fresh fit of the
model at tt (``build/records/blockers/spec/model/tt``). The fit's own two-tone check there
gave -90.13 dBc against -90.89 dBc on transistors.

The specification's two-tone test runs with one more tone, the blocker, at the
mixer's output. The wanted tones are 1.0 and 1.2 MHz at 200 mV peak
differential each (39.9 uA each at the input). Blocker levels are
peak differential input currents. The first table gives the change of the
wanted tones' gain caused by the blocker (the worse tone, dB, negative for
compression), the second the in-band IM3 at 0.8 and 1.4 MHz against the wanted
tones (dBc). A point is marked "fails" past 1 dB of gain change or past
-60 dBc, and "outside" where the blocker drives the second stage beyond 90% of
its fitted swing or the pair's input beyond 10 mV peak per half, where the
model no longer holds (model notes, section Limits).

The wanted tones alone already swing the second stage to
67% of its fitted span, so up to 7 MHz a blocker
of 40 uA or more takes the output out of the model, as it takes the real
output towards M6's triode edge. Above 10 MHz the loop gain falls, the pair's
input carries more of the blocker, and its 10 mV limit comes first. Inside the
model a blocker moves the wanted gain by 0.00026 dB and the in-band
IM3 by 1.2 dB at most.

Gain change of the wanted tones (dB):

===  =======  =======  =======  =======  =======  =======  =======  =======  =======
MHz  10 uA    14 uA    20 uA    28 uA    40 uA    56 uA    80 uA    113 uA   160 uA
===  =======  =======  =======  =======  =======  =======  =======  =======  =======
2    -0.0000  -0.0001  -0.0001  -0.0003  outside  outside  outside  outside  outside
2.5  -0.0000  -0.0001  -0.0001  -0.0002  outside  outside  outside  outside  outside
4    -0.0000  -0.0000  -0.0001  -0.0002  outside  outside  outside  outside  outside
5    -0.0000  -0.0000  -0.0001  -0.0002  outside  outside  outside  outside  outside
7    -0.0000  -0.0000  -0.0001  -0.0001  outside  outside  outside  outside  outside
10   -0.0000  -0.0000  -0.0000  -0.0001  -0.0002  outside  outside  outside  outside
14   -0.0000  -0.0000  -0.0000  -0.0000  -0.0001  -0.0002  outside  outside  outside
20   -0.0000  -0.0000  -0.0000  -0.0000  -0.0000  -0.0001  -0.0002  outside  outside
30   -0.0000  -0.0000  -0.0000  -0.0000  -0.0000  -0.0000  -0.0001  outside  outside
40   -0.0000  -0.0000  -0.0000  -0.0000  -0.0000  -0.0000  -0.0000  outside  outside
50   -0.0000  -0.0000  -0.0000  -0.0000  -0.0000  -0.0000  -0.0000  outside  outside
===  =======  =======  =======  =======  =======  =======  =======  =======  =======

In-band IM3 (dBc):

===  =====  =====  =====  =====  =======  =======  =======  =======  =======
MHz  10 uA  14 uA  20 uA  28 uA  40 uA    56 uA    80 uA    113 uA   160 uA
===  =====  =====  =====  =====  =======  =======  =======  =======  =======
2    -90.0  -89.9  -89.7  -88.9  outside  outside  outside  outside  outside
2.5  -90.0  -89.9  -89.7  -89.1  outside  outside  outside  outside  outside
4    -90.0  -89.9  -89.6  -89.1  outside  outside  outside  outside  outside
5    -90.1  -90.0  -89.9  -89.5  outside  outside  outside  outside  outside
7    -90.1  -90.0  -89.9  -89.7  outside  outside  outside  outside  outside
10   -90.1  -90.1  -90.0  -89.9  -89.6    outside  outside  outside  outside
14   -90.1  -90.1  -90.1  -90.0  -89.8    -89.5    outside  outside  outside
20   -90.1  -90.1  -90.1  -90.1  -90.0    -89.8    -89.4    outside  outside
30   -90.1  -90.1  -90.1  -90.1  -90.1    -90.0    -89.9    outside  outside
40   -90.1  -90.1  -90.1  -90.1  -90.1    -90.1    -90.0    outside  outside
50   -90.1  -90.1  -90.1  -90.1  -90.1    -90.1    -90.1    outside  outside
===  =====  =====  =====  =====  =======  =======  =======  =======  =======

.. image:: blockers.png
