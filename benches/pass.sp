* ==========================================================================
* pass.sp - pass-device transconductance at 0.5 mA
* ==========================================================================

.include spice/crivreg_core.spice
.include spice/crivreg.spice

.option method=gear reltol=1e-4

Vin vin 0 DC {vdd}
Vout vout 0 DC 0.85
Vg vg 0 DC 0.6
Xpass vin vg vout vfb 0 en_r dis crivreg_pass
* EN_REG high, DIS low: clamp and discharge off
Renr vin en_r 1k
Rdis dis 0 1k

.control
set num_threads=1
option sparse
save i(vin) v(vg)
dc vg 1.4 0 -1m
* pass current, out of the VIN source
let ip = -i(vin)
let vgs = v(vg)
let gmv = abs(deriv(ip))
let n = length(ip)
let k = 1
let found = 0
while (k lt n) & (found lt 1)
  let i0 = ip[k-1]
  let i1 = ip[k]
  if (i0 lt 0.5m) & (i1 ge 0.5m)
    let a = (0.5m - i0) / (i1 - i0)
    let gm_ms = 1e3 * (gmv[k-1] + a * (gmv[k] - gmv[k-1]))
    let vgx = vgs[k-1] + a * (vgs[k] - vgs[k-1])
    let found = 1
  end
  let k = k + 1
end
if found gt 0
  echo "VG at 0.5 mA: $&vgx V"
  echo "gm_ms = $&gm_ms"
end
.endc
.end
