* ==========================================================================
* modes.sp - sequencer mode changes: EN pulse, abort, CLK held, reset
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
* at half cycles. RST_N released at 0.3 us; EN high for one cycle at
* tpls; EN high at twk, low for 10 cycles at tab (in RAMP), then high
* (BIAS 24 cycles, RAMP 192: ON by 31.2 us);
* CLK held low from tcs; RST_N low at trl with CLK still held, load
* removed
.param tcyc=100n
.param tpls=0.5u
.param twk=2u
.param tab=8u
.param tcs=34u
.param trl=44u
Vpclk pclk 0 PULSE(0 1 {tcyc / 2} 2n 2n {tcyc / 2 - 2n} {tcyc} {tcs / tcyc})
Vprst prst 0 PWL(0 0 0.3u 0 {0.3u + 2n} 1 {trl} 1 {trl + 2n} 0)
Vpen pen 0 PWL(0 0 {tpls} 0 {tpls + 2n} 1 {tpls + tcyc} 1 {tpls + tcyc + 2n} 0
+ {twk} 0 {twk + 2n} 1 {tab} 1 {tab + 2n} 0 {tab + 10 * tcyc} 0 {tab + 10 * tcyc + 2n} 1)
Xclk vin clk pclk soc_drive
Xrst vin rst_n prst soc_drive
Xen vin en pen soc_drive
* times read by the control section
Vtwk ntwk 0 {twk}
Vtab ntab 0 {tab}
Vtcs ntcs 0 {tcs}
Vtrl ntrl 0 {trl}

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink: 0.5 mA, removed as RST_N falls
Iref 0 nsc PWL(0 5u {trl} 5u {trl + 10n} 0)
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vout) v(vin) v(ready) v(xdut.en_bias) v(xdut.en_reg)
tran 10n 64u 0 20n
* the restart's wake-up: VOUT's largest fall below its running peak from
* its EN_REG rising to CLK held, on the simulator's own time points
let rt = time
let rv = v(vout)
let rreg = (v(xdut.en_reg) gt 0.5 * v(vin)) * (rt gt @vtab[dc] + 1u) * (rt lt @vtcs[dc])
let nr = length(rt)
let k = 0
let rpk = -1
let rfall = 0
let rseen = 0
while k lt nr
  if rreg[k] gt 0
    let rseen = 1
    if rv[k] gt rpk
      let rpk = rv[k]
    end
    if (rpk - rv[k]) gt rfall
      let rfall = rpk - rv[k]
    end
  end
  let k = k + 1
end
* variables outlive the plot that linearize replaces
set rseen = $&rseen
set rfall = $&rfall
linearize
let t = time
let vo = v(vout)
let t1 = @vtwk[dc]
let t2 = @vtab[dc]
let t3 = @vtcs[dc]
let t4 = @vtrl[dc]
* logic levels: above 0.7 VIN, below 0.3 VIN
let bh = v(xdut.en_bias) gt 0.7 * v(vin)
let rh = v(xdut.en_reg) gt 0.7 * v(vin)
let yh = v(ready) gt 0.7 * v(vin)
let bl = v(xdut.en_bias) lt 0.3 * v(vin)
let rl = v(xdut.en_reg) lt 0.3 * v(vin)
let yl = v(ready) lt 0.3 * v(vin)
* windows: pulse, abort and second wake-up, CLK held, reset
let wp = t lt t1
let wa = (t ge t2) * (t lt t3)
let wc = (t ge t3) * (t lt t4)
let wr = t ge t4 + 100n
let w20 = t ge t4 + 20u
let wref = (t ge t3 - 2u) * (t lt t3)
* the sequence as planned: RAMP at the abort (EN_REG high, READY low),
* OFF 6 to 10 cycles after it, ON again before CLK stops
let wab0 = (t ge t2 - 100n) * (t lt t2)
let wab1 = (t ge t2 + 600n) * (t lt t2 + 1u)
let ramp = vecmin(rh * (1 - yh) * wab0 + (1 - wab0)) * (mean(wab0) gt 0)
let off = vecmin(bl * rl * wab1 + (1 - wab1)) * (mean(wab1) gt 0)
let on = vecmin(bh * rh * yh * wref + (1 - wref)) * (mean(wref) gt 0)
echo "in RAMP at the abort $&ramp, in OFF after it $&off, in ON before CLK stops $&on"
if (ramp gt 0) & (off gt 0) & (on gt 0) & (mean(wc) gt 0) & (mean(w20) gt 0)
  * EN pulse of one cycle: no enable or READY, VOUT at 0
  let quiet = vecmin(bl * rl * yl * (abs(vo) lt 0.05) * wp + (1 - wp))
  let en_pulse_ignored = quiet gt 0
  echo "en_pulse_ignored = $&en_pulse_ignored"
  * abort in RAMP: peak through the second wake-up
  let abort_peak_mv = 1e3 * vecmax(vo * wa)
  echo "abort_peak_mv = $&abort_peak_mv"
  * the restart: VOUT in its BIAS, and its fall below the running peak
  let wre = (t gt t2 + 1u) * (t lt t3)
  let tb2 = vecmin(t + 1 - bh * wre)
  let tr2 = vecmin(t + 1 - rh * wre)
  if (tb2 lt tr2) & (tr2 lt 1) & ($rseen gt 0)
    let wb2 = (t ge tb2) * (t lt tr2)
    let restart_bias_vout_mv = 1e3 * vecmax(abs(vo) * wb2)
    echo "restart_bias_vout_mv = $&restart_bias_vout_mv"
    let restart_monotonic_mv = 1e3 * $rfall
    echo "restart_monotonic_mv = $&restart_monotonic_mv"
  else
    echo "no BIAS and RAMP in the restart: no restart figures"
  end
  * CLK held in ON: VOUT against its value before
  let von = mean(vo * wref) / mean(wref)
  let held = vecmin(bh * rh * yh * wc + (1 - wc))
  echo "VOUT before CLK stops $&von V; enables and READY held high: $&held"
  let clk_stop_dev_pct = 100 * vecmax(abs(vo - von) * wc) / von
  echo "clk_stop_dev_pct = $&clk_stop_dev_pct"
  * RST_N low with CLK held: enables and READY low, VOUT from 20 us on
  let dn = vecmin(bl * rl * yl * wr + (1 - wr))
  let tdn = vecmin(t + 1 - bl * rl * yl * (t ge t4))
  let lat_ns = 1e9 * (tdn - t4)
  echo "enables and READY low $&lat_ns ns after RST_N"
  if dn gt 0
    let rst_off_vout_mv = 1e3 * vecmax(abs(vo) * w20)
    echo "rst_off_vout_mv = $&rst_off_vout_mv"
  else
    echo "RST_N low left an enable or READY high: no rst_off_vout_mv"
  end
else
  echo "the sequencer did not run the planned sequence: no figure"
end
.endc
.end
