# ==========================================================================
# seq_spice.py - routed sequencer as kit cells, its state in OFF
# ==========================================================================
# usage: python3 rtl/seq_spice.py NETLIST.v STATE.vcd CELLS.spice OUT.spice OUT.txt
# STATE.vcd: the dump of benches/seq_off_state.sv (scope seq_off_state.dut).
# OUT.spice: one line a cell instance between the sequencer's nets, VDD and
# VSS, then a .ic for every net at 0 or {seq_vdd}, which the including
# deck defines, and for the cells' inner nodes that follow from their pins.
# OUT.txt: NODE VALUE KIND NAME, one line a net. Stops on anything it cannot
# place: an unknown cell or pin, an unconnected pin, an X or Z, a net
# missing from the state.
import re
import sys

SUPPLIES = ("VDD", "VSS")


def fail(msg):
    print(f"rtl/seq_spice.py: {msg}", file=sys.stderr)
    sys.exit(1)


def read(path):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as err:
        fail(f"cannot read {path}: {err.strerror}")


# ---- kit's subcircuits ----
MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}


def read_cells(text):
    """cell name -> (pins in .subckt order, elements [(model, nodes)])"""
    lines, cells, body = [], {}, None
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            if len(tok) < 2:
                fail(f"a .subckt line without a name: {line.strip()}")
            if tok[1] in cells:
                fail(f"the kit's SPICE defines {tok[1]} twice")
            body = []
            cells[tok[1]] = ([t for t in tok[2:] if "=" not in t], body)
        elif key == ".ends":
            body = None
        elif body is not None and not key.startswith("."):
            words = [t for t in tok[1:] if "=" not in t]
            if len(words) < 2:
                fail(f"cannot read the element {line.strip()}")
            body.append((words[-1], words[:-1]))
    if not cells:
        fail("no .subckt in the kit's SPICE")
    return cells


# ---- inner nodes: switch level ----
def inner_state(pins, body, known):
    """inner node -> 0 or 1, from the pins' values (known holds VDD, VSS and
    every pin): a node is what the known nodes it reaches through conducting
    transistors agree on, with unknown gates taken as either; a node driven
    by an inverter alone gives the inverter's input. Nodes on other
    elements are left out."""
    fets = [(MOS[m], n[0], n[1], n[2]) for m, n in body if m in MOS and len(n) == 4]
    other = {x for m, n in body if not (m in MOS and len(n) == 4) for x in n}
    nodes = {x for _, d, g, s in fets for x in (d, g, s)} - set(pins) - other
    val = dict(known)
    drive = {}
    for kind, d, g, s in fets:
        for a, b in ((d, s), (s, d)):
            drive.setdefault(a, []).append((kind, g, b))

    def on(kind, g):
        v = val.get(g)
        if v is None:
            return None
        return v == (1 if kind == "n" else 0)

    def reach(n, sure):
        """known values reachable from n"""
        seen, todo, hit = {n}, [n], set()
        while todo:
            x = todo.pop()
            for kind, g, y in drive.get(x, []):
                c = on(kind, g)
                if c is False or (sure and c is None) or y in seen:
                    continue
                seen.add(y)
                if y in val:
                    hit.add(val[y])
                else:
                    todo.append(y)
        return hit

    changed = True
    while changed:
        changed = False
        for n in sorted(nodes - set(val)):
            may, sure = reach(n, False), reach(n, True)
            if len(may) == 1 and sure == may:
                val[n] = may.pop()
                changed = True
        # inverters driving a known node alone
        for n in sorted(x for x in val if x in drive):
            ds = drive[n]
            if len(ds) == 2 and {k for k, _, _ in ds} == {"n", "p"} and ds[0][1] == ds[1][1]:
                g, rails = ds[0][1], {(k, y) for k, _, y in ds}
                if rails == {("n", "VSS"), ("p", "VDD")} and g in nodes and g not in val:
                    val[g] = 1 - val[n]
                    changed = True
    return {n: val[n] for n in nodes if n in val}


# ---- structural Verilog ----
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+|[().,;:\[\]{}=#]")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    out, pos = [], 0
    for m in TOKEN.finditer(text):
        gap = text[pos:m.start()]
        if gap.strip():
            fail(f"netlist: cannot read {gap.strip()[:40]!r}")
        out.append(m.group(0))
        pos = m.end()
    if text[pos:].strip():
        fail(f"netlist: cannot read {text[pos:].strip()[:40]!r}")
    return out


def name_of(tok):
    """identifier, escaped ones without the backslash"""
    if tok.startswith("\\"):
        return tok[1:]
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", tok):
        return tok
    fail(f"netlist: {tok!r} where a name was expected")


def statements(toks):
    stmt = []
    for t in toks:
        if t == "endmodule" and not stmt:
            yield [t]
            continue
        stmt.append(t)
        if t == ";":
            yield stmt[:-1]
            stmt = []
    if stmt:
        fail(f"netlist: unterminated statement from {' '.join(stmt[:4])}")


def read_netlist(text):
    """module name, ports {name: direction}, wires, instances [(cell, name, {pin: net})]"""
    module, ports, wires, insts, ended = None, {}, set(), [], False
    for st in statements(tokens(text)):
        head = st[0]
        if ended:
            fail(f"netlist: {' '.join(st[:4])} after endmodule (one module only)")
        if head == "module":
            if module is not None:
                fail("netlist: a second module")
            module = name_of(st[1])
        elif module is None:
            fail(f"netlist: {' '.join(st[:4])} outside a module")
        elif head == "endmodule":
            ended = True
        elif head in ("input", "output", "inout", "wire"):
            if "[" in st:
                fail(f"netlist: vector declaration {' '.join(st)} (only scalar nets are read)")
            for t in st[1:]:
                if t == ",":
                    continue
                n = name_of(t)
                if head == "wire":
                    wires.add(n)
                else:
                    ports[n] = head
        elif head in ("assign", "supply0", "supply1", "tri", "reg", "always", "initial", "parameter"):
            fail(f"netlist: {head} statements are not read ({' '.join(st[:6])})")
        else:
            insts.append(read_instance(st))
    if module is None or not ended:
        fail("netlist: no complete module")
    return module, ports, wires, insts


def read_instance(st):
    """CELL NAME ( .PIN(NET), ... )"""
    if len(st) < 4 or st[2] != "(" or st[-1] != ")":
        fail(f"netlist: cannot read the statement {' '.join(st[:6])}")
    cell, inst = name_of(st[0]), name_of(st[1])
    body, conns, i = st[3:-1], {}, 0
    while i < len(body):
        if body[i] != ".":
            fail(f"netlist: {inst}: connections by position or an expression ({' '.join(body[i:i + 4])})")
        if i + 3 >= len(body) or body[i + 2] != "(":
            fail(f"netlist: {inst}: cannot read the connection {' '.join(body[i:i + 5])}")
        pin = name_of(body[i + 1])
        if body[i + 3] == ")":
            fail(f"netlist: {inst}: pin {pin} is left unconnected")
        if i + 4 >= len(body) or body[i + 4] != ")":
            fail(f"netlist: {inst}: pin {pin} is on an expression, not a net ({' '.join(body[i + 3:i + 7])})")
        net = name_of(body[i + 3])
        if pin in conns:
            fail(f"netlist: {inst}: pin {pin} connected twice")
        conns[pin] = net
        i += 5
        if i < len(body):
            if body[i] != ",":
                fail(f"netlist: {inst}: cannot read {' '.join(body[i:i + 4])}")
            i += 1
    return cell, inst, conns


# ---- final state from the VCD ----
def read_vcd(text, scope_path):
    """net name -> last value, for the 1-bit vars of the scope"""
    toks = text.split()
    ids, values, scope, i = {}, {}, [], 0
    while i < len(toks):
        t = toks[i]
        if t == "$scope":
            scope.append(toks[i + 2])
            i = toks.index("$end", i) + 1
        elif t == "$upscope":
            scope.pop()
            i = toks.index("$end", i) + 1
        elif t == "$var":
            end = toks.index("$end", i)
            field = toks[i + 1:end]
            if len(field) != 4:
                fail(f"state: cannot read $var {' '.join(field)} (a vector or a bit select)")
            kind, width, code, ref = field
            if scope == scope_path:
                if width != "1":
                    fail(f"state: {ref} is {width} bits wide (only scalar nets are read)")
                ids.setdefault(code, []).append(ref[1:] if ref.startswith("\\") else ref)
            i = end + 1
        elif t == "$enddefinitions":
            i = toks.index("$end", i) + 1
            break
        elif t.startswith("$"):
            i = toks.index("$end", i) + 1
        else:
            fail(f"state: cannot read {t!r} in the header")
    if not ids:
        fail(f"state: no net in scope {'.'.join(scope_path)}")
    last = {}
    while i < len(toks):
        t = toks[i]
        i += 1
        if t == "$comment":
            i = toks.index("$end", i) + 1
            continue
        if t[0] in "#$":
            continue
        if t[0] in "01xXzZ" and len(t) > 1:
            last[t[1:]] = t[0].lower()
        elif t[0] in "bBrR" and i < len(toks):
            # vectors: not among the scope's nets
            i += 1
        else:
            fail(f"state: cannot read the change {t!r}")
    for code, names in ids.items():
        if code not in last:
            fail(f"state: {names[0]} has no value")
        for n in names:
            values[n] = last[code]
    return values


# ---- SPICE node names ----
def node_names(nets, ports):
    """net -> SPICE node: letters, digits and _ kept, the rest _; ports first, and a
    name that SPICE, blind to case, already has gets _2, _3 ..."""
    nodes, seen = {}, {s.lower() for s in SUPPLIES} | {"0", "gnd"}
    for n in sorted(nets, key=lambda n: (n not in ports, n)):
        base = re.sub(r"[^A-Za-z0-9_]", "_", n)
        if base[0].isdigit():
            base = "n" + base
        node, k = base, 1
        while node.lower() in seen:
            k += 1
            node = f"{base}_{k}"
        if n in ports and node != n:
            fail(f"port {n} cannot keep its name as a SPICE node")
        seen.add(node.lower())
        nodes[n] = node
    return nodes


def main(argv):
    if len(argv) != 6:
        fail("usage: python3 rtl/seq_spice.py NETLIST.v STATE.vcd CELLS.spice OUT.spice OUT.txt")
    vpath, vcdpath, kitpath, out_sp, out_txt = argv[1:]
    cells = read_cells(read(kitpath))
    module, ports, wires, insts = read_netlist(read(vpath))
    if not insts:
        fail("netlist: no cell instance")
    # pins by the kit's order
    lines, nets, names = [], set(), {}
    for cell, inst, conns in insts:
        if cell not in cells:
            fail(f"{inst}: cell {cell} is not in the kit's SPICE")
        pins = cells[cell][0]
        if pins[-2:] != list(SUPPLIES) or any(p in SUPPLIES for p in pins[:-2]):
            fail(f"{cell}: the kit's .subckt line does not end in VDD VSS ({' '.join(pins)})")
        for p in conns:
            if p in SUPPLIES:
                fail(f"{inst}: supply pin {p} in the netlist (supplies are VDD and VSS of the deck)")
            if p not in pins:
                fail(f"{inst}: pin {p} is not a pin of {cell} in the kit's SPICE ({' '.join(pins[:-2])})")
        missing = [p for p in pins[:-2] if p not in conns]
        if missing:
            fail(f"{inst}: pin {' '.join(missing)} of {cell} is not connected")
        key = "x" + re.sub(r"[^A-Za-z0-9_]", "_", inst).lower()
        if key in names:
            fail(f"instances {names[key]} and {inst} get the same SPICE name")
        names[key] = inst
        nets.update(conns.values())
        lines.append((inst, cell, pins[:-2], conns))
    # state of every net
    state = read_vcd(read(vcdpath), ["seq_off_state", "dut"])
    lost = sorted(n for n in nets if n not in state)
    if lost:
        fail(f"state: no value for {len(lost)} nets: {' '.join(lost[:8])}")
    unknown = sorted(n for n in nets if state[n] not in "01")
    if unknown:
        fail(f"state: {len(unknown)} nets X or Z in OFF: "
             + " ".join(f"{n}={state[n]}" for n in unknown[:8]))
    missing = sorted(p for p in ports if p not in nets)
    if missing:
        fail(f"netlist: port {' '.join(missing)} reaches no cell")
    nodes = node_names(nets, ports)
    # netlist
    sp = [f"* {out_sp.rsplit('/', 1)[-1]} - {module} as the kit's cells, its state in OFF as .ic",
          f"* written by rtl/seq_spice.py from {vpath} and {vcdpath}: {len(lines)} cells, {len(nets)} nets;",
          "* supplies VDD and VSS; the including deck defines .param seq_vdd",
          "* ports: " + " ".join(f"{nodes[p]} ({ports[p]})" for p in sorted(ports))]
    level = {0: "0", 1: "{seq_vdd}"}
    # Held by .ic, every node's level is given, so the transient's first
    # operating point has one solution; as nodesets, gmin stepping settled
    # the flops that hold 1 at 0 (ff, 85 C): inner nodes are set as well.
    inner = []
    for inst, cell, pins, conns in lines:
        x = "X" + re.sub(r"[^A-Za-z0-9_]", "_", inst)
        sp.append(f"{x} {' '.join(nodes[conns[p]] for p in pins)} VDD VSS {cell}")
        known = {p: int(state[conns[p]]) for p in pins}
        known.update(VDD=1, VSS=0)
        for node, v in sorted(inner_state(pins + list(SUPPLIES), cells[cell][1], known).items()):
            inner.append(f".ic v({x}.{node})={level[v]}")
    for n in sorted(nets, key=lambda n: nodes[n]):
        sp.append(f".ic v({nodes[n]})={level[int(state[n])]}")
    sp.append("* inner nodes of the cells, from their transistors at switch level")
    sp += inner
    txt = [f"{nodes[n]} {state[n]} {ports.get(n, 'net')} {n}" for n in sorted(nets, key=lambda n: nodes[n])]
    for path, body in ((out_sp, sp), (out_txt, txt)):
        try:
            with open(path, "w") as fh:
                fh.write("\n".join(body) + "\n")
        except OSError as err:
            fail(f"cannot write {path}: {err.strerror}")
    ones = sum(state[n] == "1" for n in nets)
    print(f"rtl/seq_spice.py: {out_sp}, {len(lines)} cells, {len(nets)} nets in OFF ({ones} high), "
          f"{len(inner)} inner nodes")


if __name__ == "__main__":
    main(sys.argv)
