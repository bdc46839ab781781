ALMA-TIA datasheet
==================

ALMA-TIA turns the differential current of a current-driven passive mixer into
a differential voltage with 5 kOhm of transimpedance, for the baseband of a
low-IF receiver on IHP SG13G2. It runs from one 1.08 to 1.32 V supply over -40
to 85 C, draws about 2.4 mA when active and under 1 uA in power-down, and wakes
in 0.8 us from the fall of PD to READY.

The OTA and its CMFB amplifier are drawn, and every figure here simulates them
from their extracted layout (capacitance only). The other leaves are
schematics with estimated wire loads, and the sequencer runs as the kit's
standard-cell transistors. The behavioural model that will carry the
dynamic-range figure is not built yet.

Operation
---------
The amplifier is a fully differential two-stage Miller OTA with a PMOS input
pair and an NMOS common-source second stage, closed by Rf = 2.56 kOhm in
parallel with Cf = 8 pF on each side. The inputs sit at the output common mode,
VDD/3, which leaves the input pair its tail headroom at 1.08 V. A
differential-difference amplifier senses OUTP and OUTN against VDD/3 and sets
the CMFB share of the first-stage loads.

Two PMOS clamps run from the input pair's tail to both first-stage outputs,
with their gates on the PMOS bias line. They are off in normal operation and
carry the tail current into the first stage when the inputs are driven towards
VDD, so the amplifier leaves that state by itself (within 200 ns in the
recover bench) instead of latching with both outputs at VDD.

In power-down (PD high) the bias bank opens the IBIAS path and parks the pin at
VDD, every bias line is pulled to its off rail, the VDD/3 divider is cut by a
PMOS header, and the sequencer holds the outputs shorted and pulled to VSS.
After PD falls, the sequencer synchronises the release on CLK and then runs a
fixed count:

.. list-table::
   :header-rows: 1

   * - step
     - clocks after the release is synchronised
     - about, at 40 MHz
   * - bias starts, pd_a low
     - at PD's fall
     - 0 ns
   * - preset released (CMFB loop closed, outputs free of VSS)
     - 6
     - 250 ns
   * - hold released (outputs no longer shorted)
     - 16
     - 425 to 450 ns
   * - READY high, clock stopped
     - 16 + 14
     - 775 to 800 ns

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - use
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, one domain for analog and logic
   * - INP, INN
     - analog in
     - mixer current; DC set by the feedback to the output common mode
   * - OUTP, OUTN
     - analog out
     - differential voltage, common mode VDD/3, 2 pF load each
   * - IBIAS
     - analog in
     - 10 uA sourced into the macro; the pin is parked at VDD in power-down,
       so a generator on the same supply delivers nothing then
   * - CLK
     - digital in
     - 40 MHz, free-running, also during power-down
   * - PD
     - digital in
     - power-down, high is off, asynchronous
   * - READY
     - digital out
     - high once the output is valid

For the full wake-up, PD must be high while VDD rises or be pulsed high once
VDD is in range, and it must never be tied low. PD is the sequencer's only
reset. If VDD rises with PD low, the flops come up in any state, and from the
first CLK edge on the sequencer is at a point of its own sequence: READY is low
while hold is high, preset is high only with hold, and READY rises within 48
clocks and stops the clock. Such a start can skip part or all of the hold and
the preset, so the output at that READY is not guaranteed.

Performance
-----------
The results tables in the README give every row of the specification at the
typical corner and at every corner, with the run that made each figure.

The curves below were drawn by ``doc/plots.py`` from ``signoff sim`` runs at tt
of the ac and wake benches on commit a0d06a7, with the core extracted.
Transimpedance is flat at 5.0 kOhm to about 8 MHz, where Cf takes over, and the
input impedance is 134 Ohm at 5 MHz.

.. image:: impedance_tt.png

In the wake-up below PD falls at 300 ns, just after a clock edge, which is the
slowest phase. The outputs are held at VSS until preset falls (about 550 ns),
the CMFB loop then brings the common mode up while the outputs are still
shorted, and after the hold ends (750 ns) the output settles to 40 uA times
5 kOhm. READY rises at 1100 ns, and the 20 uA tone starts 1.1 us after the
release.

.. image:: wake_tt.png

Layout
------
The OTA and the CMFB amplifier are drawn by one Magic script
(``layout/ota_cmfb.tcl``) as two abutting cells, 110 by 129 um (14,200 um2)
together. The input pair is common-centroid, ABBA over two rows with dummies,
in one n-well tied to the tail; the second stage and the compensation are
mirrored about the axis; the CMFB's pairs, degeneration and divider strings
are mirrored too. The core has no DRC error in the kit's KLayout deck and
matches its schematics in LVS.

.. image:: layout.png
