// ==========================================================================
// seq_off_state.sv - sequencer's nets in OFF after power-down, VCD
// ==========================================================================
// Gate level, no delays, the pd bench's timing: RST_N released at 0.3 us,
// EN high at 0.5 us and low at 25 us in ON, CLK (10 MHz, rising at half
// cycles) held low from 26 us. BIAS_OK follows EN_BIAS 70 ns late. The nets
// of crivreg_seq alone go to +vcd=PATH at 32 us; $fatal without ON or OFF.
`timescale 1ns / 1ps

module seq_off_state;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, bias_ok = 1'b0;
  logic clk_run = 1'b1;
  wire  en_bias, en_reg, ready;
  string vcd;

  crivreg_seq dut (.CLK(clk), .RST_N(rst_n), .EN(en), .BIAS_OK(bias_ok),
                   .EN_BIAS(en_bias), .EN_REG(en_reg), .READY(ready));

  // 10 MHz, first edge at 50 ns
  always #50 clk = clk_run ? ~clk : 1'b0;

  // bias start-up and stop
  always @(en_bias) bias_ok <= #70 en_bias;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "seq_off_state: no +vcd=PATH");
    #300 rst_n = 1'b1;
    #200 en = 1'b1;
    #24_500;
    if (ready !== 1'b1 || en_reg !== 1'b1 || en_bias !== 1'b1)
      $fatal(1, "seq_off_state: not in ON 24.5 us after EN");
    en = 1'b0;
    // the last rising edge at 25.95 us
    #1000 clk_run = 1'b0;
    if (en_bias !== 1'b0 || en_reg !== 1'b0 || ready !== 1'b0)
      $fatal(1, "seq_off_state: not in OFF 1 us after EN low");
    #6000;
    if (clk !== 1'b0 || en_bias !== 1'b0 || en_reg !== 1'b0 || ready !== 1'b0 || bias_ok !== 1'b0)
      $fatal(1, "seq_off_state: left OFF with CLK held");
    $dumpfile(vcd);
    $dumpvars(1, dut);
    #1;
    $display("seq_off_state: OFF after power-down dumped at %0t ns", $time - 1);
    $finish;
  end

endmodule
