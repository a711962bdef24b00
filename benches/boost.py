# ==========================================================================
# boost.py - stage 1 boost-loop margins, probe inserted by net
# ==========================================================================
# Command bench: run from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST
# and SIGNOFF_DIR set. Exits non-zero when a net is missing or a run fails.
import cmath
import math
import os
import re
import subprocess
import sys

LOOPS = {"l": "GL", "r": "GR"}          # cascode gate nets of the two boost loops
LOADS = ["5u", "50u"]                  # sink references: 0.5 and 5 mA
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def fail(msg):
    print(f"boost: {msg}", file=sys.stderr)
    sys.exit(1)


def read_subckts(lines):
    """subckt name -> (header index, end index)"""
    out, name, start = {}, None, 0
    for i, line in enumerate(lines):
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            name, start = tok[1].lower(), i
        elif tok[0].lower() == ".ends" and name:
            out[name] = (start, i)
            name = None
    return out


def net_match(node, net):
    """schematic name or its flattened form (x1/n becomes x1_n)"""
    n = node.lower()
    return n == net.lower() or n.endswith("_" + net.lower())


def find_gates(lines, span, net):
    """MOS instances in a subckt whose gate is on net: [(line index, gate node)]"""
    hits = []
    for i in range(span[0] + 1, span[1]):
        tok = lines[i].split()
        if len(tok) > 5 and tok[0][0] in "xXmM" and any(t.lower() in MOS for t in tok):
            if net_match(tok[2], net):
                hits.append((i, tok[2]))
    return hits


def find_path(lines, subs, name, net, path):
    """depth-first from subckt name to the one holding net's gates"""
    span = subs[name]
    hits = find_gates(lines, span, net)
    if hits:
        return name, path, hits
    for i in range(span[0] + 1, span[1]):
        tok = lines[i].split()
        if tok and tok[0][0] in "xX":
            child = next((t.lower() for t in reversed(tok) if "=" not in t), "")
            if child in subs and child not in MOS:
                found = find_path(lines, subs, child, net, f"{path}.{tok[0].lower()}")
                if found:
                    return found
    return None


def margins(path):
    """phase margin (deg) and unity-gain frequency (MHz) of T from wrdata columns"""
    rows = []
    with open(path) as fh:
        for line in fh:
            tok = line.split()
            if len(tok) != 4:
                fail(f"unparsed line in {path}: {line.strip()}")
            rows.append((float(tok[0]), complex(float(tok[1]), float(tok[3]))))
    if len(rows) < 10:
        fail(f"{path}: too few points")
    if rows[0][1].real <= 1:
        return None                        # no loop gain: no margin to speak of
    pm, fu = None, None
    for (f0, t0), (f1, t1) in zip(rows, rows[1:]):
        g0, g1 = 20 * math.log10(abs(t0)), 20 * math.log10(abs(t1))
        if g0 >= 0 > g1:
            a = g0 / (g0 - g1)
            p0 = math.degrees(cmath.phase(t0))
            p1 = p0 + math.degrees(cmath.phase(t1 / t0))
            pmx = 180 + p0 + a * (p1 - p0)
            pmx = (pmx + 180) % 360 - 180   # fold to -180..180
            fx = 10 ** (math.log10(f0) + a * (math.log10(f1) - math.log10(f0)))
            pm = pmx if pm is None else min(pm, pmx)
            fu = fx if fu is None else max(fu, fx)
    if pm is None:
        return None
    return pm, fu / 1e6


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(var):
            fail(f"{var} is not set")
    work = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    with open(os.environ["SIGNOFF_NETLIST"]) as fh:
        lines = fh.read().splitlines()
    subs = read_subckts(lines)
    upper = []
    if "crivreg_core" not in subs:
        # schematic: the core's own level comes from its cell file
        core = os.path.join(root, "spice", "crivreg_core.spice")
        with open(core) as fh:
            lines += fh.read().splitlines()
        subs = read_subckts(lines)
        if "crivreg_core" not in subs:
            fail("no subckt crivreg_core")
    found = {}
    for side, net in LOOPS.items():
        hit = find_path(lines, subs, "crivreg_core", net, "xdut.xcore")
        if not hit:
            fail(f"net {net} not found as a MOS gate under crivreg_core")
        found[side] = hit
    paths = {h[1] for h in found.values()}
    subn = {h[0] for h in found.values()}
    if len(paths) != 1 or len(subn) != 1:
        fail("the two boost loops lie in different cells")
    path, sub = paths.pop(), subn.pop()
    # rename each loop's net prb_SIDE, break its cascode gates, insert the probe
    start, end = subs[sub]
    for side, (_, _, hits) in found.items():
        node = hits[0][1]
        for i in range(start + 1, end):
            tok = lines[i].split()
            if not tok or tok[0].startswith("*"):
                continue
            if (i, node) in hits:
                tok[2] = f"prb_{side}_brk"
            tok = [f"prb_{side}" if t == node else t for t in tok]
            lines[i] = " ".join(tok)
    probe = []
    for side in LOOPS:
        probe += [f"vprb_{side} prb_{side}_brk prb_{side} DC 0 AC 0",
                  f"iprb_{side} 0 prb_{side} DC 0 AC 0"]
    lines[end:end] = probe
    with open(os.path.join(work, "cells_probe.spice"), "w") as fh:
        fh.write("\n".join(lines) + "\n")
    with open(os.path.join(root, "benches", "boost.sp")) as fh:
        body = fh.read().splitlines()[1:]
    text = "\n".join(body)
    text = text.replace("@PATH@", path)
    deck = ["* boost loops, written by benches/boost.py",
            f".include {os.environ['SIGNOFF_HEADER']}",
            ".include cells_probe.spice",
            f".include {os.path.join(root, 'spice', 'crivreg.spice')}",
            f".include {os.path.join(root, 'benches', 'fixture.spice')}",
            text]
    with open(os.path.join(work, "boost.sp"), "w") as fh:
        fh.write("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "boost.sp"], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "boost.log"), "w") as fh:
        fh.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", run.stdout, re.M):
        fail(f"ngspice failed (see {work}/boost.log)")
    sane = re.findall(r"^op (\S+) sane (\S+) load_ma (\S+)", run.stdout, re.M)
    if len(sane) != len(LOADS) or any(float(s[1]) < 1 for s in sane):
        fail(f"operating point not sane: {sane}")
    pms, fus = [], []
    for side, net in LOOPS.items():
        for load in LOADS:
            res = margins(os.path.join(work, f"boost_{side}_{load}.dat"))
            label = f"{net} at {float(load[:-1]) / 10:g} mA"
            if res is None:
                print(f"{label}: no unity-gain crossing")
                continue
            print(f"{label}: pm {res[0]:.2f} deg, fu {res[1]:.2f} MHz")
            pms.append(res[0])
            fus.append(res[1])
    # all four or none
    if len(pms) == len(LOOPS) * len(LOADS):
        for pm, fu in zip(pms, fus):
            print(f"pm_deg = {pm:.4g}")
            print(f"fu_mhz = {fu:.4g}")


if __name__ == "__main__":
    main()
