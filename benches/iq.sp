* ==========================================================================
* iq.sp - ground current at 0.5 mA, from a transient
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

Xdut vin vref vout 0 en_b en_r ok crivreg
* enables from the SoC: low until VIN passes 1.1 V (power-on reset),
* EN_BIAS 3 cycles later, EN_REG 16 cycles after that (10 MHz)
.param tcyc=100n
.param tbias={tramp * 1.1 / vdd + 3 * tcyc}
.param treg={tbias + 16 * tcyc}
Xen en_b en_r ok enables_seq tb={tbias} tr={treg}
* BIAS_OK deadline: two synchroniser cycles before EN_REG
Vtok ntok 0 {treg - 2 * tcyc}

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink at 0.5 mA
Iref 0 nsc PWL(0 5u 50u 5u)
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vout) v(vin) v(ok) i(vsup) i(vload)
tran 10n 50u 0 50n
linearize
let t = time
let w = (t ge 40u) * (t le 50u)
* BIAS_OK in time for the sequence as driven, else no figure
let okt = vecmin(time + 1 - (v(ok) gt 0.5 * v(vin)) * (v(vin) gt 0.5))
if (mean(w) gt 0) & (okt le @vtok[dc])
  let vav = mean(v(vout) * w) / mean(w)
  if abs(vav - 0.85) lt 0.085
    * input current is -i(vsup)
    let ig_ua = 1e6 * mean((-i(vsup) - i(vload)) * w) / mean(w)
    let il = 1e3 * mean(i(vload) * w) / mean(w)
    echo "load current $&il mA"
    * ngspice rewrites the word g-n-d on a control line (to node 0), so the
    * figure's name is built from two parts.
    set nm1 = ig
    set nm2 = nd_ua
    echo "$nm1$nm2 = $&ig_ua"
  end
end
.endc
.end
