"""Small SG13G2 layouts with known latch-up distances and wide-metal spacing errors.

Run as a script to write every case to a folder (tests/cases by default); the tests build them
into their own temporary folders.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001
TOP = "vco_core"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

METALS = {
    "metal1": METAL1,
    "metal2": METAL2,
    "metal3": METAL3,
    "metal4": METAL4,
    "metal5": METAL5,
    "topmetal1": TOPMETAL1,
    "topmetal2": TOPMETAL2,
}


class Sketch:
    def __init__(self, top=TOP):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(top)

    def box(self, gds, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*gds)
        (cell or self.top).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def nplus(self, x1, y1, x2, y2, cell=None):
        self.box(ACTIV, x1, y1, x2, y2, cell)

    def tie(self, x1, y1, x2, y2, cell=None):
        self.box(ACTIV, x1, y1, x2, y2, cell)
        self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1, cell)

    def write(self, path):
        self.layout.write(str(path))
        return Path(path)


# latch-up

def tie_beside(distance):
    # the far edge of the N+ area is distance from the tie
    sketch = Sketch()
    sketch.nplus(0.0, 0.0, 2.0, 1.0)
    sketch.tie(distance, 0.0, distance + 1.0, 1.0)
    return sketch


def tie_diagonal(corner):
    # farthest N+ point (0, 0), nearest tie point (corner, corner)
    sketch = Sketch()
    sketch.nplus(0.0, 0.0, 1.0, 1.0)
    sketch.tie(corner, corner, corner + 1.0, corner + 1.0)
    return sketch


def two_ties(span):
    # strip under two ties at its ends, 5 um above it; the worst point is the middle of the
    # lower edge, while every vertex is within 5 um of a tie
    sketch = Sketch()
    sketch.nplus(0.0, 0.0, span, 1.0)
    sketch.tie(0.0, 5.0, 1.0, 6.0)
    sketch.tie(span - 1.0, 5.0, span, 6.0)
    return sketch


def four_ties(size):
    # ties off the four corners of a square area, 0.5 um out on both axes, worst point in its
    # centre
    sketch = Sketch()
    sketch.nplus(0.0, 0.0, size, size)
    for x, y in ((-1.5, -1.5), (size + 0.5, -1.5), (-1.5, size + 0.5), (size + 0.5, size + 0.5)):
        sketch.tie(x, y, x + 1.0, y + 1.0)
    return sketch


def no_tie():
    sketch = Sketch()
    sketch.nplus(0.0, 0.0, 2.0, 1.0)
    sketch.box(ACTIV, 10.0, 0.0, 11.0, 1.0)
    sketch.box(NWELL, 9.0, -1.0, 12.0, 2.0)
    return sketch


def two_areas(far_first):
    # tie at the origin, N+ areas reaching 3 um and 13 um from it
    sketch = Sketch()
    sketch.tie(0.0, 0.0, 1.0, 1.0)
    areas = [(-13.0, 0.0, -12.0, 1.0), (3.0, 0.0, 4.0, 1.0)]
    for area in areas if far_first else reversed(areas):
        sketch.nplus(*area)
    return sketch


def two_distances(near_first):
    # one N+ area, ties 4 um and 8 um from its left edge
    sketch = Sketch()
    sketch.nplus(0.0, 0.0, 1.0, 1.0)
    ties = [(4.0, 0.0, 5.0, 1.0), (-9.0, 0.0, -8.0, 1.0)]
    for tie in ties if near_first else reversed(ties):
        sketch.tie(*tie)
    return sketch


def wells(distance):
    # a P+ area in an NWell near the N+ area is no tie, an N+ area in an NWell and Activ under
    # an nSD block are no N+ outside a well, and the real tie sits in a subcell
    sketch = Sketch()
    sketch.nplus(0.0, 0.0, 2.0, 1.0)

    sketch.tie(4.0, 0.0, 5.0, 1.0)
    sketch.box(NWELL, 3.0, -1.0, 6.0, 2.0)
    sketch.box(ACTIV, 0.0, 40.0, 1.0, 41.0)
    sketch.box(NWELL, -1.0, 39.0, 2.0, 42.0)
    sketch.box(ACTIV, 0.0, -40.0, 1.0, -39.0)
    sketch.box(NSD_BLOCK, -0.5, -40.5, 1.5, -38.5)

    child = sketch.layout.create_cell("tap")
    sketch.tie(0.0, 0.0, 1.0, 1.0, cell=child)
    sketch.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(distance, 0.0)))
    return sketch


# wide-metal spacing

def wide_gap(layer, width, gap, run, narrow=0.2, side=1):
    # a wide line and a narrow line beside it, to its right (side 1) or left (side -1)
    sketch = Sketch()
    gds = METALS[layer]
    length = run + 4.0
    sketch.box(gds, 0.0, 0.0, width, length)
    if side > 0:
        sketch.box(gds, width + gap, 2.0, width + gap + narrow, 2.0 + run)
    else:
        sketch.box(gds, -gap - narrow, 2.0, -gap, 2.0 + run)
    return sketch


def wide_pair(layer, width, gap, run):
    # two wide lines side by side
    sketch = Sketch()
    gds = METALS[layer]
    sketch.box(gds, 0.0, 0.0, width, run)
    sketch.box(gds, width + gap, 0.0, 2 * width + gap, run)
    return sketch


def wide_inductor(gap):
    # a TopMetal2 gap that breaks TM2.bR, under an IND marker
    sketch = wide_gap("topmetal2", 6.0, gap, 51.0, narrow=2.0)
    sketch.box(IND, -1.0, -1.0, 20.0, 60.0)
    return sketch


def wide_mixed():
    # metal1 1 place, metal4 2 places (either side of one line), topmetal2 1 place; the
    # TopMetal1 and Metal1 pin gaps are not ruled
    sketch = Sketch()
    sketch.box(METAL1, 0.0, 0.0, 0.5, 5.0)
    sketch.box(METAL1, 0.7, 0.0, 0.9, 5.0)
    sketch.box(METAL1_PIN, 0.0, 10.0, 0.5, 15.0)
    sketch.box(METAL1_PIN, 0.7, 10.0, 0.9, 15.0)

    sketch.box(METAL4, 0.0, 0.0, 0.2, 5.0)
    sketch.box(METAL4, 0.42, 0.0, 1.42, 5.0)
    sketch.box(METAL4, 1.64, 0.0, 1.84, 5.0)

    sketch.box(TOPMETAL1, 0.0, 0.0, 2.0, 5.0)
    sketch.box(TOPMETAL1, 2.2, 0.0, 4.2, 5.0)

    sketch.box(TOPMETAL2, 0.0, 0.0, 6.0, 60.0)
    sketch.box(TOPMETAL2, 10.0, 0.0, 12.0, 60.0)
    return sketch


CASES = {
    "lu_tie_19um": lambda: tie_beside(19.0),
    "lu_tie_21um": lambda: tie_beside(21.0),
    "lu_tie_diagonal": lambda: tie_diagonal(13.435),
    "lu_two_ties": lambda: two_ties(45.0),
    "lu_four_ties": lambda: four_ties(30.0),
    "lu_no_tie": no_tie,
    "lu_wells": lambda: wells(19.0),
    "wide_metal1_under": lambda: wide_gap("metal1", 0.4, 0.21, 2.0),
    "wide_metal1_over": lambda: wide_gap("metal1", 0.4, 0.23, 2.0),
    "wide_metal2_10um": lambda: wide_gap("metal2", 10.5, 0.59, 10.5),
    "wide_topmetal2": lambda: wide_gap("topmetal2", 6.0, 4.9, 51.0, narrow=2.0),
    "wide_mixed": wide_mixed,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=str(Path(__file__).resolve().parent))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in CASES.items():
        print(build().write(folder / f"{name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
