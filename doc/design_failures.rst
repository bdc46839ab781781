Design failure notes
====================

Each note is a failure met while the first cut was designed, with its cause and
the fix as built. Figures are from ngspice runs at tt unless a corner is named.

Output common mode far from VDD/3
---------------------------------
The first ac run found the core at an output and input common mode of
0.70 V, with the PMOS tail in triode and cmc at 0.37 V: the fixed part of M3/M4
(60% of I5/2 as planned) was balanced by the pair of a starved tail, and the
CMFB had run out of range. A transient start from 0 V settled at 0.548 V
instead. The first stage is a current balance, so a systematic error of a few
uA between the pair and its loads is divided only by the CMFB's
transconductance, which the degeneration and dividers keep low (about 1.8 per
volt of common mode, relative to the diode current).

We made the CMFB diode 10 uA and copy 3/4 of the VCM side into cmc with M11,
which raises that relative gain about four times, and cut the fixed part of
M3/M4 to 40% (18 uA) with the rest moved to the CMFB-controlled part. A
transient start from 0 V now settles at 0.414 V. The false solution still
exists (at 0.82 V after the change), so the benches guide the solver away from
it, as the next note says.

Latched operating point in every analog bench
---------------------------------------------
The core has a true latched solution (outputs and inputs near VDD, pair off),
which the macro avoids through the sequencer's preset. Gmin and source
stepping both land there, and so does a power-up with preset low. Nodesets on
the amplifier alone did not help, because Newton started from a bias generator
with no guess and fell back to gmin stepping. The benches now include
``tb/parts/nodeset_core.spice`` (or ``nodeset_loop.spice``), which guesses
every node of the core and of the bench's bias generator.

Common-mode loop measured with the wrong sign
---------------------------------------------
Breaking the CM loop at cmc gave a return ratio of -34 at DC. The output common
mode also returns through Rf to the inputs, where it moves the pair's tail and
changes the first-stage current in the positive sense. That inner loop sat
inside the measurement. The loop bench now opens the CM loop at the OTA
outputs, where both paths start, and gives 54 deg at tt.

Wake bench reference latched
----------------------------
The reference core of the wake bench, solved together with the macro in
power-down, also fell into the latched state (0.8 mV for an expected 200 mV),
so settle_ns read 1100 ns. The reference is now solved alone, with its own
nodesets, before the macro joins the netlist through ``.if``.

IBIAS series switch dropped out at ss_cold
------------------------------------------
An NMOS-only switch in the IBIAS path lost its overdrive at ss_cold, since its
source sits at about 0.48 V and body effect raises its threshold. The pin rose
to 1.04 V and the generator delivered 5.3 uA. Two transmission gates in series
now carry the current.

pbias leg starved at ss_cold
----------------------------
A PMOS switch gated by pd_a in the pbias leg had only about 0.6 V of source-gate
voltage at ss_cold, because pbias sits at 0.55 to 0.6 V there. The load current
fell to 0.6 mA. The switch is now an NMOS gated by the complement of pd_a.

CMFB tails without headroom at the output peaks
-----------------------------------------------
At ss_cold an output peak of +0.25 V left the CMFB tail 51 mV, and the sensing
gain varied from 0.82 to 1.53 of its small-signal value before it collapsed.
OUTP, OUTN and VCM now reach the pairs through 2/3 rppd dividers, and the tail
keeps 0.21 V at the same peak.

vcm loaded by the CMFB dividers
-------------------------------
The 150 kOhm divider on vcm pulled the 27 kOhm reference down to 0.340 V. The
lower leg of vcm_ref is now 55 kOhm, sized with that load, and vcm reads
0.4000 V at tt and 0.3599 V at ss_cold. vcm_ref alone reads 0.487 V.

Divider speed-up capacitor too large
------------------------------------
The first speed-up capacitor across the upper divider resistor (0.22 pF) made
the divider 0.80 at high frequency instead of 0.667. It is now 0.11 pF.

Input impedance over target with the real Cgd6
----------------------------------------------
The sized M6 has 0.25 pF of gate-drain overlap, not the 0.1 pF planned, which
lowered fu and gave Zin 174 Ohm at tt in a block run. Cc is 0.65 pF so that
Cc + Cgd6 stays at 0.9 pF.

OTA current over budget
-----------------------
M7 mirrors with a source-drain voltage of 0.8 V against the diode's 0.46 V and
carried 4% more than planned, for 2.18 mA against the 2.1 mA budget. Its width
is now reduced by the fitted Early voltage, for 2.10 mA.

Finger rounding broke the Vdsat6 rule
-------------------------------------
Rounding the finger width of M6 to 10 nm made it miss its own Vdsat rule by
0.03%. The sizing rounds finger widths up.

xschem dropped the subcircuit line
----------------------------------
With two ``--tcl`` options xschem keeps only the last, so ``set top_is_subckt
1`` was lost and the leaf came out with a commented ``.subckt`` line. The
Makefile passes one option with both commands, and checks the netlist for the
``.subckt`` line.

ngspice control-language traps
------------------------------
Each of these gave an empty or stale figure before it was found: ``$&{...}``
is not evaluated in ``echo``; a one-point vector can't be indexed, so a noise
point is read with ``mean()``; ``ac lin 2`` gives one point; a ``let`` vector
is lost when a later analysis changes the current plot, so values that later
steps need are kept with ``set``; and a transient saved from ``tstart`` begins
one step after it.

Sequencer synthesis
-------------------
``pd_a = pd`` came out of Yosys as an assign between two ports, which a SPICE
subcircuit can't express without an element. Synthesis inserts a buffer, and
the SPICE writer refuses a port-to-port assign. Yosys also needed the kit
Liberty read with ``-lib`` before the RTL, so that ``check -assert`` knew the
cells' pin directions.

Sequencer hung at power-up with PD low
--------------------------------------
The sequencer has no power-on reset, and the ready flop alone stopped the gated
clock. When VDD rose with PD low, a state with ready set and hold still high
stopped the clock for good, with READY high and the outputs shorted. The reset
test starts every state of the ten flops with PD low and found 61,436 failed
checks in the RTL of commit 515420b (62,014 in its gate netlist). The clock now
stops only when ready is set with hold and preset low, and the flops clear
ready while hold is high and preset while hold is low. Our first cut of this
left preset high for one clock where a state with preset set past its count let
hold fall (147 failed checks), so preset now also falls with hold. Every state
now joins the sequence at the first clock edge and reaches READY within 48
clocks, in the RTL and in the gate netlist, and the sequence from PD is
unchanged. The repair costs two cells (36 instead of 34).

Icarus traps in the sequencer bench
-----------------------------------
Each of these gave a wrong result before it was found: a PD set high by a
declaration's initial value is no edge, so the flops' asynchronous reset never
acted and the outputs stayed unknown (the benches now raise PD from unknown at
1 ps); ``$realtime`` inside a package function makes vvp print endless
``vpip_scope_from_handle`` errors (the benches take the time in a macro); and a
``force`` whose value is a function call draws a "sorry" from iverilog (the
power-up states are constants computed at elaboration).

Common-mode margin read high from one voltage source
----------------------------------------------------
The loop bench opened the common-mode loop at the OTA outputs with one series
voltage source and read 54.3 deg at tt. Above a few MHz the OTA's output
impedance falls towards 1/gm6, and its load (2 pF, Cf in series with the
mixer's 20 pF, the CMFB dividers) is only a few hundred ohms, so the voltage
ratio there is not the return ratio. The bench now injects a voltage and then
a current at the same break and combines them (Tian's method). The same
circuit read 49.9 deg at tt, 46.9 deg at ff_hot and 43.8 deg at ss, 1.08 V,
85 C with bcs passives, and a 10 mV step on vcm overshot by 32 to 40%. Both
loops are measured this way now, and a pytest case checks the combination on
a driver and load whose return ratio is known by hand.

Common-mode loop short of 50 deg
--------------------------------
The CMFB divider's speed-up capacitor (0.11 pF across the upper 50 kOhm) only
just matched the pair's gate capacitance, so the sensing path had no lead
left, and the phase fell steadily from 2 MHz to the 29 MHz crossover. Each
attempt below is the double-injection margin at ss, 1.08 V, 85 C, bcs (the
worst case) and at tt:

- M11 at half width, less CM gain through the ref mirror: 49.4 and 56.6 deg,
  but the output CM rose to 0.53 V at tt.
- M9, M10 and M11 at half length: 40.5 and 47.2 deg, worse.
- Degeneration doubled to 30 kOhm: 52.8 and 57.9 deg, output CM 10 mV higher.
- Speed-up capacitor 0.34 pF and degeneration 22.5 kOhm: 54.5 and 59.0 deg,
  output CM 4 mV higher, step overshoot 11 and 7%. On the extracted core this
  fell to 49.2 and 53.4 deg.
- Speed-up capacitor 0.34 pF and degeneration 30 kOhm (as built): 53.6 and
  57.5 deg on the extracted core, output CM 8 mV above the first cut at tt.

CMFB sensing at the ff, 1.08 V, 85 C crossing
---------------------------------------------
At the crossing ff, 1.08 V, 85 C with bcs passives, the project row
cm_sensing_at_swing read 0.776 against 0.8 in ``make crossings`` on the
extracted core, and the same on the schematic, so the layout had no share.
With the outputs held at 0.551 and 0.149 V (the im3 bench's held swing), the
divider put the gate of M7 at 0.099 V. Its source sat at 0.462 V and cmc at
0.373 V. M7 kept 88 mV from source to drain against a saturation voltage of
161 mV, and its output conductance rose to 0.37 of its gm (0.04 at tt). The
gain from output common mode to cmc fell from 0.63 at rest to 0.52. The cause
is the spread between the pair's Vsg and cmc, which is the Vgs of M3C in the
OTA. At ff and 85 C the PMOS Vsg drops more than cmc does, so the source on
the low output falls towards cmc. At ss_cold the tail on the high output is
the short side instead (0.196 V left).

The pair wells are now tied to vdd instead of to the sources. The body effect
raises the threshold most where the source is lowest, so the source on the
low output rises by 84 mV at ff_hot_low while the tail on the high output at
ss_cold loses only 31 mV (0.173 and 0.165 V left, held-swing operating points
on the schematic). Narrower pairs lift the high and the low source alike.
Half-width pairs took the same 31 mV from the ss_cold tail but gave only
49 mV at ff_hot_low (ratio 0.862), and quarter width gave 0.907 with 0.128 V
of tail left at ss_cold. Pair lengths of 1 um and 0.3 um gave 0.826 and
0.751.

As built, the ratio is 0.930 at ff_hot_low in ``make crossings`` and 0.996,
1.021, 1.000 and 0.950 at tt, ss_cold, ss_hot and ff_hot (extracted core,
``signoff sim`` one corner at a time). The body effect lowers the CM loop gain
by about 10%, so its margin rose to 55.8 deg at ss, 1.08 V, 85 C, bcs and
59.0 to 60.3 deg at the four corners. The output common mode at tt is
0.4225 V, and 30 mismatch samples on the schematic span 0.396 to 0.456 V. The
layout keeps its wells and taps, and the taps now reach the vdd trunk, so the
area is unchanged.

Latched while active
--------------------
A common-mode pulse that takes INP, INN, OUTP and OUTN to VDD latched the
active amplifier: the pair is cut off, the CMFB pairs then steer all their
current to the reference side so cmc falls to VSS, the fixed part of M3/M4
pulls the first stage down, M6 turns off and M7 holds the outputs at VDD.
The recover bench showed it at tt, ss_cold and ss_hot (the output common mode
ended at VDD, 1200 ns, the length of the window). Two PMOS clamps, MC1 and
MC2, now run from the tail to stage1p and stage1n with their gates on pbias.
While M5 is in saturation their source-gate voltage is at least Vdsat5 below
that of the pbias diode, so they carry 1 nA (tt) to 45 nA (ss_cold). When the
inputs rise towards VDD, the tail follows, M5 leaves saturation and the tail
current flows through the clamps into both first-stage outputs, so M6 pulls
the outputs down and the pair turns on again. The same pulse now recovers in
123 ns at tt, and in at most 194 ns at the four corners and the crossings.

Noise at ss_hot with 8% margin
------------------------------
The noise estimate at ss_hot was 12.9 pA/rtHz against 14. The .noise
contributions put 69% of the output noise power in the input pair and 30% in
the first-stage loads, so the pair needed more gm1. The sizing target for the
unity-gain frequency went from 166 to 190 MHz, which widens the pair from
144.6 to 270 um at the same 45 uA. The estimate is now 11.3 pA/rtHz at ss_hot
and 9.6 at tt, and Zin fell by about 13%.

READY judged at one clock phase
-------------------------------
The wake bench released PD 5 ns before a clock edge, which the synchroniser
caught, so READY read 905 ns. A release just after an edge waits for the next
one, 25 ns later. The bench now releases PD 0.5 ns after a clock edge, and
READY comes 14 clocks after the hold ends instead of 19: 800 ns at tt, with
290 ns after the output has settled.

Wake bench stopped at ss_hot on the extracted core
--------------------------------------------------
The first CI run with the extracted core stopped the wake bench's second start
at ss_hot with "timestep too small" at 37 ns, on a falling clock edge, while the
bench switches (1 Ohm) held OUTP and OUTN at VDD against the preset pull-downs
with 20 mA. Slower clock edges (200 ps) or 10 Ohm switches each got past it in
a 120 ns run. The bench switches are now 10 Ohm, as in the recover bench. The
outputs then start at 0.98 V at ss_hot (VDD 1.08 V) and the whole bench runs.

Wake bench crawling at ss_cold with the routed sequencer
--------------------------------------------------------
The first CI run with the routed sequencer netlist stopped the wake bench at
ss_cold on its 60-minute limit, still in power-down at 77 ns of the first
start. The routed netlist makes gated_clk in a NAND3 whose inputs are all low
in power-down. The clock, through the inverter in front of it, pumps the inner
node of the NMOS stack to -0.26 V, where the junctions start to conduct, and
ngspice then took steps of about 2 ps. The deck now sets rshunt=1e12 (1 TOhm
from every node to ground), which got a 150 ns run past that point in 22 s
(scratch run of the same deck at ss_cold); the shunts draw about 1 nA from
the supply, against the 2 uA power-down limit. Transient integration by
trapezoids instead of gear did not get past 0.05 ns.

Clock gate check missing for the stop flop
------------------------------------------
The first constraints left the clock gate unchecked at its stop input, with no
warning. The READY flop is clocked through the OR gate that its own output
feeds, so OpenSTA breaks that loop by disabling the gate's arc from the stop
input and then infers no gating check there (it did infer one for PD on the
same gate). The SDC now finds the gate as the one cell on the clk net and
bounds every register path into it between 0 and half a period, which the
flow reports in its "path delay" group.

After the power-up repair the flow's synthesis put an inverter on clk in front
of a NAND3 that makes gated_clk. The one cell on the clk net was then the
inverter, whose only input is clk, so the bound above reached no register path
and the check was empty again. The SDC now takes the cell that drives
gated_clk, and stops the flow if it finds no such cell or more than one. The
final report shows the paths into the NAND3's stop inputs (least slack 0.75 ns
on the short side at the slow corner, flow run on commit 51e8778 with this
change).

Antenna count read from the wrong report format
-----------------------------------------------
The first reader of the router's antenna report counted lines starting with
"Net ", the form of older OpenROAD reports. The installed OpenROAD writes
"Net: NAME", so any violation would have stopped the flow bench as an
unreadable report, and the clean (empty) report gave no sign of it. We found it
by checking the routed block against a copy of the technology LEF with every
antenna ratio cut to 0.5 (48 nets). The reader now accepts both forms and must
agree with the count of the antenna check in the route log.

Model bench ran on with default tone currents
---------------------------------------------
The model's first two-tone deck asked for ``ac lin 2`` between the tones,
which ngspice ran as one point, so indexing the second failed, the tone
currents kept their 1 uA defaults and the transient ran at 5 mV with no
product to measure. ngspice still exited 0. The deck now takes three points as
the im3 bench does, the bench reads every ngspice log for errors and aborted
runs, and it refuses a transistor tone more than 1% off 200 mV.

Second stage fitted with its common mode free
---------------------------------------------
The first DC fit of the second stage held only the differential voltages and
left the common modes to the CMFB loop. Its third-order terms came out three
to five times larger than with the common modes held, with other signs, and the model
gave -94.6 dBc at tt and -108.4 dBc at ss_hot against -90.4 and -83.3 dBc on
transistors. At DC the common-mode loop holds stage 1 in a way it does not at
the 0.2 to 2.4 MHz of the second-order products. The sweep now holds both
common modes at their closed-loop values, and the common-mode path was
estimated apart (about -105 dBc at ss_hot).

Cubic of the second stage short at ss_hot
-----------------------------------------
The third-order terms of the second stage's transfer alone gave -93.9 dBc at
ss_hot against -83.3 dBc on transistors, and a cubic fitted over a wider sweep
moved by several dB with the sweep. At the test's swing M6's drain nears its
Vdsat at ss_hot, and the transistors' IM3 rises 2.5 dB per dB there. The model
keeps the whole fitted transfer (odd, to ninth order) and takes its products
along the loop's own two-tone swing: -84.4 dBc.

gm6 and G2 not separable from the mixer alone
---------------------------------------------
Fitted from one AC run driven from the mixer, the output node gave gm6 from
6 to 22 mS depending on the band, since inside the loop v1 and vo keep a fixed
ratio at low frequency. A second AC run drives the outputs, and the fit now
gives 22.0 mS at tt, as the DC sweep does.

Wake time constant fitted across a zero crossing
------------------------------------------------
At ss_hot the hold release overshoots and crosses its final value once more
at 63 ns, and the first fit of the settling slope started there and stopped
with too few points. The fit now takes the monotonic tail after the last
crossing and the last sample outside 10%, up to the last sample outside 0.3%.

Second-stage sweep one point short
----------------------------------
With the planted bias fault at ss_cold, the stage-1 span of the second-stage
sweep came out such that ngspice's rounding of the step left the last point
out (40 by 41 points), and the bench stopped on the short file, as it should.
Each sweep now ends half a step past its span.

Output common mode low during the hold, overshoot at its release
----------------------------------------------------------------
The wake waveform at tt shows the output common mode at 0.32 V for the last
part of the hold, then 0.49 V and 374 mV differential 5 ns after the hold ends,
against 0.42 V and 202 mV settled. During the hold the outputs are shorted
but the 40 uA input still flows, split between the mixer's 1 kOhm and the
path through both Rf and the short, so INP - INN sits at about 31 mV. With
the differential loop broken by the short, the OTA takes this open loop: the
first stage goes to one side (its outputs at 0.06 and 0.36 V), one M6 is off
and the other sinks both M7 currents, which sets the shorted outputs at
0.32 V. The CMFB cannot lift them, since it acts through the first stage that
is already at its limit. When the short opens, the first stage's full drive
throws the outputs apart at once, and they come back from above.

This does not cost settling margin. We ran the wake bench's first start with
a scratch copy of tia_core that also shorted INP and INN while hold is high
(an 80/0.13 um NMOS, like the output short). The common mode then stayed at
0.42 V and nothing overshot, but the output took 107 ns after the hold ended
to settle within 1% at tt and 136 ns at ss_hot, against 48.6 and 73.8 ns as
built (the same bench on the circuit of commit 4cc4bd6). A start from zero
differential must slew and settle linearly, with Rf Cf = 20 ns as its time
constant, while the overdriven first stage starts the output near its final
value. The circuit is left as it is.

Step3 load over the largest buffer's limit
------------------------------------------
The first flow run with the step lines loaded ended with one max-capacitance
violation. We had set 2.5 pF on step3 (the 2.0 pF of the switch gates and
wires of both feedback networks at tt, plus a quarter), and the buf_8 that the
flow put on the port may drive 2.40 pF at the slow corner (slack -0.10 pF).
The load is on the port itself, so repair cannot split it. The loads are now
the figures at the ff corner, the largest (0.42, 0.81 and 2.09 pF in an
ngspice AC run of both networks with the line high), plus a tenth: 0.5, 0.9 and
2.3 pF. The flow then has no violation and 0.096 pF of capacitance slack.
The output-stage boost adds its switches and inverter (35 fF at ff) to step3,
so that load is now 2.35 pF, and the flow run with it has no violation and
0.047 pF of capacitance slack on the same buffer.

GAIN changed on a clock edge by the sequencer bench
---------------------------------------------------
The first gate-level run of the extended bench gave 5170 failures where the
RTL gave none, all in the GAIN pulses during a count. There the bench waited
for the model's READY, which rises on a clock edge, and changed GAIN at once,
on that edge. Icarus ordered the change before the edge in one netlist and
after it in the other. That change now comes 7 ns after the edge, and the
bench counts a failure for any GAIN change on a rising edge of CLK.

Logic fault patch stale after the GAIN change
---------------------------------------------
``tests/faults/seq_hold_one_late.patch`` quoted the count increment as its
context, and that line changed with GAIN, so ``git apply`` refused the patch
and the sign-off fault check would have stopped on it. The patch is remade
against the new ``rtl/seq.sv``, and still fails the sequencer bench (5006
failures in the RTL run of ``seq_tb``).

IM3 at GAIN 11 over the row at ff_hot
-------------------------------------
With the gain steps in place, the im3 bench read -58.3 dBc at GAIN 11 at ff_hot
against -60 dBc, and -69.9, -71.9 and -76.2 dBc at ss_cold, ss_hot and tt. Rf
is 281 Ohm there, so each output must drive about 0.7 mA into the feedback
network at the two-tone peaks. In the same run the current of M6P (its
extracted fingers summed) swung from 0.49 to 1.89 mA about its 1.19 mA mean,
and its gm with it, so the loop divides the products by too little. M6P stayed
in saturation, its Vds at least 61 mV above the model's Vdsat. The CM sensing
ratio at the held swing read 0.34.

A leaf out_boost (commit 9b0deb9) added a PMOS current source on each output
at GAIN 11 only: half of M7 on pbias, behind a PMOS switch at its source that step3 turns
on. Scratch runs at ff_hot with 35, 42, 49 and 56 fingers gave 0.37, 0.44, 0.50
and 0.55 mA a side and -67.9, -69.2, -70.4 and -71.5 dBc. We kept 49 fingers,
half of M7 with the same finger, which gives 0.43 mA at tt and 0.35 mA at
ss_cold after the switch's 13 to 18 mV. IM3 at GAIN 11 was then -84.2, -72.0,
-78.2 and -70.4 dBc at tt, ss_cold, ss_hot and ff_hot, and -67.9 dBc at ff,
1.08 V, 85 C with bcs passives, where the circuit without the boost gave -56.0
dBc. The CM sensing ratio at GAIN 11 is 0.86, 0.88, 0.85 and 0.60. At ff_hot
M6P now swings from 0.98 to 2.39 mA about 1.68 mA and keeps 67 mV above Vdsat.
The ac bench's supply current at GAIN 11 at tt is 3.31 mA against 2.45 mA at
the other steps. 35 fingers would have kept it at 3.10 mA but gave -65.5 dBc at
the ff, 1.08 V, 85 C crossing.

Boost coupling the outputs into pbias at the lower steps
--------------------------------------------------------
The loop bench with out_boost on the OTA side of the break read the CM margin
1.0 to 1.9 deg lower at GAIN 00, 01 and 10, where the boost is off. At GAIN 00
it fell from 59.60 to 58.26 deg at tt and from 58.68 to 57.12 deg at ff_hot,
and the CM step overshoot rose from 9.8 to 12.7% and from 14.8 to 18.0%. We had
expected only the drain junctions of M2P and M2N, which cost 0.1 deg (the same
run with their gates on vdd read 59.48 deg at tt). With the switch open, the
source of M2P floats, and its gate-drain overlap, half that of M7, couples the
output common mode into pbias. The gate load on pbias alone raises the margin
(60.54 deg at tt with the drains of M2P and M2N on vss).

Two remedies were run at tt and ff_hot, GAIN 00. The switch at the drain
instead of the source gave 62.1 and 61.5 deg, but its source then sits near the
output, so it dropped 0.17 to 0.29 V at GAIN 11 and left M2P 0.37 V of
source-drain voltage at ss_cold before any swing. A 2 pF cmim from pbias to vdd
gave 59.79 and 58.68 deg, but the CM step overshoot stayed 1.5 points above the
circuit without the boost. The circuit is left as drawn. The lowest CM margin
over the steps and corners is 57.1 deg (ff_hot, GAIN 00), and 54.5 deg at ss,
1.08 V, 85 C with bcs passives at GAIN 00, against 50 deg.

Model IM3 near the rails short by 3 to 10 dB
--------------------------------------------
To find the -60 dBc level we first widened the second stage's odd
polynomial to the rails and kept the one-pass products. At ss_hot with
350 mV per tone it gave -59.8 dBc against -55.0 dBc on transistors, and
feeding the products back (harmonic balance) only brought it to -58.3 dBc.
Scratch runs of the model bench's two-tone on the circuit of commit 4cc4bd6
found the rest in the common mode. Holding the stage-1 and output common
modes with stiff sources took the transistors to -57.8 dBc at ss_hot, 350 mV,
and from -52.3 to -63.1 dBc at ss_cold, 400 mV, where the CMFB's pairs run
out of range. Adding the common mode to the polynomial as linear cross
terms still left 9 of the 23 uA of product current that the output node needs
at 1.4 MHz (ss_cold, 380 mV), because an output near VSS puts M6 in deep
triode, where a few mV of common mode are not small. The model now holds one
output stage's static current on a grid of its own gate and drain, evaluates
it at each side's own voltages, and closes the common mode through the
core's measured common-mode response. At ss_cold it gives -61.3 dBc at
380 mV against -60.1 dBc, and the output common mode at 200 kHz within 2%.

Harmonic balance stalled near the rails
---------------------------------------
A damped fixed point of the harmonic balance diverged at ss_cold from 400 mV
per tone, and in the tests never settled for an output cubic of 1 A/V^3 at
500 mV, even when it halved its step at every rise of the residual. The
harmonics above the loop's bandwidth see the output stage's incremental
conductance with little loop gain around it, so one pass can amplify an error
several times. Newton's method with a Krylov solver (scipy's newton_krylov)
settles both, in about 160 passes through the nonlinear parts for the cubic.

Model IM3 at the gain steps short at ff_hot and ss_hot
------------------------------------------------------
After the GAIN switches landed (commit d430825), the model bench's own
two-tone at 200 mV read -81.7, -73.0 and -58.3 dBc at ff_hot for GAIN 01, 10
and 11, and the model -89.3, -85.4 and -71.5 dBc. Two parts were missing.
The first stage: at ff_hot stage 1 rests at 0.225 V and swings from 0.169 to
0.267 V at GAIN 11, so M3 and M4 leave saturation, and the transistor
waveforms put 69 nA of product current into stage 1 that the linear model
has no place for. The switches: at ss_hot, GAIN 10, the transistors read
-82.0 dBc with the network as drawn, -82.0 dBc with its off branches removed
and -85.2 dBc with its on switches shorted, since their Ron follows the input
common mode. The model now takes the first stage's current on the output
stage's grid and each step's network as a DC table of its input end and the
voltage across it. The worst of the three steps then came to 1.8 dB at
ff_hot and 0.9 dB at ss_hot.

Output-stage boost withdrawn: the wake bench stalled
----------------------------------------------------
With out_boost in tia_core, the wake bench's starts became slow and uneven:
951 s of CPU for one start at tt where the other took 251 s, 852 s for the
second start at ss_cold, and in the clean-clone CI run on commit c0f7993 the
second start at tt stopped after 1560 s on "timestep too small" at 269 ns,
in power-down with the outputs forced to VDD. Without the boost the same
bench took 240 to 370 s a start in six runs at tt and ff_hot. With the switch
open, the source of each boost device is a node that only leakage holds, the
kind of node that stalled this bench once before (the clock gate's stack
node). We took the boost out of tia_core so that the macro's wake-up rows are
judged again, and IM3 at GAIN 11 at ff_hot (-58.3 dBc) stands open with this
as its first attempt. The next attempt is a boost switched at its gate, which
leaves no floating node, with its charge on pbias at the step change to be
checked in the gain-change bench.

Output-stage boost switched at its gate
---------------------------------------
The second attempt at IM3 at GAIN 11 (commit ded6741) keeps the boost's
devices on VDD and switches their gate instead. Both PMOS sources share one
gate node, which a transmission gate joins to pbias when step3 is high and a
2 um PMOS pulls to VDD when step3 is low. The inverse of step3 comes from an
sg13_lv inverter in the leaf. Every node is then driven in every state, and at
GAIN 00 to 10 pbias sees only the switch's off capacitance. The shared gate
also keeps the switch's noise and charge in the common mode.

Without the switch's drop at the source, 49 fingers carried 0.55 mA a side at
tt, and the ac bench's supply current at GAIN 11 rose to 3.55 mA against
2.45 mA at GAIN 00. That is over the specification's 3.2 mA for the active
supply, which the locked row judges at GAIN 00 only. Scratch runs of the ac
and im3 benches at GAIN 11, on the circuit of commit ded6741 with only the
boost's finger count changed, gave:

=======  ============  ============  ============  ==================
fingers  supply, tt    IM3, ff_hot   IM3, ss_cold  IM3, ff, 1.08 V,
         (mA)          (dBc)         (dBc)         85 C, bcs (dBc)
=======  ============  ============  ============  ==================
28       3.08          -67.2         -71.7         -65.1
30       3.12          -67.8         -71.8         -65.6
33       3.19          -68.5         -71.9         -66.4
38       3.30          -69.8         -72.0         -67.5
49       3.55          -72.4         -72.2         -69.9
=======  ============  ============  ============  ==================

We kept 30 fingers, which leaves the supply 76 uA under the specification's
limit at GAIN 11 and IM3 at least 5.6 dB under the row. The im3 bench on
commit ded6741 gives at GAIN 11:

==========================  =======  =======  =======  =======  ==================
figure                      tt       ss_cold  ss_hot   ff_hot   ff, 1.08 V, 85 C,
                                                                bcs
==========================  =======  =======  =======  =======  ==================
IM3 (dBc)                   -82.84   -71.76   -77.41   -67.75   -65.59
CM sensing ratio at swing   0.835    0.862    0.828    0.540    0.488
==========================  =======  =======  =======  =======  ==================

GAIN 01 and 10 read the same as without the boost at the four corners. At
GAIN 11 the ac bench puts the step 0.17 dB from 6.02 dB a step at ff_hot and
0.32 dB at ss_cold, with Zin 22.9 and 24.8 Ohm, and the noise bench reads
20.80 pA/rtHz at tt (20.79 without the boost). The model bench at ff_hot
follows the transistors within 0.82 dB at GAIN 11 (-68.58 against
-67.75 dBc), with its own tables at the moved operating point.

The loop bench reads the CM margin at GAIN 00 at 59.53 deg at tt and 58.62 deg
at ff_hot, 0.07 and 0.06 deg under the circuit without the boost, with the
same CM step overshoot (9.9 and 14.8%). At GAIN 11 the higher gm6 raises the
DM margin from 55.61 to 57.94 deg at tt and from 53.26 to 55.25 deg at ff_hot,
and the CM margin from 59.00 to 60.27 deg and from 57.59 to 58.27 deg.

At the change from GAIN 00 to 11 the boost's gate charge is taken from pbias,
which jumps and recovers through the bias bank's diode. The gain-change bench
still settles in 89.1 ns at ff_hot and 127.2 ns at ss_cold, set by the change
back to 00 as before. The change to 11 now settles in 38.4 and 54.4 ns
(22.1 and 26.7 ns without the boost), and the output common mode moves by up
to 79 and 63 mV (25 and 6 mV). A copy of the bench's deck that also saved
pbias and the boost's gate showed pbias 51 mV high 4 ns after the change at
ff_hot and 41 mV high 10 ns after it at ss_cold, back within 1 mV after 61 and
80 ns. The gate reached pbias within 1 mV after 61 and 176 ns, since the
transmission gate has little overdrive at ss_cold. At the change back to 00
pbias moved by less than 2 mV.

The wake bench, at GAIN 00 with the boost off, ran through at tt on commit
ded6741 with 383.7 and 435.8 s of ngspice analysis time for its two starts,
against 388.4 and 416.3 s for the same bench on the circuit without the boost
(commit 224990d), run at the same time on the same machine. Its figures at tt
did not move, apart from the power-down current (0.035 against 0.033 uA). At
ff_hot, where the locked row judges the power-down current, it read 1.58 uA
against 1.43 uA in the last sign-off run without the boost, and its starts
took 440.3 and 443.9 s. In power-down pbias and the boost's gate both sit at
VDD, so each boost device leaks like 30 more fingers of M7 into an output that
sits near VSS. A scratch op of the core in power-down at ff_hot put the
boost's share at 0.15 uA.

Two budgets of the I/Q pair move with the boost. Two channels at GAIN 11 would
draw about 6.2 mA at tt against the pair's 5.0 mA row, which holds at GAIN 00,
where the wake bench runs, and the boost's leakage adds about 0.3 uA at ff_hot
to the pair's power-down current against its 3 uA row. The pair's rows must say
at which step they are judged.

Wake bench time spent at the clock edges
----------------------------------------
The wake bench ran both starts in one ngspice run, 862 CPU s at ss_cold with
``signoff sim`` on commit 224990d (930 s in CI), and the spec stage waited on
that one run. We stopped each transient of the same deck at the release, at
READY and at the tone, and read ngspice's rusage at every stop. The stops move
the steps slightly, and the shared machine's load moves the CPU seconds by up
to 15%. The start from power-down:

.. list-table::
   :header-rows: 1

   * - part of the start
     - tt, CPU s
     - tt, steps
     - ss_cold, CPU s
     - ss_cold, steps
   * - operating points, reference core and power-down
     - 4.9
     -
     - 6.7
     -
   * - power-down, 300 ns
     - 31
     - 844
     - 53
     - 901
   * - release to READY, 800 ns
     - 238
     - 5347
     - 260
     - 5665
   * - READY to the tone, 300 ns
     - 30
     - 971
     - 28
     - 969
   * - tone, 1 us
     - 91
     - 3129
     - 106
     - 3165

Most steps fall in the first nanosecond after a clock edge. A clock period
took about 170 steps while the sequencer counts and 80 after READY, where only
the macro's clock input follows the bench's clock, and before READY a third of
the steps were under 10 ps. The nodes of the kit's cells hold a few fC, less than
ngspice's floor for the charge error (chgtol, 1e-14 C), and that floor with
reltol=1e-4 set the step at every edge. The 1 ns maximum step binds only
between the edges. The power-down segment and the 300 ns between READY and the
tone measured nothing that needed them. The idle current is flat from the
second clock on (at ff_hot every window from 50 ns on reads within 0.001 uA),
and with the tone from 810 ns after release on, settling and the bias lines
read the same and the active current within 0.001 mA.

Each start is now its own run, from power-down or, with the deck's parameter
``force`` at 1, from the rails, so the two run side by side. PD is released at
100 ns and the idle current is taken over the last two clocks before it. The
tone starts 825 ns after release, one clock after READY, when the gated clock
has stopped. chgtol is 3e-13 C, which leaves states above 0.3 pC, the analog
nodes among them, held to reltol. Two other settings failed at tt. A 5 ns
maximum step (with chgtol 1e-13) stopped the start from power-down with
"timestep too small" on the hold node, 600 ns after release. chgtol 1e-13
alone stalled the start from the rails in power-down, where for 10 ns the step
stayed between 7 and 30 ps and every third step was refused. That run took
41,153 Newton iterations against 20,000 to 23,000 for the other starts with
that setting, and 376 s. The bench's clock keeps running after READY, as it
does in use, so the tone still takes about 50 steps a clock period.

CPU seconds of each start's transient, before in one run on commit 224990d and
after on commit 5b41d9c, with the accepted steps. Each run now also solves its
own reference core (0.2 s, 2.5 s at ss_cold).

.. list-table::
   :header-rows: 1

   * - corner
     - start
     - CPU s before
     - CPU s after
     - steps before
     - steps after
   * - tt
     - power-down
     - 361
     - 137
     - 10289
     - 4224
   * - tt
     - rails
     - 391
     - 146
     - 10303
     - 4237
   * - ss_cold
     - power-down
     - 423
     - 167
     - 10698
     - 4126
   * - ss_cold
     - rails
     - 438
     - 161
     - 10762
     - 4129
   * - ss_hot
     - power-down
     - 363
     - 139
     - 10220
     - 4079
   * - ss_hot
     - rails
     - 393
     - 152
     - 10244
     - 4096
   * - ff_hot
     - power-down
     - 401
     - 148
     - 10499
     - 4213
   * - ff_hot
     - rails
     - 429
     - 141
     - 10513
     - 4231

The longest wake run went from 862 s to 170 s (ss_cold, from power-down). The
figures of the same runs, before / after, moved by at most about a quarter of
1% of their limits (the power-down current at ss_cold and ss_hot, 0.005 uA):

.. list-table::
   :header-rows: 1

   * - figure, start
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - release to output within 1% (ns), power-down
     - 497.8 / 497.8
     - 500.0 / 500.0
     - 524.1 / 524.0
     - 500.6 / 500.5
   * - release to output within 1% (ns), rails
     - 497.8 / 497.8
     - 500.1 / 500.2
     - 524.1 / 524.0
     - 500.6 / 500.9
   * - release to READY (ns), either start
     - 800.2 / 800.2
     - 800.5 / 800.6
     - 800.5 / 800.5
     - 800.0 / 800.0
   * - READY after settling (ns), power-down
     - 302.4 / 302.4
     - 300.5 / 300.6
     - 276.4 / 276.5
     - 299.3 / 299.5
   * - READY after settling (ns), rails
     - 302.4 / 302.4
     - 300.4 / 300.4
     - 276.4 / 276.5
     - 299.3 / 299.1
   * - bias lines within 1% (ns), power-down
     - 284.3 / 284.8
     - 266.2 / 265.8
     - 298.5 / 298.9
     - 306.6 / 306.7
   * - bias lines within 1% (ns), rails
     - 291.6 / 291.8
     - 270.2 / 270.8
     - 303.6 / 303.9
     - 314.5 / 314.0
   * - transimpedance (kOhm), power-down
     - 5.0066 / 5.0065
     - 5.4387 / 5.4387
     - 5.4995 / 5.4995
     - 4.5306 / 4.5306
   * - transimpedance (kOhm), rails
     - 5.0065 / 5.0065
     - 5.4387 / 5.4387
     - 5.4994 / 5.4993
     - 4.5306 / 4.5306
   * - active supply current (mA)
     - 2.437 / 2.4366
     - 2.126 / 2.1261
     - 2.239 / 2.2394
     - 2.662 / 2.6618
   * - power-down current (uA)
     - 0.0326 / 0.0357
     - 0.0018 / 0.0070
     - 0.0653 / 0.0706
     - 1.430 / 1.4265

With the output-stage boost and the plate's DC path merged (commit bd8e2f9),
the same bench took 4230 and 4239 accepted steps at tt (from power-down, from
the rails), 4134 and 4145 at ss_cold, 4079 and 4093 at ss_hot and 4213 and 4230
at ff_hot, within 0.4% of the counts without them at every corner (``signoff
sim`` of the wake bench, one corner at a time). The boost is off at GAIN 00,
where the wake bench runs, with its gate on VDD, so it adds no node that only
leakage holds. Its power-down leakage raises the idle current at ff_hot from
1.43 to 1.58 uA.

Step-11 Cf plate held only by leakage
-------------------------------------
At ss_cold the im3, loop, recover and gain_change benches found no direct
operating point at GAIN 00 to 10. Newton's iteration from the nodesets failed,
then gmin and source stepping, and ngspice took the end of its transient ramp
instead, which signoff notes as the transient fallback. The offset bench met
the same in 3 of its 90 samples there. The fallback landed on the intended
point (output common mode 0.4225 V), but from a transient the benches could
not have told it from the latched one.

We ran the im3 deck's first operating point by hand with the stepping and the
fallback switched off (``optran 1 0 0 0 10u 0``), so that ngspice prints its
last iteration. The only nodes that had not converged were the step-11 Cf
plate of each network (the drain of M8 and the four capacitors on it), which
moved between 0.0911 and 0.0917 V from one iteration to the next. With M8 off,
that plate is held only by the switch's subthreshold current and its drain
junction, so its row is nearly singular and the update never meets the
reltol of 1e-4 that these benches set. The same operating point converges
at once with the default reltol, which is why the ac and noise benches got
through. A nodeset on the plate did not help, because ngspice releases
nodesets after the first iterations. At GAIN 11 the switch is on and the
plate sits at the input.

R9, a 1 MOhm rhigh (0.5/338 um), now runs from the plate to the output end of
the network. With M8 off it holds the plate at the output's DC level, where
leakage used to leave it anywhere from 0.09 V (ss_cold) to 0.32 V (ff_hot).
The signal does not see it, since it is in parallel with the 8 pF (20 kOhm
at 1 MHz) and the plate's only other load is the off switch. At GAIN 11 it
lies across the 320 Ohm network. We chose rhigh because in rppd the same
value would be about 1.8 mm long. Every operating point of these benches now
converges in Newton's first attempt, with no gmin stepping.

The table compares the same runs on commit c9b3440 and on 224990d, which has
the circuit without R9 (``signoff sim``, one bench at a time, every bench at
tt, ss_cold, ss_hot and ff_hot and at GAIN 00 to 11, and the wake bench at
ss_cold only). Before and after count the operating points at ss_cold that
needed gmin stepping or more, and in brackets those left to the transient
fallback.

=========== ======= ===== ======================================================
Bench       Before  After Largest change of a row figure, any corner and step
=========== ======= ===== ======================================================
im3         18 (17) 0     im3_dbc -84.21 to -85.04 dBc (ff_hot, GAIN 00)
loop        18 (6)  0     dm_pm_deg 73.86 to 73.82 deg (tt, GAIN 01)
recover     9 (9)   0     recover_ns 199.8 to 199.1 ns (ss_cold, GAIN 00)
gain_change 2 (2)   0     settle_ns 89.05 to 89.23 ns (ff_hot)
offset      31 (3)  0     vos_mv sigma 1.93 to 1.94 mV (ff_hot, GAIN 10)
ac          0       0     step_error_db 0.1268 to 0.1232 dB (ff_hot, GAIN 11)
noise       0       0     in_parthz 24.442 to 24.448 pA/rtHz (ff_hot, GAIN 11)
wake        3 (0)   2 (0) settle_ns 500.1 to 500.2 ns (ss_cold)
model       65 (16) 0     dr_im3_error_db 1.90 to 0.25 dB (ff_hot)
=========== ======= ===== ======================================================

Two side effects came with the fixed plate. At a change to GAIN 11 the
capacitors now start near zero volts, where they used to carry the plate's
distance from the output. The output common mode moves less at the change
(up_cm_excursion_mv 24.5 to 9.3 mV at tt), and the output settles sooner at
three corners (up_settle_ns 33.2 to 21.2 ns at tt, 44.8 to 29.5 ns at
ss_hot) and 2.9 ns later at ff_hot. The change down still sets settle_ns.
The off switch now has its drain at the output instead of below the input,
so it is further off, and IM3 at GAIN 00 to 10 came out up to 0.8 dB lower
(unchanged at ss_cold). At GAIN 11 it moved by 0.02 dB at most, and the open
IM3 row at ff_hot reads -58.25 dBc against -58.27 dBc before. The
transistors' IM3 at GAIN 00 moved towards the model's (im3_error_db 1.77 to
0.89 dB at ff_hot), and the dynamic range moved by 0.011 dB at most.

Pair's operating point left to gmin stepping
--------------------------------------------
The first pair ac bench at tt and GAIN 00 missed its direct operating point,
and gmin stepping took over (7.7 s a run against about 1 s). The single
core's guesses, typed twice under xi. and xq., covered every analog net but
not the control lines or the step lines behind the pair's own kit buffers.
nodesets.py now also guesses the bench's control lines and each
channel's buffered step lines from the deck's {gain}. The 16 runs of the pair
ac bench (four corners, GAIN 00 to 11), its 121 runs at tt with mismatch and
the overload bench's runs then converged directly, with no gmin stepping and
no transient fallback (``signoff sim`` on the pair's configuration, commit
b811ad3, with stand-ins for the pair's bias bank and vcm reference that
differ from the drawn leaves only in a 5 fF wire estimate and the divider's
unit lengths).

Pair wake start from the rails slow in power-down at ss_cold
------------------------------------------------------------
The pair's start from the rails took 372 CPU s at ss_cold against 248 s for
its start from power-down, and 139 s of it went to the first 99 ns, in
power-down. With all four inputs held at VDD, Newton missed its current
tolerance (abstol, 1 pA) at nearly every step above about 0.25 ns, and
ngspice cut the step by eight and doubled it back again and again. Holding
only the outputs was fast, and the single's start from the rails did not show
it, though its channel sits at the same DC state. More Newton iterations
(itl4), a floor on the step (delmin), the forcing switches on a source of
their own and KLU did not help. The pair wake bench now sets abstol to
1e-11. Every row figure at the four corners is unchanged to five digits,
the power-down current moved by at most 0.5 nA, and the start at ss_cold
takes 246 CPU s and 4,126 steps, the single's count (``signoff sim`` of
pair_wake, commit 6a3cca9, stand-in leaves as above).

Sequencer outputs timed at a tenth of their load
------------------------------------------------
The flow's constraints gave PRESET, HOLD and PD_A the default 0.01 pF, while
the single already puts about 0.16, 0.15 and 0.06 pF on them, and the pair,
where both channels hang on each line, 0.38, 0.36 and 0.11 pF. The pair's
wake bench at ss_cold read 10 to 90% edges of 1.71 ns (HOLD) and 2.09 ns
(PRESET) from the flow's buf_1 output cells, against 0.72 and 0.92 ns in the
single. The loads were measured in an ngspice AC run of the pair core at
ff_hot, each line high and low with the other two at every level, and set
with a tenth added (0.42, 0.40 and 0.13 pF). The flow then put buf_2 cells on
PRESET and HOLD and kept buf_1 on PD_A. Setup slack fell from 4.62 to
4.08 ns, in the 5 ns limit from PD to PD_A, and max-cap slack on these three
outputs is at least 0.17 pF. The wake bench at ff_hot then read 0.50 ns
(HOLD), 0.60 ns (PRESET) and 0.42 ns (PD_A), and the power-down current was
1.584 uA for the single and 2.486 uA for the pair (``make sequencer`` and
``signoff sim`` of both wake benches at ff_hot, commit 6dec739).
