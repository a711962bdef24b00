* ==========================================================================
* function.sp - power-up through the sequencer, regulation, ripple
* ==========================================================================

.include spice/crivreg_core.spice
.include spice/crivreg.spice
.include spice/crivreg_macro.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ramp length, settable from outside
.param tramp=10u
.option method=gear reltol=1e-4

* supply: ramp, ripple, grid resistance
Vsup vsup0 0 PWL(0 0 {tramp} {vdd})
Vrip vsup vsup0 SIN(0 10m 100k {60u + max(0, tramp - 10u)})
Rgrid vsup vin 0.5
* timeline shift, read by the control section
Vtoff ntoff 0 {max(0, tramp - 10u)}

* reference through its source impedance
Vref vrefs 0 0.35
XRref vrefs vref 0 rppd w=0.5u l=19.4u

Xdut vin vref vout 0 en clk rst_n ready crivreg_macro

* SoC controls at VIN's level, 2 ns edges through 1 kOhm: EN high
* throughout; RST_N from the power-on reset, low until VIN passes 1.1 V;
* CLK 10 MHz, rising at half cycles after the release, from 1 us before it
* to 35 us (READY near 31 us), held low after. Each saves a run's time
* and changes no figure: in reset and in ON an edge changes no flop, and
* CLK drives no analog node.
.param tcyc=100n
.param trst={tramp * 1.1 / vdd}
.param tclk={max(0, trst - 10 * tcyc)}
.param tcs={35u + max(0, tramp - 10u)}
Vpclk pclk 0 PULSE(0 1 {tclk + tcyc / 2} 2n 2n {tcyc / 2 - 2n} {tcyc} {(tcs - tclk) / tcyc})
Vprst prst 0 PWL(0 0 {trst} 0 {trst + 2n} 1)
Vpen pen 0 DC 1
Xclk vin clk pclk soc_drive
Xrst vin rst_n prst soc_drive
Xen vin en pen soc_drive
* release time, read by the control section
Vtrst ntrst 0 {trst}

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink, 1:100, reference ramp 5 -> 50 uA
Iref 0 nsc PWL(0 5u {70u + max(0, tramp - 10u)} 5u {72u + max(0, tramp - 10u)} 50u)
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vout) v(vin) v(ready) v(xdut.bias_ok) v(xdut.en_bias) v(xdut.en_reg)
let toff = @vtoff[dc]
let tstop = 100u + toff
tran 10n $&tstop 0 50n
* uniform grid: a window's mean is a plain mean
linearize
let t = time - const.toff
let vo = v(vout)
* curve for the datasheet, into the run folder
set wr_singlescale
set wr_vecnames
let vin_v = v(vin)
let vout_v = vo
wrdata powerup.dat vin_v vout_v
let w1 = (t ge 55u) * (t le 60u)
let w2 = (t ge 90u) * (t le 100u)
let wup = t lt 55u
* first time above VIN/2, else 1 s
let hi = v(vin) gt 0.5
let tbias = vecmin(time + 1 - (v(xdut.en_bias) gt 0.5 * v(vin)) * hi)
let treg = vecmin(time + 1 - (v(xdut.en_reg) gt 0.5 * v(vin)) * hi)
let trdy = vecmin(time + 1 - (v(ready) gt 0.5 * v(vin)) * hi)
let okt = vecmin(time + 1 - (v(xdut.bias_ok) gt 0.5 * v(vin)) * hi)
let trel = @vtrst[dc]
let tok_us = 1e6 * okt
let bias_us = 1e6 * tbias
let reg_us = 1e6 * treg
let ready_us = 1e6 * trdy
echo "EN_BIAS at $&bias_us us, BIAS_OK at $&tok_us us, EN_REG at $&reg_us us, READY at $&ready_us us"
* the sequencer acted only after the release, and reached ON
if (tbias gt trel) & (treg gt tbias) & (trdy lt 1)
  if (mean(w1) gt 0) & (mean(w2) gt 0) & (mean(wup) gt 0)
    let err_mv = 1e3 * vecmax(abs(vo - 0.85) * (w1 + w2))
    echo "vout_err_mv = $&err_mv"
    let vfin = mean(vo * w1) / mean(w1)
    if abs(vfin - 0.85) lt 0.085
      let out = (abs(vo - vfin) gt 0.01 * vfin) * (t lt 60u)
      let t_start_us = 1e6 * vecmax(time * out)
      echo "t_start_us = $&t_start_us"
      let vout_peak_mv = 1e3 * vecmax(vo * wup)
      echo "vout_peak_mv = $&vout_peak_mv"
    end
  end
else
  echo "the sequencer did not run its power-up: no figure"
end
.endc
.end
