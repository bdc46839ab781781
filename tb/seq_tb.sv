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

  // GAIN taken at one rising edge drives the step lines from the next, so from the second edge
  // after the release on
  localparam int STEP_EDGE = 2;

  // Checks are sampled 2 ps before every rising edge and 10 ns after it
  localparam longint EARLY_PS = 2;
  localparam longint MID_PS = 10_000;

  // Outputs in the order {pd_a, preset, hold, ready, step3, step2, step1}
  localparam int OUTPUTS = 7;
  localparam logic [OUTPUTS-1:0] POWER_DOWN = 7'b1110_000;

  function automatic logic [2:0] thermometer(logic [1:0] code);
    return {code[1] & code[0], code[1], code[1] | code[0]};
  endfunction

  // {pd_a, preset, hold} after a number of rising clock edges since PD fell
  function automatic logic [2:0] expected_controls(int edges);
    return {1'b0, edges < PRESET_EDGE, edges < HOLD_EDGE};
  endfunction

  function automatic int unknown_bits(logic [OUTPUTS-1:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) count += $isunknown(value[bit_index]);
    return count;
  endfunction

  function automatic int differing_bits(logic [OUTPUTS-1:0] seen, logic [OUTPUTS-1:0] wanted);
    int count = 0;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) count += seen[bit_index] !== wanted[bit_index];
    return count;
  endfunction

endpackage


// Sequencer against the model: PD pulses of every width released at every clock phase, and GAIN
// changed at every clock of a wake-up, after READY and in pulses shorter than a clock
module seq_tb;
  import seq_tb_model::*;

  localparam int MAX_REPORTS = 20;

  // PD rises from unknown at 1 ps, since an initial value is no edge for the flops' reset
  logic clk = 1'b0;
  logic pd;
  logic [1:0] gain = 2'b00;
  wire pd_a, preset, hold, ready, step1, step2, step3;

  seq dut (.clk, .pd, .gain0(gain[0]), .gain1(gain[1]), .pd_a, .preset, .hold, .ready, .step1, .step2,
           .step3);

  // Stimulus state, set ahead of each PD edge
  bit pd_high = 1'b1;
  longint pd_edge_ps = 1;
  longint release_ps = 0;
  int edges = 0;
  int gated_edges = 0;
  logic [1:0] gain_at_edge = 2'b00;

  // The model, once for each reading of a release exactly on a rising edge: that edge missed (0)
  // or caught (1). Both readings are kept until one of them misses.
  bit alive[2] = '{1'b1, 1'b0};
  logic [2:0] model_steps[2];
  int applied_edge[2];
  bit model_ready[2];
  int model_gated[2];
  longint gated_last_ps[2];
  longint gated_before_ps[2];
  bit differs[2];
  longint differed_ps[2];

  int trials = 0;
  int changes = 0;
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

  function automatic void fail(string what, int count);
    failures += count;
    if (reports < MAX_REPORTS)
      $display("FAIL %0d ps: %s (PD %s %0d ps, %0d edges since, GAIN %b)", `NOW_PS, what,
               pd_high ? "rose" : "fell", pd_edge_ps, edges, gain);
    reports++;
  endfunction

  // Model of the sequence
  // The step lines show the GAIN of the edge before, READY rises at READY_EDGE and READY_DELAY
  // edges after the last step applied, and the gated clock stops while READY is high and GAIN has
  // matched the step lines since before the last two gated edges.
  function automatic bit model_stopped(int late);
    return model_ready[late] && !differs[late] && differed_ps[late] < gated_before_ps[late];
  endfunction

  function automatic void model_release();
    for (int late = 0; late < 2; late++) begin
      model_steps[late] = 3'b000;
      applied_edge[late] = -READY_DELAY;
      model_ready[late] = 1'b0;
      model_gated[late] = late;
      gated_last_ps[late] = late ? `NOW_PS : -1;
      gated_before_ps[late] = -1;
      differs[late] = thermometer(gain) != 3'b000;
      differed_ps[late] = `NOW_PS;
    end
    gain_at_edge = gain;
  endfunction

  function automatic void model_edge();
    for (int late = 0; late < 2; late++) begin
      int edge_index = edges + late;
      logic [2:0] next_steps = edge_index >= STEP_EDGE ? thermometer(gain_at_edge) : 3'b000;

      if (!model_stopped(late)) begin
        model_gated[late]++;
        gated_before_ps[late] = gated_last_ps[late];
        gated_last_ps[late] = `NOW_PS;
      end
      if (next_steps != model_steps[late]) begin
        applied_edge[late] = edge_index;
        model_steps[late] = next_steps;
        differs[late] = thermometer(gain) != next_steps;
        differed_ps[late] = `NOW_PS;
      end
      model_ready[late] = edge_index >= READY_EDGE && edge_index >= applied_edge[late] + READY_DELAY;
    end
    gain_at_edge = gain;
  endfunction

  // GAIN never changes on a rising edge, so the model reads it there as the flops do
  function automatic void set_gain(logic [1:0] value);
    gain = value;
    if (pd_high) return;
    if (`NOW_PS % PERIOD_PS == 0) fail("the bench changed GAIN on a rising edge", 1);
    changes++;
    for (int late = 0; late < 2; late++) begin
      bit now_differs = thermometer(value) != model_steps[late];
      if (differs[late] || now_differs) differed_ps[late] = `NOW_PS;
      differs[late] = now_differs;
    end
  endfunction

  always @(posedge clk)
    if (!pd_high && `NOW_PS > release_ps) begin
      edges++;
      model_edge();
    end

  // Gated clock: still in power-down, rising only on rising edges of clk after the release
  always @(posedge dut.gated_clk) begin
    if (!pd_high) begin
      gated_edges++;
      if (`NOW_PS % PERIOD_PS != 0) fail("gated clock rose between rising edges of clk", 1);
    end else if (`NOW_PS > pd_edge_ps) fail("gated clock rose in power-down", 1);
  end

  // One check of every output and of the gated clock count against the model
  function automatic void check(string where);
    logic [OUTPUTS-1:0] seen = {pd_a, preset, hold, ready, step3, step2, step1};
    logic [OUTPUTS-1:0] wanted[2];
    int misses[2];
    int best = -1;

    if (`NOW_PS == pd_edge_ps) return;
    checks += OUTPUTS + 1;
    for (int late = 0; late < 2; late++) begin
      wanted[late] = pd_high ? POWER_DOWN
                             : {expected_controls(edges + late), model_ready[late], model_steps[late]};
      misses[late] = differing_bits(seen, wanted[late]);
      if (!pd_high) misses[late] += gated_edges != model_gated[late];
      if (alive[late] && (best < 0 || misses[late] < misses[best])) best = late;
    end
    if (misses[best] > 0) begin
      fail($sformatf("%s: pd_a preset hold ready steps %b, expected %b, gated clock edges %0d, expected %0d",
                     where, seen, wanted[best], gated_edges, model_gated[best]), misses[best]);
      return;
    end
    for (int late = 0; late < 2; late++) if (misses[late] > 0) alive[late] = 1'b0;
  endfunction

  always @(posedge clk) begin
    #(MID_PS * 1ps) check("mid-cycle");
    #((PERIOD_PS - MID_PS - EARLY_PS) * 1ps) check("before edge");
  end

  // PD raised at least min_delay after the last release, GAIN set while it is high, then PD
  // released `phase` after a rising edge
  task automatic pulse(longint width, longint phase, longint min_delay, logic [1:0] start_gain);
    longint earliest = (release_ps + min_delay > `NOW_PS ? release_ps + min_delay : `NOW_PS + 1) + width;
    longint fall = ((earliest - phase + PERIOD_PS - 1) / PERIOD_PS) * PERIOD_PS + phase;
    longint rise = fall - width;

    #((rise - `NOW_PS) * 1ps);
    pd_edge_ps = `NOW_PS;
    pd_high = 1'b1;
    pd = 1'b1;
    #1ps check("PD rise");
    set_gain(start_gain);

    #((fall - `NOW_PS) * 1ps);
    pd_edge_ps = `NOW_PS;
    release_ps = `NOW_PS;
    alive = '{1'b1, phase % PERIOD_PS == 0};
    edges = 0;
    gated_edges = 0;
    model_release();
    pd_high = 1'b0;
    pd = 1'b0;
    #1ps check("release");
    trials++;
  endtask

  // Waits until `offset` after a rising edge: the one at or before the release, or the latest
  task automatic after_release(longint offset);
    #((release_ps - release_ps % PERIOD_PS + offset - `NOW_PS) * 1ps);
  endtask

  task automatic after_edge(longint offset);
    #((`NOW_PS - `NOW_PS % PERIOD_PS + offset - `NOW_PS) * 1ps);
  endtask

  // Waits for the rising edge after which the model's gated clock stands still
  task automatic await_stopped();
    while (!model_stopped(0)) begin
      @(posedge clk);
      #1ps;
    end
  endtask

  // Waits for READY to fall on an applied step and rise again, ending on that rising edge
  task automatic await_ready_again();
    wait (!model_ready[0]);
    wait (model_ready[0]);
  endtask

  // Widths (ps) from under one clock to past the whole count, and release phases (ps after a
  // rising edge) with both sides of the edge
  longint widths[] = '{200, 1_000, 5_000, 12_400, 12_600, 24_900, 25_000, 25_100, 37_500,
                       49_900, 50_100, 75_000, 100_000, 150_000, 200_000, 300_000, 450_000,
                       600_000, 775_000, 800_000, 825_000, 1_000_000, 1_500_000};
  longint phases[] = '{0, 1, 100, 1_000, 3_000, 6_000, 9_000, 12_400, 12_500, 12_600, 15_000,
                       18_000, 21_000, 24_000, 24_900, 24_997, 24_999};
  longint short_widths[] = '{3_000, 32_000, 250_000};

  // GAIN changes as {from, to}: both directions of the double step and single-bit steps
  logic [3:0] wake_changes[] = '{4'b00_11, 4'b11_00, 4'b01_00, 4'b00_10, 4'b10_11, 4'b11_01};
  longint change_phases[] = '{1, 3_000, 12_400, 15_000, 24_999};

  // Every change between two codes once, in one tour from 00
  logic [1:0] tour[] = '{2'b00, 2'b01, 2'b00, 2'b10, 2'b00, 2'b11, 2'b01, 2'b10, 2'b01, 2'b11, 2'b10,
                         2'b11, 2'b00};
  int ready_waits[] = '{0, 1, 2, 3, 6, 20};
  longint tour_phases[] = '{1, 100, 6_000, 12_400, 12_600, 18_000, 24_900, 24_999};

  // A second change after the first, as {start, first, second}, with the time between them
  logic [5:0] double_changes[] = '{6'b00_11_00, 6'b00_11_10, 6'b11_00_01, 6'b01_00_11, 6'b10_11_01};
  longint change_gaps[] = '{5_000, 24_000, 26_000, 50_000, 75_000, 12 * PERIOD_PS, 13 * PERIOD_PS,
                            14 * PERIOD_PS, 15 * PERIOD_PS, 16 * PERIOD_PS, 17 * PERIOD_PS};

  // Changes pending when PD rises, and the phases of its fall 3 ns later
  logic [3:0] pending_changes[] = '{4'b00_11, 4'b11_01};
  longint pending_phases[] = '{12_000, 24_000};

  // GAIN pulses away from 01 and back: widths (ps) and start phases, none ending on an edge
  longint gain_pulse_widths[] = '{200, 1_000, 5_000, 12_000, 12_600, 20_000, 24_900, 25_100, 40_000};
  longint gain_pulse_phases[] = '{1, 3_000, 12_600, 15_000, 19_000, 24_700};

  initial begin
    #1ps pd = 1'b1;
    #(3 * PERIOD_PS * 1ps);

    // PD raised after READY
    foreach (widths[w])
      foreach (phases[p])
        pulse(widths[w], phases[p], (READY_EDGE + 3) * PERIOD_PS, 2'(trials));

    // PD raised again at every clock of the sequence
    for (int clock = 0; clock <= READY_EDGE + 2; clock++)
      foreach (phases[p])
        foreach (short_widths[w])
          pulse(short_widths[w], phases[p], clock * PERIOD_PS + 4_000, 2'(trials));

    // GAIN changed at every clock of a wake-up
    for (int clock = 0; clock <= READY_EDGE + 2; clock++)
      foreach (change_phases[p])
        foreach (wake_changes[c]) begin
          logic [3:0] change;
          change = wake_changes[c];
          if (clock == 0 && change_phases[p] < 9_000) continue;
          pulse(2 * PERIOD_PS, 9_000, (READY_EDGE + 3) * PERIOD_PS, change[3:2]);
          after_release(clock * PERIOD_PS + change_phases[p]);
          set_gain(change[1:0]);
          await_stopped();
        end

    // GAIN changed in every direction at several times after READY
    foreach (ready_waits[k])
      foreach (tour_phases[p]) begin
        await_stopped();
        pulse(2 * PERIOD_PS, 9_000, (READY_EDGE + 3) * PERIOD_PS, tour[0]);
        wait (model_ready[0]);
        for (int leg = 1; leg < tour.size(); leg++) begin
          after_edge(ready_waits[k] * PERIOD_PS + tour_phases[p]);
          set_gain(tour[leg]);
          await_ready_again();
        end
      end

    // A second change while the first is taken or counted
    foreach (change_gaps[g])
      foreach (double_changes[c]) begin
        logic [5:0] change;
        change = double_changes[c];
        await_stopped();
        pulse(2 * PERIOD_PS, 9_000, (READY_EDGE + 3) * PERIOD_PS, change[5:4]);
        wait (model_ready[0]);
        after_edge(2 * PERIOD_PS + 6_000);
        set_gain(change[3:2]);
        #(change_gaps[g] * 1ps);
        set_gain(change[1:0]);
      end

    // PD raised while a change is taken or counted
    for (int clock = 0; clock < 4; clock++)
      foreach (pending_phases[p])
        foreach (pending_changes[c]) begin
          logic [3:0] change;
          change = pending_changes[c];
          await_stopped();
          pulse(2 * PERIOD_PS, 9_000, (READY_EDGE + 3) * PERIOD_PS, change[3:2]);
          wait (model_ready[0]);
          after_edge(2 * PERIOD_PS + 6_000);
          set_gain(change[1:0]);
          pulse(3_000, pending_phases[p], `NOW_PS - release_ps + clock * PERIOD_PS, change[1:0]);
        end

    // GAIN pulses shorter and longer than a clock, with the clock stopped and during a count
    foreach (gain_pulse_phases[p]) begin
      await_stopped();
      pulse(2 * PERIOD_PS, 9_000, (READY_EDGE + 3) * PERIOD_PS, 2'b01);
      foreach (gain_pulse_widths[w])
        for (int counting = 0; counting < 2; counting++) begin
          logic [1:0] away;
          away = w % 2 ? 2'b10 : 2'b00;
          await_stopped();
          if (counting) begin
            set_gain(2'b11);
            await_ready_again();
            after_edge(7_000);
            set_gain(2'b01);
            wait (!model_ready[0]);
            after_edge(4 * PERIOD_PS + gain_pulse_phases[p]);
          end else
            after_edge(2 * PERIOD_PS + gain_pulse_phases[p]);
          set_gain(away);
          #(gain_pulse_widths[w] * 1ps);
          set_gain(2'b01);
        end
    end

    await_stopped();
    #(3 * PERIOD_PS * 1ps);
    $display("SUMMARY seq_tb trials %0d changes %0d checks %0d failures %0d", trials, changes, checks,
             failures);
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

  // Power-up bounds in rising clock edges: consistent outputs after the first edge, step lines on
  // GAIN after the second, the clock stopped at READY two edges after that, and READY once the
  // synchroniser has filled and the counter has run at most one lap and READY_DELAY
  localparam int CONSISTENT_EDGE = 1;
  localparam int STOPPED_EDGE = STEP_EDGE + 2;
  localparam int READY_BOUND = SYNC_CLOCKS + COUNT_VALUES + READY_DELAY;

  // Power-up trials run one after another in each lane, each set in the low half of a clock and
  // ended at the READY bound or once READY is high with the clock stopped, where nothing can
  // change. PD then rises in every lane at once, and one wake-up from PD is checked.
  localparam int LANES = 2048;
  localparam longint FORCE_PS = 13_000;
  localparam longint FORCE_WIDTH_PS = 1_000;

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
  wire [OUTPUTS-1:0] late_outputs, early_outputs;

  seq unknown_late (.clk, .pd(pd_late), .gain0(1'b1), .gain1(1'b0), .pd_a(late_outputs[6]),
                    .preset(late_outputs[5]), .hold(late_outputs[4]), .ready(late_outputs[3]),
                    .step3(late_outputs[2]), .step2(late_outputs[1]), .step1(late_outputs[0]));
  seq unknown_early (.clk, .pd(pd_early), .gain0(1'b1), .gain1(1'b1), .pd_a(early_outputs[6]),
                     .preset(early_outputs[5]), .hold(early_outputs[4]), .ready(early_outputs[3]),
                     .step3(early_outputs[2]), .step2(early_outputs[1]), .step1(early_outputs[0]));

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
    checks += late_asserted ? 2 * OUTPUTS : OUTPUTS;
  endfunction

  always @(posedge clk) begin
    #(MID_PS * 1ps) count_unknown();
    #((PERIOD_PS - MID_PS - EARLY_PS) * 1ps) count_unknown();
  end

  // Power-up: the flops of each trial are set with PD low, first to every state in turn, then to
  // seeded draws, with GAIN held at a value drawn from the trial. In the RTL the state is
  // {sync[1:0], count[4:0], preset, hold, ready, gain_sample[1:0], steps[2:0], steady[1:0]} and
  // the draws take every count value in turn. In the gate netlist it is the Q pins of the flops in
  // netlist order, set by forcing their D pins over one forced gated clock edge.
`ifdef GATES
  `include "seq_gate_flops.svh"
  localparam int FLOPS = `SEQ_FLOPS;
`else
  localparam int FLOPS = 17;
`endif
  localparam int STATES = FLOPS <= 18 ? 1 << FLOPS : 0;
  localparam int TRIALS = STATES + DRAWS;
  localparam int ROUNDS = (TRIALS + LANES - 1) / LANES;

  function automatic logic [31:0] xorshift(logic [31:0] value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  logic [31:0] draws[DRAWS];

  initial begin
    logic [31:0] draw;
    draw = SEED;
    for (int index = 0; index < DRAWS; index++) begin
      draw = xorshift(draw);
      draws[index] = draw;
    end
  end

  function automatic logic [FLOPS-1:0] start_state(int trial);
    if (trial < STATES) return FLOPS'(trial);
`ifdef GATES
    return draws[trial - STATES][FLOPS-1:0];
`else
    return {draws[trial - STATES][16:15], 5'((trial - STATES) % COUNT_VALUES), draws[trial - STATES][9:0]};
`endif
  endfunction

  function automatic logic [1:0] trial_gain(int trial);
    return 2'((32'(trial) * 32'h9E37_79B1) >> 30);
  endfunction

  logic pd = 1'b0;
  bit pd_high = 1'b0;
  bit woken = 1'b0;
  int pd_edges = 0;
  int lanes_done = 0;
  int worst_consistent = 0;
  int worst_ready = 0;
  int checked_trials = 0;
  int trial_clocks = 0;

  always @(posedge clk) if (woken) pd_edges++;

  // PD raised 7 ns after the edge that follows the last trial, and released two clocks later
  initial begin
    wait (lanes_done == LANES);
    #((PERIOD_PS - `NOW_PS % PERIOD_PS + 7_000) * 1ps);
    pd_high = 1'b1;
    pd = 1'b1;
    #((2 * PERIOD_PS + 4_000) * 1ps);
    pd_high = 1'b0;
    woken = 1'b1;
    pd = 1'b0;
    #((READY_EDGE + 4) * PERIOD_PS * 1ps);
    if (checked_trials != TRIALS) fail($sformatf("%0d of %0d trials reached the READY bound",
                                                 checked_trials, TRIALS), 1);
    $display("NOTE power-up trials %0d in %0d clocks, consistent from edge %0d, READY by edge %0d (bound %0d)",
             checked_trials, trial_clocks, worst_consistent, worst_ready, READY_BOUND);
    $display("SUMMARY seq_reset_tb checks %0d failures %0d unknown_outputs %0d", checks, failures,
             unknown_outputs);
    $finish(0);
  end

  for (genvar lane = 0; lane < LANES; lane++) begin : power_up
    logic [1:0] gain = 2'b00;
    wire pd_a, preset, hold, ready, step1, step2, step3;
    bit forcing = 1'b0;
    int trial = lane;
    logic [FLOPS-1:0] start = '0;
    int edges = 0;
    int gated_edges = 0;
    int last_gated = 0;
    int last_inconsistent = -1;
    int ready_edge = -1;
    logic [OUTPUTS-1:0] last_outputs;

    seq dut (.clk, .pd, .gain0(gain[0]), .gain1(gain[1]), .pd_a, .preset, .hold, .ready, .step1, .step2,
             .step3);

    always @(posedge dut.gated_clk)
      if (!forcing && !pd_high) begin
        gated_edges++;
        if (`NOW_PS % PERIOD_PS != 0) fail($sformatf("trial %0d: gated clock rose between rising edges of clk", trial), 1);
      end

    // The clear of steady is a level on the gates' reset pins, but the RTL's edge-triggered form
    // cannot clear a forced value, so there steady starts clear wherever GAIN differs from the
    // step lines, as it would a few gate delays after power-up.
    task automatic set_state();
      forcing = 1'b1;
`ifdef GATES
      force dut.gated_clk = 1'b0;
      `SEQ_SET_FLOPS(start)
      #(FORCE_WIDTH_PS / 2 * 1ps) force dut.gated_clk = 1'b1;
      #(FORCE_WIDTH_PS / 2 * 1ps);
      `SEQ_RELEASE_FLOPS
      release dut.gated_clk;
`else
      force dut.sync = start[16:15];
      force dut.count = start[14:10];
      force dut.preset = start[9];
      force dut.hold = start[8];
      force dut.ready = start[7];
      force dut.gain_sample = start[6:5];
      force dut.steps = start[4:2];
      force dut.steady = thermometer(gain) == start[4:2] ? start[1:0] : 2'b00;
      #(FORCE_WIDTH_PS * 1ps);
      release dut.sync;
      release dut.count;
      release dut.preset;
      release dut.hold;
      release dut.ready;
      release dut.gain_sample;
      release dut.steps;
      release dut.steady;
`endif
      forcing = 1'b0;
    endtask

    function automatic string trial_name();
      return $sformatf("trial %0d, start %b, GAIN %b:", trial, start, gain);
    endfunction

    // Before each rising edge, with `edges` edges behind since the state was set: the power-up
    // bounds
    // Static for speed: it runs 6.6 million times in the RTL
    logic [OUTPUTS-1:0] seen;
    bit consistent;
    logic [2:0] gain_steps;
    bit finished;

    function void sample();
      seen = {pd_a, preset, hold, ready, step3, step2, step1};
      consistent = !(ready && hold) && !(preset && !hold) && pd_a === 1'b0;

      if ($isunknown(seen)) unknown_outputs += unknown_bits(seen);
      checks++;
      if (!consistent) last_inconsistent = edges;
      if (edges >= CONSISTENT_EDGE && !consistent)
        fail($sformatf("%s pd_a preset hold ready %b after %0d edges", trial_name(), seen[6:3], edges), 1);
      if (edges >= STEP_EDGE && seen[2:0] !== gain_steps)
        fail($sformatf("%s step lines %b after %0d edges", trial_name(), seen[2:0], edges), 1);
      if (edges > CONSISTENT_EDGE) begin
        if (edges > STEP_EDGE && last_outputs[3] && seen !== last_outputs)
          fail($sformatf("%s %b changed to %b after READY", trial_name(), last_outputs, seen), 1);
        if (!last_outputs[3] && (preset > last_outputs[5] || hold > last_outputs[4]))
          fail($sformatf("%s %b rose to %b", trial_name(), last_outputs, seen), 1);
        if (gated_edges - last_gated > 1 || !last_outputs[3] && gated_edges == last_gated ||
            edges > STOPPED_EDGE && last_outputs[3] && gated_edges != last_gated)
          fail($sformatf("%s %0d gated clock edges in one clock with READY %b", trial_name(),
                         gated_edges - last_gated, last_outputs[3]), 1);
      end
      if (ready === 1'b1 && ready_edge < 0) ready_edge = edges;
      finished = edges > STOPPED_EDGE && last_outputs[3] && seen === last_outputs && gated_edges == last_gated;
      if (finished || edges == READY_BOUND) begin
        if (ready !== 1'b1) fail($sformatf("%s READY low after %0d edges", trial_name(), edges), 1);
        if (last_inconsistent + 1 > worst_consistent) worst_consistent = last_inconsistent + 1;
        if (ready_edge > worst_ready) worst_ready = ready_edge;
        checked_trials++;
        trial_clocks += edges;
        finished = 1'b1;
      end
      last_outputs = seen;
      last_gated = gated_edges;
    endfunction

    // The wake-up from PD against the model, with GAIN held
    function automatic void sample_wake();
      logic [OUTPUTS-1:0] seen = {pd_a, preset, hold, ready, step3, step2, step1};
      logic [OUTPUTS-1:0] wanted = pd_high ? POWER_DOWN
          : {expected_controls(pd_edges), pd_edges >= READY_EDGE,
             pd_edges >= STEP_EDGE ? thermometer(gain) : 3'b000};

      unknown_outputs += unknown_bits(seen);
      checks++;
      if (seen !== wanted)
        fail($sformatf("lane %0d, GAIN %b: %b after %0d edges from PD, expected %b", lane, gain, seen,
                       pd_edges, wanted), differing_bits(seen, wanted));
    endfunction

    initial begin
      longint window_ps;

      window_ps = 0;
      for (int round = 0; round < ROUNDS; round++) begin
        trial = round * LANES + lane;
        if (trial >= TRIALS) break;
        #((window_ps + FORCE_PS - `NOW_PS) * 1ps);
        start = start_state(trial);
        gain = trial_gain(trial);
        gain_steps = thermometer(gain);
        set_state();
        edges = 0;
        gated_edges = 0;
        last_gated = 0;
        last_inconsistent = -1;
        ready_edge = -1;
        finished = 1'b0;
        while (!finished) begin
          #((window_ps + (edges + 1) * PERIOD_PS - EARLY_PS - `NOW_PS) * 1ps);
          sample();
          edges++;
        end
        window_ps += edges * PERIOD_PS;
      end
      lanes_done++;

      wait (pd_high);
      #((PERIOD_PS - EARLY_PS - `NOW_PS % PERIOD_PS) * 1ps);
      forever begin
        sample_wake();
        #(PERIOD_PS * 1ps);
      end
    end
  end

endmodule
