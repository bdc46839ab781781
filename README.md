# ALMA-TIA

ALMA-TIA is a power-gated baseband transimpedance amplifier hard macro for a
low-IF receiver on IHP SG13G2, built from sg13_lv devices only. It follows a
current-driven passive mixer, turns the mixer's differential current into a
differential voltage with 5 kOhm of gain, and wakes from power-down in under
1 us. The core is a fully differential two-stage Miller OTA with resistive
feedback, a differential-difference CMFB, a bias bank with power-down switches
and a SystemVerilog wake-up sequencer placed and routed in the kit's standard cells.

```
              IBIAS (10 uA in)    CLK (40 MHz)     PD
                  |                   |             |
   +--------------v-------------------v-------------v-----------------+
   |  bias_bank <--- pd_a ------  seq (SystemVerilog, kit cells) -----+--> READY
   |   | pbias nbias                 | preset, hold                   |
   |   |                             v                                |
   |   |   vcm_ref (VDD/3) ---> cmfb (DDA) <--- OUTP, OUTN            |
   |   |                          | cmc            wake_sw: short     |
   |   v                          v                OUTP-OUTN, preset  |
   |          +-------------- fb_net (Rf || Cf) ---------------+      |
   |  INP ----+---> ota: PMOS pair, NMOS CS, Rc + Cc ---> OUTN +      |
   |  INN ----+---> (fully differential two-stage Miller)--> OUTP     |
   |          +-------------- fb_net (Rf || Cf) ---------------+      |
   +------------------------------------------------------------------+
```

## Results

The tables below come from the sign-off run named in their first line
(`signoff run` on both configurations). The datasheet (`doc/datasheet.rst`)
gives the same figures with the source of each: extracted core (OTA and CMFB
amplifier from their extracted layout, the other leaves schematics with
estimated wire loads, the sequencer as its routed netlist in the kit's
standard-cell transistors), extracted (the drawn core alone), model (the
behavioural model fitted at that corner in the same run), RTL (the sequencer's
Icarus benches) or routed (the sequencer after the OpenROAD flow). Blank cells
are corners that the row does not name.

<!-- results start -->
<!-- results end -->

The drawn core `ota_cmfb` is 110 by 129 um (14,201 um2: the OTA 8,961 and the
CMFB 5,164), with no DRC error in the kit's KLayout deck, an LVS match and no
violation of the project's own LU.b and wide-line spacing checks
(`make layout-rules`). Its picture is in the datasheet (`doc/layout.png`).

The sequencer is placed and routed by the kit's stock OpenROAD flow
(`make flow`, files in `flow/`). Its die is 140 by 140 um around a core of 100
by 100 um, the least that the platform's power ring accepts, so its 50-odd
standard cells (10 flops, the clock buffers, hold delay cells and buffers on
ports and the reset net) fill about 10% of the core. The constraints clock CLK
at 40 MHz with a 5% derate on every delay, give READY, PRESET and HOLD a fifth
of the period to the user's flops, treat PD as asynchronous, bound PD to PD_A
at 5 ns and check the clock gate's stop input within half a period. The routed
block is timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners, and its GDS goes through the kit's KLayout DRC deck with the antenna
rules. The density rules are not run on it, because the block carries no metal
fill. `make flow` takes about two minutes on 2 cores, half of it in the DRC
deck; its slack and violation figures are in the results table above. The wake
bench simulates the routed netlist itself, written by OpenROAD's write_cdl on
the kit's cells.

The block benches were also run at five crossings of the specification's
ranges; `doc/crossings.rst` has the figures and the run, and every row held
there. The behavioural model and what sets IM3 are described in
`doc/model.rst`; its longer records are `doc/blockers.rst` and
`doc/dynamic_range.rst`. What is not met or not built stands in
`signoff/pending` with its reason.

## Ports

| pin | kind | use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one domain for analog and logic |
| INP, INN | analog in | mixer current; DC set by the feedback to the output common mode |
| OUTP, OUTN | analog out | differential voltage, common mode VDD/3, 2 pF load each |
| IBIAS | analog in | 10 uA sourced into the macro; the pin is parked at VDD in power-down |
| CLK | digital in | 40 MHz, free-running, also during power-down |
| PD | digital in | power-down, high is off, asynchronous; high while VDD rises, or pulsed high once VDD is in range, for the full wake-up; must never be tied low |
| READY | digital out | high once the output is valid |

PD is the sequencer's only reset. If VDD rises with PD low, the flops come up
in any state and the sequencer takes it as a point of its own sequence. From
the first CLK edge on, READY is low while hold is high, preset is high only
with hold, and the clock runs until READY, which rises within 48 clocks
(1.2 us) and stops the clock. READY can read high before that first edge, and
stays high if the flops come up in the finished state. Such a start can skip
part or all of the hold and the preset, so the output at that READY is not
guaranteed. Only a release of PD gives the sequence and times of the
datasheet.

## Building and testing

The project needs the tools of this machine's image: ngspice 45 with the IHP
OSDI models, xschem, Magic, Yosys with read_slang, Icarus Verilog 13, OpenROAD
with its flow scripts under `$FLOW_HOME`, KLayout, Python 3 with numpy, scipy,
pytest and the klayout module, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
on the open list `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, draws the core, runs the sequencer through the OpenROAD flow and writes its routed SPICE, then runs every bench once at the typical corner |
| `make flow` | the sequencer from RTL to routed GDS in the kit's stock OpenROAD flow (`build/flow/`), the kit's DRC deck on it, its routed netlist as `build/netlist/seq.spice`, and its slack and violation figures |
| `make layout` | runs `layout/ota_cmfb.tcl` in Magic and writes the core's GDS to `build/layout/` |
| `make layout-rules` | the project's own LU.b and wide-line spacing checks on the drawn core |
| `make sequencer-bench` | the sequencer's self-checking bench and reset test in Icarus, on the RTL and on the gate netlist (bench `sequencer` of `signoff/alma_tia.toml`) |
| `make crossings` | the block benches at five crossings of the specification's ranges, outside CI; writes `doc/crossings.rst` |
| `make model` | fits the behavioural model at the typical corner through `signoff sim` and prints its figures |
| `make blockers` | the model fitted afresh at tt, a blocker swept from 2 to 50 MHz and in level beside the two-tone test, outside CI; writes `doc/blockers.rst` |
| `make dynamic-range` | the model fitted afresh at every corner, its dynamic range in 2 MHz with its parts, outside CI; writes `doc/dynamic_range.rst` |
| `make results RUN=...` | writes the results tables of the datasheet (`doc/results.rst`) and of this README from the values of the last `make test` or `make signoff`, naming the run given |
| `make plots` | redraws the datasheet curves in `doc/` from the typical runs of `make` (needs matplotlib 3.11) |
| `make test` | the same build with the flow, then pytest, the own layout checks, then `signoff run` on every configuration in `signoff/` with the ngspice CPU time of every bench run, then prints `signoff/pending` (this is what `.ci/run` calls) |

The sequencer bench (`tb/seq_tb.sv`, run by `tb/sequencer.py`) checks every
output and the gated clock, clock by clock, against a model of the sequence in
the bench. PD pulses from 0.2 ns to 1.5 us are released at 17 phases of the
clock, from on the rising edge to 1 ps before the next, and PD is raised again
at every clock of a wake-up. The reset test counts unknown output bits after
PD is asserted from unknown flops, and starts all 1024 states of the ten flops
and 1000 seeded draws with PD low, where it checks the power-up bounds above.
Both run on the RTL and on the gate netlist. The `failures` figure also counts
one failure where the routed netlists come from a flow run on another
`rtl/seq.sv` than the one checked out, and one for each kit cell that the
configuration lists but the netlist and the wake bench's drivers don't use, or
the reverse.

## Layout of the repository

| folder | content |
|---|---|
| `design/` | xschem leaves, drawn by hand |
| `netlist/` | hand-written SPICE levels `ota_cmfb.spice`, `tia_core.spice` and `alma_tia.spice` |
| `layout/` | the Magic script of the core, its GDS finishing step and the own rule checks |
| `rtl/` | the sequencer |
| `flow/` | the sequencer's OpenROAD flow configuration and constraints, its run script, the CDL to SPICE step and the reader of its reports |
| `sizing/` | the EKV device fit, its generated table and the Miller sizing procedure |
| `model/` | the behavioural model, its command bench and its records; `doc/model.rst` explains the model and what sets IM3 |
| `tb/` | ngspice benches, their shared parts, the measurement scripts and the crossing corners |
| `signoff/` | the sign-off configurations (`alma_tia.toml` for the macro, `ota_cmfb.toml` for the drawn core), the copied limits and the open list |
| `tests/` | pytest, its inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design failure notes, the crossing runs and the plots |
