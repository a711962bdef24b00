# ==========================================================================
# cload.py - loop margins over output capacitance, as reST and CSV
# ==========================================================================
# usage: cload.py RUN_DIR OUT.rst OUT.csv COMMAND
# RUN_DIR: the --out folder of `signoff sim signoff/crivreg.toml loop --at cload=...`.
import csv
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402

USAGE = "usage: cload.py RUN_DIR OUT.rst OUT.csv COMMAND"
PM_MIN = 45.0
GM_MIN = 10.0
NOMINAL_PF = 100.0
# sink reference currents of the loop bench, 1:100
LOADS_MA = [0.5, 1.0, 2.0, 5.0]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SCALE = {"f": 1e-3, "p": 1.0, "n": 1e3, "u": 1e6}
CONFIG = "signoff/crivreg.toml"
BENCH = "loop"
# the kit's cornerCAP.lib: MIM area capacitance against cap_typ
CAP_CORNER = {"bcs": 0.9, "wcs": 1.1}
FOLDER = re.compile(r"^(\w+?)_cload_([0-9.]+)([fpnu])$")
# sweeps that no longer describe the design, by the commit they ran on
SUPERSEDED = {
    "b7b90ff": "The sweep was run on b7b90ff, before the pass device's present length, and does not hold for "
               "the current design: at 160 pF the gain margin fails 10 dB at ff_hot, 0.5 mA (9.66 dB in the "
               "loop bench on 9a95e7a, extracted core).",
}


def fail(msg):
    sys.exit(f"cload: {msg}")


def superseded(source):
    """what stands against a sweep whose record is source, provenance()'s text, or None"""
    return SUPERSEDED.get(figures.commit_of(source))


def pf_text(pf):
    return f"{pf / 1e3:g} nF" if pf >= 1e3 else f"{pf:g} pF"


# runs
def read_sweep(run_dir):
    """[{corner, pf, load_ma, pm, gm, fu, run}], netlist text"""
    bench_dir = os.path.join(run_dir, "spec", BENCH)
    if not os.path.isdir(bench_dir):
        fail(f"{bench_dir} is missing")
    kinds = figures.netlist_kinds(run_dir)
    points, nets = [], set()
    for folder in sorted(os.listdir(bench_dir)):
        m = FOLDER.match(folder)
        if not m or m.group(1) not in CORNERS:
            fail(f"{bench_dir}/{folder}: not CORNER_cload_VALUE at a locked corner")
        corner, pf = m.group(1), float(m.group(2)) * SCALE[m.group(3)]
        where = os.path.join(bench_dir, folder)
        nets.add(figures.netlist_of(where, kinds))
        figs = figures.figures_in(os.path.join(where, "run.log"))
        got = {k: [v for n, v in figs if n == k] for k in ("pm_deg", "gm_db", "fu_mhz")}
        for k, vs in got.items():
            if len(vs) != len(LOADS_MA) or not all(map(math.isfinite, vs)):
                fail(f"{where}/run.log: {len(vs)} values of {k}, not {len(LOADS_MA)}")
        for i, load in enumerate(LOADS_MA):
            points.append({"corner": corner, "pf": pf, "load_ma": load, "pm": got["pm_deg"][i],
                           "gm": got["gm_db"][i], "fu": got["fu_mhz"][i],
                           "run": os.path.join(run_dir, "spec", BENCH, folder)})
    if not points:
        fail(f"{bench_dir}: no run")
    if len(nets) != 1:
        fail(f"{bench_dir}: runs on different netlists: {sorted(nets)}")
    for pf in {p["pf"] for p in points}:
        have = {p["corner"] for p in points if p["pf"] == pf}
        if have != set(CORNERS):
            fail(f"{pf_text(pf)}: corners {sorted(have)}, not all of {CORNERS}")
    return points, nets.pop()


def read_csv(path):
    """points from a CSV this script wrote, and its header comments"""
    try:
        with open(path) as fh:
            lines = fh.read().split("\n")
    except OSError as err:
        fail(f"{path}: {err.strerror}")
    notes = [ln[2:] for ln in lines if ln.startswith("# ")]
    rows = list(csv.DictReader(ln for ln in lines if ln and not ln.startswith("#")))
    if not rows:
        fail(f"{path}: no point")
    points = [{"corner": r["corner"], "pf": float(r["cload_pf"]), "load_ma": float(r["load_ma"]),
               "pm": float(r["pm_deg"]), "gm": float(r["gm_db"]), "fu": float(r["fu_mhz"]),
               "run": r["run"]} for r in rows]
    return points, notes


# judging
def holds(p):
    return p["pm"] >= PM_MIN and p["gm"] >= GM_MIN


def worst(points, key):
    return min(points, key=lambda p: p[key])


def crossing(ok, bad):
    """(pF, figure) where a margin that held at ok first meets its limit toward bad, log C"""
    best = None
    for key, lim in (("pm", PM_MIN), ("gm", GM_MIN)):
        a, b = ok[key] - lim, bad[key] - lim
        if a >= 0 > b:
            x = math.exp(math.log(ok["pf"]) + a / (a - b) * (math.log(bad["pf"]) - math.log(ok["pf"])))
            if best is None or abs(math.log(x / ok["pf"])) < abs(math.log(best[0] / ok["pf"])):
                best = (x, key)
    return best


def find_range(points):
    """values swept, held values around the nominal, and the two edges"""
    values = sorted({p["pf"] for p in points})
    at = {v: [p for p in points if p["pf"] == v] for v in values}
    good = {v: all(map(holds, at[v])) for v in values}
    if NOMINAL_PF not in good:
        fail(f"the sweep has no point at the nominal {pf_text(NOMINAL_PF)}")
    if not good[NOMINAL_PF]:
        fail(f"the margins do not hold at the nominal {pf_text(NOMINAL_PF)}")
    i = values.index(NOMINAL_PF)
    lo = hi = i
    while lo > 0 and good[values[lo - 1]]:
        lo -= 1
    while hi < len(values) - 1 and good[values[hi + 1]]:
        hi += 1
    edges = []
    for side, k, step in (("lower", lo, -1), ("upper", hi, 1)):
        v_ok = values[k]
        edge = {"side": side, "held": v_ok, "missed": None, "estimate": None, "limit": None}
        if 0 <= k + step < len(values):
            v_bad = values[k + step]
            edge["missed"] = v_bad
            best = None
            for p_bad in at[v_bad]:
                if holds(p_bad):
                    continue
                p_ok = next(p for p in at[v_ok] if p["corner"] == p_bad["corner"] and p["load_ma"] == p_bad["load_ma"])
                x = crossing(p_ok, p_bad)
                if x and (best is None or abs(math.log(x[0] / v_ok)) < abs(math.log(best[0][0] / v_ok))):
                    best = (x, p_bad)
            if best is None:
                fail(f"no margin crosses its limit between {pf_text(v_ok)} and {pf_text(v_bad)}")
            edge["estimate"], edge["figure"] = best[0]
            edge["limit"] = best[1]
        else:
            # no edge in the sweep: the least margins at its end
            edge["pm_worst"] = worst(at[v_ok], "pm")
            edge["gm_worst"] = worst(at[v_ok], "gm")
        edges.append(edge)
    return values, at, good, (values[lo], values[hi]), edges


def cap_scale(corner):
    """MIM capacitance at a corner against the drawn value"""
    c = figures.load(CONFIG)
    return CAP_CORNER.get(c["corners"][corner].get("cap"), 1.0)


def edge_text(e):
    """one sentence for an edge"""
    if e["missed"] is None:
        pw, gw = e["pm_worst"], e["gm_worst"]
        direction = "down" if e["side"] == "lower" else "up"
        return (f"No {e['side']} edge: the margins hold {direction} to {pf_text(e['held'])}, the "
                f"{'least' if e['side'] == 'lower' else 'greatest'} value swept, with PM at least "
                f"{pw['pm']:.1f}° ({pw['corner']}, {pw['load_ma']:g} mA) and GM at least {gw['gm']:.1f} dB "
                f"({gw['corner']}, {gw['load_ma']:g} mA) there.")
    lim = e["limit"]
    name = "PM" if e["figure"] == "pm" else "GM"
    val = f"{lim['pm']:.1f}°" if e["figure"] == "pm" else f"{lim['gm']:.2f} dB"
    bound = f"{PM_MIN:g}°" if e["figure"] == "pm" else f"{GM_MIN:g} dB"
    return (f"The {e['side']} edge lies between {pf_text(e['held'])} (held) and {pf_text(e['missed'])} "
            f"(missed); interpolated in log C, {name} reaches {bound} at about {pf_text(round(e['estimate']))}"
            + (f" drawn, {pf_text(round(e['estimate'] * cap_scale(lim['corner'])))} as {lim['corner']}'s cap model "
               "gives it" if cap_scale(lim["corner"]) != 1.0 else "")
            + f". It is set by {name} at {lim['corner']}, {lim['load_ma']:g} mA ({val} at {pf_text(e['missed'])}).")


# output
def write_csv(path, points, command, nets, source):
    with open(path, "w", newline="") as fh:
        fh.write(f"# {os.path.basename(path)} - generated by benches/cload.py from the runs of {command}; do not edit\n")
        fh.write(f"# netlist: {nets}\n")
        fh.write(f"# {source}\n")
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(["corner", "cload_pf", "load_ma", "pm_deg", "gm_db", "fu_mhz", "run"])
        for p in sorted(points, key=lambda p: (CORNERS.index(p["corner"]), p["pf"], p["load_ma"])):
            w.writerow([p["corner"], f"{p['pf']:g}", f"{p['load_ma']:g}", f"{p['pm']:.4f}", f"{p['gm']:.4f}",
                        f"{p['fu']:.5f}", p["run"]])


def write_rst(path, points, command, nets, run_dir, source):
    values, at, good, (lo, hi), edges = find_range(points)
    base = os.path.basename(path)
    title = "crivreg output capacitance sweep"
    text = [".. " + "=" * 74, f".. {base} - {title}, generated", ".. " + "=" * 74, "",
            title, "=" * len(title), ""]
    stale = superseded(source)
    if stale:
        text += [stale + " The margins are specified at 100 pF (the datasheet, section 4).", ""]
    text += [f"Generated by benches/cload.py from the runs of ``{command}``; do not edit by hand. "
             + source, ""]
    text += figures.section("Runs", "1.")
    text += [f"The loop bench (benches/loop.sp, whose parameter cload scales the fixture's four MIM "
             f"squares to a total capacitance at VOUT) ran at {', '.join(CORNERS)}, at loads of "
             f"{', '.join(f'{x:g}' for x in LOADS_MA)} mA, for each value of cload, into {run_dir}. "
             f"The netlist: {nets}. The values are drawn MIM capacitance; each corner's cap model moves "
             "them (cap wcs +10 % at ss_cold, cap bcs −10 % at ss_hot and ff_hot), as it moves the "
             "domain's own MIM decoupling. cload is all the capacitance at VOUT outside the regulator: the "
             "domain's decoupling, 100 pF in every other bench, and whatever the domain adds to it.", ""]
    text += ["The run's settings:", ""]
    text += figures.table(["setting", "value"], [
        ["configuration", "signoff/crivreg.toml, bench loop"],
        ["values of cload", ", ".join(pf_text(v) for v in values)],
        ["nominal", f"{pf_text(NOMINAL_PF)} (the fixture's cload_100p)"],
        ["limits", f"phase margin at least {PM_MIN:g}°, gain margin at least {GM_MIN:g} dB, at every corner and load"],
        ["netlist", nets]])
    text += figures.section("Range", "2.")
    text += [f"In this sweep the margins held at every corner and load from {pf_text(lo)} to {pf_text(hi)} of "
             "the values swept, extracted core.", ""]
    text += [" ".join(edge_text(e) for e in edges), ""]
    text += ["Each edge, with the values that bracket it and the figure that sets it:", ""]
    body = []
    for e in edges:
        if e["missed"] is None:
            body.append([e["side"], pf_text(e["held"]), "none swept", "—", "none in the sweep"])
        else:
            lim = e["limit"]
            name = "PM" if e["figure"] == "pm" else "GM"
            body.append([e["side"], pf_text(e["held"]), pf_text(e["missed"]), pf_text(round(e["estimate"])),
                         f"{name}, {lim['corner']}, {lim['load_ma']:g} mA"])
    text += figures.table(["edge", "last value held", "first value missed", "interpolated", "set by"], body)
    text += figures.section("Least margins", "3.")
    text += ["The least phase and gain margin over the four corners and four loads at each value, with "
             "where each occurs:", ""]
    body = []
    for v in values:
        pw, gw = worst(at[v], "pm"), worst(at[v], "gm")
        body.append([pf_text(v), f"{pw['pm']:.2f}", f"{pw['corner']}, {pw['load_ma']:g} mA", f"{gw['gm']:.2f}",
                     f"{gw['corner']}, {gw['load_ma']:g} mA", "holds" if good[v] else "misses"])
    text += figures.table(["cload", "least PM (°)", "at", "least GM (dB)", "at", "verdict"], body)
    text += figures.section("Every figure", "4.")
    text += ["Every figure the runs printed, by corner, value and load (fu: the loop's unity-gain "
             "frequency):", ""]
    body = []
    for p in sorted(points, key=lambda p: (CORNERS.index(p["corner"]), p["pf"], p["load_ma"])):
        body.append([p["corner"], pf_text(p["pf"]), f"{p['load_ma']:g}", f"{p['pm']:.2f}", f"{p['gm']:.2f}",
                     f"{p['fu']:.3f}", "holds" if holds(p) else "misses"])
    text += figures.table(["corner", "cload", "load (mA)", "PM (°)", "GM (dB)", "fu (MHz)", "verdict"], body)
    while text[-1] == "":
        text.pop()
    with open(path, "w") as fh:
        fh.write("\n".join(text) + "\n")
    return lo, hi, edges


def main():
    args = sys.argv[1:]
    if len(args) != 4:
        fail(USAGE)
    run_dir, out_rst, out_csv, command = args
    # the clean commit, before either file is written
    source = figures.provenance()
    points, nets = read_sweep(run_dir)
    lo, hi, edges = write_rst(out_rst, points, command, nets, run_dir, source)
    write_csv(out_csv, points, command, nets, source)
    print(f"cload: margins hold from {pf_text(lo)} to {pf_text(hi)} of the values swept; into {out_rst}, {out_csv}")
    for e in edges:
        print("cload: " + edge_text(e))


if __name__ == "__main__":
    main()
