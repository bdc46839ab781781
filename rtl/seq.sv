// Wake-up sequencer of the ALMA-TIA macro.
// PD resets every flop asynchronously, so in power-down pd_a, preset and hold are high and ready
// is low. After PD falls, two flops synchronise the release, then a counter holds hold high for
// 16 clocks (preset for the first 6) and raises ready READY_DELAY clocks after hold falls. The
// clock stops once ready is high with hold and preset low, so no logic switches afterwards. With
// no power-on reset, the flops also clear ready while hold is high and preset while hold is low,
// so any state that they come up in with PD low joins the sequence at the first clock edge.

module seq #(
  parameter int READY_DELAY = 14
) (
  input  logic clk,
  input  logic pd,
  output logic pd_a,
  output logic preset,
  output logic hold,
  output logic ready
);

  localparam int PRESET_CLOCKS = 6;
  localparam int HOLD_CLOCKS = 16;
  localparam int LAST_COUNT = HOLD_CLOCKS + READY_DELAY - 1;
  localparam int COUNT_WIDTH = $clog2(LAST_COUNT + 1);

  logic stop;
  logic gated_clk;
  logic [1:0] sync;
  logic [COUNT_WIDTH-1:0] count;

  assign pd_a = pd;

  // Clock gate
  // Only this OR input sees the free-running clock. Ready, hold and preset are flops of the
  // gated clock, so stop changes just after a rising edge while clk is still high, and PD only
  // sets stop or releases it. No runt high pulse can reach the flops.
  assign stop = pd | (ready & ~hold & ~preset);
  assign gated_clk = clk | stop;

  // Release synchroniser
  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) sync <= '0;
    else sync <= {sync[0], 1'b1};
  end

  // Hold, preset and ready timing
  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) begin
      count <= '0;
      preset <= 1'b1;
      hold <= 1'b1;
      ready <= 1'b0;
    end else begin
      if (sync[1]) count <= count + 1'b1;
      if (sync[1] && count == COUNT_WIDTH'(HOLD_CLOCKS - 1)) hold <= 1'b0;

      // Preset also falls with hold, for flops that came up with preset high past its count
      if (!hold || sync[1] && (count == COUNT_WIDTH'(PRESET_CLOCKS - 1) ||
                               count == COUNT_WIDTH'(HOLD_CLOCKS - 1))) preset <= 1'b0;

      if (hold) ready <= 1'b0;
      else if (sync[1] && count == COUNT_WIDTH'(LAST_COUNT)) ready <= 1'b1;
    end
  end

endmodule
