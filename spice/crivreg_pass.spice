* ==========================================================================
* crivreg_pass.spice - pass device, divider, VG clamp, discharge
* ==========================================================================
* EN_REG low: VG at VIN, VOUT discharged.
.subckt crivreg_pass VIN VG VOUT VFB VSS EN_REG DIS
* pass device, 80 x 10u; L 0.18u for power-down: 3.0 uA of leakage at
* ff_hot, 9.7 uA at 0.13u. gm 8.5 mS at 0.5 mA at ff_hot, the least;
* saturated at 5 mA with VSD 0.30 V at ss_cold
XMPASS VOUT VG   VIN  VIN  sg13_lv_pmos w=800u l=0.18u ng=80
* divider, beta = 7/17: 17 units of 10 kOhm, separate for mismatch, 5 uA
* R1, 10 units VOUT-VFB
XR1_1  VOUT  N1_1  VSS rppd w=1u l=38u
XR1_2  N1_1  N1_2  VSS rppd w=1u l=38u
XR1_3  N1_2  N1_3  VSS rppd w=1u l=38u
XR1_4  N1_3  N1_4  VSS rppd w=1u l=38u
XR1_5  N1_4  N1_5  VSS rppd w=1u l=38u
XR1_6  N1_5  N1_6  VSS rppd w=1u l=38u
XR1_7  N1_6  N1_7  VSS rppd w=1u l=38u
XR1_8  N1_7  N1_8  VSS rppd w=1u l=38u
XR1_9  N1_8  N1_9  VSS rppd w=1u l=38u
XR1_10 N1_9  VFB   VSS rppd w=1u l=38u
* R2, 7 units VFB-VSS
XR2_1  VFB   N2_1  VSS rppd w=1u l=38u
XR2_2  N2_1  N2_2  VSS rppd w=1u l=38u
XR2_3  N2_2  N2_3  VSS rppd w=1u l=38u
XR2_4  N2_3  N2_4  VSS rppd w=1u l=38u
XR2_5  N2_4  N2_5  VSS rppd w=1u l=38u
XR2_6  N2_5  N2_6  VSS rppd w=1u l=38u
XR2_7  N2_6  VSS   VSS rppd w=1u l=38u
* Cff across R1, top plate VFB: cancels R1||R2 (41 kOhm) with about
* 0.2 pF at VFB; Cff = C_VFB R2/R1 with margin keeps beta flat
XCFF   VFB  VOUT cap_cmim w=10u l=10u

* ---- off state ----
* VG clamp: pass VSG 0 against stage 2's sink (5 uA at ff_hot)
XMCL   VG   EN_REG VIN VIN sg13_lv_pmos w=2u l=0.13u
* VOUT discharge, 0.14 to 0.21 kOhm (limit 4 kOhm): the pass device's
* 3 uA leakage at ff_hot leaves VOUT under 0.4 mV, and V1's rise at
* EN_BIAS, through Cm1, under 10 mV
XMDIS  VOUT DIS   VSS VSS sg13_lv_nmos w=6u l=0.13u

* estimated wire loads: pass gate, VFB run
XCW1   VG   VSS  cparasitic c=50f
XCW2   VFB  VSS  cparasitic c=20f
.ends crivreg_pass
