* ==========================================================================
* load_step.sp - load step 0.5 -> 5 -> 0.5 mA, 2 us edges
* ==========================================================================

.include spice/crivreg_core.spice
.include spice/crivreg.spice
.include benches/fixture.spice

.option method=gear reltol=1e-4

* supply: 10 us ramp, grid resistance
.param tramp=10u
Vsup vsup 0 PWL(0 0 {tramp} {vdd})
Rgrid vsup vin 0.5

* reference through its source impedance
Vref vrefs 0 0.35
XRref vrefs vref 0 rppd w=0.5u l=19.4u

Xdut vin vref vout 0 en_b en_r byp ok crivreg
* enables from the SoC: low until VIN passes 1.1 V (power-on reset),
* EN_BIAS 3 cycles later, EN_REG 24 cycles after that (10 MHz)
.param tcyc=100n
.param tbias={tramp * 1.1 / vdd + 3 * tcyc}
.param treg={tbias + 24 * tcyc}
Xen en_b en_r byp ok enables_seq tb={tbias} tr={treg} ty={treg + 192 * tcyc}
* BIAS_OK deadline: two synchroniser cycles before EN_REG
Vtok ntok 0 {treg - 2 * tcyc}

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink, 1:100, reference ramps
Iref 0 nsc PWL(0 5u 40u 5u 42u 50u 60u 50u 62u 5u)
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vout) v(vin) v(ok) i(vload)
tran 10n 80u 0 20n
linearize
let t = time
let vo = v(vout)
* curve for the datasheet, into the run folder
set wr_singlescale
set wr_vecnames
let vout_mv = 1e3 * vo
let iload_ma = 1e3 * i(vload)
wrdata step.dat vout_mv iload_ma
let wpre = (t ge 35u) * (t lt 40u)
let wup = (t ge 40u) * (t le 60u)
let wfin1 = (t ge 59u) * (t le 60u)
let wdn = (t ge 60u) * (t le 80u)
let wfin2 = (t ge 79u) * (t le 80u)
* BIAS_OK in time for the sequence as driven, else no figure
let okt = vecmin(time + 1 - (v(ok) gt 0.5 * v(vin)) * (v(vin) gt 0.5))
if (mean(wpre) gt 0) & (mean(wfin1) gt 0) & (mean(wfin2) gt 0) & (okt le @vtok[dc])
  let v0 = mean(vo * wpre) / mean(wpre)
  if abs(v0 - 0.85) lt 0.085
    * minimum over the window: VOUT where inside, 10 V outside
    let vmin = vecmin(vo * wup + 10 * (1 - wup))
    let undershoot_mv = 1e3 * (v0 - vmin)
    echo "undershoot_mv = $&undershoot_mv"
    let vf1 = mean(vo * wfin1) / mean(wfin1)
    let out = (abs(vo - vf1) gt 0.01 * vf1) * (t ge 42u) * (t le 60u)
    let tl = vecmax(t * out)
    let settle_us = 0
    if tl gt 42u
      let settle_us = 1e6 * (tl - 42u)
    end
    echo "settle_us = $&settle_us"
    let vf2 = mean(vo * wfin2) / mean(wfin2)
    let vmax = vecmax(vo * wdn)
    let overshoot_mv = 1e3 * (vmax - vf2)
    echo "overshoot_mv = $&overshoot_mv"
    let i1 = 1e3 * mean(i(vload) * wpre) / mean(wpre)
    let i2 = 1e3 * mean(i(vload) * wfin1) / mean(wfin1)
    echo "load current before the step $&i1 mA, on the plateau $&i2 mA"
  end
end
.endc
.end
