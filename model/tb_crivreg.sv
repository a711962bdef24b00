// ==========================================================================
// tb_crivreg.sv - VIN source and VOUT recorder for the model
// ==========================================================================
// Plusargs (defaults in brackets):
//   +vout_file=PATH  output, one line "time_s vin_V vout_V" a sample [none: required]
//   +iload_ma=X      load current, mA, 0.5 to 5 [0.5]
//   sine mode (no +vin_file):
//   +vin_v=X         VIN's DC level, V [the fitted operating point]
//   +amp_mv=X        sine amplitude, mV [10]
//   +freq_hz=X       sine frequency, Hz [100e3]
//   +stop_us=X       simulated time, us [300]
//   +sample_ns=X     output spacing, ns [10]
//   enables and load (either mode):
//   +en_bias_us=X    EN_BIAS rises at X us [high from the start]
//   +en_reg_us=X     EN_REG rises at X us [high from the start]
//   +off_us=X        both enables fall at X us [never]
//   +step_ma=X       load ramps to X mA, 0.5 to 5 [no step]
//   +step_us=X       the ramp's start, us [20]
//   +edge_us=X       the ramp's length, us [2]
//   file mode:
//   +vin_file=PATH   lines "time_s vin_V", times rising; blank lines and lines
//                    starting with # are skipped. VIN is linear between lines,
//                    the first value before the first time. The run ends at the
//                    last time, and writes one output line for each input line,
//                    VOUT taken at the first step at or after that time.
// With the enables high in reset the model starts at its fitted operating
// point, so VIN should stay near VIN_OP (the corner's supply less 0.5 ohm
// times the load); with them low it starts off, VOUT at 0 V. Each edge of
// BIAS_OK is printed as "tb_crivreg: bias_ok N at T s". A missing or
// garbled input stops the run with $fatal (non-zero exit).
// Build from model/tb_crivreg.sv and model/crivreg.sv, with a fit's
// crivreg_params.svh in DIR (a model bench run's folder, or model/params/
// CORNER for the committed sets): in Verilator with --binary --timing -IDIR
// --top-module tb_crivreg, in Icarus with -g2012 -IDIR -s tb_crivreg.
`timescale 1ps / 1ps

module tb_crivreg;

  localparam real    DT      = 100e-12;  // s, the model's step
  localparam longint HALF_PS = 50;       // half a step, ps
  localparam real    PI      = 3.14159265358979323846;

  logic clk;
  logic rst = 1'b1;
  logic en_bias, en_reg, bias_ok;
  real  vin, iload, vout;

  crivreg #(.DT(DT)) dut (.clk(clk), .rst(rst), .en_bias(en_bias), .en_reg(en_reg), .vin(vin),
                          .iload(iload), .vout(vout), .bias_ok(bias_ok));

  initial clk = 1'b0;
  always #(HALF_PS) clk = ~clk;

  // ---- settings ----
  real   iload_ma, vin_v, amp_mv, freq_hz, stop_us, sample_ns;
  real   en_bias_us, en_reg_us, off_us, step_ma, step_us, edge_us;
  string vin_file, vout_file;
  integer fin, fout;

  // ---- VIN record: the two lines around the present time ----
  real    t0, v0, t1, v1;
  logic   more;
  integer lineno;
  string  line;

  // one number filling the whole field; Verilator counts a field that
  // ends the string as -1, Icarus as 1, so the count is taken as non-zero
  task automatic to_real(input string field, output real x, output logic ok);
    string  rest;
    integer n;
    rest = "";
    n = $sscanf(field, "%f%s", x, rest);
    ok = n != 0 && rest == "";
  endtask

  // next "time vin" line into (t1, v1), the last one into (t0, v0);
  // more = 0 at the end of the file
  task automatic next_line();
    real    t, v;
    integer got;
    string  a, b, c;
    logic   ok_t, ok_v;
    more = 1'b0;
    while (!$feof(fin)) begin
      line = "";
      got = $fgets(line, fin);
      if (got == 0) break;
      lineno = lineno + 1;
      a = "";
      b = "";
      c = "";
      got = $sscanf(line, "%s %s %s", a, b, c);
      // blank lines and comments
      if (a == "" || a.substr(0, 0) == "#") continue;
      to_real(a, t, ok_t);
      to_real(b, v, ok_v);
      if (b == "" || c != "" || !ok_t || !ok_v)
        $fatal(1, "tb_crivreg: %s line %0d is not 'time_s vin_V': %s", vin_file, lineno, line);
      if (t <= t1)
        $fatal(1, "tb_crivreg: %s line %0d: time %g does not rise", vin_file, lineno, t);
      t0 = t1;
      v0 = v1;
      t1 = t;
      v1 = v;
      more = 1'b1;
      break;
    end
  endtask

  function automatic real sine_vin(input real t);
    return vin_v + 1e-3 * amp_mv * $sin(2.0 * PI * freq_hz * t);
  endfunction

  // enables and load at time t (s)
  task automatic drive(input real t);
    real t_us, x;
    t_us = 1e6 * t;
    en_bias = t_us >= en_bias_us && t_us < off_us;
    en_reg  = t_us >= en_reg_us && t_us < off_us;
    x = (t_us - step_us) / edge_us;
    x = x < 0.0 ? 0.0 : (x > 1.0 ? 1.0 : x);
    iload = 1e-3 * (iload_ma + x * (step_ma - iload_ma));
  endtask

  always @(bias_ok)
    if (!rst) $display("tb_crivreg: bias_ok %0d at %.9e s", bias_ok, $realtime * 1e-12);

  real t, t_next, t_stop;
  initial begin
    if (!$value$plusargs("iload_ma=%f", iload_ma)) iload_ma = 0.5;
    if (!$value$plusargs("amp_mv=%f", amp_mv)) amp_mv = 10.0;
    if (!$value$plusargs("freq_hz=%f", freq_hz)) freq_hz = 100e3;
    if (!$value$plusargs("stop_us=%f", stop_us)) stop_us = 300.0;
    if (!$value$plusargs("sample_ns=%f", sample_ns)) sample_ns = 10.0;
    if (!$value$plusargs("vout_file=%s", vout_file)) $fatal(1, "tb_crivreg: +vout_file= is required");
    if (!$value$plusargs("vin_file=%s", vin_file)) vin_file = "";
    if (!$value$plusargs("en_bias_us=%f", en_bias_us)) en_bias_us = -1.0;
    if (!$value$plusargs("en_reg_us=%f", en_reg_us)) en_reg_us = -1.0;
    if (!$value$plusargs("off_us=%f", off_us)) off_us = 1e300;
    if (!$value$plusargs("step_ma=%f", step_ma)) step_ma = iload_ma;
    if (!$value$plusargs("step_us=%f", step_us)) step_us = 20.0;
    if (!$value$plusargs("edge_us=%f", edge_us)) edge_us = 2.0;
    if (iload_ma < 0.5 || iload_ma > 5.0) $fatal(1, "tb_crivreg: +iload_ma=%g is outside 0.5 to 5", iload_ma);
    if (step_ma < 0.5 || step_ma > 5.0) $fatal(1, "tb_crivreg: +step_ma=%g is outside 0.5 to 5", step_ma);
    if (sample_ns <= 0.0 || stop_us <= 0.0 || freq_hz <= 0.0 || edge_us <= 0.0)
      $fatal(1, "tb_crivreg: +sample_ns, +stop_us, +freq_hz and +edge_us must be positive");
    drive(0.0);
    fout = $fopen(vout_file, "w");
    if (fout == 0) $fatal(1, "tb_crivreg: cannot write %s", vout_file);

    // ---- reset: the model latches the load, then takes its operating point ----
    vin = 0.0;
    @(negedge clk);
    if (!$value$plusargs("vin_v=%f", vin_v)) vin_v = dut.vin_op;
    if (vin_file != "") begin
      fin = $fopen(vin_file, "r");
      if (fin == 0) $fatal(1, "tb_crivreg: cannot read %s", vin_file);
      lineno = 0;
      t1 = -1.0e300;
      next_line();
      if (!more) $fatal(1, "tb_crivreg: %s holds no 'time_s vin_V' line", vin_file);
      if (t1 < 0.0) $fatal(1, "tb_crivreg: %s starts before time 0", vin_file);
      t0 = t1;
      v0 = v1;
      vin = v1;
    end else begin
      vin = sine_vin(0.0);
    end
    repeat (2) @(negedge clk);
    rst = 1'b0;

    // ---- run: VIN set at each falling edge, the model steps at the rising one ----
    t_next = 0.0;
    t_stop = 1e-6 * stop_us;
    forever begin
      @(negedge clk);
      t = $realtime * 1e-12;
      drive(t);
      if (vin_file != "") begin
        // answer each input line whose time has come
        while (t >= t1) begin
          $fwrite(fout, "%.9e %.9e %.9e\n", t1, v1, vout);
          next_line();
          if (!more) begin
            $fclose(fout);
            $finish;
          end
        end
        vin = t <= t0 ? v0 : v0 + (v1 - v0) * (t - t0) / (t1 - t0);
      end else begin
        vin = sine_vin(t);
        if (t >= t_next) begin
          $fwrite(fout, "%.9e %.9e %.9e\n", t, vin, vout);
          t_next = t_next + 1e-9 * sample_ns;
        end
        if (t >= t_stop) begin
          $fclose(fout);
          $finish;
        end
      end
    end
  end

endmodule
