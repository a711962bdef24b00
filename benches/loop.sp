* ==========================================================================
* loop.sp - loop gain by Tian probe at VFB, four loads
* ==========================================================================

.include spice/crivreg_core.spice
.include spice/crivreg.spice
.include benches/fixture.spice

.option method=gear reltol=1e-4

* total output capacitance; make cload-sweep sets it by --at cload=...
.param cload=100p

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

* Tian probe: Vprb in series, Iprb into the divider side
Vprb fb_core fb_div DC 0 AC 1
Iprb 0 fb_div DC 0 AC 0

* domain decoupling
Xcl vout cload_mim c={cload}

* switched sink, 1:100, DC reference
Iref 0 nsc DC 5u
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vin) v(vout) v(fb_core) v(fb_div) v(xcore.nb) v(xcore.pb) i(vprb) i(vload)
* curves for the datasheet, into the run folder
set wr_singlescale
set wr_vecnames
let pmv = vector(4) * 0
let gmv = vector(4) * 0
let fuv = vector(4) * 0
let opv = vector(4) * 0
let okpm = 1
let okgm = 1
let okfu = 1
let pi = 3.141592653589793
let j = 0
foreach iref 5u 10u 20u 50u
  alter iref dc = $iref
  alter vprb acmag = 1
  alter iprb acmag = 0
  op
  * bias started, output regulating
  let sane = (v(xcore.nb) gt 0.1) * ((v(vin) - v(xcore.pb)) gt 0.1) * (abs(v(vout) - 0.85) lt 0.085)
  let opv[j] = sane
  let iload_ma = 1e3 * i(vload)
  echo "load $iref: op sane $&sane, load current $&iload_ma mA"
  ac dec 40 10 10g
  set pv = $curplot
  let tv = -v(fb_div) / v(fb_core)
  alter vprb acmag = 0
  alter iprb acmag = 1
  ac dec 40 10 10g
  let ti = (1 + i(vprb)) / (-i(vprb))
  * return ratio (Tian et al., "Striving for small-signal stability")
  let tt = ({$pv}.tv * ti - 1) / ({$pv}.tv + ti + 2)
  let f = frequency
  let gdb = db(tt)
  let ph = 180 / pi * cph(tt)
  let gain_db = real(gdb)
  let phase_deg = real(ph)
  wrdata loop_{$iref}.dat gain_db phase_deg
  let n = length(f)
  let pm = 1e9
  let fu = -1
  let gm = 1e9
  let k = 1
  while k lt n
    let g0 = real(gdb[k-1])
    let g1 = real(gdb[k])
    let p0 = real(ph[k-1])
    let p1 = real(ph[k])
    let lf0 = log10(real(f[k-1]))
    let lf1 = log10(real(f[k]))
    if ((g0 ge 0) & (g1 lt 0)) | ((g0 lt 0) & (g1 ge 0))
      let a = g0 / (g0 - g1)
      let pmx = 180 + p0 + a * (p1 - p0)
      if pmx lt pm
        let pm = pmx
      end
      let fx = 10^(lf0 + a * (lf1 - lf0))
      if fx gt fu
        let fu = fx
      end
    end
    let q0 = p0 + 180
    let q1 = p1 + 180
    let r0 = p0 + 540
    let r1 = p1 + 540
    if ((q0 ge 0) & (q1 lt 0)) | ((q0 lt 0) & (q1 ge 0)) | ((r0 ge 0) & (r1 lt 0)) | ((r0 lt 0) & (r1 ge 0))
      if ((q0 ge 0) & (q1 lt 0)) | ((q0 lt 0) & (q1 ge 0))
        let a = q0 / (q0 - q1)
      else
        let a = r0 / (r0 - r1)
      end
      let gmx = -(g0 + a * (g1 - g0))
      if gmx lt gm
        let gm = gmx
      end
    end
    let k = k + 1
  end
  * no -180 deg crossing: least -|T| above fu, a lower bound
  if (gm gt 1e8) & (fu gt 0)
    let gm = -vecmax(real(gdb) * (real(f) gt fu) - 1e3 * (real(f) le fu))
  end
  * negative feedback: T positive at 10 Hz
  let neg = real(tt[0]) gt 0
  let okrun = opv[j] * neg
  if (okrun gt 0) & (fu gt 0) & (pm lt 1e8)
    let pmv[j] = pm
    let fuv[j] = fu
  else
    let okpm = 0
    let okfu = 0
  end
  if (okrun gt 0) & (fu gt 0) & (gm lt 1e8)
    let gmv[j] = gm
  else
    let okgm = 0
  end
  let g10 = real(gdb[0])
  echo "load $iref: T(10 Hz) $&g10 dB, pm $&pm deg, gm $&gm dB, fu $&fu Hz"
  let j = j + 1
end
let j = 0
while j lt 4
  if okpm gt 0
    let x = pmv[j]
    echo "pm_deg = $&x"
  end
  if okgm gt 0
    let x = gmv[j]
    echo "gm_db = $&x"
  end
  if okfu gt 0
    let x = 1e-6 * fuv[j]
    echo "fu_mhz = $&x"
  end
  let j = j + 1
end
.endc
.end
