* ==========================================================================
* pd.sp - power-down from regulation: VOUT and VIN current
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

* enables high, both low at 2 us (power-down), 2 ns edges through 1 kOhm
.param tpd=2u
Xdut vin vref vout 0 en_b en_r ok crivreg
Ven nen 0 PWL(0 {vdd} {tpd} {vdd} {tpd + 2n} 0)
Renb nen en_b 1k
Renr nen en_r 1k
Cok ok 0 5f
Vtpd ntpd 0 {tpd}

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink: 0.5 mA, removed at power-down
Iref 0 nsc PWL(0 5u {tpd} 5u {tpd + 10n} 0)
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vout) v(vin) v(ok) i(vsup) v(xdut.xcore.nb) v(xdut.xcore.pb)
tran 10n 34u 0 20n
linearize
let t = time
let vo = v(vout)
let tp = @vtpd[dc]
let wreg = (t ge tp - 1u) * (t lt tp)
* bias started before power-down
let sane = vecmin((v(xdut.xcore.nb) gt 0.1) * ((v(vin) - v(xdut.xcore.pb)) gt 0.1) + (1 - wreg))
* VOUT from 20 us after power-down on
let w20 = t ge tp + 20u
* VIN current in the last 10 us
let wi = t ge tp + 22u
if (sane gt 0) & (mean(wreg) gt 0) & (mean(w20) gt 0) & (mean(wi) gt 0)
  let vreg = mean(vo * wreg) / mean(wreg)
  echo "VOUT before power-down $&vreg V"
  if abs(vreg - 0.85) lt 0.085
    let pd_vout_mv = 1e3 * vecmax(abs(vo) * w20)
    echo "pd_vout_mv = $&pd_vout_mv"
    * input current is -i(vsup)
    let pd_current_ua = 1e6 * mean(-i(vsup) * wi) / mean(wi)
    echo "pd_current_ua = $&pd_current_ua"
    let okmax = vecmax(v(ok) * wi)
    echo "BIAS_OK in power-down, at most $&okmax V"
    * discharge: VOUT below 50 mV, from power-down
    let below = (abs(vo) gt 0.05) * (t ge tp)
    let t50_us = 1e6 * (vecmax(t * below) - tp)
    echo "pd_discharge_us = $&t50_us"
  end
end
.endc
.end
