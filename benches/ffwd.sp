* ==========================================================================
* ffwd.sp - V1 to VOUT with the loop open, to 10 GHz
* ==========================================================================
* Shows where gmf's zero lies against Cm1's feed-through; review runs
* repeat it without gmf and without Cm1.

.include spice/crivreg_core.spice
.include spice/crivreg.spice
.include benches/fixture.spice

.option method=gear reltol=1e-4

* supply through grid resistance
Vsup vsup 0 {vdd}
Rgrid vsup vin 0.5

* reference through its source impedance
Vref vrefs 0 0.35
XRref vrefs vref 0 rppd w=0.5u l=19.4u

Xcore vin 0 vref fb_core vout vg en_b en_r byp ok dis crivreg_core
Xpass vin vg vout fb_div 0 en_r dis crivreg_pass
* enables held high
Xen vin en_b en_r byp ok enables_on

* loop closed at DC, open above 1 mHz
Lbrk fb_div fb_core 1k
Cbrk fb_core 0 1

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink at 0.5 mA
Iref 0 nsc DC 5u
Xsink nsnk nsc load_sink
Vload vout nsnk 0

* AC current into V1
Iexc 0 xcore.v1 DC 0 AC 1

.control
set num_threads=1
option sparse
save v(vin) v(vout) v(xcore.v1) v(xcore.nb) v(xcore.pb)
op
let sane = (v(xcore.nb) gt 0.1) * ((v(vin) - v(xcore.pb)) gt 0.1) * (abs(v(vout) - 0.85) lt 0.085)
set opok = 0
if sane gt 0
  set opok = 1
end
ac dec 20 1meg 10g
let f = real(frequency)
let h = v(vout) / v(xcore.v1)
let hdb = db(h)
let hdeg = 180 / pi * cph(h)
* one grid point within 2 % of each frequency
let m1 = (f gt 0.98e8) * (f lt 1.02e8)
let m2 = (f gt 0.98e9) * (f lt 1.02e9)
if ($opok = 1) & (mean(m1) gt 0) & (mean(m2) gt 0)
  let g100m = mean(hdb * m1) / mean(m1)
  let p100m = mean(hdeg * m1) / mean(m1)
  let g1g = mean(hdb * m2) / mean(m2)
  let p1g = mean(hdeg * m2) / mean(m2)
  echo "ffwd_100m_db = $&g100m"
  echo "ffwd_100m_deg = $&p100m"
  echo "ffwd_1g_db = $&g1g"
  echo "ffwd_1g_deg = $&p1g"
end
.endc
.end
