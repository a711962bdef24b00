* ==========================================================================
* modes.sp - wake-up and power-down at 0.5 mA for the enables' fit
* ==========================================================================
* model/run.py puts the header and netlist in place of the cell files.

.include spice/crivreg_core.spice
.include spice/crivreg.spice
.include benches/fixture.spice

.option method=gear reltol=1e-4

* supply through grid resistance
Vsup vsup 0 DC {vdd}
Rgrid vsup vin 0.5

* reference through its source impedance
Vref vrefs 0 0.35
XRref vrefs vref 0 rppd w=0.5u l=19.4u

Xdut vin vref vout 0 en_b en_r byp ok crivreg

* enables in sequence: EN_BIAS at tb, EN_REG at tr (24 cycles at 8 MHz
* later), both falling at tpd; 2 ns edges to vdd through 1 kOhm
.param tb=1u tr=4u tpd=24u
Vb nb 0 PWL(0 0 {tb} 0 {tb + 2n} {vdd} {tpd} {vdd} {tpd + 2n} 0)
Rb nb en_b 1k
Vr nr 0 PWL(0 0 {tr} 0 {tr + 2n} {vdd} {tpd} {vdd} {tpd + 2n} 0)
Rr nr en_r 1k
* BYPASS with READY, 192 cycles at 12 MHz after EN_REG
Vy ny 0 PWL(0 0 {tr + 16u} 0 {tr + 16u + 2n} {vdd} {tpd} {vdd} {tpd + 2n} 0)
Ry ny byp 1k
* BIAS_OK loaded as a synchroniser's input
Cok ok 0 5f

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink, 1:100, 0.5 mA
Iref 0 nsc DC 5u
Xsink nsnk nsc load_sink
Vload vout nsnk 0

* AC probe into VOUT, for the node's capacitance in power-down
Iac 0 vout DC 0 AC 1

.control
set num_threads=1
option sparse
save v(vin) v(en_b) v(en_r) v(ok) v(vout) v(xdut.xcore.vref_ss) i(vload)
* to 1 us after tpd; 5 ns steps at most: the discharge's time constant
* is some 40 ns
tran 5n 25u 0 5n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata modes.dat v(vin) v(en_b) v(en_r) v(ok) v(vout) v(xdut.xcore.vref_ss) i(vload)
* VOUT's own capacitance in power-down (the enables' sources at their
* t = 0 value, low), for the discharge: at 1 MHz the discharge device's
* conductance is the real part
ac lin 1 1meg 1meg
let coff = imag(1 / v(vout)) / (2 * pi * 1e6)
echo "coff $&coff"
.endc
.end
