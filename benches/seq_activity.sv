// ==========================================================================
// seq_activity.sv - sequencer in ON at 10 MHz, VCD for power
// ==========================================================================
// Gate level, no delays. Reset, EN and BIAS_OK high, READY awaited, then
// 200 cycles of ON dumped to +vcd=PATH. Stops with $fatal without READY.
`timescale 1ns / 1ps

module seq_activity;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, bias_ok = 1'b0;
  wire  en_bias, en_reg, ready;
  string vcd;

  crivreg_seq dut (.CLK(clk), .RST_N(rst_n), .EN(en), .BIAS_OK(bias_ok),
                   .EN_BIAS(en_bias), .EN_REG(en_reg), .READY(ready));

  always #50 clk = ~clk;                 // 10 MHz

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "seq_activity: no +vcd=PATH");
    #520 rst_n = 1'b1;
    #1030 en = 1'b1;
    bias_ok = 1'b1;
    #30_000;
    if (ready !== 1'b1) $fatal(1, "seq_activity: no READY 30 us after EN");
    // from a falling edge: whole cycles of ON
    @(negedge clk);
    $dumpfile(vcd);
    $dumpvars(0, dut);
    #20_000;
    if (ready !== 1'b1 || en_reg !== 1'b1 || en_bias !== 1'b1)
      $fatal(1, "seq_activity: left ON while dumped");
    $display("seq_activity: 200 cycles of ON dumped");
    $finish;
  end

endmodule
