Behavioural model
=================

The model describes the core in its differential half circuit: the mixer, the
two-stage Miller OTA, one feedback network and the output load as a linear
network, with the static transfers of the output stage, the first stage, the
feedback network and the CMFB as its nonlinear parts and the core's measured
common-mode response beside it. Every part is fitted at the corner, and each
gain step gets its own feedback network, from block runs that the model's own
bench makes, so the model follows the circuit as it is drawn and extracted.
The bench (``model`` in the macro's sign-off configuration, code in
``model/``) then runs a transistor two-tone of its own at every gain step and
one at the level where the model finds -60 dBc, and holds the model's IM3 to
them.

Small-signal model
------------------
The half circuit has four nodes: the input x (INN less INP, halved), the
first-stage output v1, the node vz between Rc and Cc, and the output vo. With
s = j 2 pi f and every current leaving its node, the node equations are::

    x:   I  = x (1/Rs + s Cs + s Cin) + s Cx (x + v1) + (x - vo)(1/Rf + s Cf)
    v1:  0  = -gm1 x + s Cx (x + v1) + v1 (G1 + s C1) + (v1 - vz)/Rc
    vz:  0  = (vz - v1)/Rc + s Cc (vz - vo)
    vo:  0  = gm6 v1 + vo (G2 + s C2) + s Cc (vo - vz) + (vo - x)(1/Rf + s Cf)

Rs and Cs are half of the mixer model (500 Ohm and 20 pF), Rf and Cf one
feedback network, Cin the pair's gate capacitance with the network's own
capacitance to ground at its input end, and Cx the pair's gate-drain
capacitance, which couples x to -v1 in this half circuit. C2 holds the 2 pF
load and the network's capacitance at its output end. Cc holds the output
stage's own gate-drain capacitance as well as the drawn 0.65 pF, since the two
sit side by side and can't be told apart below a few GHz.

The loop gain is the return ratio of gm1. We drive gm1 from a test voltage u in
place of x, solve the network with I = 0, and take T = -x / u. The pair's gates
are the one place where the loop has a unilateral control, so no double
injection is needed here. The closed-loop transimpedance is the network's
output for an input current, Zt = 2 vo / I (the differential output is twice
the half circuit's). It is also Rf T / (1 + T) plus the small direct path
through Rf divided by 1 + T, which the tests check on a one-pole loop.

At tt and GAIN 00 the fit gives these elements (run of the Results table):

============================  ==========
gm1, G1, C1                   1.199 mS, 1/(34.9 kOhm), 1.11 pF
gm6, G2, C2                   22.0 mS, 1/(804 Ohm), 3.70 pF
Rc, Cc                        31.8 Ohm, 1.00 pF
Cin, Cx                       1.28 pF, 0.108 pF
Rf, Cf                        2.557 kOhm, 7.989 pF
DC gain of the loaded OTA     55.0 dB
OTA poles                     287 kHz and 154 MHz
Rc-Cc zero                    11.6 GHz, right half plane
loop gain at 1.0 MHz          28.4 dB
crossover, phase margin       43.0 MHz, 83.3 deg
============================  ==========

G2 is low (804 Ohm) because both output devices carry 1 mA at short lengths,
and it loads the output more than Rf does. Rc comes out below the drawn 48 Ohm
because Cc absorbed Cgd6. The product Rc Cc (31.7 ps) is what the internal
node vz gives.

Gain steps
----------
The OTA, the mixer and the nonlinear parts of the output stage, first stage
and CMFB are the same at GAIN 00, 01 and 10, since the switches sit at the
virtual ground and leave the operating point where it is. They are fitted
once, at GAIN 00. At GAIN 11 the output-stage boost adds about 0.34 mA to
each output (at tt) and moves the output common mode by a few mV, so the
bench sweeps the output-stage and CMFB tables and the stage-1 charge again
there, with the boost on in those decks, and moves gm6 and G2 of the GAIN 00
OTA with the output stage's slopes. A step counts as moved when any common
mode of its operating point differs from GAIN 00 by more than 1 mV.
Each step then brings its own:

- Feedback network. Rf and Cf come from a lone fb_net with its step lines
  set, and the change of its capacitance to ground at each end goes into Cin
  and C2 (at tt, 0.62 pF at the input end at GAIN 00 and 2.0 pF at GAIN 11,
  where eight switches are on).
- DC table of that network, since its switches' Ron follows the input's
  common mode.
- Common-mode response and .noise run of the core.

The bench's GAIN 00 figures keep their names (``im3_error_db``,
``loop_gain_1400k_db``, ``dr_db``), and the other steps print theirs with the
step in the name (``im3_error_gain1_db``, ``dr_gain3_db``), with the largest of
the three IM3 errors as ``im3_error_steps_db``.

Nonlinear parts
---------------
Each part is one side's static current (or charge) against two node voltages,
a table on the grid of a DC sweep around the closed-loop point, interpolated by
a bicubic spline. Each side takes it at its own voltages, the common mode plus
or minus the half circuit's voltage, so that differential and common-mode
products come out of one table:

============================  ===============================  ==========================
part                          against                          current
============================  ===============================  ==========================
output stage (M6 and M7)      its stage-1 node and its output  drawn from the output
first stage                   the same                         drawn from the stage-1 node
stage-1 node charge           the same                         its time derivative
feedback network              its input end and the voltage    from output to input
                              across it
CMFB                          both outputs                     drawn from cmc
============================  ===============================  ==========================

The linear network already holds each table's slopes at the operating point,
so only what is left over enters as a nonlinear current. Half the difference
of the two sides' currents drives the half circuit and their mean drives the
common mode. The common mode is the closed core's response, taken from AC runs
with currents into both outputs, into cmc, into both stage-1 nodes and into
both inputs, and read at the common modes of stage 1, the outputs and the
inputs.

We tried a polynomial over the sweep first. A wide gate span needs high orders
near the rails, and then the small products at 200 mV moved by up to 30 dB
between orders 15 and 19 at tt. The spline is local, and cubic and quintic
splines agree to 0.01 dB there.

How the model gets IM3
----------------------
The model solves the half circuit and its common mode together by harmonic
balance. The unknowns are one period (5 us, 1024 samples) of x, v1 and vo and
of the three common modes. The linear network is solved at every harmonic of
200 kHz, the nonlinear currents are taken in time, and Newton's method with a
Krylov solver (scipy's ``newton_krylov``) closes the loop to a residual of
1e-9 of the output swing. IM3 is the worse product (0.8 or 1.4 MHz) over the
mean tone, as the im3 bench measures it.

For y = a1 x + a3 x^3 and two tones of amplitude A each, each IM3 product is
(3/4)(a3/a1) A^2 against a tone. The tests check the model against that on a
cubic at each part's place in the circuit, and the phasor conventions against
the bench's own FFT measurement of a computed waveform.

How the bench fits it
---------------------
Each linear step is a least-squares fit, since each node equation is linear in
its elements once the node voltages are known.

==================================  ===================================================
run                                 gives
==================================  ===================================================
operating point of the core         common modes for the sweeps, at every step
AC of a lone fb_net, each end       Rf, Cf and the shunt at each end, at every step
driven in turn
AC of the core from the mixer       x, v1, vz, vo and the current into the core
AC of the core into the outputs     the same, with the loop excited at the output
node equations, 1 kHz to 100 MHz    mixer, gm6, G2, C2, Cc, then Rc Cc, Cin, Cx,
                                    then gm1, G1, C1 (GAIN 00)
common-mode AC, four injections     the common-mode response, at every step
DC sweep of one output stage and    output stage, first stage and CMFB tables,
the CMFB, 41 by 41 points           gate +-0.3 V, output from 11% below VSS to
                                    twice its common mode
AC of the stage-1 node, 42 points   the stage-1 node's charge
DC sweep of the lone networks,      each step's network table, input +-50 mV,
41 by 41 points                     across the network as the output's range
.noise of the core                  white current, OTA voltage noise, flicker corner,
                                    at every step
hold release with 40 uA in          wake time constant
==================================  ===================================================

Two excitations are needed because inside a closed loop, from the mixer alone,
v1 and vo move in a fixed ratio at low frequency, so gm6 v1 and G2 vo can't be
separated. The bench stops when a fit misses its own check: the model's Zt off
the AC run by more than 2% below 10 MHz at any step, gm6 from the DC sweep more
than 5% off the AC fit, a sweep grid too coarse for its table, a network off
Rf || Cf by more than 2% below 30 MHz (10% up to 100 MHz, where the step-11 Cf
switch's Ron shows), or noise off its form by more than 2%.

The stage-1 node's charge comes from AC runs at 1 MHz along a gate sweep and a
drain sweep through the operating point, both sides at the same point and
driven in antiphase so that the tail, pbias and cmc stay still. Its
derivatives are integrated from the operating point. The gate capacitance
grows by about 4 pF/V with the gate at tt, so the charge's third-order term
follows v1.

What sets IM3
-------------
At 200 mV per tone, on the circuit before the GAIN switches, we changed one
part of the core at a time and ran the im3 bench's two-tone on each copy
(scratch runs on commit 515420b, tt and ss_hot, extracted OTA and CMFB):

======================================================  ==========  ==========
copy of the core                                        tt (dBc)    ss_hot (dBc)
======================================================  ==========  ==========
as drawn                                                -90.44      -83.27
fb_net's rppd and cmim as ideal R and C                 -90.44      -83.26
Rc and Cc in the OTA as ideal R and C                   -90.45      -83.27
CMFB's rppd and cmim as ideal R and C                   -90.44      -83.27
every rppd and cmim as ideal R and C                    -90.44      -83.27
OTA without junction areas                              -90.53      -83.38
no junction areas anywhere                              -90.53      -83.38
======================================================  ==========  ==========

The kit's rppd and cap_cmim add nothing. The output stage's static transfer
gives the bulk, and three smaller parts move the result by 1 to 3 dB each, in
both directions:

- The common mode. The CMFB's own sensing of the differential swing and the
  output stages' even-order currents move the stage-1 and output common modes
  at 0.2 and 2.2 MHz, and the output stages mix them back into the
  difference. At tt, before the GAIN switches, the model gave -90.0 dBc
  without its common mode and -92.5 dBc with it.
- The stage-1 node's charge. Without it the model's error at tt, GAIN 00,
  shrank from 1.95 dB with the tones at 1.0 and 1.2 MHz to 0.7 dB at 0.1 and
  0.12 MHz, which points at a charge rather than a static current. With the
  charge (and the parts below), the error at 1.0 and 1.2 MHz is 1.25 dB.
- The first stage. At ff_hot stage 1 rests at 0.225 V, so M3 and M4 near
  the edge of saturation as v1 swings.

At the gain steps the on switches add their own products. Their Ron follows
the input's common mode, and at ss_hot, GAIN 10, shorting them in a scratch
copy takes the transistors from -82.0 to -85.2 dBc. The off branches add
nothing.

Near the rails the common mode takes over. At the -60 dBc level the output
nears VSS at the negative peaks, M6 is in deep triode, and a few mV of common
mode are not small there. Holding the stage-1 and output common modes with
stiff sources moves the transistors' IM3 from -52.3 to -63.1 dBc at ss_cold
with 400 mV per tone (scratch runs on commit 4cc4bd6). This is why the output
stage is a table of each side's own voltages rather than a differential
polynomial.

Dynamic range
-------------
.noise of the core gives the input-referred current density from 10 kHz to
10 MHz at each step. It follows, within 2%, a white current plus the OTA's
input voltage noise (white with a flicker corner) seen through the input
node's admittance to ground, Yf + Ys + s Cin, since the loop makes the output
follow that voltage::

    in^2 = iw^2 + ew^2 (1 + fc / f) |1/Rf + s Cf + 1/Rs + s (Cs + Cin)|^2

At tt and GAIN 00, iw = 2.01 pA/rtHz, ew = 3.32 nV/rtHz and fc = 390 kHz,
which gives 9.59 pA/rtHz at 1 MHz. iw rises to 6.62 pA/rtHz at GAIN 11 with
the network's own noise. The output density is in |Zt|.

The dynamic range takes the 2 MHz band from 0.1 to 2.1 MHz. The receiver is
low-IF, so its channel sits clear of DC, where the flicker noise and the offset
are, and we centre it on the specification's test tones, which puts both IM3
products inside it too. The model searches the tone level at which its
two-tone IM3 reaches -60 dBc: it steps the level by 5% from 200 mV, up or
down, and then bisects. One tone at that level is held against the output
noise over the band. At GAIN 00 the bench checks the level with a transistor
two-tone there, and the two must agree within 3 dB.

From GAIN 00 to 10 the level is where the output nears VSS and M6 enters
triode (about 390 mV per tone at tt). At GAIN 11 the 320 Ohm networks ask each
output stage for about 1 mA at the positive peaks, close to M6's bias, and
the level is where M6 nears cut-off (323 mV at tt). ``make dynamic-range``
records every corner and step (``doc/dynamic_range.rst``).

Wake time constant
------------------
The bench releases the output short (hold falls through a kit inverter) with
40 uA in and the CMFB loop closed, and fits the slope of log |v - v_final|
over the monotonic tail from 10% of the step to 0.3%. At tt that is 24.8 ns,
against 23.0 ns for the slowest pole of the model's closed loop.

Limits
------
The bench's transistor two-tones take their tone currents from the model's
Zt, and the model is compared at the tones the transistors gave, which must
be within 10% of the asked level. A circuit that takes the tests outside
what the model follows (harmonic balance that does not settle, swings past
the sweeps, tones further off) gets only its loop gain at 1.4 MHz printed,
and every other figure is missing, so its rows fail; a failed ngspice run
stops the bench. The planted bias fault is caught that way.

The model can't see:

- Swings past its sweeps. The bench and the records refuse a tone pattern
  that takes an output below VSS or a stage-1 node more than 0.27 V from its
  operating point.
- The pair's own nonlinearity. Points where the pair's input passes 10 mV
  peak per half (products of about -85 dBc, from the pair's DC transfer) are
  refused, which is what limits large blockers above 10 MHz.
- Charges other than the stage-1 node's, and the stage-1 charge's dependence
  on gate and drain together (it is the sum of two sweeps). The model still
  reads 1 to 2 dB under the transistors at 200 mV at tt and ff_hot.
- Slewing. Cc is charged by the 90 uA tail (about 80 V/us) and the output by
  1 mA per side, so a blocker of 0.25 V per side at 50 MHz nears the slew
  limit.
- Extracted wiring and distributed gates above 100 MHz, where the linear fit
  stops, and the Ron of the step-11 Cf switch, which adds 3% to that
  network's admittance at 100 MHz at tt.

Results
-------
``signoff sim signoff/alma_tia.toml model`` at each corner, run by
``make dynamic-range`` on commit de4e7d7 (the run of
``doc/dynamic_range.rst``), on the circuit with the output-stage boost at
GAIN 11 and the DC path of the step-11 Cf plate. The IM3 rows are at 200 mV
per tone.

=======================================  =======  =======  =======  =======
figure                                   tt       ss_cold  ss_hot   ff_hot
=======================================  =======  =======  =======  =======
GAIN 00 IM3, model (dBc)                 -91.97   -91.39   -84.83   -85.84
GAIN 00 IM3, transistors (dBc)           -90.88   -90.91   -83.85   -85.04
GAIN 00 model against transistors (dB)   1.09     0.48     0.99     0.80
GAIN 01 model against transistors (dB)   1.03     0.39     0.81     1.40
GAIN 10 model against transistors (dB)   0.63     0.27     0.53     1.60
GAIN 11 model against transistors (dB)   0.35     0.39     0.36     0.82
GAIN 01 IM3, transistors (dBc)           -93.02   -78.65   -85.19   -82.02
GAIN 10 IM3, transistors (dBc)           -88.99   -74.55   -82.05   -73.03
GAIN 11 IM3, transistors (dBc)           -82.83   -71.76   -77.40   -67.74
loop gain at 1.4 MHz, GAIN 00 (dB)       25.65    25.27    22.36    25.65
phase margin, GAIN 00 / 11 (deg)         83.1/62  83.1/64  87.0/65  83.1/59
Zt at 1 MHz, GAIN 00 (kOhm)              5.008    5.440    5.502    4.532
-60 dBc level, GAIN 00 (mV)              389.3    381.9    332.9    369.4
transistors there (dBc)                  -59.44   -59.37   -59.39   -59.88
dynamic range, GAIN 00 (dB)              71.6     72.1     68.0     71.1
dynamic range, GAIN 11 (dB)              82.8     82.7     79.7     79.6
wake time constant (ns)                  24.7     26.5     31.5     20.8
CPU time of the bench (s)                185      186      203      200
=======================================  =======  =======  =======  =======

The specification's row holds the model's IM3 within 3 dB of the transistors'
at GAIN 00 at every corner, and its dynamic-range row (stretch) GAIN 00 at the
typical corner at 64 dB or more. The project's rows hold ``im3_error_steps_db``
(the largest of GAIN 01 to 11) and ``dr_im3_error_db`` (the check at the
-60 dBc level) to 3 dB as well. Before the boost the transistors read -58.3 dBc
at ff_hot, GAIN 11 (commit bc0f200).

About two-thirds of the CPU time goes to the transistor two-tones (one a step
and the check at the -60 dBc level, 17 to 28 s each at tt and up to 58 s at
ss_cold). The model's own harmonic balance and level searches take about 25 s
a corner.

The project adds one row on the model, its loop gain at the upper IM3 product
(1.4 MHz) of at least 20 dB. The design review (R4) found the IM3 budget
resting on the loop gain at that product, and the model shows why: the first
model put the output stage's own products at the test level at about -62 dBc
at ss_hot before the loop divides them, so 20 dB keeps them near -80 dBc. The planted fault
``bias_nbias_diode_double`` draws the bias bank's nbias diode M8 as two units,
which halves every bias current of the core. On the circuit before the GAIN
switches the transistors still passed -60 dBc with it (-83.5, -81.8, -77.5
and -77.6 dBc at tt, ss_cold, ss_hot and ff_hot), but the model's loop gain at
1.4 MHz fell to 20.4, 19.6, 16.9 and 21.0 dB, and the row failed at ss_cold
and ss_hot (scratch copy with the patch applied, ``signoff sim`` of the model
bench at each corner). The row is now judged by the short bench
``model_loop``, which fits only the linear model at GAIN 00 (about 5 s of
CPU a corner), so the fault check reruns seconds rather than the whole model.
With the patch it reads 16.9 dB at ss_hot and 19.6 dB at ss_cold
(``signoff sim`` of model_loop on a scratch copy of commit 2f8401e).
