* ==========================================================================
* boost.sp - stage 1 boost loops broken by Tian probes
* ==========================================================================

* supply through grid resistance
Vsup vsup 0 {vdd}
Rgrid vsup vin 0.5

* reference through its source impedance
Vref vrefs 0 0.35
XRref vrefs vref 0 rppd w=0.5u l=19.4u

Xdut vin vref vout 0 en_b en_r byp ok crivreg
* enables held high
Xen vin en_b en_r byp ok enables_on

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink, 1:100
Iref 0 nsc DC 5u
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vin) v(vout) v(xdut.xcore.nb) v(xdut.xcore.pb) i(vload) v(@PATH@.prb_l) v(@PATH@.prb_l_brk) v(@PATH@.prb_r) v(@PATH@.prb_r_brk) i(v.@PATH@.vprb_l) i(v.@PATH@.vprb_r)
foreach iref 5u 50u
  alter iref dc = $iref
  alter @v.@PATH@.vprb_l[acmag] = 0
  alter @i.@PATH@.iprb_l[acmag] = 0
  alter @v.@PATH@.vprb_r[acmag] = 0
  alter @i.@PATH@.iprb_r[acmag] = 0
  op
  * bias started, output regulating
  let sane = (v(xdut.xcore.nb) gt 0.1) * ((v(vin) - v(xdut.xcore.pb)) gt 0.1) * (abs(v(vout) - 0.85) lt 0.085)
  let iload_ma = 1e3 * i(vload)
  echo "op $iref sane $&sane load_ma $&iload_ma"
  foreach side l r
    * voltage injection
    alter @v.@PATH@.vprb_{$side}[acmag] = 1
    ac dec 40 1k 10g
    let tv = -v(@PATH@.prb_{$side}) / v(@PATH@.prb_{$side}_brk)
    set pv = $curplot
    * current injection into the driver side
    alter @v.@PATH@.vprb_{$side}[acmag] = 0
    alter @i.@PATH@.iprb_{$side}[acmag] = 1
    ac dec 40 1k 10g
    let ti = (1 + i(v.@PATH@.vprb_{$side})) / (-i(v.@PATH@.vprb_{$side}))
    let tt = ({$pv}.tv * ti - 1) / ({$pv}.tv + ti + 2)
    let tre = real(tt)
    let tim = imag(tt)
    wrdata boost_{$side}_{$iref}.dat tre tim
    alter @i.@PATH@.iprb_{$side}[acmag] = 0
  end
end
.endc
.end
