# ==========================================================================
# pairs.py - wiring capacitance of the core's paired nets
# ==========================================================================
# usage: pairs.py EXTRACTED.spice
# Reads the C elements of Magic's extraction (capacitance only) and prints,
# for each pair, each net's total wiring capacitance, its part to VIN and
# their differences against the larger. A matched pair holds when both lie
# within 10 % (the part to VIN also within 0.5 fF). Exits non-zero on a net
# that the extraction lacks.
import sys

# (net A, net B, matched, reason when not)
PAIRS = [
    ("VFB", "vref_ss", True, ""),
    ("xea1_gl", "xea1_gr", True, ""),
    ("xea1_fl", "xea1_fr", True, ""),
    ("xea1_sbl", "xea1_sbr", True, ""),
    ("xea1_ml", "xea1_pr", False, "stage 1's mirror: the diode side ML carries both loads' gates, PR "
     "one load's drain and the cascode's source"),
    ("xbias_ng", "pb", False, "the bias mirror: PB runs to the gates of every PMOS current source"),
    ("xea2_d2", "VG", False, "stage 2's mirror: VG carries Cm2 and the run to the pass gate, D2 the "
     "mirror's gates"),
]
LIMIT = 0.10
FLOOR_FF = 0.5


def read(path):
    """{net: {other: fF}} from the C lines"""
    caps = {}
    with open(path) as fh:
        for line in fh:
            tok = line.split()
            if not tok or not tok[0].upper().startswith("C") or len(tok) < 4:
                continue
            a, b = tok[1], tok[2]
            try:
                c = float(tok[3]) * 1e15
            except ValueError:
                sys.exit(f"pairs: unparsed capacitor line: {line.strip()}")
            for x, y in ((a, b), (b, a)):
                caps.setdefault(x, {})
                caps[x][y] = caps[x].get(y, 0.0) + c
    return caps


def rel(x, y):
    return (x - y) / max(x, y) if max(x, y) > 0 else 0.0


def holds(ca, cb, va, vb):
    return abs(rel(ca, cb)) <= LIMIT and (abs(rel(va, vb)) <= LIMIT or abs(va - vb) <= FLOOR_FF)


def table(path):
    """[(a, b, ca, cb, va, vb, matched, reason)]"""
    caps = read(path)
    out = []
    for a, b, matched, reason in PAIRS:
        for n in (a, b):
            if n not in caps:
                sys.exit(f"pairs: net {n} has no capacitance in {path}")
        ca, cb = sum(caps[a].values()), sum(caps[b].values())
        va, vb = caps[a].get("VIN", 0.0), caps[b].get("VIN", 0.0)
        out.append((a, b, ca, cb, va, vb, matched, reason))
    return out


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: pairs.py EXTRACTED.spice")
    bad = 0
    print(f"{'pair':24} {'C a (fF)':>9} {'C b (fF)':>9} {'diff':>7} {'to VIN a':>9} {'to VIN b':>9} {'diff':>7}")
    for a, b, ca, cb, va, vb, matched, reason in table(sys.argv[1]):
        ok = holds(ca, cb, va, vb)
        verdict = ("holds" if ok else "MISSES") if matched else "not matched: " + reason
        bad += matched and not ok
        print(f"{a + ' / ' + b:24} {ca:9.2f} {cb:9.2f} {100 * rel(ca, cb):6.1f}% {va:9.2f} {vb:9.2f} "
              f"{100 * rel(va, vb):6.1f}%  {verdict}")
    print(f"pairs_over_limit = {bad}")


if __name__ == "__main__":
    main()
