# ==========================================================================
# test_seq_spice.py - known-answer tests for rtl/seq_spice.py and its post
# ==========================================================================
# usage (from the project root): python3 tests/cases/seq_leak/test_seq_spice.py OUT_DIR
import os
import re
import subprocess
import sys

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/seq_leak_tests"
PY = sys.executable
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
results = []


def check(name, ok, why=""):
    results.append((name, ok))
    print(("PASS " if ok else "FAIL ") + name + ("" if ok else f": {why}"))


def write(name, text):
    path = os.path.join(OUT, name)
    with open(path, "w") as fh:
        fh.write(text)
    return path


def why(r):
    return f"exit {r.returncode}: {r.stderr.strip()}"


def kit_pins(cell):
    """the kit's .subckt line for cell, read here on its own"""
    with open(KIT) as fh:
        hits = [ln.split()[2:] for ln in fh if re.match(rf"\.subckt\s+{cell}\s", ln, re.I)]
    if len(hits) != 1:
        raise RuntimeError(f"{cell}: {len(hits)} .subckt lines in the kit's SPICE")
    return hits[0]


def generate(case, netlist, vcd):
    v, s = write(f"{case}.v", netlist), write(f"{case}.vcd", vcd)
    sp, txt = os.path.join(OUT, f"{case}.spice"), os.path.join(OUT, f"{case}.txt")
    for p in (sp, txt):
        if os.path.exists(p):
            os.remove(p)
    r = subprocess.run([PY, "rtl/seq_spice.py", v, s, KIT, sp, txt], capture_output=True, text=True)
    return r, sp, txt


def vcd(values):
    """the testbench's VCD: scope seq_off_state.dut, one dump"""
    codes = [chr(33 + k) for k in range(len(values))]
    head = ["$timescale 1ps $end", "$scope module seq_off_state $end", "$scope module dut $end"]
    # escaped names keep their backslash, as Icarus writes them
    head += [f"$var wire 1 {c} {n} $end" for c, n in zip(codes, values)]
    head += ["$upscope $end", "$upscope $end", "$enddefinitions $end",
             "$comment Show the parameter values. $end", "$dumpall", "$end", "#100", "$dumpvars"]
    head += [f"{v}{c}" for c, v in zip(codes, values.values())]
    return "\n".join(head + ["$end", "#101", ""])


# three cells, pins scrambled; nets named after their pins
CELLS = {"u1": "sg13g2_dfrbpq_1", "u2": "sg13g2_a221oi_1", "u3": "sg13g2_nand2b_1"}
PINS = {"sg13g2_dfrbpq_1": ["RESET_B", "D", "Q", "CLK"],
        "sg13g2_a221oi_1": ["C1", "B2", "Y", "A2", "A1", "B1"],
        "sg13g2_nand2b_1": ["B", "Y", "A_N"]}


def netlist(cells, extra=""):
    nets = sorted({f"{i}_{p.lower()}" for i, c in cells.items() for p in PINS.get(c, ["A", "Y"])})
    body = [f"module crivreg_seq ({nets[0]});", f" input {nets[0]};"]
    body += [f" wire {n};" for n in nets[1:]]
    for i, c in cells.items():
        conns = ",\n    ".join(f".{p}({i}_{p.lower()})" for p in PINS.get(c, ["A", "Y"]))
        body.append(f" {c} {i} ({conns});")
    return "\n".join(body + [extra, "endmodule", ""]), nets


def pin_order():
    text, nets = netlist(CELLS)
    state = {n: "1" if n.endswith(("_q", "_reset_b", "_d")) else "0" for n in nets}
    r, sp, txt = generate("pins", text, vcd(state))
    check("pins_generated", r.returncode == 0 and os.path.exists(sp), why(r))
    if r.returncode != 0:
        return
    with open(sp) as fh:
        lines = {ln.split()[0]: ln.split() for ln in fh if ln.startswith("X")}
    for inst, cell in CELLS.items():
        pins = kit_pins(cell)
        want = [f"{inst}_{p.lower()}" if p not in ("VDD", "VSS") else p for p in pins] + [cell]
        got = lines.get(f"X{inst}", [])[1:]
        check(f"pin_order_{cell}", got == want, f"{' '.join(got)}, kit order {' '.join(want)}")
    with open(sp) as fh:
        text = fh.read()
    # the flop holds 1: its slave node and output inverter's input
    check("ic_net", ".ic v(u1_q)={seq_vdd}" in text and ".ic v(u2_y)=0" in text,
          "no .ic of u1_q at {seq_vdd} or u2_y at 0")
    check("ic_inner_flop", ".ic v(Xu1.net5)={seq_vdd}" in text and ".ic v(Xu1.net1)=0" in text,
          "no inner .ic net5 = 1, net1 = 0 in the flop holding 1")
    with open(txt) as fh:
        rows = [ln.split() for ln in fh]
    check("state_list", len(rows) == len(nets) and ["u1_q", "1", "net", "u1_q"] in rows
          and [nets[0], state[nets[0]], "input", nets[0]] in rows, f"{len(rows)} rows for {len(nets)} nets")


def fill_and_case():
    """a fill cell kept, nets apart in case only, an escaped bit name"""
    text = "\n".join([
        "module crivreg_seq (n_in);", " input n_in;", " wire u3_y;", " wire U3_Y;", " wire \\a_n[0] ;",
        " sg13g2_fill_1 f1 ();",
        " sg13g2_inv_1 u4 (.A(n_in), .Y(\\a_n[0] ));",
        " sg13g2_nand2b_1 u3 (.Y(u3_y), .B(U3_Y), .A_N(\\a_n[0] ));",
        " sg13g2_inv_1 u5 (.A(u3_y), .Y(U3_Y));",
        "endmodule", ""])
    r, sp, _ = generate("fill", text, vcd({"n_in": "0", "\\a_n[0]": "1", "u3_y": "1", "U3_Y": "0"}))
    ok = r.returncode == 0
    check("fill_generated", ok, why(r))
    if not ok:
        return
    with open(sp) as fh:
        body = fh.read()
    lines = {ln.split()[0]: ln.split()[1:] for ln in body.splitlines() if ln.startswith("X")}
    check("fill_cell_kept", lines.get("Xf1") == ["VDD", "VSS", "sg13g2_fill_1"], f"{lines.get('Xf1')}")
    y, a_n, b = lines.get("Xu3", ["", "", ""])[:3]
    check("case_apart", y.lower() != b.lower() and lines.get("Xu5", [""])[0] == b,
          f"Y on {y}, B on {b}: one node to SPICE")
    check("escaped_name", a_n == "a_n_0_" and ".ic v(a_n_0_)={seq_vdd}" in body, f"A_N on {a_n}")


def refusals():
    text, nets = netlist({"u1": "sg13g2_nokit_1"})
    r, sp, txt = generate("unknown", text, vcd({n: "0" for n in nets}))
    check("unknown_cell_stops", r.returncode != 0 and "not in the kit's SPICE" in r.stderr
          and not os.path.exists(sp) and not os.path.exists(txt), why(r))
    text, nets = netlist(CELLS)
    state = {n: "0" for n in nets}
    state["u2_b1"] = "x"
    r, sp, txt = generate("xstate", text, vcd(state))
    check("x_state_stops", r.returncode != 0 and "X or Z" in r.stderr and "u2_b1=x" in r.stderr
          and not os.path.exists(sp), why(r))
    state["u2_b1"] = "z"
    r, sp, _ = generate("zstate", text, vcd(state))
    check("z_state_stops", r.returncode != 0 and "u2_b1=z" in r.stderr, why(r))
    del state["u2_b1"]
    r, sp, _ = generate("nostate", text, vcd(state))
    check("missing_state_stops", r.returncode != 0 and "no value" in r.stderr, why(r))
    state["u2_b1"] = "0"
    r, sp, _ = generate("openpin", text.replace(",\n    .B1(u2_b1)", ""), vcd(state))
    check("open_pin_stops", r.returncode != 0 and "B1 of sg13g2_a221oi_1 is not connected" in r.stderr,
          why(r))
    r, sp, _ = generate("badpin", text.replace(".B1(u2_b1)", ".B3(u2_b1)"), vcd(state))
    check("foreign_pin_stops", r.returncode != 0 and "B3 is not a pin" in r.stderr, why(r))
    r, sp, _ = generate("assign", text.replace("endmodule", " assign u2_b1 = u3_b;\nendmodule"), vcd(state))
    check("assign_stops", r.returncode != 0 and "assign" in r.stderr, why(r))


def post_refusals():
    """benches/seq_leak.py prints no pd_current_ua without the deck's figure"""
    run = os.path.join(OUT, "post_run")
    os.makedirs(run, exist_ok=True)
    write("post_run/run.sp", "* run at tt\n.lib models.lib mos_tt\n.temp 27\n.include cells.spice\n")
    env = dict(os.environ, SIGNOFF_DIR=run, SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2")
    for case, log in (("no_figure", "the sequencer did not reach ON and power down: no figure\n"),
                      ("no_vin", "pd_analog_ua = 0.05\n"),
                      ("two_figures", "pd_analog_ua = 0.05\npd_analog_ua = 0.06\nVIN in the current window 1.2 V\n")):
        write("post_run/run.log", log)
        r = subprocess.run([PY, "benches/seq_leak.py"], capture_output=True, text=True, env=env)
        check(f"post_{case}_fails", r.returncode != 0 and "pd_current_ua" not in r.stdout,
              f"exit {r.returncode}, stdout {r.stdout.strip()!r}")


def main():
    os.makedirs(OUT, exist_ok=True)
    if not os.path.isfile(KIT):
        check("kit_spice", False, f"{KIT} is missing (PDK_ROOT)")
        return 1
    for f in (pin_order, fill_and_case, refusals, post_refusals):
        try:
            f()
        except Exception as e:
            check(f.__name__, False, f"crashed: {type(e).__name__}: {e}")
    passed = sum(ok for _, ok in results)
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if results and passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
