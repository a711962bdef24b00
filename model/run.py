# ==========================================================================
# run.py - model bench: blocks, fit, Verilator, transistor runs
# ==========================================================================
# Command bench, from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR and SIGNOFF_CORNER set. The model is fitted from the blocks
# with the loop open (model/blocks.sp, model/pass.sp) and from a wake-up and
# power-down run (model/modes.sp), then compared with transistor runs that
# the fit never reads: the psrr and load_step decks. Prints, at 0.5 then 5 mA:
#   model_psrr_100k_0p5ma_db, model_psrr_100k_5ma_db  the model's own PSRR
#   psrr_100k_err_db, model_psrr_1m_err_db (twice each)  |model - transistors|
# and once:
#   model_undershoot_err_pct   |model - transistors| / transistors, 0.5 to 5 mA in 2 us
#   model_stage2_gain_db       stage 2's fitted DC gain, gm2 / g2, at 0.5 mA
#   model_bias_start_us, model_tau_ss_us, model_rdis_kohm, model_coff_pf  the enables' fit
#   model_wake_err_us          |model - transistors|, EN_BIAS to VOUT within 1 %
# An error figure is left out when its transistor deck gave no figure.
# Exits non-zero when a simulation, the fit, the build or a measurement fails,
# or when any ngspice run reached an operating point by its transient fallback.
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit          # noqa: E402
import measure      # noqa: E402

LOADS = (("0p5ma", 0.5, 0), ("5ma", 5.0, 1))   # label, mA, index of the fitted set
PSRR_AT = (("100k", 100e3, 200.0), ("1m", 1e6, 30.0))  # label, Hz, us: 20 or 30 cycles, the last 10 measured
AMP_MV = 10.0
WAKE_SAMPLE_NS = 5.0
STEP_BEFORE_US, STEP_AFTER_US = 5.0, 20.0   # the load record around the step's start
STEP_PRE_US = 2.0               # VOUT before the step: its mean over this time
SELF_TOL_DB = 0.5               # model run against its own equations
FALLBACK = r"Transient op started"   # ngspice's note when Newton, gmin and source stepping all failed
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
    fallbacks = len(re.findall(FALLBACK, log))
    if fallbacks:
        fail(f"{name}.sp reached {fallbacks} operating point(s) only by ngspice's transient fallback, "
             f"which may leave a self-biased circuit at another point (see {name}.log)")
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


def model_run(work, exe, name, args):
    """one run of the model's testbench into NAME.txt: its samples"""
    out = os.path.join(work, f"{name}.txt")
    if os.path.exists(out):
        os.remove(out)
    proc = subprocess.run([exe] + args + [f"+vout_file={out}"], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, f"{name}.log"), "w") as fh:
        fh.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        fail(f"model run {name} failed (see {work}/{name}.log)")
    try:
        return measure.read_samples(out), proc.stdout
    except measure.MeasureError as err:
        fail(f"model run {name}: {err}")


def model_psrr(work, exe, label, ma, at, freq, stop_us):
    t0 = time.time()
    rows, _ = model_run(work, exe, f"vout_{at}_{label}", [f"+iload_ma={ma}", f"+amp_mv={AMP_MV}",
                                                          f"+freq_hz={freq}", f"+stop_us={stop_us}",
                                                          f"+sample_ns={1e9 / freq / 1000:g}"])
    try:
        psrr, fin, fout = measure.psrr_from_samples(rows, freq)
    except measure.MeasureError as err:
        fail(f"model at {ma} mA, {freq:g} Hz: {err}")
    note(f"model at {ma} mA, {freq:g} Hz: VIN {1e3 * fin[0]:.3f} mV, VOUT {1e6 * fout[0]:.3f} uV at "
         f"{fout[1] - fin[1]:.1f} deg, PSRR {psrr:.2f} dB ({time.time() - t0:.1f} s)")
    return psrr


def model_step(work, exe):
    """the model's undershoot (V), driven by the load current of the load_step
    deck's step, and the step's start and end currents (A)"""
    try:
        w = measure.read_table(os.path.join(work, "step.dat"), ("vout_mv", "iload_ma"))
        ts, amps = w["time"], [1e-3 * i for i in w["iload_ma"]]
        # the step: the first rise through half the highest load, from the
        # load 2 to 3 us before it; it starts where it has risen by 1 %
        i_to = max(amps)
        t_mid = measure.crossing(ts, amps, 0.5 * i_to, after=ts[0])
        i_from = measure.mean_between(ts, amps, t_mid - 3e-6, t_mid - 2e-6)
        t_step = measure.crossing(ts, amps, i_from + 0.01 * (i_to - i_from), after=t_mid - 2e-6)
        t_from = t_step - 1e-6 * STEP_BEFORE_US
    except measure.MeasureError as err:
        fail(f"load_step deck's step.dat: {err}")
    record = os.path.join(work, "iload_step.txt")
    with open(record, "w") as fh:
        fh.write("# load current of the load_step deck, time from 5 us before the step\n")
        for t, i in zip(ts, amps):
            if t_from <= t <= t_step + 1e-6 * STEP_AFTER_US:
                fh.write(f"{t - t_from:.9e} {i:.9e}\n")
    rows, _ = model_run(work, exe, "vout_step", [f"+iload_file={record}", "+amp_mv=0", "+sample_ns=5",
                                                 f"+stop_us={STEP_BEFORE_US + STEP_AFTER_US}"])
    try:
        t = [r[0] for r in rows]
        under = measure.undershoot(t, [r[2] for r in rows], 1e-6 * STEP_BEFORE_US, 1e-6 * STEP_PRE_US)
    except measure.MeasureError as err:
        fail(f"model load step: {err}")
    return under, i_from, i_to


def model_wake(work, exe, run):
    """the model at the transistor run's enables, VIN and load: (wake_s, peak_v, final_v), BIAS_OK's delay"""
    ma = min(max(1e3 * run["iload"], 0.5), 5.0)
    rows, log = model_run(work, exe, "vout_wake", [
        f"+iload_ma={ma:.6f}", "+amp_mv=0", f"+vin_v={run['vin']:.9f}",
        f"+en_bias_us={1e6 * run['t_bias']:.6f}", f"+en_reg_us={1e6 * run['t_reg']:.6f}",
        f"+off_us={1e6 * run['t_off']:.6f}", f"+stop_us={1e6 * run['t_end']:.6f}",
        f"+sample_ns={WAKE_SAMPLE_NS}"])
    ok = [float(m.group(1)) for m in re.finditer(r"^tb_crivreg: bias_ok 1 at (\S+) s$", log, re.M)]
    if len(ok) != 1:
        fail(f"model wake-up run: BIAS_OK rose {len(ok)} times, once expected (see {work}/vout_wake.log)")
    try:
        ts, vo = [r[0] for r in rows], [r[2] for r in rows]
        wake = measure.wake_up(ts, vo, run["t_bias"], run["t_off"], fit.FINAL_S)
        gone = measure.crossing(ts, vo, 0.1 * wake[2], after=run["t_off"], rising=False)
    except measure.MeasureError as err:
        fail(f"model wake-up run: {err}")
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

    # ---- blocks, loop open, and the wake-up and power-down run: the fit's inputs ----
    ngspice(work, "blocks", deck("blocks open, VFB and VOUT held, six runs",
                                 [header, "cells_model.spice"], "model/blocks.sp", root))
    ngspice(work, "pass", deck("pass device", [header, os.environ["SIGNOFF_NETLIST"]], "model/pass.sp", root))
    ngspice(work, "modes", deck("wake-up and power-down", [header, os.environ["SIGNOFF_NETLIST"]],
                                "model/modes.sp", root))
    # ---- transistor runs the fit never reads ----
    psrr_log = ngspice(work, "psrr", deck("transistor PSRR", [header, os.environ["SIGNOFF_NETLIST"]],
                                          "benches/psrr.sp", root))
    step_log = ngspice(work, "load_step", deck("transistor load step", [header, os.environ["SIGNOFF_NETLIST"]],
                                               "benches/load_step.sp", root))

    # ---- fit ----
    t0 = time.time()
    try:
        sets = fit.fit_folder(work, corner)
    except fit.FitError as err:
        fail(f"fit: {err}")
    for (label, ma, k) in LOADS:
        worst = measure.worst(sets[k]["_checks"].items())
        note(f"fit at {ma} mA: equations give {fit.psrr_db(sets[k]):.2f} dB at 100 kHz, "
             f"{fit.psrr_db(sets[k], 1e6):.2f} dB at 1 MHz; stage 2's gain "
             f"{fit.stage2_gain_db(sets[k]):.2f} dB; largest form error {worst[0]} {100 * worst[1]:.1f} %")
    note(f"fit in {time.time() - t0:.1f} s")
    run = sets[0]["_run"]

    # ---- model: PSRR against its own equations ----
    exe = verilate(work, root)
    own = {}
    for at, freq, stop_us in PSRR_AT:
        for label, ma, k in LOADS:
            own[at, label] = model_psrr(work, exe, label, ma, at, freq, stop_us)
            expect = fit.psrr_db(sets[k], freq)
            if abs(own[at, label] - expect) > SELF_TOL_DB:
                fail(f"model at {ma} mA, {freq:g} Hz gives {own[at, label]:.2f} dB against {expect:.2f} dB "
                     f"from its own equations: the step or the equations are wrong")

    # ---- transistors ----
    try:
        tr = measure.figures(psrr_log, {f"psrr_{at}_{label}_db" for at, _, _ in PSRR_AT for label, _, _ in LOADS})
        tr_step = measure.figures(step_log, {"undershoot_mv"})
    except measure.MeasureError as err:
        fail(f"transistor decks: {err}")

    # ---- load step ----
    m_under = None
    if "undershoot_mv" in tr_step:
        m_under, i_from, i_to = model_step(work, exe)
        note(f"load step {1e3 * i_from:.3f} to {1e3 * i_to:.3f} mA in 2 us, the transistors' load current: "
             f"undershoot transistors {tr_step['undershoot_mv']:.3f} mV, model {1e3 * m_under:.3f} mV")
    else:
        note("the load_step deck gave no undershoot, so no error figure is printed")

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

    # ---- figures ----
    print(f"model_stage2_gain_db = {fit.stage2_gain_db(sets[0]):.4f}")
    print(f"model_bias_start_us = {1e6 * sets[0]['T_BIAS']:.4f}")
    print(f"model_tau_ss_us = {1e6 * sets[0]['TAU_SS']:.4f}")
    print(f"model_rdis_kohm = {1e-3 * sets[0]['R_DIS']:.4f}")
    print(f"model_coff_pf = {1e12 * sets[0]['C_OFF']:.2f}")
    print(f"model_wake_err_us = {1e6 * abs(m_wake - t_wake):.4f}")
    for label, ma, _ in LOADS:
        print(f"model_psrr_100k_{label}_db = {own['100k', label]:.4f}")
    for at, name in (("100k", "psrr_100k_err_db"), ("1m", "model_psrr_1m_err_db")):
        if all(f"psrr_{at}_{label}_db" in tr for label, _, _ in LOADS):
            for label, ma, _ in LOADS:
                t = tr[f"psrr_{at}_{label}_db"]
                print(f"{name} = {abs(own[at, label] - t):.4f}")
                note(f"PSRR at {at}, {ma} mA: transistors {t:.2f} dB, model {own[at, label]:.2f} dB")
        else:
            note(f"the psrr deck gave no {at} figure at one load, so no {name} is printed")
    if m_under is not None:
        t = 1e-3 * tr_step["undershoot_mv"]
        if t <= 0:
            fail(f"load_step deck: undershoot {tr_step['undershoot_mv']} mV is no undershoot")
        print(f"model_undershoot_err_pct = {100 * abs(m_under - t) / t:.4f}")


if __name__ == "__main__":
    main()
