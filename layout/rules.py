# ==========================================================================
# rules.py - LU.b and wide-metal spacing checks on a GDS
# ==========================================================================
# usage: $PYTHON_EXE layout/rules.py GDS [TOPCELL]
# exit 0 clean, 1 violations, 2 check could not run
import os
import sys

import klayout.db as db

# layers (GDS layer, datatype) as in the kit's KLayout deck:
# N+ = Activ not pSD, not nSD.block; ptap = Activ and pSD; both in PWell,
# PWell = extent not NWell, not PWell.block
ACTIV, PSD, NSD_BLOCK = (1, 0), (14, 0), (7, 21)
NWELL, PWELL_BLOCK = (31, 0), (46, 21)
METAL = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0),
         "M5": (67, 0), "TM2": (134, 0)}

LU_B = 20.0  # um, N+ to nearest ptap
DISC_POINTS = 360  # inscribed, sag under 1 nm at 20 um

# name, layer, width above, run above, least space (um)
SPACING = [("M1.e", "M1", 0.30, 1.0, 0.22)]
SPACING += [(f"M{n}.e", f"M{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
SPACING += [(f"M{n}.f", f"M{n}", 10.0, 10.0, 0.60) for n in range(1, 6)]
SPACING += [("TM2.bR", "TM2", 5.0, 50.0, 5.0)]  # IND not exempted


def fail(msg):
    print(f"rules.py: {msg}", file=sys.stderr)
    sys.exit(2)


def load(path, name):
    if not os.path.isfile(path):
        fail(f"no such file: {path}")
    with open(path, "rb") as f:
        # GDSII HEADER record
        if f.read(4) != b"\x00\x06\x00\x02":
            fail(f"not a GDS file: {path}")
    layout = db.Layout()
    # reader warnings to stderr, keeping stdout to counts
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(path)
    except RuntimeError as e:
        fail(f"unreadable GDS {path}: {e}")
    finally:
        os.dup2(saved, 1)
        os.close(saved)
    tops = layout.top_cells()
    if not tops:
        fail(f"no top cell in {path}")
    if name is None:
        if len(tops) > 1:
            fail(f"several top cells, name one: {' '.join(c.name for c in tops)}")
        return layout, tops[0]
    for cell in tops:
        if cell.name == name:
            return layout, cell
    fail(f"no top cell {name} in {path}")


def shapes(layout, top, ld):
    index = layout.find_layer(*ld)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def lu_b(layout, top, um):
    get = lambda ld: shapes(layout, top, ld)
    # pwell: extent less NWell and PWell block
    pwell = db.Region(top.bbox()) - get(NWELL) - get(PWELL_BLOCK)
    activ = get(ACTIV)
    nplus = (activ - get(PSD) - get(NSD_BLOCK)) & pwell
    ptap = activ & get(PSD) & pwell
    r = um(LU_B)
    disc = db.Polygon.ellipse(db.Box(-r, -r, r, r), DISC_POINTS)
    reach = ptap.minkowski_sum(disc).merged()
    return list((nplus - reach).merged().each())


def spacing(layout, top, um, layer, width, run, space):
    metal = shapes(layout, top, METAL[layer])
    # open by half the width: keeps parts wider than width
    wide = metal.sized(-um(width / 2)).sized(um(width / 2)) & metal
    # Wide against the rest, not against all metal: a wide edge lying on a
    # metal edge shields every measurement (the kit's own sep finds nothing).
    check = dict(whole_edges=False, metrics=db.Region.Projection,
                 min_projection=um(run) + 1)  # run above the limit
    pairs = wide.space_check(um(space), **check)
    pairs += wide.separation_check(metal - wide, um(space), **check)
    return list(pairs.polygons().merged().each())


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: rules.py GDS [TOPCELL]")
    layout, top = load(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)
    um = lambda v: int(round(v / layout.dbu))
    results = [("LU.b", lu_b(layout, top, um))]
    for name, layer, width, run, space in SPACING:
        results.append((name, spacing(layout, top, um, layer, width, run, space)))
    total = 0
    for name, places in results:
        print(f"{name:<7} violations {len(places)}")
        for p in places:
            b = p.bbox().to_dtype(layout.dbu)
            print(f"  {name} at {b.left:.3f},{b.bottom:.3f} .. {b.right:.3f},{b.top:.3f} um")
        total += len(places)
    sys.exit(1 if total else 0)


if __name__ == "__main__":
    try:
        main()
    except SystemExit:
        raise
    except Exception as e:  # a crash is a failed check, not a pass
        fail(f"check crashed: {type(e).__name__}: {e}")
