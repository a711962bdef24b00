// ==========================================================================
// crivreg.sv - real-number model of the regulator loop
// ==========================================================================
`timescale 1ps / 1ps

// Forward Euler at a fixed 100 ps, a hundredth of the 100 MHz period: the
// model's fastest mode (near 40 MHz, at 5 mA) spans some 40 steps, and no
// time constant is taken under 2 ns (20 steps), so the step stays stable.
module crivreg #(
  parameter real DT = 100e-12            // s
) (
  input  logic clk,                      // one rising edge a step
  input  logic rst,                      // holds the start state, latches the load
  input  logic en_bias,                  // bias and both stages on
  input  logic en_reg,                   // loop released, soft start runs
  input  real  vin,                      // V, held between rising edges
  input  real  iload,                    // A, out of VOUT
  output real  vout,                     // V
  output logic bias_ok                   // bias started
);

  // fitted at one corner: _LO at 0.5 mA, _HI at 5 mA
`include "crivreg_params.svh"

  localparam real BETA = 7.0 / 17.0;     // divider R2 / (R1 + R2)
  localparam real TAU_FLOOR = 2e-9;      // s, keeps every pole 20 steps long

  function automatic real mix(input real lo, input real hi, input real w);
    return lo + w * (hi - lo);
  endfunction

  function automatic real clip01(input real x);
    return x < 0.0 ? 0.0 : (x > 1.0 ? 1.0 : x);
  endfunction

  function automatic real floor_tau(input real tau);
    return tau > TAU_FLOOR ? tau : TAU_FLOOR;
  endfunction

  // pass device: F = ln^2(1 + exp((VSG - VT) / 2nUT)), weak to strong inversion
  function automatic real pass_law(input real vsg);
    real l;
    l = $ln(1.0 + $exp((vsg - VT_PASS) / (2.0 * NUT_PASS)));
    return l * l;
  endfunction

  // ---- parameters at the load, latched with it, linear in between ----
  real vin_op, v1_op, vg_op, vout_op, vref_op, iload_op;
  real gm1, tau1, g1, c_v1, cm1;
  real gin1, cin1, gb1a, taub1a, gb1b, taub1b;
  real gm2, g2, c_vg, cm2, gin2, cin2, gb2a, taub2a, gb2b, taub2b;
  real gds, cgs, cgd, cdb, gmf, go, c_vo;
  real f_op;                             // pass law at the operating point
  // c_v1, c_vg, c_vo: all capacitance at the node
  always @(posedge clk) begin : at_load
    real w;                              // 0 at 0.5 mA, 1 at 5 mA
    if (rst) begin
      w = clip01((iload - ILOAD_OP_LO) / (ILOAD_OP_HI - ILOAD_OP_LO));
      // operating point
      vin_op   <= mix(VIN_OP_LO,    VIN_OP_HI,    w);
      v1_op    <= mix(V1_OP_LO,     V1_OP_HI,     w);
      vg_op    <= mix(VG_OP_LO,     VG_OP_HI,     w);
      vout_op  <= mix(VOUT_OP_LO,   VOUT_OP_HI,   w);
      vref_op  <= mix(VREF_OP_LO,   VREF_OP_HI,   w);
      iload_op <= mix(ILOAD_OP_LO,  ILOAD_OP_HI,  w);
      f_op     <= pass_law(mix(VIN_OP_LO - VG_OP_LO, VIN_OP_HI - VG_OP_HI, w));
      // stage 1
      gm1      <= mix(GM1_LO,       GM1_HI,       w);
      tau1     <= floor_tau(mix(TAU1_LO, TAU1_HI, w));
      g1       <= mix(G1_LO,        G1_HI,        w);
      c_v1     <= mix(C_V1_LO,      C_V1_HI,      w);
      cm1      <= mix(CM1_LO,       CM1_HI,       w);
      gin1     <= mix(GIN1_LO,      GIN1_HI,      w);
      cin1     <= mix(CIN1_LO,      CIN1_HI,      w);
      gb1a     <= mix(GB1A_LO,      GB1A_HI,      w);
      taub1a   <= floor_tau(mix(TAUB1A_LO, TAUB1A_HI, w));
      gb1b     <= mix(GB1B_LO,      GB1B_HI,      w);
      taub1b   <= floor_tau(mix(TAUB1B_LO, TAUB1B_HI, w));
      // stage 2
      gm2      <= mix(GM2_LO,       GM2_HI,       w);
      g2       <= mix(G2_LO,        G2_HI,        w);
      c_vg     <= mix(C_VG_LO,      C_VG_HI,      w);
      cm2      <= mix(CM2_LO,       CM2_HI,       w);
      gin2     <= mix(GIN2_LO,      GIN2_HI,      w);
      cin2     <= mix(CIN2_LO,      CIN2_HI,      w);
      gb2a     <= mix(GB2A_LO,      GB2A_HI,      w);
      taub2a   <= floor_tau(mix(TAUB2A_LO, TAUB2A_HI, w));
      gb2b     <= mix(GB2B_LO,      GB2B_HI,      w);
      taub2b   <= floor_tau(mix(TAUB2B_LO, TAUB2B_HI, w));
      // pass device, feedforward, output node
      gds      <= mix(GDS_LO,       GDS_HI,       w);
      cgs      <= mix(CGS_LO,       CGS_HI,       w);
      cgd      <= mix(CGD_LO,       CGD_HI,       w);
      cdb      <= mix(CDB_LO,       CDB_HI,       w);
      gmf      <= mix(GMF_LO,       GMF_HI,       w);
      go       <= mix(GO_LO,        GO_HI,        w);
      c_vo     <= mix(C_VO_LO,      C_VO_HI,      w);
    end
  end

  // ---- bias: BIAS_OK T_BIAS after EN_BIAS rises ----
  real t_on;                             // s, EN_BIAS high so far
  always @(posedge clk) begin : bias
    if (!en_bias)
      t_on <= 0.0;
    else if (rst)
      t_on <= T_BIAS;                    // enabled in reset: biased from the start
    else if (t_on < T_BIAS)
      t_on <= t_on + DT;
  end
  assign bias_ok = en_bias && t_on >= T_BIAS;

  // ---- state ----
  real v1, vg;                           // V
  real i1;                               // A, stage 1 output current
  real vb1a, vb1b, vb2a, vb2b;           // V, bias and mirror nodes lagging VIN
  real vin_last;                         // V, VIN one step ago
  real vref_ss;                          // V, stage 1's reference after the soft start

  // ---- node equations, then one forward-Euler step ----
  // Regulating (bias on, EN_REG high), small-signal: each stage current is a
  // deviation from the fitted operating point. The pass device alone is
  // large-signal, so that VOUT can start from 0 V. Otherwise the stages
  // rest at the operating point, VG is clamped to VIN, and with EN_REG low
  // the soft start is held at 0 V and VOUT discharged through R_DIS into
  // C_OFF, the node's own capacitance with the loop off.
  always @(posedge clk) begin : step
    logic on;
    real dvin, cmg, e, vo_next;
    real i_v1, i_vg, i_pass, i_vo;
    real r1, r2, r3;
    real di1, dvb1a, dvb1b, dvb2a, dvb2b, dv1, dvg, dvo, dvref;
    on = bias_ok && en_reg;
    // soft start: C dV/dt = (VREF - V) / R while EN_REG is high
    dvref = (vref_op - vref_ss) / TAU_SS;
    // pass current: its law at VSG, scaled to the operating point, and VSD
    i_pass = iload_op * pass_law(vin - vg) / f_op
           * (1.0 + gds / iload_op * ((vin - vout) - (vin_op - vout_op)));
    if (rst || !on) begin
      // stages at rest, bias and mirror nodes at VIN
      v1       <= v1_op;
      i1       <= 0.0;
      vb1a     <= vin;
      vb1b     <= vin;
      vb2a     <= vin;
      vb2b     <= vin;
      vin_last <= vin;
    end
    if (rst) begin
      vg       <= (en_bias && en_reg) ? vg_op : vin;
      vout     <= (en_bias && en_reg) ? vout_op : 0.0;
      vref_ss  <= en_reg ? vref_op : 0.0;
    end else if (!on) begin
      // pass gate at VIN (VG follows it a step late)
      i_vo = i_pass - iload - (en_reg ? 0.0 : vout / R_DIS);
      vo_next = vout + DT * i_vo / C_OFF;
      vg       <= vin;
      vout     <= vo_next > 0.0 ? vo_next : 0.0;
      vref_ss  <= en_reg ? vref_ss + DT * dvref : 0.0;
    end else begin
      dvin = (vin - vin_last) / DT;
      cmg  = cm2 + cgd;                  // Cm2 and the pass gate-drain, VG to VOUT
      // stage 1: gm1 on VFB - VREF_SS, through its folding-node pole
      e    = (BETA * vout - vref_ss) - (BETA * vout_op - vref_op);
      di1  = (gm1 * e - i1) / tau1;
      // VIN paths: bias and mirror nodes follow VIN with a lag; V1's takes
      // in the input pair's gates too, reached through the tail
      dvb1a = (vin - vb1a) / taub1a;
      dvb1b = (vin - vb1b) / taub1b;
      dvb2a = (vin - vb2a) / taub2a;
      dvb2b = (vin - vb2b) / taub2b;
      // currents into each node, capacitors aside
      i_v1   = i1 - g1 * (v1 - v1_op) + gin1 * (vin - vin_op)
             + gb1a * (vin - vb1a) + gb1b * (vin - vb1b);
      i_vg   = gm2 * (v1 - v1_op) - g2 * (vg - vg_op) + gin2 * (vin - vin_op)
             + gb2a * (vin - vb2a) + gb2b * (vin - vb2b);
      i_vo   = i_pass - gmf * (v1 - v1_op) - go * (vout - vout_op) - iload;
      // C dV/dt = I: VIN's own edges through Cin1, Cgs + Cin2 and Cdb
      r1 = i_v1 + cin1 * dvin;
      r2 = i_vg + (cgs + cin2) * dvin;
      r3 = i_vo + cdb * dvin;
      // VOUT first: Cm1 and Cm2 + Cgd carry part of V1's and VG's current
      dvo = (r3 + cm1 * r1 / c_v1 + cmg * r2 / c_vg)
          / (c_vo - cm1 * cm1 / c_v1 - cmg * cmg / c_vg);
      // a current load stops VOUT at 0 V, which then holds V1 and VG's far plates
      if (vout + DT * dvo < 0.0) dvo = -vout / DT;
      dv1 = (r1 + cm1 * dvo) / c_v1;
      dvg = (r2 + cmg * dvo) / c_vg;
      // forward Euler
      v1       <= v1   + DT * dv1;
      vg       <= vg   + DT * dvg;
      vout     <= vout + DT * dvo;
      vref_ss  <= vref_ss + DT * dvref;
      i1       <= i1   + DT * di1;
      vb1a     <= vb1a + DT * dvb1a;
      vb1b     <= vb1b + DT * dvb1b;
      vb2a     <= vb2a + DT * dvb2a;
      vb2b     <= vb2b + DT * dvb2b;
      vin_last <= vin;
    end
  end

endmodule
