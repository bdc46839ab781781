Behavioural model
=================

The model describes the core in its differential half circuit: the mixer, the
two-stage Miller OTA, one feedback network and the output load, with the
second stage's fitted DC transfer as the one nonlinearity. Every element is
fitted at the corner from block runs that the model's own bench makes, so the
model follows the circuit as it is drawn and extracted, at each corner. The
bench (``model`` in the macro's sign-off configuration, code in ``model/``)
then runs a transistor two-tone of its own and holds the model's IM3 to it.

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
feedback network, Cin the pair's gate capacitance and Cx its gate-drain
capacitance, which couples x to -v1 in this half circuit. C2 holds the 2 pF
load, and Cc holds the second stage's own gate-drain capacitance as well as the
drawn 0.65 pF, since the two sit side by side and can't be told apart below a
few GHz.

The loop gain is the return ratio of gm1. We drive gm1 from a test voltage u in
place of x, solve the network with I = 0, and take T = -x / u. The pair's gates
are the one place where the loop has a unilateral control, so no double
injection is needed here. The closed-loop transimpedance is the network's
output for an input current, Zt = 2 vo / I (the differential output is twice
the half circuit's). It is also Rf T / (1 + T) plus the small direct path
through Rf divided by 1 + T, which the tests check on a one-pole loop.

At tt the fit gives these elements (bench run of the Results table):

============================  ==========
gm1, G1, C1                   1.353 mS, 1/(31.0 kOhm), 1.28 pF
gm6, G2, C2                   22.0 mS, 1/(803 Ohm), 2.93 pF
Rc, Cc                        28.2 Ohm, 1.125 pF
Rf, Cf                        2.557 kOhm, 7.995 pF
DC gain of the loaded OTA     55.0 dB
OTA poles                     288 kHz and 163 MHz
Rc-Cc zero                    8.2 GHz, right half plane
loop gain at 1.0 MHz          28.4 dB
crossover, phase margin       43.9 MHz, 84.1 deg
============================  ==========

G2 is low (803 Ohm) because both output devices carry 1 mA at short lengths,
and it loads the output more than Rf does. Rc comes out below the drawn 48 Ohm
because Cc absorbed Cgd6; the product Rc Cc (31.7 ps) is what the internal
node vz gives. For comparison, the loop bench's double injection at the OTA
outputs gives 42.8 MHz and 81.6 deg at tt (``signoff sim ... loop`` on the
same tree), with the loop broken at another point.

How the bench fits it
---------------------
Each step is a linear least-squares fit, since each node equation is linear in
its elements once the node voltages are known.

=================================  ===================================================
run                                gives
=================================  ===================================================
operating point of the core        common modes for the second-stage sweep
AC of a lone fb_net                Rf and Cf
AC of the core from the mixer      x, v1, vz, vo and the current into the core
AC of the core into the outputs    the same, with the loop excited at the output
node equations, 1 kHz to 100 MHz   mixer, gm6, G2, C2, Cc, then Rc Cc, Cin, Cx,
                                   then gm1, G1, C1
DC sweep of the second stage       its transfer, an odd polynomial in v1 and vo
.noise of the core                 white current, OTA voltage noise, flicker corner
hold release with 40 uA in         wake time constant
=================================  ===================================================

Two excitations are needed because inside a closed loop, from the mixer alone,
v1 and vo move in a fixed ratio at low frequency, so gm6 v1 and G2 vo can't be
separated. The bench stops when a fit misses its own check: the model's Zt off
the AC run by more than 2% below 10 MHz, gm6 from the DC sweep more than 5% off
the AC fit, a residual of the polynomial above 0.1%, or noise off its form by
more than 2%.

The second stage is swept alone. Its two stage-1 nodes and both outputs are
held by sources at the closed-loop common modes (the stage-1 nodes are reached
by their names inside the extracted OTA, and the first stage's current flows
into those sources), and the differential halves are swept over +-0.3 V at the
output and 1.5 times the loop's v1 / vo ratio of that at stage 1, 41 by 41
points. The fitted current is odd to ninth order; its linear part is the gm6
and G2 of the AC fit, and the rest is the model's nonlinearity.

What sets IM3
-------------
Before choosing where the fitted nonlinearity sits, we changed one part of the
core at a time and ran the two-tone of the im3 bench on each copy (scratch
runs on commit 515420b, tt and ss_hot, extracted OTA and CMFB). Passives and
junctions do not matter:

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

The kit's rppd has no voltage coefficient that matters at 100 mV per side, and
cap_cmim none at all. The transistors then remain, stage by stage:

- The first stage, from a DC transfer of the pair with stage 1 and the outputs
  held, gives products of -122 dBc at tt and -115 dBc at ss_hot when its
  transfer is driven by the loop's own input swing (1.4 and 1.9 mV peak per
  half). The loop leaves the pair almost no swing.
- The common-mode path carries second-order products: in the ss_hot two-tone
  the output common mode holds 0.93 mV at 0.2 MHz and 0.91 mV at 2.2 MHz,
  mostly from the CMFB's own sensing of the differential swing. Mixed back
  into the differential output by the second stage's second-order terms, they
  give about -105 dBc (an estimate from the second stage's DC transfer, the
  CMFB's DC transfer and AC runs of the common-mode loop).
- The second stage alone, its DC transfer driven by v1 and vo of the linear
  model, gives -90.13 dBc at tt and -84.44 dBc at ss_hot, against -90.44 and
  -83.27 dBc on transistors.

So IM3 is the second stage's, and the model puts its nonlinearity there. At
the test's 200 mV each, the output swings 0.2 V per side at the peaks and M6's
drain comes within 0.2 V of VSS, near its Vdsat at ss_hot (0.12 V). The
transistor two-tone at ss_hot shows what that does:

===============================  ======  ======  ======  ======  ======
tone, peak differential (mV)     100     150     200     250     300
IM3, transistors (dBc)           -97.96  -90.06  -83.27  -75.58  -64.84
===============================  ======  ======  ======  ======  ======

IM3 rises 2.5 dB per dB around the test level instead of the cubic's 2, so the
fifth- and higher-order terms of the second stage count there. The third-order
terms alone give -93.9 dBc at ss_hot, 10 dB short, and a cubic fitted over
a wider sweep changes by several dB with the sweep. We therefore keep the whole
fitted transfer. At tt and ss_cold the stage is far from triode and the
third-order terms alone come within 2.4 dB of the whole.

A fit of the second stage with the common mode left to the CMFB loop (only the
differential voltages held) was tried too and gave -94.6 dBc at tt and
-108.4 dBc at ss_hot: at DC the common-mode loop holds stage 1 in a way it
does not at 0.2 to 2.4 MHz (the output common-mode impedance doubles between
DC and 2.5 MHz at ss_hot), and its terms cancel differently.

How the model gets IM3
----------------------
For y = a1 x + a3 x^3 and two tones of amplitude A each, each IM3 product is
(3/4)(a3/a1) A^2 against a tone. In the loop, the second stage's nonlinear
current i(v1, vo) is driven by v1 and vo of the linear solution at both tones.
Its phasor at each product frequency (2 f1 - f2 = 0.8 MHz, 2 f2 - f1 =
1.4 MHz) is injected at the output node, where the closed loop presents the
open-loop output impedance divided by 1 + T at that frequency. IM3 is the
worse product over the mean tone. The phasors come from one period of the
two-tone pattern (5 us) sampled finely enough that no product of the
ninth-order terms folds onto them. For a pure cubic this gives exactly
(3/4) a3 Vo^3 |Zout|, which the tests check by hand and against the bench's
own FFT measurement of a computed waveform.

The bench also prints a1 and a3, the first- and third-order coefficients of the
second stage's current along its load line (v1 = k vo, with k = -0.074 at tt
from the loop at 1 MHz). a1 = gm6 k + G2 is about minus the load's
conductance, and at tt a3 = 0.40 mA/V^3. The products are not fed back into the
nonlinearity, which holds while they are small.

Noise and dynamic range
-----------------------
.noise of the core gives the input-referred current density from 10 kHz to
10 MHz. It follows, within 0.05%, a white current plus the OTA's input voltage
noise (white with a flicker corner) seen through the input node's admittance
to ground, Yf + Ys + s Cin, since the loop makes the output follow that
voltage::

    in^2 = iw^2 + ew^2 (1 + fc / f) |1/Rf + s Cf + 1/Rs + s (Cs + Cin)|^2

At tt, iw = 2.05 pA/rtHz, ew = 3.31 nV/rtHz and fc = 391 kHz, which gives
9.59 pA/rtHz at 1 MHz as the noise bench does. The output density is in |Zt|.

The dynamic range takes the 2 MHz band from 0.1 to 2.1 MHz. The receiver is
low-IF, so its channel sits clear of DC, where the flicker noise and the offset
are, and we centre it on the specification's test tones (1.0 and 1.2 MHz),
which puts both IM3 products (0.8 and 1.4 MHz) inside it too. One tone at the
level where the model's two-tone IM3 reaches -60 dBc is held against the
output noise integrated over that band. At every corner the model's IM3 stays
under -60 dBc up to the largest swing it covers (90% of the swept +-0.3 V, so
270 mV peak differential per tone), so the tone is taken there and the figure
is a lower bound. At tt that is 68.4 dB, with IM3 at -83.5 dBc and 72.4 uV rms
of noise. ``make dynamic-range`` records every corner.

Wake time constant
------------------
The bench releases the output short (hold falls through a kit inverter) with
40 uA in and the CMFB loop closed, and fits the slope of log |v - v_final|
over the monotonic tail from 10% of the step to 0.3%. At tt that is 26.1 ns,
against 23.1 ns for the slowest pole of the model's closed loop (Rf Cf alone
is 20.4 ns).

Limits
------
The model sees the second stage's static transfer inside the small-signal
loop, and no more. It can't see:

- swings beyond its sweep: past 90% of the swept swing (0.27 V per side at the
  output) the bench and the records refuse the point, and in the ss_hot
  transistor runs the error grows from 1.2 dB at 200 mV to 2.3 dB at 250 mV
  and 4.8 dB at 300 mV per tone;
- the pair's own nonlinearity, which it leaves out: points where the pair's
  input passes 10 mV peak per half (products of about -85 dBc, from the
  pair's DC transfer) are refused, which is what limits large blockers above
  10 MHz, where the loop gain is low;
- slewing: Cc is charged by the 90 uA tail (about 80 V/us) and the output by
  1 mA per side, so a blocker of 0.25 V per side at 50 MHz nears the slew
  limit, beyond the swings the model accepts anyway;
- the common-mode path's products (about -105 dBc at ss_hot) and the first stage's
  (-115 dBc), which grow faster than the second stage's with the level;
- extracted wiring and distributed gates above 100 MHz, where the fit stops.

Results
-------
``signoff sim signoff/alma_tia.toml model --corner CORNER`` at each corner,
on the circuit of commit 515420b with the model's code of commit 1c1f342 (the
CMFB's pair bodies were moved to VDD afterwards, in 898975c; the datasheet
gives the model's figures of the sign-off run on the circuit as it ships):

=================================  =======  =======  =======  =======
figure                             tt       ss_cold  ss_hot   ff_hot
=================================  =======  =======  =======  =======
IM3, model (dBc)                   -90.13   -91.55   -84.44   -84.11
IM3, transistors (dBc)             -90.44   -91.06   -83.27   -85.09
model against transistors (dB)     0.32     0.49     1.18     0.98
IM3, third-order terms alone       -92.45   -92.62   -93.89   -87.05
loop gain at 0.8 MHz (dB)          30.1     29.9     26.8     29.4
loop gain at 1.0 MHz (dB)          28.4     28.1     25.1     28.0
loop gain at 1.2 MHz (dB)          26.9     26.6     23.6     26.8
loop gain at 1.4 MHz (dB)          25.6     25.3     22.4     25.7
Zt at 1 MHz, model (kOhm)          5.007    5.440    5.501    4.532
input noise at 1 MHz (pA/rtHz)     9.59     8.13     11.35    10.78
output noise, 0.1-2.1 MHz (uV)     72.4     66.9     93.5     73.1
dynamic range (dB, lower bound)    68.4     69.1     66.2     68.3
wake time constant (ns)            26.1     26.9     31.5     21.0
=================================  =======  =======  =======  =======

The specification's row holds the model's IM3 within 3 dB of the transistors'
at every corner, and its dynamic-range row (stretch) the typical corner at
64 dB or more.

The project adds one row on the model, its loop gain at the upper IM3 product
(1.4 MHz) of at least 20 dB. The design review (R4) found the IM3 budget
resting on the loop gain at that product, and the model shows why: at ss_hot
the second stage's own products at the test level are about -62 dBc before the
loop divides them, so 20 dB keeps them near -80 dBc. The planted fault
``bias_nbias_diode_double`` draws the bias bank's nbias diode M8 as two units,
which halves every bias current of the core. The transistors still pass
-60 dBc with it (-83.5, -81.8, -77.5 and -77.6 dBc at tt, ss_cold, ss_hot and
ff_hot), but the model's loop gain at 1.4 MHz falls to 20.4, 19.6, 16.9 and
21.0 dB, and the row fails at ss_cold and ss_hot (scratch copy with the patch
applied, ``signoff sim`` of the model bench at each corner).
