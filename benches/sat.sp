* ==========================================================================
* sat.sp - least saturation margin of both stages and the pass device
* ==========================================================================
* VIN 1.15 to 1.32 V, load 0.5, 2 and 5 mA; margin is the PSP model's
* vds - vdss. Devices are named as in the cells: a renamed or retyped
* device there must be renamed here.

.include spice/crivreg_core.spice
.include spice/crivreg.spice
.include benches/fixture.spice

.option method=gear reltol=1e-4

* supply through grid resistance; the sweep sets its DC value
Vsup vsup 0 DC {vdd}
Rgrid vsup vin 0.5

* reference through its source impedance
Vref vrefs 0 0.35
XRref vrefs vref 0 rppd w=0.5u l=19.4u

Xdut vin vref vout 0 en_b en_r byp ok crivreg
* enables held high
Xen vin en_b en_r byp ok enables_on

* domain decoupling, 100 pF
Xcl vout cload_100p

* switched sink, 1:100, DC reference
Iref 0 nsc DC 5u
Xsink nsnk nsc load_sink
Vload vout nsnk 0

.control
set num_threads=1
option sparse
save v(vin) v(vout) v(xdut.xcore.nb) v(xdut.xcore.pb) i(vload)
let ok = 1
let sat = 1e9
set worst = none
foreach vs 1.15 1.20 1.26 1.32
  foreach iref 5u 20u 50u
    alter vsup dc = $vs
    alter iref dc = $iref
    op
    let sane = (v(xdut.xcore.nb) gt 0.1) * ((v(vin) - v(xdut.xcore.pb)) gt 0.1)
    if sane lt 1
      let ok = 0
      echo "VIN $vs load $iref: bias not started"
    end
    foreach d xmn1 xmn2 xmc1 xmc2 xmb1 xmb2
      let m = @n.xdut.xcore.xea1.{$d}.nsg13_lv_nmos[vds] - @n.xdut.xcore.xea1.{$d}.nsg13_lv_nmos[vdss]
      if m lt sat
        let sat = m
        set worst = "ea1.$d at VIN $vs load $iref"
      end
    end
    foreach d xmt xmi1a xmi1b xmi2a xmi2b xmp1 xmp2 xmpc2 xmbl1 xmbl2
      let m = @n.xdut.xcore.xea1.{$d}.nsg13_lv_pmos[vds] - @n.xdut.xcore.xea1.{$d}.nsg13_lv_pmos[vdss]
      if m lt sat
        let sat = m
        set worst = "ea1.$d at VIN $vs load $iref"
      end
    end
    foreach d xm2 xmn4 xmf
      let m = @n.xdut.xcore.xea2.{$d}.nsg13_lv_nmos[vds] - @n.xdut.xcore.xea2.{$d}.nsg13_lv_nmos[vdss]
      if m lt sat
        let sat = m
        set worst = "ea2.$d at VIN $vs load $iref"
      end
    end
    foreach d xmp3 xmp4
      let m = @n.xdut.xcore.xea2.{$d}.nsg13_lv_pmos[vds] - @n.xdut.xcore.xea2.{$d}.nsg13_lv_pmos[vdss]
      if m lt sat
        let sat = m
        set worst = "ea2.$d at VIN $vs load $iref"
      end
    end
    let m = @n.xdut.xpass.xmpass.nsg13_lv_pmos[vds] - @n.xdut.xpass.xmpass.nsg13_lv_pmos[vdss]
    if m lt sat
      let sat = m
      set worst = "pass.xmpass at VIN $vs load $iref"
    end
  end
end
if ok gt 0
  let sat_margin_mv = 1e3 * sat
  echo "sat_margin_mv = $&sat_margin_mv"
  echo "least saturation margin: $worst"
end
.endc
.end
