module kumrel_ctrl(clk, enable, rst_n, gated_clk);
  input clk;
  input enable;
  input rst_n;
  output gated_clk;
  wire enable_latched;
  sky130_fd_sc_hd__dlrtp_1 _1_ (
    .D(enable),
    .GATE(clk),
    .Q(enable_latched),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__nand2b_1 _2_ (
    .A_N(clk),
    .B(enable_latched),
    .Y(gated_clk)
  );
endmodule
