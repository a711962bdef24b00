# ==========================================================================
# measure.py - sine amplitude, PSRR and printed figures
# ==========================================================================
# Every reader refuses a missing, short, garbled or non-finite input with
# MeasureError.
import math
import re


class MeasureError(Exception):
    pass


def read_samples(path, min_lines=100):
    """[(t, vin, vout)] from the testbench's lines 'time_s vin_V vout_V'"""
    try:
        fh = open(path)
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err.strerror}") from None
    rows = []
    with fh:
        for n, line in enumerate(fh, 1):
            tok = line.split()
            try:
                vals = [float(t) for t in tok]
            except ValueError:
                raise MeasureError(f"{path} line {n} unparsed: {line.strip()}") from None
            if len(vals) != 3 or not all(map(math.isfinite, vals)):
                raise MeasureError(f"{path} line {n} unparsed: {line.strip()}")
            if rows and vals[0] <= rows[-1][0]:
                raise MeasureError(f"{path} line {n}: time does not rise")
            rows.append(tuple(vals))
    if len(rows) < min_lines:
        raise MeasureError(f"{path}: {len(rows)} samples, fewer than {min_lines}")
    return rows


def solve(a, b):
    """small dense system, real or complex, Gaussian elimination with partial pivoting"""
    n = len(a)
    m = [list(r) + [v] for r, v in zip(a, b)]
    for k in range(n):
        p = max(range(k, n), key=lambda i: abs(m[i][k]))
        if m[p][k] == 0:
            raise MeasureError("singular system: too few distinct samples")
        m[k], m[p] = m[p], m[k]
        for i in range(k + 1, n):
            f = m[i][k] / m[k][k]
            for j in range(k, n + 1):
                m[i][j] -= f * m[k][j]
    x = [0.0] * n
    for k in reversed(range(n)):
        x[k] = (m[k][n] - sum(m[k][j] * x[j] for j in range(k + 1, n))) / m[k][k]
    return x


def sine_fit(ts, ys, freq):
    """y = dc + slope (t - tm) + a cos(wt) + b sin(wt): (amplitude, phase_deg, dc, rms residual).
    The phase is that of amplitude * sin(wt + phase)."""
    if len(ts) != len(ys) or len(ts) < 8:
        raise MeasureError("sine fit needs at least 8 samples")
    w = 2 * math.pi * freq
    tm = 0.5 * (ts[0] + ts[-1])
    cols = [[1.0, t - tm, math.cos(w * t), math.sin(w * t)] for t in ts]
    ata = [[sum(r[i] * r[j] for r in cols) for j in range(4)] for i in range(4)]
    aty = [sum(r[i] * y for r, y in zip(cols, ys)) for i in range(4)]
    dc, slope, a, b = solve(ata, aty)
    res = math.sqrt(sum((y - (dc + slope * r[1] + a * r[2] + b * r[3])) ** 2
                        for r, y in zip(cols, ys)) / len(ys))
    amp = math.hypot(a, b)
    return amp, math.degrees(math.atan2(a, b)), dc, res


def psrr_from_samples(rows, freq, cycles=10, max_distortion=0.02):
    """PSRR (dB), from the last whole cycles of VIN and VOUT; (psrr, vin fit, vout fit)"""
    t_end = rows[-1][0]
    t_start = t_end - cycles / freq
    if rows[0][0] > t_start:
        raise MeasureError(f"the run is shorter than {cycles} cycles")
    win = [r for r in rows if r[0] >= t_start]
    ts = [r[0] for r in win]
    fin = sine_fit(ts, [r[1] for r in win], freq)
    fout = sine_fit(ts, [r[2] for r in win], freq)
    for name, fit in (("VIN", fin), ("VOUT", fout)):
        if fit[0] <= 0 or fit[3] > max_distortion * fit[0]:
            raise MeasureError(f"{name} is not a settled sine at {freq:g} Hz "
                               f"(amplitude {fit[0]:.3g} V, residual {fit[3]:.3g} V)")
    return 20 * math.log10(fin[0] / fout[0]), fin, fout


def worst(pairs, larger=True):
    """(label, value) with the largest value, or the smallest if larger is false"""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no value to pick the worst from")
    for label, value in pairs:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{label}: {value!r} is not a finite number")
    pick = max if larger else min
    return pick(pairs, key=lambda p: p[1])


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(text, names):
    """{name: value} of lines 'name = number'; a name printed twice, or with
    a value that is no finite number, is refused; a name not printed is left out"""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m or m.group(1) not in names:
            continue
        name = m.group(1)
        try:
            val = float(m.group(2))
        except ValueError:
            raise MeasureError(f"{name} printed as '{m.group(2)}', not a number") from None
        if not math.isfinite(val):
            raise MeasureError(f"{name} printed as '{m.group(2)}'")
        if name in found:
            raise MeasureError(f"{name} printed twice")
        found[name] = val
    return found


# ---- waveforms: wrdata tables, crossings, settling ----

def read_table(path, names, min_rows=100):
    """{name: [values]} of a wrdata table whose header is 'time' and then names;
    times must rise"""
    try:
        fh = open(path)
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err.strerror}") from None
    with fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    want = ["time"] + list(names)
    if not lines or lines[0] != want:
        raise MeasureError(f"{path}: header is not {' '.join(want)}")
    cols = {n: [] for n in want}
    for n, tok in enumerate(lines[1:], 2):
        try:
            vals = [float(t) for t in tok]
        except ValueError:
            raise MeasureError(f"{path} line {n} unparsed: {' '.join(tok)}") from None
        if len(vals) != len(want) or not all(map(math.isfinite, vals)):
            raise MeasureError(f"{path} line {n} unparsed: {' '.join(tok)}")
        if cols["time"] and vals[0] <= cols["time"][-1]:
            raise MeasureError(f"{path} line {n}: time does not rise")
        for name, v in zip(want, vals):
            cols[name].append(v)
    if len(cols["time"]) < min_rows:
        raise MeasureError(f"{path}: {len(cols['time'])} rows, fewer than {min_rows}")
    return cols


def crossing(ts, ys, level, after=-math.inf, rising=True):
    """first time after `after` at which ys passes level, rising or falling,
    linear between samples"""
    sign = 1.0 if rising else -1.0
    for k in range(1, len(ts)):
        if ts[k] <= after:
            continue
        a, b = sign * (ys[k - 1] - level), sign * (ys[k] - level)
        if a < 0.0 <= b:
            return ts[k - 1] + (ts[k] - ts[k - 1]) * (-a) / (b - a)
    edge = "rises" if rising else "falls"
    raise MeasureError(f"nothing {edge} through {level:g} after {after:g} s")


def mean_between(ts, ys, t0, t1):
    """mean of the samples from t0 to t1"""
    vals = [y for t, y in zip(ts, ys) if t0 <= t <= t1]
    if len(vals) < 2:
        raise MeasureError(f"fewer than 2 samples from {t0:g} to {t1:g} s")
    return sum(vals) / len(vals)


def settle_time(ts, ys, final, frac, t0, t1):
    """time from which ys stays within frac of final up to t1, searched from
    t0; linear between the last sample outside and the next"""
    band = frac * abs(final)
    win = [(t, y) for t, y in zip(ts, ys) if t0 <= t <= t1]
    if len(win) < 2:
        raise MeasureError(f"fewer than 2 samples from {t0:g} to {t1:g} s")
    if abs(win[-1][1] - final) > band:
        raise MeasureError(f"not within {100 * frac:g} % of {final:g} at {win[-1][0]:g} s")
    last = max((k for k, (_, y) in enumerate(win) if abs(y - final) > band), default=None)
    if last is None:
        return win[0][0]
    (ta, ya), (tb, yb) = win[last], win[last + 1]
    a, b = abs(ya - final) - band, abs(yb - final) - band
    return ta + (tb - ta) * a / (a - b)


def value_at(ts, ys, t):
    """ys at time t, linear between samples"""
    if not ts[0] <= t <= ts[-1]:
        raise MeasureError(f"{t:g} s is outside the samples, {ts[0]:g} to {ts[-1]:g} s")
    k = next(i for i in range(1, len(ts)) if ts[i] >= t)
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (t - ts[k - 1]) / (ts[k] - ts[k - 1])


def integral(ts, ys, t0, t1):
    """trapezoidal integral of ys from t0 to t1, the ends taken between samples"""
    if not t0 < t1:
        raise MeasureError(f"integral from {t0:g} to {t1:g} s")
    pts = [(t0, value_at(ts, ys, t0))] + [(t, y) for t, y in zip(ts, ys) if t0 < t < t1] \
        + [(t1, value_at(ts, ys, t1))]
    return sum((tb - ta) * (ya + yb) / 2 for (ta, ya), (tb, yb) in zip(pts, pts[1:]))


def wake_up(ts, vout, t_on, t_off, final_s):
    """(time from t_on until VOUT stays within 1 % of its final value, peak
    above that value, final value); final: the mean over final_s before t_off"""
    final = mean_between(ts, vout, t_off - final_s, t_off)
    settled = settle_time(ts, vout, final, 0.01, t_on, t_off)
    peak = max(v for t, v in zip(ts, vout) if t_on <= t <= t_off)
    return settled - t_on, peak - final, final


def undershoot(ts, vout, t_step, pre_s):
    """VOUT's mean over pre_s before t_step less its least value after t_step"""
    before = mean_between(ts, vout, t_step - pre_s, t_step)
    after = [v for t, v in zip(ts, vout) if t >= t_step]
    if len(after) < 2:
        raise MeasureError(f"fewer than 2 samples after {t_step:g} s")
    return before - min(after)
