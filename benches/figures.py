# ==========================================================================
# figures.py - signoff sim figures against their rows, as reST
# ==========================================================================
# usage: figures.py OUT.rst TITLE COMMAND CONFIG RUN_DIR [CONFIG RUN_DIR ...]
# RUN_DIR is the --out folder of `signoff sim CONFIG ...`. Exits non-zero,
# writing nothing, on a run that is void, printed no figure, or disagrees
# with signoff's own spec/values.csv.
import csv
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib

USAGE = "usage: figures.py OUT.rst TITLE COMMAND CONFIG RUN_DIR [CONFIG RUN_DIR ...]"

# printed figures, as signoff reads them
VALUE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:,-?0\.0*e\+00)?")
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
# lines that void a run
VOID = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted"
                  r"|interrupted due to error|Timestep too small|no such command|^Undefined parameter"
                  r"|Unable to open input file|^Too (few|many) parameters for subcircuit")
# figures a bench read wrongly before its repair: the repair's commit, the mark, how
MISREAD = {
    "wake_vref_dip_mv": ("9a95e7a", "read on a 10 ns grid",
                         "read after linearize onto the bench's 10 ns grid, which steps over a dip of about 1 ns; "
                         "the bench reads it on the simulator's own time points from 9a95e7a on"),
}


def fail(msg):
    sys.exit(f"figures: {msg}")


def misread_marks(source):
    """{figure: (mark, how)} for runs made at the commit of source, provenance()'s text, before each repair"""
    head = commit_of(source)
    marks = {}
    for name, (fix, mark, how) in MISREAD.items():
        r = subprocess.run(["git", "merge-base", "--is-ancestor", fix, head], capture_output=True)
        if r.returncode not in (0, 1):
            fail(f"git cannot tell whether {fix} precedes {head}: a shallow clone?")
        if r.returncode == 1:
            marks[name] = (mark, how)
    return marks


# configuration
def load(config, seen=()):
    """corners, benches and rows of config and what it includes"""
    if config in seen:
        fail(f"{config} includes itself")
    try:
        with open(config, "rb") as fh:
            data = tomllib.load(fh)
    except OSError as err:
        fail(f"{config}: {err.strerror}")
    cfg = {"corners": {}, "benches": {}, "rows": {}}
    inc = data.get("include", [])
    for path in [inc] if isinstance(inc, str) else inc:
        sub = load(path, seen + (config,))
        for key in cfg:
            for name, table in sub[key].items():
                if cfg[key].get(name, table) != table:
                    fail(f"{config}: two different {key} named {name} among its includes")
                cfg[key][name] = table
    if "limits" in data:
        fail(f"{config}: [limits] is not read by this script")
    for key, part in (("corners", "corner"), ("benches", "bench"), ("rows", "spec")):
        for table in data.get(part, []):
            if cfg[key].get(table["name"], table) != table:
                fail(f"{config}: two different {key} named {table['name']}")
            cfg[key][table["name"]] = table
    return cfg


def limit_text(row):
    lo, hi, unit = row.get("min"), row.get("max"), row.get("unit", "")
    text = (f"{lo:g} to {hi:g}" if lo is not None and hi is not None else
            f"at least {lo:g}" if lo is not None else f"at most {hi:g}" if hi is not None else "none")
    return (text + (f" {unit}" if unit and text != "none" else "")) + (" (stretch)" if row.get("stretch") else "")


def verdict(row, value):
    if not math.isfinite(value):
        return "MISS (no value)"
    lo, hi = row.get("min"), row.get("max")
    if (lo is None or value >= lo) and (hi is None or value <= hi):
        return "pass"
    return "miss (stretch)" if row.get("stretch") else "MISS"


def why_not(row, corner, seed):
    """why row is not judged at this point, or "" """
    if row.get("corners") and corner not in row["corners"]:
        return "held at " + ", ".join(row["corners"]) + " only"
    if row.get("samples") and seed is None:
        return f"{row['samples']} mismatch samples a corner; these runs simulate none"
    if not row.get("samples") and seed is not None:
        return "judged without mismatch"
    return ""


# run folders
def netlist_kinds(run_dir):
    """cell -> how signoff netlisted it in this run"""
    folder = os.path.join(run_dir, "netlists")
    if not os.path.isdir(folder):
        fail(f"{folder} is missing")
    kinds = {}
    for name in sorted(os.listdir(folder)):
        if name.endswith(".schematic.spice"):
            cell, kind = name[:-len(".schematic.spice")], "schematic"
        elif name.endswith(".spice"):
            with open(os.path.join(folder, name), errors="replace") as fh:
                first = fh.readline()
            m = re.search(r"extracted by (\w+)", first)
            if not m:
                fail(f"{folder}/{name}: neither a schematic nor an extracted netlist")
            cell, kind = name[:-len(".spice")], f"extracted by {m.group(1)}"
        else:
            continue
        if cell in kinds:
            fail(f"{folder}: two netlists of {cell}")
        kinds[cell] = kind
    return kinds


def netlist_of(folder, kinds):
    """'kind: cells; ...' for the cells a run simulated"""
    cells = []
    for name in ("cells.spice", "cells_probe.spice"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            with open(path, errors="replace") as fh:
                cells += [ln.split()[1] for ln in fh if ln.lower().startswith(".subckt")]
    if not cells:
        fail(f"{folder}: no cells.spice, or no cell in it")
    by_kind = {}
    for cell in dict.fromkeys(cells):
        if cell not in kinds:
            fail(f"{folder}: cell {cell} has no netlist in the run's netlists folder")
        by_kind.setdefault(kinds[cell], []).append(cell)
    return "; ".join(f"{kind}: {', '.join(cs)}" for kind, cs in sorted(by_kind.items()))


def point_of(folder, corners):
    """(corner, seed) of a run folder"""
    for corner in corners:
        if folder == corner:
            return corner, None
        m = re.fullmatch(re.escape(corner) + r"_sample_(\d+)", folder)
        if m:
            return corner, int(m.group(1))
    fail(f"run folder {folder}: no corner of the configuration, or conditions changed by --at, "
         "which this script does not read")


def figures_in(log):
    """[(name, value)] in print order; nan for a failed measure"""
    with open(log, errors="replace") as fh:
        text = fh.read()
    void = [ln.strip() for ln in text.split("\n") if VOID.search(ln) and not FAILED.match(ln)]
    if void:
        fail(f"{log}: the run is void: {void[0][:120]}")
    figs = []
    for line in text.split("\n"):
        m = FAILED.match(line)
        if m:
            figs.append(((m.group(1) or m.group(2)).lower(), math.nan))
            continue
        m = VALUE.match(line)
        if m and m.group(3).strip() != "bytes.":
            num = NUMBER.fullmatch(m.group(2))
            figs.append((m.group(1).lower(), float(num.group(1)) if num else math.nan))
    return figs


def logs_of(bench):
    """the logs that hold a run's figures: the deck's and its post script's, or the command's"""
    if "deck" in bench:
        return ["run.log"] + (["post.log"] if "post" in bench else [])
    return ["command.log"]


def run_figures(where, bench):
    """figures of one run folder, in print order over its logs"""
    figs = []
    for name in logs_of(bench):
        log = os.path.join(where, name)
        if not os.path.exists(log):
            fail(f"{log} is missing")
        figs += figures_in(log)
    return figs


def read_run(config, run_dir, cfg):
    spec = os.path.join(run_dir, "spec")
    if not os.path.isdir(spec):
        fail(f"{spec} is missing")
    kinds = netlist_kinds(run_dir)
    runs = []
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        if bench not in cfg["benches"]:
            fail(f"{bdir}: no bench {bench} in {config}")
        logname = logs_of(cfg["benches"][bench])[0]
        for folder in sorted(os.listdir(bdir)):
            where = os.path.join(bdir, folder)
            corner, seed = point_of(folder, cfg["corners"])
            log = os.path.join(where, logname)
            figs = run_figures(where, cfg["benches"][bench])
            if not figs:
                fail(f"{log}: no figure printed")
            runs.append({"bench": bench, "corner": corner, "seed": seed, "log": log, "figs": figs,
                         "netlist": netlist_of(where, kinds), "run_dir": run_dir, "config": config})
    if not runs:
        fail(f"{spec}: no run")
    return runs


def where_of(run):
    return run["corner"] + (f" sample {run['seed']}" if run["seed"] is not None else "")


# judging
def judge(runs, rows):
    """one line for each printed figure and row that holds at its point, and the rows' states"""
    lines, state = [], {}
    for run in runs:
        names = list(dict.fromkeys(n for n, _ in run["figs"]))
        mine = {r: row for r, row in rows.items() if row["figure"].split(".", 1)[0] == run["bench"]}
        held = {}
        for r, row in mine.items():
            reason = why_not(row, run["corner"], run["seed"])
            if row.get("at") and not reason:
                fail(f"row {r} has at = points, which this script does not read")
            state.setdefault(r, {"points": 0, "reasons": set()})
            if reason:
                state[r]["reasons"].add(reason)
            else:
                held[r] = row
                state[r]["points"] += 1
        figure_names = {row["figure"].split(".", 1)[1].lower() for row in held.values()}
        for name in names + sorted(figure_names - set(names)):
            values = [v for n, v in run["figs"] if n == name] or [math.nan]
            printed = any(n == name for n, _ in run["figs"])
            judges = [(r, row) for r, row in held.items() if row["figure"].split(".", 1)[1].lower() == name]
            for k, v in enumerate(values, 1):
                label = name + (f" ({k} of {len(values)})" if len(values) > 1 else "")
                text = "not printed" if not printed else f"{v:.5g}" if math.isfinite(v) else "no value"
                for r, row in judges or [(None, None)]:
                    lines.append({"run": run, "figure": label, "name": name, "value": v, "text": text,
                                  "row": r or "(none)", "limit": limit_text(row) if row else "—",
                                  "verdict": verdict(row, v) if row else "no row"})
    return lines, state


def check_values_csv(run_dir, lines, rows):
    """signoff's values.csv against the figures read here"""
    path = os.path.join(run_dir, "spec", "values.csv")
    if not os.path.exists(path):
        fail(f"{path} is missing")
    mine = [ln for ln in lines if ln["run"]["run_dir"] == run_dir and ln["row"] != "(none)"]
    printed = {}
    for ln in mine:
        printed.setdefault((ln["row"], where_of(ln["run"])), []).append(ln["value"])
    valueless = {r for (r, _), vs in printed.items() if not all(map(math.isfinite, vs))}
    seen = set()
    with open(path) as fh:
        for rec in csv.DictReader(fh):
            key = (rec["row"], rec["where"])
            if rec["row"] not in rows:
                fail(f"{path}: row {rec['row']} is in no configuration given")
            # signoff sim also fills in a row held at other corners only; this document does not judge it there
            m = re.fullmatch(r"(\S+)(?: sample (\d+))?", rec["where"])
            if m and rows[rec["row"]].get("corners") and m.group(1) not in rows[rec["row"]]["corners"]:
                continue
            v = float(rec["value"])
            if not any(math.isclose(v, p, rel_tol=1e-4, abs_tol=1e-12) for p in printed.get(key, [])):
                fail(f"{path}: {rec['row']} = {rec['value']} at {rec['where']} is no figure read here")
            seen.add(key)
    for key in printed:
        if key not in seen and key[0] not in valueless:
            fail(f"{path}: signoff judged no value of {key[0]} at {key[1]} (see spec/table.md there)")


# reST
def table(header, body):
    body = [[str(c) if str(c) else "—" for c in r] for r in body]
    widths = [max(len(str(r[i])) for r in [header] + body) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    out = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip() for r in body]
    return out + [rule, ""]


def section(text, number, char="-"):
    title = f"{number} {text}"
    return [title, char * len(title), ""]


def provenance():
    """the clean commit that a generated document names; stops on anything else"""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        fail("not a git checkout: a generated document names the commit it was run on")
    if dirty.stdout.strip():
        fail("the source tree has uncommitted changes: a generated document names a clean commit; "
             "commit, then run again")
    return (f"Source tree: commit {head.stdout.strip()}, clean."
            f" Written {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC.")


def commit_of(source):
    """the commit that provenance()'s text names, or None"""
    m = re.match(r"Source tree: commit (\w+)", source)
    return m.group(1) if m else None


def main():
    args = sys.argv[1:]
    if len(args) < 5 or (len(args) - 3) % 2:
        fail(USAGE)
    out, title, command, pairs = args[0], args[1], args[2], list(zip(args[3::2], args[4::2]))
    # the clean commit, before anything is written
    source = provenance()
    rows, corners, runs, configs, benches_known = {}, {}, [], [], set()
    for config, run_dir in pairs:
        cfg = load(config)
        for name, row in cfg["rows"].items():
            if rows.get(name, row) != row:
                fail(f"two different rows named {name} among the configurations")
            rows[name] = row
        corners.update(cfg["corners"])
        benches_known.update(cfg["benches"])
        got = read_run(config, run_dir, cfg)
        runs += got
        configs.append((config, run_dir, sorted({r["bench"] for r in got})))
    lines, state = judge(runs, rows)
    marks = misread_marks(source)
    for _, run_dir in pairs:
        check_values_csv(run_dir, [ln for ln in lines if ln["run"]["run_dir"] == run_dir], rows)

    order = list(dict.fromkeys(r["corner"] for r in sorted(runs, key=lambda r: list(corners).index(r["corner"]))))
    benches = list(dict.fromkeys(r["bench"] for r in runs))
    nets = {}
    for r in runs:
        nets.setdefault(r["bench"], set()).add(r["netlist"])
    for bench, kinds in nets.items():
        if len(kinds) > 1:
            fail(f"bench {bench} simulated different netlists at different corners")
    nets = {b: k.pop() for b, k in nets.items()}

    base = os.path.basename(out)
    text = [".. " + "=" * 74, f".. {base} - {title}, generated", ".. " + "=" * 74, "",
            title, "=" * len(title), "",
            f"Generated by benches/figures.py from the runs of ``{command}``; do not edit by hand. "
            + source, ""]

    # 1. runs
    text += section("Runs", "1.")
    text += ["Each bench below ran at each crossing of section 2, from the configuration and into the "
             "run folder named, on the netlists listed (extracted: from the drawn layout; schematic: from the cell's "
             "SPICE netlist as designed):", ""]
    body = []
    for config, run_dir, bs in configs:
        for b in bs:
            body.append([b, run_dir, config, nets[b]])
    text += table(["bench", "run folder", "configuration", "netlist"], body)
    if any("extracted" in n and "schematic" in n for n in nets.values()):
        text += ["signoff's own spec/values.csv and spec/table.md in each run folder say \"schematic\" "
                 "for a run in which any cell is simulated from its schematic; the column above names "
                 "each cell's source.", ""]

    # 2. crossings
    text += section("Crossings", "2.")
    text += ["The crossings run, as the configurations set them (vdd is the input supply):", ""]
    keys = ["process", "vdd", "temp", "res", "cap", "hbt"]
    text += table(["crossing"] + [k + (" (V)" if k == "vdd" else " (C)" if k == "temp" else "") for k in keys],
                  [[c] + [corners[c].get(k, "") for k in keys] for c in order])

    # 3. misses
    misses = [ln for ln in lines if ln["verdict"].lower().startswith("miss")]
    text += section("Misses", "3.")
    if misses:
        text += [f"The {len(misses)} figures that miss their row, stretch rows marked:", ""]
        text += table(["row", "crossing", "bench", "figure", "value", "limit", "netlist"],
                      [[m["row"], where_of(m["run"]), m["run"]["bench"], m["figure"], m["text"], m["limit"],
                        nets[m["run"]["bench"]]] for m in misses])
    else:
        text += ["No figure misses its row.", ""]

    # 4. rows
    text += section("Rows", "4.")
    text += ["Each row judged here, with its worst figure over the crossings and the number of figures "
             "judged against it:", ""]
    body, idle = [], []
    for r, row in rows.items():
        st = state.get(r)
        mine = [ln for ln in lines if ln["row"] == r]
        if st and st["points"]:
            bad = [ln for ln in mine if ln["verdict"] != "pass"]
            key = (lambda ln: ln["value"]) if row.get("min") is not None else (lambda ln: -ln["value"])
            worst = sorted(bad or mine, key=lambda ln: (math.isfinite(ln["value"]), key(ln)))[0]
            mark = marks.get(row["figure"].split(".", 1)[1].lower())
            body.append([r, row["figure"], limit_text(row), len(mine), worst["text"], where_of(worst["run"]),
                         ("pass" if not bad else f"{len(bad)} {bad[0]['verdict']}") + (f", {mark[0]}" if mark else "")])
        else:
            bench = row["figure"].split(".", 1)[0]
            reason = ("; ".join(sorted(st["reasons"])) if st else
                      f"bench {bench} not run here" if bench in benches_known else f"no bench {bench} configured")
            idle.append([r, row["figure"], reason])
    text += table(["row", "figure", "limit", "figures", "worst", "at", "verdict"], body)
    for name, (mark, how) in sorted(marks.items()):
        text += [f"Marked \"{mark}\": {name}, {how}.", ""]
    if idle:
        text += ["The rows of the configurations not judged here, with the reason:", ""]
        text += table(["row", "figure", "reason"], idle)

    # 5. figures
    text += section("Figures", "5.")
    text += ["Every figure each bench printed at each crossing, with each row that holds it there.", ""]
    for i, bench in enumerate(benches, 1):
        first = next(r for r in runs if r["bench"] == bench)
        text += section(f"Bench {bench}", f"5.{i}", "~")
        text += [f"From {first['run_dir']} ({first['config']}); netlist: {nets[bench]}. Its figures:", ""]
        mine = [ln for ln in lines if ln["run"]["bench"] == bench]
        mine.sort(key=lambda ln: (order.index(ln["run"]["corner"]), ln["run"]["seed"] or 0))
        text += table(["crossing", "figure", "value", "row", "limit", "verdict"],
                      [[where_of(ln["run"]), ln["figure"], ln["text"], ln["row"], ln["limit"],
                        ln["verdict"] + (f", {marks[ln['name']][0]}" if ln["name"] in marks and ln["row"] != "(none)"
                                         else "")]
                       for ln in mine])

    while text and text[-1] == "":
        text.pop()
    with open(out, "w") as fh:
        fh.write("\n".join(text) + "\n")
    judged = [ln for ln in lines if ln["row"] != "(none)"]
    print(f"figures: {len(lines)} figure lines, {len(judged)} judged, {len(misses)} missed, into {out}")
    for m in misses:
        print(f"figures: {m['verdict']}: {m['row']} at {where_of(m['run'])}: {m['run']['bench']}.{m['figure']}"
              f" = {m['text']}, {m['limit']}")


if __name__ == "__main__":
    main()
