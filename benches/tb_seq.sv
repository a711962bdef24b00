// ==========================================================================
// tb_seq.sv - sequencer around the regulator model, self-checking
// ==========================================================================
// Prints every miss as "seq: miss ..." and, at the end, "seq_failures = N".
// Plusargs: +seed=N [20261225].
`timescale 1ps / 1ps

module tb_seq;

  // ---- clocks ----
  localparam longint MDL_HALF_PS = 50;   // model step 100 ps
  logic mclk = 1'b0;
  always #(MDL_HALF_PS) mclk = ~mclk;

  longint period_ps = 100_000;           // sequencer clock, 10 MHz
  logic   clk_run = 1'b1;
  logic   sclk = 1'b0;
  always begin
    #(period_ps / 2);
    if (clk_run) sclk = ~sclk;
  end

  // ---- sequencer and model ----
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic en_bias, en_reg, ready, bias_ok;
  logic mrst = 1'b1;
  logic ok_hold = 1'b0;                  // a slow bias start, imposed
  wire  ok_seq = bias_ok & ~ok_hold;
  real  vin, iload = 0.5e-3, vout;

  crivreg_seq seq (.CLK(sclk), .RST_N(rst_n), .EN(en), .BIAS_OK(ok_seq),
                   .EN_BIAS(en_bias), .EN_REG(en_reg), .READY(ready));
  crivreg #(.DT(100e-12)) dut (.clk(mclk), .rst(mrst), .vin(vin), .iload(iload),
                               .en_bias(en_bias), .en_reg(en_reg), .bias_ok(bias_ok), .vout(vout));

  // ---- misses ----
  int    failures = 0;
  string case_name = "start";
  task automatic miss(input string msg);
    failures++;
    $display("seq: miss in %s at %0.3f us: %s", case_name, $realtime * 1e-6, msg);
  endtask

  // ---- seeded phases: xorshift32 ----
  int unsigned rng = 32'd20261225;
  function automatic real uniform();
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return real'(rng) / 4294967296.0;
  endfunction

  // ---- cycle count and event stamps ----
  longint ncyc = 0;
  always @(posedge sclk) ncyc++;

  logic   armed = 1'b0;                  // checks on once reset has been seen
  longint c_bias = -1, c_reg = -1, c_ok = -1, c_enfall = -1;
  real    t_enfall = -1.0;

  // outputs known, and the state's order
  always @(en_bias or en_reg or ready) if (armed) begin
    if ($isunknown({en_bias, en_reg, ready}))
      miss("an output is unknown");
    else if (en_reg && !en_bias)
      miss("EN_REG high with EN_BIAS low");
    else if (ready && !en_reg)
      miss("READY high with EN_REG low");
  end

  always @(posedge ok_seq) c_ok = ncyc;
  always @(negedge en) begin
    c_enfall = ncyc;
    t_enfall = $realtime;
  end

  // BIAS at least 24 cycles and BIAS_OK through two flops
  always @(posedge en_bias) if (armed) c_bias = ncyc;
  always @(posedge en_reg) if (armed) begin
    c_reg = ncyc;
    if (c_reg - c_bias < 24)
      miss($sformatf("BIAS lasted %0d cycles, under 24", c_reg - c_bias));
    if (!ok_seq || c_ok < c_bias || c_reg - c_ok < 3)
      miss("EN_REG rose before BIAS_OK had passed two flops");
  end

  // RAMP exactly 192 cycles
  always @(posedge ready) if (armed) begin
    if (ncyc - c_reg != 192)
      miss($sformatf("RAMP lasted %0d cycles, not 192", ncyc - c_reg));
  end

  // enables fall within 5 cycles of EN falling (reset aside)
  always @(negedge en_bias) if (armed && rst_n) begin
    if (c_enfall < 0 || ncyc - c_enfall > 5)
      miss($sformatf("EN_BIAS fell %0d cycles after EN", ncyc - c_enfall));
  end

  // ---- VOUT record, one sample a 10 ns ----
  real vrec[$];
  real trec[$];
  logic recording = 1'b0;
  always #10_000 if (recording) begin
    vrec.push_back(vout);
    trec.push_back($realtime);
  end

  // ---- helpers ----
  task automatic cycles(input int n);
    repeat (n) @(posedge sclk);
  endtask

  // wait a fraction of a cycle after the next edge
  task automatic at_phase(input real phase);
    @(posedge sclk);
    #(longint'(phase * real'(period_ps)));
  endtask

  task automatic expect_outputs(input logic [2:0] want, input string what);
    if ({ready, en_reg, en_bias} !== want)
      miss($sformatf("%s: READY EN_REG EN_BIAS %b, expected %b", what,
                     {ready, en_reg, en_bias}, want));
  endtask

  // power-down from any state: EN low, then 3 us for the discharge
  task automatic power_down();
    at_phase(uniform());
    en = 1'b0;
    cycles(6);
    expect_outputs(3'b000, "power-down");
    #3_000_000;
  endtask

  // EN high at a random phase, READY awaited; returns READY's time
  task automatic wake(output real t_ready);
    longint limit;
    at_phase(uniform());
    en = 1'b1;
    limit = ncyc + 5 + 24 + 192 + 200;
    while (!ready && ncyc < limit) @(posedge sclk or posedge ready);
    if (!ready) miss("no READY");
    t_ready = $realtime;
  endtask

  // READY only after VOUT within 1 %, by at least 2 us; VOUT stays so
  task automatic wake_checked(input real freq_mhz);
    real t_ready, t_in, vfin;
    int  n;
    case_name = $sformatf("wake at %0.0f MHz", freq_mhz);
    period_ps = longint'(1e6 / freq_mhz);
    vrec.delete();
    trec.delete();
    recording = 1'b1;
    wake(t_ready);
    #10_000_000;
    recording = 1'b0;
    vfin = vout;
    if (vfin < 0.80 || vfin > 0.90)
      miss($sformatf("VOUT %0.4f V after wake-up", vfin));
    t_in = trec[0];
    for (n = 0; n < vrec.size(); n++) begin
      if (trec[n] <= t_ready && (vrec[n] - vfin > 0.01 * vfin || vfin - vrec[n] > 0.01 * vfin))
        t_in = trec[n];
      if (trec[n] > t_ready && (vrec[n] - vfin > 0.01 * vfin || vfin - vrec[n] > 0.01 * vfin)) begin
        miss("VOUT left 1 % after READY");
        break;
      end
    end
    if (t_ready - t_in < 2e6)
      miss($sformatf("READY only %0.2f us after VOUT within 1 %%", (t_ready - t_in) * 1e-6));
    $display("seq: %s, READY %0.2f us after VOUT within 1 %%", case_name, (t_ready - t_in) * 1e-6);
    case_name = $sformatf("power-down at %0.0f MHz", freq_mhz);
    power_down();
    if (vout > 0.05)
      miss($sformatf("VOUT %0.3f V 3 us after power-down", vout));
  endtask

  // an EN pulse of w cycles at a random phase, high from OFF or low from ON
  task automatic pulse(input int w, input logic high);
    real    phase;
    logic   acted;
    real    t_ready;
    phase = uniform();
    case_name = $sformatf("%s pulse of %0d cycles, phase %0.3f", high ? "high" : "low", w, phase);
    at_phase(phase);
    en = high;
    #(longint'(w) * period_ps);
    en = ~high;
    acted = 1'b0;
    repeat (8) begin
      @(posedge sclk);
      if (high ? en_bias : !en_bias) acted = 1'b1;
    end
    if (w < 2 && acted) miss("acted on");
    if (w >= 3 && !acted) miss("not acted on");
    if (high && acted) begin
      cycles(6);
      expect_outputs(3'b000, "after the pulse");
      #3_000_000;
    end
    if (!high && acted) begin
      #3_000_000;
      wake(t_ready);
    end
    if (!high && !acted) expect_outputs(3'b111, "after the pulse");
  endtask

  // abort at n cycles into a state, then a full wake-up from OFF
  task automatic abort(input string state, input int n);
    real t_ready;
    longint c0;
    case_name = {"abort in ", state};
    at_phase(uniform());
    en = 1'b1;
    if (state == "BIAS") @(posedge en_bias); else @(posedge en_reg);
    cycles(n);
    at_phase(uniform());
    en = 1'b0;
    cycles(6);
    expect_outputs(3'b000, "after the abort");
    #3_000_000;
    c0 = ncyc;
    wake(t_ready);
    if (c_bias < c0) miss("the restart did not pass through BIAS");
    power_down();
  endtask

  // RST_N low in one state: outputs low with no clock edge, then a clean restart
  task automatic reset_in(input string state);
    real t_ready;
    case_name = {"reset in ", state};
    if (state != "OFF") begin
      at_phase(uniform());
      en = 1'b1;
      if (state == "BIAS") @(posedge en_bias);
      if (state == "RAMP") begin
        @(posedge en_reg);
        cycles(40);
      end
      if (state == "ON") @(posedge ready);
    end
    at_phase(0.25);
    rst_n = 1'b0;
    #1_000;
    expect_outputs(3'b000, "1 ns after RST_N fell");
    #3_000_000;
    expect_outputs(3'b000, "held in reset");
    at_phase(uniform());
    rst_n = 1'b1;
    if (state != "OFF") begin
      wake(t_ready);
      power_down();
    end
  endtask

  // CLK stopped in one state: outputs and VOUT hold
  task automatic clock_stop(input string state);
    logic [2:0] held;
    real v0;
    real t_ready;
    case_name = {"CLK stopped in ", state};
    at_phase(uniform());
    en = 1'b1;
    if (state == "BIAS") @(posedge en_bias);
    if (state == "RAMP") @(posedge en_reg);
    if (state == "ON") wait (ready);
    #1_000;
    held = {ready, en_reg, en_bias};
    v0 = vout;
    clk_run = 1'b0;
    #20_000_000;
    expect_outputs(held, "after 20 us without CLK");
    if (state == "ON" && (vout - v0 > 0.01 * v0 || v0 - vout > 0.01 * v0))
      miss($sformatf("VOUT moved from %0.4f to %0.4f V without CLK", v0, vout));
    clk_run = 1'b1;
    if (state != "ON") wake(t_ready);
    power_down();
  endtask

  // BIAS_OK held low for 3 us after EN_BIAS, freed at a random phase
  task automatic late_bias_ok();
    real t_ready;
    case_name = "late BIAS_OK";
    ok_hold = 1'b1;
    at_phase(uniform());
    en = 1'b1;
    @(posedge en_bias);
    #3_000_000;
    expect_outputs(3'b001, "BIAS_OK held low");
    at_phase(uniform());
    ok_hold = 1'b0;
    wake(t_ready);
    power_down();
  endtask

  // ---- cases ----
  initial begin : cases
    int seed;
    real t_ready;
    seed = rng;
    if ($value$plusargs("seed=%d", seed)) rng = seed;
    if (rng == 0) rng = 1;
    vin = dut.VIN_OP_LO;                 // the corner's supply at 0.5 mA
    #1_000;
    mrst = 1'b0;
    // first reset: both enables low at once, released on a clock
    #1_000_000;
    armed = 1'b1;
    expect_outputs(3'b000, "in the first reset");
    at_phase(uniform());
    rst_n = 1'b1;
    cycles(4);

    wake_checked(8.0);
    wake_checked(10.0);
    wake_checked(12.0);

    period_ps = 100_000;
    repeat (8) pulse(1, 1'b1);
    repeat (8) pulse(2, 1'b1);
    repeat (8) pulse(3, 1'b1);
    case_name = "wake for low pulses";
    wake(t_ready);
    repeat (8) pulse(1, 1'b0);
    repeat (8) pulse(2, 1'b0);
    repeat (8) pulse(3, 1'b0);
    power_down();

    repeat (4) late_bias_ok();

    abort("BIAS", 5);
    abort("RAMP", 60);

    reset_in("OFF");
    reset_in("BIAS");
    reset_in("RAMP");
    reset_in("ON");

    clock_stop("BIAS");
    clock_stop("RAMP");
    clock_stop("ON");

    $display("seq: seed %0d, %0d cycles", seed, ncyc);
    $display("seq_failures = %0d", failures);
    $finish;
  end

endmodule
