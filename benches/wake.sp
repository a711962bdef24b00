* ==========================================================================
* wake.sp - wake-up from power-down through the sequencer, 8 MHz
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

* SoC controls, 2 ns edges through 1 kOhm: RST_N released at 0.5 us, EN
* high at 2 us, between clock edges (8 MHz, rising at half cycles)
.param tcyc=125n
.param ten=2u
Vpclk pclk 0 PULSE(0 1 {tcyc / 2} 2n 2n {tcyc / 2 - 2n} {tcyc})
Vprst prst 0 PWL(0 0 0.5u 0 {0.5u + 2n} 1)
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
save v(vout) v(vin) v(vref) v(ready) v(xdut.bias_ok) v(xdut.en_bias) v(xdut.en_reg) i(vsup)
tran 10n 34u 0 20n
* VOUT's largest fall below its running peak from EN_REG rising, on the
* simulator's own time points: the RAMP edge's dip lasts some 10 ns
let rt = time
let rv = v(vout)
let rreg = v(xdut.en_reg) gt 0.5 * v(vin)
let nr = length(rt)
let k = 0
let rpk = -1
let rfall = 0
let rseen = 0
while k lt nr
  if rreg[k] gt 0
    let rseen = 1
    if rv[k] gt rpk
      let rpk = rv[k]
    end
    if (rpk - rv[k]) gt rfall
      let rfall = rpk - rv[k]
    end
  end
  let k = k + 1
end
* VREF pin's lowest from EN_BIAS rising, on the simulator's own points:
* DIS's falling edge couples a dip of about 1 ns into it
let rbias = vecmin(rt + 1 - (v(xdut.en_bias) gt 0.5 * v(vin)) * (v(vin) gt 0.5))
let rwake = rt ge rbias
let rdip = 1e3 * (0.35 - vecmin(v(vref) * rwake + (1 - rwake)))
* variables outlive the plot that linearize replaces
set rseen = $&rseen
set rfall = $&rfall
set rdip = $&rdip
linearize
let t = time
let vo = v(vout)
let te = @vten[dc]
* curve for the datasheet, into the run folder
set wr_singlescale
set wr_vecnames
let en_bias_v = v(xdut.en_bias)
let en_reg_v = v(xdut.en_reg)
let bias_ok_v = v(xdut.bias_ok)
let ready_v = v(ready)
let vout_v = vo
let vref_v = v(vref)
wrdata wake.dat en_bias_v en_reg_v bias_ok_v vout_v vref_v ready_v
* first time above VIN/2, else 1 s
let hi = v(vin) gt 0.5
let tbias = vecmin(t + 1 - (v(xdut.en_bias) gt 0.5 * v(vin)) * hi)
let treg = vecmin(t + 1 - (v(xdut.en_reg) gt 0.5 * v(vin)) * hi)
let trdy = vecmin(t + 1 - (v(ready) gt 0.5 * v(vin)) * hi)
let okt = vecmin(t + 1 - (v(xdut.bias_ok) gt 0.5 * v(vin)) * hi)
let wfin = (t ge 32u) * (t le 34u)
* the sequencer acted: EN_BIAS, EN_REG and READY rose after EN
if (tbias gt te) & (treg gt tbias) & (trdy lt 1) & (okt lt 1) & (mean(wfin) gt 0)
  let bias_us = 1e6 * (tbias - te)
  let reg_us = 1e6 * (treg - te)
  let ready_us = 1e6 * (trdy - te)
  echo "from EN: EN_BIAS $&bias_us us, EN_REG $&reg_us us, READY $&ready_us us"
  let bias_start_us = 1e6 * (okt - tbias)
  echo "bias_start_us = $&bias_start_us"
  let vfin = mean(vo * wfin) / mean(wfin)
  echo "final VOUT $&vfin V"
  if abs(vfin - 0.85) lt 0.085
    let out = (abs(vo - vfin) gt 0.01 * vfin) * (t ge te)
    let wake_time_us = 1e6 * (vecmax(t * out) - te)
    echo "wake_time_us = $&wake_time_us"
    let wake_peak_mv = 1e3 * vecmax(vo)
    echo "wake_peak_mv = $&wake_peak_mv"
    * the source is 0.35 V: the pin's dip is 0.35 V less its lowest
    let wake_vref_dip_mv = $rdip
    echo "wake_vref_dip_mv = $&wake_vref_dip_mv"
    if $rseen gt 0
      let wake_monotonic_mv = 1e3 * $rfall
      echo "wake_monotonic_mv = $&wake_monotonic_mv"
    end
  end
  * BIAS: from EN_BIAS rising to EN_REG rising
  let wb = (t ge tbias) * (t lt treg)
  let bias_vout_mv = 1e3 * vecmax(abs(vo) * wb)
  echo "bias_vout_mv = $&bias_vout_mv"
  * VIN current in BIAS: every branch is a mirror of the bias; its final
  * value over the last 0.3 us of BIAS, which lasts 3 us at 8 MHz
  let iin = -i(vsup)
  let wf = (t ge treg - 0.3u) * (t lt treg)
  let wsett = (t ge tbias) * (t lt treg - 0.3u)
  if (mean(wf) gt 0) & (mean(wsett) gt 0)
    let ifin = mean(iin * wf) / mean(wf)
    let away = (abs(iin - ifin) gt 0.05 * ifin) * wsett
    let bias_settle_us = 1e6 * (vecmax(t * away) - tbias)
    if vecmax(away) lt 1
      let bias_settle_us = 0
    end
    echo "bias current in BIAS $&ifin A"
    echo "bias_settle_us = $&bias_settle_us"
  end
else
  echo "the sequencer did not run its wake-up: no figure"
end
.endc
.end
