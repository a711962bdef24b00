* ==========================================================================
* blocks.sp - the loop's blocks open, VFB and VOUT held, six runs
* ==========================================================================
* model/run.py puts the header and netlist in place of the cell files, and
* adds the current sources Imdl_v1 and Imdl_vg inside crivreg_core.
* VFB and VOUT are sources: stage 1 drives V1 into stage 2's input and Cm1
* to the held VOUT; stage 2 drives VG into the pass gate and Cm2; the pass
* device, load, divider and 100 pF return their current to the VOUT
* source. The divider's tap drives nothing, and no run closes the loop.
* A sixth run drives V1 with VG held by 1 F, so that V1's own path into
* VOUT (gmf, Cm1) stands apart from VG's, which follows V1 elsewhere.

.include spice/crivreg_core.spice
.include spice/crivreg_pass.spice
.include benches/fixture.spice

.option method=gear reltol=1e-4
* Newton's limit for an operating point, 100 by default: the last gmin
* step at the point sought took up to 200 on an extracted core at ss_cold
.option itl1=500

* supply at the pin: through the grid's 0.5 Ohm, the pass current's drop
* on VIN would close a loop of its own (VIN, stage 1, VG, pass device),
* bistable with VOUT held
Vsup vin 0 DC {vdd} AC 0

* reference through its source impedance
Vref vrefs 0 0.35
XRref vrefs vref 0 rppd w=0.5u l=19.4u

* the analog top's two cells, VFB apart
Xcore vin 0 vref vfb vout vg en_b en_r byp ok dis crivreg_core
Xpass vin vg vout vfbd 0 en_r dis crivreg_pass
* enables held high
Xen vin en_b en_r byp ok enables_on

* VG's hold for the sixth run: 1 aF otherwise
Cvgh vg 0 1e-18

* VOUT held at 0.85 V plus the offset voff, VFB at 7/17 of it; each has
* its own AC source, and VOUT's current is what the blocks drive into it
Vbase vbase 0 DC 0.85
Voff vset vbase DC 0
Ehold vhx 0 vset 0 1
Vhold vout vhx DC 0 AC 0
* standing current through the hold, 20 times the load, taken off each DC
* reading: ngspice tests a branch current's convergence relative to its
* value, and the blocks' own current is near zero at the point sought,
* where operating points ran out of iterations into the transient fallback
Istand 0 vout DC 10m
Efb vfx 0 vset 0 {7 / 17}
Vfb vfb vfx DC 0 AC 0

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink, 1:100, DC reference
Iref 0 nsc DC 5u
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vin) v(vref) v(xcore.vref_ss) v(vout) v(vfb) v(xcore.v1) v(vg) v(xcore.nb) v(xcore.pb) i(vload) i(vhold) v(vset) v(vbase)
* the search's values, made before any analysis so that every plot sees them
let vlo = 0
let vhi = 0
let vmid = 0
let vbest = 0
let ibest = 0
let i_lo = 0
let i_hi = 0
let span = 0
let itol = 0
let k = 0
foreach iref 5u 50u
  alter iref dc = $iref
  set load = lo
  set istand = 10m
  if $iref = 50u
    set load = hi
    set istand = 100m
  end
  alter istand dc = $istand
  alter vfb acmag = 0
  alter vsup acmag = 0
  alter vhold acmag = 0
  alter @i.xcore.imdl_v1[acmag] = 0
  alter @i.xcore.imdl_vg[acmag] = 0
  * Operating point: the offset at which the blocks drive no current into
  * VOUT, where the closed loop would rest; the current falls as VOUT
  * rises. Three sweeps of 100 steps narrow it from 20 mV to 20 nV (the
  * offset, near 0, keeps its digits as text). A sweep's solutions come
  * from their neighbours and an operating point's from the last one, and
  * at V1's 125 MOhm the two part by some 1 uV of VOUT, so the point is
  * taken again by operating points, as the AC runs will take it: +-2 uV
  * about the sweeps' point (widened four times over, up to +-2 mV, while
  * it holds no sign change or when a finer sweep found none), halved until
  * the current is under 2 % of the load (at most 24 times); the point of
  * least current is kept. With no sign change within +-10 mV (a stage 1
  * of low gain), the first sweep is made once more over +-80 mV.
  set oa = -0.01
  set ob = 0.01
  set found = 1
  set levels = 0
  set wide = 0
  foreach level 1 2 3 4
    if ($found = 1) & ($levels lt 3)
      let st = ($ob - $oa) / 100
      set st = "$&st"
      dc voff $oa $ob $st
      let ih = i(vhold) - $istand
      let vo = v(vset) - v(vbase)
      let n = length(ih)
      let k = 1
      let hit = 0
      while (k lt n) & (hit lt 1)
        if (ih[k - 1] gt 0) & (ih[k] le 0)
          let hit = k
        end
        let k = k + 1
      end
      set found = 0
      if (hit lt 1) & ($levels = 0) & ($wide = 0)
        set wide = 1
        set found = 1
        set oa = -0.08
        set ob = 0.08
      end
      if hit gt 0
        set found = 1
        let nlev = $levels + 1
        set levels = "$&nlev"
        let a = vo[hit - 1]
        let b = vo[hit]
        set oa = "$&a"
        set ob = "$&b"
        let vmid = a + (b - a) * ih[hit - 1] / (ih[hit - 1] - ih[hit])
        let itol = 0.02 * i(vload)[hit]
      end
    end
  end
  if $levels gt 0
    let span = 2e-6
    let i_lo = 0
    let i_hi = 0
    let k = 0
    while (k lt 6) & ((i_lo le 0) | (i_hi ge 0))
      let vlo = vmid - span
      let vhi = vmid + span
      alter voff dc = vlo
      op
      let i_lo = i(vhold) - $istand
      alter voff dc = vhi
      op
      let i_hi = i(vhold) - $istand
      let span = 4 * span
      let k = k + 1
    end
    let vbest = vlo
    let ibest = abs(i_lo)
    if abs(i_hi) lt ibest
      let vbest = vhi
      let ibest = abs(i_hi)
    end
    let k = 0
    while (k lt 24) & (ibest gt itol) & (i_lo gt 0) & (i_hi lt 0)
      let vmid = (vlo + vhi) / 2
      alter voff dc = vmid
      op
      if abs(i(vhold) - $istand) lt ibest
        let vbest = vmid
        let ibest = abs(i(vhold) - $istand)
      end
      if (i(vhold) - $istand) gt 0
        let vlo = vmid
      else
        let vhi = vmid
      end
      let k = k + 1
    end
    alter voff dc = vbest
    op
    * bias started, output near its target, the hold's current within 10 %
    * of the load: solutions at one point, reached from different ones,
    * part by up to 5 % of the load at 0.5 mA
    let resid = i(vhold) - $istand
    let sane = (v(xcore.nb) gt 0.1) * ((v(vin) - v(xcore.pb)) gt 0.1) * (abs(v(vout) - 0.85) lt 0.085) * (abs(resid) lt 0.1 * i(vload))
    let op_i = i(vload)
    let op_v1 = v(xcore.v1)
    let op_vg = v(vg)
    let op_vo = v(vout)
    let op_fb = v(vfb)
    let op_rf = v(xcore.vref_ss)
    let op_in = v(vin)
    echo "op $load sane $&sane iload $&op_i v1 $&op_v1 vg $&op_vg vout $&op_vo vfb $&op_fb vref $&op_rf vin $&op_in ihold $&resid"
    * one excitation a run; ngspice compares numbers only, so runs are numbered
    foreach run 1 2 3 4 5 6
      alter cvgh capacitance = 1e-18
      alter vfb acmag = 0
      alter vsup acmag = 0
      alter vhold acmag = 0
      alter @i.xcore.imdl_v1[acmag] = 0
      alter @i.xcore.imdl_vg[acmag] = 0
      if $run = 1
        alter vfb acmag = 1
        set name = fb
      end
      if $run = 2
        alter vsup acmag = 1
        set name = vin
      end
      if $run = 3
        alter vhold acmag = 1
        set name = out
      end
      if $run = 4
        alter @i.xcore.imdl_v1[acmag] = 1
        set name = v1
      end
      if $run = 5
        alter @i.xcore.imdl_vg[acmag] = 1
        set name = vg
      end
      if $run = 6
        alter @i.xcore.imdl_v1[acmag] = 1
        alter cvgh capacitance = 1
        set name = v1h
      end
      ac dec 10 10 10meg
      * e = VFB - VREF_SS (stage 1's inputs), then VIN, V1, VG, VOUT and
      * the current the blocks drive into VOUT
      let e_re = real(v(vfb) - v(xcore.vref_ss))
      let e_im = imag(v(vfb) - v(xcore.vref_ss))
      let in_re = real(v(vin))
      let in_im = imag(v(vin))
      let v1_re = real(v(xcore.v1))
      let v1_im = imag(v(xcore.v1))
      let vg_re = real(v(vg))
      let vg_im = imag(v(vg))
      let vo_re = real(v(vout))
      let vo_im = imag(v(vout))
      let io_re = real(i(vhold))
      let io_im = imag(i(vhold))
      wrdata blk_{$load}_{$name}.dat e_re e_im in_re in_im v1_re v1_im vg_re vg_im vo_re vo_im io_re io_im
    end
  end
end
.endc
.end
