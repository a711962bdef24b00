* ==========================================================================
* iq.sp - ground current at 0.5 mA through the sequencer, from a transient
* ==========================================================================

.include spice/crivreg_core.spice
.include spice/crivreg.spice
.include spice/crivreg_macro.spice
.include benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4

* supply: 10 us ramp, grid resistance
.param tramp=10u
Vsup vsup 0 PWL(0 0 {tramp} {vdd})
Rgrid vsup vin 0.5

* reference through its source impedance
Vref vrefs 0 0.35
XRref vrefs vref 0 rppd w=0.5u l=19.4u

Xdut vin vref vout 0 en clk rst_n ready crivreg_macro

* SoC controls at VIN's level, 2 ns edges through 1 kOhm: EN high
* throughout; RST_N from the power-on reset, low until VIN passes 1.1 V;
* CLK 10 MHz from 1 us before the release, rising at half cycles after it
* (the reset holds every flop until then, so earlier edges change nothing)
.param tcyc=100n
.param trst={tramp * 1.1 / vdd}
.param tclk={max(0, trst - 10 * tcyc)}
Vpclk pclk 0 PULSE(0 1 {tclk + tcyc / 2} 2n 2n {tcyc / 2 - 2n} {tcyc})
Vprst prst 0 PWL(0 0 {trst} 0 {trst + 2n} 1)
Vpen pen 0 DC 1
Xclk vin clk pclk soc_drive
Xrst vin rst_n prst soc_drive
Xen vin en pen soc_drive

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink at 0.5 mA
Iref 0 nsc PWL(0 5u 50u 5u)
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vout) v(vin) v(ready) i(vsup) i(vload)
tran 10n 50u 0 50n
linearize
let t = time
let w = (t ge 40u) * (t le 50u)
* in ON through the window: READY high from before it to the end
let rdy = vecmin((v(ready) gt 0.7 * v(vin)) * w + (1 - w))
if (mean(w) gt 0) & (rdy gt 0)
  let vav = mean(v(vout) * w) / mean(w)
  if abs(vav - 0.85) lt 0.085
    * input current is -i(vsup); it carries the sequencer's output buffers
    let ig_ua = 1e6 * mean((-i(vsup) - i(vload)) * w) / mean(w)
    let il = 1e3 * mean(i(vload) * w) / mean(w)
    echo "load current $&il mA"
    * ngspice rewrites the word g-n-d on a control line (to node 0), so the
    * figure's name is built from two parts.
    set nm1 = ig
    set nm2 = nd_ua
    echo "$nm1$nm2 = $&ig_ua"
  end
else
  echo "the sequencer was not in ON through the window: no figure"
end
.endc
.end
