// ==========================================================================
// crivreg_seq_cosim.sv - sequencer netlist as two vectors for d_cosim
// ==========================================================================
// ngspice's Icarus bridge maps one input and one output vector in order,
// most significant bit first.
`timescale 1ns / 1ps
module crivreg_seq_cosim (
  input  wire [3:0] din,                 // CLK RST_N EN BIAS_OK
  output wire [2:0] dout                 // EN_BIAS EN_REG READY
);

  crivreg_seq u_seq (
    .CLK     (din[3]),
    .RST_N   (din[2]),
    .EN      (din[1]),
    .BIAS_OK (din[0]),
    .EN_BIAS (dout[2]),
    .EN_REG  (dout[1]),
    .READY   (dout[0])
  );

endmodule
