# ==========================================================================
# records.py - supply-noise records from gate-level switching
# ==========================================================================
# usage:
#   records.py tbargs SETTINGS
#   records.py generate SETTINGS NETS VCD VIN_OUT SUMMARY_OUT
#   records.py noise SETTINGS VIN VOUT SUMMARY
#   records.py doc SETTINGS SUMMARY OUT.rst
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

SCOPE = ("tb_gcd", "dut")

# section, key: kind, low, high, unit
SCHEMA = {
    "activity": {
        "clock_period_ns": ("float", 0.1, 1000.0, "ns"),
        "seed": ("int", 1, 2**31 - 1, ""),
        "reset_cycles": ("int", 1, 1000, ""),
        "vdd_V": ("float", 0.1, 5.0, "V"),
        "edges": ("choice", ("rising", "both"), None, ""),
    },
    "load": {
        "copies": ("int", 1, 10000, ""),
        "copy_seed": ("int", 1, 2**31 - 1, ""),
        "mean_current_mA": ("float", 1e-3, 1000.0, "mA"),
    },
    "grid": {
        "supply_V": ("float", 0.1, 5.0, "V"),
        "r_ohm": ("float", 1e-4, 100.0, "ohm"),
        "l_nH": ("float", 1e-4, 1000.0, "nH"),
        "c_nF": ("float", 1e-4, 1e6, "nF"),
    },
    "record": {
        "length_ms": ("float", 1e-6, 100.0, "ms"),
        "step_ns": ("float", 1e-3, 1e6, "ns"),
        "settle_us": ("float", 0.0, 1e5, "us"),
    },
}


class RecordError(Exception):
    pass


def fail(msg):
    raise RecordError(msg)


# settings
def load_settings(path):
    """values and sources of every setting, checked"""
    try:
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
    except FileNotFoundError:
        fail(f"no settings file {path}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        fail(f"{path}: not TOML: {e}")
    values, sources = {}, {}
    for section in data:
        if section not in SCHEMA:
            fail(f"{path}: unknown section [{section}]")
    for section, keys in SCHEMA.items():
        got = data.get(section)
        if not isinstance(got, dict):
            fail(f"{path}: no section [{section}]")
        for key in got:
            if key not in keys:
                fail(f"{path}: unknown setting {section}.{key}")
        for key, (kind, low, high, _) in keys.items():
            name = f"{section}.{key}"
            entry = got.get(key)
            if not isinstance(entry, dict) or set(entry) != {"value", "source"}:
                fail(f"{path}: {name} must be {{ value = ..., source = \"...\" }}")
            value, source = entry["value"], entry["source"]
            if not isinstance(source, str) or not source.strip():
                fail(f"{path}: {name} has no source")
            if kind == "choice":
                if value not in low:
                    fail(f"{path}: {name} = {value!r}, not one of {', '.join(low)}")
            else:
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    fail(f"{path}: {name} = {value!r} is not a number")
                if kind == "int" and not isinstance(value, int):
                    fail(f"{path}: {name} = {value!r} is not a whole number")
                if not (math.isfinite(value) and low <= value <= high):
                    fail(f"{path}: {name} = {value} is outside {low} to {high}")
            values[name] = value
            sources[name] = source.strip()
    period_ps = values["activity.clock_period_ns"] * 1000.0
    if abs(period_ps - round(period_ps)) > 1e-6 or round(period_ps) % 4:
        fail(f"{path}: activity.clock_period_ns must be a whole number of ps divisible by 4")
    if values["record.settle_us"] * 1e-6 >= values["record.length_ms"] * 1e-3:
        fail(f"{path}: record.settle_us leaves nothing of the record")
    if values["record.step_ns"] * 1e-9 > values["record.length_ms"] * 1e-3 / 1000:
        fail(f"{path}: record.step_ns gives fewer than 1000 samples")
    return values, sources


def cycle_counts(values):
    """record cycles and simulated cycles"""
    period = values["activity.clock_period_ns"] * 1e-9
    step = values["record.step_ns"] * 1e-9
    samples = int(round(values["record.length_ms"] * 1e-3 / step)) + 1
    record_cycles = int(math.ceil((samples - 1) * step / period - 1e-9))
    return samples, record_cycles, values["activity.reset_cycles"] + record_cycles


# net table
def load_nets(path):
    """net name -> total capacitance (F): pin plus wire"""
    caps = {}
    try:
        fh = open(path)
    except FileNotFoundError:
        fail(f"no net table {path}")
    with fh:
        for n, line in enumerate(fh, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            parts = line.split()
            if len(parts) != 3:
                fail(f"{path}:{n}: not 'net pin_cap_F wire_cap_F': {line!r}")
            try:
                pin, wire = float(parts[1]), float(parts[2])
            except ValueError:
                fail(f"{path}:{n}: not numbers: {line!r}")
            if not (math.isfinite(pin) and math.isfinite(wire)) or pin < 0 or wire < 0 \
                    or pin + wire > 1e-9:
                fail(f"{path}:{n}: capacitance out of range: {line!r}")
            name = plain(parts[0])
            if name in caps:
                fail(f"{path}:{n}: net {name} twice")
            caps[name] = pin + wire
    if not caps:
        fail(f"{path}: no nets")
    return caps


def plain(name):
    """a net name without Verilog or odb escapes"""
    if name.startswith("\\"):
        name = name[1:]
    return name.replace("\\", "")


# VCD to per-cycle charge
TIMESCALE_FS = {"s": 10**15, "ms": 10**12, "us": 10**9, "ns": 10**6, "ps": 10**3, "fs": 1}


def cycle_charge(path, caps, period_ps, cycles, vdd, edges):
    """charge drawn from the supply in each cycle (C), and counts"""
    try:
        fh = open(path)
    except FileNotFoundError:
        fail(f"no VCD {path}")
    bits = {}        # id -> list of bit indices, MSB first
    names = []       # bit index -> net name
    scope = []
    unit_fs = None
    period_fs = int(round(period_ps * 1000))
    with fh:
        tokens = []
        # header
        for line in fh:
            tokens += line.split()
            if "$enddefinitions" in tokens:
                break
            while "$end" in tokens:
                cut = tokens.index("$end")
                decl, tokens = tokens[:cut], tokens[cut + 1:]
                if not decl:
                    continue
                kw = decl[0]
                if kw == "$timescale":
                    m = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", "".join(decl[1:]))
                    if not m:
                        fail(f"{path}: timescale {' '.join(decl[1:])!r} not understood")
                    unit_fs = int(m.group(1)) * TIMESCALE_FS[m.group(2)]
                elif kw == "$scope":
                    if len(decl) != 3:
                        fail(f"{path}: garbled scope {' '.join(decl)!r}")
                    scope.append(decl[2])
                elif kw == "$upscope":
                    if not scope:
                        fail(f"{path}: $upscope outside any scope")
                    scope.pop()
                elif kw == "$var":
                    if len(decl) not in (5, 6) or not decl[2].isdigit():
                        fail(f"{path}: garbled variable {' '.join(decl)!r}")
                    if tuple(scope) != SCOPE:
                        continue
                    width, ident, ref = int(decl[2]), decl[3], plain(decl[4])
                    if width == 1 and len(decl) == 5:
                        refs = [ref]
                    else:
                        rng = decl[5] if len(decl) == 6 else ""
                        m = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", rng)
                        if not m:
                            fail(f"{path}: variable {ref} has no bit range")
                        hi = int(m.group(1))
                        lo = int(m.group(2)) if m.group(2) is not None else hi
                        if abs(hi - lo) + 1 != width:
                            fail(f"{path}: variable {ref} range {rng} is not {width} bits")
                        step = -1 if hi >= lo else 1
                        refs = [f"{ref}[{i}]" for i in range(hi, lo + step, step)]
                    if ident in bits:
                        if len(bits[ident]) != len(refs):
                            fail(f"{path}: identifier {ident} with two widths")
                        continue
                    bits[ident] = list(range(len(names), len(names) + len(refs)))
                    names += refs
                elif kw in ("$date", "$version", "$comment"):
                    pass
                else:
                    fail(f"{path}: unknown header keyword {kw}")
        else:
            fail(f"{path}: no $enddefinitions (empty or cut)")
        if unit_fs is None:
            fail(f"{path}: no timescale")
        if not names:
            fail(f"{path}: no variable in scope {'.'.join(SCOPE)}")

        # capacitance of each simulated bit
        known = set(names)
        missing = sorted(known - set(caps))
        if missing:
            fail(f"{path}: {len(missing)} simulated nets have no capacitance, e.g. "
                 + ", ".join(missing[:5]))
        unsimulated = sorted(set(caps) - known)
        if unsimulated:
            fail(f"{len(unsimulated)} extracted nets are not in the simulation, e.g. "
                 + ", ".join(unsimulated[:5]))
        cap = [caps[n] for n in names]

        # value changes
        state = [2] * len(names)          # 0, 1, 2 = unknown
        code = {"0": 0, "1": 1, "x": 2, "X": 2, "z": 2, "Z": 2}
        charge = [0.0] * cycles
        rises = [0] * cycles
        falls = [0] * cycles
        pending = {}
        time = 0
        late = 0
        both = edges == "both"

        def flush():
            nonlocal late
            k = time * unit_fs // period_fs
            if k >= cycles:
                late += len(pending)
                for i, v in pending.items():
                    state[i] = v
                pending.clear()
                return
            q = 0.0
            for i, v in pending.items():
                old = state[i]
                if old == 0 and v == 1:
                    rises[k] += 1
                    q += cap[i]
                elif old == 1 and v == 0:
                    falls[k] += 1
                    if both:
                        q += cap[i]
                state[i] = v
            charge[k] += q * vdd
            pending.clear()

        for n, line in enumerate(fh, 1):
            c = line[:1]
            if c in code:
                ident = line[1:].strip()
                idx = bits.get(ident)
                if idx is None:
                    if not ident:
                        fail(f"{path}: value change without identifier: {line.strip()!r}")
                    continue
                if len(idx) != 1:
                    fail(f"{path}: scalar change for vector {ident}")
                pending[idx[0]] = code[c]
            elif c == "#":
                try:
                    t = int(line[1:])
                except ValueError:
                    fail(f"{path}: garbled time {line.strip()!r}")
                if t < time:
                    fail(f"{path}: time goes back at {t}")
                if pending:
                    flush()
                time = t
            elif c in ("b", "B"):
                parts = line[1:].split()
                if len(parts) != 2 or not re.fullmatch(r"[01xzXZ]+", parts[0]):
                    fail(f"{path}: garbled vector change {line.strip()!r}")
                idx = bits.get(parts[1])
                if idx is None:
                    continue
                v = parts[0]
                if len(v) < len(idx):
                    pad = v[0] if v[0] in "xzXZ" else "0"
                    v = pad * (len(idx) - len(v)) + v
                elif len(v) > len(idx):
                    fail(f"{path}: vector change wider than {parts[1]}")
                for i, ch in zip(idx, v):
                    pending[i] = code[ch]
            elif c == "$":
                word = line.split()[0] if line.split() else ""
                if word not in ("$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff",
                                "$comment"):
                    fail(f"{path}: unexpected {word} after the header")
            elif c in ("r", "R", "s", "S"):
                fail(f"{path}: real or string value on line {n}; the netlist has only wires")
            elif line.strip():
                fail(f"{path}: unparsed line {line.strip()!r}")
        if pending:
            flush()
    end_cycle = time * unit_fs // period_fs
    if end_cycle < cycles - 1:
        fail(f"{path}: simulation ends in cycle {end_cycle}, before cycle {cycles - 1}")
    unknown = [names[i] for i, s in enumerate(state) if s == 2]
    return {
        "charge": np.array(charge),
        "rises": np.array(rises),
        "falls": np.array(falls),
        "nets": len(names),
        "cap_total": float(sum(cap)),
        "unknown_at_end": unknown,
        "late_changes": late,
    }


# load current on the record's grid
def copies_current(base, copies, seed):
    """sum of copies of a per-cycle sequence, each from a seeded offset, wrapping"""
    base = np.asarray(base, dtype=float)
    n = len(base)
    offsets = np.random.default_rng(seed).integers(0, n, size=copies)
    total = np.zeros(n)
    for o in offsets:
        total += np.roll(base, -int(o))
    return total, offsets


def step_average(cycle_current, period, step, samples):
    """current per record step, conserving charge (A)"""
    cycle_current = np.asarray(cycle_current, dtype=float)
    n = len(cycle_current)
    edges = np.arange(n + 1) * period
    cum = np.concatenate(([0.0], np.cumsum(cycle_current * period)))
    t = np.arange(samples + 1) * step
    if t[-1] > edges[-1] * (1 + 1e-12):
        fail(f"activity covers {edges[-1]:.6g} s, the record needs {t[-1]:.6g} s")
    q = np.interp(t, edges, cum)
    return np.diff(q) / step


# supply grid
def expm(m):
    """matrix exponential: scaling and squaring, Taylor series"""
    m = np.asarray(m, dtype=float)
    norm = np.abs(m).sum(axis=1).max()
    s = max(0, int(math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0)
    a = m / 2**s
    result = np.eye(len(m))
    term = np.eye(len(m))
    for k in range(1, 24):
        term = term @ a / k
        result = result + term
    for _ in range(s):
        result = result @ result
    return result


def grid_matrices(r, l, c, step):
    """exact step of the R-L-C grid for inputs held over a step"""
    a = np.zeros((4, 4))
    a[0, 0], a[0, 1], a[0, 2] = -r / l, -1.0 / l, 1.0 / l
    a[1, 0], a[1, 3] = 1.0 / c, -1.0 / c
    e = expm(a * step)
    return e[:2, :2], e[:2, 2], e[:2, 3]


def grid_response(current, supply, r, l, c, step, i0=None):
    """VIN at each sample: supply, series R and L, C to ground, load current"""
    current = np.asarray(current, dtype=float)
    phi, g_supply, g_load = grid_matrices(r, l, c, step)
    i = float(current.mean() if i0 is None else i0)
    v = supply - r * i
    p00, p01, p10, p11 = phi[0, 0], phi[0, 1], phi[1, 0], phi[1, 1]
    s0, s1 = g_supply[0] * supply, g_supply[1] * supply
    q0, q1 = g_load[0], g_load[1]
    out = np.empty(len(current) + 1)
    out[0] = v
    for n, load in enumerate(current.tolist()):
        i, v = p00 * i + p01 * v + s0 + q0 * load, p10 * i + p11 * v + s1 + q1 * load
        out[n + 1] = v
    return out


def grid_figures(r, l, c):
    """resonance frequency (Hz) and quality factor"""
    f0 = 1.0 / (2 * math.pi * math.sqrt(l * c))
    q = math.sqrt(l / c) / r
    return f0, q


# noise figures
def noise(values, times, settle):
    """mean, rms of the deviation from it, peak-to-peak, after settle"""
    keep = np.asarray(times) >= settle - 1e-15
    v = np.asarray(values)[keep]
    if len(v) < 2:
        fail("fewer than two samples after the settle time")
    mean = float(v.mean())
    return mean, float(np.sqrt(np.mean((v - mean) ** 2))), float(v.max() - v.min()), \
        float(v.min()), float(v.max()), int(len(v))


BANDS = [(0.0, 1e5, "0_100k", "below 100 kHz"), (1e5, 1e6, "100k_1M", "100 kHz to 1 MHz"),
         (1e6, 1e7, "1M_10M", "1 to 10 MHz"), (1e7, 1e8, "10M_100M", "10 to 100 MHz"),
         (1e8, math.inf, "100M_up", "100 MHz and above")]


def band_rms(values, step, bands=BANDS):
    """rms of the deviation from the mean in each frequency band (Parseval)"""
    x = np.asarray(values, dtype=float)
    x = x - x.mean()
    n = len(x)
    power = np.abs(np.fft.rfft(x)) ** 2 / n**2
    power[1:(n + 1) // 2] *= 2
    f = np.fft.rfftfreq(n, step)
    return [float(np.sqrt(power[(f >= lo) & (f < hi)].sum())) for lo, hi, _, _ in bands]


def read_wave(path, what, widths=(2,)):
    """text lines 'time_s ... value', one width throughout; time and last column"""
    try:
        with open(path) as fh:
            text = fh.read()
    except FileNotFoundError:
        fail(f"no {what} file {path}")
    except UnicodeDecodeError:
        fail(f"{path}: not text")
    rows = []
    width = None
    form = " or ".join("'time_s " + ("vin_V " if w == 3 else "") + what + "'" for w in widths)
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split()
        try:
            if len(parts) not in widths or (width is not None and len(parts) != width):
                raise ValueError
            t, x = float(parts[0]), float(parts[-1])
            [float(p) for p in parts]
        except ValueError:
            fail(f"{path}:{n}: not {form}: {s!r}")
        width = len(parts)
        if not (math.isfinite(t) and math.isfinite(x)):
            fail(f"{path}:{n}: not finite: {s!r}")
        rows.append((t, x))
    if len(rows) < 2:
        fail(f"{path}: fewer than two samples")
    a = np.array(rows)
    if np.any(np.diff(a[:, 0]) <= 0):
        fail(f"{path}: time does not increase")
    return a[:, 0], a[:, 1]


# summary file
def write_summary(path, items, mode="w"):
    with open(path, mode) as fh:
        for k, v in items:
            fh.write(f"{k} = {v}\n")


def read_summary(path):
    out = {}
    try:
        fh = open(path)
    except FileNotFoundError:
        fail(f"no summary {path}")
    with fh:
        for n, line in enumerate(fh, 1):
            if not line.strip():
                continue
            m = re.fullmatch(r"([A-Za-z0-9_]+) = (.*)", line.rstrip("\n"))
            if not m:
                fail(f"{path}:{n}: unparsed line {line.rstrip()!r}")
            out[m.group(1)] = m.group(2)
    return out


def fmt(x, digits=4):
    return f"{x:.{digits}g}"


# commands
def cmd_tbargs(settings):
    values, _ = load_settings(settings)
    _, _, sim_cycles = cycle_counts(values)
    period_ps = int(round(values["activity.clock_period_ns"] * 1000))
    print(f"+seed={values['activity.seed']} +cycles={sim_cycles} "
          f"+reset_cycles={values['activity.reset_cycles']} +period_ps={period_ps}")


def cmd_generate(settings, nets, vcd, vin_out, summary_out):
    values, _ = load_settings(settings)
    samples, record_cycles, sim_cycles = cycle_counts(values)
    period = values["activity.clock_period_ns"] * 1e-9
    step = values["record.step_ns"] * 1e-9
    vdd = values["activity.vdd_V"]
    reset = values["activity.reset_cycles"]
    caps = load_nets(nets)
    act = cycle_charge(vcd, caps, period * 1e12, sim_cycles, vdd, values["activity.edges"])
    if act["unknown_at_end"]:
        fail(f"{len(act['unknown_at_end'])} nets are still unknown (x) at the end, e.g. "
             + ", ".join(act["unknown_at_end"][:5]))
    if act["late_changes"]:
        fail(f"{act['late_changes']} value changes after the last cycle")
    charge = act["charge"][reset:reset + record_cycles]
    if len(charge) != record_cycles:
        fail(f"the simulation gave {len(charge)} record cycles, not {record_cycles}")
    toggles = (act["rises"] + act["falls"])[reset:reset + record_cycles]
    base = charge / period
    if base.mean() <= 0:
        fail("no switching charge in the record cycles")
    total, offsets = copies_current(base, values["load.copies"], values["load.copy_seed"])
    target = values["load.mean_current_mA"] * 1e-3
    scale = target / total.mean()
    load = step_average(total * scale, period, step, samples - 1)
    r, l, c = values["grid.r_ohm"], values["grid.l_nH"] * 1e-9, values["grid.c_nF"] * 1e-9
    supply = values["grid.supply_V"]
    vin = grid_response(load, supply, r, l, c, step, i0=target)
    times = np.arange(samples) * step
    settle = values["record.settle_us"] * 1e-6
    mean, rms, pp, vmin, vmax, kept = noise(vin, times, settle)
    f0, q = grid_figures(r, l, c)
    lmean, lrms, lpp, lmin, lmax, _ = noise(np.append(load, load[-1]), times, settle)
    bands = band_rms(vin[times >= settle - 1e-15], step)
    os.makedirs(os.path.dirname(os.path.abspath(vin_out)), exist_ok=True)
    np.savetxt(vin_out, np.column_stack((times, vin)), fmt=("%.9e", "%.9f"))
    items = [
        ("nets", act["nets"]),
        ("net_capacitance_total_pF", fmt(act["cap_total"] * 1e12)),
        ("simulated_cycles", sim_cycles),
        ("record_cycles", record_cycles),
        ("toggles_per_cycle", fmt(float(toggles.mean()))),
        ("charge_per_cycle_fC", fmt(float(charge.mean()) * 1e15)),
        ("gcd_current_mean_uA", fmt(float(base.mean()) * 1e6)),
        ("gcd_current_min_uA", fmt(float(base.min()) * 1e6)),
        ("gcd_current_max_uA", fmt(float(base.max()) * 1e6)),
        ("copies", values["load.copies"]),
        ("scale", fmt(scale)),
        ("gcd_equivalents", fmt(scale * values["load.copies"])),
        ("load_current_mean_mA", fmt(lmean * 1e3)),
        ("load_current_rms_mA", fmt(lrms * 1e3)),
        ("load_current_min_mA", fmt(lmin * 1e3)),
        ("load_current_max_mA", fmt(lmax * 1e3)),
        ("grid_f0_MHz", fmt(f0 / 1e6)),
        ("grid_q", fmt(q)),
        ("grid_dc_drop_mV", fmt(r * target * 1e3)),
        ("record_samples", samples),
        ("record_samples_judged", kept),
        ("vin_mean_V", f"{mean:.6f}"),
        ("vin_drop_mV", fmt((supply - mean) * 1e3)),
        ("vin_min_V", f"{vmin:.6f}"),
        ("vin_max_V", f"{vmax:.6f}"),
        ("vin_noise_rms_uV", fmt(rms * 1e6)),
        ("vin_noise_pp_uV", fmt(pp * 1e6)),
    ] + [(f"vin_rms_{key}_uV", fmt(b * 1e6)) for (_, _, key, _), b in zip(BANDS, bands)]
    write_summary(summary_out, items)
    for k, v in items:
        print(f"{k} = {v}")


def cmd_noise(settings, vin_path, vout_path, summary):
    values, _ = load_settings(settings)
    settle = values["record.settle_us"] * 1e-6
    tin, vin = read_wave(vin_path, "vin_V")
    tout, vout = read_wave(vout_path, "vout_V", (2, 3))
    step = values["record.step_ns"] * 1e-9
    if tout[0] > settle + step or tout[-1] < tin[-1] - step:
        fail(f"{vout_path} spans {tout[0]:.6g} to {tout[-1]:.6g} s, "
             f"not {settle:.6g} to {tin[-1]:.6g} s")
    _, rin, ppin, _, _, _ = noise(vin, tin, settle)
    mean, rms, pp, vmin, vmax, kept = noise(vout, tout, settle)
    if rin <= 0 or rms <= 0 or ppin <= 0 or pp <= 0:
        fail("a noise figure is zero; the ratio has no value")
    items = [
        ("vout_samples_judged", kept),
        ("vout_mean_V", f"{mean:.6f}"),
        ("vout_min_V", f"{vmin:.6f}"),
        ("vout_max_V", f"{vmax:.6f}"),
        ("vout_noise_rms_uV", fmt(rms * 1e6)),
        ("vout_noise_pp_uV", fmt(pp * 1e6)),
        ("vout_vin_rms_dB", f"{20 * math.log10(rms / rin):.2f}"),
        ("vout_vin_pp_dB", f"{20 * math.log10(pp / ppin):.2f}"),
    ]
    write_summary(summary, items, "a")
    for k, v in items:
        print(f"{k} = {v}")


# document
def table(rows, header):
    widths = [max(len(str(r[i])) for r in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    line = lambda r: "  ".join(str(x).ljust(w) for x, w in zip(r, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(r) for r in rows] + [rule])


def source_tree():
    """the clean commit that the document names; stops on anything else"""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        fail("not a git checkout: the document names the commit it was run on")
    if dirty:
        fail("the source tree has uncommitted changes: the document names a clean commit; commit, then run again")
    return f"Source tree: commit {commit}, clean."


def cmd_doc(settings, summary, out):
    values, sources = load_settings(settings)
    s = read_summary(summary)
    need = ["nets", "net_capacitance_total_pF", "simulated_cycles", "record_cycles",
            "toggles_per_cycle", "charge_per_cycle_fC", "gcd_current_mean_uA",
            "gcd_current_min_uA", "gcd_current_max_uA", "copies", "scale", "gcd_equivalents",
            "load_current_mean_mA", "load_current_rms_mA", "load_current_min_mA",
            "load_current_max_mA", "grid_f0_MHz", "grid_q", "grid_dc_drop_mV",
            "record_samples", "record_samples_judged", "vin_mean_V", "vin_drop_mV", "vin_min_V",
            "vin_max_V", "vin_noise_rms_uV", "vin_noise_pp_uV", "time_flow_s",
            *[f"vin_rms_{key}_uV" for _, _, key, _ in BANDS],
            "time_simulation_s", "time_record_s", "time_model_s", "model_status"]
    for k in need:
        if k not in s:
            fail(f"{summary}: no {k}")
    model = s["model_status"]
    vout_keys = ["vout_mean_V", "vout_noise_rms_uV", "vout_noise_pp_uV", "vout_vin_rms_dB",
                 "vout_vin_pp_dB", "vout_samples_judged"]
    if model == "ran":
        for k in vout_keys:
            if k not in s:
                fail(f"{summary}: the model ran but there is no {k}")
    title = "crivreg supply-noise records"
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    settle = values["record.settle_us"]
    length = values["record.length_ms"]
    lines = [
        ".. " + "=" * 74,
        ".. records.rst - supply-noise records and the model's response, generated",
        ".. " + "=" * 74,
        "",
        title,
        "=" * len(title),
        "",
        "Generated by records/records.py from the run of ``make records``; do not edit by "
        f"hand. Settings: tests/cases/records.toml. {source_tree()} Written {now}.",
        "",
        "1. Run",
        "------",
        "",
        "The flow's gcd design (OpenROAD-flow-scripts, platform ihp-sg13g2, the kit's "
        "standard cells) runs from synthesis to detailed routing in records/flow.sh, on a "
        "copy of the flow's gcd configuration without OPENROAD_HIERARCHICAL and "
        "SWAP_ARITH_OPERATORS, so that its net names match between netlist, simulation and "
        "extraction. OpenRCX extracts the routed nets with the platform's rules "
        "(records/nets.tcl); each net's capacitance is its extracted wire capacitance, "
        "coupling taken to ground, plus the input pins on it from the typical 1.2 V Liberty "
        "file. Icarus simulates the routed netlist (zero delay, fill and tap cells removed) "
        "from records/tb_gcd.v, which checks every answer against a reference. The steps "
        "took:",
        "",
        table([["flow, synthesis to routing, extraction", s["time_flow_s"]],
               ["gate-level simulation", s["time_simulation_s"]],
               ["switching charge, grid, VIN record", s["time_record_s"]],
               ["model", s["time_model_s"]]],
              ["step", "time (s)"]),
        "",
        "2. Settings",
        "-----------",
        "",
        "Each setting, as tests/cases/records.toml gives it, with its source:",
        "",
    ]
    rows = []
    for name, value in values.items():
        section, key = name.split(".")
        unit = SCHEMA[section][key][3]
        rows.append([name, f"{value} {unit}".strip(), sources[name]])
    lines += [table(rows, ["setting", "value", "source"]), ""]
    charge_rule = ("a net that rises draws its capacitance times VDD from the supply, one that "
                   "falls draws nothing" if values["activity.edges"] == "rising"
                   else "every toggle of a net counts its capacitance times VDD")
    lines += [
        "3. Switching current",
        "--------------------",
        "",
        f"In each cycle, {charge_rule}; the cycle's charge is the sum over its nets, and its "
        "current that charge over the clock period. Glitches (zero-delay simulation), the "
        "cells' internal nodes and short-circuit current are not counted; the scaling to "
        "the stated mean current sets the level. The copies start at seeded cycle offsets "
        "in the activity record and wrap around to its start. The activity and the load "
        "current it gives:",
        "",
        table([["signal nets, extracted and simulated", s["nets"], ""],
               ["net capacitance, all nets", s["net_capacitance_total_pF"], "pF"],
               ["cycles simulated (reset included)", s["simulated_cycles"], ""],
               ["cycles in the record", s["record_cycles"], ""],
               ["net toggles per cycle, mean", s["toggles_per_cycle"], ""],
               ["charge per cycle, one gcd, mean", s["charge_per_cycle_fC"], "fC"],
               ["current, one gcd, mean", s["gcd_current_mean_uA"], "uA"],
               ["current, one gcd, lowest cycle", s["gcd_current_min_uA"], "uA"],
               ["current, one gcd, highest cycle", s["gcd_current_max_uA"], "uA"],
               ["copies summed", s["copies"], ""],
               ["scale on the sum", s["scale"], ""],
               ["gcd equivalents (copies times scale)", s["gcd_equivalents"], ""],
               ["load current, mean", s["load_current_mean_mA"], "mA"],
               ["load current, rms about the mean", s["load_current_rms_mA"], "mA"],
               ["load current, lowest record step", s["load_current_min_mA"], "mA"],
               ["load current, highest record step", s["load_current_max_mA"], "mA"]],
              ["figure", "value", "unit"]),
        "",
        "4. Supply grid",
        "--------------",
        "",
        "The load current flows from an ideal supply through the grid's series resistance "
        "and inductance into VIN, where the decoupling capacitance sits; the grid starts at "
        "its DC point for the mean current. Its figures:",
        "",
        table([["resonance frequency, 1/(2 pi sqrt(LC))", s["grid_f0_MHz"], "MHz"],
               ["quality factor, sqrt(L/C)/R", s["grid_q"], ""],
               ["DC drop at the mean current, R times I", s["grid_dc_drop_mV"], "mV"]],
              ["figure", "value", "unit"]),
        "",
        "5. VIN record",
        "-------------",
        "",
        f"The record is build/records/vin.txt, {s['record_samples']} lines of ``time_s vin_V`` "
        "(no header line) "
        f"at a fixed step of {values['record.step_ns']} ns over {length} ms. Its figures "
        f"are taken from {settle} us to the end ({s['record_samples_judged']} samples):",
        "",
        table([["VIN, mean", s["vin_mean_V"], "V"],
               ["drop from the supply, mean", s["vin_drop_mV"], "mV"],
               ["VIN, lowest", s["vin_min_V"], "V"],
               ["VIN, highest", s["vin_max_V"], "V"],
               ["VIN noise, rms about the mean", s["vin_noise_rms_uV"], "uV"],
               ["VIN noise, peak-to-peak", s["vin_noise_pp_uV"], "uV"]],
              ["figure", "value", "unit"]),
        "",
        "Its noise falls into these bands (rms of each band's part of the spectrum over "
        "the same window; the bands' squares sum to the rms above):",
        "",
        table([[label, s[f"vin_rms_{key}_uV"], "uV"] for _, _, key, label in BANDS],
              ["band", "VIN noise, rms", "unit"]),
        "",
        "6. Model response",
        "-----------------",
        "",
    ]
    if model == "ran":
        lines += [
            "The figures below come from the regulator's behavioural model (model/) driven by "
            "the VIN record of section 5 through records/run_model.sh, over the same window "
            f"({s['vout_samples_judged']} VOUT samples):",
            "",
            table([["VOUT, mean", s["vout_mean_V"], "V"],
                   ["VOUT noise, rms about the mean", s["vout_noise_rms_uV"], "uV"],
                   ["VOUT noise, peak-to-peak", s["vout_noise_pp_uV"], "uV"],
                   ["VOUT over VIN noise, rms", s["vout_vin_rms_dB"], "dB"],
                   ["VOUT over VIN noise, peak-to-peak", s["vout_vin_pp_dB"], "dB"]],
                  ["figure", "value", "unit"]),
            "",
            "The model is fitted at tt on the extracted core from open-loop block runs, at the "
            "record's mean load; its rows hold it to the transistors' PSRR at 100 kHz and 1 MHz "
            "(within 3 dB; the model bench's figures are in the datasheet) and to the 2 us load "
            "step's undershoot. Most of this record's noise lies above 10 MHz (section 5), where "
            "the model's response is its fitted forms carried beyond the range it was held to.",
            "",
        ]
    else:
        lines += [
            "No model figure: the model did not run on the record "
            f"(records/run_model.sh: {model}). ``make records`` exits non-zero until it does.",
            "",
        ]
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as fh:
        fh.write("\n".join(lines))


USAGE = """usage:
  records.py tbargs SETTINGS
  records.py generate SETTINGS NETS VCD VIN_OUT SUMMARY_OUT
  records.py noise SETTINGS VIN VOUT SUMMARY
  records.py doc SETTINGS SUMMARY OUT.rst"""

COMMANDS = {"tbargs": (cmd_tbargs, 1), "generate": (cmd_generate, 5),
            "noise": (cmd_noise, 4), "doc": (cmd_doc, 3)}


def main(argv):
    if len(argv) < 2 or argv[1] not in COMMANDS or len(argv) - 2 != COMMANDS[argv[1]][1]:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[1]][0](*argv[2:])
    except RecordError as e:
        print(f"records.py {argv[1]}: error: {e}", file=sys.stderr)
        return 1
    except OSError as e:
        print(f"records.py {argv[1]}: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
