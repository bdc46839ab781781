current_design seq

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Step lines
# Each drives the gates of its GAIN switches in both feedback networks. They are static between
# GAIN changes and READY waits READY_DELAY clocks after they move, so they get a load and no
# output delay. The loads are the switch gates and wires of both fb_net instances with the line
# high at the ff corner, the largest (0.42, 0.81 and 2.09 pF in an ngspice AC run), and on step3
# also the output-stage boost's switches and inverter (35 fF), with a tenth added. The step3 load
# is close to the 2.4 pF that the largest buffer the flow places may drive.
set_load 0.5 [get_ports step1]
set_load 0.9 [get_ports step2]
set_load 2.35 [get_ports step3]

# Wake and power-down lines
# In the I/Q pair PRESET and HOLD drive the wake switches of both channels, and PD_A the
# power-down gates of the shared bias bank and vcm reference, so the pair sets their loads. These
# are the gates and wires on each line in tia_iq_core at the ff corner, the larger of line high
# and line low with the other two lines at either level (0.38, 0.36 and 0.11 pF in an ngspice AC
# run, against 0.16, 0.15 and 0.06 pF in the single macro), with a tenth added. READY keeps the
# default load.
set_load 0.42 [get_ports preset]
set_load 0.4 [get_ports hold]
set_load 0.13 [get_ports pd_a]

# Synchronous outputs
# READY is sampled by the user's logic on clk, and PRESET and HOLD drive the core's switches in
# step with it, so all three get a fifth of the period and must never change before the edge.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {preset hold ready}]
set_output_delay -clock clk -min 0.0 [get_ports {preset hold ready}]

# Asynchronous PD
# PD has no relation to clk, so it gets no input delay. It resets every flop at once and its
# release reaches the counter only through the two-flop synchroniser, while every other flop
# already holds its reset value, so recovery and removal at the reset pins are false. PD also
# drives the clock gate, whose output it holds high while the flops are in reset, so the gating
# check inferred there is false too. The false path keeps a later input delay from timing PD
# against clk.
set_false_path -from [get_ports pd] -to [get_clocks clk]

# Asynchronous GAIN
# GAIN is a static control with no relation to clk. It reaches the flops at two places, both
# built for an input that changes at any time. It is sampled by gain_sample, whose output the
# step lines take only a clock later, and it clears the steady flops, whose release near an edge
# reaches the clock gate only through the second of them. Neither is a timing path.
set_false_path -from [get_ports {gain0 gain1}]

# PD_A is PD passed straight to the core's power switches. It must follow well within the first
# synchroniser clock.
set_max_delay 5.0 -from [get_ports pd] -to [get_ports pd_a]

# Clock gate
# The gate is the cell that drives gated_clk (synthesis may put an inverter between clk and it).
# Its stop inputs come from flops clocked through the gate itself, so OpenSTA breaks that loop at
# the gate and infers no gating check there. The check is written out instead: stop must change
# while clk is high, after the rising edge that launched it and before clk falls half a period
# later.
set clock_gate [get_cells -of_objects [get_pins -of_objects [get_nets gated_clk] -filter "direction == output"]]
if {[llength $clock_gate] != 1} {
  error "expected one driver of gated_clk, found [llength $clock_gate]"
}
set clock_gate_inputs [get_pins -of_objects $clock_gate -filter "direction == input"]
set_max_delay [expr {0.5 * $clk_period}] -from [all_registers] -to $clock_gate_inputs
set_min_delay 0.0 -from [all_registers] -to $clock_gate_inputs

# Derate of 5% on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
