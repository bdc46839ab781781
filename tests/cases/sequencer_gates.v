module seq(clk, pd, pd_a, preset, hold, ready);
  input clk;
  input pd;
  output pd_a;
  output preset;
  output hold;
  output ready;
  wire gated_clk;
  wire _0_;
  sg13g2_inv_1 _1_ (.A(pd), .Y(_0_));
  sg13g2_or2_1 _2_ (.A(clk), .B(ready), .X(gated_clk));
  sg13g2_dfrbpq_1 _3_ (.CLK(gated_clk), .D(_0_), .Q(hold), .RESET_B(_0_));
  sg13g2_dfrbpq_1 _4_ (.CLK(gated_clk), .D(hold), .Q(ready), .RESET_B(_0_));
  sg13g2_buf_2 _5_ (.A(pd), .X(pd_a));
  sg13g2_buf_2 _6_ (.A(hold), .X(preset));
endmodule
