* ==========================================================================
* pd.sp - power-down from ON through the sequencer: VOUT and VIN current
* ==========================================================================

.include spice/crivreg_core.spice
.include spice/crivreg.spice
.include spice/crivreg_macro.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4

* supply through grid resistance
Vsup vsup 0 DC {vdd}
Rgrid vsup vin 0.5

* reference through its source impedance
Vref vrefs 0 0.35
XRref vrefs vref 0 rppd w=0.5u l=19.4u

Xdut vin vref vout 0 en clk rst_n ready crivreg_macro

* SoC controls at VIN's level, 2 ns edges through 1 kOhm, 10 MHz, rising
* at half cycles: RST_N released at 0.3 us, EN high at 0.5 us and low at
* toff in ON; CLK held low from 1 us after toff (power-down, CLK held)
.param tcyc=100n
.param toff=25u
Vpclk pclk 0 PULSE(0 1 {tcyc / 2} 2n 2n {tcyc / 2 - 2n} {tcyc} {(toff + 1u) / tcyc})
Vprst prst 0 PWL(0 0 0.3u 0 {0.3u + 2n} 1)
Vpen pen 0 PWL(0 0 0.5u 0 {0.5u + 2n} 1 {toff} 1 {toff + 2n} 0)
Xclk vin clk pclk soc_drive
Xrst vin rst_n prst soc_drive
Xen vin en pen soc_drive
* time read by the control section
Vtoff ntoff 0 {toff}

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink: 0.5 mA, removed as EN falls
Iref 0 nsc PWL(0 5u {toff} 5u {toff + 10n} 0)
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vout) v(vin) v(ready) i(vsup) i(vref) v(xdut.en_bias) v(xdut.en_reg) v(xdut.bias_ok) v(xdut.xana.xcore.nb) v(xdut.xana.xcore.pb)
tran 10n 59u 0 20n
linearize
let t = time
let vo = v(vout)
let ten = @vtoff[dc]
* power-down: both enables below VIN/2 from ten on, first time, else 1 s
let hi = t ge ten
let tp = vecmin(t + 1 - (v(xdut.en_bias) lt 0.5 * v(vin)) * (v(xdut.en_reg) lt 0.5 * v(vin)) * hi)
let trdy = vecmin(t + 1 - (v(ready) gt 0.5 * v(vin)) * (v(vin) gt 0.5))
let wreg = (t ge ten - 1u) * (t lt ten)
* in ON before EN falls, the bias started
let on = vecmin((v(ready) gt 0.7 * v(vin)) * wreg + (1 - wreg))
let sane = vecmin((v(xdut.xana.xcore.nb) gt 0.1) * ((v(vin) - v(xdut.xana.xcore.pb)) gt 0.1) + (1 - wreg))
* VOUT from 20 us after power-down on
let w20 = t ge tp + 20u
* VIN current from 22 us to 32 us after power-down
let wi = (t ge tp + 22u) * (t le tp + 32u)
if (on gt 0) & (sane gt 0) & (tp lt 1) & (mean(wreg) gt 0) & (mean(w20) gt 0) & (mean(wi) gt 0)
  let lat_ns = 1e9 * (tp - ten)
  echo "enables low $&lat_ns ns after EN"
  let vreg = mean(vo * wreg) / mean(wreg)
  echo "VOUT before power-down $&vreg V"
  * enables held low to the end
  let dn = (v(xdut.en_bias) lt 0.3 * v(vin)) * (v(xdut.en_reg) lt 0.3 * v(vin)) * (v(ready) lt 0.3 * v(vin))
  let held = vecmin(dn * w20 + (1 - w20))
  if (abs(vreg - 0.85) lt 0.085) & (held gt 0)
    let pd_vout_mv = 1e3 * vecmax(abs(vo) * w20)
    echo "pd_vout_mv = $&pd_vout_mv"
    * input current is -i(vsup); it carries the sequencer's output buffers,
    * and benches/seq_leak.py adds its cells' leakage at this VIN
    let pd_analog_ua = 1e6 * mean(-i(vsup) * wi) / mean(wi)
    echo "pd_analog_ua = $&pd_analog_ua"
    let vin_pd = mean(v(vin) * wi) / mean(wi)
    echo "VIN in the current window $&vin_pd V"
    * the VREF pin's current through its 10 kOhm source, same window
    let pd_vref_ua = 1e6 * mean(abs(i(vref)) * wi) / mean(wi)
    echo "pd_vref_ua = $&pd_vref_ua"
    let okmax = vecmax(v(xdut.bias_ok) * wi)
    echo "BIAS_OK in power-down, at most $&okmax V"
    * discharge: VOUT below 50 mV, from power-down
    let below = (abs(vo) gt 0.05) * (t ge tp)
    let t50_us = 1e6 * (vecmax(t * below) - tp)
    echo "pd_discharge_us = $&t50_us"
  end
else
  echo "the sequencer did not reach ON and power down: no figure"
end
.endc
.end
