# ==========================================================================
# make_cases.py - known-answer layouts for layout/rules.py
# ==========================================================================
# usage: python3 tests/cases/rules/make_cases.py OUTDIR
import math
import os
import random
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "TM2": (134, 0)}


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name

    def box(self, ld, x1, y1, x2, y2):
        index = self.layout.layer(*ld)
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def ptap(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1, y1, x2, y2)

    def pair(self, ld, x, y, width, run, space):
        # two lines side by side, both wide, full run
        self.box(ld, x, y, x + width, y + run)
        self.box(ld, x + width + space, y, x + 2 * width + space, y + run)

    def beside(self, ld, x, y, wide, narrow, run, space):
        # wide line, then a line not wide enough to count
        self.box(ld, x, y, x + wide, y + run)
        self.box(ld, x + wide + space, y, x + wide + space + narrow, y + run)

    def write(self, out):
        self.layout.write(os.path.join(out, self.name + ".gds"))


def lu_clean(c):
    c.ptap(0, 0, 1, 1)
    # straight: far edge 19 um from the tie
    c.box(ACTIV, 15, 0, 20, 1)
    # diagonal: far corner 19 um from the tie corner
    d = round(19 / math.sqrt(2), 3)
    c.box(ACTIV, d, d, 1 + d, 1 + d)
    # ntap in NWell, 60 um away: not N+ in PWell
    c.box(NWELL, 58, 0, 64, 6)
    c.box(ACTIV, 60, 2, 62, 4)


def metal_clean(c, y):
    # M1: wide at 0.22; 0.30 (not wider) at 0.18; run exactly 1 at 0.20
    c.pair(METAL[1], 0, y, 0.31, 5, 0.22)
    c.pair(METAL[1], 2, y, 0.30, 5, 0.18)
    c.box(METAL[1], 4, y, 4.31, y + 5)
    c.box(METAL[1], 4.51, y + 2, 4.82, y + 3)
    for n in range(2, 6):
        c.pair(METAL[n], 6 + 2 * n, y, 0.40, 5, 0.24)
    for n in range(1, 6):
        c.pair(METAL[n], 25 * n, y + 10, 10.01, 20, 0.60)
    c.pair(METAL["TM2"], 0, y + 40, 5.01, 60, 5.0)
    wide_beside_narrow(c, y + 120, 0.0)


def wide_beside_narrow(c, y, short):
    # each group: wide line beside a narrow one, space short by `short`
    c.beside(METAL[1], 0, y, 0.31, 0.30, 5, 0.22 - short)
    for n in range(2, 6):
        c.beside(METAL[n], 2 * n, y, 0.40, 0.39, 5, 0.24 - short)
    for n in range(1, 6):
        c.beside(METAL[n], 20 * n, y + 10, 10.01, 2.0, 20, 0.60 - short)
    c.beside(METAL["TM2"], 0, y + 40, 5.01, 3.0, 60, 5.0 - short)


def build(out):
    c = Case("clean")
    lu_clean(c)
    metal_clean(c, 30)
    c.write(out)

    c = Case("lu_far")  # far edge 21 um straight out
    c.ptap(0, 0, 1, 1)
    c.box(ACTIV, 15, 0, 22, 1)
    c.write(out)

    c = Case("lu_diag")  # far corner 21 um on the diagonal, 14.85 um per axis
    c.ptap(0, 0, 1, 1)
    d = round(21 / math.sqrt(2), 3)
    c.box(ACTIV, d, d, 1 + d, 1 + d)
    c.write(out)

    c = Case("lu_nwell_tap")  # P+ inside NWell is no substrate tie
    c.box(NWELL, -2, -2, 3, 3)
    c.ptap(0, 0, 1, 1)
    c.box(ACTIV, 6, 0, 8, 1)
    c.write(out)

    c = Case("m1e_bad")
    c.pair(METAL[1], 0, 0, 0.31, 5, 0.21)
    c.write(out)

    c = Case("mne_bad")
    for n in range(2, 6):
        c.pair(METAL[n], 2 * n, 0, 0.40, 5, 0.23)
    c.write(out)

    c = Case("mf_bad")
    for n in range(1, 6):
        c.pair(METAL[n], 25 * n, 0, 10.01, 20, 0.59)
    c.write(out)

    c = Case("tm2_bad")
    c.pair(METAL["TM2"], 0, 0, 5.01, 60, 4.99)
    c.write(out)

    c = Case("oasis")  # readable layout, but not GDS
    c.ptap(0, 0, 1, 1)
    opts = db.SaveLayoutOptions()
    opts.format = "OASIS"
    c.layout.write(os.path.join(out, "oasis.gds"), opts)

    c = Case("narrow_bad")
    wide_beside_narrow(c, 0, 0.01)
    c.write(out)

    c = Case("two_tops")
    c.layout.create_cell("other")
    c.ptap(0, 0, 1, 1)
    c.write(out)

    # GDS with no cell at all
    empty = db.Layout()
    empty.write(os.path.join(out, "empty.gds"))

    # junk, fixed seed
    junk = random.Random(7).randbytes(4096)
    with open(os.path.join(out, "garbled.gds"), "wb") as f:
        f.write(junk)
    with open(os.path.join(out, "header_junk.gds"), "wb") as f:
        f.write(b"\x00\x06\x00\x02" + junk)
    with open(os.path.join(out, "clean.gds"), "rb") as f:
        whole = f.read()
    with open(os.path.join(out, "truncated.gds"), "wb") as f:
        f.write(whole[: len(whole) // 2])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py OUTDIR")
    os.makedirs(sys.argv[1], exist_ok=True)
    build(sys.argv[1])
