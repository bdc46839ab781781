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

Every figure below comes from the sign-off run of `.ci/run` on a clean clone
of commit aa74cc9 (`signoff run` on both configurations). The OTA and the CMFB
amplifier are simulated from their extracted layout (capacitance only); the
bias bank, vcm_ref, the feedback network and the wake switches are schematics
with estimated wire loads, and the sequencer runs as the kit's standard-cell
transistors. signoff tags such mixed runs "schematic". Nothing comes from a
model yet. Blank cells are corners that the row does not name.

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| transimpedance at 1 MHz | 4.25 to 5.75 | kOhm | 5.007 | 5.440 | 5.501 | 4.532 | ac |
| IM3, tones at 1.0 and 1.2 MHz, 200 mV each | at most -60 | dBc | -90.44 | -91.06 | -83.27 | -85.09 | im3 |
| input impedance at 5 MHz | at most 250 | Ohm | 133.6 | 134.1 | 187.0 | 130.9 | ac |
| input-referred noise at 1 MHz (.noise estimate) | at most 14 | pA/rtHz | 9.59 |  | 11.35 |  | noise |
| release to output within 1%, worse start | at most 1000 | ns | 499.3 | 503.0 | 524.1 | 501.2 | wake |
| release to READY, worst PD phase | at most 1000 | ns | 800.0 | 800.3 | 800.3 | 799.9 | wake |
| active supply current | at most 3.2 | mA | 2.437 |  |  |  | wake |
| power-down current | at most 2 | uA |  |  |  | 0.922 | wake |
| dynamic range in 2 MHz (stretch, model) | at least 64 | dB | not built |  |  |  | model |
| output offset sigma, 30 samples (stretch) | at most 10 | mV | 5.82 |  |  |  | offset |
| differential loop phase margin | at least 45 | deg | 81.63 | 81.40 | 85.78 | 81.76 | loop |
| common-mode loop phase margin | at least 45 | deg | 57.45 | 57.49 | 57.65 | 56.95 | loop |
| release to every bias line within 1% | at most 400 | ns | 301.3 | 273.6 | 317.5 | 338.9 | wake |
| function at tt, transimpedance after wake-up | 4.25 to 5.75 | kOhm | 5.006 |  |  |  | wake |
| function at every corner | 4.25 to 5.75 | kOhm | 5.006 | 5.438 | 5.499 | 4.530 | wake |
| model IM3 against transistors | at most 3 | dB | not built |  |  |  | model |
| sequencer bench failures, unknown outputs | 0 | | not built |  |  |  | sequencer |
| sequencer setup and hold slack, routing violations | at least 0, 0 | ns | not built |  |  |  | flow |

The project's own rows, from the same run:

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| READY after settling, worst PD phase | at least 100 | ns | 300.7 | 297.3 | 276.1 | 298.7 | wake |
| release to READY with 10% margin | at most 900 | ns | 800.0 | 800.3 | 800.3 | 799.9 | wake |
| CM phase margin with 10% margin | at least 50 | deg | 57.45 | 57.49 | 57.65 | 56.95 | loop |
| CM sensing at full swing over rest | at least 0.8 | | 0.982 | 1.007 | 0.939 | 0.883 | im3 |
| recovery from inputs and outputs forced to a rail | at most 1000 | ns | 117.7 | 192.4 | 161.0 | 92.8 | recover |
| output common mode of each of 30 mismatch samples | 0.33 to 0.68 | V | 0.393 to 0.447 |  |  |  | offset |
| core unity-gain frequency with its loads (`ota_cmfb`, extracted alone) | at least 100 | MHz | 136.6 |  | 103.3 | 134.0 | ota_fu |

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
ranges, on the same circuit; `doc/crossings.rst` has the figures and the run.
Every row held there except the project's own CM sensing row at ff, 1.08 V,
85 C, which stands in `signoff/pending` with its figure. What is not built yet
also stands there with its reason.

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
