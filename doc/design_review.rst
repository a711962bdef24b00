.. ==========================================================================
.. design_review.rst - crivreg review findings, fixes and runs
.. ==========================================================================

crivreg design review table
===========================

1. Runs
-------

The runs named in the tables below, with the netlist each simulates:

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - run
     - command
     - netlist
   * - sign-off
     - ``.ci/run`` (``make test``, ``signoff run`` on each configuration in signoff/) on a clean
       clone of commit ee2483f, 2026-12-25
     - crivreg.toml: core extracted (capacitance only), crivreg_pass schematic;
       crivreg_schematic.toml: schematic; crivreg_core.toml: core extracted
   * - datasheet run
     - ``make datasheet`` on a clean clone of e411654, 2026-12-25: every row bench at the four
       corners (R1), the logic's command benches once (R5); mismatch rows by ``signoff sim
       signoff/crivreg.toml function wake dc`` on a clean clone of 1b0c6d4, whose circuits and
       benches are the same
     - core extracted; crivreg_pass and sg13g2_buf_2 schematic; the sequencer as the flow's routed
       netlist in d_cosim
   * - review variants
     - ``make review-runs``: a patch from tests/cases on a copy, one bench; recorded on a clean clone
       of 4d43404
     - schematic (``--schematic``)
   * - crossings
     - ``make crossings`` on a clean clone of 0939dc7, figures in the crivreg corner crossings
       document
     - core extracted; istart and sat on the schematic
   * - repair datasheet run
     - ``make datasheet`` on a clean clone of b49931f, 2026-12-25: every row bench at the four
       corners (R1), the power-down sweep over temperature (R4), the logic's command benches (R5)
     - core extracted (redrawn with the release block); crivreg_pass and sg13g2_buf_2 schematic;
       the sequencer as the flow's routed netlist in d_cosim, and as cells for its leakage
   * - repair mismatch run
     - ``signoff sim signoff/crivreg.toml function wake dc`` and ``signoff sim
       signoff/crivreg_schematic.toml sat``, 30 fixed-seed samples a corner where the row asks,
       on the same clean clone of b49931f
     - as the repair datasheet run; sat on the schematic
   * - repair variants
     - the four variants of ``make review-runs`` that this review added (tests/cases/dr30_*.patch,
       tests/cases/dr31_no_release.patch), run by tests/cases/variant.sh on the same clean clone
       of b49931f
     - dr30_no_bypass on the extracted core; the others on the schematic
   * - design runs
     - one-off runs while sizing, named in the crivreg design log
     - schematic

Corners are the four locked ones (tt, ss_cold, ss_hot, ff_hot); mismatch rows hold 30 fixed-seed
samples a corner. "Recorded run" names a make target whose result is written here and which CI does
not run.

2. Review of the architecture
-----------------------------

Each finding of the first review (crivreg design review, first table), with the severity given here,
its fix, the run that covers it and what that run gave:

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 24 18 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - DR1
     - GM at light load sized at typical gmL without the pass gate's capacitance: 6 to 8.6 dB
     - high
     - loop sized at the hot corners with the gate capacitance: Cm1 4.5 pF, Cm2 0.6 pF (design log,
       item 7); Cm1 5.0 pF once the core was extracted (item 20)
     - loop bench, 0.5 to 5 mA, every corner (rows phase_margin, gain_margin); sign-off
     - extracted core: PM 66.5 to 73.7°, GM 13.8 to 23.6 dB; the least of both at ff_hot, 0.5 mA
   * - DR2
     - gmf = gm2 credited with cancelling an inner pole
     - medium
     - claim struck: gmf only cancels the right-half-plane zero of the Miller feed-through (see DR11)
     - loop, psrr and load_step with and without gmf; recorded run ``make review-runs``
       (tests/cases/dr2_no_gmf.patch)
     - PM and GM move by 0.06°, 0.12 dB at ss_hot and ff_hot (table in section 4)
   * - DR3
     - PSRR mechanism misstated: a model without the VIN paths into V1 and VG is 4 to 10 dB off
     - high
     - stage benches measure VIN→V1 and VIN→VG with three excitations (design log, item 9); the model
       carries both VIN paths, fitted from a five-excitation block run at each corner
     - ea1 and ea2 benches; rows psrr_100k_0p5ma, psrr_100k_5ma and model_psrr_100k; sign-off
     - PSRR at 100 kHz 40.3 to 43.9 dB (0.5 mA) and 39.7 to 43.7 dB (5 mA), extracted core, least at
       ss_hot; stage 1 gain 72.7 to 82.1 dB at 10 Hz (crivreg_core.toml, extracted). Model against
       transistors at 100 kHz: at most 0.043 dB over the four corners and both loads (see DR14)
   * - DR4
     - DC PSRR bounded by stage 1's VIN-side conductance: 46 to 48 dB against the locked 50 dB
     - high
     - regulated NMOS cascodes on both folding branches (design log, item 1); since DR13's repair
       the mirror's ratio moves with VIN (design log, item 14)
     - row psrr_dc_5ma, every corner; ea1 bench VIN→V1; sign-off
     - 57.4 dB (ss_hot) to 61.9 dB, extracted core: the locked 50 dB is met, the architecture's
       58 dB budget is missed by 0.6 dB at ss_hot (signoff/pending, psrr_dc_budget)
   * - DR5
     - pole at VFB (41 kΩ with about 0.2 pF) costs about 10° at fu
     - medium
     - Cff, a 10 × 10 um MIM across R1; the loop bench keeps the divider and Cff in the loop
     - loop bench PM, every corner; sign-off
     - PM at least 66.5° at every corner and load, extracted core
   * - DR6
     - load_step bench could not fail, or could void itself
     - medium
     - sink fed by a linear 2 us reference ramp, at least 10 us of plateau, no last-crossing measure
       that voids the run
     - rows undershoot and recovery, every corner (sign-off); recorded runs ``make review-runs``:
       Cm1 × 4 (dr6_cm1_x4.patch) and a loop made slow on purpose (dr6_slow_loop.patch), tt
     - undershoot 7.6 to 9.3 mV, recovery 0 us, extracted core. Cm1 × 4: undershoot 9.1 mV,
       recovery 0 us (the edge is carried by the inner Miller loop); slow loop: recovery 11.0 us
       (over the 5 us limit), so the figure does move; schematic, ``make review-runs`` on ee2483f
   * - DR7
     - V1's headroom at ff_hot not budgeted
     - high
     - folding nodes at a boost amplifier's VGS plus a PTAT drop (design log, items 3, 5, 6); stage-2
       device L 3.3u to centre V1 (item 13)
     - sat bench, rows sat_margin and sat_margin_mismatch (crivreg_schematic.toml); sign-off
     - least VDS − VDsat of stages 1 and 2 and the pass device: 41.3 mV nominal (ff_hot), 32.2 mV
       in the worst of 120 samples (ss_hot, sample 6); schematic
   * - DR8
     - start-up not shown under mismatch or at other ramp rates; off-state leakage at ff_hot
     - high
     - level-sensing start-up that shuts itself off (design log, items 8 and 15)
     - rows starts_seeded, starts_fast_ramp (sign-off, extracted core), startup_off (istart bench,
       schematic); design run with the core held off by 10 MΩ at ss_cold; recorded run
       ``make slow-ramp``
     - the enables now wait for VIN to pass 1.1 V and the soft start follows: 30 samples at ss_cold
       and ff_hot 18.4 to 23.2 us; 100 ns ramp 10.1 to 13.7 us; start-up branch at most 0.036 % of
       the core current (ff_hot), 0.065 % over the crossings. Held-off core (design run on the first
       circuit, not repeated with the enables): started from 10 us and 100 ns ramps, stayed off
       with the injector removed. ``make slow-ramp``, 1 ms ramp at ss_cold and ff_hot: VOUT within
       1 % at 970 and 843 us from the ramp's start, 13 and 10 us after VIN passes 1.1 V (the
       start-up rows, set for 10 us, miss there as expected), regulation error 2.84 and 0.99 mV,
       schematic, on a clean clone of 43c2e2d
   * - DR9
     - function windows could fall before a slow but legal start-up
     - low
     - timeline: ramp 0 to 10 us, 0.5 mA window from 55 us, ripple, 5 mA window to 100 us
     - function bench, every corner; sign-off
     - start-up 18.4 to 23.2 us; regulation error at most 2.84 mV in the windows, extracted core

3. Review of the first circuit
------------------------------

Each finding of the second review (crivreg design review, review of the first circuit), with its
severity as given there:

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 24 18 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - DR10
     - the two boost loops of stage 1 are feedback amplifiers whose stability no bench shows
     - high
     - boost bench: a Tian probe inserted by net name (GL, GR) into a copy of the netlist it is
       handed, failing when the net is missing; row boost_phase_margin ≥ 45°
     - boost bench at 0.5 and 5 mA, every corner; sign-off
     - extracted core: PM 83.4 to 85.3°, unity gain 12.7 to 13.7 MHz; schematic: 78.9 to 81.7°
   * - DR11
     - the feedforward gmf does no measurable work
     - medium
     - kept as drawn: it cancels only the right-half-plane zero of the Miller feed-through, far above
       fu; placing the inner pole would need gmf near gmL, about 0.4 mA, over the 60 uA stretch
       budget of ground current
     - loop, psrr and load_step with and without gmf at ss_hot and ff_hot, 0.5 mA, schematic;
       recorded run ``make review-runs``
     - differences of 0.06° PM, 0.12 dB GM, 0.04 dB PSRR and 0.02 mV overshoot (section 4); see
       DR16
   * - DR12
     - VOUT overshoots at power-up and no row sees it
     - medium
     - the enables held low until VIN passes 1.1 V, then the soft start; powerup_peak (at most
       892.5 mV) is now a binding project row
     - function bench, every corner; sign-off
     - met: 850.9 to 852.7 mV from a 10 us ramp (most at ss_cold), extracted core; was 974.0 mV at tt
       without the soft start
   * - DR13
     - stage 1's cascoded PMOS mirror load barely saturated at low VIN: 2.3 mV in the worst sample
     - high
     - diode side of the mirror without its cascode, loads 16u/4u, NMOS cascodes 24u/1u, stage-2
       device L 3.3u (design log, item 13)
     - sat bench, rows sat_margin (nominal) and sat_margin_mismatch (30 samples at each corner);
       sign-off, schematic
     - least margin 41.3 mV nominal (ff_hot), 32.2 mV over 120 samples; limit 25 mV

4. DR11 and DR16 runs
---------------------

With and without gmf, at 0.5 mA, schematic, on commit ee2483f (``signoff sim ... loop psrr load_step
--schematic`` and, without gmf, ``make review-runs``):

.. list-table::
   :header-rows: 1

   * - corner
     - gmf
     - PM (°)
     - GM (dB)
     - PSRR 100 kHz (dB)
     - release overshoot (mV)
   * - ss_hot
     - with
     - 68.03
     - 15.27
     - 40.51
     - 3.32
   * - ss_hot
     - without
     - 68.09
     - 15.16
     - 40.55
     - 3.33
   * - ff_hot
     - with
     - 67.51
     - 14.23
     - 44.27
     - 3.37
   * - ff_hot
     - without
     - 67.56
     - 14.11
     - 44.31
     - 3.40

5. Second review of the plan
----------------------------

The case of the second review of the plan, as the first tables:

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 24 18 24

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - 1
     - a load point that prints no margin is skipped, and the row passes on the other loads
     - medium
     - the loop bench prints pm_deg, gm_db and fu_mhz for all four loads or for none; the model
       bench prints psrr_100k_err_db for both loads or for neither
     - recorded run ``make review-runs`` with tests/cases/loop_lost_load_point.patch (drops the
       0.5 mA point), tt, schematic
     - no figure printed; rows phase_margin and gain_margin read "not measured", a failure

6. Review of the drawn core, the model and the datasheet
--------------------------------------------------------

Each finding of the third review (crivreg design review, review of the drawn core, the model and the
datasheet), with its severity as given there:

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 24 18 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - DR14
     - the model's agreement is close to true by construction: it is fitted from closed-loop runs at
       the psrr deck's own conditions
     - high
     - every parameter from open-loop block runs (VFB and VOUT held, each stage loaded by the next,
       six AC excitations); the loop is closed in the model alone; rows model_psrr_1m (PSRR at 1 MHz
       within 3 dB, both loads) and model_undershoot (the 2 us load step's undershoot within 25 %),
       on transistor runs the fit never reads; the enables' timing fitted from a transistor wake-up
       (row model_wake)
     - model bench, every corner (datasheet run, extracted core); recorded run ``make review-runs``
       with tests/cases/dr14_stage2_half_gain.patch (stage 2 loaded by 0.75 MΩ more), tt, schematic
     - at most 0.088 dB at 100 kHz (ff_hot), 0.31 dB at 1 MHz (ss_cold), 3.2 % on the undershoot
       (ss_cold), 0.038 us on the wake-up time (ss_cold); review run (tt, schematic): the fitted stage-2
       gain falls from 25.47 to 19.07 dB and the model's PSRR at 100 kHz from 43.03 to 41.77 dB
       (0.5 mA) with the transistors', to within 0.056 and 0.035 dB; the planted stage-1 boost fault is
       caught at tt, ss_cold and ss_hot but leaves no model that settles at ff_hot (signoff/pending;
       design log, item 37)
   * - DR15
     - supply ripple amplified from about 3 to 15 MHz, stated nowhere
     - medium
     - stretch row psrr_min_1_20mhz (at least 0 dB, every corner, both loads); the datasheet's PSRR
       curve runs to 20 MHz and its caption says where ripple is amplified; three attempts to lift
       it (design log, item 25), none kept
     - psrr bench, every corner; sign-off (extracted) and design runs (schematic)
     - missed: least −1.25 dB at ff_hot, 0.5 mA, and below 0 dB at every corner and load (−0.18 dB at best), extracted core; −1.24 dB at ff_hot_lo over the crossings; listed in signoff/pending
   * - DR16
     - gmf does no measurable work, and the zero it is said to cancel is shown by no run
     - medium
     - kept as the specification's feedforward path, its role stated from the runs: it cancels the
       right-half-plane zero of Cm2's feed-through, which Cm1's own feed-through masks by about
       50 dB wherever the loop could see it. No job found within the ground-current stretch: gmf
       at 4 and 6 times its size (12 and 18 uA more at tt) raised the gain margin at ff_hot,
       0.5 mA by 0.36 and 0.59 dB (its current adds to the pass device's) and left the release
       overshoot unchanged, also with a 100 ns edge (design runs, schematic)
     - loop, psrr and load_step with and without gmf at ss_hot and ff_hot, and bench ffwd (V1 to
       VOUT, loop open, to 10 GHz) as drawn, without gmf, without Cm1, and without both; recorded
       run ``make review-runs``, schematic
     - section 4 (margins, PSRR, overshoot) and section 7: with Cm1 in place V1 to VOUT at 1 GHz reads −26.5 dB and 1.0° with or without
       gmf; with Cm1 lifted it reads −79.4 dB, −319.5° with gmf and −88.6 dB, −225.8° without
       (ss_hot): the cancellation shows only there
   * - DR17
     - the core cannot be integrated as hard IP: no pins at the edge, no LEF, thin supply trunks
     - high
     - not in this work: the whole macro, with pins on TopMetal1, supplies sized for 25 mA and a
       LEF abstract, comes with the current limit
     - none yet
     - open; listed in signoff/pending (macro_layout)
   * - DR18
     - the core's matching incomplete, its paired nets unequal (VFB 27.7 against VREF 24.6 fF; GL
       and GR 8.56 and 1.18 fF to VIN; cascodes ABABAB)
     - medium
     - core redrawn: VFB and VREF_SS (the soft-started reference at the input pair) as a shielded
       pair of equal tracks, GL and GR and the folding and degeneration nets likewise, the NMOS
       cascodes as ABBAABBA, end dummies on every matched row and at every change of size
     - paired-net table from the extraction (layout/pairs.py, the datasheet's layout section); PSRR
       and offset rows on the extracted core; sign-off
     - every matched pair holds: VFB 33.47 and VREF_SS 33.54 fF (0.2 %), 0.43 and 0.29 fF to VIN; GL 20.35 and GR 20.05 fF (1.5 %), 0.47 fF each to VIN; FL 86.5 and FR 88.2 fF (1.9 %); SBL 21.0 and SBR 20.6 fF (1.9 %). Extracted core: vout_accuracy_mismatch at most 8.6 mV (ss_cold, sample 29), PSRR at 100 kHz at least 40.3 dB
   * - DR19
     - metal density not checked
     - medium
     - not in this work: fill and density come with the whole macro
     - none yet
     - open; listed in signoff/pending (macro_layout)
   * - DR20
     - comments contradict the circuit; the pass device's saturation in no row
     - low
     - comments corrected (XN1's saturation claim, the pass device's gm at ff_hot, Cm2's inner
       Miller capacitance with the pass Cgd); the pass device added to the sat bench; its strap
       resistance and the divider's sense point come with the drawn pass cell
     - sat bench, rows sat_margin and sat_margin_mismatch (crivreg_schematic.toml), every corner;
       sign-off
     - least margin 41.3 mV nominal (ff_hot) and 32.2 mV over 120 samples (ss_hot, sample 6), stages 1 and 2 and the pass device together; schematic
   * - DR26
     - with the extracted core, function and load_step at ss_cold reach t = 0 only by ngspice's
       transient fallback
     - medium
     - cause found: the input pair's end dummies had their gate on TAIL, which only leakage holds at
       VIN = 0 (design log, item 28); their gate is now on VIN in the layout and the schematic. The
       three floating poly nets are each rppd's own body and do no harm at DC
     - full sign-off run, every bench, every corner and sample: no fallback note; 8 shuffled
       orders of the extracted deck
     - no run of the sign-off (424 ngspice runs of the three configurations, ee2483f) fell back; the cause shown by the shuffled orders (design log, item 28); one dc mismatch sample that fell back in a design run was met by sweeping the dc bench (item 31)

7. DR16: V1 to VOUT
-------------------

V1 to VOUT with the loop open (bench ffwd, ``make review-runs``, schematic, commit ee2483f's
circuit), magnitude and phase at 100 MHz and 1 GHz:

.. list-table::
   :header-rows: 1

   * - variant
     - corner
     - 100 MHz (dB, °)
     - 1 GHz (dB, °)
   * - as drawn
     - ss_hot
     - −26.08, 3.2
     - −26.46, 1.0
   * - as drawn
     - ff_hot
     - −26.01, 2.8
     - −26.45, 1.0
   * - without gmf
     - ss_hot
     - −26.10, 2.7
     - −26.47, 1.0
   * - without gmf
     - ff_hot
     - −26.03, 2.3
     - −26.47, 1.0
   * - without Cm1
     - ss_hot
     - −48.73, −40.0
     - −79.44, −319.5
   * - without Cm1
     - ff_hot
     - −48.05, −36.9
     - −78.83, −318.6
   * - without Cm1 and gmf
     - ss_hot
     - −48.26, −45.3
     - −88.60, −225.8
   * - without Cm1 and gmf
     - ff_hot
     - −47.61, −42.6
     - −87.89, −223.6

8. Review of the later-work plan
--------------------------------

Each finding of the review of the later-work plan (crivreg design review, fourth table). The
power-down state is built, its analog half and its sequencer; the current limit is not:

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 24 18 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - DR21
     - READY could come before VOUT had settled
     - high
     - in the plan: CLK 8 to 12 MHz, BIAS ends on BIAS_OK and 16 cycles, RAMP 192 cycles; the soft
       start is built (tau about 2 us) and sets the time READY must wait for
     - ready bench at 12 MHz and wake bench at 8 MHz through the sequencer (crivreg_macro), every
       corner, datasheet run (extracted core); sequencer bench (row seq_failures) at 8, 10 and 12 MHz
       on each corner's model parameters
     - ready_margin at least 4.54 us (ss_cold; 6.24 us at tt); wake_time at most 14.29 us from EN
       (ss_cold, 8 MHz); in the sequencer bench READY follows the model's VOUT by at least 4.32 us
       (ss_cold parameters, 12 MHz)
   * - DR22
     - the current limit could not meet both its window and the short-circuit bound
     - high
     - in the plan; the limit is not built
     - none yet
     - open; listed in signoff/pending (current_limit)
   * - DR23
     - power-down current over budget at ff_hot
     - high
     - every branch cut by EN_BIAS; VG clamped to VIN and VOUT discharged through 0.35 to 0.47 kΩ by
       EN_REG; the switches on sensitive nets return to buffered enables (design log, item 23);
       rows pd_current_tt, pd_current, pd_vout
     - pd bench, every corner; sign-off
     - pd_current 0.054 uA at tt, at most 11.0 uA (ff_hot); pd_vout at most 3.4 mV (ff_hot), extracted core (datasheet run, through the sequencer with CLK held); the logic's share, not simulated in ngspice, is the EN sampler's: about logic_current, 3.45 uA at tt with CLK running
   * - DR24
     - the EN rules contradicted each other
     - medium
     - rules in samples, built in rtl/crivreg_seq.sv: two synchronising flops and two more samples,
       three equal samples act; both enables fall on the fifth edge at most after EN falls; RST_N
       asynchronous with a synchronised release
     - sequencer bench (row seq_failures): pulses of 1, 2 and 3 cycles, high from OFF and low from ON,
       8 seeded phases each, latency counted in every case, at each corner's model parameters; modes
       bench through the transistors (row en_pulse_ignored); planted fault
       tests/cases/fault_seq_en_one_sample.patch
     - 0 misses; no 1-cycle pulse acted on and every 3-cycle pulse acted on; en_pulse_ignored 1 at
       every corner (datasheet run); the planted fault gives 64 misses (16 at each parameter set)
   * - DR25
     - the flops have no reset on their own supply
     - medium
     - RST_N must be low while VIN ramps, stated in the datasheet (section 6) and the README; the
       benches that ramp VIN (function, iq) release RST_N from a bench power-on reset once VIN has
       passed 1.1 V, through the sequencer; every flop is cleared by RST_N
     - function bench through crivreg_macro, every corner, 10 us and 100 ns ramps; row powerup_peak;
       reset test in Icarus on the RTL and the flow's routed netlist (row reset_unknown)
     - powerup_peak 850.9 to 852.7 mV at the four corners (datasheet run, extracted core); reset_unknown
       0 in 533 samples of each view
   * - DR27
     - the whole sequencer as transistors in every power-up run
     - high
     - in ngspice the sequencer is the flow's routed netlist in d_cosim (Icarus, the kit's cell
       models), its outputs through the kit's sg13g2_buf_2 as transistors from VIN; its supply current
       from the flow's power report (row logic_current)
     - function, iq, wake, pd, modes and ready benches through crivreg_macro, every corner
       (datasheet run, extracted core); seq_flow bench
     - every row of those benches met, with no "timestep too small" and no transient fallback; a
       clocked stretch costs about 0.45 s of CPU a simulated us on the schematic and 0.75 s extracted
       (design runs), against 30 to 45 s for the sequencer as transistors; logic_current 3.45 uA

9. Review of power-down, wake-up and the sequencer
--------------------------------------------------

Each finding of the review of power-down, wake-up and the sequencer as landed (crivreg design
review, third table). This issue repairs the analog half and the power-down current; the
sequencer's own findings stay open in signoff/pending (seq_repairs):

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 24 18 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - DR28
     - the power-down current leaves out the sequencer; the macro near or over 15 uA at ff_hot
     - high
     - the pd bench's post script adds the leakage of the flow's netlist as the kit's cells, its
       state in OFF from a gate-level run, at the run's corner (design log, items 38 and 53); the
       pass device at L 0.18 um (item 39)
     - pd bench, every corner, and over −40 to 125 °C (rows pd_current_tt, pd_current); repair
       datasheet run
     - pd_current 0.069 uA at tt (the sequencer's cells 0.022 uA) and 8.76 uA at ff_hot (analog
       4.84 uA, the cells 3.92 uA), at most 8.76 uA over −40 to 125 °C at any corner (repair
       datasheet run, extracted core); before: 10.97 uA plus the cells' 4.06 uA, 15.02 uA at
       ff_hot (design log, item 38)
   * - DR29
     - power-down current met only with the clock stopped
     - medium
     - open: the sequencer's clock gate is not yet repaired
     - none yet
     - open; signoff/pending (seq_repairs)
   * - DR30
     - the soft start's 830 kΩ stays in series with the reference in regulation
     - medium
     - a 4/0.13 um NMOS bypass (0.27 to 0.56 kΩ) from VREF to VREF_SS, closed in ON by BYPASS,
       READY's state through its own sg13g2_buf_2 in the macro
     - noise and psrr benches with the bypass (repair datasheet run) and with it held open
       (tests/cases/dr30_no_bypass.patch, extracted); the noise shares of the resistor and the
       switch (tests/cases/dr30_noise_shares*.patch, schematic); repair variants
     - PSRR at 100 kHz with the bypass 41.4 to 46.0 dB, the least at ss_cold, 5 mA (41.38 dB);
       held open 39.8 to 43.9 dB, the least at ss_hot, 5 mA (39.76 dB), extracted; noise 312, 257,
       400 and 404 uVrms at tt, ss_cold, ss_hot and ff_hot with the bypass, 325, 269, 416 and
       418 uVrms without (extracted); the resistor's share 0.17 to 0.33 uVrms with it, 80 to
       117 uVrms without, the switch's own 7.7 to 12.6 uVrms (schematic)
   * - DR31
     - the loop winds up in the first half microsecond of RAMP
     - medium
     - the release block (crivreg_rel): V1 preset in BIAS to the level at which stage 2 holds VG
       still, and from EN_REG a VG ceiling where the pass device carries 25 to 71 uA; the soft start
       and the discharge held for 80 to 170 ns after EN_REG (design log, items 40 to 45)
     - wake bench (row wake_monotonic) and the restart after an abort in the modes bench (row
       restart_monotonic), every corner; the same without the release block
       (tests/cases/dr31_no_release.patch, schematic)
     - wake_monotonic 0.57 to 1.06 mV, restart_monotonic 0.57 to 1.04 mV, the largest at ff_hot,
       where the bypass's closing in ON sets it (repair datasheet run); at most 1.09 mV in the 60
       seeded wake-ups at ss_cold and ff_hot (repair mismatch run); without the release block
       8.3 and 4.6 mV at tt and ss_cold (restart 9.9 and 8.2 mV), so the row fails there
   * - DR32
     - BIAS_OK says some bias current flows, not that the bias has settled
     - low
     - BIAS_OK keeps its meaning; the BIAS minimum raised from 16 to 24 cycles, 2 us at 12 MHz
       (design log, item 47)
     - wake bench: rows bias_settle (every corner) and bias_settle_seeded (30 samples at ss_cold),
       at most 1.5 us
     - bias_settle 0.31 to 0.98 us (ss_cold), bias_settle_seeded at most 1.02 us in 30 samples
       (ss_cold, sample 8), against 1.5 us (repair datasheet and mismatch runs)
   * - DR33
     - power-down leaves two paths on
     - low
     - the beta multiplier's ng clamped to VSS through ENA (XE11); the VREF path opened at the
       VREF_SS end of the soft-start resistor (XMSW) until the ramp starts
     - pd bench, every corner: VIN current and the VREF pin's current (row pd_vref_current, at
       most 0.1 uA)
     - the VREF pin's current in power-down at most 0.018 uA (ff_hot); the ng clamp holds ng at
       1.3 mV, but the core NMOS still leak 0.55 uA at ff_hot through XE3, which leaves PB 16 mV
       below VIN: subthreshold leakage at VGS near 0 with VIN across them, not their loop (design
       log, item 39); counted in pd_current
   * - DR34
     - the flow bench prints passing timing with no clock or with an unconstrained input
     - high
     - open: the flow script's checks are not yet added
     - none yet
     - open; signoff/pending (seq_repairs)
   * - DR35
     - the sequencer's bench cannot see two slips a designer could make
     - medium
     - open
     - none yet
     - open; signoff/pending (seq_repairs)
   * - DR36
     - the clock gate is a hand-made latch and AND, glitch-free only through a hold buffer
     - medium
     - open
     - none yet
     - open; signoff/pending (seq_repairs)
   * - DR37
     - the sequencer waits forever for BIAS_OK, and ignores its loss
     - low
     - open
     - none yet
     - open; signoff/pending (seq_repairs)
   * - DR38
     - the planted fault that must move the model is not caught at ff_hot
     - medium
     - the model's block deck converges without ngspice's transient fallback (a standing current
       through the held VOUT, Newton's limit 500; design log, item 52), after which the block fit
       of the faulty circuit gives a model at ff_hot as well; the fit's refusals are unchanged
     - faults check of signoff/crivreg.toml (sign-off); design runs of the model bench on a copy
       with the fault, extracted core
     - the faulty circuit's model PSRR at 100 kHz, 0.5 mA: 21.7, 21.6, 5.7 and 20.5 dB at tt,
       ss_cold, ss_hot and ff_hot against 41.2 to 45.7 dB (design runs); its pending row removed,
       the sign-off's faults check judges it
   * - DR44
     - DIS's falling edge dips the VREF pin 37.5 to 48.9 mV for about 1 ns
     - medium
     - wake_vref_dip read on the simulator's own points; layout not repaired
     - wake bench, extracted core, four corners, 9a95e7a
     - fails 10 mV; signoff/pending

10. Review of the repaired later-work plan
------------------------------------------

Each finding of the review of the repaired later-work plan (crivreg design review, fourth table):

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 24 18 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - DR39
     - pre-biasing VG in BIAS fights the discharge
     - high
     - VG stays clamped to VIN through BIAS; the ceiling acts only from EN_REG, while the discharge
       still holds VOUT for the ramp-start delay
     - wake bench (rows bias_vout, wake_monotonic) and modes bench (rows restart_bias_vout,
       restart_monotonic), every corner
     - bias_vout 2.7 to 7.4 mV (ff_hot), restart_bias_vout the same (repair datasheet run); at most
       7.46 mV in the 60 seeded wake-ups (repair mismatch run); wake_monotonic as DR31
   * - DR40
     - a BIAS timeout back to OFF either parks against the EN rule or loops
     - medium
     - open: no BIAS timeout is built yet
     - none yet
     - open; signoff/pending (seq_repairs)
   * - DR41
     - a clock gate that compares EN with the last sampler stage lets two short pulses add up
     - medium
     - open: the clock gate is not yet repaired
     - none yet
     - open; signoff/pending (seq_repairs)
   * - DR42
     - a BIAS_OK at half the nominal current still does not mean a settled bias
     - low
     - as DR32: the BIAS minimum of 24 cycles is the settling guarantee at 12 MHz
     - rows bias_settle and bias_settle_seeded
     - as DR32
   * - DR43
     - the sense device cannot share VSD with the pass device in a short
     - low
     - open: the current limit is not built
     - none yet
     - open; signoff/pending (current_limit)
