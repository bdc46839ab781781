# ALMA-TIA

ALMA-TIA is a power-gated baseband transimpedance amplifier hard macro for a
low-IF receiver on IHP SG13G2, built from sg13_lv devices only. It follows a
current-driven passive mixer, turns the mixer's differential current into a
differential voltage with 5 kOhm of gain, and wakes from power-down in under
1 us. The core is a fully differential two-stage Miller OTA with resistive
feedback, a differential-difference CMFB, a bias bank with power-down switches
and a SystemVerilog wake-up sequencer synthesised to the kit's standard cells.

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

## Results at the typical corner

Every figure below comes from the schematic: the xschem leaves with estimated
wire loads, and in the wake bench the sequencer as the kit's standard-cell
transistors. Nothing is extracted yet. Each figure was made by
`signoff sim signoff/alma_tia.toml BENCH --corner tt` on commit b1bcf5f, with
BENCH as named in the table; the sign-off run in CI holds the same rows at
every corner (tt, ss_cold, ss_hot, ff_hot).

| row | limit | figure at tt | bench | status |
|---|---|---|---|---|
| transimpedance at 1 MHz | 4.25 to 5.75 kOhm | 4.996 kOhm | ac | met |
| IM3, tones at 1.0 and 1.2 MHz, 200 mV each | at most -60 dBc | -89.8 dBc | im3 | met |
| input impedance at 5 MHz | at most 250 Ohm | 142.8 Ohm | ac | met |
| input-referred noise at 1 MHz (.noise estimate) | at most 14 pA/rtHz | 11.0 pA/rtHz | noise | met |
| release to output within 1% (worse start) | at most 1000 ns | 493.6 ns | wake | met |
| release to READY | at most 1000 ns | 905.5 ns | wake | met |
| active supply current | at most 3.2 mA | 2.44 mA | wake | met |
| power-down current (row judged at ff_hot) | at most 2 uA | 0.029 uA at tt | wake | met at tt; judged at ff_hot in CI |
| dynamic range in 2 MHz (stretch, model) | at least 64 dB | none | model | not built |
| output offset sigma, 30 samples (stretch) | at most 10 mV | 6.98 mV | offset | met |
| differential loop phase margin | at least 45 deg | 85.9 deg | loop | met |
| common-mode loop phase margin | at least 45 deg | 54.3 deg | loop | met |
| release to every bias line within 1% | at most 400 ns | 300.7 ns | wake | met |
| function at tt: transimpedance of a tone after wake-up | 4.25 to 5.75 kOhm | 4.994 kOhm | wake | met |
| function at every corner | 4.25 to 5.75 kOhm | 4.994 kOhm at tt | wake | met at tt |
| model IM3 against transistors | at most 3 dB | none | model | not built |
| sequencer bench failures | 0 | none | sequencer | not built |
| sequencer unknown outputs after reset | 0 | none | sequencer | not built |
| sequencer setup slack, slow and fast | at least 0 ns | none | flow | not built |
| sequencer hold slack, slow and fast | at least 0 ns | none | flow | not built |
| sequencer routing violations | 0 | none | flow | not built |
| READY after settling (the project's own row) | at least 0 ns | 411.9 ns | wake | met |
| CM sensing at full swing over rest (the project's own row) | at least 0.8 | 0.962 | im3 | met |

What is not built yet, and any row that misses at some corner, stands in
`signoff/pending` with its reason.

## Results at every corner

The sign-off run of `.ci/run` on commit f21affd gave these figures, all from
the schematic and all within their limits. Blank cells are corners that the
row does not name; output_offset is the sigma of 30 mismatch samples at tt.
The row cm_sensing_at_swing was added after that run; its figures are the
cm_sense_ratio that the same run's im3 bench printed.

| row | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| transimpedance | kOhm | 4.996 | 5.426 | 5.485 | 4.516 |
| im3 | dBc | -89.82 | -91.48 | -81.98 | -84.28 |
| input_impedance | Ohm | 142.8 | 146.9 | 197.5 | 138.1 |
| noise | pA/rtHz | 11 |  | 12.88 |  |
| wake_settle | ns | 493.6 | 457.3 | 517.5 | 486.8 |
| wake_ready | ns | 905.5 | 905.8 | 905.8 | 905.4 |
| supply_active | mA | 2.44 |  |  |  |
| supply_powerdown | uA |  |  |  | 0.9733 |
| output_offset | mV | 6.982 |  |  |  |
| dm_phase_margin | deg | 85.93 | 86.11 | 89.83 | 85.76 |
| cm_phase_margin | deg | 54.3 | 56.2 | 54.95 | 51.61 |
| bias_startup | ns | 300.7 | 308.8 | 315.9 | 322.4 |
| function_typical | kOhm | 4.994 |  |  |  |
| function | kOhm | 4.994 | 5.425 | 5.482 | 4.515 |
| ready_after_settle | ns | 411.9 | 448.5 | 388.3 | 418.6 |
| cm_sensing_at_swing |  | 0.9618 | 0.9708 | 0.9001 | 0.875 |

## Ports

| pin | kind | use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one domain for analog and logic |
| INP, INN | analog in | mixer current; DC set by the feedback to the output common mode |
| OUTP, OUTN | analog out | differential voltage, common mode VDD/3, 2 pF load each |
| IBIAS | analog in | 10 uA sourced into the macro; the pin is parked at VDD in power-down |
| CLK | digital in | 40 MHz, free-running, also during power-down |
| PD | digital in | power-down, high is off, asynchronous; must be high while VDD rises and until VDD is in range, and must never be tied low |
| READY | digital out | high once the output is valid |

PD is the sequencer's only reset. If VDD rises with PD low, the flop that
stops the clock after READY can come up set while the hold is still high, and
the macro then never wakes (READY may even read high). A PD pulse recovers it.

## Building and testing

The project needs the tools of this machine's image: ngspice 45 with the IHP
OSDI models, xschem, Magic, Yosys with read_slang, Python 3 with numpy, scipy,
pytest and the klayout module, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
on the open list `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, draws the core, synthesises the sequencer to kit cells and writes its SPICE, then runs every bench once at the typical corner |
| `make layout` | runs `layout/ota_cmfb.tcl` in Magic and writes the core's GDS to `build/layout/` |
| `make layout-rules` | the project's own LU.b and wide-line spacing checks on the drawn core |
| `make crossings` | the block benches at five crossings of the specification's ranges, outside CI; writes `doc/crossings.rst` |
| `make plots` | redraws the datasheet curves in `doc/` from the typical runs of `make` (needs matplotlib 3.11) |
| `make test` | the same build, then pytest, the own layout checks, then `signoff run` on every configuration in `signoff/` with the ngspice CPU time of every bench run, then prints `signoff/pending` (this is what `.ci/run` calls) |

## Layout of the repository

| folder | content |
|---|---|
| `design/` | xschem leaves, drawn by hand |
| `netlist/` | hand-written SPICE levels `ota_cmfb.spice`, `tia_core.spice` and `alma_tia.spice` |
| `layout/` | the Magic script of the core, its GDS finishing step and the own rule checks |
| `rtl/` | the sequencer, its Yosys script and the gate-level to SPICE writer |
| `sizing/` | the EKV device fit, its generated table and the Miller sizing procedure |
| `tb/` | ngspice benches, their shared parts, the measurement scripts and the crossing corners |
| `signoff/` | the sign-off configurations (`alma_tia.toml` for the macro, `ota_cmfb.toml` for the drawn core), the copied limits and the open list |
| `tests/` | pytest, its inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design failure notes, the crossing runs and the plots |
