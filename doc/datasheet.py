# ==========================================================================
# datasheet.py - crivreg datasheet from fresh runs, with plots
# ==========================================================================
# usage: datasheet.py [--require] [-j CORES]
# Runs only from a clean tree, whose commit it names. A part not available
# (model, records, capacitance sweep) is written as such, and the exit is
# non-zero.
import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import cload  # noqa: E402
import figures  # noqa: E402
import pairs  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

OUT = "doc/datasheet.rst"
BUILD = "build/datasheet"
CONFIG = "signoff/crivreg.toml"
SCHCONFIG = "signoff/crivreg_schematic.toml"
CORECONFIG = "signoff/crivreg_core.toml"
RECORDS = "doc/records.rst"
CLOAD_CSV = "doc/cload_sweep.csv"
CLOAD_RST = "doc/cload_sweep.rst"
LAYOUT_PNG = "doc/crivreg_core_layout.png"
PENDING = "signoff/pending"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
# row benches that also write the curves, at tt
CURVES = ["psrr", "loop", "load_step", "function", "noise"]
WAKE_CORNERS = ["tt", "ss_cold"]
# power-down current over temperature, at each corner
PD_TEMPS = [-40, 27, 85, 125]
PSRR_FMAX = 20e6
PNG_MAX = 100_000
UNITS = {"deg": "°", "um2": "um²"}

# figures with no row, for the second table
OTHER = [("nets", "loop", "fu_mhz", "loop unity-gain frequency, 0.5 to 5 mA", "MHz"),
         ("nets", "psrr", "psrr_1m_0p5ma_db", "PSRR at 1 MHz, 0.5 mA", "dB"),
         ("nets", "psrr", "psrr_1m_5ma_db", "PSRR at 1 MHz, 5 mA", "dB"),
         ("nets", "load_step", "overshoot_mv", "overshoot on the 5 to 0.5 mA release, 2 us edge", "mV"),
         ("nets", "pd", "pd_discharge_us", "power-down to VOUT below 50 mV, load removed", "us"),
         ("nets", "boost", "fu_mhz", "unity-gain frequency of stage 1's boost loops, 0.5 and 5 mA", "MHz"),
         ("core", "ea1", "gain_100k_db", "stage 1 gain at 100 kHz, in the closed loop", "dB"),
         ("core", "ea1", "vin_inj_db", "stage 1 VIN-to-V1 injection at 100 kHz", "dB")]

# command benches of the logic: what they simulate or read
LOGIC_SRC = {"seq": "logic: RTL with the model's committed parameters",
             "seq_reset": "logic: RTL and the flow's routed netlist",
             "seq_flow": "logic: the flow's routed netlist"}

PINS = {"VIN": ("supply", "input supply, 1.15 to 1.32 V; feeds the bias, both stages, the pass device, the "
                          "sequencer and its buffers"),
        "VREF": ("input", "0.35 V reference, through its source impedance; reaches stage 1's PMOS input pair "
                          "through the soft start's 830 kΩ and 2.4 pF during the wake-up (at most 0.42 uA) "
                          "and through a 0.27 to 0.56 kΩ bypass in ON; its path is open in power-down "
                          "(row pd_vref_current)"),
        "VOUT": ("output", "0.85 V regulated output, 0.5 to 5 mA, with the domain's 100 pF; pulled to VSS through "
                           "0.14 to 0.21 kΩ in power-down"),
        "VSS": ("ground", "ground; the divider's lower leg, every NMOS source and the logic's ground"),
        "EN": ("input, CMOS from VIN, asynchronous", "high: regulate; low: power-down; acted on after three equal "
                                                     "samples (section 6)"),
        "CLK": ("input, CMOS from VIN", "8 to 12 MHz, always on; needed only to change state: stopped, the state "
                                        "and the regulation hold"),
        "RST_N": ("input, CMOS from VIN, asynchronous", "low: both enables low at once and the sequencer in OFF; "
                                                        "released through two flops; must be low while VIN ramps"),
        "READY": ("output, CMOS from VIN", "high in ON, the wake-up timer expired, at least 2 us after VOUT is "
                                           "within 1 %: a sequence flag, not a VOUT monitor")}

# nets between the sequencer and the analog top crivreg
INNER = {"EN_BIAS": ("sequencer to analog", "high: bias and both stages on, start-up armed; low: every branch of "
                                            "the bias and both stages cut"),
         "EN_REG": ("sequencer to analog", "high (only with EN_BIAS high): VG released to just above the pass "
                                           "device's threshold, then, some 0.1 us later, the discharge off and "
                                           "the soft start running; low: VG at VIN, VOUT discharged, "
                                           "soft-start capacitor held low and the VREF path open, V1 preset"),
         "BYPASS": ("sequencer to analog", "READY's state through its own sg13g2_buf_2; high: the soft "
                                           "start's resistor shorted, so that its noise stays off VOUT"),
         "BIAS_OK": ("analog to sequencer", "high once the bias runs: the start-up's sense level through two "
                                            "inverters")}


def fail(msg):
    sys.exit(f"datasheet: {msg}")


def rel(path):
    return os.path.relpath(path, ROOT)


# configuration
def config(path):
    """corners, benches and rows of a configuration and its includes"""
    with open(os.path.join(ROOT, path), "rb") as fh:
        data = tomllib.load(fh)
    cfg = {"corners": {}, "benches": {}, "rows": {}}
    inc = data.get("include", [])
    for sub in [inc] if isinstance(inc, str) else inc:
        got = config(sub)
        for key in cfg:
            cfg[key].update(got[key])
    for key, part in (("corners", "corner"), ("benches", "bench"), ("rows", "spec")):
        for table in data.get(part, []):
            cfg[key][table["name"]] = table
    return cfg


# runs
def run(label, cmd, ok_codes, log):
    """one signoff command, its output into log; seconds taken"""
    os.makedirs(os.path.dirname(log), exist_ok=True)
    print(f"datasheet: {label}: {' '.join(cmd)}", flush=True)
    t0 = time.monotonic()
    with open(log, "w") as fh:
        rc = subprocess.run(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT).returncode
    took = time.monotonic() - t0
    if rc not in ok_codes:
        with open(log, errors="replace") as fh:
            tail = fh.read().strip().split("\n")[-5:]
        fail(f"{label} ended with exit {rc} after {took:.0f} s; last lines of {rel(log)}:\n  " + "\n  ".join(tail))
    print(f"datasheet: {label}: {took:.0f} s, exit {rc}", flush=True)
    return took


def folder_where(folder, corners):
    """(corner, rest) of a run folder, rest '' or NAME_VALUE"""
    for c in sorted(corners, key=len, reverse=True):
        if folder == c:
            return c, ""
        if folder.startswith(c + "_"):
            return c, folder[len(c) + 1:]
    fail(f"run folder {folder}: no corner of the configuration")


def read_runs(run_dir, cfg, tolerate=()):
    """every run of a signoff sim folder: bench, corner, at, figures, netlist; void runs of
    benches in tolerate are kept with their reason"""
    spec = os.path.join(ROOT, run_dir, "spec")
    if not os.path.isdir(spec):
        fail(f"{run_dir}/spec is missing")
    benches = [b for b in sorted(os.listdir(spec)) if os.path.isdir(os.path.join(spec, b))]
    kinds = {} if all(b in LOGIC_SRC for b in benches) else figures.netlist_kinds(os.path.join(ROOT, run_dir))
    runs = []
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        logname = figures.logs_of(cfg["benches"][bench])[0]
        for folder in sorted(os.listdir(bdir)):
            corner, rest = folder_where(folder, cfg["corners"])
            where = os.path.join(bdir, folder)
            log = os.path.join(where, logname)
            entry = {"bench": bench, "corner": corner, "at": rest, "folder": folder, "dir": where,
                     "log": rel(log), "figs": [], "void": ""}
            try:
                entry["figs"] = figures.run_figures(where, cfg["benches"][bench])
                if not entry["figs"]:
                    entry["void"] = "no figure printed"
            except SystemExit as err:
                entry["void"] = str(err)
            if entry["void"] and bench not in tolerate:
                fail(f"{rel(log)}: {entry['void']}")
            if bench in LOGIC_SRC:
                entry["netlist"] = LOGIC_SRC[bench]
                runs.append(entry)
                continue
            try:
                entry["netlist"] = figures.netlist_of(where, kinds)
            except SystemExit as err:
                if bench not in tolerate:
                    raise
                entry["netlist"] = f"unknown ({err})"
            runs.append(entry)
    if not runs:
        fail(f"{run_dir}: no run")
    return runs


def values_csv(run_dir):
    path = os.path.join(ROOT, run_dir, "spec", "values.csv")
    if not os.path.exists(path):
        fail(f"{rel(path)} is missing")
    with open(path) as fh:
        return list(csv.DictReader(fh))


def printed(runs, bench, name, corner, at=""):
    return [v for r in runs if r["bench"] == bench and r["corner"] == corner and r["at"] == at
            for n, v in r["figs"] if n == name]


def source_of(netlist):
    return "extracted" if "extracted" in netlist else "schematic"


# rows
def gather_rows(label, cfg, recs, runs, report=None):
    """{row: {values: [(corner, at, value)], source, netlist}} from signoff's values.csv,
    each value found in its run's log"""
    out = {}
    for rec in recs:
        name = rec["row"]
        if name not in cfg["rows"]:
            fail(f"{label}: row {name} of values.csv is in no configuration")
        row = cfg["rows"][name]
        bench, fig = row["figure"].split(".", 1)
        v = float(rec["value"])
        if bench in cfg["benches"]:
            folder = rec["where"].replace(" ", "_").replace("=", "_")
            match = [r for r in runs if r["bench"] == bench and r["folder"] == folder]
            if len(match) != 1:
                fail(f"{label}: {name} at {rec['where']}: no run folder {bench}/{folder}")
            r = match[0]
            if not any(math.isclose(v, p, rel_tol=1e-4, abs_tol=1e-9) for n, p in r["figs"] if n == fig.lower()):
                fail(f"{label}: {name} = {v} at {rec['where']} is not printed in {r['log']}")
            corner, at, netlist = r["corner"], r["at"], r["netlist"]
        else:
            # a layout figure: the report's own
            if report is None or not math.isclose(report["figures"].get(row["figure"], math.nan), v, rel_tol=1e-9):
                fail(f"{label}: {name} = {v} is not the report's {row['figure']}")
            corner, at, netlist = "layout", "", "extracted by Magic: " + bench + " (drawn layout)"
        if row.get("corners") and corner not in row["corners"] and corner != "layout":
            continue
        e = out.setdefault(name, {"values": [], "netlists": set(), "run": label})
        e["values"].append((corner, at, v))
        e["netlists"].add(netlist)
    return out


def fmt(v):
    if not math.isfinite(v):
        return "no value"
    if v != 0 and (abs(v) >= 1e4 or abs(v) < 1e-2):
        return f"{v:.3g}" if abs(v) < 1e-2 else f"{v:,.0f}"
    return f"{v:.4g}"


def limit_of(row):
    u, t = row.get("unit", ""), figures.limit_text(row)
    return t.replace(f" {u}", "°" if u == "deg" else " " + UNITS.get(u, u)) if u else t


def unit_of(row):
    return UNITS.get(row.get("unit", ""), row.get("unit", ""))


def where_text(corner, at):
    return corner + (f", {at.replace('_', '=', 1)}" if at else "")


def summarise(row, entry):
    """min, typ, max texts, the worst value and its verdict"""
    vals = entry["values"]
    lo = min(vals, key=lambda x: x[2])
    hi = max(vals, key=lambda x: x[2])
    tt = [x for x in vals if x[0] in ("tt", "layout")]
    if row.get("max") is not None and row.get("min") is None:
        typ = max(tt, key=lambda x: x[2]) if tt else None
        worst = hi
    else:
        typ = min(tt, key=lambda x: x[2]) if tt else None
        worst = lo if row.get("min") is not None else None
    one = len({(c, a) for c, a, _ in vals}) == 1 and len(vals) == 1

    def cell(x):
        return fmt(x[2]) if one or x[0] == "layout" else f"{fmt(x[2])} ({where_text(x[0], x[1])})"
    verdict = "pass"
    if worst is not None:
        ok = ((row.get("min") is None or worst[2] >= row["min"]) and
              (row.get("max") is None or worst[2] <= row["max"]))
        if not ok:
            verdict = "missed (stretch)" if row.get("stretch") else "fails"
    elif row.get("min") is None and row.get("max") is None:
        verdict = "reported"
    return cell(lo), fmt(typ[2]) if typ else "—", cell(hi), verdict, worst


# reST
def list_table(header, body, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(w) for w in widths))
    out.append("")
    for r in [header] + body:
        for i, c in enumerate(r):
            c = str(c) if str(c) else "—"
            out.append(("   * - " if i == 0 else "     - ") + c)
    return out + [""]


def section(title, number):
    t = f"{number}. {title}"
    return [t, "-" * len(t), ""]


def sub(title, number):
    t = f"{number} {title}"
    return [t, "~" * len(t), ""]


# plots
def style():
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2,
                         "figure.dpi": 100, "savefig.dpi": 100})


def save(fig, name, issues):
    path = os.path.join(ROOT, "doc", name)
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)
    size = os.path.getsize(path)
    if size >= PNG_MAX:
        issues.append(f"doc/{name} is {size} bytes, over {PNG_MAX}")
    return name


def load_dat(run_entry, name):
    path = os.path.join(run_entry["dir"], name)
    if not os.path.exists(path):
        fail(f"{rel(path)} is missing: the curve bench wrote no data")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or len(data) < 10:
        fail(f"{rel(path)}: too few points")
    return data


def plots(curves, issues):
    """(file, caption body) for each curve plot"""
    style()
    by = {r["bench"]: r for r in curves if r["corner"] == "tt" and not r["at"]}
    for b in CURVES:
        if b not in by:
            fail(f"bench {b} did not run at tt, so its curve is missing")
    out = []

    # PSRR
    fig, ax = plt.subplots(figsize=(6, 3.2))
    amplified = []
    for f, lab, ls in (("psrr_5u.dat", "0.5 mA", "-"), ("psrr_50u.dat", "5 mA", "--")):
        d = load_dat(by["psrr"], f)
        w = d[:, 0] <= PSRR_FMAX * 1.001
        ax.semilogx(d[w, 0], d[w, 1], ls, label=lab)
        neg = d[w][d[w, 1] < 0]
        if len(neg):
            amplified.append(f"at {lab} from {neg[0, 0] / 1e6:.1f} to {neg[-1, 0] / 1e6:.1f} MHz, at worst "
                             f"{neg[:, 1].min():.2f} dB")
    ax.axhline(25, color="r", lw=0.8, ls=":", label="25 dB at 100 kHz (limit)")
    ax.axhline(0, color="k", lw=0.8)
    ax.axvline(1e5, color="gray", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.legend(loc="lower left")
    fig.tight_layout()
    out.append((save(fig, "datasheet_psrr.png", issues), "PSRR against frequency at 0.5 and 5 mA, to 20 MHz; "
                + ("supply ripple is amplified (PSRR below 0 dB) " + " and ".join(amplified)
                   if amplified else "PSRR stays above 0 dB, so no ripple is amplified"),
                by["psrr"]))

    # loop gain and phase
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for f, lab, ls in (("loop_5u.dat", "0.5 mA", "-"), ("loop_50u.dat", "5 mA", "--")):
        d = load_dat(by["loop"], f)
        a1.semilogx(d[:, 0], d[:, 1], ls, label=lab)
        a2.semilogx(d[:, 0], d[:, 2], ls, label=lab)
    a1.axhline(0, color="gray", lw=0.8)
    a2.axhline(-180, color="gray", lw=0.8)
    a1.set_ylabel("loop gain (dB)")
    a2.set_ylabel("phase (°)")
    a2.set_xlabel("frequency (Hz)")
    a1.legend(loc="lower left")
    fig.tight_layout()
    out.append((save(fig, "datasheet_loop.png", issues),
                "loop gain and phase (return ratio at VFB, Tian probe) at 0.5 mA, with 5 mA dashed",
                by["loop"]))

    # load step
    d = load_dat(by["load_step"], "step.dat")
    w = (d[:, 0] >= 35e-6) & (d[:, 0] <= 80e-6)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.0), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    a1.plot(1e6 * d[w, 0], d[w, 1])
    a2.plot(1e6 * d[w, 0], d[w, 2], color="C1")
    a1.set_ylabel("VOUT (mV)")
    a2.set_ylabel("load (mA)")
    a2.set_xlabel("time (us)")
    fig.tight_layout()
    out.append((save(fig, "datasheet_load_step.png", issues),
                "load step 0.5 → 5 → 0.5 mA with 2 us edges: VOUT and the load current", by["load_step"]))

    # power-up
    d = load_dat(by["function"], "powerup.dat")
    w = d[:, 0] <= 55e-6
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(1e6 * d[w, 0], d[w, 1], label="VIN")
    ax.plot(1e6 * d[w, 0], d[w, 2], label="VOUT")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("voltage (V)")
    ax.legend(loc="lower right")
    fig.tight_layout()
    out.append((save(fig, "datasheet_powerup.png", issues),
                "power-up from a 10 us VIN ramp to 1.20 V at 0.5 mA", by["function"]))

    # noise
    d = load_dat(by["noise"], "noise.dat")
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.loglog(d[:, 0], d[:, 1])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/√Hz)")
    fig.tight_layout()
    out.append((save(fig, "datasheet_noise.png", issues),
                "output noise density at 0.5 mA, from .noise", by["noise"]))
    return out


def cload_plot(points, issues):
    style()
    values = sorted({p["pf"] for p in points})
    pm = [min(p["pm"] for p in points if p["pf"] == v) for v in values]
    gm = [min(p["gm"] for p in points if p["pf"] == v) for v in values]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.0), sharex=True)
    for a in (a1, a2):
        a.axvline(cload.NOMINAL_PF, color="gray", lw=0.8)
    a1.semilogx(values, pm, "o-")
    a1.axhline(cload.PM_MIN, color="r", lw=0.8, ls=":")
    a1.set_ylabel("least PM (°)")
    a2.semilogx(values, gm, "o-", color="C1")
    a2.axhline(cload.GM_MIN, color="r", lw=0.8, ls=":")
    a2.set_ylabel("least GM (dB)")
    a2.set_xlabel("output capacitance (pF)")
    fig.tight_layout()
    return save(fig, "datasheet_cload.png", issues)


# power-down and wake-up
def power_part(nets, pd_runs, logic_runs, netlist, issues):
    """lines of section 6"""
    out = ["The sequencer crivreg_seq (rtl/crivreg_seq.sv, synthesised and routed by the kit's stock "
           "OpenROAD flow, supplied from VIN) runs the wake-up. OFF: both enables low. EN seen high on three "
           "samples in a row: BIAS, EN_BIAS high. At least 24 cycles later, and once BIAS_OK has passed two "
           "synchronising flops: RAMP, EN_REG high, and VOUT follows the soft start. 192 cycles later: ON, "
           "READY high, and the soft start's resistor bypassed. The 24 cycles of BIAS are the bias's settling "
           "time: at 12 MHz they last 2 us, against the VIN current in BIAS settling to 5 % within 1.5 us (rows "
           "bias_settle, bias_settle_seeded); BIAS_OK only says that the bias runs. EN seen low on three "
           "samples in a row, in any state: OFF, both enables low on the "
           "same edge; a wake-up aborted in BIAS or RAMP starts again from OFF. EN_REG is never high while "
           "EN_BIAS is low. The RAMP count is sized at 12 MHz against the slowest soft start, so READY "
           "follows VOUT by at least 2 us at every clock from 8 to 12 MHz.", "",
           "The controls, CMOS levels referred to VIN (low at most 0.3·VIN, high at least 0.7·VIN), with "
           "their rules in clock cycles (by design of rtl/crivreg_seq.sv; the bounds are checked by the "
           "sequencer bench, row seq_failures, and through the transistors by the modes bench):", ""]
    out += list_table(["signal", "levels and timing", "rule", "latency"], [
        ["EN", "asynchronous; two synchronising flops, then two more samples",
         "a pulse, high or low, under 2 cycles is never acted on; one of 3 cycles or more always is",
         "EN rising to EN_BIAS rising: 4 to 5 cycles; EN falling to both enables low: at most 5 cycles"],
        ["CLK", "8 to 12 MHz (10 MHz ± 20 %), always on",
         "needed only to change state; stopped, the state holds and VOUT stays regulated (row clk_stop_hold)",
         "—"],
        ["RST_N", "asynchronous, active low",
         "low: both enables and READY low at once, with no clock edge; released through two flops, then EN "
         "is sampled anew",
         "release to first EN sample: 2 cycles"],
        ["READY", "output, from a flop through the kit's sg13g2_buf_2",
         "high only in ON; a sequence flag, not a VOUT monitor",
         "EN_REG rising to READY: 192 cycles (16 us at 12 MHz); at least 2 us after VOUT is within 1 % "
         "(row ready_margin)"]], [10, 25, 35, 30])
    out += ["Power-up: the flops run from VIN and have no reset of their own supply, so RST_N must be low "
            "while VIN ramps and until VIN has passed 1.1 V (the SoC's always-on power-on reset); with RST_N "
            "low both enables stay low. The benches that ramp VIN (function, iq) release RST_N from such a "
            "bench power-on reset through 1 kΩ with 2 ns edges, and row powerup_peak holds the peak.", ""]
    # ground and logic current
    ig = printed(nets, "iq", "ignd_ua", "tt")
    il = printed(logic_runs, "seq_flow", "logic_current_ua", "tt")
    if len(ig) != 1 or len(il) != 1:
        fail("R1 or R5: iq.ignd_ua or seq_flow.logic_current_ua not printed once at tt")
    out += ["Current from VIN in regulation at 0.5 mA, tt: the analog blocks and the sequencer's buffers as "
            "simulated (row ground_current), and the sequencer's flops and gates from the flow's power report "
            "on its routed netlist at the typical Liberty corner, CLK 10 MHz, state ON, activity from a "
            f"gate-level run of that netlist (row logic_current); run R1, {netlist('R1', 'iq')}, and run R5, "
            f"{netlist('R5', 'seq_flow')}:", ""]
    out += figures.table(["part", "current (uA)"], [["ground_current (bench iq)", fmt(ig[0])],
                                                     ["logic_current (bench seq_flow)", fmt(il[0])],
                                                     ["sum", fmt(ig[0] + il[0])]])
    out += ["Only the EN sampler is clocked in OFF and ON (a latch clock gate stops the rest), so the "
            "logic's share is about the same in power-down with CLK running, where it adds to the pd_current "
            "figures below: those hold CLK low and count only the sequencer's leakage.", ""]
    body = []
    for c in CORNERS:
        row = [c]
        for t in PD_TEMPS:
            v = [x for r in pd_runs if r["corner"] == c and r["at"].startswith("temp_")
                 and float(r["at"][len("temp_"):]) == t for n, x in r["figs"] if n == "pd_current_ua"]
            if len(v) != 1:
                fail(f"R4: pd.pd_current_ua at {c}, {t} °C: {len(v)} values")
            row.append(fmt(v[0]))
        body.append(row)
    out += ["VIN current in power-down, in uA (bench pd: EN taken low from ON, the sequencer taking both enables "
            "low, CLK held from 1 us later, load removed, "
            "mean from 22 to 32 us later, with the sequencer's cells' leakage in OFF from a transistor "
            "operating point of the flow's netlist), at each corner's process, VIN and passives, over "
            "temperature; run "
            f"R4, {netlist('R4', 'pd')}:", ""]
    out += figures.table(["corner"] + [f"{t} °C" for t in PD_TEMPS], body)
    out += ["Most of it at 125 °C is the leakage of the sequencer's cells and of the pass device (L 0.18 um, "
            "its gate at VIN), which the discharge path holds at VOUT. The VREF pin's path into the soft-start "
            "capacitor is open in power-down (row pd_vref_current). The discharge at each corner's own "
            "temperature (run R1, bench pd): the time from the enables falling until VOUT stays below 50 mV, "
            "VOUT from 20 us on, and the VREF pin's current:", ""]
    body = []
    for c in CORNERS:
        t50 = printed(nets, "pd", "pd_discharge_us", c)
        vpd = printed(nets, "pd", "pd_vout_mv", c)
        ivr = printed(nets, "pd", "pd_vref_ua", c)
        if len(t50) != 1 or len(vpd) != 1 or len(ivr) != 1:
            fail(f"R1: bench pd at {c} printed no discharge or VREF figure")
        body.append([c, fmt(t50[0]), fmt(vpd[0]), fmt(ivr[0])])
    out += figures.table(["corner", "to below 50 mV (us)", "VOUT after 20 us (mV)", "VREF pin (uA)"], body)
    # wake-up curves
    style()
    fig, axes = plt.subplots(len(WAKE_CORNERS), 1, figsize=(6, 2.6 * len(WAKE_CORNERS)), sharex=True)
    used = []
    for ax, c in zip(axes, WAKE_CORNERS):
        r = [x for x in nets if x["bench"] == "wake" and x["corner"] == c and not x["at"]]
        if len(r) != 1:
            fail(f"R1: bench wake did not run once at {c}")
        used.append(r[0])
        d = load_dat(r[0], "wake.dat")
        t = 1e6 * d[:, 0]
        ax.plot(t, d[:, 1], label="EN_BIAS")
        ax.plot(t, d[:, 2], "--", label="EN_REG")
        ax.plot(t, d[:, 6], ":", label="READY")
        ax.plot(t, d[:, 4], label="VOUT")
        ax.set_ylabel(f"{c}: voltage (V)")
        a2 = ax.twinx()
        a2.plot(t, 1e3 * d[:, 5], color="C4", lw=0.9, label="VREF pin")
        a2.set_ylabel("VREF pin (mV)")
        a2.grid(False)
        lines = ax.get_lines() + a2.get_lines()
        ax.legend(lines, [ln.get_label() for ln in lines], loc="center right", fontsize=7)
    axes[-1].set_xlabel("time (us)")
    fig.tight_layout()
    png = save(fig, "datasheet_wake.png", issues)
    where = "; ".join(f"{r['corner']}: {rel(os.path.dirname(r['dir']))}/{r['folder']}" for r in used)
    out += ["Wake-up from power-down with a 0.5 mA load, run by the sequencer (bench wake: crivreg_macro, "
            "the flow's netlist in d_cosim, CLK 8 MHz, RST_N released at 0.5 us, EN high at 2 us). The rows "
            "bias_start, bias_settle, bias_vout, wake_time, wake_peak and wake_monotonic (section 4) hold its "
            "figures at every corner; ready_margin holds READY's lead over VOUT at 12 MHz (bench ready), and "
            "en_pulse_ignored, abort_peak, restart_monotonic, restart_bias_vout, clk_stop_hold and "
            "rst_power_down the mode changes through the logic (bench modes). Row wake_vref_dip fails: DIS's "
            "falling edge couples a dip of about 1 ns into the VREF pin through the core's wiring, so a shared "
            "reference sees it. At the RAMP "
            "edge the release block holds VG just above the pass device's threshold and has kept V1 at its "
            "regulating level through BIAS, and the soft start and the discharge wait some 0.1 us for VG, so "
            "that VOUT follows the soft start from its first millivolts without winding up:",
            "",
            f".. figure:: {png}", "   :width: 600px", "",
            f"   Figure 6.1: EN_BIAS, EN_REG, READY, VOUT and the VREF pin (right axis) during a wake-up by "
            f"the sequencer at {' and '.join(WAKE_CORNERS)}, extracted core ({netlist('R1', 'wake')}); run R1, "
            f"bench wake, {where}.", ""]
    return out


def pairs_part():
    """the paired-net table of section 7, from run R3's extraction"""
    path = os.path.join(ROOT, BUILD, "core", "netlists", "crivreg_core.spice")
    if not os.path.exists(path):
        fail(f"{rel(path)} is missing: run R3 extracted no core")
    body = []
    for a, b, ca, cb, va, vb, matched, reason in pairs.table(path):
        verdict = ("holds" if pairs.holds(ca, cb, va, vb) else "misses") if matched else reason
        body.append([f"{a} / {b}", f"{ca:.2f}", f"{cb:.2f}", f"{100 * pairs.rel(ca, cb):.1f} %",
                     f"{va:.2f}", f"{vb:.2f}", verdict])
    return ["Wiring capacitance of the core's paired nets, from run R3's extraction (Magic, capacitance only; "
            "the devices' own capacitances are in their models, not here), by layout/pairs.py. A matched "
            "pair holds when its totals, and their parts to VIN, lie within 10 % of each other (or 0.5 fF "
            "for the parts to VIN); the mirrors' two sides are different nodes by design:", ""] + \
        list_table(["pair", "C a (fF)", "C b (fF)", "a − b", "to VIN a (fF)", "to VIN b (fF)", "verdict"],
                   body, [22, 9, 9, 8, 9, 9, 34])


# documents of others
def rst_sections(lines):
    """[(title, lines)] of a reST document's "-"-underlined sections"""
    secs, cur = [], None
    for i, ln in enumerate(lines):
        nxt = lines[i + 1].strip() if i + 1 < len(lines) else ""
        if ln.strip() and re.fullmatch(r"-{3,}", nxt) and len(nxt) >= len(ln.strip()):
            cur = (ln.strip(), [])
            secs.append(cur)
        elif cur is not None and not re.fullmatch(r"-{3,}", ln.strip()):
            cur[1].append(ln)
    return secs


def rst_tables(lines):
    """each simple table or list-table in lines, with the sentence before it"""
    def intro(i):
        k = i - 1
        while k >= 0 and not lines[k].strip():
            k -= 1
        para = []
        while k >= 0 and lines[k].strip() and not lines[k].startswith(".."):
            para.insert(0, lines[k].strip())
            k -= 1
        return " ".join(para) if para and para[-1].endswith(":") else "A table of the records document:"

    out, i = [], 0
    while i < len(lines):
        if re.fullmatch(r"=+( +=+)+", lines[i].strip()) and lines[i] == lines[i].lstrip():
            j, rules = i, 0
            while j < len(lines) and lines[j].strip():
                rules += bool(re.fullmatch(r"=+( +=+)+", lines[j].strip()))
                j += 1
            if rules >= 3:
                out.append([intro(i), ""] + lines[i:j] + [""])
            i = j
        elif lines[i].startswith(".. list-table::"):
            j = i + 1
            while j < len(lines) and (not lines[j].strip() or lines[j].startswith(" ")):
                j += 1
            out.append([intro(i), ""] + lines[i:j])
            i = j
        else:
            i += 1
    return out


def records_part():
    """lines for section 9, and the reason when not available"""
    path = os.path.join(ROOT, RECORDS)
    if not os.path.exists(path):
        return None, (f"{RECORDS} does not exist: the records (make records) are not built yet, "
                      "see signoff/pending")
    with open(path, errors="replace") as fh:
        lines = fh.read().split("\n")
    paras = "\n".join(lines).split("\n\n")
    gen = next((p for p in paras if "generated" in p.lower() and not p.startswith("..")), "")
    if not gen:
        return None, f"{RECORDS} does not say that it is generated, or by what"
    title = next((lines[i] for i in range(len(lines) - 1)
                  if lines[i].strip() and re.fullmatch(r"=+", lines[i + 1].strip() or "x")
                  and not lines[i].startswith("..")), RECORDS)
    secs = rst_sections(lines)
    model = [(t, ls) for t, ls in secs if "model" in t.lower()]
    if not model:
        return None, f"{RECORDS} has no section on the model's response to the records"
    model_tables = [tb for _, ls in model for tb in rst_tables(ls)]
    if not model_tables:
        first = " ".join(next((p for p in "\n".join(model[0][1]).split("\n\n") if p.strip()), "").split())
        return None, (f"{RECORDS}, section {model[0][0]}, holds no figure: " + first).rstrip(".")
    out = [f"From {RECORDS}, *{title.strip()}*: " + " ".join(gen.split()), "",
           "Its figures of the regulator's response come from the model (section 8) driven by the record, "
           "not from transistors.", ""]
    for t, ls in secs:
        if "vin" in t.lower() and (t, ls) not in model:
            for tb in rst_tables(ls):
                out += tb
    for tb in model_tables:
        out += tb
    out += [f"Its sections, for the rest: {'; '.join(t for t, _ in secs)}.", ""]
    return out, ""


def pending_rows():
    rows = []
    with open(os.path.join(ROOT, PENDING)) as fh:
        for ln in fh:
            if ln.strip() and not ln.startswith("#"):
                key, _, reason = ln.strip().partition(" ")
                rows.append((key, " ".join(reason.split())))
    return rows


def readme_diagram():
    with open(os.path.join(ROOT, "README.md")) as fh:
        text = fh.read()
    m = re.search(r"```\n(.*?)```", text, re.S)
    if not m or "VOUT" not in m.group(1):
        fail("README.md has no block diagram in a ``` block")
    return m.group(1).rstrip("\n").split("\n")


def ports_of(cell):
    path = os.path.join(ROOT, f"spice/{cell}.spice")
    with open(path) as fh:
        for ln in fh:
            if ln.lower().startswith(f".subckt {cell} "):
                return ln.split()[2:]
    fail(f"{rel(path)} has no .subckt {cell}")


# main
def main():
    ap = argparse.ArgumentParser(prog="datasheet.py")
    ap.add_argument("--require", action="store_true",
                    help="stop before any run if the model bench or the records' model figures are missing")
    ap.add_argument("-j", type=int, default=2, help="cores for each signoff run")
    args = ap.parse_args()
    os.chdir(ROOT)
    t_start = time.monotonic()
    issues = []
    # stops unless the tree is clean
    source = figures.provenance()

    cfg = config(CONFIG)
    sch = config(SCHCONFIG)
    core = config(CORECONFIG)
    has_model = "model" in cfg["benches"]
    if args.require:
        part, why = records_part()
        if not has_model or part is None:
            fail("--require: " + "; ".join(
                ([] if has_model else [f"{CONFIG} configures no bench named model"]) +
                ([] if part is not None else [why])) + "; nothing run, nothing written")

    # the benches that print a row's figure
    row_benches = {r["figure"].split(".", 1)[0] for r in cfg["rows"].values()}
    nets_benches = [b for b in cfg["benches"] if b in row_benches and b not in LOGIC_SRC]
    # the logic's command benches have no corners: once, at tt
    logic_benches = [b for b in cfg["benches"] if b in row_benches and b in LOGIC_SRC]
    sch_benches = [b for b in sch["benches"] if b in {r["figure"].split(".", 1)[0] for r in sch["rows"].values()}]
    corners = ",".join(CORNERS)
    j = str(args.j)
    cmds = {
        "R1": ("nets", ["signoff", "sim", CONFIG] + nets_benches + ["--corner", corners, "--samples", "0",
                                                                     "-j", j, "--out", f"{BUILD}/nets"], (0, 1)),
        "R2": ("devices", ["signoff", "sim", SCHCONFIG] + sch_benches + ["--corner", corners, "--samples", "0",
                                                                          "-j", j, "--out", f"{BUILD}/devices"], (0, 1)),
        "R3": ("core", ["signoff", "run", CORECONFIG, "--only", "drc,lvs,pex,spec", "-j", j,
                        "--out", f"{BUILD}/core"], (0, 1)),
        "R4": ("pdtemp", ["signoff", "sim", CONFIG, "pd", "--corner", corners, "--at",
                          "temp=" + ",".join(str(t) for t in PD_TEMPS), "--samples", "0", "-j", j,
                          "--out", f"{BUILD}/pdtemp"], (0, 1)),
        "R5": ("logic", ["signoff", "sim", CONFIG] + logic_benches + ["--corner", "tt", "--samples", "0",
                                                                       "-j", j, "--out", f"{BUILD}/logic"], (0, 1)),
    }
    took = {}
    for label, (name, cmd, ok) in cmds.items():
        took[label] = run(label, cmd, ok, os.path.join(ROOT, BUILD, f"{name}.log"))

    # runs read back
    nets = read_runs(f"{BUILD}/nets", cfg, tolerate=("model",))
    devs = read_runs(f"{BUILD}/devices", sch)
    core_runs = read_runs(f"{BUILD}/core", core)
    pd_runs = read_runs(f"{BUILD}/pdtemp", cfg)
    logic_runs = read_runs(f"{BUILD}/logic", cfg)
    with open(os.path.join(ROOT, BUILD, "core", "report.json")) as fh:
        core_report = json.load(fh)
    rows = {}
    rows.update(gather_rows("R1", cfg, values_csv(f"{BUILD}/nets"), nets))
    rows.update(gather_rows("R2", sch, values_csv(f"{BUILD}/devices"), devs))
    rows.update(gather_rows("R3", core, values_csv(f"{BUILD}/core"), core_runs, core_report))
    rows.update(gather_rows("R5", cfg, values_csv(f"{BUILD}/logic"), logic_runs))
    allrows = {**cfg["rows"], **sch["rows"], **core["rows"]}

    # netlists
    net_of = {}
    for label, rs in (("R1", nets), ("R2", devs), ("R3", core_runs), ("R4", pd_runs), ("R5", logic_runs)):
        for r in rs:
            net_of.setdefault((label, r["bench"]), set()).add(r["netlist"])
    for key, kinds in net_of.items():
        if len(kinds) > 1:
            fail(f"{key[0]} bench {key[1]} simulated different netlists at different corners")
    with open(os.path.join(ROOT, "benches/ea1.sp")) as fh:
        ea1_pass = ".include spice/crivreg_pass.spice" in fh.read()

    def netlist(label, bench):
        if bench in LOGIC_SRC:
            return LOGIC_SRC[bench]
        n = next(iter(net_of[(label, bench)]))
        if label == "R3" and bench == "ea1" and ea1_pass:
            n += "; schematic: crivreg_pass, from the deck's own include"
        return n

    text = [".. " + "=" * 74, ".. datasheet.rst - crivreg datasheet, generated", ".. " + "=" * 74, "",
            "crivreg datasheet", "=================", "",
            "Capacitor-less 0.85 V low-dropout regulator, hard IP on IHP SG13G2.", "",
            "Generated by doc/datasheet.py (``make datasheet``) from the runs that section 4 lists, made by it "
            "on a clean tree; do not edit by hand. " + source, ""]

    # 1
    text += section("Design", 1)
    text += ["crivreg regulates a core domain to 0.85 V from a 1.15 to 1.32 V supply, with only the "
             "domain's 100 pF of on-chip decoupling at its output. Its loop has three stages, the PMOS "
             "pass device being the third: a folded-cascode stage 1 (gm1) with a PMOS input pair, a "
             "common-source stage 2 (gm2) with a feedforward transconductance gmf to the output, and the "
             "pass device (gmL). Nested Miller compensation sets the dominant pole with gm1 and Cm1 from a "
             "constant-gm bias, so the loop's bandwidth does not move with the load; Cm2 closes an inner "
             "loop around the pass device that carries fast load steps. A self-biased beta-multiplier with "
             "a level-sensing start-up biases both stages.", "",
             "A power-up sequencer in logic gives a power-down state with a defined wake-up. It drives two "
             "enables and a bypass, CMOS levels from VIN: EN_BIAS low cuts every branch of the bias and both "
             "stages and disarms the start-up, and BIAS_OK reports the bias running; EN_REG low clamps the "
             "pass device's gate to VIN, discharges VOUT, holds the soft-start capacitor low with the VREF "
             "path open, and presets stage 1's output V1 to the level at which stage 2 regulates. EN_REG high "
             "brings VG to just above the pass device's threshold and, some 0.1 us later, releases the "
             "discharge and the soft start, so that stage 1's reference rises from VREF through an RC (about "
             "2 us) and VOUT follows it without winding up. In ON the bypass shorts the soft start's "
             "resistor, whose noise would otherwise reach VOUT. The macro crivreg_macro is the regulator "
             "with its sequencer, whose pins are EN, CLK, RST_N and READY. Section 6 gives the sequence and "
             "its figures.", "",
             "The block diagram (as in the project's README):", "", "::", ""]
    text += ["   " + ln for ln in readme_diagram()] + [""]
    text += ["The drawn core (crivreg_core) holds the bias with its enable and BIAS_OK, the soft start with "
             "its bypass and ramp-start delay, both stages, gmf, the release block, Cm1 and Cm2; the pass device, the divider, Cff, the VG clamp and the VOUT discharge "
             "(crivreg_pass) are not drawn yet and stay schematic in every figure below.", ""]

    # 2
    ports = ports_of("crivreg_macro")
    if set(PINS) != set(ports):
        fail(f"crivreg_macro's ports {ports} do not match the pin table {list(PINS)}")
    inner = ports_of("crivreg")
    if set(inner) != set(PINS) - {"EN", "CLK", "RST_N", "READY"} | set(INNER):
        fail(f"crivreg's ports {inner} do not match the pin tables")
    text += section("Pins", 2)
    text += [f"The macro is ``crivreg_macro {' '.join(ports)}`` (spice/crivreg_macro.spice): the analog top "
             "crivreg with its power-up sequencer crivreg_seq. Its pins:", ""]
    text += figures.table(["pin", "kind", "function"], [[p, *PINS[p]] for p in ports])
    text += [f"Inside it, ``crivreg {' '.join(inner)}`` (spice/crivreg.spice) meets the sequencer on three "
             "nets, driven by the kit's sg13g2_buf_2 from VIN:", ""]
    text += figures.table(["net", "direction", "function"], [[p, *INNER[p]] for p in INNER])

    # 3
    cn = cfg["corners"]
    vdds = [cn[c]["vdd"] for c in CORNERS]
    temps = [cn[c]["temp"] for c in CORNERS]
    # the committed output capacitance sweep, its record, and what stands against it
    sweep = None
    if os.path.exists(os.path.join(ROOT, CLOAD_CSV)):
        points, notes = cload.read_csv(os.path.join(ROOT, CLOAD_CSV))
        made = next((n for n in notes if n.startswith("Source tree")), "")
        sweep = (points, notes, made, cload.superseded(made))
    text += section("Operating conditions", 3)
    text += ["The conditions over which section 4's figures hold:", ""]
    text += figures.table(["parameter", "min", "typ", "max", "unit", "note"], [
        ["input supply VIN", f"{min(vdds):g}", f"{cn['tt']['vdd']:g}", f"{max(vdds):g}", "V",
         "through 0.5 Ω of grid resistance in the benches"],
        ["temperature", f"{min(temps):g}", f"{cn['tt']['temp']:g}", f"{max(temps):g}", "°C", ""],
        ["load current", "0.5", "", "5", "mA", "switched MOS sink, 1:100 cascode mirror"],
        ["reference VREF", "", "0.35", "", "V", "through an rppd source resistor (0.5u/19.4u)"],
        ["output capacitance", "", "100", "", "pF", "MIM; margins specified at 100 pF" if sweep and sweep[3] else
         "MIM; the range that stays stable is in section 10"],
        ["output voltage VOUT", "", "0.85", "", "V", "set by a 7/17 rppd divider, no trim"]])
    text += ["The four corners every row is simulated at (res, cap and hbt are the kit's corners of "
             "the resistors, MIM capacitors and bipolars):", ""]
    keys = ["process", "vdd", "temp", "res", "cap", "hbt"]
    text += figures.table(["corner", "process", "VIN (V)", "temp (°C)", "res", "cap", "hbt"],
                          [[c] + [str(cn[c].get(k, "")) for k in keys] for c in CORNERS])

    # 4
    text += section("Electrical characteristics", 4)
    text += ["The figures below come from these runs, each made by ``make datasheet`` (wall time with "
             f"-j {args.j}); a netlist \"extracted\" is the drawn core extracted by Magic (capacitance only), "
             "\"schematic\" a cell's SPICE netlist:", ""]
    run_body = []
    for label, (name, cmd, _) in cmds.items():
        rs = {"R1": nets, "R2": devs, "R3": core_runs, "R4": pd_runs, "R5": logic_runs}[label]
        groups = {}
        for b in dict.fromkeys(r["bench"] for r in rs):
            groups.setdefault(netlist(label, b), []).append(b)
        nl = "; ".join(f"{', '.join(bs)}: {n}" for n, bs in groups.items()) if len(groups) > 1 else next(iter(groups))
        t = f"{took[label]:.0f} s"
        run_body.append([label, f"``{' '.join(cmd)}``", nl, t])
    text += list_table(["run", "command", "netlists", "time"], run_body, [6, 54, 30, 10])
    text += ["Each row of the sign-off configurations, with its least value (min), its value at tt (typ) "
             "and its greatest value (max) over the four corners, and where each extreme occurs; where a "
             "bench prints one value for each load, typ is the least at tt for a lower limit and the "
             "greatest for an upper limit. Source: extracted, schematic or model, and the run:", ""]
    body, missed = [], []
    order = list(cfg["rows"]) + list(sch["rows"]) + list(core["rows"])
    mismatch_rows = []
    for name in order:
        row = allrows[name]
        if row.get("samples"):
            mismatch_rows.append(name)
            continue
        e = rows.get(name)
        if e is None:
            continue
        want = set(row.get("corners") or CORNERS)
        have = {c for c, _, _ in e["values"]}
        if "layout" not in have and have != want:
            issues.append(f"row {name}: values at {', '.join(sorted(have))}, not at every one of "
                          f"{', '.join(sorted(want))}")
        lo, typ, hi, verdict, worst = summarise(row, e)
        label = e["run"]
        bench = row["figure"].split(".", 1)[0]
        if label == "R3" and bench not in core["benches"]:
            src = "extracted (drawn layout)"
        else:
            nl = netlist(label, bench)
            src = "model" if bench == "model" else "logic" if bench in LOGIC_SRC else source_of(nl)
            if src == "extracted" and "schematic" in nl:
                src = "extracted core; " + nl.split("schematic: ", 1)[1].replace(", from the deck's own include", "") \
                    + " schematic"
        body.append([f"**{name}**: " + row.get("about", "").replace("|", "\\|"), lo, typ, hi, unit_of(row),
                     limit_of(row), verdict, src, label])
        if verdict != "pass" and verdict != "reported":
            missed.append((name, fmt(worst[2]) + " " + unit_of(row) + f" at {where_text(worst[0], worst[1])}",
                           limit_of(row), verdict, label))
    text += list_table(["row", "min", "typ", "max", "unit", "limit", "verdict", "source", "run"], body,
                       [34, 9, 7, 9, 5, 10, 8, 12, 4])
    absent = [n for n in order if n not in rows and n not in mismatch_rows]
    if mismatch_rows or absent:
        text += ["Rows of the configurations with no figure in these runs, and why:", ""]
        why = []
        for n in mismatch_rows:
            why.append([n, f"{allrows[n]['samples']} fixed-seed mismatch samples a corner; these runs use "
                           "--samples 0, and the sign-off (make test) judges them"])
        for n in absent:
            b = allrows[n]["figure"].split(".", 1)[0]
            issues.append(f"row {n}: no figure of {allrows[n]['figure']} in these runs")
            why.append([n, f"no bench {b} is configured in {CONFIG} yet (section 8)" if b == "model"
                        else f"no figure of {allrows[n]['figure']} in these runs"])
        text += list_table(["row", "reason"], why, [25, 75])
    text += ["Figures with no row, from the same runs:", ""]
    body = []
    runs_of = {"nets": ("R1", nets), "core": ("R3", core_runs)}
    for where, bench, fig, about, unit in OTHER:
        label, rs = runs_of[where]
        vals = [(c, "", v) for c in CORNERS for v in printed(rs, bench, fig, c)]
        if len(vals) < len(CORNERS):
            fail(f"{label}: {bench}.{fig} is not printed at every corner")
        tt = [v for c, _, v in vals if c == "tt"]
        lo = min(vals, key=lambda x: x[2])
        hi = max(vals, key=lambda x: x[2])
        body.append([f"{bench}.{fig}: {about}", f"{fmt(lo[2])} ({lo[0]})", fmt(min(tt)) if len(tt) == 1 else
                     f"{fmt(min(tt))} to {fmt(max(tt))}", f"{fmt(hi[2])} ({hi[0]})", unit,
                     source_of(netlist(label, bench)) + (" core" if "extracted" in netlist(label, bench) else ""),
                     label])
    text += list_table(["figure", "min", "typ", "max", "unit", "source", "run"], body, [40, 12, 12, 12, 6, 12, 6])

    # 5
    text += section("Typical curves", 5)
    text += ["Each curve is written by its row bench in run R1 at tt (1.20 V, 27 °C), on the extracted core "
             "with the pass device and divider from their schematic, with the bench's 100 pF:", ""]
    for k, (png, what, r) in enumerate(plots(nets, issues), 1):
        text += [f".. figure:: {png}", "   :width: 600px", "",
                 f"   Figure 5.{k}: {what}; tt, extracted core ({netlist('R1', r['bench'])}); run R1, "
                 f"bench {r['bench']}, {rel(os.path.dirname(r['dir']))}/{r['folder']}.", ""]

    # 6
    text += section("Power-down and wake-up", 6)
    text += power_part(nets, pd_runs, logic_runs, netlist, issues)

    # 7
    text += section("Layout", 7)
    area = core_report["figures"].get(core["rows"]["core_area"]["figure"]) if "core_area" in core["rows"] else None
    if area is None:
        fail(f"{CORECONFIG}'s run gave no core area")
    checks = core_report["checks"]
    if not os.path.exists(os.path.join(ROOT, LAYOUT_PNG)):
        issues.append(f"{LAYOUT_PNG} is missing (make layout-png)")
    text += [f"The drawn core crivreg_core, {area:,.0f} um² by its bounding box (run R3, extracted from "
             f"the drawn layout; limit {limit_of(core['rows']['core_area'])}). The picture is "
             f"{LAYOUT_PNG}, made by ``make layout-png``:", "",
             f".. figure:: {os.path.basename(LAYOUT_PNG)}", "   :width: 480px", "",
             "   Figure 7.1: crivreg_core as drawn by layout/crivreg_core.tcl (drawn layout), pictured by "
             "layout/png.py in ``make layout-png``.", ""]
    text += ["The checks of run R3 on the drawn core:", ""]
    body = []
    for c in ("drc", "lvs", "pex", "spec"):
        if c not in checks:
            fail(f"R3 has no {c} check")
        st = checks[c]["status"]
        if st != "pass":
            issues.append(f"R3 check {c}: {st}")
        body.append([c, st, "; ".join(i["text"] for i in checks[c]["items"])])
    text += list_table(["check", "status", "items"], body, [10, 10, 80])
    text += pairs_part()

    # 8
    text += section("Model and its agreement", 8)
    if has_model:
        mruns = [r for r in nets if r["bench"] == "model"]
        void = [r for r in mruns if r["void"]]
        if not mruns:
            issues.append("the model bench is configured but did not run in R1")
            text += ["Not available: the model bench is configured in signoff/crivreg.toml but did not run "
                     "in R1.", ""]
        elif void:
            issues.append(f"the model bench's run is void at {', '.join(r['folder'] for r in void)}")
            text += ["Not available: the model bench's run in R1 is void at "
                     + ", ".join(f"{r['folder']} ({r['void']}; {r['log']})" for r in void) + ".", ""]
        else:
            text += ["The model bench of signoff/crivreg.toml ran at the four corners in R1. Every figure it "
                     "printed, with the transistors' PSRR at 100 kHz at the same load from the psrr bench of the "
                     "same run (extracted core; pass device and divider schematic) and the difference:", ""]
            body = []
            for r in sorted(mruns, key=lambda r: (CORNERS.index(r["corner"]), r["at"])):
                count = {}
                for n, _ in r["figs"]:
                    count[n] = count.get(n, 0) + 1
                seen = {}
                for n, v in r["figs"]:
                    seen[n] = seen.get(n, 0) + 1
                    label = f"model.{n}" + (f" ({seen[n]} of {count[n]})" if count[n] > 1 else "")
                    load = "0p5ma" if "0p5ma" in n else "5ma" if "_5ma" in n else ""
                    tr = printed(nets, "psrr", f"psrr_100k_{load}_db", r["corner"]) if load and "psrr" in n else []
                    body.append([where_text(r["corner"], r["at"]), label, fmt(v),
                                 f"{fmt(tr[0])} (extracted)" if tr else "",
                                 f"{fmt(v - tr[0])}" if tr else ""])
            text += list_table(["corner", "figure (model)", "value", "transistors, same load", "model − transistors"],
                               body, [12, 40, 12, 20, 16])
            text += ["How it is fitted: model/fit.py takes every parameter from open-loop block runs "
                     "(model/blocks.sp: VFB and VOUT held by sources, each stage loaded by the next, six AC "
                     "excitations) at the operating point where the blocks drive no current into the held "
                     "VOUT; no fitted run closes the loop, which is closed in the model alone. The bias "
                     "delay, soft start and discharge come from one transistor wake-up and power-down "
                     "(model/modes.sp). The rows compare the model with transistor runs the fit never reads: "
                     "PSRR at 100 kHz and 1 MHz (psrr deck) and the 2 us load step's undershoot (load_step "
                     "deck, the model driven by the load current the transistors drew), and the wake-up time "
                     "(model_wake). The parameters of the four corners are committed in model/params/, "
                     "generated by ``make model-params``, so that the model runs without the kit, in "
                     "Verilator or Icarus.", ""]
            if "model_psrr_100k" in rows:
                lo, typ, hi, verdict, _ = summarise(allrows["model_psrr_100k"], rows["model_psrr_100k"])
                text += [f"Row model_psrr_100k ({limit_of(allrows['model_psrr_100k'])}): greatest "
                         f"{hi}, {verdict} (section 4).", ""]
            else:
                issues.append("the model bench ran but signoff judged no value of row model_psrr_100k")
                text += ["Signoff judged no value of row model_psrr_100k in R1.", ""]
    else:
        issues.append(f"model: {CONFIG} configures no bench named model")
        reasons = [r for k, r in pending_rows() if k in ("model", "crivreg:spec:model_psrr_100k")]
        text += [f"Not available: {CONFIG} configures no bench named model, so no run prints "
                 "model.psrr_100k_err_db or the model's own PSRR. "
                 + (f"{PENDING} gives the reason: " + " ".join(reasons) if reasons
                    else f"{PENDING} has no row for it either."), ""]

    # 9
    text += section("Supply-noise records", 9)
    part, why = records_part()
    if part is None:
        issues.append(f"records: {why}")
        text += [f"Not available: {why}.", ""]
    else:
        text += part

    # 10
    text += section("Output capacitance range", 10)
    if sweep is None:
        issues.append(f"{CLOAD_CSV} is missing (make cload-sweep)")
        text += [f"Not available: {CLOAD_CSV} is missing; ``make cload-sweep`` makes it.", ""]
    else:
        points, notes, made, stale = sweep
        values, at, good, (lo, hi), edges = cload.find_range(points)
        net = next((n[len("netlist: "):] for n in notes if n.startswith("netlist: ")), "unknown")
        text += [f"From ``make cload-sweep`` ({CLOAD_RST}, its data in {CLOAD_CSV}): the loop bench with the "
                 "output capacitance swept, at the four corners and loads of 0.5, 1, 2 and 5 mA, on the "
                 f"extracted core ({net}). "
                 + (f"{stale} The margins are specified at 100 pF (section 4)." if stale else
                    f"Phase margin of at least {cload.PM_MIN:g}° and gain margin of at least {cload.GM_MIN:g} dB "
                    f"hold everywhere from {cload.pf_text(lo)} to {cload.pf_text(hi)} of the values swept.")
                 + f" The sweep's own record: {made}", ""]
        if not stale:
            text += [" ".join(cload.edge_text(e) for e in edges), ""]
        text += [("The least margins of that sweep" if stale else "The least margins")
                 + " over the corners and loads at each value swept:", ""]
        body = []
        for v in values:
            pw, gw = cload.worst(at[v], "pm"), cload.worst(at[v], "gm")
            body.append([cload.pf_text(v), f"{pw['pm']:.1f} ({pw['corner']}, {pw['load_ma']:g} mA)",
                         f"{gw['gm']:.2f} ({gw['corner']}, {gw['load_ma']:g} mA)", "holds" if good[v] else "misses"])
        text += figures.table(["output capacitance", "least PM (°)", "least GM (dB)", "verdict"], body)
        png = cload_plot(points, issues)
        text += [f".. figure:: {png}", "   :width: 600px", "",
                 "   Figure 10.1: least phase and gain margin over the four corners and loads against output "
                 f"capacitance, limits dotted, the nominal 100 pF grey; extracted core ({net}); ``make cload-sweep``"
                 + (f" on {figures.commit_of(made)}, superseded." if stale else "."), ""]

    # 11
    text += section("Unmet and not built", 11)
    text += [f"What is not met or not built stands in {PENDING}, with its reason:", ""]
    text += list_table(["item", "reason"], [[k, r] for k, r in pending_rows()], [22, 78])
    if missed:
        text += ["Rows that these runs miss (stretch rows gate nothing):", ""]
        text += list_table(["row", "worst", "limit", "verdict", "run"], [list(m) for m in missed],
                           [22, 30, 20, 18, 10])
    if issues:
        text += ["Parts of this datasheet not available when it was generated:", ""]
        text += [f"- {i}" for i in issues] + [""]

    while text[-1] == "":
        text.pop()
    with open(os.path.join(ROOT, OUT), "w") as fh:
        fh.write("\n".join(text) + "\n")
    total = time.monotonic() - t_start
    print(f"datasheet: {OUT} written in {total:.0f} s; {len(rows)} rows with figures, {len(missed)} missed")
    if issues:
        for i in issues:
            print(f"datasheet: not available: {i}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
