* ==========================================================================
* stages.inc - stages 1 and 2 measured with three excitations
* ==========================================================================

.option method=gear reltol=1e-4

* supply through grid resistance
Vsup vsup 0 DC {vdd} AC 0
Rgrid vsup vin 0.5

* reference through its source impedance
Vref vrefs 0 DC 0.35 AC 1
XRref vrefs vref 0 rppd w=0.5u l=19.4u

Xdut vin vref vout 0 en_b en_r byp ok crivreg
* enables held high
Xen vin en_b en_r byp ok enables_on

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink at 0.5 mA
Iref 0 nsc DC 5u
Xsink nsnk nsc load_sink
Vload vout nsnk 0
* run C excitation
Iexc 0 vout DC 0 AC 0

.control
set num_threads=1
option sparse
save v(vin) v(vref) v(xdut.xcore.vref_ss) v(vout) v(xdut.vfb) v(xdut.xcore.v1) v(xdut.vg) v(xdut.xcore.nb) v(xdut.xcore.pb)
op
let sane = (v(xdut.xcore.nb) gt 0.1) * ((v(vin) - v(xdut.xcore.pb)) gt 0.1) * (abs(v(vout) - 0.85) lt 0.085)
set opok = 0
if sane gt 0
  set opok = 1
end
* run A: reference only
ac dec 20 10 10meg
set pa = $curplot
* run B: supply only
alter vref acmag = 0
alter vsup acmag = 1
ac dec 20 10 10meg
set pb = $curplot
* run C: current into VOUT only
alter vsup acmag = 0
alter iexc acmag = 1e-3
ac dec 20 10 10meg
set pc = $curplot
* inputs and outputs of the three runs
let ea = {$pa}.v(xdut.vfb) - {$pa}.v(xdut.xcore.vref_ss)
let eb = {$pb}.v(xdut.vfb) - {$pb}.v(xdut.xcore.vref_ss)
let ec = v(xdut.vfb) - v(xdut.xcore.vref_ss)
let ua = {$pa}.v(vin)
let ub = {$pb}.v(vin)
let uc = v(vin)
let oa = {$pa}.v(vout)
let ob = {$pb}.v(vout)
let oc = v(vout)
let pa1 = {$pa}.v(xdut.xcore.v1)
let pb1 = {$pb}.v(xdut.xcore.v1)
let pc1 = v(xdut.xcore.v1)
let pag = {$pa}.v(xdut.vg)
let pbg = {$pb}.v(xdut.vg)
let pcg = v(xdut.vg)
* stage 1: rows (ea ua oa | pa1), (eb ub ob | pb1), (ec uc oc | pc1)
let d1 = ea * (ub * oc - ob * uc) - ua * (eb * oc - ob * ec) + oa * (eb * uc - ub * ec)
let a1 = (pa1 * (ub * oc - ob * uc) - ua * (pb1 * oc - ob * pc1) + oa * (pb1 * uc - ub * pc1)) / d1
let h1 = (ea * (pb1 * oc - ob * pc1) - pa1 * (eb * oc - ob * ec) + oa * (eb * pc1 - pb1 * ec)) / d1
let k1 = (ea * (ub * pc1 - pb1 * uc) - ua * (eb * pc1 - pb1 * ec) + pa1 * (eb * uc - ub * ec)) / d1
* stage 2: rows (pa1 ua oa | pag), (pb1 ub ob | pbg), (pc1 uc oc | pcg)
let d2 = pa1 * (ub * oc - ob * uc) - ua * (pb1 * oc - ob * pc1) + oa * (pb1 * uc - ub * pc1)
let a2 = (pag * (ub * oc - ob * uc) - ua * (pbg * oc - ob * pcg) + oa * (pbg * uc - ub * pcg)) / d2
let h2 = (pa1 * (pbg * oc - ob * pcg) - pag * (pb1 * oc - ob * pc1) + oa * (pb1 * pcg - pbg * pc1)) / d2
let k2 = (pa1 * (ub * pcg - pbg * uc) - ua * (pb1 * pcg - pbg * pc1) + pag * (pb1 * uc - ub * pc1)) / d2
let f = real(frequency)
* one grid point within 1 % of each frequency
let m10 = (f gt 9.9) * (f lt 10.1)
let m100k = (f gt 99e3) * (f lt 101e3)
.endc
