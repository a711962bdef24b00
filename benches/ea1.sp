* ==========================================================================
* ea1.sp - stage 1 gain and supply injection in the loop
* ==========================================================================

.include spice/crivreg_core.spice
.include spice/crivreg.spice
* pass device: the core's configuration does not supply it
.include spice/crivreg_pass.spice
.include benches/fixture.spice
.include benches/stages.inc

* v(v1) = A1 (vfb - vref) + H1 vin + K1 vout, solved in stages.inc

.control
if ($opok = 1) & (mean(m10) gt 0) & (mean(m100k) gt 0)
  * gains at 10 Hz and 100 kHz
  let adb = db(a1)
  let hdb = db(h1)
  let kdb = db(k1)
  let gain_db = mean(adb * m10) / mean(m10)
  let gain_100k_db = mean(adb * m100k) / mean(m100k)
  let vin_inj_db = mean(hdb * m100k) / mean(m100k)
  let vin_inj_dc_db = mean(hdb * m10) / mean(m10)
  let vout_fb_100k_db = mean(kdb * m100k) / mean(m100k)
  echo "gain_db = $&gain_db"
  echo "gain_100k_db = $&gain_100k_db"
  echo "vin_inj_db = $&vin_inj_db"
  echo "vin_inj_dc_db = $&vin_inj_dc_db"
  echo "vout_fb_100k_db = $&vout_fb_100k_db"
end
.endc
.end
