* ==========================================================================
* crivreg_macro.spice - regulator and its power-up sequencer
* ==========================================================================
* EN, CLK, RST_N and READY are CMOS levels referred to VIN. The sequencer
* is its gate-level netlist in Icarus through d_cosim; its outputs reach the
* analog blocks through the kit's buffers as transistors from VIN and VSS.
.subckt crivreg_macro VIN VREF VOUT VSS EN CLK RST_N READY
Xana VIN VREF VOUT VSS EN_BIAS EN_REG BYPASS BIAS_OK crivreg

* ---- inputs: fractions of VIN ----
* One threshold at half VIN reads <= 0.3 VIN as 0 and >= 0.7 VIN as 1. A
* band between would pass X into the zero-delay cell models, whose flops
* then hold X. Floor of 0.1 V: no division by zero as VIN ramps.
BFCLK fclk VSS V = v(CLK, VSS) / max(v(VIN, VSS), 0.1)
BFRST frst VSS V = v(RST_N, VSS) / max(v(VIN, VSS), 0.1)
BFEN  fen  VSS V = v(EN, VSS) / max(v(VIN, VSS), 0.1)
BFOK  fok  VSS V = v(BIAS_OK, VSS) / max(v(VIN, VSS), 0.1)
AIN [%vd(fclk VSS) %vd(frst VSS) %vd(fen VSS) %vd(fok VSS)]
+   [dclk drst den dok] seq_in

* ---- sequencer: flow's netlist, kit's cell models ----
ASEQ [dclk drst den dok] [deb der drdy] seq_cosim

* ---- outputs at VIN's level into the kit's buffers ----
AOUT [deb der drdy] [neb ner nrdy] seq_out
BAEB aeb  VSS V = v(neb) * v(VIN, VSS)
BAER aer  VSS V = v(ner) * v(VIN, VSS)
BARY ardy VSS V = v(nrdy) * v(VIN, VSS)
* buf_2: sub-ns edges into about 40 fF of gates and wire
XBEB EN_BIAS aeb  VIN VSS sg13g2_buf_2
XBER EN_REG  aer  VIN VSS sg13g2_buf_2
XBRY READY   ardy VIN VSS sg13g2_buf_2
* soft-start bypass: READY's state, its own buffer
XBBY BYPASS  ardy VIN VSS sg13g2_buf_2

* estimated wire loads: sequencer to core and pass, pins
XCW1 EN_BIAS VSS cparasitic c=20f
XCW2 EN_REG  VSS cparasitic c=30f
XCW3 BIAS_OK VSS cparasitic c=20f
XCW8 BYPASS  VSS cparasitic c=20f
XCW4 CLK     VSS cparasitic c=10f
XCW5 EN      VSS cparasitic c=10f
XCW6 RST_N   VSS cparasitic c=10f
XCW7 READY   VSS cparasitic c=10f

* XSPICE's default delays of 1 ns each would shift every edge: inputs
* 10 ps; the sequencer's outputs 0.2 ns, its flops' clock to output
* (typical Liberty, light load); edges of 0.1 ns into the buffers
.model seq_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
.model seq_cosim d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/seq/crivreg_seq.vvp"]
.model seq_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
.ends crivreg_macro
