* crivreg_bias: bias generator of crivreg (crivreg architecture, Blocks and ports).
*
* A self-biased beta multiplier (constant-gm reference) sets one branch current I; PMOS mirrors
* copy it into the branches that give the bias voltages:
*   PB  = gate of the core PMOS diode: an sg13_lv_pmos W=2u L=2u (source VIN) sources I
*   NB  = gate of an NMOS diode:       an sg13_lv_nmos W=3u L=6u (source VSS) sinks I
*   PCB = gate of stage 1's PMOS cascodes (16u/1u at 4 I on 8u/4u loads): load VSD near VSDsat + 30 mV
* Consumers scale the units by fingers of the same width (the kit's narrow-width effect makes a
* single wide finger carry 1.5 to 1.9 times its share).
*
* Current: XN1 (1 unit) and XN2a..d (4 units, K = 4) run in weak inversion and the PMOS mirror forces
* equal currents, so I x R = VGS(XN1) - VGS(XN2) = n UT ln 4, I = n UT ln 4 / R (constant gm).
* R = rppd, w = 0.5u, 8 legs of 13u (b = 7), about 55.5 kOhm; effective n about 1.55 (slope factor
* and the body effect of XN2). I = 1.0 uA tt, 0.68 uA ss_cold, 1.5 uA ss_hot, 1.67 uA ff_hot.
*
* Budget (tt, VIN = 1.2 V): core 2 I, NB I, SNS I, PCB I = about 5 uA (architecture: 8 uA).
*
* Start-up (level sensing, no capacitor): SNS is a sense level that is about 0 V while the core
* carries no current and 0.5 to 0.7 V once it runs. XS1, a weak PMOS pull-up gated by SNS, raises
* node st while the core is off, and XS3 then pulls PB down into NG until the core conducts. Once it
* runs, XS2 (an NB mirror) holds st below 1 mV, XS1 sees VSG = yp - SNS below |VTp| (a few nA), and
* XS3 sees VGS = st - NG < 0: the start-up shuts itself off (DR8).

.subckt crivreg_bias VIN VSS PB NB PCB

* ---- core: beta multiplier, K = 4 ----
* PMOS 1:1 mirror; 2u/2u is the PB contract device itself (1 uA at tt), 4 um2 keeps the mirror
* error ~1.5 % (1 sigma), which enters I divided by ln 4.
XP1 ng PB VIN VIN sg13_lv_pmos w=2u l=2u
XP2 PB PB VIN VIN sg13_lv_pmos w=2u l=2u
* NMOS pair, five identical units for a common-centroid draw. W/L = 2.5 keeps 1 uA in weak
* inversion (gm/Id ~ 23 at tt) for the n*UT*ln4 law; L = 4u lifts VGS to ~0.12 V at ff_hot so the
* diode XN1 stays saturated (VDS > 3 UT); 40 um2 per unit gives sigma(dVT) ~0.7 mV against the
* 41 mV dVGS at ss_cold (~2 % in I).
XN1  ng ng VSS VSS sg13_lv_nmos w=10u l=4u
XN2a PB ng rs  VSS sg13_lv_nmos w=10u l=4u
XN2b PB ng rs  VSS sg13_lv_nmos w=10u l=4u
XN2c PB ng rs  VSS sg13_lv_nmos w=10u l=4u
XN2d PB ng rs  VSS sg13_lv_nmos w=10u l=4u
* R sets I: ~55.5 kohm -> 1.02 uA at tt. 0.5u wide, 8 legs of 13u, about 215 squares.
XR rs VSS VSS rppd w=0.5u l=13u b=7

* ---- NB: I into the NMOS unit ----
* 2u/2u mirror unit of XP2; XN3 is the NB unit itself (W=3u L=6u diode: long L for the output
* resistance of the sinks that copy it, and 3u fingers as their finger width).
XP3 NB PB VIN VIN sg13_lv_pmos w=2u l=2u
XN3 NB NB VSS VSS sg13_lv_nmos w=3u l=6u

* ---- SNS: the start-up's sense level ----
* A composite diode (XN4a on XN4b, I from XP4): SNS = 0.5 to 0.7 V once the core runs, 0 V while
* it does not. It first served as an NMOS cascode gate; stage 1's cascodes are now regulated and
* need none, so this branch is kept only as the start-up's sense.
XP4  SNS PB  VIN VIN sg13_lv_pmos w=2u    l=2u
XN4a SNS SNS xn  VSS sg13_lv_nmos w=0.5u  l=0.5u
XN4b xn  SNS VSS VSS sg13_lv_nmos w=0.15u l=2u

* ---- PCB: a composite PMOS diode pulled by an NB unit ----
* XN5 is an NB unit (I). XP5a has the current density of stage 1's 16u/1u PMOS cascodes (4u/1u at I),
* so PCB + VSG(XP5a) = yp replicates their source, the loads' drain. XP5b (0.4u/2u, strong
* inversion, gate PCB) sets VIN - yp, the loads' VSD: fitted at the four corners so that both the
* 8u/4u loads and their cascodes stay 13 to 45 mV above VSDsat (the low-voltage cascode mirror's
* window VSG(load) - VSDsat(load) - VSDsat(cascode) is only about 85 mV at ff_hot).
XN5  PCB NB  VSS VSS sg13_lv_nmos w=3u    l=6u
XP5a PCB PCB yp  VIN sg13_lv_pmos w=4u    l=1u
XP5b yp  PCB VIN VIN sg13_lv_pmos w=0.4u l=2u

* ---- start-up: level sensing ----
* XS1: minimum width, L = 20u: with SNS ~ 0 it charges st to ~VIN within the ramp; its source on yp
*      (VIN - 0.2..0.3 V in operation) and gate on SNS leave a bleed of 2 nA at tt and 8 nA at
*      ff_hot once running (0.2 % and 0.5 % of I; at L = 4u it was 10 and 37 nA, over the 1 %
*      budget). With the NMOS diode node held down by 10 MOhm (a design run; leakage alone starts
*      the core in these models) it still starts the core at ss_cold from 100 ns, 10 us and 1 ms
*      ramps, which fails with XS3 removed.
* XS2: NB mirror, 0.5u/2u ~ 0.5 uA capable: >100x what XS1 can give once NB is up.
* XS3: injector PB -> NG, 0.3u/0.5u (~0.5 uA peak); source on NG so that in operation
*      VGS = st - NG < 0 (0.5 nA leakage at ff_hot).
XS1 st  SNS yp  VIN sg13_lv_pmos w=0.15u l=20u
XS2 st  NB  VSS VSS sg13_lv_nmos w=0.5u  l=2u
XS3 PB  st  ng  VSS sg13_lv_nmos w=0.3u  l=0.5u

.ends crivreg_bias
