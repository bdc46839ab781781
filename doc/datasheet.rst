ALMA-TIA datasheet
==================

ALMA-TIA turns the differential current of a current-driven passive mixer into
a differential voltage with 5 kOhm of transimpedance, selectable down to
0.625 kOhm in 6 dB steps, for the baseband of a
low-IF receiver on IHP SG13G2. It runs from one 1.08 to 1.32 V supply over -40
to 85 C, draws about 2.4 mA when active and 1.58 uA in power-down at ff_hot, and
wakes in 0.8 us from the fall of PD to READY.

Operation
---------
The amplifier is a fully differential two-stage Miller OTA with a PMOS input
pair and an NMOS common-source second stage, closed by Rf = 2.56 kOhm in
parallel with Cf = 8 pF on each side. The inputs sit at the output common mode,
which the CMFB sets near 0.4 V from a VDD/3 reference; this leaves the input pair
its tail headroom at 1.08 V. A
differential-difference amplifier senses OUTP and OUTN against VDD/3 and sets
the CMFB share of the first-stage loads.

GAIN[1:0] sets the transimpedance in four steps of 6 dB. Each feedback
network holds the fixed Rf and Cf and, in parallel with them, seven more Rf
units equal to the fixed one, each with its own NMOS switch at the input
(virtual-ground) end, where the signal is smallest. GAIN 01 switches in one
unit, 10 three and 11 all seven, so Rf is 2.56 kOhm, 1.28 kOhm, 640 Ohm and
320 Ohm. Every unit's switch has the same Ron against the same resistor, so
the steps come from matched units and a switch's spread over the corners
shifts every branch alike. At 11 a further Cf is switched in as well, because
with Rf at 320 Ohm the feedback factor at the loop's crossover rises and the
phase margin would fall to about 46 deg with the fast passives. A 1 MOhm rhigh
across that Cf holds its switched plate at the output's DC level while its
switch is off, so the plate never rests on leakage alone.

At GAIN 11 each output must also drive about 0.7 mA peak into its 320 Ohm
network at the two-tone test's peaks, against the second stage's 1 mA of bias,
so M6's current and gm swing by a factor of about 2.7 over the test, and IM3
at GAIN 11 came to -58.3 dBc at ff_hot. A PMOS current source on each output,
30 of the 97 fingers of the second stage's M7, is switched on with step3 and
adds about 0.34 mA a side (at tt). Its gate is joined to pbias by a
transmission gate at GAIN 11 and held at VDD below, so no node of the boost
floats at any step or in power-down. IM3 at GAIN 11 is then -67.8 dBc at
ff_hot, and the supply current at GAIN 11 is 3.12 mA at tt (im3 and ac benches
on commit ded6741). The active-current limit of the specification is judged at
GAIN 00, and the boost's size keeps GAIN 11 under it as well.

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
     - differential voltage, 2 pF load each; common mode 0.39 to 0.43 V at the
       four corners and every GAIN step, set from VDD/3 (ac bench,
       ``signoff sim`` on commit 87f7743)
   * - IBIAS
     - analog in
     - 10 uA sourced into the macro; the pin is parked at VDD in power-down,
       so a generator on the same supply delivers nothing then
   * - CLK
     - digital in
     - 40 MHz, free-running, also during power-down
   * - GAIN0, GAIN1
     - digital in
     - GAIN[1:0], the transimpedance step (table below); static, set before
       PD falls or changed while active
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
while hold is high, preset is high only with hold, the step lines follow GAIN
from the second edge, and READY rises within 48 clocks and stops the clock.
Such a start can skip part or all of the hold and the preset, so the output at
that READY is not guaranteed.

GAIN is asynchronous and needs no setup or hold time. The sequencer samples it
on CLK and moves the step lines one clock later, and a change while the macro
is active clears READY and raises it again once the output has had time to
settle to the new step:

.. list-table::
   :header-rows: 1

   * - event
     - rising edges of CLK
     - at 40 MHz
   * - step lines move, READY falls
     - second edge after the GAIN change
     - 25 to 50 ns after the change
   * - READY rises again
     - 14 edges after the step lines moved
     - 375 to 400 ns after the change

A change during the hold moves the step lines only, and one after the hold
delays READY to 14 edges after the step lines moved. A GAIN pulse that no
CLK edge samples changes nothing, and one that is sampled moves the step lines
for one clock and back, with READY counted from the second move. GAIN must not
glitch for less than a flop's reset pulse width (0.17 ns at the slow corner),
as with any asynchronous clear.

Electrical characteristics
--------------------------
Every row of the specification is given below at each corner that it names,
with its limit, followed by the project's own rows and the I/Q pair's rows. The corners are tt (tt,
1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C, slow passives), ss_hot (ss, 1.08 V,
85 C, slow passives) and ff_hot (ff, 1.32 V, 85 C, fast passives). Every bench
models the mixer as 1 kOhm across INP and INN and 20 pF from each of them to VSS,
and loads each output with 2 pF. With the mixer's 20 pF across
the inputs instead, the differential phase margin at GAIN 10 and 11 falls below
50 deg at ff_hot (49.0 deg at both in the loop bench, ``signoff sim`` on commit
87f7743 with the mixer so changed). A blank cell
is a corner that the row does not name. The source column tells where each
figure comes from:

.. list-table::
   :header-rows: 1

   * - source
     - meaning
   * - extracted core
     - transistor-level ngspice run in which the OTA and the CMFB amplifier
       are their extracted layout (capacitance only) and the bias bank,
       vcm_ref, the feedback network and the wake switches are schematics
       with estimated wire loads; in the wake bench the sequencer is its
       routed netlist in the kit's standard-cell transistors (signoff calls
       such mixed runs "schematic")
   * - extracted
     - the drawn core ``ota_cmfb`` alone, extracted
   * - model
     - the behavioural model, fitted at that corner from block runs of the
       extracted core that the model bench makes in the same run
   * - RTL
     - the sequencer's self-checking testbench and reset test in Icarus, on
       the RTL and on the routed gate netlist
   * - routed
     - the sequencer after the kit's stock OpenROAD flow, timed at the slow
       and fast Liberty corners with a 5% derate

.. include:: results.rst

The block benches were also run at five crossings of the specification's
ranges, the step rows at every GAIN step (``make crossings``). Every row holds
there, and the table with its run is the record Crossing runs.

GAIN steps
----------
The step is static: it is set before PD falls or changed while the macro is
active. The table of GAIN steps in the results above gives the short benches
(ac, loop, noise, im3) at every step and corner from the sign-off run, with
the core extracted. The noise limit at step k is 14 x 2^(k/2) pA/rtHz, so the
dynamic range grows as the gain falls.

.. list-table::
   :header-rows: 1

   * - GAIN
     - Zt
     - Rf a side
     - Cf a side
     - feedback pole
   * - 00
     - 5.0 kOhm
     - 2.56 kOhm
     - 8 pF
     - 7.8 MHz
   * - 01
     - 2.5 kOhm
     - 1.28 kOhm
     - 8 pF
     - 15.5 MHz
   * - 10
     - 1.25 kOhm
     - 640 Ohm
     - 8 pF
     - 31 MHz
   * - 11
     - 0.625 kOhm
     - 320 Ohm
     - 16 pF
     - 31 MHz

.. image:: steps_tt.png

READY after a step change
~~~~~~~~~~~~~~~~~~~~~~~~~
The sequencer samples GAIN on its gated clock. A change while the macro is
active restarts the clock if it had stopped after READY. The next clock edge
samples GAIN, and the edge after it moves the step lines, clears READY and
sets the READY count back to where the hold ended, so READY rises again
14 clocks (350 ns) after the step lines move, 375 to 400 ns after the change
at 40 MHz. A change during the hold is applied at once and the running count
goes on. A GAIN pulse that no clock edge samples changes nothing; one that is
sampled is applied for a clock and then undone, and READY counts from the
second move. The clock stops again after READY.

The gain-change bench drives the step lines of the core directly, with 40 uA
in, from 00 to 11 and back. The output is within 1% of its new value at most
300 ns after the step lines move (row gain_change_settle), which leaves READY
at least 50 ns after it. At tt the step down to 11 settles in 36 ns and the
step up to 00 in 108 ns, the time constant of Rf Cf at 00 (sign-off run on
commit 7b0da41).

.. image:: gain_change_tt.png

The matched I/Q pair
--------------------
``alma_tia_iq`` holds two channels, I and Q, for the two mixer outputs of a
low-IF receiver. Each channel is the single macro's amplifier: an OTA with its
CMFB, two feedback networks with their GAIN switches, the wake switches and
the output-stage boost (``netlist/tia_channel.spice``). The channels share the
IBIAS input, one bias bank, one VDD/3 reference and one sequencer, so they
wake together, sit at the same GAIN step and raise one READY.

.. list-table::
   :header-rows: 1

   * - part
     - in the pair
   * - IBIAS, nbias
     - shared: 10 uA in for both channels, one NMOS diode
   * - pbias
     - one diode leg of 40 uA a channel in ``bias_bank_iq``, each with its
       own series switch and pull-up, so each line settles as in the single
       macro
   * - vcm
     - shared: ``vcm_ref_iq``, four equal rppd units, its lower leg sized
       for both CMFB dividers in parallel
   * - sequencer
     - shared: PD_A, PRESET and HOLD drive both channels' switches; the step
       lines reach each channel through its own kit buffers (buf_2, buf_4,
       buf_8), so the sequencer's step outputs carry one channel's load
   * - GAIN, READY
     - shared: both channels at the same step, READY once both are valid

The pins are those of the single macro with a channel's suffix on the
analog ones:

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - use
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - INP_I, INN_I, INP_Q, INN_Q
     - analog in
     - the two mixer outputs
   * - OUTP_I, OUTN_I, OUTP_Q, OUTN_Q
     - analog out
     - 2 pF load each; common mode 0.39 to 0.43 V at the four corners, set
       from VDD/3 (results above)
   * - IBIAS
     - analog in
     - 10 uA for both channels, parked at VDD in power-down
   * - CLK, PD, GAIN0, GAIN1
     - digital in
     - as the single macro; GAIN sets both channels
   * - READY
     - digital out
     - high once both channels' outputs are valid

The pair's rows are the project's own and are given at every corner in the
table I/Q pair rows of the results above. The wake rows come from the pair
with its sequencer, started from power-down and, in a run of its own, from
all four outputs and inputs at VDD. The lines that now run to both channels
(pbias, nbias, vcm, pd_a, preset, hold and the step lines) carry estimated
wire loads of 25 to 50 fF in the pair's level.

Image rejection depends on how well the two channels match in gain and
phase. The pair ac bench takes each channel's transimpedance at 1 MHz from a
small-signal run with only that channel driven, and forms the image rejection
from the gain ratio g and the phase difference p as
10 log10((1 + 2 g cos p + g^2) / (1 - 2 g cos p + g^2)). Over 30 seeded
mismatch samples at tt and every GAIN step the gain error stays within 0.65%
and the phase difference within 0.11 deg, while 40 dB allows about 2% or
1.15 deg, and the image rejection is 49.7 dB at worst (GAIN 00). The plot
shows every sample against the 40 dB contour (sign-off run on commit 7b0da41,
``.ci/run`` on a clean clone).

.. image:: pair_irr_tt.png

Crosstalk is taken in the same runs as the undriven channel's differential
output against the driven one's. With ideal supply and ground and no layout
coupling (the pair is not drawn yet), the only paths are the shared bias
lines and vcm, which carry common mode, so the figure comes from mismatch
alone: -144.5 dBc at worst over the 30 samples, against the -60 dBc row. A
channel overloaded by an 800 uA pulse of 100 ns changes the other channel's
tone by 6e-6 dB, and both channels are back within 1% of their undisturbed
waveforms 163 ns after the pulse (same run).

The pair's active supply row (5.0 mA at tt) is judged at GAIN 00, where the
wake bench runs. The pair ac bench's operating point at tt draws 4.87 mA at
GAIN 00 to 10 and 6.22 mA at GAIN 11, where each channel's output-stage boost
is on (bench supply with its 10 uA bias generator, ``signoff sim`` on commit
77dd0f7).

Curves
------
The curves below were drawn by ``doc/plots.py`` from the tt runs of the ac,
gain-change, im3, noise and wake benches in the sign-off run on commit 7b0da41
(``.ci/run`` on a clean clone; source: extracted core). The step curves and
the gain-change curve are in the section GAIN steps above. Transimpedance is
flat at 5.0 kOhm to about 8 MHz, where Cf takes over, and the input impedance
is 134 Ohm at 5 MHz.

.. image:: impedance_tt.png

With two tones of 200 mV each at 1.0 and 1.2 MHz the third-order products at
0.8 and 1.4 MHz lie about 91 dB below the tones at tt. The spectrum is taken
over 5 us, a whole number of periods of both tones.

.. image:: im3_spectrum_tt.png

The input-referred noise is 9.6 pA/rtHz at 1 MHz. It is an estimate from
.noise, since ngspice has no periodic noise analysis, and the mixer's
resistance is taken as noiseless. Below about 400 kHz the OTA's flicker noise
takes over, seen through the input node's admittance.

.. image:: noise_tt.png

In the wake-up below PD falls at 100 ns, just after a clock edge, which is the
slowest phase. The outputs are held at VSS until preset falls (about 350 ns),
the CMFB loop then brings the common mode up while the outputs are still
shorted, and after the hold ends (550 ns) the output settles to 40 uA times
5 kOhm. READY rises at 900 ns, and the 20 uA tone starts at the next clock
edge, 925 ns. The wake bench also starts once from OUTP, OUTN, INP and INN
held at VDD until the release, in a run of its own, and that start is held to
the same limits by the project's rows rails_start_*.

.. image:: wake_tt.png

Linearity, blockers and dynamic range
-------------------------------------
IM3 is set by the NMOS second stage, whose drain comes near its Vdsat at the
output troughs of the two-tone test. The feedback resistors and capacitors,
the compensation and the junctions change it by 0.1 dB or less, and the first
stage and the common-mode path add products 15 to 30 dB lower. The
behavioural model (notes Behavioural model) therefore keeps the second stage's
fitted transfer inside the small-signal loop and divides its products by the
loop gain at 0.8 and 1.4 MHz (25.6 dB at tt). It agrees with the transistor
two-tone within the specification's 3 dB at every corner (results above).

A blocker beside the two-tone test was swept from 2 to 50 MHz and in level
with the model fitted at tt (``make blockers``, written to the Blocker record, which
names its run). Within the swing that the model covers, a blocker moves the
wanted tones' gain by less than 0.001 dB and the in-band IM3 by about 1 dB.
Below 10 MHz a blocker of 40 uA or more (peak differential at the input)
drives the output past that swing, towards M6's triode edge; above 10 MHz the
falling loop gain lets the blocker reach the input pair first. Those points
are outside the model and are marked so in the record.

.. image:: blockers.png

The dynamic range takes one tone against the output noise integrated from 0.1
to 2.1 MHz, a 2 MHz channel clear of DC that holds both test tones and their
products. The model searches the tone level at which its two-tone IM3 reaches
-60 dBc, and the bench checks that level with a transistor two-tone in the
same run (the row model IM3 against transistors at its -60 dBc level). At
GAIN 00 the level is about 390 mV per tone at tt, where the output nears VSS
and M6 enters triode, and the dynamic range is 71.6 dB against the
specification's 64 dB. It grows at the lower steps (82.8 dB at GAIN 11 at tt),
because the noise limit grows with the step while the level stays near the
rails. The Dynamic-range record (``make dynamic-range``, on commit de4e7d7,
whose analog circuit is the one released) gives every corner and step with
its parts, and the table of GAIN steps gives the sign-off run's figures.

.. image:: dynamic_range.png

Sequencer
---------
The sequencer is ``rtl/seq.sv``, placed and routed by the kit's stock OpenROAD
flow (``make flow``) on a die of 140 by 140 um, the least that the platform's
power ring accepts around its 100 um core. It has 17 flops and 93 cells in all
(1,638 um2 of cells, commit 7b0da41). Five flops sample GAIN and hold the step lines, and two
more, cleared by any difference between GAIN and the step lines, keep the gated
clock running until they have matched for two edges. A GAIN pulse can therefore
only let the clock gate's stop input fall, and never gives the flops a clock
edge between those of CLK. CLK reaches one NOR2 of the clock gate, whose other
input is PD, so in power-down its output stays low and the free-running clock
toggles that cell's input only. ``signoff sim`` runs of the wake bench on this
netlist gave 0.03 uA in power-down at tt, against 0.27 uA with the earlier
netlist (commit 51e8778), where CLK drove an inverter in front of the gate.
The routed block has no routing, antenna or KLayout DRC violation (the density
rules are not run, because the block carries no metal fill). Its slack at the
slow and fast corners is in the results above. The wake bench simulates the
routed netlist itself, written by OpenROAD's write_cdl in the kit's cells.

The testbench releases PD at 17 phases of the clock with pulses from 0.2 ns
to 1.5 us, raises it again at every clock of a wake-up and after READY,
changes GAIN at every clock of a wake-up, in all twelve directions after READY
and in pulses from 0.2 to 40 ns, and checks every output, the step lines and
the gated clock clock by clock. The reset test counts unknown outputs after PD
from unknown flops, and starts every state of the 17 flops with PD low to
check the power-up bounds given under Ports.

Layout and area
---------------
The OTA and the CMFB amplifier are drawn by one Magic script
(``layout/ota_cmfb.tcl``) as two abutting cells, 110 by 129 um (14,201 um2)
together. The input pair is common-centroid, ABBA over two rows with dummies,
in one n-well tied to the tail; the second stage and the compensation are
mirrored about the axis; the CMFB's pairs, degeneration and divider strings
are mirrored too. The core has no DRC error in the kit's KLayout deck, matches
its schematics in LVS and passes the project's own LU.b and wide-line spacing
checks. The bias bank, vcm_ref, the feedback networks and the wake switches
are not drawn, because only the OTA and its CMFB are laid out in this
release, so the whole macro's area is not known, nor the I/Q pair's. The drawn parts are the core
(14,201 um2) and the routed sequencer block (19,600 um2 of die).

.. image:: layout.png
