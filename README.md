# crivreg

crivreg is a capacitor-less 0.85 V low-dropout regulator, delivered as hard IP on IHP SG13G2, for the
core domains of an inference accelerator that have only their 100 pF of on-chip decoupling at the
output. It runs from 1.15 to 1.32 V, −40 to 125 °C, for loads of 0.5 to 5 mA, and its main figure is
supply rejection at 100 kHz. Its loop is three stages, the PMOS pass device being the third, with
nested gm-C Miller compensation and a feedforward transconductance: gm1 and Cm1 set the dominant pole
from a constant-gm bias, so the loop's bandwidth does not move with the load, and Cm2 closes an inner
Miller loop around the pass device that carries fast load steps.

```
 EN, CLK, RST_N ──▶┌──────────────────────────────────────┐──▶ READY, and BYPASS to the soft start
 (CMOS from VIN)   │ crivreg_seq: EN sampler, reset sync, │──▶ EN_BIAS, EN_REG to the blocks below
                   │ BIAS/RAMP timer, state; std cells    │◀── BIAS_OK from the bias
                   └──────────────────────────────────────┘
 VIN 1.15-1.32 V ──┬──────────────┬────────────────┬─────────────────┐
                   │              │                │                 │
             ┌─────┴─────┐  ┌─────┴──────┐  ┌──────┴──────┐   ┌──────┴──────┐
 EN_BIAS ───▶│ bias      │  │ stage 1    │  │ stage 2     │   │ pass device │
 BIAS_OK ◀───┤ beta mult.├─▶│ gm1, folded├─▶│ gm2, NMOS CS├──▶│ PMOS CS gmL ├──┬──▶ VOUT 0.85 V
             │ + start-up│  │ cascode    │V1│ + PMOS mirr.│VG │ 800u/0.18u  │  │   100 pF, 0.5-5 mA
             └───────────┘  └──┬───────┬─┘  └──┬──────────┘   └──────┬──────┘  │
 VREF 0.35 V ── soft start ────┘       │       └─ gmf: V1 drives an NMOS sink at VOUT
  830 kOhm, 2.4 pF (VREF_SS);          │  Cm1 5.0 pF: VOUT to V1   Cm2 0.6 pF: VOUT to VG
  bypassed in ON (BYPASS)              └── VFB ── R2 (7 rppd units) to VSS, R1 (10 units) to VOUT, Cff
 release block: V1 preset while EN_REG is low; VG ceiling near the pass threshold once it is high
 EN_REG low: VG clamped to VIN, VOUT discharged, soft-start capacitor held low, VREF path open
 drawn core crivreg_core = bias + soft start + stage 1 + stage 2 + gmf + release + Cm1 + Cm2;
 crivreg_pass (pass device, divider, Cff, VG clamp, discharge) stays schematic; macro
 crivreg_macro = crivreg + crivreg_seq (not drawn yet)
```
Macro `crivreg_macro VIN VREF VOUT VSS EN CLK RST_N READY` (spice/crivreg_macro.spice): the analog
top `crivreg VIN VREF VOUT VSS EN_BIAS EN_REG BYPASS BIAS_OK` (spice/crivreg.spice) with its power-up
sequencer crivreg_seq (rtl/crivreg_seq.sv). One subcircuit a file under spice/, each device with the
reason for its size beside it; synthesisable SystemVerilog under rtl/; benches under benches/.

EN, CLK, RST_N and READY are CMOS levels referred to VIN (low at most 0.3·VIN, high at least
0.7·VIN); the sequencer's standard cells run from VIN. EN high, seen on three samples in a row, starts
the wake-up: EN_BIAS high (bias and both stages on, stage 1's output V1 preset to the level at which
stage 2 regulates); at least 24 cycles later, once the bias has settled, and once BIAS_OK has passed
two synchronising flops, EN_REG high: VG drops to just above the pass device's threshold and, some
0.1 us later, the discharge lets go and stage 1's reference rises from VREF through the soft start
(about 2 us), so that VOUT follows it without winding up; 192 cycles later, READY high, and the soft
start's resistor is bypassed, so that its noise stays off VOUT. EN seen low on three samples takes
both enables low on one edge, within 5 cycles: the pass device's gate is clamped to VIN, VOUT
discharged through 0.14 to 0.21 kΩ and the soft-start capacitor held low with the VREF path open.
A pulse on EN under 2 cycles is never acted on, one of 3 cycles or more always
is; a wake-up aborted in BIAS or RAMP starts again from OFF. RST_N low takes both enables low at once
and is released through two flops; it must be low while VIN ramps, until VIN has passed 1.1 V (the
SoC's always-on power-on reset). CLK (8 to 12 MHz) is needed only to change state: stopped, the state
and the regulation hold. READY is a sequence flag, not a VOUT monitor: it comes at least 2 us after
VOUT is within 1 % at 12 MHz, and later at slower clocks.

## Results

Every locked row and the project's own rows, worst over the four locked corners (tt, ss_cold, ss_hot,
ff_hot), from runs on a clean clone of b49931f, 2026-12-25, with the drawn core extracted by Magic
(capacitance only), crivreg_pass (pass device, divider, Cff, VG clamp, discharge) and the kit's
sg13g2_buf_2 from their schematics, and the sequencer in d_cosim as the flow's routed netlist:

- `make datasheet`: every row bench at the four corners (run R1), the power-down sweep over
  temperature (R4), the logic's command benches once (R5), the devices' rows on the schematic (R2)
  and the drawn core's own configuration (R3);
- mismatch rows: `signoff sim signoff/crivreg.toml function wake dc` and `signoff sim
  signoff/crivreg_schematic.toml sat` on the same clone, 30 fixed-seed samples a corner where the
  row asks for them.

The sign-off run of each configuration (`.ci/run`, `make test`) judges the same rows, mismatch
samples included; CI passes when each ends SIGNOFF PASS, or SIGNOFF OPEN on pending rows alone. The
rows that probe devices run on the schematic alone in signoff/crivreg_schematic.toml, since the
extraction renumbers devices and leaves the DC point as drawn. signoff labels every row of
signoff/crivreg.toml "met on the schematic" while crivreg_pass is schematic, though the core is
extracted.

| row | limit | figure |
|---|---|---|
| regulates_tt: \|VOUT − 0.85 V\| after power-up, 0.5 and 5 mA, tt | ≤ 30 mV | 2.07 mV |
| regulates: the same at every corner | ≤ 30 mV | 2.83 mV (ss_cold) |
| starts: from a 10 us VIN ramp, RST_N from VIN ≥ 1.1 V | ≤ 50 us | 24.6 us (ss_cold) |
| psrr_dc_5ma | ≥ 50 dB | 57.4 dB (ss_hot) |
| psrr_100k_0p5ma (stretch 30 dB) | ≥ 25 dB | 42.1 dB (ss_cold) |
| psrr_100k_5ma (stretch 30 dB) | ≥ 25 dB | 41.4 dB (ss_cold) |
| phase_margin, 0.5 to 5 mA | ≥ 45° | 65.3° (ff_hot) |
| gain_margin, 0.5 to 5 mA | ≥ 10 dB | 12.4 dB (ff_hot) |
| undershoot, 0.5 → 5 mA in 2 us | ≤ 200 mV | 12.5 mV (ss_hot) |
| recovery to within 1 % | ≤ 5 us | 0 us |
| vout_accuracy, VIN 1.15 to 1.32 V, 0.5 to 5 mA | ≤ 30 mV | 2.74 mV (ss_cold) |
| vout_accuracy_mismatch, 30 samples a corner | ≤ 30 mV | 6.82 mV (ss_cold, sample 20) |
| ground_current at 0.5 mA, tt (stretch 60 uA), with the sequencer's buffers | ≤ 100 uA | 39.6 uA |
| pass_gm at 0.5 mA (pass device schematic, L 0.18 um) | ≥ 6 mS | 8.50 mS (ff_hot) |
| model_psrr_100k: model against transistors, 0.5 and 5 mA | ≤ 3 dB | 0.31 dB (ff_hot) |
| output_noise, 10 Hz to 10 MHz (gates nothing) | none | 403.7 uVrms (ff_hot) |
| own: starts_seeded, 30 samples at ss_cold and ff_hot | ≤ 50 us | 24.6 us (ss_cold, sample 13) |
| own: starts_fast_ramp, 100 ns ramp | ≤ 50 us | 15.1 us (ss_cold) |
| own: boost_phase_margin, 0.5 and 5 mA | ≥ 45° | 83.9° (ss_hot) |
| own: model_psrr_100k_0p5ma, the model's own PSRR | ≥ 25 dB | 41.9 dB (ss_cold) |
| own: model_psrr_100k_5ma, the same at 5 mA | ≥ 25 dB | 41.2 dB (ss_cold) |
| own: model_psrr_1m, model against transistors at 1 MHz, both loads | ≤ 3 dB | 0.22 dB (ss_cold) |
| own: model_undershoot, model against transistors, 2 us load step | ≤ 25 % | 3.72 % (ss_cold) |
| own: model_wake, model against transistors, EN_BIAS to VOUT within 1 % | ≤ 0.5 us | 0.087 us (ss_cold) |
| own: powerup_peak, 10 us VIN ramp | ≤ 892.5 mV | 853.0 mV (ss_cold) |
| own: psrr_min_1_20mhz (stretch) | ≥ 0 dB | −1.62 dB (ff_hot) |
| own: pd_current_tt, VIN current in power-down, the sequencer's leakage included | ≤ 1 uA | 0.069 uA |
| own: pd_current, every corner | ≤ 15 uA | 8.76 uA (ff_hot) |
| own: pd_vref_current, the VREF pin's current in power-down | ≤ 0.1 uA | 0.018 uA (ff_hot) |
| own: pd_vout, 20 us after power-down, no load | ≤ 50 mV | 0.36 mV (ff_hot) |
| own: wake_time, EN to VOUT within 1 %, 8 MHz | ≤ 20 us | 15.6 us (ss_cold) |
| own: wake_time_seeded, 30 samples at ss_cold and ff_hot | ≤ 20 us | 15.6 us (ss_cold, sample 13) |
| own: bias_start, EN_BIAS to BIAS_OK | ≤ 4 us | 0.070 us (ss_hot) |
| own: bias_start_seeded, 30 samples at ss_cold | ≤ 4 us | 0.060 us (ss_cold, sample 1) |
| own: bias_settle, EN_BIAS to the bias current within 5 % | ≤ 1.5 us | 0.98 us (ss_cold) |
| own: bias_settle_seeded, 30 samples at ss_cold | ≤ 1.5 us | 1.02 us (ss_cold, sample 8) |
| own: bias_vout, VOUT in BIAS | ≤ 10 mV | 7.36 mV (ff_hot) |
| own: wake_peak | ≤ 892.5 mV | 853.3 mV (ss_cold) |
| own: wake_monotonic, VOUT's largest fall below its running peak from EN_REG on | ≤ 2 mV | 1.06 mV (ff_hot) |
| own: wake_vref_dip, VREF pin through 10 kΩ | ≤ 10 mV | fails: 48.9 mV (ff_hot; extracted core, `signoff sim signoff/crivreg.toml wake` on 9a95e7a) |
| own: ready_margin, READY after VOUT within 1 %, 12 MHz | ≥ 2 us | 4.04 us (ss_cold) |
| own: en_pulse_ignored, a 1-cycle EN pulse changes nothing | ≥ 1 | 1 at every corner |
| own: abort_peak, EN low 10 cycles in RAMP | ≤ 892.5 mV | 853.0 mV (ss_cold) |
| own: restart_monotonic, the wake-up after that abort | ≤ 2 mV | 1.04 mV (ff_hot) |
| own: restart_bias_vout, VOUT in its BIAS | ≤ 10 mV | 7.36 mV (ff_hot) |
| own: clk_stop_hold, VOUT with CLK held 10 us in ON | ≤ 1 % | 8.4e-6 % (ss_cold) |
| own: rst_power_down, VOUT 20 us after RST_N low in ON | ≤ 50 mV | 0.36 mV (ff_hot) |
| own: seq_violations, routed sequencer's DRC count | 0 | 0 |
| own: seq_setup_slow, 12 MHz, 5 % derate | ≥ 0 ns | 19.6 ns |
| own: seq_setup_fast | ≥ 0 ns | 19.9 ns |
| own: seq_hold_slow | ≥ 0 ns | 0.42 ns |
| own: seq_hold_fast | ≥ 0 ns | 0.11 ns |
| own: logic_current, typical, 10 MHz, ON | ≤ 5 uA | 3.45 uA |
| own: seq_failures, sequencer bench | 0 | 0 |
| own: reset_unknown, X or Z outputs after reset | 0 | 0 |
| own: stage1_gain, crivreg_core.toml | ≥ 60 dB | 72.5 dB (ss_hot) |
| own: core_area, crivreg_core.toml | ≤ 30,000 um² | 29,022 um² (drawn) |
| own: sat_margin, stages 1 and 2 and the pass device (schematic) | ≥ 25 mV | 41.3 mV (ff_hot) |
| own: sat_margin_mismatch, 30 samples a corner (schematic) | ≥ 25 mV | 28.6 mV (ss_hot, sample 6) |
| own: startup_off, start-up branch once running (schematic) | ≤ 1 % | 0.036 % (ff_hot) |

The drawn core passes the kit's KLayout DRC deck, Magic's DRC (zero errors) and LVS in netgen
(`make layout`; signoff/crivreg_core.toml ends SIGNOFF PASS in run R3); the own rule script finds no
LU.b or wide-metal spacing violation on it. Its matched pairs (VFB and VREF_SS, GL and GR, FL and FR,
SBL and SBR) lie within 2 % of each other in wiring capacitance (layout/pairs.py on the extraction of
run R3). No bench of these runs needed ngspice's transient fallback, and the model bench stops if one
does. What is not met or not built stands in signoff/pending, which CI prints. `make crossings`
records the benches at five crossings of the corners (doc/crossings.rst, generated from a clean clone
of 0939dc7, before this circuit's power-down repairs): every judged figure passed but the stretch row
psrr_min_1_20mhz; its wake_vref_dip figures were read on a 10 ns grid, which steps over a dip of
about 1 ns, and are marked as such. doc/design_review.rst gives the run behind each review finding;
doc/design_log.rst, each design failure met and its fix. doc/crivreg_core_layout.png is the drawn
core, generated by layout/png.py (`make layout-png`).

## Records and output capacitance

The recorded runs below are not part of CI; each writes its generated document into doc/.

- `make records` (doc/records.rst, from a clean clone of 561741e): the flow's gcd, routed on the
  kit's cells and simulated at gate level in Icarus with seeded inputs, 18 offset copies scaled to a
  5 mA mean, through 0.5 Ω, 1 nH and 5 nF to VIN, for 1.1 ms: VIN noise 223 uV rms (2.21 mV
  peak-to-peak), the model's VOUT noise 165 uV rms, −2.7 dB. Most of the record's noise lies above
  10 MHz, where the regulator rejects little and the model is carried beyond the range it was held
  to.
- `make cload-sweep` (doc/cload_sweep.rst, from a clean clone of b7b90ff, extracted core, four
  corners, 0.5 to 5 mA): The sweep was run on b7b90ff, before the pass device's present length,
  and does not hold for the current design: at 160 pF the gain margin fails 10 dB at ff_hot,
  0.5 mA (9.66 dB in the loop bench on 9a95e7a, extracted core). The margins are specified at
  100 pF (the datasheet, section 4).
- `make datasheet` (doc/datasheet.rst): electrical characteristics over the corners, typical curves
  (doc/datasheet_*.png), power-down and wake-up, the layout with its paired-net table, the model's
  agreement, the records and what is unmet; it runs only on a clean tree and names its commit.

## Model

model/ holds a timed real-number model of the regulator (model/crivreg.sv, with its testbench
model/tb_crivreg.sv) that runs in Verilator and Icarus. Its three nodes V1, VG and VOUT are
integrated by forward Euler at a fixed 100 ps step; each stage is its transconductance, conductance
and capacitance about the fitted operating point, with Cm1, Cm2 and the pass device's Cgd between
the nodes, gmf, the divider (7/17), the 100 pF and a load current. VIN reaches V1 and VG through a
conductance, a capacitance and two lagging bias or mirror nodes each. The pass device alone is
large-signal: I = IS·ln²(1 + e^((VSG − VT)/2nUT))·(1 + λ·ΔVSD), through its two measured points
(0.5 and 5 mA), so that VOUT can start from 0 V and a load step moves its gm. Its ports add EN_BIAS,
EN_REG and BIAS_OK: BIAS_OK rises T_BIAS after EN_BIAS; EN_REG low clamps VG to VIN, holds the
soft-start reference at 0 V and discharges VOUT, with its own capacitance C_OFF, through R_DIS (a
current load stops it at 0 V);
EN_REG high with the bias on lets the reference rise as VREF·(1 − e^(−t/TAU_SS)) and the loop follow.

The bench `model` (model/run.py, `make model`) does, at the corner it runs at:

- model/blocks.sp: the blocks with the loop open, VFB and VOUT held by sources, at 0.5 and 5 mA:
  stage 1 drives V1 into stage 2 and Cm1, stage 2 drives VG into the pass gate and Cm2, and the pass
  device, load, divider and 100 pF return their current to the VOUT source; six AC runs (VFB, VIN,
  VOUT, a current into V1, a current into VG, and a current into V1 with VG held). The operating
  point is the held VOUT at which the blocks drive no current into it, found by DC sweeps and
  operating points; a standing current of 20 times the load through the hold, taken off each DC
  reading, lets every operating point converge without ngspice's transient fallback; no run closes
  the loop;
- model/pass.sp: the pass device's gmL, gds, Cgs, Cgd and Cdb at 0.5 and 5 mA;
- model/modes.sp: a wake-up (EN_BIAS at 1 us, EN_REG at 3 us) and power-down (both at 24 us) on
  transistors at 0.5 mA, for T_BIAS (BIAS_OK), TAU_SS (VREF_SS) and R_DIS (VOUT's decay), and an AC
  probe at VOUT in power-down for C_OFF;
- model/fit.py: each node's admittances by regression over the runs that leave VIN alone, each VIN
  path as what remains of its node's current in the VIN run, then the fitted forms, into
  crivreg_params.svh;
- one Verilator build, then the model against transistor runs its fit never reads: a 10 mV sine on
  VIN at 100 kHz and 1 MHz at both loads against benches/psrr.sp, the 0.5 to 5 mA step with a 2 us
  edge against benches/load_step.sp (the model driven by the load current the transistors drew),
  and the wake-up against model/modes.sp.

The bench stops when any of its ngspice runs (blocks, pass, modes, psrr, load_step) reached an
operating point through ngspice's transient fallback.
It prints the fitted stage-2 gain, T_BIAS, TAU_SS, R_DIS and C_OFF, the model's own PSRR at 100 kHz,
and psrr_100k_err_db, model_psrr_1m_err_db (both loads), model_undershoot_err_pct and
model_wake_err_us for the rows model_psrr_100k (locked), model_psrr_1m, model_undershoot and
model_wake. In the datasheet run of b49931f (four corners, extracted core, crivreg_pass schematic)
the model followed the transistors within 0.31 dB at 100 kHz and 0.22 dB at 1 MHz, the undershoot
within 3.7 % and the wake-up within 0.087 us. `make model-params` writes each corner's fit to
model/params/CORNER/crivreg_params.svh (committed from a clean clone of b1ddf5d, each file naming
it), so that the model runs without the kit: build with -Imodel/params/CORNER. In `make review-runs`
(a clean clone of 4d43404, before the power-down repairs), stage 2 loaded by 0.75 MOhm more
(tests/cases/dr14_stage2_half_gain.patch, tt, schematic) refits its gain from 25.5 to 19.1 dB, and
the model still follows the transistors' PSRR as it falls by 1.3 dB at 100 kHz.

The testbench also reads VIN from a file of `time_s vin_V` lines (`+vin_file=`), the load from
`time_s iload_A` lines (`+iload_file=`), and writes `time_s vin_V vout_V` lines (`+vout_file=`);
its plusargs are listed at the top of model/tb_crivreg.sv. tests/cases/model/run.sh holds the
bench's known-answer tests (`make test`), among them a wake-up of each committed parameter set in
Icarus and one run compared between Icarus and Verilator. The planted fault
tests/cases/fault_model_boost_open.patch opens one stage-1 boost loop (XMC1's gate on PCB instead of
GL, in the schematic and the layout script): in design runs on a copy with the fault, extracted
core, the model's PSRR at 100 kHz falls to 21.7, 21.6, 5.7 and 20.5 dB at tt, ss_cold, ss_hot and
ff_hot (0.5 mA) against 41 to 46 dB, and its own rows refuse it at every corner (design log, items
37 and 52).

## Sequencer

rtl/crivreg_seq.sv is the power-up sequencer, synthesisable SystemVerilog: a reset synchroniser (two
flops, asserted at once, released on the clock), the EN sampler (two synchronising flops and two more
samples; three equal samples act), BIAS_OK's two synchronising flops, the state (OFF, BIAS, RAMP,
ON, whose three flops are EN_BIAS, EN_REG and READY themselves, so no output glitches) and an 8-bit
count. A latch clock gate stops every flop but the EN sampler's in OFF and ON, where nothing changes
until EN does: clocked every cycle, its 19 flops drew 12.2 uA at 10 MHz against the 5 uA budget
(`make seq` of bac4131, routed netlist, typical Liberty; design log, item 32).

`make seq` (rtl/flow.sh, with rtl/config.mk and rtl/crivreg_seq.sdc) runs the kit's stock
OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2) from synthesis to the routed GDS and a LEF
abstract, with CORNERS slow and fast, a 5 % derate (early 0.95, late 1.05), a 0.1 ns hold margin, the
clock tree clustered by 8 and not balanced across the clock gate, the tracks at 0.48 and 0.42 um and
fillers without decaps. It removes the old results first and leaves build/seq/crivreg_seq.v (the
flow's final netlist), .gds and .lef only once every step has passed (flow, violation count,
activity run, the three figure sessions), so that a failed run leaves no netlist for the next make
to take as built; it prints the detailed router's violation count, the worst setup and hold slack with only the slow
or only the fast Liberty loaded, and the logic current: OpenROAD's power report on the routed netlist
at the typical Liberty corner (1.20 V, 25 °C), CLK 10 MHz, in ON, with the activity of a gate-level
Icarus run of that netlist (benches/seq_activity.sv), so that the clock gate counts as it switches.

Its benches, each a command bench with no corners in signoff/crivreg.toml:

- seq_flow (rtl/flow.sh): rows seq_violations, seq_setup_slow, seq_setup_fast, seq_hold_slow,
  seq_hold_fast and logic_current;
- seq (benches/seq.sh, benches/tb_seq.sv): the RTL around the model, built in Verilator once for each
  corner's committed model parameters, self-checking with a fixed seed: wake-up and power-down at 8,
  10 and 12 MHz, EN pulses of 1, 2 and 3 cycles high and low at seeded phases, BIAS_OK held late, an
  abort in BIAS and in RAMP, RST_N in each state, CLK stopped in BIAS, RAMP and ON, and READY at
  least 2 us after the model's VOUT is within 1 %; row seq_failures. The planted fault
  tests/cases/fault_seq_en_one_sample.patch acts on EN after one sample and fails it;
- seq_reset (benches/seq_reset.sh, benches/seq_reset.sv): Icarus on the RTL and on the flow's
  netlist from `make seq` (the one the co-simulation runs), reset with every input unknown; row reset_unknown counts X or Z
  outputs at every clock from reset on.

In ngspice the sequencer is the flow's netlist co-simulated by d_cosim: `make cosim` compiles it with
the kit's Verilog cell models in Icarus (build/seq/crivreg_seq.vvp, in the two-vector wrapper
benches/crivreg_seq_cosim.sv), and crivreg_macro reads it through $ROOT. Its inputs are read at half
of VIN; its outputs drive the analog blocks through the kit's sg13g2_buf_2 as transistors from VIN.
The function, iq, wake, pd, modes and ready benches run crivreg_macro with CLK, EN and RST_N from
sources with 2 ns edges through 1 kΩ; the VIN-ramp benches release RST_N from a bench power-on reset
once VIN has passed 1.1 V. In the function bench CLK runs from 1 us before RST_N is released until
35 us, after READY, and is held low from then on: in reset and in ON an edge changes no flop, and at
tt the same run with CLK on throughout gave the same figures (design runs on the schematic: 2.1129
against 2.113 mV, 21.16 us both), at a third of the run time. The AC and DC benches drive EN_BIAS
and EN_REG high from sources, since an operating point cannot settle flip-flops. signoff labels
these runs with "Schematic of sg13g2_buf_2": the kit's SPICE netlist of its buffer cell.

d_cosim carries no supply current, so `make cosim` also runs the flow's netlist through the pd bench's
power-down in Icarus (benches/seq_off_state.sv) and writes it as the kit's SPICE cells with every net's
and every cell's inner node's state in OFF as initial conditions (rtl/seq_spice.py,
build/seq/crivreg_seq_off.spice); the pd bench's post script benches/seq_leak.py solves its first point
with every node held there, at the run's models, temperature and VIN, releases it for 200 ns, checks
every net on its rail, and prints seq_leak_ua and pd_current_ua, the deck's pd_analog_ua plus it
(design log, items 38 and 53).

## Set-up

    make setup                               # installs what can be installed, checks the rest

`make setup` installs, as root or through sudo, the Debian packages of the commands that are missing
(make, gawk, git, patch, ngspice, verilator, g++ as Verilator's C++ compiler, iverilog), and with pip, into
the Python that PYTHON_EXE names (python3 when it is unset), the modules that are missing (klayout,
numpy, matplotlib, pillow). It then stops, naming each one, on what it cannot install:

| need | for | where it comes from |
|---|---|---|
| PDK_ROOT, holding ihp-sg13g2 | every target | the IHP SG13G2 kit, with the tool image |
| `signoff` | every target but layout-gds and layout-png | the project's sign-off, with the tool image (`signoff help`) |
| Magic | layout and every target on the extracted core | the tool image |
| netgen, the `klayout` command | layout, test, datasheet (LVS, the kit's DRC deck) | the tool image |
| Python 3.11 or newer (tomllib) as PYTHON_EXE, `python3` on PATH | every target; python3 runs the command benches | the system |
| FLOW_HOME, with ihp-sg13g2 and its gcd design; yosys, openroad | seq, cosim, test, the targets that run the macro's benches, records | OpenROAD-flow-scripts, with the tool image |

Each target checks what it
needs before it deletes or runs anything, and stops with the list of what is missing.

`signoff` judges the runs: only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that all that failed is on the pending list, which is not a sign-off.

    make spice                               # every bench on the schematic at tt
    make spice CORNER=ss_cold                # the same at a locked corner, with its own VIN and TEMP
    make spice CORNER=ff VIN=1.32 TEMP=-40   # the same at a process, input and temperature: corner ff_1v32_m40c
    make spice CORNER=ss VIN=1.15 TEMP=-40   # corner ss_1v15_m40c: 13.0 min (777 s) at JOBS=2, sequencer routed
    make spice CORNER=ss VIN=1.15 TEMP=-40 SAMPLES=0  # the same on the nominal sample alone: 1.8 min (107 s)
    make pex   CORNER=ff VIN=1.32 TEMP=125   # the core drawn and extracted, then loop, psrr, load_step on it
    make model CORNER=ss VIN=1.15 TEMP=125   # block decks, fit and Verilator model against the transistor PSRR
    make seq                                 # sequencer through the stock flow into build/seq, with its figures
    make cosim                               # the flow's netlist compiled in Icarus for ngspice's d_cosim
    make model-params                        # the model fitted at the four corners, into model/params/ (committed)
    make layout                              # core drawn by Magic, DRC in Magic and KLayout, LVS in netgen, rule script
    make layout-png                          # the layout picture, doc/crivreg_core_layout.png
    make crossings                           # benches at five corner crossings, into doc/crossings.rst
    make cload-sweep                         # loop margins over output capacitance, into doc/cload_sweep.rst
    make records                             # gcd activity through a supply grid, run on the model, into doc/records.rst
    make datasheet                           # fresh runs, curves and plots, into doc/datasheet.rst
    make slow-ramp                           # start-up from a 1 ms VIN ramp at ss_cold and ff_hot
    make review-runs                         # the design-review variants (patches in tests/cases on a copy)
    make test                                # layout, rule script, model tests, make spice's set-up path, signoff run on each configuration, pending list

`make spice`, `make pex` and `make model` take CORNER as a locked corner of
signoff/crivreg.limits.toml (tt, ss_cold, ss_hot, ff_hot; default tt), which brings its own VIN and
TEMP, or as a process (tt, ss, ff) with VIN from 1.15 to 1.32 V and TEMP from −40 to 125 °C (each
1.20 V and 27 °C, tt's, when not given). A process run gets a corner of its own, named after process,
input and temperature, in build/corners/, with the passives of that process's locked corner: for ss,
ss_cold's (wcs) below 27 °C and ss_hot's (bcs) from 27 °C; for ff, ff_hot's (bcs); for tt, typical.
A VIN or TEMP that conflicts with a locked corner, a value out of range or an unknown CORNER stops the
target with a message (exit 2). JOBS sets the cores of each signoff command (default 2); in `make
spice`, the cores of all its benches together. CORNER, VIN, TEMP and SAMPLES reach no tool's
environment and no sub-make: Icarus and Python take TEMP as their temporary folder.

The first `make spice` in a fresh tree, or after a change to the sequencer's sources, routes the
sequencer through the stock flow (`make seq`'s steps, then `make cosim`) before any bench: about
75 s on two cores (the flow took 73 s and 81 s in two runs here). It then runs each bench as its own
`signoff sim`, with its own folder build/spice/BENCH, and prints the bench's output as the bench
ends, under a line `== BENCH: exit N after T s (K of 17)`. The benches without mismatch rows run
first, one core each and JOBS of them at once; then function, dc, wake and sat, whose rows carry 30
mismatch samples, each alone on all JOBS cores. SAMPLES=0 passes `--samples 0` to each `signoff
sim`: the benches run their nominal sample and the mismatch rows (starts_seeded,
vout_accuracy_mismatch, wake_time_seeded, bias_start_seeded, bias_settle_seeded,
sat_margin_mismatch) are left out. make
stops non-zero when any bench misses a row or fails; its last line names the worst bench status
(Error 1: a missed row or a failed run; Error 2: a configuration signoff cannot read, after which no
further bench starts).

The wall times above are of `make spice CORNER=ss VIN=1.15 TEMP=-40` at commit 20a037c with JOBS=2
(the default), the sequencer already routed (its build took 81 s before them), measured with
/usr/bin/time on an 8-core machine shared with two other workers, the SAMPLES=0 run with an empty
HOME. No other corner was run with the simulator; the ff command above ran through the set-up test
below, with the stand-in.

| run | benches | wall time | longest benches |
|---|---|---|---|
| defaults | 17, 30 mismatch samples in function, dc, wake and sat | 777 s | wake 324 s, function 320 s, sat 58 s (2 cores each) |
| SAMPLES=0 | 17, nominal sample only | 107 s | function 52 s, modes 30 s, iq 29 s (1 core each) |

`make test` runs the same set-up path on a clean copy (tests/cases/make/run.sh): the tracked files
alone in a temporary folder with an empty HOME, `make spice CORNER=ss VIN=1.15 TEMP=-40` and `make
spice CORNER=ff VIN=1.32 TEMP=-40` (and the first with SAMPLES=0) with signoff replaced by
tests/cases/make/standin.sh, which echoes its arguments; it checks that the sequencer is routed, the
corner files written with their VIN and TEMP, one `signoff sim` for every bench of BENCHES and
SCHBENCH at that corner, each printed, and no CORNER, VIN, TEMP or SAMPLES in the stand-in's
environment; that TEMP=200 and CORNER=nokit stop with exit 2 before anything runs; that a missed row
and an unreadable configuration end make spice with Error 1 and Error 2; and that a flow failing in
its slow figure session leaves no netlist, GDS or LEF in build/seq. It takes about 2.5 min, two
sequencer routings.

`make slow-ramp`, `make review-runs`, `make crossings`, `make cload-sweep`, `make records` and `make
datasheet` are recorded runs: CI does not run them, and their results are written into doc/. CI runs
`.ci/run`, which calls `make setup`, then `make test`.
