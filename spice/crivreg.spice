* ==========================================================================
* crivreg.spice - top cell: drawn core and pass device
* ==========================================================================
* EN_BIAS, EN_REG and BIAS_OK are CMOS levels referred to VIN.
.subckt crivreg VIN VREF VOUT VSS EN_BIAS EN_REG BYPASS BIAS_OK
Xcore VIN VSS VREF VFB VOUT VG EN_BIAS EN_REG BYPASS BIAS_OK DIS crivreg_core
Xpass VIN VG VOUT VFB VSS EN_REG DIS crivreg_pass
.ends crivreg
