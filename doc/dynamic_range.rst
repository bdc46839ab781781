Dynamic-range record
====================

Made by ``make dynamic-range`` on commit 4b3b470 with uncommitted changes, run 2026-12-25 17:12 UTC, from fresh fits of the model
at every corner (``build/records/dynamic-range/spec/model/CORNER``).

One tone (peak differential) is taken at the level where the model's two-tone
IM3 reaches -60 dBc and held against the differential output noise integrated
from 0.1 to 2.1 MHz (DR).
Where the model's IM3 stays under -60 dBc up to 90% of the second stage's
fitted swing, the tone is capped there ("capped") and the figure is a lower
bound, since IM3 only grows with the level. The specification holds the
typical corner to at least 64 dB. Noise is the model's: the input-referred
density fitted to .noise (white current, OTA voltage noise with its flicker
corner) times the model's transimpedance.

=======  ==========  =============  ==============  =====================  =======  ========================================
corner   tone (mV)   its IM3 (dBc)  noise (uV rms)  in at 1 MHz (pA/rtHz)  DR (dB)  IM3 at 200 mV, model / transistors (dBc)
=======  ==========  =============  ==============  =====================  =======  ========================================
tt       270 capped  -83.5          72.4            9.59                   68.4     -90.1 / -90.9
ss_cold  270 capped  -86.1          67.0            8.15                   69.1     -91.4 / -90.9
ss_hot   270 capped  -75.0          93.5            11.35                  66.2     -84.5 / -83.8
ff_hot   270 capped  -76.3          73.1            10.78                  68.3     -84.0 / -85.4
=======  ==========  =============  ==============  =====================  =======  ========================================

.. image:: dynamic_range.png
