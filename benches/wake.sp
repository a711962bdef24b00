* ==========================================================================
* wake.sp - wake-up from power-down, 8 MHz sequence timing
* ==========================================================================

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

* enables: power-down until EN_BIAS at 2 us, EN_REG 16 cycles later (8 MHz)
.param tcyc=125n
.param tbias=2u
.param treg={tbias + 16 * tcyc}
Xdut vin vref vout 0 en_b en_r ok crivreg
Xen en_b en_r ok enables_seq tb={tbias} tr={treg}
* times read by the control section; BIAS_OK deadline two cycles before EN_REG
Vtb ntb 0 {tbias}
Vtok ntok 0 {treg - 2 * tcyc}

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink at 0.5 mA
Iref 0 nsc DC 5u
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vout) v(vin) v(vref) v(ok) v(en_b) v(en_r)
tran 10n 34u 0 20n
linearize
let t = time
let vo = v(vout)
let tb = @vtb[dc]
* curve for the datasheet, into the run folder
set wr_singlescale
set wr_vecnames
let en_bias_v = v(en_b)
let en_reg_v = v(en_r)
let bias_ok_v = v(ok)
let vout_v = vo
let vref_v = v(vref)
wrdata wake.dat en_bias_v en_reg_v bias_ok_v vout_v vref_v
* BIAS_OK: first time above VIN/2
let okt = vecmin(t + 1 - (v(ok) gt 0.5 * v(vin)) * (v(vin) gt 0.5))
let wfin = (t ge 32u) * (t le 34u)
let wake = t ge tb
if (mean(wfin) gt 0) & (okt lt 1)
  let bias_start_us = 1e6 * (okt - tb)
  echo "bias_start_us = $&bias_start_us"
  let vfin = mean(vo * wfin) / mean(wfin)
  echo "final VOUT $&vfin V"
  * the sequence as driven holds only if BIAS_OK came in time
  if (abs(vfin - 0.85) lt 0.085) & (okt le @vtok[dc])
    let out = (abs(vo - vfin) gt 0.01 * vfin) * wake
    let wake_time_us = 1e6 * (vecmax(t * out) - tb)
    echo "wake_time_us = $&wake_time_us"
    let wake_peak_mv = 1e3 * vecmax(vo)
    echo "wake_peak_mv = $&wake_peak_mv"
    * the source is 0.35 V: the pin's dip is 0.35 V less its lowest
    let wake_vref_dip_mv = 1e3 * (0.35 - vecmin(v(vref) * wake + (1 - wake)))
    echo "wake_vref_dip_mv = $&wake_vref_dip_mv"
  end
end
.endc
.end
