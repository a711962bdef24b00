# crivreg

crivreg is a capacitor-less 0.85 V low-dropout regulator, delivered as hard IP on IHP SG13G2, for the
core domains of an inference accelerator that have only their 100 pF of on-chip decoupling at the
output. It runs from 1.15 to 1.32 V, −40 to 125 °C, for loads of 0.5 to 5 mA, and its main figure is
supply rejection at 100 kHz. Its loop is three stages, the PMOS pass device being the third, with
nested gm-C Miller compensation and a feedforward transconductance: gm1 and Cm1 set the dominant pole
from a constant-gm bias, so the loop's bandwidth does not move with the load, and Cm2 closes an inner
Miller loop around the pass device that carries fast load steps.

```
 VIN 1.15-1.32 V ──┬──────────────┬────────────────┬─────────────────┐
                   │              │                │                 │
             ┌─────┴─────┐  ┌─────┴──────┐  ┌──────┴──────┐   ┌──────┴──────┐
             │ bias      │  │ stage 1    │  │ stage 2     │   │ pass device │
             │ beta mult.├─▶│ gm1, folded├─▶│ gm2, NMOS CS├──▶│ PMOS CS gmL ├──┬──▶ VOUT 0.85 V
             │ + start-up│  │ cascode    │V1│ + PMOS mirr.│VG │ 800u/0.13u  │  │   100 pF, 0.5-5 mA
             └───────────┘  └──┬───────┬─┘  └──┬──────────┘   └─────────────┘  │
 VREF 0.35 V ──────────────────┘       │       └─ gmf: V1 drives an NMOS sink at VOUT
                                       │  Cm1 5.0 pF: VOUT to V1   Cm2 0.6 pF: VOUT to VG
                                       └── VFB ── R2 (7 rppd units) to VSS, R1 (10 units) to VOUT, Cff
 drawn core crivreg_core = bias + stage 1 + stage 2 + gmf + Cm1 + Cm2; pass device and divider stay schematic
```

Top cell `crivreg VIN VREF VOUT VSS` (spice/crivreg.spice); one subcircuit a file under spice/, each
device with the reason for its size beside it; benches under benches/.

## Results

Every locked row and the project's own rows, worst over the four locked corners (tt, ss_cold, ss_hot,
ff_hot), from two runs on 2026-12-24:

- **extracted**: `make test`, the sign-off run of signoff/crivreg.toml, with the drawn core extracted
  by Magic (capacitance only) and the pass device and divider from their schematic (with estimated
  wire loads; they are not drawn yet), mismatch rows in 30 fixed-seed samples a corner;
- **schematic**: `signoff sim signoff/crivreg.toml function psrr loop load_step dc iq pass noise boost
  --schematic --corner tt,ss_cold,ss_hot,ff_hot --samples 0`, every cell from its SPICE netlist.

The rows that probe devices run on the schematic alone in signoff/crivreg_schematic.toml (`make
test`), since the extraction renumbers devices and leaves the DC point as drawn.

| row | limit | schematic | extracted |
|---|---|---|---|
| regulates_tt: \|VOUT − 0.85 V\| after power-up, 0.5 and 5 mA, tt | ≤ 30 mV | 2.09 mV | 2.07 mV |
| regulates: the same at every corner | ≤ 30 mV | 2.84 mV (ss_cold) | 2.83 mV (ss_cold) |
| starts: from a 10 us VIN ramp | ≤ 50 us | 9.6 us (ss_cold) | 10.5 us (ss_cold) |
| psrr_dc_5ma | ≥ 50 dB | 57.3 dB (ss_hot) | 57.4 dB (ss_hot) |
| psrr_100k_0p5ma (stretch 30 dB) | ≥ 25 dB | 42.1 dB (ss_hot) | 42.3 dB (ss_cold) |
| psrr_100k_5ma (stretch 30 dB) | ≥ 25 dB | 41.5 dB (ss_hot) | 41.8 dB (ss_cold) |
| phase_margin, 0.5 to 5 mA | ≥ 45° | 66.7° (ff_hot, 0.5 mA) | 64.1° (ff_hot, 0.5 mA) |
| gain_margin, 0.5 to 5 mA | ≥ 10 dB | 14.0 dB (ff_hot, 0.5 mA) | 12.4 dB (ff_hot, 0.5 mA) |
| undershoot, 0.5 → 5 mA in 2 us | ≤ 200 mV | 8.9 mV (ss_hot) | 10.4 mV (ss_hot) |
| recovery to within 1 % | ≤ 5 us | 0 us | 0 us |
| vout_accuracy, VIN 1.15 to 1.32 V, 0.5 to 5 mA | ≤ 30 mV | 2.75 mV (ss_cold) | 2.74 mV (ss_cold) |
| vout_accuracy_mismatch | ≤ 30 mV | not run | 8.9 mV (ss_cold, sample 3) |
| ground_current at 0.5 mA, tt (stretch 60 uA) | ≤ 100 uA | 39.4 uA | 39.3 uA |
| pass_gm at 0.5 mA | ≥ 6 mS | 8.8 mS (ff_hot) | 8.8 mS (ff_hot; pass device schematic) |
| model_psrr_100k: model against transistors | ≤ 3 dB | not built | not built (signoff/pending) |
| output_noise, 10 Hz to 10 MHz (gates nothing) | none | 408 uVrms (largest) | 423 uVrms (largest) |
| own: starts_seeded, 30 samples at ss_cold and ff_hot | ≤ 50 us | not run | 10.7 us (ss_cold, sample 22) |
| own: starts_fast_ramp, 100 ns ramp | ≤ 50 us | 1.36 us (ss_cold) | 1.48 us (ss_cold) |
| own: boost_phase_margin, 0.5 and 5 mA | ≥ 45° | 79.1° (ff_hot) | 91.0° (ss_hot) |
| own: powerup_peak (stretch) | ≤ 892.5 mV | 972 mV (tt), missed | 974 mV (tt), missed |
| own: stage1_gain, crivreg_core.toml | ≥ 60 dB | not run | 72.7 dB (ss_hot) |
| own: core_area, crivreg_core.toml | ≤ 30,000 um² | — | 28,090 um² (drawn) |
| own: sat_margin, crivreg_schematic.toml | ≥ 25 mV | 41.6 mV (ff_hot) | — |
| own: sat_margin_mismatch, 30 samples a corner | ≥ 25 mV | 30.2 mV (ff_hot, sample 9) | — |
| own: startup_off, start-up branch once running | ≤ 1 % | 0.033 % (ff_hot) | — |

The drawn core passes the kit's KLayout DRC deck, Magic's DRC (zero errors) and LVS in netgen
(`make layout`; signoff/crivreg_core.toml ends SIGNOFF PASS); the own rule script finds no LU.b or
wide-metal spacing violation on it. signoff/crivreg.toml ends SIGNOFF OPEN: the model row is not
built. What is not met or not built stands in signoff/pending, which CI prints. `make crossings`
records the same benches at five crossings of the corners (doc/crossings.rst, generated): every
judged figure passes. doc/design_review.rst gives the run behind each review finding;
doc/design_log.rst, each design failure met and its fix. doc/crivreg_core_layout.png is the drawn
core, generated by layout/png.py (`make layout-png`).

## Set-up

`signoff` is a tool this project needs: it is the project's sign-off, installed with the CI image
(read `signoff help`). Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that all that failed is on the pending list, which is not a sign-off. Magic, netgen, ngspice and a
Python with the klayout module are needed as well.

    make spice CORNER=ss VIN=1.15 TEMP=-40   # every bench on the schematic at one process, input, temperature
    make pex   CORNER=ff VIN=1.32 TEMP=125   # the core drawn and extracted, then loop, psrr, load_step on it
    make layout                              # core drawn by Magic, DRC in Magic and KLayout, LVS in netgen
    make crossings                           # benches at the corner crossings, into doc/crossings.rst
    make test                                # layout, rule script and its tests, signoff run on each configuration, pending list

`make spice` and `make pex` take CORNER as tt, ss or ff (or a locked corner name), VIN from 1.15 to
1.32 V and TEMP from −40 to 125 °C (defaults tt, 1.20 V, 27 °C), and stop with a message on anything
else. `make slow-ramp` and `make review-runs` are the recorded runs of the review table. `make model`,
`make records` and `make datasheet` stop with "not built yet". CI runs `.ci/run`, which installs what
it needs and calls `make test`.
