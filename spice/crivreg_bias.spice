* ==========================================================================
* crivreg_bias.spice - constant-gm bias, start-up, enable and ready
* ==========================================================================
* I = n UT ln4 / R: 1.0 uA tt, 0.68 uA ss_cold, 1.5 uA ss_hot, 1.67 uA ff_hot.
* PB: gate of a 2u/2u PMOS sourcing I; NB: gate of a 3u/6u NMOS sinking I.
* Consumers scale these units by fingers of the same width: a single wide
* finger carries 1.5 to 1.9 times its share (narrow-width effect).
* EN_BIAS low: PB pulled to VIN, NB and ng to VSS, start-up cut; the core
* NMOS still leak 0.55 uA at ff_hot, which leaves PB 16 mV below VIN.
* ENB, its inverse, and ENA, EN_BIAS buffered, go to the stages.
.subckt crivreg_bias VIN VSS PB NB PCB EN_BIAS ENB ENA BIAS_OK

* ---- core: beta multiplier, K = 4 ----
* PMOS 1:1 mirror, the PB unit; 4 um2 for 1.5 % mirror error
XP1 ng PB VIN VIN sg13_lv_pmos w=2u l=2u
XP2 PB PB VIN VIN sg13_lv_pmos w=2u l=2u
* five equal units, common centroid; W/L 2.5, weak inversion
* 40 um2 a unit for 2 % in I
XN1  ng ng VSS VSS sg13_lv_nmos w=10u l=4u
XN2a PB ng rs  VSS sg13_lv_nmos w=10u l=4u
XN2b PB ng rs  VSS sg13_lv_nmos w=10u l=4u
XN2c PB ng rs  VSS sg13_lv_nmos w=10u l=4u
XN2d PB ng rs  VSS sg13_lv_nmos w=10u l=4u
* R, about 55.5 kOhm: 8 legs of 13u
XR rs VSS VSS rppd w=0.5u l=13u b=7

* ---- NB ----
* PB unit into the NB diode; L 6u for the sinks' output resistance
XP3 NB PB VIN VIN sg13_lv_pmos w=2u l=2u
XN3 NB NB VSS VSS sg13_lv_nmos w=3u l=6u

* ---- SNS: start-up sense level ----
* composite diode, 0 V while the core is off; near VIN once running,
* since the diode is far weaker than the PB unit above it
* XN4b long, strong inversion: SNS stays high at fast cold and keeps
* XS1 off there (at L 2u it bled 64 nA at ff, -40 C, 1.32 V)
XP4  SNS PB  VIN VIN sg13_lv_pmos w=2u    l=2u
XN4a SNS SNS xn  VSS sg13_lv_nmos w=0.5u  l=0.5u
XN4b xn  SNS VSS VSS sg13_lv_nmos w=0.15u l=20u

* ---- PCB: output cascode gate of stage 1 ----
* NB unit pulls I through a composite PMOS diode
XN5  PCB NB  VSS VSS sg13_lv_nmos w=3u    l=6u
* current density of the 16u/1u cascode: yp replicates its source
XP5a PCB PCB yp  VIN sg13_lv_pmos w=4u    l=1u
* strong inversion, gate PCB: VIN - yp is the mirror load's VSD,
* 44 to 92 mV above VSDsat over the four corners
XP5b yp  PCB VIN VIN sg13_lv_pmos w=0.4u l=2u

* ---- start-up: level sensing ----
* While SNS is low, XS1 raises st from VIN and XS3 pulls PB into ng until
* the core conducts. Running, XE10 is off (BIAS_OK high), XS1 sees VSG =
* VIN - SNS below |VTp|, XS2 holds st below 1 mV and XS3 sees VGS =
* st - ng < 0: the start-up shuts off.
* XS1: L 20u; from VIN, so the core starts within 0.3 us of EN_BIAS even
* with 20 fF on st (from yp it hung on the starved PCB branch)
XS1 st  SNS ys  VIN sg13_lv_pmos w=0.15u l=20u
* NB mirror, about 0.5 uA: over 100 x what XS1 gives once NB is up
XS2 st  NB  VSS VSS sg13_lv_nmos w=0.5u  l=2u
* injector PB to ng, about 0.5 uA peak; 0.5 nA leakage at ff_hot
XS3 PB  st  ng  VSS sg13_lv_nmos w=0.3u  l=0.5u

* ---- enable ----
* two inverters: ENB and ENA; minimum W, L 0.2u against leakage
XE1  ENB EN_BIAS VIN VIN sg13_lv_pmos w=0.3u l=0.2u
XE2  ENB EN_BIAS VSS VSS sg13_lv_nmos w=0.3u l=0.2u
XE7  ENA ENB     VIN VIN sg13_lv_pmos w=0.3u l=0.2u
XE8  ENA ENB     VSS VSS sg13_lv_nmos w=0.3u l=0.2u
* The bias switches return to ENB or ENA, not to a rail: running, each
* sees a reverse VGS of 0.3 to 0.5 V (a switch at VGS = 0 leaks 15 nA
* at ff_hot, 1 % of I).
* PB to VIN through ENB: every PMOS source off
XE3  PB  ENA     ENB VIN sg13_lv_pmos w=0.3u l=0.5u
* NB to VSS through ENA: every NMOS sink off
XE4  NB  ENB     ENA VSS sg13_lv_nmos w=0.3u l=0.5u
* ng to VSS through ENA: the core's NMOS loop off, so PB reaches VIN
XE11 ng  ENB     ENA VSS sg13_lv_nmos w=0.3u l=0.5u
* start-up disarmed: XS1's source cut, st held low, XS3 off
XE5  ys  ENB     yq  VIN sg13_lv_pmos w=0.3u l=0.2u
* start-up cut once BIAS_OK is high: no bleed through XS1 at fast cold
XE10 yq  BIAS_OK VIN VIN sg13_lv_pmos w=0.3u l=0.5u
* minimum W, L 0.5u; running, st sits within 1 mV of VSS
XE6  st  ENB     VSS VSS sg13_lv_nmos w=0.3u l=0.5u
* SNS held low: BIAS_OK low while off, even with VIN still ramping
* (leakage alone left SNS at 0.28 V at ss_cold); minimum W, L 0.5u:
* running, some 15 nA at ff_hot against XP4's 1.7 uA
XE9  SNS ENB     VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* ---- BIAS_OK: SNS through two inverters ----
* SNS is a logic level: 0 V off, within 0.25 V of VIN running
* first stage L 2u: its PMOS sees VSG up to 0.25 V while running
XK1  okb SNS VIN VIN sg13_lv_pmos w=0.3u l=2u
XK2  okb SNS VSS VSS sg13_lv_nmos w=0.3u l=2u
* output to the sequencer's synchroniser, a few fF
XK3  BIAS_OK okb VIN VIN sg13_lv_pmos w=0.6u l=0.13u
XK4  BIAS_OK okb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends crivreg_bias
