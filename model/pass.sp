* ==========================================================================
* pass.sp - pass device small-signal at 0.5 and 5 mA
* ==========================================================================
* model/run.py puts the header and netlist in place of the cell file.

.include spice/crivreg_pass.spice

.option method=gear reltol=1e-4

Vin vin 0 DC {vdd} AC 0
Vout vout 0 DC 0.85 AC 0
Vg vg 0 DC 0.6 AC 0
Xpass vin vg vout vfb 0 en_r dis crivreg_pass
* EN_REG high, DIS low: clamp and discharge off
Renr vin en_r 1k
Rdis dis 0 1k

.control
set num_threads=1
option sparse
save i(vin) i(vout) v(vg) v(vin)
dc vg 1.4 0 -1m
* pass current, out of the VIN source
let ip = -i(vin)
let vgs = v(vg)
let n = length(ip)
foreach target 0.5m 5m
  set load = lo
  if $target = 5m
    set load = hi
  end
  * gate voltage at the target current, from the sweep
  setplot dc1
  let k = 1
  let found = 0
  while (k lt n) & (found lt 1)
    let i0 = ip[k-1]
    let i1 = ip[k]
    if (i0 lt $target) & (i1 ge $target)
      let a = ($target - i0) / (i1 - i0)
      let vgx = vgs[k-1] + a * (vgs[k] - vgs[k-1])
      let found = 1
    end
    let k = k + 1
  end
  if found gt 0
    set vgx = "$&vgx"
    alter vg dc = $vgx
    op
    let idc = -i(vin)
    set idc = "$&idc"
    let vsx = v(vin)
    set vsx = "$&vsx"
    * gate excitation: i(vin) = gmL + s Cgs, i(vout) = -gmL + s Cgd
    alter vg acmag = 1
    alter vout acmag = 0
    ac lin 1 100k 100k
    let gml = real(i(vin))
    let cgs = imag(i(vin)) / (2 * pi * 1e5)
    let cgd = imag(i(vout)) / (2 * pi * 1e5)
    set gml = "$&gml"
    set cgs = "$&cgs"
    set cgd = "$&cgd"
    * drain excitation: i(vin) = gds + s Cdb
    alter vg acmag = 0
    alter vout acmag = 1
    ac lin 1 100k 100k
    let gds = real(i(vin))
    let cdb = imag(i(vin)) / (2 * pi * 1e5)
    set gds = "$&gds"
    set cdb = "$&cdb"
    alter vout acmag = 0
    echo "pass $load vin $vsx vg $vgx id $idc gml $gml cgs $cgs cgd $cgd gds $gds cdb $cdb"
  end
end
.endc
.end
