* ==========================================================================
* noise.sp - output noise at 0.5 mA, 10 Hz to 10 MHz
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

* switched sink at 0.5 mA
Iref 0 nsc DC 5u
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
* no save list: with one, .noise saves no noise data
op
let sane = (v(xdut.xcore.nb) gt 0.1) * ((v(vin) - v(xdut.xcore.pb)) gt 0.1) * (abs(v(vout) - 0.85) lt 0.085)
set opok = 0
if sane gt 0
  set opok = 1
end
* one point a summary: device densities kept
noise v(vout) vsup dec 20 10 10meg 1
* integrated plot current, spectra previous
if $opok = 1
  let vout_noise_uvrms = 1e6 * onoise_total
  echo "vout_noise_uvrms = $&vout_noise_uvrms"
  * reference resistor's share, from its density
  * The integrated plot's per-device totals do not add up for these models.
  setplot previous
  let cref = onoise_n.xrref.nr1
  let iref2 = integ(cref^2)
  let nr = length(iref2) - 1
  let ref_uv = 1e6 * sqrt(iref2[nr])
  echo "share of the reference resistor: $&ref_uv uVrms"
  * curve for the datasheet, into the run folder
  set wr_singlescale
  set wr_vecnames
  let onoise_nv = 1e9 * onoise_spectrum
  wrdata noise.dat onoise_nv
end
.endc
.end
