* ==========================================================================
* dc.sp - DC accuracy over VIN and load
* ==========================================================================
* VIN 1.15 to 1.32 V, load 0.5 to 5 mA; a point whose bias has not started
* voids the figure.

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

Xdut vin vref vout 0 en_b en_r byp ok crivreg
* enables held high
Xen vin en_b en_r byp ok enables_on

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
* one sweep, each point from the last: VIN 1.15 to 1.32 V in 10 mV,
* load 0.5, 2, 3.5 and 5 mA
dc vsup 1.15 1.32 0.01 iref 5u 50u 15u
let n = length(v(vout))
let sane = (v(xdut.xcore.nb) gt 0.1) * ((v(vin) - v(xdut.xcore.pb)) gt 0.1)
let e = abs(v(vout) - 0.85)
let vlo = vecmin(v(vout))
let vhi = vecmax(v(vout))
let ilo = 1e3 * vecmin(i(vload))
let ihi = 1e3 * vecmax(i(vload))
echo "$&n points, load $&ilo to $&ihi mA: VOUT $&vlo to $&vhi V"
if (n ge 72) & (vecmin(sane) gt 0)
  let vout_err_mv = 1e3 * vecmax(e)
  echo "vout_err_mv = $&vout_err_mv"
else
  echo "bias not started at some point, or the sweep is short: no figure"
end
.endc
.end
