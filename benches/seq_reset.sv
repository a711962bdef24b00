// ==========================================================================
// seq_reset.sv - crivreg_seq reset with unknown inputs
// ==========================================================================
// Runs on the RTL or on a gate-level netlist of the same module. Prints
// reset_unknown = N, N the outputs read as X or Z at the clock samples.
`timescale 1ns / 1ps
module seq_reset;

  localparam real T = 100.0;             // CLK 10 MHz

  logic CLK, RST_N, EN, BIAS_OK;
  wire  EN_BIAS, EN_REG, READY;
  crivreg_seq dut (.*);

  // ---- clock: unknown, stopped or running ----
  logic run = 1'b0;
  logic clk_x = 1'b1;
  logic clk_q = 1'b1;                    // rises at each multiple of T
  always #(T / 2) clk_q = ~clk_q;
  always_comb CLK = clk_x ? 1'bx : (run ? clk_q : 1'b0);

  // ---- samples: each period, 10 ns before CLK rises ----
  wire [2:0] outs = {READY, EN_REG, EN_BIAS};
  logic checking = 1'b0;
  int samples = 0, unknown = 0;
  int ready_seen = 0;
  always begin
    #(T - 10.0);
    if (checking) begin
      samples++;
      for (int i = 0; i < 3; i++)
        if ($isunknown(outs[i])) unknown++;
      if (READY === 1'b1) ready_seen++;
    end
    #10.0;
  end

  task automatic cycles(int n);
    #(n * T);
  endtask

  // reset from the unknown state: inputs X, CLK X, then stopped, running,
  // inputs known, release at a phase away from the edges
  task automatic reset_with_x;
    EN = 1'bx;
    BIAS_OK = 1'bx;
    #3.0 RST_N = 1'b0;
    checking = 1'b1;
    clk_x = 1'b1;
    cycles(3);
    clk_x = 1'b0;
    run = 1'b0;
    cycles(2);
    run = 1'b1;
    cycles(4);
    EN = 1'b0;
    BIAS_OK = 1'b0;
    cycles(3);
    #37.0 RST_N = 1'b1;
  endtask

  int ready_first;
  initial begin
    {RST_N, EN, BIAS_OK} = 3'bxxx;
    #20.0;
    // ---- power-up: reset with everything unknown ----
    reset_with_x();
    cycles(4);
    // ---- wake-up to ON ----
    EN = 1'b1;
    cycles(10);
    BIAS_OK = 1'b1;
    cycles(240);
    ready_first = ready_seen;
    // ---- reset from ON ----
    reset_with_x();
    cycles(4);
    EN = 1'b1;
    BIAS_OK = 1'b1;
    cycles(240);
    // ---- EN low: back to OFF ----
    EN = 1'b0;
    cycles(10);
    $display("seq_reset: %0d samples, %0d unknown outputs, READY high in %0d then %0d samples",
             samples, unknown, ready_first, ready_seen - ready_first);
    if (ready_first == 0 || ready_seen == ready_first || READY !== 1'b0 || EN_BIAS !== 1'b0)
      $display("seq_reset: error: the sequence did not reach ON and OFF again; the bench did not drive the design");
    else
      $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
