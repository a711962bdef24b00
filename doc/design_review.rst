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
     - ``make test`` (``signoff run`` on each configuration in signoff/), 2026-12-24
     - crivreg.toml: core extracted (capacitance only), pass device and divider schematic;
       crivreg_schematic.toml: schematic; crivreg_core.toml: core extracted
   * - review variants
     - ``make review-runs``: a patch from tests/cases on a copy, one bench
     - schematic (``--schematic``)
   * - crossings
     - ``make crossings``, figures in the crivreg corner crossings document
     - core extracted; istart and sat on the schematic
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
     - extracted core: PM 64.1 to 72.4°, GM 12.4 to 21.3 dB; the least of both at ff_hot, 0.5 mA
   * - DR2
     - gmf = gm2 credited with cancelling an inner pole
     - medium
     - claim struck: gmf only cancels the right-half-plane zero of the Miller feed-through (see DR11)
     - loop, psrr and load_step with and without gmf; recorded run ``make review-runs``
       (tests/cases/dr2_no_gmf.patch)
     - PM and GM move by 0.1°, 0.1 dB at ss_hot and ff_hot (table in section 4)
   * - DR3
     - PSRR mechanism misstated: a model without the VIN paths into V1 and VG is 4 to 10 dB off
     - high
     - stage benches measure VIN→V1 and VIN→VG with three excitations (design log, item 9); the model
       carries both VIN paths, fitted from a five-excitation block run at each corner
     - ea1 and ea2 benches; rows psrr_100k_0p5ma, psrr_100k_5ma and model_psrr_100k; sign-off
     - PSRR at 100 kHz 42.3 to 47.2 dB (0.5 mA) and 41.8 to 47.1 dB (5 mA), extracted core, least at
       ss_cold; stage 1 at tt, extracted: gain 79.9 dB at 10 Hz, VIN→V1 −29.6 dB at 100 kHz (before
       Cm1 went to 5.0 pF). Model against transistors at 100 kHz: at most 0.011 dB over the four
       corners and both loads
   * - DR4
     - DC PSRR bounded by stage 1's VIN-side conductance: 46 to 48 dB against the locked 50 dB
     - high
     - regulated NMOS cascodes on both folding branches (design log, item 1); since DR13's repair
       the mirror's ratio moves with VIN (design log, item 14)
     - row psrr_dc_5ma, every corner; ea1 bench VIN→V1; sign-off
     - 57.4 dB (ss_hot) to 61.7 dB, extracted core: the locked 50 dB is met, the architecture's
       58 dB budget is missed by 0.6 dB at ss_hot (signoff/pending, psrr_dc_budget)
   * - DR5
     - pole at VFB (41 kΩ with about 0.2 pF) costs about 10° at fu
     - medium
     - Cff, a 10 × 10 um MIM across R1; the loop bench keeps the divider and Cff in the loop
     - loop bench PM, every corner; sign-off
     - PM at least 64.1° at every corner and load, extracted core
   * - DR6
     - load_step bench could not fail, or could void itself
     - medium
     - sink fed by a linear 2 us reference ramp, at least 10 us of plateau, no last-crossing measure
       that voids the run
     - rows undershoot and recovery, every corner (sign-off); recorded runs ``make review-runs``:
       Cm1 × 4 (dr6_cm1_x4.patch) and a loop made slow on purpose (dr6_slow_loop.patch), tt
     - undershoot 8.4 to 10.4 mV, recovery 0 us, extracted core. Cm1 × 4: undershoot 9.1 mV,
       recovery 0 us (the edge is carried by the inner Miller loop); slow loop: recovery 5.97 us
       (over the 5 us limit), so the figure does move
   * - DR7
     - V1's headroom at ff_hot not budgeted
     - high
     - folding nodes at a boost amplifier's VGS plus a PTAT drop (design log, items 3, 5, 6); stage-2
       device L 3.3u to centre V1 (item 13)
     - sat bench, rows sat_margin and sat_margin_mismatch (crivreg_schematic.toml); sign-off
     - least VDS − VDsat of stages 1 and 2: 41.6 mV nominal (ff_hot), 30.2 mV in the worst of 120
       samples (ff_hot, sample 9); schematic
   * - DR8
     - start-up not shown under mismatch or at other ramp rates; off-state leakage at ff_hot
     - high
     - level-sensing start-up that shuts itself off (design log, items 8 and 15)
     - rows starts_seeded, starts_fast_ramp (sign-off, extracted core), startup_off (istart bench,
       schematic); design run with the core held off by 10 MΩ at ss_cold; recorded run
       ``make slow-ramp``
     - 30 samples at ss_cold and ff_hot: 7.9 to 10.7 us; 100 ns ramp: 0.91 to 1.48 us; start-up
       branch at most 0.033 % of the core current (ff_hot), 0.058 % over the crossings. Held-off
       core: starts from 10 us and 100 ns ramps, stays off with the injector removed (795 mV
       error). ``make slow-ramp``, 1 ms ramp at ss_cold and ff_hot: VOUT within 1 % at 754 and
       654 us from the ramp's start (it follows the ramp; the start-up rows, set for 10 us, miss
       there as expected), regulation error 2.83 and 0.92 mV, schematic
   * - DR9
     - function windows could fall before a slow but legal start-up
     - low
     - timeline: ramp 0 to 10 us, 0.5 mA window from 55 us, ripple, 5 mA window to 100 us
     - function bench, every corner; sign-off
     - start-up 7.9 to 10.5 us; regulation error at most 2.83 mV in the windows, extracted core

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
     - extracted core: PM 91.0 to 91.6°; schematic (design run): 79.1 to 81.8°, unity gain near
       17 MHz
   * - DR11
     - the feedforward gmf does no measurable work
     - medium
     - kept as drawn: it cancels only the right-half-plane zero of the Miller feed-through, far above
       fu; placing the inner pole would need gmf near gmL, about 0.4 mA, over the 60 uA stretch
       budget of ground current
     - loop, psrr and load_step with and without gmf at ss_hot and ff_hot, 0.5 mA, schematic;
       recorded run ``make review-runs``
     - differences of 0.1° PM, 0.1 dB GM, 0.05 dB PSRR and 0.02 mV overshoot (section 4)
   * - DR12
     - VOUT overshoots at power-up and no row sees it
     - medium
     - project stretch row powerup_peak (at most 892.5 mV) printed by the function bench; the soft
       start comes with the power-down state
     - function bench, every corner; sign-off
     - missed: 974.0 mV at tt, 852.7 mV at ss_cold from a 10 us ramp, extracted core; listed in
       signoff/pending
   * - DR13
     - stage 1's cascoded PMOS mirror load barely saturated at low VIN: 2.3 mV in the worst sample
     - high
     - diode side of the mirror without its cascode, loads 16u/4u, NMOS cascodes 24u/1u, stage-2
       device L 3.3u (design log, item 13)
     - sat bench, rows sat_margin (nominal) and sat_margin_mismatch (30 samples at each corner);
       sign-off, schematic
     - least margin 41.6 mV nominal (ff_hot), 30.2 mV over 120 samples; limit 25 mV

4. DR11 runs
------------

With and without gmf, at 0.5 mA, schematic (``signoff sim ... loop psrr load_step --schematic`` and
``make review-runs``):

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
     - 67.34
     - 15.00
     - 42.12
     - 3.27
   * - ss_hot
     - without
     - 67.40
     - 14.90
     - 42.17
     - 3.29
   * - ff_hot
     - with
     - 66.72
     - 14.00
     - 45.84
     - 3.32
   * - ff_hot
     - without
     - 66.78
     - 13.89
     - 45.89
     - 3.34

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
