# ==========================================================================
# run.py - model bench: blocks, fit, Verilator, transistor PSRR
# ==========================================================================
# Command bench, from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR and SIGNOFF_CORNER set. Prints, at 0.5 then 5 mA:
#   model_psrr_100k_0p5ma_db, model_psrr_100k_5ma_db  the model's own PSRR
#   psrr_100k_err_db (twice)   |model - transistors|, or neither if a load lacks one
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
