crivreg design log
==================

Each design failure met, with its cause and fix. Figures come from schematic simulations in ngspice
(IHP SG13G2 models, the corner named), at 0.5 mA unless said otherwise; sections 1 and 2 were one-off
design runs while the first cut was sized, not sign-off runs.

1. First cut
------------

The whole circuit at typical, then a first look at the four corners.

1. **PSRR at DC of 43 dB at tt.** Cause: in the low-voltage PMOS cascode mirror of stage 1 the
   mirror input ML sits at VIN − VSG and follows VIN; the VFB-side NMOS branch (folding sink under its
   cascode) sees ML as its drain, so its current moves with VIN through that branch's conductance G
   (about 0.2 uS). The mirror copies it into V1, an input offset of G/gm1 per volt of VIN:
   PSRR = β·gm1/G. Fix, first attempt: folding sinks at L = 6u and cascodes at L = 3u gave only
   +2 dB, since in this kit an NMOS's gm/gds stays at 20 to 60 at VDS of 0.2 to 0.4 V whatever its
   length. Fix kept: regulated (gain-boosted) NMOS cascodes on both folding branches, each boosted by
   a one-transistor amplifier; PSRR at DC rose to 75 dB at tt (62 dB at ss_hot, the lowest corner).
2. **Mirror ratios 1.5 to 1.9 times off.** Cause: the kit's narrow-width effect; a consumer drawn as
   one wide finger carried more than its multiple of a narrow reference unit (an 8u/2u sink on a
   1u/2u unit carried 12 uA for 8). Fix: every ratioed device is drawn in fingers as wide as its
   unit (NMOS unit 3u/6u, PMOS unit 2u/2u).
3. **Stage-1 PMOS cascode in triode at V1.** Cause: the stage-2 device at W/L = 1/8 put V1 at
   0.65 V at tt, above what the PMOS load and cascode leave. Fix: W/L = 1/3, V1 = 0.47 V at tt,
   0.47 to 0.58 V over the corners.
4. **VFB-side NMOS cascode in triode.** Cause: PMOS loads at W/L = 1 had VSG = 0.8 V, so ML was too
   low for the cascode under it. Fix: loads at 8u/4u.
5. **Folding sinks in triode at ff_hot.** Cause: the boost amplifiers set the folding nodes at their
   own VGS, which falls to 0.16 V at ff_hot while the sinks' VDsat rises to 0.22 V. Fix: a source
   resistor on each boost amplifier carrying the constant-gm bias current adds a PTAT voltage
   (n·UT·ln4 times a resistor ratio) to the folding nodes; the sinks now sit 45 mV (ff_hot) to
   230 mV (ss_cold) above VDsat.
6. **Low-voltage cascode mirror out of its window at ss_hot and ff_hot.** Cause: the PMOS cascode
   bias PCB was fitted for 4u/4u loads; with 8u/4u loads and 16u/1u cascodes it left the cascodes in
   triode (−42 to −168 mV). Fix: the PCB generator's replica (4u/1u at the cascodes' current
   density) and its VSD-setting device (0.4u/2u) refitted at the four corners; loads and cascodes now
   13 to 45 mV above VSDsat. This window is narrow by nature at ff_hot (about 85 mV) and stays a
   point to watch under mismatch.
7. **Phase margin 53° at tt with Cm2 = 1.5 pF.** Cause: with stage 2 held at moderate gm2 (about
   25 uS, for V1's headroom), gm2/Cm2 came within 2.5 times of fu. A sweep of Cm2 from 0.3 to 1.5 pF
   showed the gain margin flat within 0.3 dB and about 4° of phase lost for each 0.25 pF added.
   Fix: Cm2 = 0.6 pF, Cm1 = 4.5 pF: PM 66 to 73° and GM 13 to 19 dB at 0.5 mA over the four
   corners.
8. **Start-up bleed over its 1 % budget, twice.** First cause: the start-up pull-up had its source on
   VIN, so it saw 0.75 V of VSG once the core ran (110 nA at ff_hot). Fix: its source moved to an
   internal node of the PCB branch (2.6 nA). Second cause: the PCB refit of item 6 raised that node,
   and the bleed rose to 10 nA at tt and 37 nA at ff_hot (1 % and 2.2 %). A source on PCB itself cut
   it below 1 nA but no longer started a core held off at ss_cold. Fix kept: the pull-up at L = 20u
   instead of 4u, 2.1 nA at tt and 8.2 nA at ff_hot (0.5 %, function bench), and it still starts the
   held-off core from 100 ns, 10 us and 1 ms ramps.

2. Benches
----------

9. **Stage gains from two excitations were wrong.** Cause: V1 and VG also hear VOUT through Cm1 and
   Cm2, so two AC runs (reference, supply) could not separate three inputs; stage 1's gain came out
   58.5 dB at 10 Hz and −3.3 dB at 100 kHz. Fix: a third run with a current into VOUT and a 3 × 3
   solve: 77.1 dB and 28.8 dB at tt, matching gm1/(ωCm1) of about 29 dB at 100 kHz.
10. **Load 12 % heavy at 0.5 mA.** Cause: the plain 1:100 NMOS mirror of the load sink ran in weak
    inversion at 5 uA with its output at 0.85 V and its diode at 0.3 V. Fix: a cascode mirror (one
    fixture for every bench), within 1 % from 5 to 50 uA at the four corners.
11. **Settled errors of a fraction of a mV not judged.** Cause: signoff took 0.11 mV as a figure
    missing its unit's prefix. Fix: the function and dc benches list vout_err_mv in as_printed.
12. **Start-up current not probed.** Cause: the bench named a start-up device that the bias cell does
    not have. Fix: the bench probes the cell's injector XS3 and sense pull-up XS1 by name.

3. Corners and mismatch
-----------------------

13. **Stage-1 mirror load at the edge of saturation under mismatch.** Cause: in the low-voltage
    cascode mirror the diode side shares VSG(load) between the load and its cascode, a window of
    about 85 mV at ff_hot, and the PCB replica (item 6) left the loads 13 to 33 mV above VSDsat;
    in 30 mismatch samples at ss_cold one load came within 2.3 mV of triode. The spread of the
    margins was 3 to 10 mV (one sigma), most of it from the small replica devices and from V1.
    Fix: the diode side without a cascode (its VSD is its VSG), loads at W/L = 4 (16u/4u, four
    fingers) so that ML rises and the VFB-side NMOS cascode gains headroom, NMOS cascodes at
    24u/1u for a lower VDsat, and the stage-2 device at L = 3.3u to centre V1 between the NMOS
    cascode below it and the PMOS cascode above it. Least margin over stages 1 and 2: 41.6 mV
    nominal (ff_hot) and 30.2 mV in the worst of 120 samples (sat bench, 30 a corner).
14. **DC PSRR lost to the new mirror.** Cause: with the diode side uncascoded, the output-side load's
    VSD still follows the PCB replica and the output cascode's drain-induced shift while the diode
    side does not, so the mirror ratio moves with VIN: stage 1's VIN-to-V1 injection rose from
    −2.2 to +13.1 dB at tt, and psrr_dc_5ma fell from 72.4 to 59.1 dB at tt and from 62.5 to
    57.1 dB at ss_hot (limit 50 dB; the architecture's budget is 58 dB). Attempts: a cascode on the
    replica's NMOS sink (gate on the start-up sense level) gave 64.6 dB at tt and 57.7 dB at ss_hot;
    with an output cascode of 32u/2u as well, 58.2 dB at ss_hot. Both moved the least saturation
    margin in the mismatch samples under 25 mV (22.2 and 16.6 mV, output cascode at ss_hot) and
    were not kept. A third attempt, mirror loads of 24u/6u for less output conductance, gave
    58.5 dB at ss_hot (schematic) but cost 4.4° of phase margin at ss_hot (62.9°) through the larger
    mirror pole, which would take ff_hot under the architecture's 60° target on the extracted core;
    not kept either. The circuit as built meets the locked row by 7 dB and misses the architecture's
    budget by 0.6 dB at ss_hot.

15. **Start-up bleed at the fast, cold crossing.** `make crossings` found the start-up branch at
    6.9 % of the core current at ff, −40 °C, 1.32 V (limit 1 %) and 1.25 % at ff, 125 °C with slow
    passives. Cause: the sense level SNS, from a composite NMOS diode with a 2u-long lower device,
    sat at 0.46 V at fast cold, leaving the pull-up XS1 0.66 V of VSG. Fix: the lower device 20u
    long, in strong inversion, so SNS stays high; the bleed is now under 0.02 nA and the branch
    under 0.06 % at every corner and crossing (the rest is the injector XS3's leakage, at most
    0.77 nA, at ff, 125 °C with slow passives). The core, held
    off by 10 MΩ on its NMOS diode node in a design run at ss_cold, still starts from 10 us and
    100 ns ramps, and stays off with the injector XS3 removed.

4. Layout
---------

16. **Resistor bodies open in the drawn core.** Cause: the kit's rppd snake generator leaves one end
    0.13 um short of the body. Fix: the layout script extends both ends' poly.
17. **Resistors 4 % short in the extraction.** Cause: Magic extracts a snake's leg shorter than
    drawn. Fix: legs drawn long enough that the extracted length is the schematic's 13 um.
18. **rppd refused by the kit's deck.** Cause: Magic writes rppd without its EXTBlock layer. Fix:
    `make layout-gds` adds EXTBlock over each resistor body and fills the body's pSD.
19. **Wide-metal and latch-up rules not reported by the kit's deck.** Cause: the kit's KLayout deck
    never reports M1.e/f, M2.e/f to M5.e/f or TopMetal2's wide-line space, since the wide part
    shields itself, and its LU.b check flags only N+ shapes with no part near a tie. Fix: an own
    rule script (layout/rules.py) measures LU.b and the wide-line spaces on the GDS, with
    known-answer layouts in tests/cases/rules; the item stands in the pending list with a reason
    that starts with "tool:".

20. **Gain margin under the architecture's target on the extracted core.** With the core extracted,
    GM at ff_hot, 0.5 mA fell from 13.1 dB (schematic) to 11.4 dB: over the locked 10 dB, under
    the architecture's 12 dB target. Cause: the drawn wiring's capacitance, 1.37 pF over the core's
    nets (about 0.11 pF each at V1, VG, VOUT and the stage-2 mirror node). Fix: Cm1 from 4.5 to 5.0 pF (a 57.8 um square), fu about
    10 % lower: GM 12.4 dB and PM 64.1° at ff_hot, PSRR at 100 kHz 0.9 dB lower (42.3 dB at
    ss_cold), all on the extracted core.

5. Model and records
--------------------

21. **Model 1.06 dB off at 100 kHz with every term fitted by regression.** Cause: VIN also reaches
    stage 1's input pair, so in the VIN run VFB − VREF is not 7/17 of VOUT (about 1.2e-4 of VIN at
    100 kHz on the extracted core), and a fit that assumed it was put that part nowhere. Fix: each VIN
    path is taken as the rest of its node's current in the VIN run, once the loop's own terms are
    fitted from the runs that leave VIN alone; the model's error is now at most 0.011 dB at 100 kHz
    (model bench, four corners).
22. **Gate-level names that did not match the extraction.** Cause: the flow's stock gcd
    configuration builds a hierarchical netlist whose net names differ between the routed Verilog and
    the extracted parasitics. Fix: records/flow.sh runs a copy of the configuration without the
    hierarchical options; all 501 nets match, and the record generator stops on any net without a
    capacitance.

6. Power-down and soft start
----------------------------

23. **VOUT 15 mV low at ff_hot with the soft start in place.** Cause: the NMOS that holds the
    soft-start capacitor low while EN_REG is low sat at VGS = 0 in regulation and leaked 14.7 nA at
    ff_hot (a 0.5u/1u device; 0.15u wide leaked as much, 4u long half), 6.6 mV across the soft
    start's 500 kΩ and 16 mV at VOUT (dc bench, schematic). Fix: the switch returns to EN_REG
    buffered by a second inverter instead of to VSS, so in regulation it sees VGS = −VREF_SS; the
    same for the switches on V1, NB and PB, which return to the buffered EN_BIAS or its inverse.
    VOUT error at ff_hot back to 1.07 mV.
24. **Start-up fired in power-down.** Cause, found by reading before the first run: with PB held
    at VIN and SNS at 0 V, the start-up's pull-up XS1 turns on and its injector XS3 conducts from
    the held PB into ng, a path from VIN to VSS. Fix: XS1's source cut by a PMOS and st held low,
    both while EN_BIAS is low; power-down current 55 nA at tt.
25. **PSRR below 0 dB from about 3 to 15 MHz (stretch row psrr_min_1_20mhz).** Above the loop's
    crossover the pass device's VSG carries about half of the ripple (VG divides between Cgs to VIN
    and Cm2 + Cgd to VOUT), and gmL of 9 to 11 mS at 0.5 mA meets the 100 pF's admittance near
    5 MHz. Least PSRR −1.36 dB at ff_hot, 0.5 mA (schematic). Attempts, each at tt, ss_hot and
    ff_hot on the schematic: a 0.3 pF MIM from VIN to VG, so that VG follows VIN, gave −1.54 dB
    and cost 1 dB of gain margin; Cm2 at 0.4 pF gave −1.47 dB; Cm2 at 0.8 pF gave −1.33 dB and cost
    3° of phase margin. None kept; the row stays in signoff/pending with its best figure.
26. **BIAS_OK high while VIN ramped, at ss_cold.** Cause: with EN_BIAS low, leakage left the start-up
    sense SNS at 0.28 V; with VIN near 0.5 V both devices of BIAS_OK's first inverter sat below
    threshold and BIAS_OK read high from 4.35 us, before EN_BIAS (function bench, schematic). Fix:
    SNS held low while EN_BIAS is low (XE9); BIAS_OK now first rises 0.1 to 0.5 us after EN_BIAS.
27. **Start-up from power-down slowed by a few fF on its drive node.** The first redraw of the core
    put 18 fF on st: BIAS_OK came 2.85 us after EN_BIAS at tt and never at ss_cold (extracted
    core). Cause: XS1 drew its current from yp, the PCB replica's node, which in power-down hangs on
    a branch whose gate PCB floats high, so XS1 gave only nA. A redraw with 2.6 fF on st passed, but
    the margin was a few fF. Fix: XS1 fed from VIN through the enable switch XE5 and a PMOS XE10
    that BIAS_OK turns off once the bias runs. With 20 fF added on each start-up node the bias
    starts in 0.09 to 0.25 us at the four corners (schematic). XS1 from VIN without XE10 bled
    11 nA, 1.2 % of the core current, at ff, −40 °C, 1.32 V; with XE10 the branch is under 0.07 %
    at every corner and crossing.
28. **Operating point at VIN = 0 only by ngspice's transient fallback, extracted core at ss_cold
    (design review DR26).** Cause: the input pair's end dummies had gate, drain, source and well
    on TAIL, a net that only leakage holds at VIN = 0 (about 35 mV); the rounding in the stamp of
    each PSP gate resistor (the kit's RINT) lands on the gate's net and moved TAIL by more than
    Newton's tolerance, so gmin stepping failed at its last step. Shown by shuffling the deck's
    device lines (8 orders): 4 fell back as extracted, 0 with the dummies removed or their gate on
    VIN, and 0 with the kit's RINT set to 0; removing the floating rppd body nets (each rppd's own
    body, which Magic's netlist leaves on a net of its own) did not help. Fix: the dummies' gate on
    VIN, in the layout and the schematic; no gate sits on a net that only leakage holds at VIN = 0.
29. **Soft start placed in the core.** The architecture's example (500 kΩ, 4 pF, about 3,700 um²)
    would have fitted the redrawn core (23,481 um² without it) only with about 2 % to spare. R and C were
    resized for the least area at tau = 2 us: with the rppd at about 0.52 kΩ/um and the MIM at
    1.5 fF/um², the sum of their areas is least where they are equal, about 830 kΩ and 2.4 pF.
    The VREF pin's dip falls from 7 to 4.4 mV; PSRR at 100 kHz fell by 0.7 dB at ss_hot
    (schematic), since VREF_SS is a higher impedance at 100 kHz. The core with it is 28,776 um².
30. **Matched pair VFB and VREF_SS 42 % apart in the extraction.** Cause: Magic counts about 13 fF
    of the soft-start MIM's plate edges as wiring on VREF_SS. Fix: VFB carried 55 um further in its
    shielded track; the pair now holds within 0.2 %. The extra 15 fF sits on VFB, the divider's
    41 kΩ node; the margins in the sign-off run are those of the core as drawn now.
31. **One mismatch sample's operating point by ngspice's transient fallback.** The dc bench, which
    solved each of its twelve VIN and load points from scratch, fell back at tt, sample 4, VIN
    1.26 V, 2 mA (extracted core), and the fallback returned VOUT 6 mV off its neighbours. Cause:
    Newton's method from zero at that one point; any 1e12 Ω resistor or nodeset made it converge,
    and 0 of 260 schematic samples failed. Fix: the bench sweeps VIN (10 mV steps) and the load
    (0.5, 2, 3.5, 5 mA) as one DC analysis, each point starting from the last; 120 extracted
    samples, no fallback.

7. Sequencer, macro and the model's repair
------------------------------------------

32. **Logic current 12.2 uA against the 5 uA budget.** Cause: all 19 flops of the first sequencer
    were clocked every cycle, about 0.63 uW each at 10 MHz, plus 2.6 uW in the clock tree (flow's
    power report, typical Liberty, routed netlist). Fix: one latch clock gate; only the four flops of
    the EN sampler are clocked in OFF and ON. The first gated run read 15.6 uA, since the report took
    every pin as held at 1 and so the gated clock as running: the activity now comes from a
    gate-level Icarus run of the routed netlist in ON. That run read 5.49 uA, a third of it in three
    delay buffers and a dummy load with which the clock tree balanced the ungated flops against the
    gated ones; the tree is now built without insertion delay or dummy loads. 3.45 uA (``make seq``).
33. **Ill-conditioned output-node fit with the loop open.** The open-loop block runs (VFB and VOUT
    held) could not tell gmf and Cm1 from the pass gate's path into VOUT. Fix: a sixth excitation, a
    current into V1 with VG held by 1 F.
34. **Bistable block deck.** With VOUT held, the 0.5 Ω grid drop from VIN closed a loop of its own
    and the operating point had two solutions. Fix: the block deck drives VIN at the pin, so VIN_OP
    is the corner's supply; the closed-loop comparisons keep the grid.
35. **Model undershoot 23 % off with an ideal ramp.** Cause: the transistor bench's sink lags its
    2 us ramp at its start, so the model, driven by the ideal ramp, saw a faster step. Fix: the model
    is driven by the load current the transistors drew; 0.3 to 3.2 % at the four corners.
36. **Sequencer flops held X in ngspice.** The first analog-to-digital bridge read EN, CLK and RST_N
    with a band from 0.3 to 0.7 of VIN, inside which it passes X; the kit's zero-delay cell models
    then held X in the flops. Fix: one threshold at half of VIN, computed from VIN by a B-source.

37. **Planted model fault no longer caught at every corner.** With the open-loop fit, the planted
    stage-1 boost fault first stopped the model bench at three corners: the block deck's
    operating-point search (within 10 mV of VOUT's target) found no sign change with stage 1's gain
    gone, and the discharge fit, which took the loop fit's VOUT capacitance, found it at 1.7 pF.
    Fixes: the search is made once more over 80 mV when 10 mV holds none, and the discharge is fitted
    against VOUT's own capacitance in power-down, from an AC probe in the modes deck (98 to 121 pF at
    the four corners; R_DIS 0.42 to 0.67 kOhm). The fault is now caught at tt, ss_cold and ss_hot.
    At ff_hot the faulty circuit's block fit itself gives the output node 1.7 pF (form error 27 %)
    and the fixed-step model then holds no settled sine, so no figure is printed there and signoff
    counts the fault as not caught; it stood in signoff/pending until the block deck's repair
    (item 52), after which the model's PSRR of the faulty circuit is 20.5 dB at ff_hot.
38. **Power-down current 15.02 uA at ff_hot against 15 uA (row pd_current).** Cause: d_cosim
    carries no supply current, so the sequencer's 134 cells were in no figure. An operating point of
    the flow's netlist as the kit's transistors, every net in its state after power-down, adds
    4.06 uA at ff_hot (1.32 V, 125 °C) to the deck's 10.97 uA, most of which is the pass device's
    leakage; it adds 0.023 uA at tt, 0.0016 uA at ss_cold and 0.12 uA at ss_hot. The row missed by
    0.02 uA (``signoff sim signoff/crivreg.toml pd --corner ff_hot --samples 0``); fixed in item 39.

8. Power-down and wake-up repairs
---------------------------------

Design runs on the schematic at the four corners: the signoff benches, and a wake-up deck with the
enables from sources (EN_BIAS at 1 us, EN_REG at 3 us, 0.5 mA) that saves VG, V1 and VREF_SS.

39. **Power-down current of the macro near its 15 uA limit.** Cause: the pass device at 0.13 um
    leaks 9.5 uA at ff_hot with its gate at VIN. Fix: L 0.18 um (3.0 uA); gm at 0.5 mA falls from
    8.8 to 8.5 mS at ff_hot and the gain margin from 14.1 to 12.8 dB there (schematic), the phase
    margin moves by 0.2°. The beta multiplier's NMOS gate ng is clamped to VSS in power-down (XE11),
    but the 0.57 uA the review named stays at 0.55 uA: it is the four core NMOS's subthreshold
    leakage at VGS near 0 with VIN across them, not their loop, and it holds PB 16 mV below VIN. The
    pd bench at ff_hot: 4.77 uA for the analog blocks, 3.92 uA for the sequencer's cells, 8.68 uA in
    all.
40. **VG pre-positioned, VOUT still overshot its soft-start path.** First attempt at the wind-up:
    from the RAMP edge a ceiling holds VG just above the pass device's threshold (a replica of the
    pass device's density and a source-follower clamp). The fall below the running peak went from
    46.8 to 16.9 mV at ss_hot and stayed 5 to 12 mV elsewhere. Cause: in BIAS, stage 1's inputs are
    both 0 V, so V1 sits wherever its offset leaves it (0.45 V at ss_hot against 0.60 V regulating);
    stage 2 then keeps pulling VG down until VOUT, through Cm1, has lifted V1 by the difference, and
    VOUT overshoots by some 50 mV. Fix: V1 preset while EN_REG is low to the level at which stage 2
    holds VG still: stage 2 mirrored back into a diode copy of its CS device (crivreg_rel).
41. **V1 preset 35 mV low.** Cause: three PB units feed 2.5 uA against the three NB units' 3.6 uA of
    stage 2's sink (the narrow-width effect, between the two units' shapes). Fix: stage 2's sink and
    mirror copied, so the diode carries the sink's own current: within 8 mV at tt.
42. **V1 preset settling for 2 us at ss_cold.** Cause: the switch, 0.3/0.13 um, sees VGS = 0.65 V
    at ss_cold with V1 near mid-rail, hundreds of kOhm. Fix: W 2 um, 1 to 11 kOhm.
43. **A 1.3 mV dip at the RAMP edge.** Cause: VG's fall of 0.45 V in a few ns couples through Cm2
    and the pass device's Cgd into VOUT before the pass device conducts, and the discharge turns off
    at the same edge. Fix: the ramp-start delay (crivreg_ss): the discharge stays on, and the soft
    start held, for 80 to 170 ns after EN_REG while VG reaches the ceiling, so the loop's target is
    still 0 V; a weaker ceiling device (1 um) slows VG's fall. The fall from EN_REG on: 0.3 to 0.5 mV.
44. **VREF_SS jumped to 280 mV at the delay's end.** Cause: the hold device returned to SSEN, which
    rose before its gate (DIS) fell, so for a moment it drove VREF_SS up from SSEN. Fix: a third
    inverter, SSR after DIS, as the hold's return and the VREF path switch's gate.
45. **Ringing when the ceiling let go.** Second form of the ceiling: active only from EN_REG to
    BYPASS. With no load, the loop wound V1 up against the ceiling during RAMP, and its release in ON
    swung VOUT by 34 mV (ff_hot) and 89 mV (ss_cold). Fix: the ceiling stays on while EN_REG is high;
    from 0.5 mA on VG sits far below it (the pass device carries 25 to 71 uA at the ceiling), and
    stage 2's mirror lifts VG above it where the load is lighter.
46. **VOUT up to 12 mV in BIAS at ff_hot (row bias_vout, at most 10 mV).** Cause: at EN_BIAS, V1
    rises 0.85 V in 40 ns during the bias's start-up overshoot, through Cm1 into the 0.35 to 0.47 kOhm
    discharge. Fix: the discharge device 2 to 6 um wide, 0.14 to 0.21 kOhm: 7.6 mV at ff_hot.
47. **Bias settled 0.88 us after EN_BIAS at ss_cold against 0.83 us** (16 cycles at 12 MHz less
    0.5 us, row bias_settle). Cause: the beta multiplier's overshoot at start-up (79 uA of VIN current
    against 26 uA settled) decays over some 0.8 us. Fix: the BIAS minimum raised to 24 cycles in
    rtl/crivreg_seq.sv (limit 1.5 us); the wake-up is 1 us longer at 8 MHz.

9. Core redrawn for the release block
-------------------------------------

48. **Core area 30,736 um² against 30,000 um² (row core_area).** The soft start's delay chain and
    switches, the release block and XE11 first went into the rows' spare width at the old width:
    90.25 × 340.6 um. Cause: each new segment puts its nets on tracks in the channels on both its
    sides (21.8 um more height), and the bottom row alone set the width. Fix: the NB diode and the
    PCB sink (XN3, XN5) moved into the row above, beside their PMOS, so that the core is as wide as
    stage 2's row (82.95 um); the release block in a row of its own under stage 2, XQN4's three
    units beside the cascodes; 82.95 × 349.87 um, 29,022 um².
49. **Metal2 space (M2.b) at the delay chain's 0.5u/0.13u NMOS XD7.** Its gate via came 0.19 um from
    its contacts' pads. Fix: drawn as the narrow devices are, gate via 0.4 um further out.
50. **VFB 5.3 % under VREF_SS in the extraction (31.7 against 33.5 fF).** Cause: the soft-start MIM
    now sits 10 um further left, which shortens VREF_SS's track in the channel above it and VFB's
    beside it, while the switch nets' tracks (VREF, RSE, SSR, DIS) make up what VREF_SS lost. Fix:
    VFB's run from 55 to 62.5 um; the pair within 0.1 % (layout/pairs.py).
51. **Model bench's operating point not sane at tt, 5 mA, on the redrawn core.** The block deck's
    bisection ends at a hold current of 59 uA, but the operating point solved once more at that
    offset holds 0.545 mA, over the 10 % of the load that the deck accepts, so the bench gives no
    figure at tt (``signoff sim signoff/crivreg.toml model --corner tt --samples 0``). On the
    schematic it holds 26 uA; on the extracted core ss_cold, ss_hot and ff_hot pass, and moving
    VFB's run by 0.5 um gives the same 0.545 mA. Cause: the deck's search, not the layout; fixed by
    item 52, after which the bench runs at the four corners on this core.

10. Bench repairs
-----------------

52. **Block deck's operating points by ngspice's transient fallback.** Near the point the search
    seeks (its last sweep, its operating points, the twelve AC runs), most operating points of
    model/blocks.sp failed gmin stepping, and 1 at tt, 4 at ss_cold, 8 at ss_hot and 9 at ff_hot
    (schematic) failed source stepping too and came from the transient fallback. With the planted
    boost fault it left the search at ss_cold on a point the sanity line refused (V1 0.77 V, the
    held current the whole load). Cause: the held VOUT's source carries the blocks' own current,
    near zero at the point sought, and ngspice tests a branch current's convergence relative to its
    value; V1's 125 MOhm let that current move by some 50 nA from one iteration to the next
    (0.5 mA, tt), far above 1e-4 of it. Nodesets from the found point did not help: the last sweep
    at 5 mA still fell back at tt, and on an extracted core at ss_cold they led the search to a
    point the sanity line refused. Fix: a standing current of 20 times the load through the hold,
    taken off each DC reading; and Newton's limit for an operating point at 500 instead of 100,
    since on the extracted core of eb96719 at ss_cold the last gmin step at the point sought took
    150 to 200 iterations (source stepping then took over). Every operating point now converges in
    the first gmin stepping at the four corners, on the schematic and on that extracted core, and
    each AC run's point is the printed one (an operating-point plot of each AC run: the same V1, VG
    and held current to six digits). The printed point's held current fell from up to 3.7 % of the
    load to under 0.4 %; VG there moved by up to 2.8 mV, which moved the fitted stage-2 gain by up
    to 0.08 dB, the model's PSRR at 100 kHz by up to 0.02 dB and the undershoot error by up to
    1 point (3.2 to 2.1 % at ss_cold, extracted). model/run.py now stops when any of its ngspice
    runs reached an operating point through the transient fallback.
53. **The sequencer's leakage not measured at ff, 85 °C.** In the datasheet run's power-down sweep
    the operating point of the flow's netlist as cells, its state given as nodesets, failed Newton's
    method, and gmin stepping settled 39 nets on the other rail; the post script's rail check
    refused it, and the bench gave no figure. Fix: the state given as initial conditions, which hold
    every node during the transient's first operating point (one solution), then released for
    200 ns: at 125 °C the current is then its DC value within 0.01 % (3.917 uA at ff_hot); at 27 °C
    the cells' inner nodes go on relaxing for tens of us, some 3 % of a current of 0.02 uA.

11. Open observations
---------------------

No locked limit is missed by these.

- **Pass device gm at ff_hot.** 8.5 mS at 0.5 mA at L 0.18 um (row: at least 6 mS), under the
  architecture's own target of 9 mS at the hot corners.
- **The bypass switch's charge injection.** Closing the soft-start bypass in ON moves VOUT by up to
  1.3 mV (ff_hot, wake bench), counted in wake_monotonic (at most 2 mV).
- **A wake-up with no load** (outside the specified 0.5 to 5 mA): VOUT runs up to 7 mV above its
  path at the end of RAMP at ss_cold, while the ceiling holds the pass device's current above what
  the divider draws, and regulates in ON.
