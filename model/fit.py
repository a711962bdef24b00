# ==========================================================================
# fit.py - model parameters from the block simulations
# ==========================================================================
# usage: python3 model/fit.py FOLDER [CORNER]
#   reads FOLDER/blk_{lo,hi}_{ref,vin,out,v1,vg}.dat, FOLDER/blocks.log,
#   FOLDER/pass.log and FOLDER/modes.dat; writes FOLDER/crivreg_params.svh
#   and FOLDER/params.txt.
# Any missing, short or garbled input raises FitError (exit 1).
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

LOADS = ("lo", "hi")                     # file labels: 0.5 and 5 mA
RUNS = ("fb", "vin", "out", "v1", "vg", "v1h")  # runs of the block deck, VFB and VOUT held
COLUMNS = ("frequency", "e_re", "e_im", "in_re", "in_im", "v1_re", "v1_im",
           "vg_re", "vg_im", "vo_re", "vo_im", "io_re", "io_im")
KICK = {"v1": "i1", "vg": "i2", "v1h": "i1"}   # current excitations, 1 A each; v1h: VG held
BETA = 7.0 / 17.0
TAU_FLOOR = 2e-9                         # s, the model's shortest time constant
TAU_MIN, TAU_MAX = 10e-9, 20e-6          # lag time constants searched
LAG_SPREAD = math.log(3.0)               # two lags at least 3 times apart
F_PSRR = 100e3
MODES_COLUMNS = ("v(vin)", "v(en_b)", "v(en_r)", "v(ok)", "v(vout)", "v(xdut.xcore.vref_ss)", "i(vload)")
FINAL_S = 1e-6                           # final values: the last microsecond before the enables fall
SS_BAND = (0.05, 0.98)                   # soft start fitted between these fractions of its final value
DIS_BAND = (0.6, 0.1)                    # discharge fitted from 60 to 10 % of VOUT, the pass gate clamped


class FitError(Exception):
    pass


# ---- linear algebra ----

def lstsq(rows, rhs):
    """real least squares by Householder QR; rows: list of lists"""
    m, n = len(rows), len(rows[0])
    if m < n:
        raise FitError(f"least squares with {m} equations for {n} unknowns")
    a = [list(map(float, r)) + [float(b)] for r, b in zip(rows, rhs)]
    for k in range(n):
        norm = math.sqrt(sum(a[i][k] ** 2 for i in range(k, m)))
        if norm == 0.0:
            raise FitError("singular least-squares problem")
        alpha = -norm if a[k][k] >= 0 else norm
        v = [0.0] * m
        v[k] = a[k][k] - alpha
        for i in range(k + 1, m):
            v[i] = a[i][k]
        vv = sum(x * x for x in v[k:])
        if vv == 0.0:
            continue
        for j in range(k, n + 1):
            dot = sum(v[i] * a[i][j] for i in range(k, m))
            f = 2.0 * dot / vv
            for i in range(k, m):
                a[i][j] -= f * v[i]
    x = [0.0] * n
    for k in reversed(range(n)):
        if a[k][k] == 0.0:
            raise FitError("singular least-squares problem")
        x[k] = (a[k][n] - sum(a[k][j] * x[j] for j in range(k + 1, n))) / a[k][k]
    return x


def clstsq(rows, rhs):
    """complex least squares through its real form"""
    n = len(rows[0])
    real_rows, real_rhs = [], []
    for r, b in zip(rows, rhs):
        real_rows.append([z.real for z in r] + [-z.imag for z in r])
        real_rhs.append(b.real)
        real_rows.append([z.imag for z in r] + [z.real for z in r])
        real_rhs.append(b.imag)
    x = lstsq(real_rows, real_rhs)
    return [complex(x[i], x[n + i]) for i in range(n)]


def csolve(a, b):
    """complex node equations, by measure.solve"""
    try:
        return measure.solve(a, b)
    except measure.MeasureError:
        raise FitError("singular node equations") from None


# ---- inputs ----

def read_runs(folder, load):
    """{run: {name: [complex]}}, frequencies: one block-deck load"""
    data, freqs = {}, None
    for run in RUNS:
        path = os.path.join(folder, f"blk_{load}_{run}.dat")
        if not os.path.isfile(path):
            raise FitError(f"missing {path}")
        with open(path) as fh:
            lines = [ln.split() for ln in fh if ln.strip()]
        if not lines or tuple(lines[0]) != COLUMNS:
            raise FitError(f"{path}: header is not {' '.join(COLUMNS)}")
        rows = []
        for tok in lines[1:]:
            try:
                vals = [float(t) for t in tok]
            except ValueError:
                raise FitError(f"{path}: unparsed line '{' '.join(tok)}'") from None
            if len(vals) != len(COLUMNS) or not all(map(math.isfinite, vals)):
                raise FitError(f"{path}: unparsed line '{' '.join(tok)}'")
            rows.append(vals)
        if len(rows) < 20:
            raise FitError(f"{path}: {len(rows)} points, too few")
        f = [r[0] for r in rows]
        if freqs is None:
            freqs = f
        elif f != freqs:
            raise FitError(f"{path}: frequencies differ from the other runs")
        kick = KICK.get(run)
        data[run] = {
            "e": [complex(r[1], r[2]) for r in rows],
            "vin": [complex(r[3], r[4]) for r in rows],
            "v1": [complex(r[5], r[6]) for r in rows],
            "vg": [complex(r[7], r[8]) for r in rows],
            "vo": [complex(r[9], r[10]) for r in rows],
            "io": [complex(r[11], r[12]) for r in rows],
        }
        for cur in ("i1", "i2"):
            data[run][cur] = [complex(1.0 if cur == kick else 0.0)] * len(rows)
    if not any(abs(f - F_PSRR) < 1e-3 * F_PSRR for f in freqs):
        raise FitError(f"no block-deck point at {F_PSRR:g} Hz")
    return freqs, data


def read_keyed(path, tag, keys, what):
    """{load: {key: value}} from log lines "TAG LOAD key value key value ...", every load present"""
    if not os.path.isfile(path):
        raise FitError(f"missing {path}")
    pat = re.compile(rf"^{tag} (\S+) " + " ".join(rf"{k} (\S+)" for k in keys) + r"\s*$")
    found = {}
    with open(path) as fh:
        for line in fh:
            m = pat.match(line.strip())
            if not m:
                continue
            try:
                vals = [float(v) for v in m.groups()[1:]]
            except ValueError:
                raise FitError(f"{path}: unparsed {what} '{line.strip()}'") from None
            if not all(map(math.isfinite, vals)):
                raise FitError(f"{path}: not finite: '{line.strip()}'")
            found[m.group(1)] = dict(zip(keys, vals))
    for load in LOADS:
        if load not in found:
            raise FitError(f"{path}: no {what} at {load}")
    return found


def read_ops(path):
    """{load: {iload, v1, vg, vout, vfb, vref, vin, ihold}} from the block deck's log"""
    ops = read_keyed(path, "op", ("sane", "iload", "v1", "vg", "vout", "vfb", "vref", "vin", "ihold"),
                     "operating point")
    for label, op in ops.items():
        if op.pop("sane") < 1:
            raise FitError(f"{path}: operating point at {label} not sane")
    return ops


def read_pass(path):
    """{load: {vin, vg, id, gml, cgs, cgd, gds, cdb}} from the pass deck's log"""
    return read_keyed(path, "pass", ("vin", "vg", "id", "gml", "cgs", "cgd", "gds", "cdb"), "pass-device line")


# ---- pass device: I = IS F((VSG - VT) / 2nUT), F(x) = ln^2(1 + e^x) ----

def soft_log(x):
    """ln(1 + e^x), without overflow"""
    return x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))


def pass_law(vsg, vt, nut):
    return soft_log((vsg - vt) / (2 * nut)) ** 2


def gm_over_id(vsg, vt, nut):
    """(dI/dVSG) / I of the pass law"""
    x = (vsg - vt) / (2 * nut)
    return 1 / (1 + math.exp(-x)) / (nut * soft_log(x))


def law_x(ratio):
    """x at which sigma(x) / ln(1 + e^x) = ratio (0 < ratio < 1), by bisection"""
    lo, hi = -60.0, 60.0
    for _ in range(200):
        mid = (lo + hi) / 2
        if 1 / (1 + math.exp(-mid)) / soft_log(mid) > ratio:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def fit_pass_law(points):
    """(VT, nUT) of the law through two measured (VSG, I, gm): the same VT
    from both ratios gm / I, by bisection on nUT"""
    (v_a, i_a, g_a), (v_b, i_b, g_b) = points
    r_a, r_b = g_a / i_a, g_b / i_b
    if not (r_a > 0 and r_b > 0 and v_a != v_b):
        raise FitError("pass law: gm / I not positive, or one VSG at both loads")

    def mismatch(nut):
        return (v_a - 2 * nut * law_x(nut * r_a)) - (v_b - 2 * nut * law_x(nut * r_b))

    top = 1 / max(r_a, r_b)              # weak inversion's gm / I bounds nUT
    grid = [top * k / 400 for k in range(1, 400)]
    vals = [mismatch(n) for n in grid]
    pair = next(((a, b) for a, b, fa, fb in zip(grid, grid[1:], vals, vals[1:]) if fa * fb <= 0), None)
    if pair is None:
        raise FitError("pass law: no VT and nUT fit both loads")
    lo, hi = pair
    f_lo = mismatch(lo)
    for _ in range(100):
        mid = (lo + hi) / 2
        f_mid = mismatch(mid)
        if f_lo * f_mid <= 0:
            hi = mid
        else:
            lo, f_lo = mid, f_mid
    nut = (lo + hi) / 2
    return v_a - 2 * nut * law_x(nut * r_a), nut


# ---- enables: bias start, soft start, discharge ----

def read_coff(path):
    """VOUT's capacitance in power-down, the line "coff VALUE" of the modes deck's log"""
    if not os.path.isfile(path):
        raise FitError(f"missing {path}")
    with open(path) as fh:
        vals = [ln.split()[1] for ln in fh if ln.startswith("coff ") and len(ln.split()) == 2]
    if len(vals) != 1:
        raise FitError(f"{path}: {len(vals)} lines 'coff VALUE', want one")
    try:
        c_off = float(vals[0])
    except ValueError:
        raise FitError(f"{path}: unparsed capacitance '{vals[0]}'") from None
    if not (math.isfinite(c_off) and c_off > 0):
        raise FitError(f"{path}: capacitance {c_off:g} F")
    return c_off


def fit_enables(path, c_off):
    """T_BIAS, TAU_SS and R_DIS from the wake-up and power-down run, and the
    run's timing and wake-up for the model's own run; c_off: VOUT's own
    capacitance in power-down, with the loop off"""
    try:
        w = measure.read_table(path, MODES_COLUMNS)
        t, vin = w["time"], w["v(vin)"]
        half = 0.5 * vin[0]
        t_bias = measure.crossing(t, w["v(en_b)"], half)
        t_ok = measure.crossing(t, w["v(ok)"], half, after=t_bias)
        t_reg = measure.crossing(t, w["v(en_r)"], half)
        t_off = measure.crossing(t, w["v(en_b)"], half, after=t_reg, rising=False)
        vout, vref = w["v(vout)"], w["v(xdut.xcore.vref_ss)"]
        vout_f = measure.mean_between(t, vout, t_off - FINAL_S, t_off)
        vref_f = measure.mean_between(t, vref, t_off - FINAL_S, t_off)
        wake = measure.wake_up(t, vout, t_bias, t_off, FINAL_S)
    except measure.MeasureError as err:
        raise FitError(f"wake-up and power-down run: {err}") from None
    if not t_bias < t_ok < t_reg < t_off:
        raise FitError(f"wake-up and power-down run: BIAS_OK at {t_ok:g} s is not between EN_BIAS "
                       f"({t_bias:g} s) and EN_REG ({t_reg:g} s)")
    # soft start: ln(1 - v / vf) = -(t - t_reg) / tau, least squares through 0
    sxx = sxy = 0.0
    for tk, v in zip(t, vref):
        if t_reg < tk < t_off and SS_BAND[0] < v / vref_f < SS_BAND[1]:
            x, y = tk - t_reg, math.log(1 - v / vref_f)
            sxx, sxy = sxx + x * x, sxy + x * y
    if sxy >= 0:
        raise FitError("wake-up and power-down run: the soft-start reference does not rise")
    tau_ss = -sxx / sxy
    # discharge: C (V_a - V_b) = integral of (V / R + I_load) dt
    try:
        t_a = measure.crossing(t, vout, DIS_BAND[0] * vout_f, after=t_off, rising=False)
        t_b = measure.crossing(t, vout, DIS_BAND[1] * vout_f, after=t_a, rising=False)
        q_v = measure.integral(t, vout, t_a, t_b)
        q_i = measure.integral(t, w["i(vload)"], t_a, t_b)
    except measure.MeasureError as err:
        raise FitError(f"power-down: {err}") from None
    q_c = c_off * (DIS_BAND[0] - DIS_BAND[1]) * vout_f
    if q_c <= q_i or q_v <= 0:
        raise FitError(f"power-down: the load alone discharges VOUT (C dV {q_c:.3g} C, load {q_i:.3g} C)")
    return {"T_BIAS": t_ok - t_bias, "TAU_SS": tau_ss, "R_DIS": q_v / (q_c - q_i), "C_OFF": c_off,
            "_run": {"t_bias": t_bias, "t_reg": t_reg, "t_off": t_off, "t_end": t[-1],
                     "vin": measure.mean_between(t, vin, t_off - FINAL_S, t_off),
                     "iload": measure.mean_between(t, w["i(vload)"], t_off - FINAL_S, t_off),
                     "wake": wake, "vout": vout_f}}


# ---- node admittances, frequency by frequency ----

def node_admittances(freqs, data):
    """Each node's KCL as admittances, frequency by frequency, VFB and VOUT
    held (e = VFB - VREF_SS):
    Y11 v1 = gm1 e + Y1o vout + Yin1 vin + i1      (stage 1 into V1)
    Y22 vg = gm2 v1 + Y2o vout + Yin2 vin + i2     (stage 2 into VG)
    io = Yog vg + Yo1 v1 + Yin3 vin - Y33 vout     (current into the held VOUT)
    The blocks' own terms by regression over the runs that leave VIN alone,
    each run's equation scaled to its size: V1's and VG's over the four with
    VG free, VOUT's over those and the one with VG held, in which V1 moves
    alone (elsewhere VG follows V1 through stage 2). Each VIN path is what
    remains of its node's current in the VIN run, so it takes in every way VIN
    reaches the node. The model's reference has no VIN path, so VIN's reach
    into VREF_SS is counted in Yin1."""
    free = [r for r in RUNS if r not in ("vin", "v1h")]
    held = free + ["v1h"]
    out = {k: [] for k in ("gm1", "yin1", "y1o", "y11", "gm2", "yin2", "y2o", "y22",
                           "yog", "yo1", "yin3", "y33")}

    for k in range(len(freqs)):
        def solve(target, regs, runs=free):
            rows, rhs = [], []
            for r in runs:
                row = [data[r][x][k] for x in regs]
                size = max(abs(x) for x in row + [data[r][target][k]])
                if size == 0:
                    continue                 # a run that moves none of them tells nothing
                rows.append([x / size for x in row])
                rhs.append(data[r][target][k] / size)
            return clstsq(rows, rhs)
        d = {x: data["vin"][x][k] for x in ("vin", "v1", "vg", "vo", "io")}
        if d["vin"] == 0:
            raise FitError("the VIN run has no VIN")
        a, c, z = solve("v1", ("e", "vo", "i1"))
        if z == 0:
            raise FitError("V1 shows no response to its own current")
        y11, gm1, y1o = 1 / z, a / z, c / z
        out["y11"].append(y11)
        out["gm1"].append(gm1)
        out["y1o"].append(y1o)
        out["yin1"].append((y11 * d["v1"] - y1o * d["vo"]) / d["vin"])
        a, c, z = solve("vg", ("v1", "vo", "i2"))
        if z == 0:
            raise FitError("VG shows no response to its own current")
        y22, gm2, y2o = 1 / z, a / z, c / z
        out["y22"].append(y22)
        out["gm2"].append(gm2)
        out["y2o"].append(y2o)
        out["yin2"].append((y22 * d["vg"] - gm2 * d["v1"] - y2o * d["vo"]) / d["vin"])
        yog, yo1, y33 = solve("io", ("vg", "v1", "vo"), held)
        y33 = -y33
        out["yog"].append(yog)
        out["yo1"].append(yo1)
        out["y33"].append(y33)
        out["yin3"].append((d["io"] - yog * d["vg"] - yo1 * d["v1"] + y33 * d["vo"]) / d["vin"])
    return out


# ---- fitted forms ----

def band(freqs, ys, fmin, fmax):
    pts = [(f, y) for f, y in zip(freqs, ys) if fmin <= f <= fmax]
    if len(pts) < 4:
        raise FitError(f"fewer than 4 points from {fmin:g} to {fmax:g} Hz")
    return pts


def weight(f, y):
    """relative error, 100 kHz counted five times"""
    if y == 0:
        raise FitError("zero admittance in a fit")
    return (1 + 4 * math.exp(-math.log10(f / F_PSRR) ** 2 / 0.1)) / abs(y)


def fit_gc(freqs, ys, fmin, fmax):
    """Y = G + sC"""
    rows, rhs = [], []
    for f, y in band(freqs, ys, fmin, fmax):
        w, om = weight(f, y), 2 * math.pi * f
        rows += [[w, 0.0], [0.0, w * om]]
        rhs += [w * y.real, w * y.imag]
    g, c = lstsq(rows, rhs)
    return g, c


def fit_pole(freqs, ys, fmin, fmax):
    """Y = G / (1 + s tau), through 1/Y = 1/G + s tau/G"""
    rows, rhs = [], []
    for f, y in band(freqs, ys, fmin, fmax):
        inv, om = 1 / y, 2 * math.pi * f
        w = 1 / abs(inv)
        rows += [[w, 0.0], [0.0, w * om]]
        rhs += [w * inv.real, w * inv.imag]
    a, b = lstsq(rows, rhs)
    if a <= 0:
        raise FitError("transconductance fit is not positive")
    return 1 / a, max(b / a, TAU_FLOOR)


def lag_value(p, s):
    """G0 + s C0 + sum of GB s tau / (1 + s tau); p = (G0, C0, ((GB, tau), ...))"""
    g0, c0, lags = p
    return g0 + s * c0 + sum(gb * s * tau / (1 + s * tau) for gb, tau in lags)


def fit_lags_at(pts, taus):
    """G0, C0 and each GB for the given taus: (params, weighted residual)"""
    rows, rhs = [], []
    for f, y in pts:
        w, s = weight(f, y), 2j * math.pi * f
        lags = [s * tau / (1 + s * tau) for tau in taus]
        rows += [[w, 0.0] + [w * x.real for x in lags], [0.0, w * s.imag] + [w * x.imag for x in lags]]
        rhs += [w * y.real, w * y.imag]
    x = lstsq(rows, rhs)
    res = sum((sum(r[i] * v for i, v in enumerate(x)) - b) ** 2 for r, b in zip(rows, rhs))
    return (x[0], x[1], tuple(zip(x[2:], taus))), res


def nelder_mead(score, start, size, iters=200):
    """least of score over two variables, from a start and a simplex size"""
    simplex = [list(start), [start[0] + size, start[1]], [start[0], start[1] + size]]
    values = [score(p) for p in simplex]
    for _ in range(iters):
        order = sorted(range(3), key=values.__getitem__)
        simplex, values = [simplex[i] for i in order], [values[i] for i in order]
        if abs(values[2] - values[0]) <= 1e-12 * max(abs(values[0]), 1e-300):
            break
        mid = [(simplex[0][i] + simplex[1][i]) / 2 for i in range(2)]
        refl = [2 * mid[i] - simplex[2][i] for i in range(2)]
        fr = score(refl)
        if fr < values[0]:
            exp = [3 * mid[i] - 2 * simplex[2][i] for i in range(2)]
            fe = score(exp)
            simplex[2], values[2] = (exp, fe) if fe < fr else (refl, fr)
        elif fr < values[1]:
            simplex[2], values[2] = refl, fr
        else:
            con = [(mid[i] + simplex[2][i]) / 2 for i in range(2)]
            fc = score(con)
            if fc < values[2]:
                simplex[2], values[2] = con, fc
            else:
                for k in (1, 2):
                    simplex[k] = [(simplex[0][i] + simplex[k][i]) / 2 for i in range(2)]
                    values[k] = score(simplex[k])
    return simplex[min(range(3), key=values.__getitem__)]


def fit_lags(freqs, ys, fmin, fmax):
    """VIN path through two lagging nodes: every pair of taus on a grid,
    then both refined together (log tau)"""
    pts = band(freqs, ys, fmin, fmax)
    step = math.log(TAU_MAX / TAU_MIN) / 30
    grid = [math.log(TAU_MIN) + i * step for i in range(31)]

    def score(trial):
        # two close taus trade large gains of opposite sign: no candidate
        if abs(trial[1] - trial[0]) < LAG_SPREAD or not all(grid[0] <= v <= grid[-1] for v in trial):
            return math.inf
        try:
            return fit_lags_at(pts, [math.exp(v) for v in trial])[1]
        except FitError:
            return math.inf

    pairs = sorted(((score((a, b)), (a, b)) for i, a in enumerate(grid) for b in grid[i + 1:]))
    # from the five best pairs, since the grid can miss a narrow basin
    logs = min((nelder_mead(score, pair, step) for _, pair in pairs[:5]), key=score)
    if not math.isfinite(score(logs)):
        raise FitError("no two distinct lags fit the VIN path")
    return fit_lags_at(pts, sorted(math.exp(v) for v in logs))[0]


def low_real(freqs, ys, fmax):
    """mean real part up to fmax"""
    vals = [y.real for f, y in zip(freqs, ys) if f <= fmax]
    if not vals:
        raise FitError(f"no point below {fmax:g} Hz")
    return sum(vals) / len(vals)


def at_freq(freqs, ys, f0):
    k = min(range(len(freqs)), key=lambda i: abs(freqs[i] - f0))
    return ys[k]


def fit_load(freqs, data, op, dev, law):
    """one load's parameters (SI units)"""
    y = node_admittances(freqs, data)
    p = {}
    p["GM1"], p["TAU1"] = fit_pole(freqs, y["gm1"], 10, 3e6)
    p["G1"], p["C_V1"] = fit_gc(freqs, y["y11"], 10, 1e6)
    p["CM1"] = fit_gc(freqs, y["y1o"], 1e3, 1e6)[1]
    yin1 = fit_lags(freqs, y["yin1"], 10, 1e6)
    p["GIN1"], p["CIN1"], ((p["GB1A"], p["TAUB1A"]), (p["GB1B"], p["TAUB1B"])) = yin1
    p["GM2"] = low_real(freqs, y["gm2"], 1e5)
    p["G2"], p["C_VG"] = fit_gc(freqs, y["y22"], 10, 1e6)
    cmg = fit_gc(freqs, y["y2o"], 1e3, 1e6)[1]
    yin2 = fit_lags(freqs, y["yin2"], 10, 3e6)
    p["GIN2"], cin2, ((p["GB2A"], p["TAUB2A"]), (p["GB2B"], p["TAUB2B"])) = yin2
    # pass device from its own deck; VG and VOUT keep their measured totals
    p["GDS"] = dev["gds"]
    p["CGS"], p["CGD"], p["CDB"] = dev["cgs"], dev["cgd"], dev["cdb"]
    p["CM2"] = cmg - p["CGD"]
    p["CIN2"] = cin2 - p["CGS"]
    p["GMF"] = -low_real(freqs, y["yo1"], 1e5)
    g33, p["C_VO"] = fit_gc(freqs, y["y33"], 10, 1e6)
    p["GO"] = g33 - p["GDS"]
    for name in ("V1", "VG", "VOUT", "VIN", "VREF"):
        p[name + "_OP"] = op[name.lower()]
    p["ILOAD_OP"] = op["iload"]
    # the pass law's gm at the operating point, as the model takes it
    p["VT_PASS"], p["NUT_PASS"] = law
    p["GML"] = p["ILOAD_OP"] * gm_over_id(p["VIN_OP"] - p["VG_OP"], *law)
    for name, val in p.items():
        if not math.isfinite(val):
            raise FitError(f"{name} is not finite")
    for name in ("GM1", "GM2", "GML", "C_V1", "C_VG", "C_VO", "CM1"):
        if p[name] <= 0:
            raise FitError(f"{name} = {p[name]:.4g} is not positive")
    # checks: the fitted forms against the measured admittances at 100 kHz
    s = 2j * math.pi * F_PSRR
    checks = {
        "Yin1": (lag_value(yin1, s), at_freq(freqs, y["yin1"], F_PSRR)),
        "Yin2": (lag_value(yin2, s), at_freq(freqs, y["yin2"], F_PSRR)),
        "gm1": (p["GM1"] / (1 + s * p["TAU1"]), at_freq(freqs, y["gm1"], F_PSRR)),
        "Y11": (p["G1"] + s * p["C_V1"], at_freq(freqs, y["y11"], F_PSRR)),
        "Y22": (p["G2"] + s * p["C_VG"], at_freq(freqs, y["y22"], F_PSRR)),
        "GmL": (complex(p["GML"]), -at_freq(freqs, y["yog"], 10)),
        "pass law": (complex(p["GML"]), complex(dev["gml"])),
        "Y33": (p["GO"] + p["GDS"] + s * p["C_VO"], at_freq(freqs, y["y33"], F_PSRR)),
        "Yin3": (p["GML"] + p["GDS"] + s * p["CDB"], at_freq(freqs, y["yin3"], F_PSRR)),
    }
    p["_checks"] = {k: abs(a / b - 1) for k, (a, b) in checks.items()}
    return p


# ---- the model's own equations in the frequency domain ----

def vin_path(p, n, s):
    """VIN into V1 (n = 1) or VG (n = 2): conductance, capacitance, two lags"""
    return lag_value((p[f"GIN{n}"], p[f"CIN{n}"], ((p[f"GB{n}A"], p[f"TAUB{n}A"]), (p[f"GB{n}B"], p[f"TAUB{n}B"]))), s)


def vout_per_vin(p, f):
    """VOUT / VIN of the model's node equations at frequency f"""
    s = 2j * math.pi * f
    y11 = p["G1"] + s * p["C_V1"]
    gm1 = p["GM1"] / (1 + s * p["TAU1"])
    yin1 = vin_path(p, 1, s)
    cmg = p["CM2"] + p["CGD"]
    y22 = p["G2"] + s * p["C_VG"]
    yin2 = vin_path(p, 2, s) + s * p["CGS"]
    y33 = p["GO"] + p["GDS"] + s * p["C_VO"]
    a = [[y11, 0, -(gm1 * BETA + s * p["CM1"])],
         [-p["GM2"], y22, -s * cmg],
         [p["GMF"] - s * p["CM1"], p["GML"] - s * cmg, y33]]
    b = [yin1, yin2, p["GML"] + p["GDS"] + s * p["CDB"]]
    return csolve(a, b)[2]


def stage2_gain_db(p):
    """stage 2's DC gain, V1 to VG, as fitted"""
    return 20 * math.log10(p["GM2"] / p["G2"])


def psrr_db(p, f=F_PSRR):
    return -20 * math.log10(abs(vout_per_vin(p, f)))


# ---- outputs ----

ORDER = ("VIN_OP", "V1_OP", "VG_OP", "VOUT_OP", "VREF_OP", "ILOAD_OP",
         "GM1", "TAU1", "G1", "C_V1", "CM1",
         "GIN1", "CIN1", "GB1A", "TAUB1A", "GB1B", "TAUB1B",
         "GM2", "G2", "C_VG", "CM2", "GIN2", "CIN2", "GB2A", "TAUB2A", "GB2B", "TAUB2B",
         "GML", "GDS", "CGS", "CGD", "CDB", "GMF", "GO", "C_VO")
SCALARS = ("VT_PASS", "NUT_PASS", "T_BIAS", "TAU_SS", "R_DIS", "C_OFF")
UNITS = {"VIN_OP": "V", "V1_OP": "V", "VG_OP": "V", "VOUT_OP": "V", "VREF_OP": "V", "ILOAD_OP": "A",
         "TAU1": "s", "TAUB1A": "s", "TAUB1B": "s", "TAUB2A": "s", "TAUB2B": "s",
         "VT_PASS": "V", "NUT_PASS": "V", "T_BIAS": "s", "TAU_SS": "s", "R_DIS": "Ohm", "C_OFF": "F"}


def write_svh(path, corner, lo, hi, made_by="model/fit.py"):
    lines = ["// " + "=" * 74,
             f"// crivreg_params.svh - fitted model parameters, corner {corner}",
             "// " + "=" * 74,
             f"// generated by {made_by}",
             "// _LO at 0.5 mA, _HI at 5 mA, the rest at both; SI units"]
    for name in ORDER:
        unit = UNITS.get(name, "F" if name.startswith("C") else "S")
        lines.append(f"localparam real {name + '_LO':<12} = {lo[name]: .9e};  // {unit}")
        lines.append(f"localparam real {name + '_HI':<12} = {hi[name]: .9e};")
    for name in SCALARS:
        lines.append(f"localparam real {name:<12} = {lo[name]: .9e};  // {UNITS[name]}")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def write_table(path, corner, lo, hi):
    with open(path, "w") as fh:
        fh.write(f"# model parameters at {corner}: name 0.5mA 5mA\n")
        for name in ORDER + SCALARS:
            fh.write(f"{name} {lo[name]:.9e} {hi[name]:.9e}\n")


def fit_folder(folder, corner):
    """(params at 0.5 mA, params at 5 mA); writes the include and the table"""
    ops = read_ops(os.path.join(folder, "blocks.log"))
    dev = read_pass(os.path.join(folder, "pass.log"))
    law = fit_pass_law([(dev[load]["vin"] - dev[load]["vg"], dev[load]["id"], dev[load]["gml"])
                        for load in LOADS])
    runs = [read_runs(folder, load) for load in LOADS]
    sets = [fit_load(freqs, data, ops[load], dev[load], law) for load, (freqs, data) in zip(LOADS, runs)]
    # the enables, from the run at 0.5 mA
    enables = fit_enables(os.path.join(folder, "modes.dat"), read_coff(os.path.join(folder, "modes.log")))
    for p in sets:
        p.update(enables)
    write_svh(os.path.join(folder, "crivreg_params.svh"), corner, *sets)
    write_table(os.path.join(folder, "params.txt"), corner, *sets)
    return sets


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: fit.py FOLDER [CORNER]", file=sys.stderr)
        return 2
    try:
        sets = fit_folder(argv[1], argv[2] if len(argv) == 3 else "unnamed")
    except FitError as err:
        print(f"fit: {err}", file=sys.stderr)
        return 1
    for load, p in zip(LOADS, sets):
        worst = max(p["_checks"].items(), key=lambda kv: kv[1])
        print(f"fit {load}: model psrr {psrr_db(p):.2f} dB at 100 kHz, {psrr_db(p, 1e6):.2f} dB at 1 MHz; "
              f"worst form error {worst[0]} {100 * worst[1]:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
