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
//   +iload_file=PATH load record, lines "time_s iload_A", 0 to 10 mA, read as
//                    a VIN record is (below); in place of +iload_ma and +step_ma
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
  string vin_file, vout_file, iload_file;
  integer fin, fout, fload;

  // ---- VIN and load records: the two lines around the present time ----
  real    t0, v0, t1, v1;
  logic   more;
  integer lineno;
  real    lt0, li0, lt1, li1;
  logic   lmore;
  integer llineno;

  // one number filling the whole field; Verilator counts a field that
  // ends the string as -1, Icarus as 1, so the count is taken as non-zero
  task automatic to_real(input string field, output real x, output logic ok);
    string  rest;
    integer n;
    rest = "";
    n = $sscanf(field, "%f%s", x, rest);
    ok = n != 0 && rest == "";
  endtask

  // next "time value" line of a record into (tb, vb), the last one into
  // (ta, va); more = 0 at the end of the file
  task automatic next_pair(input integer fd, input string path, input string what, inout integer n,
                           inout real ta, inout real va, inout real tb, inout real vb, output logic more);
    real    t, v;
    integer got;
    string  line, a, b, c;
    logic   ok_t, ok_v;
    more = 1'b0;
    while (!$feof(fd)) begin
      line = "";
      got = $fgets(line, fd);
      if (got == 0) break;
      n = n + 1;
      a = "";
      b = "";
      c = "";
      got = $sscanf(line, "%s %s %s", a, b, c);
      // blank lines and comments
      if (a == "" || a.substr(0, 0) == "#") continue;
      to_real(a, t, ok_t);
      to_real(b, v, ok_v);
      if (b == "" || c != "" || !ok_t || !ok_v)
        $fatal(1, "tb_crivreg: %s line %0d is not 'time_s %s': %s", path, n, what, line);
      if (t <= tb)
        $fatal(1, "tb_crivreg: %s line %0d: time %g does not rise", path, n, t);
      ta = tb;
      va = vb;
      tb = t;
      vb = v;
      more = 1'b1;
      break;
    end
  endtask

  task automatic next_line();
    next_pair(fin, vin_file, "vin_V", lineno, t0, v0, t1, v1, more);
  endtask

  task automatic next_load();
    next_pair(fload, iload_file, "iload_A", llineno, lt0, li0, lt1, li1, lmore);
    if (lmore && (li1 < 0.0 || li1 > 10e-3))
      $fatal(1, "tb_crivreg: %s line %0d: load %g A is outside 0 to 10 mA", iload_file, llineno, li1);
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
    if (iload_file != "") begin
      while (lmore && t >= lt1) next_load();
      if (t <= lt0) iload = li0;
      else if (t >= lt1) iload = li1;
      else iload = li0 + (li1 - li0) * (t - lt0) / (lt1 - lt0);
    end else begin
      x = (t_us - step_us) / edge_us;
      x = x < 0.0 ? 0.0 : (x > 1.0 ? 1.0 : x);
      iload = 1e-3 * (iload_ma + x * (step_ma - iload_ma));
    end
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
    if (!$value$plusargs("iload_file=%s", iload_file)) iload_file = "";
    if (iload_ma < 0.5 || iload_ma > 5.0) $fatal(1, "tb_crivreg: +iload_ma=%g is outside 0.5 to 5", iload_ma);
    if (step_ma < 0.5 || step_ma > 5.0) $fatal(1, "tb_crivreg: +step_ma=%g is outside 0.5 to 5", step_ma);
    if (sample_ns <= 0.0 || stop_us <= 0.0 || freq_hz <= 0.0 || edge_us <= 0.0)
      $fatal(1, "tb_crivreg: +sample_ns, +stop_us, +freq_hz and +edge_us must be positive");
    if (iload_file != "") begin
      fload = $fopen(iload_file, "r");
      if (fload == 0) $fatal(1, "tb_crivreg: cannot read %s", iload_file);
      llineno = 0;
      lt1 = -1.0e300;
      next_load();
      if (!lmore) $fatal(1, "tb_crivreg: %s holds no 'time_s iload_A' line", iload_file);
      lt0 = lt1;
      li0 = li1;
    end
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
