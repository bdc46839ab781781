// Wake-up sequencer and gain-step register of the ALMA-TIA macro.
// PD resets every flop, and after it falls two flops synchronise the release, a counter holds
// hold high for 16 clocks (preset for the first 6) and raises ready READY_DELAY clocks after hold
// falls. GAIN is sampled on every gated clock edge and drives the thermometer step lines from the
// next, and a step applied after the hold clears ready and starts its count again. The clock
// stops once ready is high and restarts at any GAIN change, and with no power-on reset the flops
// also clear ready while hold is high and preset while hold is low, so any state that they come
// up in with PD low joins the sequence at the first clock edge.

module seq #(
  parameter int READY_DELAY = 14
) (
  input  logic clk,
  input  logic pd,
  input  logic gain0,
  input  logic gain1,
  output logic pd_a,
  output logic preset,
  output logic hold,
  output logic ready,
  output logic step1,
  output logic step2,
  output logic step3
);

  localparam int PRESET_CLOCKS = 6;
  localparam int HOLD_CLOCKS = 16;
  localparam int LAST_COUNT = HOLD_CLOCKS + READY_DELAY - 1;
  localparam int COUNT_WIDTH = $clog2(LAST_COUNT + 1);

  logic stop;
  logic gated_clk;
  logic [1:0] sync;
  logic [COUNT_WIDTH-1:0] count;
  logic [1:0] gain_sample;
  logic [1:0] steady;
  logic steady_clear;
  logic [2:0] steps;
  logic [2:0] sampled_steps;
  logic apply;

  function automatic logic [2:0] thermometer(logic [1:0] code);
    return {code[1] & code[0], code[1], code[1] | code[0]};
  endfunction

  assign pd_a = pd;
  assign {step3, step2, step1} = steps;

  // Clock gate
  // Only this OR input sees the free-running clock. Stop rises only with PD, which resets every
  // flop, or just after a gated edge while clk is still high, so every rising edge of gated_clk
  // is one of clk. A GAIN change can only make stop fall, and a fall just before clk rises leaves
  // gated_clk a short low pulse. That pulse is harmless because the clock stops only with every
  // flop but the GAIN sample at its next value, which is why apply is in stop too.
  assign stop = pd | (ready & ~hold & ~preset & steady[1] & ~apply);
  assign gated_clk = clk | stop;

  // Release synchroniser
  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) sync <= '0;
    else sync <= {sync[0], 1'b1};
  end

  // GAIN steady against the step lines
  // Any difference clears both flops at once and holds them clear, so the clock runs until the
  // step lines have matched GAIN for two edges. A GAIN pulse that ends between edges cannot raise
  // stop again on its own, and a clear released close to an edge reaches stop through the second
  // flop only, a clock later.
  assign steady_clear = pd | (thermometer({gain1, gain0}) != steps);

  always_ff @(posedge gated_clk or posedge steady_clear) begin
    if (steady_clear) steady <= '0;
    else steady <= {steady[0], 1'b1};
  end

  // GAIN sample and step lines
  // The sample is the synchroniser's first flop. The step lines take it on the next edge, which
  // is the edge that applies a new step.
  assign sampled_steps = thermometer(gain_sample);
  assign apply = sampled_steps != steps;

  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) begin
      gain_sample <= '0;
      steps <= '0;
    end else begin
      gain_sample <= {gain1, gain0};
      steps <= sampled_steps;
    end
  end

  // Hold, preset and ready timing
  // The count stands still while ready is high, so in the stopped state every flop but the GAIN
  // sample already holds its next value. An edge that applies a step after hold has fallen sets
  // the count back to where hold fell, so ready rises READY_DELAY edges after that edge.
  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) begin
      count <= '0;
      preset <= 1'b1;
      hold <= 1'b1;
      ready <= 1'b0;
    end else begin
      if (apply && !hold) count <= COUNT_WIDTH'(HOLD_CLOCKS);
      else if (sync[1] && !ready) count <= count + 1'b1;

      if (sync[1] && count == COUNT_WIDTH'(HOLD_CLOCKS - 1)) hold <= 1'b0;

      // Preset also falls with hold, for flops that came up with preset high past its count
      if (!hold || sync[1] && (count == COUNT_WIDTH'(PRESET_CLOCKS - 1) ||
                               count == COUNT_WIDTH'(HOLD_CLOCKS - 1))) preset <= 1'b0;

      if (hold || apply) ready <= 1'b0;
      else if (sync[1] && count == COUNT_WIDTH'(LAST_COUNT)) ready <= 1'b1;
    end
  end

endmodule
