// Self-checking benches of the wake-up sequencer (Icarus, iverilog -g2012)
`timescale 1ns / 1ps

// Time in ps; $realtime is taken where the macro is used, since Icarus has no time scope in a package
`define NOW_PS longint'($realtime * 1000.0)

package seq_tb_model;

  // Clock and counts
  localparam longint PERIOD_PS = 25_000;
  localparam int SYNC_CLOCKS = 2;
  localparam int PRESET_CLOCKS = 6;
  localparam int HOLD_CLOCKS = 16;
  localparam int READY_DELAY = 14;

  // Rising clock edges after the release at which each output changes
  localparam int PRESET_EDGE = SYNC_CLOCKS + PRESET_CLOCKS;
  localparam int HOLD_EDGE = SYNC_CLOCKS + HOLD_CLOCKS;
  localparam int READY_EDGE = HOLD_EDGE + READY_DELAY;

  // Checks are sampled 2 ps before every rising edge and 10 ns after it
  localparam longint EARLY_PS = 2;
  localparam longint MID_PS = 10_000;

  // {pd_a, preset, hold, ready} after a number of rising clock edges since PD fell
  function automatic logic [3:0] expected(bit pd_high, int edges);
    if (pd_high) return 4'b1110;
    return {1'b0, edges < PRESET_EDGE, edges < HOLD_EDGE, edges >= READY_EDGE};
  endfunction

  // Rising edges of the gated clock since PD fell
  function automatic int expected_gated(int edges);
    return edges < READY_EDGE ? edges : READY_EDGE;
  endfunction

  function automatic int unknown_bits(logic [3:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 4; bit_index++) count += $isunknown(value[bit_index]);
    return count;
  endfunction

  function automatic int differing_bits(logic [3:0] seen, logic [3:0] wanted);
    int count = 0;
    for (int bit_index = 0; bit_index < 4; bit_index++) count += seen[bit_index] !== wanted[bit_index];
    return count;
  endfunction

endpackage


// Sequencer against the model: PD pulses of every width, released at every clock phase
module seq_tb;
  import seq_tb_model::*;

  localparam int MAX_REPORTS = 20;

  // PD rises from unknown at 1 ps, since an initial value is no edge for the flops' reset
  logic clk = 1'b0;
  logic pd;
  wire pd_a, preset, hold, ready;

  seq dut (.clk, .pd, .pd_a, .preset, .hold, .ready);

  // Model state, set by the stimulus ahead of each PD edge
  bit pd_high = 1'b1;
  longint pd_edge_ps = 1;
  longint release_ps = 0;
  bit coincident = 1'b0;
  bit alive[2] = '{1'b1, 1'b0};
  int edges = 0;
  int gated_edges = 0;

  int trials = 0;
  int checks = 0;
  int failures = 0;
  int reports = 0;

  // Rising edges at every multiple of the period
  initial begin
    #(PERIOD_PS / 2 * 1ps);
    forever begin
      #(PERIOD_PS / 2 * 1ps) clk = 1'b1;
      #(PERIOD_PS / 2 * 1ps) clk = 1'b0;
    end
  end

  always @(posedge clk)
    if (!pd_high && `NOW_PS > release_ps) edges++;

  // Gated clock: still in power-down, running until READY, then stopped
  always @(posedge dut.gated_clk) begin
    if (!pd_high) gated_edges++;
    else if (`NOW_PS > pd_edge_ps) fail("gated clock rose in power-down", 1);
  end

  function automatic void fail(string what, int count);
    failures += count;
    if (reports < MAX_REPORTS)
      $display("FAIL %0d ps: %s (PD %s %0d ps, %0d edges since)", `NOW_PS, what,
               pd_high ? "rose" : "fell", pd_edge_ps, edges);
    reports++;
  endfunction

  // One check of every output and of the gated clock count against the model. A release exactly
  // on a rising edge may or may not be caught by that edge, so both readings are kept until one
  // of them misses.
  function automatic void check(string where);
    logic [3:0] seen = {pd_a, preset, hold, ready};
    int misses[2];
    int best = -1;

    if (`NOW_PS == pd_edge_ps) return;
    checks += 5;
    for (int late = 0; late < 2; late++) begin
      misses[late] = differing_bits(seen, expected(pd_high, edges + late));
      if (!pd_high) misses[late] += gated_edges != expected_gated(edges + late);
      if (alive[late] && (best < 0 || misses[late] < misses[best])) best = late;
    end
    if (misses[best] > 0) begin
      fail($sformatf("%s: pd_a preset hold ready %b, expected %b, gated clock edges %0d, expected %0d",
                     where, seen, expected(pd_high, edges + best), gated_edges,
                     expected_gated(edges + best)), misses[best]);
      return;
    end
    for (int late = 0; late < 2; late++) if (misses[late] > 0) alive[late] = 1'b0;
  endfunction

  always @(posedge clk) begin
    #(MID_PS * 1ps) check("mid-cycle");
    #((PERIOD_PS - MID_PS - EARLY_PS) * 1ps) check("before edge");
  end

  // PD raised at least min_delay after the last release, then released `phase` after a rising edge
  task automatic pulse(longint width, longint phase, longint min_delay);
    longint earliest = release_ps + min_delay + width;
    longint fall = ((earliest - phase + PERIOD_PS - 1) / PERIOD_PS) * PERIOD_PS + phase;
    longint rise = fall - width;

    #((rise - `NOW_PS) * 1ps);
    pd_edge_ps = `NOW_PS;
    pd_high = 1'b1;
    pd = 1'b1;
    #1ps check("PD rise");

    #((fall - `NOW_PS) * 1ps);
    pd_edge_ps = `NOW_PS;
    release_ps = `NOW_PS;
    coincident = phase % PERIOD_PS == 0;
    alive = '{1'b1, coincident};
    edges = 0;
    gated_edges = 0;
    pd_high = 1'b0;
    pd = 1'b0;
    #1ps check("release");
    trials++;
  endtask

  // Widths (ps) from under one clock to past the whole count, and release phases (ps after a
  // rising edge) with both sides of the edge
  longint widths[] = '{200, 1_000, 5_000, 12_400, 12_600, 24_900, 25_000, 25_100, 37_500,
                       49_900, 50_100, 75_000, 100_000, 150_000, 200_000, 300_000, 450_000,
                       600_000, 775_000, 800_000, 825_000, 1_000_000, 1_500_000};
  longint phases[] = '{0, 1, 100, 1_000, 3_000, 6_000, 9_000, 12_400, 12_500, 12_600, 15_000,
                       18_000, 21_000, 24_000, 24_900, 24_997, 24_999};
  longint short_widths[] = '{3_000, 32_000, 250_000};

  initial begin
    #1ps pd = 1'b1;
    #(3 * PERIOD_PS * 1ps);

    // PD raised after READY
    foreach (widths[w])
      foreach (phases[p])
        pulse(widths[w], phases[p], (READY_EDGE + 3) * PERIOD_PS);

    // PD raised again at every clock of the sequence
    for (int clock = 0; clock <= READY_EDGE + 2; clock++)
      foreach (phases[p])
        foreach (short_widths[w])
          pulse(short_widths[w], phases[p], clock * PERIOD_PS + 4_000);

    #((READY_EDGE + 3) * PERIOD_PS * 1ps);
    $display("SUMMARY seq_tb trials %0d checks %0d failures %0d", trials, checks, failures);
    $finish(0);
  end

endmodule


// Outputs after PD is asserted from unknown flops, and power-up from every state of the flops
// with PD low
module seq_reset_tb;
  import seq_tb_model::*;

  localparam int MAX_REPORTS = 20;
  localparam int DRAWS = 1000;
  localparam int SEED = 20_250_801;
  localparam int COUNT_VALUES = 32;

  // Power-up bounds in rising clock edges: consistent outputs after the first edge, and READY
  // once the synchroniser has filled and the counter has run at most one lap and READY_DELAY
  localparam int CONSISTENT_EDGE = 1;
  localparam int READY_BOUND = SYNC_CLOCKS + COUNT_VALUES + READY_DELAY;

  // Power-up runs until PD rises, then one wake-up from PD is checked
  localparam longint FORCE_PS = 1_000;
  localparam longint PD_RISE_PS = (READY_BOUND + 4) * PERIOD_PS + 7_000;
  localparam longint PD_FALL_PS = PD_RISE_PS + 2 * PERIOD_PS + 11_000;
  localparam longint END_PS = PD_FALL_PS + (READY_EDGE + 4) * PERIOD_PS;

  logic clk = 1'b0;
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int reports = 0;

  initial begin
    #(PERIOD_PS / 2 * 1ps);
    forever begin
      #(PERIOD_PS / 2 * 1ps) clk = 1'b1;
      #(PERIOD_PS / 2 * 1ps) clk = 1'b0;
    end
  end

  function automatic void fail(string what, int count);
    failures += count;
    if (reports < MAX_REPORTS) $display("FAIL %0d ps: %s", `NOW_PS, what);
    reports++;
  endfunction

  // Unknown flops: PD low at time 0, then asserted; and PD unknown at time 0, then high from 1 ps
  logic pd_late = 1'b0;
  logic pd_early;
  bit late_asserted = 1'b0;
  wire [3:0] late_outputs, early_outputs;

  seq unknown_late (.clk, .pd(pd_late), .pd_a(late_outputs[3]), .preset(late_outputs[2]),
                    .hold(late_outputs[1]), .ready(late_outputs[0]));
  seq unknown_early (.clk, .pd(pd_early), .pd_a(early_outputs[3]), .preset(early_outputs[2]),
                     .hold(early_outputs[1]), .ready(early_outputs[0]));

  initial #1ps pd_early = 1'b1;

  initial begin
    #((2 * PERIOD_PS + 3_300) * 1ps);
    late_asserted = 1'b1;
    pd_late = 1'b1;
    #(3 * PERIOD_PS * 1ps);
    pd_late = 1'b0;
    pd_early = 1'b0;
    #((READY_EDGE + 3) * PERIOD_PS * 1ps);
    pd_late = 1'b1;
    pd_early = 1'b1;
    #(PERIOD_PS * 1ps);
    pd_late = 1'b0;
    pd_early = 1'b0;
  end

  function automatic void count_unknown();
    if (late_asserted) unknown_outputs += unknown_bits(late_outputs);
    unknown_outputs += unknown_bits(early_outputs);
    checks += late_asserted ? 8 : 4;
  endfunction

  always @(posedge clk) begin
    #(MID_PS * 1ps) count_unknown();
    #((PERIOD_PS - MID_PS - EARLY_PS) * 1ps) count_unknown();
  end

  // Power-up: the flops of each instance are set at time 0 with PD low, first to every state in
  // turn, then to seeded draws. In the RTL the state is {sync[1:0], count[4:0], preset, hold,
  // ready} and the draws take every count value in turn. In the gate netlist it is the Q pins of
  // the flops in netlist order, set by forcing their D pins over one forced gated clock edge.
`ifdef GATES
  `include "seq_gate_flops.svh"
  localparam int FLOPS = `SEQ_FLOPS;
`else
  localparam int FLOPS = 10;
`endif
  localparam int STATES = FLOPS <= 12 ? 1 << FLOPS : 0;
  localparam int TRIALS = STATES + DRAWS;

  function automatic logic [31:0] xorshift(logic [31:0] value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  function automatic logic [FLOPS-1:0] start_state(int trial);
    logic [31:0] draw = SEED;
    if (trial < STATES) return FLOPS'(trial);
    for (int step = 0; step <= trial - STATES; step++) draw = xorshift(draw);
`ifdef GATES
    return draw[FLOPS-1:0];
`else
    return {draw[9:8], 5'((trial - STATES) % COUNT_VALUES), draw[2:0]};
`endif
  endfunction

  logic pd = 1'b0;
  bit pd_high = 1'b0;
  bit woken = 1'b0;
  int edges = 0;
  int worst_consistent = 0;
  int worst_ready = 0;
  int checked_trials = 0;

  always @(posedge clk) edges++;

  initial begin
    #(PD_RISE_PS * 1ps);
    pd_high = 1'b1;
    pd = 1'b1;
    #((PD_FALL_PS - PD_RISE_PS) * 1ps);
    edges = 0;
    pd_high = 1'b0;
    woken = 1'b1;
    pd = 1'b0;
  end

  for (genvar trial = 0; trial < TRIALS; trial++) begin : power_up
    localparam logic [FLOPS-1:0] START = start_state(trial);
    wire pd_a, preset, hold, ready;
    int gated_edges = 0;
    int last_gated = 0;
    int last_inconsistent = -1;
    int ready_edge = -1;
    logic [3:0] last_outputs;

    seq dut (.clk, .pd, .pd_a, .preset, .hold, .ready);

    initial begin
`ifdef GATES
      force dut.gated_clk = 1'b0;
      `SEQ_SET_FLOPS(START)
      #(FORCE_PS / 2 * 1ps) force dut.gated_clk = 1'b1;
      #(FORCE_PS / 2 * 1ps);
      `SEQ_RELEASE_FLOPS
      release dut.gated_clk;
`else
      force dut.sync = START[9:8];
      force dut.count = START[7:3];
      force dut.preset = START[2];
      force dut.hold = START[1];
      force dut.ready = START[0];
      #(FORCE_PS * 1ps);
      release dut.sync;
      release dut.count;
      release dut.preset;
      release dut.hold;
      release dut.ready;
`endif
    end

    always @(posedge dut.gated_clk)
      if (`NOW_PS > FORCE_PS) gated_edges++;

    // Before each rising edge, with `edges` edges behind: first the power-up bounds, then the
    // wake-up from PD against the model
    function automatic void sample();
      logic [3:0] seen = {pd_a, preset, hold, ready};
      logic [3:0] wanted = expected(pd_high, edges);
      bit consistent = !(ready && hold) && !(preset && !hold) && pd_a === 1'b0;
      string start = $sformatf("trial %0d, start %b:", trial, START);

      unknown_outputs += unknown_bits(seen);
      checks++;
      if (woken || pd_high) begin
        if (seen !== wanted)
          fail($sformatf("%s %b after %0d edges from PD, expected %b", start, seen, edges, wanted),
               differing_bits(seen, wanted));
        return;
      end

      if (!consistent) last_inconsistent = edges;
      if (edges >= CONSISTENT_EDGE && !consistent)
        fail($sformatf("%s pd_a preset hold ready %b after %0d edges", start, seen, edges), 1);
      if (edges > CONSISTENT_EDGE) begin
        if (last_outputs[0] && seen !== last_outputs)
          fail($sformatf("%s %b changed to %b after READY", start, last_outputs, seen), 1);
        if (!last_outputs[0] && (preset > last_outputs[2] || hold > last_outputs[1]))
          fail($sformatf("%s %b rose to %b", start, last_outputs, seen), 1);
        if (gated_edges - last_gated != (last_outputs[0] ? 0 : 1))
          fail($sformatf("%s %0d gated clock edges in one clock with READY %b", start,
                         gated_edges - last_gated, last_outputs[0]), 1);
      end
      if (ready === 1'b1 && ready_edge < 0) ready_edge = edges;
      if (edges == READY_BOUND) begin
        if (ready !== 1'b1) fail($sformatf("%s READY low after %0d edges", start, edges), 1);
        if (last_inconsistent + 1 > worst_consistent) worst_consistent = last_inconsistent + 1;
        if (ready_edge > worst_ready) worst_ready = ready_edge;
        checked_trials++;
      end
      last_outputs = seen;
      last_gated = gated_edges;
    endfunction

    initial begin
      #((PERIOD_PS - EARLY_PS) * 1ps);
      forever begin
        sample();
        #(PERIOD_PS * 1ps);
      end
    end
  end

  initial begin
    #(END_PS * 1ps);
    if (checked_trials != TRIALS) fail($sformatf("%0d of %0d trials reached the READY bound",
                                                 checked_trials, TRIALS), 1);
    $display("NOTE power-up trials %0d, consistent from edge %0d, READY by edge %0d (bound %0d)",
             checked_trials, worst_consistent, worst_ready, READY_BOUND);
    $display("SUMMARY seq_reset_tb checks %0d failures %0d unknown_outputs %0d", checks, failures,
             unknown_outputs);
    $finish(0);
  end

endmodule
