// One-vector wrapper of the unit controller for ngspice d_cosim.

module kumrel_ctrl_cosim (
  input  logic [5:0]  inputs,   // clk, rst_n, lo, mid, hi, sat from bit 5 down
  output logic [16:0] outputs   // half, then en[15:0]
);

  kumrel_ctrl controller (
    .clk   (inputs[5]),
    .rst_n (inputs[4]),
    .lo    (inputs[3]),
    .mid   (inputs[2]),
    .hi    (inputs[1]),
    .sat   (inputs[0]),
    .en    (outputs[15:0]),
    .half  (outputs[16])
  );

endmodule
