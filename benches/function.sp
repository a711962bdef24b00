* ==========================================================================
* function.sp - power-up, regulation at 0.5 and 5 mA, ripple
* ==========================================================================

.include spice/crivreg_core.spice
.include spice/crivreg.spice
.include benches/fixture.spice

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

Xdut vin vref vout 0 en_b en_r ok crivreg
* enables from the SoC: low until VIN passes 1.1 V (power-on reset),
* EN_BIAS 3 cycles later, EN_REG 16 cycles after that (10 MHz)
.param tcyc=100n
.param tbias={tramp * 1.1 / vdd + 3 * tcyc}
.param treg={tbias + 16 * tcyc}
Xen en_b en_r ok enables_seq tb={tbias} tr={treg}
* BIAS_OK deadline: two synchroniser cycles before EN_REG
Vtok ntok 0 {treg - 2 * tcyc}

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink, 1:100, reference ramp 5 -> 50 uA
Iref 0 nsc PWL(0 5u {70u + max(0, tramp - 10u)} 5u {72u + max(0, tramp - 10u)} 50u)
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vout) v(vin) v(ok)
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
* BIAS_OK in time for the sequence as driven, else no figure
let okt = vecmin(time + 1 - (v(ok) gt 0.5 * v(vin)) * (v(vin) gt 0.5))
let tok_us = 1e6 * okt
echo "BIAS_OK at $&tok_us us"
if okt gt @vtok[dc]
  echo "BIAS_OK later than the sequence allows: no figure"
  let wup = 0 * wup
end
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
.endc
.end
