* ==========================================================================
* crivreg_rel.spice - loop state at the RAMP edge
* ==========================================================================
* EN_REG low: V1 preset to its regulating level. EN_REG high: VG held
* below a ceiling where the pass device carries 25 to 71 uA, so that
* the soft start finds the loop conducting; from 0.5 mA on, VG sits far
* below it.
.subckt crivreg_rel VIN VSS V1 VG PB NB EN_REG
* inverter: ERB = not EN_REG
XI1  ERB EN_REG VIN VIN sg13_lv_pmos w=0.3u l=0.2u
XI2  ERB EN_REG VSS VSS sg13_lv_nmos w=0.3u l=0.2u

* ---- V1 preset: stage 2 mirrored back ----
* Its sink and mirror copied, into a copy of its CS device as a diode:
* V1P is the V1 at which stage 2 holds VG still. Off once EN_REG is high.
XQS  nq  EN_REG VIN VIN sg13_lv_pmos w=1u l=0.13u
XQP3 nd  nd     nq  VIN sg13_lv_pmos w=10u l=0.5u
XQN4 nd  NB     VSS VSS sg13_lv_nmos w=9u l=6u ng=3
XQP4 V1P nd     nq  VIN sg13_lv_pmos w=10u l=0.5u
XQ2  V1P V1P    VSS VSS sg13_lv_nmos w=1u l=3.3u
* switch: V1 near mid-rail, so W 2u for 1 to 11 kOhm
XQV  V1  ERB    V1P VSS sg13_lv_nmos w=2u l=0.13u

* ---- VG ceiling ----
* pass device's replica: its length, 1/160 of its width, at I/4
XMR1 VA  VA     VIN VIN sg13_lv_pmos w=5u l=0.18u
XMR2 VB  VB     VA  VIN sg13_lv_pmos w=1u l=0.5u
* I/4: four NB units in series
XMR3A VB NB     nr1 VSS sg13_lv_nmos w=3u l=6u
XMR3B nr1 NB    nr2 VSS sg13_lv_nmos w=3u l=6u
XMR3C nr2 NB    nr3 VSS sg13_lv_nmos w=3u l=6u
XMR3D nr3 NB    VSS VSS sg13_lv_nmos w=3u l=6u
* ceiling device, one XMR2 unit: VG near VA while it carries I/4,
* and stage 2's mirror lifts VG above it when it must
XMX  nx  VB     VG  VIN sg13_lv_pmos w=1u l=0.5u
XMX2 nx  EN_REG VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends crivreg_rel
