# ==========================================================================
# run.py - model bench: blocks, fit, Verilator, transistor runs
# ==========================================================================
# Command bench, from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR and SIGNOFF_CORNER set. Prints, at 0.5 then 5 mA:
#   model_psrr_100k_0p5ma_db, model_psrr_100k_5ma_db  the model's own PSRR
#   psrr_100k_err_db (twice)   |model - transistors|, or neither if a load lacks one
# and from the wake-up and power-down run at 0.5 mA:
#   model_bias_start_us, model_tau_ss_us, model_rdis_kohm  the enables' fit
#   model_wake_err_us          |model - transistors|, EN_BIAS to VOUT within 1 %
# Exits non-zero when a simulation, the fit, the build or a measurement fails.
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit          # noqa: E402
import measure      # noqa: E402

LOADS = (("0p5ma", 0.5, 0), ("5ma", 5.0, 1))   # label, mA, index of the fitted set
FREQ = 100e3
AMP_MV = 10.0
STOP_US = 200.0                 # 20 cycles; the last 10 are measured
WAKE_SAMPLE_NS = 5.0
SELF_TOL_DB = 0.5               # model run against its own equations
CELL_FILES = ("crivreg_core.spice", "crivreg_bias.spice", "crivreg_ss.spice", "crivreg_ea1.spice",
              "crivreg_ea2.spice", "crivreg_pass.spice")


def fail(msg):
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def note(msg):
    # information only: no '=' (a figure) and no error word
    print(f"model: {msg}".replace("=", ":"))
    sys.stdout.flush()


def with_sources(lines):
    """netlist with unit AC current sources at V1 and VG inside crivreg_core"""
    out, inside, done = [], False, False
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == "crivreg_core":
            inside = True
        if inside and tok and tok[0].lower() == ".ends":
            out += ["Imdl_v1 0 V1 DC 0 AC 0", "Imdl_vg 0 VG DC 0 AC 0"]
            inside, done = False, True
        out.append(line)
    if not done:
        fail("no subckt crivreg_core in the netlist")
    return out


def deck(title, includes, body_path, root):
    """a runnable deck: title, includes, then the body file less its title and its cell includes"""
    with open(os.path.join(root, body_path)) as fh:
        body = fh.read().splitlines()[1:]
    kept = []
    for line in body:
        m = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.I)
        if m:
            name = m.group(1).strip("\"'")
            if os.path.basename(name) in CELL_FILES:
                continue
            line = f".include {os.path.join(root, name)}"
        kept.append(line)
    return "\n".join([f"* {title}"] + [f".include {p}" for p in includes] + kept) + "\n"


def ngspice(work, name, text):
    path = os.path.join(work, f"{name}.sp")
    with open(path, "w") as fh:
        fh.write(text)
    t0 = time.time()
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(work, f"{name}.log"), "w") as fh:
        fh.write(log)
    bad = re.search(r"^\s*(Error|Fatal)\b.*|simulation\(s\) aborted|interrupted due to error|Timestep too small",
                    log, re.M | re.I)
    if run.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit {run.returncode}"
        fail(f"ngspice failed on {name}.sp: {why} (see {name}.log)")
    note(f"{name}.sp ran in {time.time() - t0:.1f} s")
    return log


def verilate(work, root):
    obj = os.path.join(work, "obj")
    cmd = ["verilator", "--binary", "--timing", "-j", "1", "--build-jobs", "1",
           f"-I{work}", "--Mdir", obj, "--top-module", "tb_crivreg", "-o", "tb_crivreg",
           os.path.join(root, "model", "tb_crivreg.sv"), os.path.join(root, "model", "crivreg.sv")]
    t0 = time.time()
    try:
        run = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
    except FileNotFoundError:
        fail("verilator is not installed")
    with open(os.path.join(work, "verilator.log"), "w") as fh:
        fh.write(run.stdout + run.stderr)
    exe = os.path.join(obj, "tb_crivreg")
    if run.returncode != 0 or not os.path.isfile(exe):
        fail(f"Verilator build failed (see {work}/verilator.log)")
    note(f"Verilator build {time.time() - t0:.1f} s")
    return exe


def model_psrr(work, exe, label, ma):
    out = os.path.join(work, f"vout_{label}.txt")
    if os.path.exists(out):
        os.remove(out)
    args = [exe, f"+iload_ma={ma}", f"+amp_mv={AMP_MV}", f"+freq_hz={FREQ}",
            f"+stop_us={STOP_US}", "+sample_ns=10", f"+vout_file={out}"]
    t0 = time.time()
    run = subprocess.run(args, cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, f"model_{label}.log"), "w") as fh:
        fh.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"model run at {ma} mA failed (see {work}/model_{label}.log)")
    try:
        psrr, fin, fout = measure.psrr_from_samples(measure.read_samples(out), FREQ)
    except measure.MeasureError as err:
        fail(f"model at {ma} mA: {err}")
    note(f"model at {ma} mA: VIN {1e3 * fin[0]:.3f} mV, VOUT {1e6 * fout[0]:.3f} uV at "
         f"{fout[1] - fin[1]:.1f} deg, PSRR {psrr:.2f} dB ({time.time() - t0:.1f} s)")
    return psrr


def model_wake(work, exe, run):
    """the model at the transistor run's enables, VIN and load: (wake_s, peak_v, final_v), BIAS_OK's delay"""
    out = os.path.join(work, "vout_wake.txt")
    if os.path.exists(out):
        os.remove(out)
    ma = min(max(1e3 * run["iload"], 0.5), 5.0)
    args = [exe, f"+iload_ma={ma:.6f}", "+amp_mv=0", f"+vin_v={run['vin']:.9f}",
            f"+en_bias_us={1e6 * run['t_bias']:.6f}", f"+en_reg_us={1e6 * run['t_reg']:.6f}",
            f"+off_us={1e6 * run['t_off']:.6f}", f"+stop_us={1e6 * run['t_end']:.6f}",
            f"+sample_ns={WAKE_SAMPLE_NS}", f"+vout_file={out}"]
    t0 = time.time()
    proc = subprocess.run(args, cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "model_wake.log"), "w") as fh:
        fh.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        fail(f"model wake-up run failed (see {work}/model_wake.log)")
    ok = [float(m.group(1)) for m in re.finditer(r"^tb_crivreg: bias_ok 1 at (\S+) s$", proc.stdout, re.M)]
    if len(ok) != 1:
        fail(f"model wake-up run: BIAS_OK rose {len(ok)} times, once expected (see {work}/model_wake.log)")
    try:
        rows = measure.read_samples(out)
        ts, vo = [r[0] for r in rows], [r[2] for r in rows]
        wake = measure.wake_up(ts, vo, run["t_bias"], run["t_off"], fit.FINAL_S)
        gone = measure.crossing(ts, vo, 0.1 * wake[2], after=run["t_off"], rising=False)
    except measure.MeasureError as err:
        fail(f"model wake-up run: {err}")
    note(f"model wake-up and power-down run {time.time() - t0:.1f} s")
    return wake, ok[0] - run["t_bias"], gone - run["t_off"]


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(var):
            fail(f"{var} is not set")
    root = os.getcwd()
    work = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    header = os.environ["SIGNOFF_HEADER"]
    with open(os.environ["SIGNOFF_NETLIST"]) as fh:
        lines = fh.read().splitlines()
    with open(os.path.join(work, "cells_model.spice"), "w") as fh:
        fh.write("\n".join(with_sources(lines)) + "\n")

    # ---- block simulations ----
    ngspice(work, "blocks", deck("loop nodes under five excitations", [header, "cells_model.spice"],
                                 "model/blocks.sp", root))
    ngspice(work, "pass", deck("pass device", [header, os.environ["SIGNOFF_NETLIST"]], "model/pass.sp", root))
    psrr_log = ngspice(work, "psrr", deck("transistor PSRR", [header, os.environ["SIGNOFF_NETLIST"]],
                                          "benches/psrr.sp", root))
    ngspice(work, "modes", deck("wake-up and power-down", [header, os.environ["SIGNOFF_NETLIST"]],
                                "model/modes.sp", root))

    # ---- fit ----
    t0 = time.time()
    try:
        sets = fit.fit_folder(work, corner)
    except fit.FitError as err:
        fail(f"fit: {err}")
    for (label, ma, k) in LOADS:
        worst = measure.worst(sets[k]["_checks"].items())
        note(f"fit at {ma} mA: equations give {fit.psrr_db(sets[k]):.2f} dB, block deck "
             f"{sets[k]['_measured_psrr_db']:.2f} dB; largest form error {worst[0]} {100 * worst[1]:.1f} %")
    note(f"fit in {time.time() - t0:.1f} s")
    run = sets[0]["_run"]

    # ---- model ----
    exe = verilate(work, root)
    own = {}
    for label, ma, k in LOADS:
        own[label] = model_psrr(work, exe, label, ma)
        expect = fit.psrr_db(sets[k])
        if abs(own[label] - expect) > SELF_TOL_DB:
            fail(f"model at {ma} mA gives {own[label]:.2f} dB against {expect:.2f} dB from its own "
                 f"equations: the step or the equations are wrong")

    # ---- transistors ----
    try:
        tr = measure.figures(psrr_log, {f"psrr_100k_{label}_db" for label, _, _ in LOADS})
    except measure.MeasureError as err:
        fail(f"psrr deck: {err}")

    # ---- wake-up and power-down ----
    (m_wake, m_peak, m_final), m_bias, m_gone = model_wake(work, exe, run)
    t_wake, t_peak, t_final = run["wake"]
    try:
        w = measure.read_table(os.path.join(work, "modes.dat"), fit.MODES_COLUMNS)
        t_gone = measure.crossing(w["time"], w["v(vout)"], 0.1 * t_final, after=run["t_off"], rising=False)
    except measure.MeasureError as err:
        fail(f"modes deck: {err}")
    note(f"wake-up from EN_BIAS to VOUT within 1 %: transistors {1e6 * t_wake:.3f} us, model {1e6 * m_wake:.3f} us; "
         f"final {1e3 * t_final:.2f} and {1e3 * m_final:.2f} mV, peak over it {1e3 * t_peak:.2f} and "
         f"{1e3 * m_peak:.2f} mV; BIAS_OK in the model {1e6 * m_bias:.3f} us after EN_BIAS")
    note(f"power-down, VOUT under 10 % of its final value: transistors {1e9 * (t_gone - run['t_off']):.1f} ns, "
         f"model {1e9 * m_gone:.1f} ns after EN_BIAS and EN_REG fall")

    print(f"model_bias_start_us = {1e6 * sets[0]['T_BIAS']:.4f}")
    print(f"model_tau_ss_us = {1e6 * sets[0]['TAU_SS']:.4f}")
    print(f"model_rdis_kohm = {1e-3 * sets[0]['R_DIS']:.4f}")
    print(f"model_wake_err_us = {1e6 * abs(m_wake - t_wake):.4f}")
    for label, ma, _ in LOADS:
        print(f"model_psrr_100k_{label}_db = {own[label]:.4f}")
    if all(f"psrr_100k_{label}_db" in tr for label, _, _ in LOADS):
        errs = []
        for label, ma, _ in LOADS:
            err = abs(own[label] - tr[f"psrr_100k_{label}_db"])
            errs.append((f"{ma} mA", err))
            print(f"psrr_100k_err_db = {err:.4f}")
        label, err = measure.worst(errs)
        note(f"transistors {tr['psrr_100k_0p5ma_db']:.2f} and {tr['psrr_100k_5ma_db']:.2f} dB; "
             f"largest model error {err:.2f} dB at {label}")
    else:
        note("the psrr deck gave no figure at one load, so no error figure is printed")


if __name__ == "__main__":
    main()
