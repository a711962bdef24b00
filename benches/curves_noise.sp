* ==========================================================================
* curves_noise.sp - output noise density at 0.5 mA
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

Xdut vin vref vout 0 crivreg

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink at 0.5 mA
Iref 0 nsc DC 5u
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
set wr_singlescale
set wr_vecnames
* no save list: with one, .noise saves no noise data
op
let sane = (v(xdut.xcore.nb) gt 0.1) * ((v(vin) - v(xdut.xcore.pb)) gt 0.1) * (abs(v(vout) - 0.85) lt 0.085)
set opok = 0
if sane gt 0
  set opok = 1
end
* the noise bench's sweep, density kept
noise v(vout) vsup dec 20 10 10meg 1
if $opok = 1
  let vout_noise_uvrms = 1e6 * onoise_total
  echo "vout_noise_uvrms = $&vout_noise_uvrms"
  setplot previous
  let onoise_nv = 1e9 * onoise_spectrum
  wrdata noise.dat onoise_nv
end
.endc
.end
