* ==========================================================================
* crivreg_core.spice - drawn core: bias, soft start, stages, Miller caps
* ==========================================================================
* Leaf cells are included by the level that uses this file.
.subckt crivreg_core VIN VSS VREF VFB VOUT VG EN_BIAS EN_REG BYPASS BIAS_OK DIS
Xbias VIN VSS PB NB PCB EN_BIAS ENB ENA BIAS_OK crivreg_bias
Xss   VIN VSS VREF VREF_SS EN_REG BYPASS NB DIS crivreg_ss
Xea1  VIN VSS VREF_SS VFB PB NB PCB V1 ENB ENA crivreg_ea1
Xea2  VIN VSS V1 VG VOUT NB crivreg_ea2
Xrel  VIN VSS V1 VG PB NB EN_REG crivreg_rel
* Cm1 5.0 pF, top plate V1: fu = beta gm1 / (2 pi Cm1), about 1 MHz
XCM1  V1  VOUT cap_cmim w=57.8u l=57.8u
* Cm2 0.6 pF, top plate VG; with the pass device's Cgd the inner
* Miller capacitance is about 0.95 pF
XCM2  VG  VOUT cap_cmim w=20u l=20u
.ends crivreg_core
