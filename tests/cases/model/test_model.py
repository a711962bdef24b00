# ==========================================================================
# test_model.py - known-answer tests of the model bench
# ==========================================================================
# usage (from the project root): python3 tests/cases/model/test_model.py OUTDIR [--no-verilator]
import contextlib
import io
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit          # noqa: E402
import measure      # noqa: E402
import run as bench  # noqa: E402

OUT = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else "build/model_tests")
results = []


def case(name):
    def wrap(fn):
        try:
            why = fn()
        except Exception as err:          # a crash is a failure with its message
            why = f"{type(err).__name__}: {err}"
        results.append((name, why))
        print(f"PASS {name}" if not why else f"FAIL {name}: {why}")
        sys.stdout.flush()
        return fn
    return wrap


def refuses(fn, error):
    """'' if fn raises error, else why not"""
    try:
        fn()
    except error:
        return ""
    return f"accepted, {error.__name__} expected"


def close(got, want, rel, name):
    if not math.isfinite(got) or abs(got - want) > rel * abs(want):
        return f"{name} {got:.6g}, want {want:.6g} within {100 * rel:g} %"
    return ""


# ---- synthetic loop: known parameters, each node's equation solved ----

KNOWN = {
    "lo": dict(VIN_OP=1.1997, V1_OP=0.477, VG_OP=0.793, VOUT_OP=0.852, VREF_OP=0.3503, ILOAD_OP=0.5e-3,
               GM1=78e-6, TAU1=15e-9, G1=8e-9, C_V1=5.3e-12, CM1=5.0e-12,
               GIN1=32e-9, CIN1=0.15e-12, GB1A=0.3e-6, TAUB1A=0.2e-6, GB1B=-0.1e-6, TAUB1B=2e-6,
               GM2=25e-6, G2=1.3e-6, C_VG=1.6e-12, CM2=0.58e-12,
               GIN2=10e-9, CIN2=0.3e-12, GB2A=0.5e-6, TAUB2A=30e-9, GB2B=-3e-6, TAUB2B=0.25e-6,
               GDS=0.55e-3, CGS=0.47e-12, CGD=0.35e-12, CDB=0.14e-12,
               GMF=26e-6, GO=30e-6, C_VO=128e-12),
    "hi": dict(VIN_OP=1.1975, V1_OP=0.470, VG_OP=0.652, VOUT_OP=0.852, VREF_OP=0.3503, ILOAD_OP=5e-3,
               GM1=78e-6, TAU1=15e-9, G1=8e-9, C_V1=5.3e-12, CM1=5.0e-12,
               GIN1=32e-9, CIN1=0.1e-12, GB1A=0.32e-6, TAUB1A=0.16e-6, GB1B=0.05e-6, TAUB1B=1e-6,
               GM2=25e-6, G2=1.26e-6, C_VG=1.7e-12, CM2=0.52e-12,
               GIN2=-0.14e-6, CIN2=0.35e-12, GB2A=0.4e-6, TAUB2A=40e-9, GB2B=-2.8e-6, TAUB2B=0.24e-6,
               GDS=4.3e-3, CGS=0.53e-12, CGD=0.42e-12, CDB=0.14e-12,
               GMF=25e-6, GO=90e-6, C_VO=140e-12),
}
# pass law and enables, the same at both loads; gmL is the law's at each operating point
LAW = dict(VT_PASS=0.39, NUT_PASS=0.0307)
ENABLES = dict(T_BIAS=0.25e-6, TAU_SS=2.1e-6, R_DIS=400.0, C_OFF=105e-12)
for _p in KNOWN.values():
    _p.update(LAW, **ENABLES)
    _p["GML"] = _p["ILOAD_OP"] * fit.gm_over_id(_p["VIN_OP"] - _p["VG_OP"], LAW["VT_PASS"], LAW["NUT_PASS"])
FREQS = [10 * 10 ** (k / 10) for k in range(61)]      # as the block deck: dec 10, 10 Hz to 10 MHz
# wake-up and power-down run: 5 ns samples; EN_BIAS, EN_REG and their fall between samples
MODES = dict(step=5e-9, t_bias=1.0025e-6, t_reg=3.0025e-6, t_off=24.0025e-6, t_end=25e-6, vdd=1.2,
             vout=0.852, iload=0.5e-3)


def node_solution(p, f, kick):
    """(e, vin, v1, vg, vo, io) of the block deck's runs, VFB and VOUT held
    (and VG in run v1h), from the model's node equations"""
    s = 2j * math.pi * f
    vin = 1.0 if kick == "vin" else 0.0
    e = 1.0 if kick == "fb" else 0.0
    vo = 1.0 if kick == "out" else 0.0
    i1 = 1.0 if kick == "v1" else 0.0
    i2 = 1.0 if kick == "vg" else 0.0
    gm1 = p["GM1"] / (1 + s * p["TAU1"])
    cmg = p["CM2"] + p["CGD"]
    if kick == "v1h":
        i1 = 1.0
    v1 = (gm1 * e + s * p["CM1"] * vo + fit.vin_path(p, 1, s) * vin + i1) / (p["G1"] + s * p["C_V1"])
    vg = (p["GM2"] * v1 + s * cmg * vo + (fit.vin_path(p, 2, s) + s * p["CGS"]) * vin + i2) \
        / (p["G2"] + s * p["C_VG"])
    if kick == "v1h":
        vg = 0.0                         # VG held
    io = ((-p["GML"] + s * cmg) * vg + (-p["GMF"] + s * p["CM1"]) * v1
          + (p["GML"] + p["GDS"] + s * p["CDB"]) * vin - (p["GO"] + p["GDS"] + s * p["C_VO"]) * vo)
    return e, vin, v1, vg, vo, io


def write_synthetic(folder):
    os.makedirs(folder, exist_ok=True)
    ops, passes = [], []
    for load, p in KNOWN.items():
        for run in fit.RUNS:
            with open(os.path.join(folder, f"blk_{load}_{run}.dat"), "w") as fh:
                fh.write(" ".join(fit.COLUMNS) + "\n")
                for f in FREQS:
                    vals = node_solution(p, f, run)
                    fh.write(f"{f:.12e} " + " ".join(f"{z.real:.12e} {z.imag:.12e}" for z in vals) + "\n")
        ops.append(f"op {load} sane 1 iload {p['ILOAD_OP']} v1 {p['V1_OP']} vg {p['VG_OP']} "
                   f"vout {p['VOUT_OP']} vfb {fit.BETA * p['VOUT_OP']} vref {p['VREF_OP']} vin {p['VIN_OP']} "
                   f"ihold 1e-6")
        passes.append(f"pass {load} vin {p['VIN_OP']} vg {p['VG_OP']} id {p['ILOAD_OP']} gml {p['GML']} "
                      f"cgs {p['CGS']} cgd {p['CGD']} gds {p['GDS']} cdb {p['CDB']}")
    with open(os.path.join(folder, "blocks.log"), "w") as fh:
        fh.write("\n".join(ops) + "\n")
    with open(os.path.join(folder, "pass.log"), "w") as fh:
        fh.write("\n".join(passes) + "\n")
    write_modes(os.path.join(folder, "modes.dat"), KNOWN["lo"])
    with open(os.path.join(folder, "modes.log"), "w") as fh:
        fh.write(f"coff {KNOWN['lo']['C_OFF']:.12e}\n")


def modes_rows(p):
    """(t, vin, en_b, en_r, ok, vout, vref_ss, iload): soft start and loop as one
    exponential, then the discharge C dV/dt = -V / R - I down to 0 V"""
    m = MODES
    rc, ir = p["R_DIS"] * p["C_OFF"], m["iload"] * p["R_DIS"]
    rows = []
    for k in range(int(round(m["t_end"] / m["step"])) + 1):
        t = k * m["step"]
        en_b = m["vdd"] if m["t_bias"] < t < m["t_off"] else 0.0
        en_r = m["vdd"] if m["t_reg"] < t < m["t_off"] else 0.0
        ok = m["vdd"] if m["t_bias"] + p["T_BIAS"] < t < m["t_off"] else 0.0
        rise = 1 - math.exp(-(t - m["t_reg"]) / p["TAU_SS"]) if t > m["t_reg"] else 0.0
        vref = p["VREF_OP"] * rise if t < m["t_off"] else 0.0
        vout = m["vout"] * rise
        if t >= m["t_off"]:
            top = m["vout"] * (1 - math.exp(-(m["t_off"] - m["t_reg"]) / p["TAU_SS"]))
            vout = max(0.0, (top + ir) * math.exp(-(t - m["t_off"]) / rc) - ir)
        rows.append((t, m["vdd"], en_b, en_r, ok, vout, vref, m["iload"]))
    return rows


def write_modes(path, p):
    with open(path, "w") as fh:
        fh.write(" ".join(("time",) + fit.MODES_COLUMNS) + "\n")
        for r in modes_rows(p):
            fh.write(" ".join(f"{x:.12e}" for x in r) + "\n")


SYN = os.path.join(OUT, "synthetic")


# ---- measurement: sine amplitude and phase ----

def sine_rows(amp_in, amp_out, phase_out_deg, freq=100e3, n=4000, t_end=200e-6, drift=0.0):
    rows = []
    for k in range(n):
        t = t_end * (k + 1) / n
        vin = 1.2 + amp_in * math.sin(2 * math.pi * freq * t)
        vout = 0.85 + drift * t + amp_out * math.sin(2 * math.pi * freq * t + math.radians(phase_out_deg))
        rows.append((t, vin, vout))
    return rows


@case("sine: amplitude and phase of a known sine")
def _():
    ts = [k * 1e-8 for k in range(2000)]
    for amp, ph in ((1e-3, 30.0), (2.5e-6, -120.0), (0.4, 90.0)):
        got = measure.sine_fit(ts, [0.3 + amp * math.sin(2 * math.pi * 1e5 * t + math.radians(ph)) for t in ts], 1e5)
        why = close(got[0], amp, 1e-9, "amplitude") or close(got[2], 0.3, 1e-9, "dc")
        if why or abs(got[1] - ph) > 1e-6:
            return why or f"phase {got[1]:.6f} deg, want {ph}"
    return ""


@case("sine: a cosine reads +90 deg, a negated sine 180 deg")
def _():
    ts = [k * 1e-8 for k in range(2000)]
    c = measure.sine_fit(ts, [math.cos(2 * math.pi * 1e5 * t) for t in ts], 1e5)
    n = measure.sine_fit(ts, [-math.sin(2 * math.pi * 1e5 * t) for t in ts], 1e5)
    if abs(c[1] - 90) > 1e-6 or abs(abs(n[1]) - 180) > 1e-6:
        return f"cosine {c[1]:.4f} deg, negated sine {n[1]:.4f} deg"
    return ""


@case("psrr: 10 mV in, 56.234 uV out is 45.00 dB, not its inverse or half")
def _():
    rows = sine_rows(10e-3, 10e-3 / 10 ** (45 / 20), 140.0, drift=1e-3)
    psrr, fin, fout = measure.psrr_from_samples(rows, 100e3)
    if abs(psrr - 45.0) > 1e-6:
        return f"psrr {psrr:.6f} dB, want 45"
    if abs((fout[1] - fin[1]) - 140.0) > 1e-6:
        return f"phase {fout[1] - fin[1]:.4f} deg, want 140"
    return ""


@case("psrr: a distorted or unsettled VOUT is refused")
def _():
    rows = [(t, vi, vo + 5e-5 * math.sin(2 * math.pi * 37e3 * t)) for t, vi, vo in sine_rows(10e-3, 56e-6, 0.0)]
    return refuses(lambda: measure.psrr_from_samples(rows, 100e3), measure.MeasureError)


@case("psrr: a run shorter than the window is refused")
def _():
    rows = sine_rows(10e-3, 56e-6, 0.0, t_end=50e-6)
    return refuses(lambda: measure.psrr_from_samples(rows, 100e3), measure.MeasureError)


# ---- waveforms ----

def rc_curve(n=1000, dt=1e-8, tau=1e-6):
    ts = [k * dt for k in range(n)]
    return ts, [1 - math.exp(-t / tau) for t in ts]


@case("waveform: crossing, settling and integral of a known exponential")
def _():
    ts, ys = rc_curve()
    got = measure.crossing(ts, ys, 0.5)
    if abs(got - math.log(2) * 1e-6) > 1e-10:
        return f"rising crossing {got:.6g} s, want {math.log(2) * 1e-6:.6g}"
    falls = measure.crossing(ts, [1 - y for y in ys], 0.25, after=1e-7, rising=False)
    if abs(falls - math.log(4) * 1e-6) > 1e-10:
        return f"falling crossing {falls:.6g} s, want {math.log(4) * 1e-6:.6g}"
    settled = measure.settle_time(ts, ys, 1.0, 0.01, 0.0, ts[-1])
    if abs(settled - math.log(100) * 1e-6) > 1e-10:
        return f"settled at {settled:.6g} s, want {math.log(100) * 1e-6:.6g}"
    area = measure.integral(ts, ys, 0.123e-6, 5.0e-6)
    want = (5.0e-6 - 0.123e-6) - 1e-6 * (math.exp(-0.123) - math.exp(-5.0))
    why = close(area, want, 1e-5, "integral")
    if why:
        return why
    wake, peak, final = measure.wake_up(ts, [0.85 * y for y in ys], 0.0, ts[-1], 1e-7)
    return close(wake, math.log(100) * 1e-6, 2e-3, "wake-up") or close(final, 0.85, 1e-4, "final")


@case("waveform: undershoot of a known dip against the mean before the step")
def _():
    ts = [k * 1e-8 for k in range(3000)]
    vs = [0.85 + (1e-4 * math.sin(2 * math.pi * 1e6 * t) if t < 10e-6 else
                  -7e-3 * math.exp(-(t - 10.5e-6) ** 2 / 1e-13)) for t in ts]
    got = measure.undershoot(ts, vs, 10e-6, 2e-6)
    return close(got, 7e-3, 1e-3, "undershoot")


@case("waveform: no crossing, not settled, integral outside the samples refused")
def _():
    ts, ys = rc_curve()
    return (refuses(lambda: measure.crossing(ts, ys, 1.5), measure.MeasureError)
            or refuses(lambda: measure.crossing(ts, ys, 0.5, rising=False), measure.MeasureError)
            or refuses(lambda: measure.settle_time(ts, ys, 1.0, 1e-5, 0.0, ts[-1]), measure.MeasureError)
            or refuses(lambda: measure.integral(ts, ys, 0.0, 2 * ts[-1]), measure.MeasureError))


# ---- worst-of ----

@case("worst: largest error picked in both orders")
def _():
    a, b = ("0.5 mA", 0.31), ("5 mA", 2.9)
    for pairs in ([a, b], [b, a]):
        if measure.worst(pairs) != b:
            return f"picked {measure.worst(pairs)} from {pairs}"
    for pairs in ([a, b], [b, a]):
        if measure.worst(pairs, larger=False) != a:
            return f"least picked {measure.worst(pairs, larger=False)} from {pairs}"
    return ""


@case("worst: an empty list or a nan is refused")
def _():
    return (refuses(lambda: measure.worst([]), measure.MeasureError)
            or refuses(lambda: measure.worst([("a", 1.0), ("b", float("nan"))]), measure.MeasureError))


# ---- missing and garbled inputs ----

def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(text)
    return path


GOOD = "".join(f"{k * 1e-8:.6e} 1.2 0.85\n" for k in range(200))


@case("samples: missing file refused")
def _():
    return refuses(lambda: measure.read_samples(os.path.join(OUT, "no_such.txt")), measure.MeasureError)


@case("samples: garbled, short, nan and falling lines refused")
def _():
    for i, bad in enumerate(("1e-9 abc 0.85\n", "1e-9 1.2\n", "1e-9 1.2 nan\n", "0 1.2 0.85 7\n")):
        path = write(os.path.join(OUT, f"garbled_{i}.txt"), GOOD + bad)
        why = refuses(lambda: measure.read_samples(path), measure.MeasureError)
        if why:
            return f"'{bad.strip()}' {why}"
    path = write(os.path.join(OUT, "falling.txt"), GOOD + "1e-9 1.2 0.85\n")
    return refuses(lambda: measure.read_samples(path), measure.MeasureError)


@case("figures: read once each; a twice-printed or garbled value refused")
def _():
    got = measure.figures("a = 1.5\nnoise\nb = 2e-3\n", {"a", "b", "c"})
    if got != {"a": 1.5, "b": 2e-3}:
        return f"read {got}"
    return (refuses(lambda: measure.figures("a = 1\na = 2\n", {"a"}), measure.MeasureError)
            or refuses(lambda: measure.figures("a = nan\n", {"a"}), measure.MeasureError)
            or refuses(lambda: measure.figures("a = 1.2.3\n", {"a"}), measure.MeasureError))


@case("table: header, garbled, short and falling tables refused")
def _():
    head = "time a b\n"
    good = "".join(f"{k * 1e-9:.6e} 1 2\n" for k in range(200))
    if len(measure.read_table(write(os.path.join(OUT, "table_good.txt"), head + good), ("a", "b"))["b"]) != 200:
        return "a good table not read whole"
    for i, text in enumerate(("time a c\n" + good, head + good + "3e-7 1 x\n", head + good + "3e-7 1\n",
                              head + good[:500], head + good + "1e-9 1 2\n")):
        path = write(os.path.join(OUT, f"table_bad_{i}.txt"), text)
        why = refuses(lambda: measure.read_table(path, ("a", "b")), measure.MeasureError)
        if why:
            return f"table {i}: {why}"
    return ""


# ---- fit ----

@case("fit: synthetic loop's parameters recovered")
def _():
    write_synthetic(SYN)
    sets = fit.fit_folder(SYN, "synthetic")
    for (load, p), got in zip(KNOWN.items(), sets):
        for name, want in p.items():
            why = close(got[name], want, 2e-3, f"{load} {name}")
            if why:
                return why
        why = close(fit.psrr_db(got), fit.psrr_db(p), 1e-4, f"{load} psrr")
        if why:
            return why
    return ""


@case("fit: pass law through two points, and refused where no law fits")
def _():
    vt, nut = 0.42, 0.035
    pts = [(v, 1e-3 * fit.pass_law(v, vt, nut), 1e-3 * fit.pass_law(v, vt, nut) * fit.gm_over_id(v, vt, nut))
           for v in (0.40, 0.56)]
    got = fit.fit_pass_law(pts)
    why = close(got[0], vt, 1e-6, "VT") or close(got[1], nut, 1e-6, "nUT")
    if why:
        return why
    # gm / I rising with current: no such law
    bad = [(0.40, 0.5e-3, 5e-3), (0.56, 5e-3, 100e-3)]
    return refuses(lambda: fit.fit_pass_law(bad), fit.FitError)


@case("fit: gm1 twice as large moves the model's psrr by about 6 dB")
def _():
    p = dict(KNOWN["lo"])
    base = fit.psrr_db(p)
    p["GM1"] *= 2
    step = fit.psrr_db(p) - base
    return "" if 4.5 < step < 7.0 else f"psrr moved {step:.2f} dB"


@case("fit: missing run, garbled header or line, lost operating point, pass line or modes run refused")
def _():
    bad = os.path.join(OUT, "bad_fit")
    for i, spoil in enumerate(("missing", "header", "line", "op", "pass", "modes", "no_ok")):
        shutil.rmtree(bad, ignore_errors=True)
        write_synthetic(bad)
        path = os.path.join(bad, "blk_hi_vg.dat")
        text = open(path).read()
        if spoil == "missing":
            os.remove(path)
        elif spoil == "header":
            write(path, text.replace("vg_re", "vg_rx", 1))
        elif spoil == "line":
            lines = text.splitlines()
            lines[30] = lines[30].replace("e", "x", 3)
            write(path, "\n".join(lines) + "\n")
        elif spoil == "modes":
            os.remove(os.path.join(bad, "modes.dat"))
        elif spoil == "no_ok":
            # BIAS_OK never rises
            rows = [r[:4] + (0.0,) + r[5:] for r in modes_rows(KNOWN["lo"])]
            write(os.path.join(bad, "modes.dat"), " ".join(("time",) + fit.MODES_COLUMNS) + "\n"
                  + "".join(" ".join(f"{x:.12e}" for x in r) + "\n" for r in rows))
        elif spoil == "op":
            log = os.path.join(bad, "blocks.log")
            write(log, "\n".join(open(log).read().splitlines()[:1]) + "\n")
        else:
            log = os.path.join(bad, "pass.log")
            write(log, open(log).read().replace("gml", "gm", 1))
        why = refuses(lambda: fit.fit_folder(bad, "bad"), fit.FitError)
        if why:
            return f"{spoil}: {why}"
    return ""


# ---- ngspice logs: the transient fallback ----

RUNS = ("blocks", "pass", "modes", "psrr", "load_step")   # the bench's ngspice runs
CLEAN_LOG = """Circuit: * stub
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
"""
FALLBACK_LOG = CLEAN_LOG + """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
No. of Data Rows : 61
"""


def stub_ngspice(name, log):
    """bench.ngspice on a stub that prints LOG and exits 0: (exit code or None, stderr, saved log)"""
    work = os.path.join(OUT, "stub_runs")
    stub = os.path.join(OUT, "stub_bin")
    os.makedirs(work, exist_ok=True)
    os.makedirs(stub, exist_ok=True)
    write(os.path.join(stub, "log.txt"), log)
    exe = write(os.path.join(stub, "ngspice"), f"#!/bin/sh\ncat '{os.path.join(stub, 'log.txt')}'\n")
    os.chmod(exe, 0o755)
    path = os.environ["PATH"]
    os.environ["PATH"] = stub + os.pathsep + path
    err, code = io.StringIO(), None
    try:
        with contextlib.redirect_stderr(err), contextlib.redirect_stdout(io.StringIO()):
            bench.ngspice(work, name, "* stub deck\n.end\n")
    except SystemExit as stop:
        code = stop.code
    finally:
        os.environ["PATH"] = path
    with open(os.path.join(work, f"{name}.log")) as fh:
        return code, err.getvalue(), fh.read()


@case("ngspice: a run's log with the transient fallback stops the bench, naming its log")
def _():
    for name in RUNS:
        code, err, saved = stub_ngspice(name, FALLBACK_LOG)
        if code != 1:
            return f"{name}: exit {code}, 1 expected"
        if "transient fallback" not in err or f"{name}.log" not in err or "1 operating point" not in err:
            return f"{name}: message '{err.strip()}'"
        if saved != FALLBACK_LOG:
            return f"{name}: the log was not kept as ngspice printed it"
    return ""


@case("ngspice: a log with gmin and source stepping alone passes")
def _():
    log = CLEAN_LOG.replace("Dynamic gmin stepping completed", "Dynamic gmin stepping failed\n"
                            "Note: Starting source stepping\nNote: Source stepping completed")
    for name in RUNS:
        code, err, _ = stub_ngspice(name, log)
        if code is not None:
            return f"{name}: exit {code}: {err.strip()}"
    return ""


@case("ngspice: fallbacks counted, three in one log")
def _():
    code, err, _ = stub_ngspice("blocks", FALLBACK_LOG + FALLBACK_LOG + FALLBACK_LOG)
    return "" if code == 1 and "3 operating point" in err else f"exit {code}, message '{err.strip()}'"


# ---- the model against its own equations, in Icarus and Verilator ----

def tb_run(exe_cmd, args, label):
    run = subprocess.run(exe_cmd + args, cwd=OUT, capture_output=True, text=True)
    with open(os.path.join(OUT, f"{label}.log"), "w") as fh:
        fh.write(run.stdout + run.stderr)
    return run.returncode


def sim_psrr(exe_cmd, label, freq, stop_us, ma):
    out = os.path.join(OUT, f"{label}.txt")
    if os.path.exists(out):
        os.remove(out)
    rc = tb_run(exe_cmd, [f"+iload_ma={ma}", f"+freq_hz={freq}", f"+stop_us={stop_us}",
                          "+sample_ns=5", f"+vout_file={out}"], label)
    if rc != 0:
        raise RuntimeError(f"exit {rc}, see {label}.log")
    return measure.psrr_from_samples(measure.read_samples(out), freq)[0]


def build_icarus():
    exe = os.path.join(OUT, "tb_icarus.vvp")
    run = subprocess.run(["iverilog", "-g2012", f"-I{SYN}", "-s", "tb_crivreg", "-o", exe,
                          os.path.join(ROOT, "model", "tb_crivreg.sv"), os.path.join(ROOT, "model", "crivreg.sv")],
                         capture_output=True, text=True)
    if run.returncode != 0 or run.stderr.strip():
        raise RuntimeError(f"iverilog: {(run.stdout + run.stderr).strip()[:300]}")
    return ["vvp", "-n", exe]


def build_verilator():
    obj = os.path.join(OUT, "obj")
    run = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "--build-jobs", "1", f"-I{SYN}",
                          "--Mdir", obj, "--top-module", "tb_crivreg", "-o", "tb_crivreg",
                          os.path.join(ROOT, "model", "tb_crivreg.sv"), os.path.join(ROOT, "model", "crivreg.sv")],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"verilator: {(run.stdout + run.stderr).strip()[-300:]}")
    return [os.path.join(obj, "tb_crivreg")]


SIMS = {}


@case("icarus: model psrr at 1 MHz equals its equations, 0.5 and 5 mA")
def _():
    SIMS["icarus"] = build_icarus()
    for ma, load in ((0.5, "lo"), (5.0, "hi")):
        got = sim_psrr(SIMS["icarus"], f"icarus_{load}", 1e6, 30, ma)
        want = fit.psrr_db(KNOWN[load], 1e6)
        if abs(got - want) > 0.05:
            return f"{ma} mA: {got:.3f} dB, equations {want:.3f} dB"
    return ""


if "--no-verilator" not in sys.argv:
    @case("verilator: model psrr at 100 kHz and 1 MHz equals its equations, 0.5 and 5 mA")
    def _():
        SIMS["verilator"] = build_verilator()
        for freq, stop in ((100e3, 200), (1e6, 30)):
            for ma, load in ((0.5, "lo"), (5.0, "hi")):
                got = sim_psrr(SIMS["verilator"], f"verilator_{load}_{freq:g}", freq, stop, ma)
                want = fit.psrr_db(KNOWN[load], freq)
                if abs(got - want) > 0.05:
                    return f"{ma} mA, {freq:g} Hz: {got:.3f} dB, equations {want:.3f} dB"
        return ""


def record(path, lines):
    write(path, "# VIN record\n\n" + "".join(lines))


@case("vin file: a 1 MHz record gives the equations' psrr, one line out per line in")
def _():
    sim = SIMS.get("verilator") or SIMS.get("icarus")
    if not sim:
        return "no simulator was built"
    vin_op = KNOWN["lo"]["VIN_OP"]
    lines = [f"{k * 1e-8:.8e} {vin_op + 5e-3 * math.sin(2 * math.pi * 1e6 * k * 1e-8):.10f}\n" for k in range(3001)]
    rec = os.path.join(OUT, "record.txt")
    record(rec, lines)
    out = os.path.join(OUT, "record_out.txt")
    rc = tb_run(sim, [f"+vin_file={rec}", f"+vout_file={out}", "+iload_ma=0.5"], "record")
    if rc != 0:
        return f"exit {rc}"
    rows = measure.read_samples(out)
    if len(rows) != len(lines):
        return f"{len(rows)} lines out for {len(lines)} in"
    if any(abs(r[0] - k * 1e-8) > 1e-15 for k, r in enumerate(rows)):
        return "output times differ from the record's"
    got = measure.psrr_from_samples(rows, 1e6)[0]
    want = fit.psrr_db(KNOWN["lo"], 1e6)
    return "" if abs(got - want) < 0.05 else f"{got:.3f} dB, equations {want:.3f} dB"


@case("vin file: a steady record at the operating point holds VOUT there")
def _():
    sim = SIMS.get("verilator") or SIMS.get("icarus")
    if not sim:
        return "no simulator was built"
    p = KNOWN["hi"]
    rec = os.path.join(OUT, "steady.txt")
    record(rec, [f"{k * 1e-7:.8e} {p['VIN_OP']}\n" for k in range(101)])
    out = os.path.join(OUT, "steady_out.txt")
    if tb_run(sim, [f"+vin_file={rec}", f"+vout_file={out}", "+iload_ma=5"], "steady") != 0:
        return "non-zero exit"
    rows = measure.read_samples(out, min_lines=100)
    drift = max(abs(r[2] - p["VOUT_OP"]) for r in rows)
    return "" if drift < 1e-9 else f"VOUT moved {drift:.3g} V"


@case("vin file: missing, garbled, falling and empty records stop the run")
def _():
    sim = SIMS.get("verilator") or SIMS.get("icarus")
    if not sim:
        return "no simulator was built"
    out = os.path.join(OUT, "bad_out.txt")
    good = [f"{k * 1e-8:.8e} 1.2\n" for k in range(10)]
    bad = {"missing": None, "garbled": good + ["1e-7 1.2x\n"], "three_fields": good + ["1e-7 1.2 3\n"],
           "falling": good + ["1e-9 1.2\n"], "empty": ["# nothing\n"]}
    for name, lines in bad.items():
        rec = os.path.join(OUT, f"bad_{name}.txt")
        if lines is None:
            if os.path.exists(rec):
                os.remove(rec)
        else:
            record(rec, lines)
        if tb_run(sim, [f"+vin_file={rec}", f"+vout_file={out}"], f"bad_{name}") == 0:
            return f"{name} record ran to the end"
    return ""


def wake_run(sim, label, extra=()):
    """the wake-up and power-down run of the synthetic model: (rows, BIAS_OK lines, log)"""
    m = MODES
    out = os.path.join(OUT, f"{label}.txt")
    if os.path.exists(out):
        os.remove(out)
    args = ["+iload_ma=0.5", "+amp_mv=0", f"+en_bias_us={1e6 * m['t_bias']}", f"+en_reg_us={1e6 * m['t_reg']}",
            f"+off_us={1e6 * m['t_off']}", f"+stop_us={1e6 * m['t_end']}", "+sample_ns=5",
            f"+vout_file={out}"] + list(extra)
    if tb_run(sim, args, label) != 0:
        raise RuntimeError(f"exit non-zero, see {label}.log")
    log = open(os.path.join(OUT, f"{label}.log")).read()
    edges = [(int(a), float(b)) for a, b in re.findall(r"^tb_crivreg: bias_ok (\d) at (\S+) s$", log, re.M)]
    return measure.read_samples(out), edges, log


def expected_wake(p):
    """EN_BIAS to within 1 %: the soft start's own, from EN_REG"""
    return MODES["t_reg"] - MODES["t_bias"] + p["TAU_SS"] * math.log(100)


@case("enables: BIAS_OK after T_BIAS, soft start to within 1 %, discharge to 0 V; Icarus and Verilator alike")
def _():
    p, m = KNOWN["lo"], MODES
    runs = {}
    for name in ("icarus", "verilator"):
        if name in SIMS:
            runs[name] = wake_run(SIMS[name], f"wake_{name}")
    if not runs:
        return "no simulator was built"
    rows, edges, _ = next(iter(runs.values()))
    if [e for e, _ in edges] != [1, 0]:
        return f"BIAS_OK edges {edges}, want one rise and one fall"
    if abs(edges[0][1] - (m["t_bias"] + p["T_BIAS"])) > 0.2e-9:
        return f"BIAS_OK rose at {edges[0][1]:.6g} s, want {m['t_bias'] + p['T_BIAS']:.6g}"
    ts, vo = [r[0] for r in rows], [r[2] for r in rows]
    before = max(v for t, v in zip(ts, vo) if t < m["t_reg"])
    if before != 0.0:
        return f"VOUT {before:.3g} V before EN_REG"
    wake, peak, final = measure.wake_up(ts, vo, m["t_bias"], m["t_off"], 1e-6)
    why = close(final, p["VOUT_OP"], 1e-3, "final VOUT")
    if why:
        return why
    if abs(wake - expected_wake(p)) > 0.3e-6:
        return f"wake-up {1e6 * wake:.3f} us, the soft start's {1e6 * expected_wake(p):.3f} us"
    if peak > 1e-3:
        return f"VOUT {1e3 * peak:.2f} mV over its final value"
    # C dV/dt = -V / R - I from the final value: under 10 % after RC ln((V + IR) / (V / 10 + IR))
    ir, rc = 0.5e-3 * p["R_DIS"], p["R_DIS"] * p["C_OFF"]
    want = rc * math.log((final + ir) / (0.1 * final + ir))
    gone = measure.crossing(ts, vo, 0.1 * final, after=m["t_off"], rising=False) - m["t_off"]
    if abs(gone - want) > 1e-9:
        return f"VOUT under 10 % {1e9 * gone:.2f} ns after the enables fall, want {1e9 * want:.2f} ns"
    if vo[-1] != 0.0:
        return f"VOUT {vo[-1]:.3g} V at the end, not 0"
    if len(runs) == 2:
        a, b = (r[0] for r in runs.values())
        diff = max(abs(x[2] - y[2]) for x, y in zip(a, b))
        if len(a) != len(b) or diff > 1e-9:
            return f"Icarus and Verilator differ by {diff:.3g} V"
    return ""


@case("load record: a 2 us ramp as a record runs as +step_ma does; a bad record stops the run")
def _():
    sim = SIMS.get("verilator") or SIMS.get("icarus")
    if not sim:
        return "no simulator was built"
    rec = os.path.join(OUT, "load.txt")
    write(rec, "# load\n\n0 0.5e-3\n5e-6 0.5e-3\n7e-6 5e-3\n")
    outs = {}
    for name, extra in (("record", [f"+iload_file={rec}"]),
                        ("plusargs", ["+iload_ma=0.5", "+step_ma=5", "+step_us=5", "+edge_us=2"])):
        out = os.path.join(OUT, f"load_{name}.txt")
        if tb_run(sim, extra + ["+amp_mv=0", "+stop_us=12", "+sample_ns=5", f"+vout_file={out}"],
                  f"load_{name}") != 0:
            return f"{name} run: non-zero exit"
        outs[name] = measure.read_samples(out)
    a, b = outs["record"], outs["plusargs"]
    diff = max(abs(x[2] - y[2]) for x, y in zip(a, b))
    dip = max(r[2] for r in a) - min(r[2] for r in a)
    if len(a) != len(b) or diff > 1e-6 or dip < 1e-3:
        return f"record and plusargs differ by {diff:.3g} V; VOUT moved {dip:.3g} V"
    for name, text in (("negative", "0 0.5e-3\n1e-6 -1e-3\n"), ("garbled", "0 0.5e-3\n1e-6 5e-3x\n"),
                       ("falling", "0 0.5e-3\n1e-6 5e-3\n5e-7 5e-3\n"), ("empty", "# none\n")):
        bad = write(os.path.join(OUT, f"load_bad_{name}.txt"), text)
        if tb_run(sim, [f"+iload_file={bad}", "+amp_mv=0", "+stop_us=2",
                        f"+vout_file={os.path.join(OUT, 'load_bad_out.txt')}"], f"load_bad_{name}") == 0:
            return f"{name} load record ran to the end"
    return ""


PARAMS = os.path.join(ROOT, "model", "params")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def svh_value(path, name):
    m = re.search(rf"^localparam real {name}\s*=\s*(\S+);", open(path).read(), re.M)
    if not m:
        raise RuntimeError(f"{path} has no {name}")
    return float(m.group(1))


@case("committed parameters: each corner's model wakes up to its operating point in Icarus")
def _():
    for corner in CORNERS:
        folder = os.path.join(PARAMS, corner)
        svh = os.path.join(folder, "crivreg_params.svh")
        if not os.path.isfile(svh):
            return f"no {os.path.relpath(svh, ROOT)}"
        exe = os.path.join(OUT, f"params_{corner}.vvp")
        run = subprocess.run(["iverilog", "-g2012", f"-I{folder}", "-s", "tb_crivreg", "-o", exe,
                              os.path.join(ROOT, "model", "tb_crivreg.sv"), os.path.join(ROOT, "model", "crivreg.sv")],
                             capture_output=True, text=True)
        if run.returncode != 0 or run.stderr.strip():
            return f"{corner}: iverilog: {(run.stdout + run.stderr).strip()[:300]}"
        rows, edges, _ = wake_run(["vvp", "-n", exe], f"params_{corner}")
        ts, vo = [r[0] for r in rows], [r[2] for r in rows]
        wake, peak, final = measure.wake_up(ts, vo, MODES["t_bias"], MODES["t_off"], 1e-6)
        why = close(final, svh_value(svh, "VOUT_OP_LO"), 0.01, f"{corner} final VOUT")
        if why:
            return why
        if not [e for e, _ in edges] == [1, 0] or wake > 20e-6:
            return f"{corner}: BIAS_OK edges {edges}, wake-up {1e6 * wake:.2f} us"
    return ""


failed = [n for n, why in results if why]
print(f"{len(results) - len(failed)} passed, {len(failed)} failed")
sys.exit(1 if failed else 0)
