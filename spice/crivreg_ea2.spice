* crivreg_ea2: second stage gm2 and the feedforward gmf of the nested gm-C Miller loop
* (crivreg architecture, Blocks and ports). Non-inverting: V1 rising raises the NMOS CS current,
* which the PMOS mirror pushes into VG against a fixed NMOS sink, so VG rises and the pass device
* sources less. gmf is an NMOS matched to the CS device, gate V1, drain VOUT: V1 rising sinks more
* at VOUT, in phase with the main path; it cancels the right-half-plane zero of Cm2's feed-through
* and helps sink current when the load falls (no bandwidth credit, crivreg design review DR2).
* Budget at tt: 3 uA CS branch + 3 uA at VG + 3 uA gmf = 9 uA.
.subckt crivreg_ea2 VIN VSS V1 VG VOUT NB
* CS device at 3 uA. W/L = 1/4 puts it in moderate to strong inversion: V1 = its VGS stays about
* 0.15 V above stage 1's folding node (a boost amplifier's VGS) at every corner (DR7), and below the
* PMOS load plus cascode of stage 1 at ss_cold
XM2    D2   V1   VSS  VSS  sg13_lv_nmos w=1u l=3u
* PMOS mirror 1:1 into VG, W/L = 20 for weak inversion: VSDsat near 0.1 V, since VIN - VG is only
* about 0.25 V with the pass device at 0.5 mA at ff_hot (DR7); short L keeps the mirror pole high
XMP3   D2   D2   VIN  VIN  sg13_lv_pmos w=10u l=0.5u
XMP4   VG   D2   VIN  VIN  sg13_lv_pmos w=10u l=0.5u
* sink at VG: 3 x the NMOS unit of the bias contract (W=3u L=6u per uA)
XMN4   VG   NB   VSS  VSS  sg13_lv_nmos w=9u l=6u ng=3
* feedforward gmf: a copy of XM2 (same W, L and current density), so that gmf tracks gm2
XMF    VOUT V1   VSS  VSS  sg13_lv_nmos w=1u l=3u
.ends crivreg_ea2
