* ==========================================================================
* istart.sp - bias start-up branch current once running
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

* switched sink at 0.5 mA
Iref 0 nsc DC 5u
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vout) v(vin) v(ok) @n.xdut.xcore.xbias.xs3.nsg13_lv_nmos[ids] @n.xdut.xcore.xbias.xs1.nsg13_lv_pmos[ids] @n.xdut.xcore.xbias.xp2.nsg13_lv_pmos[ids]
tran 10n 40u 0 50n
linearize
let w = (time ge 35u) * (time le 40u)
let vav = mean(v(vout) * w) / mean(w)
* BIAS_OK in time for the sequence as driven, else no figure
let okt = vecmin(time + 1 - (v(ok) gt 0.5 * v(vin)) * (v(vin) gt 0.5))
if (mean(w) gt 0) & (abs(vav - 0.85) lt 0.085) & (okt le @vtok[dc])
  let i3 = 1e9 * mean(abs(@n.xdut.xcore.xbias.xs3.nsg13_lv_nmos[ids]) * w) / mean(w)
  let i1 = 1e9 * mean(abs(@n.xdut.xcore.xbias.xs1.nsg13_lv_pmos[ids]) * w) / mean(w)
  let ib = 1e9 * mean(abs(@n.xdut.xcore.xbias.xp2.nsg13_lv_pmos[ids]) * w) / mean(w)
  let istart_na = i3 + i1
  let istart_pct = 100 * istart_na / ib
  echo "injector XS3 $&i3 nA, pull-up XS1 $&i1 nA, core branch $&ib nA"
  echo "istart_na = $&istart_na"
  echo "istart_pct = $&istart_pct"
end
.endc
.end
