* ==========================================================================
* blocks.sp - node admittances of the loop under five excitations
* ==========================================================================
* model/run.py puts the header and netlist in place of the cell files, and
* adds the current sources Imdl_v1 and Imdl_vg inside crivreg_core.

.include spice/crivreg_core.spice
.include spice/crivreg.spice
.include benches/fixture.spice

.option method=gear reltol=1e-4

* supply through grid resistance
Vsup vsup 0 DC {vdd} AC 0
Rgrid vsup vin 0.5

* reference through its source impedance
Vref vrefs 0 DC 0.35 AC 0
XRref vrefs vref 0 rppd w=0.5u l=19.4u

Xdut vin vref vout 0 en_b en_r ok crivreg
* enables held high
Xen vin en_b en_r ok enables_on

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink, 1:100, DC reference
Iref 0 nsc DC 5u
Xsink nsnk nsc load_sink
Vload vout nsnk 0
* current into VOUT
Iexc 0 vout DC 0 AC 0

.control
set num_threads=1
option sparse
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vin) v(vref) v(xdut.xcore.vref_ss) v(vout) v(xdut.vfb) v(xdut.xcore.v1) v(xdut.vg) v(xdut.xcore.nb) v(xdut.xcore.pb) i(vload)
foreach iref 5u 50u
  alter iref dc = $iref
  set load = lo
  if $iref = 50u
    set load = hi
  end
  alter vref acmag = 0
  alter vsup acmag = 0
  alter iexc acmag = 0
  alter @i.xdut.xcore.imdl_v1[acmag] = 0
  alter @i.xdut.xcore.imdl_vg[acmag] = 0
  op
  * bias started, output regulating
  let sane = (v(xdut.xcore.nb) gt 0.1) * ((v(vin) - v(xdut.xcore.pb)) gt 0.1) * (abs(v(vout) - 0.85) lt 0.085)
  let op_i = i(vload)
  let op_v1 = v(xdut.xcore.v1)
  let op_vg = v(xdut.vg)
  let op_vo = v(vout)
  let op_fb = v(xdut.vfb)
  let op_rf = v(xdut.xcore.vref_ss)
  let op_in = v(vin)
  echo "op $load sane $&sane iload $&op_i v1 $&op_v1 vg $&op_vg vout $&op_vo vfb $&op_fb vref $&op_rf vin $&op_in"
  * one excitation a run; ngspice compares numbers only, so runs are numbered
  foreach run 1 2 3 4 5
    alter vref acmag = 0
    alter vsup acmag = 0
    alter iexc acmag = 0
    alter @i.xdut.xcore.imdl_v1[acmag] = 0
    alter @i.xdut.xcore.imdl_vg[acmag] = 0
    if $run = 1
      alter vref acmag = 1
      set name = ref
    end
    if $run = 2
      alter vsup acmag = 1
      set name = vin
    end
    if $run = 3
      alter iexc acmag = 1
      set name = out
    end
    if $run = 4
      alter @i.xdut.xcore.imdl_v1[acmag] = 1
      set name = v1
    end
    if $run = 5
      alter @i.xdut.xcore.imdl_vg[acmag] = 1
      set name = vg
    end
    ac dec 10 10 10meg
    * e = VFB - VREF_SS (stage 1's inputs), then VIN, V1, VG, VOUT
    let e_re = real(v(xdut.vfb) - v(xdut.xcore.vref_ss))
    let e_im = imag(v(xdut.vfb) - v(xdut.xcore.vref_ss))
    let in_re = real(v(vin))
    let in_im = imag(v(vin))
    let v1_re = real(v(xdut.xcore.v1))
    let v1_im = imag(v(xdut.xcore.v1))
    let vg_re = real(v(xdut.vg))
    let vg_im = imag(v(xdut.vg))
    let vo_re = real(v(vout))
    let vo_im = imag(v(vout))
    wrdata blk_{$load}_{$name}.dat e_re e_im in_re in_im v1_re v1_im vg_re vg_im vo_re vo_im
  end
end
.endc
.end
