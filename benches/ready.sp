* ==========================================================================
* ready.sp - READY against VOUT settling, 12 MHz
* ==========================================================================

.include spice/crivreg_core.spice
.include spice/crivreg.spice
.include spice/crivreg_macro.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4

* supply through grid resistance
Vsup vsup 0 DC {vdd}
Rgrid vsup vin 0.5

* reference through its source impedance
Vref vrefs 0 0.35
XRref vrefs vref 0 rppd w=0.5u l=19.4u

Xdut vin vref vout 0 en clk rst_n ready crivreg_macro

* SoC controls at VIN's level, 2 ns edges through 1 kOhm, 12 MHz (the
* shortest RAMP), rising at half cycles: RST_N released at 0.3 us, EN
* high at 0.5 us
.param tcyc={1 / 12meg}
.param ten=0.5u
Vpclk pclk 0 PULSE(0 1 {tcyc / 2} 2n 2n {tcyc / 2 - 2n} {tcyc})
Vprst prst 0 PWL(0 0 0.3u 0 {0.3u + 2n} 1)
Vpen pen 0 PWL(0 0 {ten} 0 {ten + 2n} 1)
Xclk vin clk pclk soc_drive
Xrst vin rst_n prst soc_drive
Xen vin en pen soc_drive
* time read by the control section
Vten nten 0 {ten}

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink at 0.5 mA
Iref 0 nsc DC 5u
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vout) v(vin) v(ready) v(xdut.en_reg)
tran 10n 20u 0 20n
linearize
let t = time
let vo = v(vout)
let te = @vten[dc]
* first time above VIN/2, else 1 s
let treg = vecmin(t + 1 - (v(xdut.en_reg) gt 0.5 * v(vin)))
let trdy = vecmin(t + 1 - (v(ready) gt 0.5 * v(vin)))
let wfin = t ge 19u
if (treg gt te) & (trdy gt treg) & (trdy lt 19u) & (mean(wfin) gt 0)
  let reg_us = 1e6 * (treg - te)
  let ready_us = 1e6 * (trdy - te)
  echo "from EN: EN_REG $&reg_us us, READY $&ready_us us"
  let vfin = mean(vo * wfin) / mean(wfin)
  echo "final VOUT $&vfin V"
  if abs(vfin - 0.85) lt 0.085
    * last time outside 1 %, to the end of the run
    let out = (abs(vo - vfin) gt 0.01 * vfin) * (t ge te)
    let tset = vecmax(t * out)
    let set_us = 1e6 * (tset - te)
    echo "VOUT within 1 % $&set_us us after EN"
    let ready_margin_us = 1e6 * (trdy - tset)
    echo "ready_margin_us = $&ready_margin_us"
  end
else
  echo "the sequencer did not run its wake-up: no figure"
end
.endc
.end
