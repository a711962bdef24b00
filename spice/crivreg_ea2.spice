* ==========================================================================
* crivreg_ea2.spice - second stage and feedforward gmf
* ==========================================================================
.subckt crivreg_ea2 VIN VSS V1 VG VOUT NB
* CS device, 3 uA; L 3.3u centres V1 in stage 1's window
XM2    D2   V1   VSS  VSS  sg13_lv_nmos w=1u l=3.3u
* mirror into VG, W/L 20: VSDsat near 0.1 V for VIN - VG at ff_hot
XMP3   D2   D2   VIN  VIN  sg13_lv_pmos w=10u l=0.5u
XMP4   VG   D2   VIN  VIN  sg13_lv_pmos w=10u l=0.5u
* sink at VG, 3 NMOS units
XMN4   VG   NB   VSS  VSS  sg13_lv_nmos w=9u l=6u ng=3
* feedforward gmf: copy of XM2, so gmf tracks gm2
XMF    VOUT V1   VSS  VSS  sg13_lv_nmos w=1u l=3.3u
.ends crivreg_ea2
