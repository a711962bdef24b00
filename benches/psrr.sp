* ==========================================================================
* psrr.sp - supply rejection at 0.5 and 5 mA
* ==========================================================================

.include spice/crivreg_core.spice
.include spice/crivreg.spice
.include benches/fixture.spice

.option method=gear reltol=1e-4

* supply through grid resistance
Vsup vsup 0 DC {vdd} AC 1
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
* curves for the datasheet, into the run folder
set wr_singlescale
set wr_vecnames
foreach iref 5u 50u
  alter iref dc = $iref
  op
  * bias started, output regulating
  let sane = (v(xdut.xcore.nb) gt 0.1) * ((v(vin) - v(xdut.xcore.pb)) gt 0.1) * (abs(v(vout) - 0.85) lt 0.085)
  let iload_ma = 1e3 * i(vload)
  echo "load $iref: op sane $&sane, load current $&iload_ma mA"
  set opok = 0
  if sane gt 0
    set opok = 1
  end
  ac dec 20 10 100meg
  let f = real(frequency)
  let psrr = db(v(vin) / v(vout))
  let psrr_db = psrr
  wrdata psrr_{$iref}.dat psrr_db
  * one grid point within 1 % of each frequency
  let m10 = (f gt 9.9) * (f lt 10.1)
  let m100k = (f gt 99e3) * (f lt 101e3)
  let m1m = (f gt 0.99e6) * (f lt 1.01e6)
  * 1 to 20 MHz, where ripple may be amplified
  let mhf = (f gt 0.99e6) * (f lt 20.2e6)
  if ($opok = 1) & (mean(m10) gt 0) & (mean(m100k) gt 0) & (mean(m1m) gt 0) & (mean(mhf) gt 0)
    let p10 = mean(psrr * m10) / mean(m10)
    let p100k = mean(psrr * m100k) / mean(m100k)
    let p1m = mean(psrr * m1m) / mean(m1m)
    let phf = vecmin(real(psrr) * mhf + 1e3 * (1 - mhf))
    echo "psrr_min_1_20mhz_db = $&phf"
    if $iref = 50u
      echo "psrr_dc_5ma_db = $&p10"
      echo "psrr_100k_5ma_db = $&p100k"
      echo "psrr_1m_5ma_db = $&p1m"
    else
      echo "psrr_100k_0p5ma_db = $&p100k"
      echo "psrr_1m_0p5ma_db = $&p1m"
    end
  end
end
.endc
.end
