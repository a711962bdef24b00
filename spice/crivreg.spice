* ==========================================================================
* crivreg.spice - top cell: drawn core and pass device
* ==========================================================================
.subckt crivreg VIN VREF VOUT VSS
Xcore VIN VSS VREF VFB VOUT VG crivreg_core
Xpass VIN VG VOUT VFB VSS crivreg_pass
.ends crivreg
