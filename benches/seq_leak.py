# ==========================================================================
# seq_leak.py - pd bench post: sequencer's leakage in OFF, added
# ==========================================================================
# Post script of bench pd: run from the project root with SIGNOFF_DIR,
# SIGNOFF_TEMP and SIGNOFF_VDD set, after the deck. Reads the deck's analog
# figure and VIN from run.log, the model, option and temperature lines at the
# top of run.sp (up to its first .include of a file other than the kit's
# models), and the flow's netlist as the kit's cells with its state in OFF
# from make cosim, held as .ic; a 200 ns transient in SIGNOFF_DIR/seq_leak. Exits
# non-zero, with no pd_current_ua, when anything is missing, off its rail,
# or reached by ngspice's transient fallback.
import os
import re
import shutil
import subprocess
import sys

CELLS = "build/seq/crivreg_seq_off.spice"
STATE = "build/seq/crivreg_seq_off.txt"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_INIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models/"
# OFF after power-down with CLK held: input -> level in VDD
INPUTS = {"EN": 0, "CLK": 0, "BIAS_OK": 0, "RST_N": 1}
RAIL = 0.1                             # share of VDD
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fail(msg):
    print(f"seq_leak: {msg}", file=sys.stderr)
    sys.exit(1)


def read(path):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as err:
        fail(f"cannot read {path}: {err.strerror}")


def one(pattern, text, what, where):
    hits = re.findall(pattern, text, flags=re.M)
    if len(hits) != 1:
        fail(f"{where}: {what} printed {len(hits)} times, not once")
    return float(hits[0])


def header(run_sp):
    """run.sp's model, option, temperature and parameter lines, up to its first
    .include of a file other than the kit's models"""
    out = []
    for line in run_sp.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            out.append(line)
            continue
        key = tok[0].lower()
        if key == ".include" and len(tok) == 2 and "/" + KIT_MODELS in tok[1]:
            out.append(line)
        elif key in (".lib", ".option", ".options", ".temp", ".param"):
            out.append(line)
        else:
            break
    keys = [l.split()[0].lower() for l in out if l.split() and not l.split()[0].startswith("*")]
    if ".lib" not in keys or keys.count(".temp") != 1:
        fail("run.sp: no model .lib line or not one .temp line before its first netlist .include")
    return out


def main():
    for var in ("SIGNOFF_DIR", "SIGNOFF_TEMP", "PDK_ROOT"):
        if not os.environ.get(var):
            fail(f"{var} is not set")
    work = os.environ["SIGNOFF_DIR"]
    kit = os.environ["PDK_ROOT"].rstrip("/")
    # ---- the deck's figures ----
    log = read(os.path.join(work, "run.log"))
    analog = one(rf"^pd_analog_ua = ({NUM})\s*$", log, "pd_analog_ua", "run.log")
    vin = one(rf"^VIN in the current window ({NUM}) V\s*$", log, "VIN in the current window", "run.log")
    if not os.environ.get("SIGNOFF_VDD"):
        fail("SIGNOFF_VDD is not set")
    # a supply at the corner's VIN, less the grid's drop
    if abs(vin - float(os.environ["SIGNOFF_VDD"])) > 0.05 * float(os.environ["SIGNOFF_VDD"]):
        fail(f"run.log: VIN in the current window {vin} V, the corner's {os.environ['SIGNOFF_VDD']} V")
    # ---- corner ----
    lines = header(read(os.path.join(work, "run.sp")))
    temp = [l.split()[1] for l in lines if l.split() and l.split()[0].lower() == ".temp"][0]
    if float(temp) != float(os.environ["SIGNOFF_TEMP"]):
        fail(f"run.sp: .temp {temp} against SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']}")
    # ---- netlist and state from make cosim ----
    for path in (CELLS, STATE, os.path.join(kit, KIT_CELLS), os.path.join(kit, KIT_INIT)):
        if not os.path.isfile(path):
            fail(f"{path} is missing (make cosim writes build/seq)")
    want = {}
    for n, line in enumerate(read(STATE).splitlines(), 1):
        tok = line.split()
        if len(tok) != 4 or tok[1] not in "01" or tok[0] in want:
            fail(f"{STATE}:{n}: cannot read {line!r}")
        want[tok[0]] = (int(tok[1]), tok[2])
    ins = {node for node, (_, kind) in want.items() if kind == "input"}
    if ins != set(INPUTS):
        fail(f"{STATE}: inputs {' '.join(sorted(ins))}, not {' '.join(sorted(INPUTS))}")
    for node, level in INPUTS.items():
        if want[node][0] != level:
            fail(f"{STATE}: {node} is {want[node][0]} in the logic run, not its OFF level {level}")
    # ---- state held, then released ----
    run = os.path.join(work, "seq_leak")
    os.makedirs(run, exist_ok=True)
    shutil.copyfile(os.path.join(kit, KIT_INIT), os.path.join(run, ".spiceinit"))
    deck = ["* seq_leak.sp - sequencer's cells in OFF, held then released"] + lines + [
        f".include {os.path.join(kit, KIT_CELLS)}",
        f".param seq_vdd={vin!r}",
        f".include {os.path.abspath(CELLS)}",
        "Vdd VDD 0 {seq_vdd}",
        "Vss VSS 0 0"]
    deck += [f"V{n} {n} 0 " + ("{seq_vdd}" if level else "0") for n, level in INPUTS.items()]
    # the transient's first point is the operating point with every node held
    # at its .ic; released, the state holds, and the last point is read. At
    # 200 ns the current is its DC value at 125 C (within 0.01 %); at 27 C
    # the cells' inner nodes relax for tens of us more, some 3 %.
    deck += [".control", "set num_threads=1", "tran 1n 200n", "let nlast = length(time) - 1",
             "let seq_leak_a = -i(Vdd)[nlast]", 'echo "seq_leak_a = $&seq_leak_a"']
    for node in want:
        deck += [f"let vnode = v({node})[nlast]", f'echo "v({node.lower()}) = $&vnode"']
    deck += [".endc", ".end"]
    with open(os.path.join(run, "seq_leak.sp"), "w") as fh:
        fh.write("\n".join(deck) + "\n")
    # the kit's .spiceinit finds its OSDI files through PDK
    env = dict(os.environ, PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", "seq_leak.sp"], cwd=run, env=env,
                          capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    with open(os.path.join(run, "seq_leak.log"), "w") as fh:
        fh.write(out)
    where = f"{run}/seq_leak.log"
    if proc.returncode != 0:
        fail(f"ngspice exited {proc.returncode} ({where})")
    if re.search(r"^\s*(Error|error)\b|Transient op started|[Tt]imestep too small|singular matrix"
                 r"|no convergence", out, flags=re.M | re.I):
        fail(f"ngspice reported an error or reached a point by its transient fallback ({where})")
    leak = one(rf"^seq_leak_a = ({NUM})\s*$", out, "seq_leak_a", where)
    # ---- every net on its rail ----
    off = []
    for node, (level, _) in want.items():
        v = one(rf"^v\({re.escape(node.lower())}\) = ({NUM})\s*$", out, f"v({node})", where)
        if abs(v - level * vin) > RAIL * vin:
            off.append(f"{node}={v:.4g} V (expected {level})")
    if off:
        fail(f"{len(off)} nets off their rail by more than {RAIL:.0%} of {vin} V ({where}): "
             + ", ".join(off[:6]))
    if not leak > 0:
        fail(f"the supply current {leak} A is not a leakage ({where})")
    seq_ua = 1e6 * leak
    print(f"seq_leak: {len(want)} nets on their rails, VDD {vin} V", file=sys.stderr)
    print(f"seq_leak_ua = {seq_ua:.6g}")
    print(f"pd_current_ua = {analog + seq_ua:.6g}")


if __name__ == "__main__":
    main()
