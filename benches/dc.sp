* ==========================================================================
* dc.sp - DC accuracy over VIN and load
* ==========================================================================
* VIN 1.15 to 1.32 V, load 0.5, 2 and 5 mA; a point whose bias has not
* started voids the figure.

.include spice/crivreg_core.spice
.include spice/crivreg.spice
.include benches/fixture.spice

.option method=gear reltol=1e-4

* supply through grid resistance; the sweep sets its DC value
Vsup vsup 0 DC {vdd}
Rgrid vsup vin 0.5

* reference through its source impedance
Vref vrefs 0 0.35
XRref vrefs vref 0 rppd w=0.5u l=19.4u

Xdut vin vref vout 0 en_b en_r ok crivreg
* enables held high
Xen vin en_b en_r ok enables_on

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink, 1:100, DC reference
Iref 0 nsc DC 5u
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vin) v(vout) v(xdut.xcore.nb) v(xdut.xcore.pb) i(vload)
let ok = 1
let err = 0
foreach vs 1.15 1.20 1.26 1.32
  foreach iref 5u 20u 50u
    alter vsup dc = $vs
    alter iref dc = $iref
    op
    let sane = (v(xdut.xcore.nb) gt 0.1) * ((v(vin) - v(xdut.xcore.pb)) gt 0.1)
    if sane lt 1
      let ok = 0
      echo "VIN $vs load $iref: bias not started"
    end
    let e = abs(v(vout) - 0.85)
    if e gt err
      let err = e
    end
    let vo = v(vout)
    let il = 1e3 * i(vload)
    echo "VIN $vs load $&il mA: VOUT $&vo"
  end
end
if ok gt 0
  let vout_err_mv = 1e3 * err
  echo "vout_err_mv = $&vout_err_mv"
end
.endc
.end
