* ==========================================================================
* modes.sp - EN_REG dropped during the ramp and in regulation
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

* enables, 8 MHz timing: EN_BIAS at 1 us, EN_REG 16 cycles later; EN_REG
* low for 1 us at tg1 (during the ramp) and tg2 (in regulation); EN_REG
* low for good at toff, with the load removed
.param tcyc=125n
.param tbias=1u
.param treg={tbias + 16 * tcyc}
.param tg1={treg + 3u}
.param tg2=30u
.param toff=52u
Xdut vin vref vout 0 en_b en_r ok crivreg
Vb nb 0 PWL(0 0 {tbias} 0 {tbias + 2n} {vdd})
Rb nb en_b 1k
Vr nr 0 PWL(0 0 {treg} 0 {treg + 2n} {vdd} {tg1} {vdd} {tg1 + 2n} 0 {tg1 + 1u} 0 {tg1 + 1u + 2n} {vdd}
+ {tg2} {vdd} {tg2 + 2n} 0 {tg2 + 1u} 0 {tg2 + 1u + 2n} {vdd} {toff} {vdd} {toff + 2n} 0)
Rr nr en_r 1k
Cok ok 0 5f
* times read by the control section; BIAS_OK deadline two cycles before EN_REG
Vtg1 ntg1 0 {tg1}
Vtg2 ntg2 0 {tg2}
Vtoff ntoff 0 {toff}
Vtok ntok 0 {treg - 2 * tcyc}

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink: 0.5 mA, removed at toff
Iref 0 nsc PWL(0 5u {toff} 5u {toff + 10n} 0)
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vout) v(vin) v(ok)
tran 10n 74u 0 20n
linearize
let t = time
let vo = v(vout)
let t1 = @vtg1[dc]
let t2 = @vtg2[dc]
let t3 = @vtoff[dc]
let okt = vecmin(t + 1 - (v(ok) gt 0.5 * v(vin)) * (v(vin) gt 0.5))
* regulating before the second drop and before EN_REG goes low for good
let wr2 = (t ge t2 - 2u) * (t lt t2)
let wr3 = (t ge t3 - 2u) * (t lt t3)
let w1 = (t ge t1) * (t lt t2)
let w2 = (t ge t2) * (t lt t3)
let w3 = t ge t3 + 20u
if (mean(wr2) gt 0) & (mean(wr3) gt 0) & (mean(w3) gt 0) & (okt le @vtok[dc])
  let v2 = mean(vo * wr2) / mean(wr2)
  let v3 = mean(vo * wr3) / mean(wr3)
  echo "VOUT before the drops: $&v2 V, $&v3 V"
  if (abs(v2 - 0.85) lt 0.085) & (abs(v3 - 0.85) lt 0.085)
    * peak after EN_REG low for 1 us during the ramp
    let ramp_drop_peak_mv = 1e3 * vecmax(vo * w1)
    echo "ramp_drop_peak_mv = $&ramp_drop_peak_mv"
    * the same in regulation
    let reg_drop_peak_mv = 1e3 * vecmax(vo * w2)
    echo "reg_drop_peak_mv = $&reg_drop_peak_mv"
    * EN_REG low in regulation, load removed: VOUT from 20 us on
    let reg_off_vout_mv = 1e3 * vecmax(abs(vo) * w3)
    echo "reg_off_vout_mv = $&reg_off_vout_mv"
  end
end
.endc
.end
