"""Latch-up tie distance (LU.b) and wide-metal spacing on a drawn SG13G2 cell.

Layer numbers are those of the kit's KLayout layer properties. N+ Activ, P+ Activ, the p-well
and the substrate tie are derived as in the common derivations of the kit's KLayout DRC deck,
and the rule values are those of the kit's layout rules (sections Metal1, Metal(n), TopMetal2
and Latch-up).
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    # python3 without the klayout package hands over to the EDA interpreter, which has it
    python = os.environ.get("PYTHON_EXE")
    if __name__ == "__main__" and python and os.path.abspath(python) != os.path.abspath(sys.executable):
        os.execv(python, [python, str(Path(__file__).resolve()), *sys.argv[1:]])
    raise

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LU_B_UM = 20.0

# chord sagitta (0.5 dbu), grid rounding (0.71 dbu) and the last bisection step (1 dbu) stay
# below this on a 1 nm grid
LU_TOLERANCE_UM = 0.002

COARSE_STEP = 2.0 * math.pi / 32
FINE_ERROR_DBU = 0.5


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: str
    gds: tuple
    space_um: float
    width_um: float
    run_um: float
    exclude: tuple = None


def _metal_rules():
    rules = [
        SpaceRule("M1.e", "metal1", (8, 0), 0.22, 0.3, 1.0),
        SpaceRule("M1.f", "metal1", (8, 0), 0.6, 10.0, 10.0),
    ]
    for number, gds in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
        rules.append(SpaceRule(f"M{number}.e", f"metal{number}", gds, 0.24, 0.39, 1.0))
        rules.append(SpaceRule(f"M{number}.f", f"metal{number}", gds, 0.6, 10.0, 10.0))
    rules.append(SpaceRule("TM2.bR", "topmetal2", (134, 0), 5.0, 5.0, 50.0, exclude=IND))
    return tuple(rules)


WIDE_RULES = _metal_rules()
WIDE_LAYERS = tuple(dict.fromkeys(rule.layer for rule in WIDE_RULES))


class LayoutError(Exception):
    pass


@dataclass
class Latchup:
    max_um: float
    nplus_areas: int
    ties: int
    areas_over_limit: int
    worst_um: tuple = None


@dataclass
class Figures:
    latchup: Latchup
    wide_space: dict = field(default_factory=dict)

    @property
    def wide_space_errors(self):
        return sum(self.wide_space.values())

    def lines(self):
        lu = self.latchup
        out = []
        if math.isfinite(lu.max_um):
            out.append(f"lu_max_um = {lu.max_um:.3f}")
        out += [
            f"lu_nplus_areas = {lu.nplus_areas}",
            f"lu_ties = {lu.ties}",
            f"lu_areas_over_limit = {lu.areas_over_limit}",
            f"lu_tolerance_um = {LU_TOLERANCE_UM}",
        ]
        if lu.worst_um is not None:
            out.append(f"lu_worst_x_um = {lu.worst_um[0]:.3f}")
            out.append(f"lu_worst_y_um = {lu.worst_um[1]:.3f}")
        out.append(f"wide_space_errors = {self.wide_space_errors}")
        out += [f"wide_space_{layer} = {count}" for layer, count in self.wide_space.items()]
        return out


# reading

def load(path, top):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path}: no cell named {top}")
    return layout, cell


def region(layout, cell, gds):
    index = layout.find_layer(db.LayerInfo(*gds))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# latch-up

def latchup_layers(layout, cell):
    activ = region(layout, cell, ACTIV)
    pplus = activ & region(layout, cell, PSD)
    nplus = activ - (region(layout, cell, PSD) + region(layout, cell, NSD_BLOCK))

    # the kit cuts a 1 nm ring along the DigiSub outline out of the p-well
    digisub = region(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK)
    pwell = pwell - region(layout, cell, NWELL) - digisub_gap

    return (nplus & pwell).merged(), (pplus & pwell).merged()


def _convex_pieces(ties):
    pieces = []
    for polygon in ties.decompose_convex_to_region().each():
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        twice_area = sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]))
        if twice_area < 0:
            points.reverse()
        pieces.append(points)
    return pieces


def _grown(pieces, radius, step):
    """Convex pieces grown by radius, with arcs drawn as chords no longer than step radians.

    Every vertex lies on the exact offset curve, so the result sits inside the true grown
    shape by at most radius * (1 - cos(step / 2)), plus rounding to the grid.
    """
    grown = db.Region()
    for points in pieces:
        count = len(points)
        normals = []
        for index in range(count):
            (x1, y1), (x2, y2) = points[index], points[(index + 1) % count]
            normals.append(math.atan2(x1 - x2, y2 - y1))
        outline = []
        for index, (x, y) in enumerate(points):
            start, end = normals[index - 1], normals[index]
            if end < start - 1e-12:
                end += 2.0 * math.pi
            end = max(start, end)
            arcs = max(1, math.ceil((end - start) / step))
            for k in range(arcs + 1):
                angle = start + (end - start) * k / arcs
                outline.append(db.Point(round(x + radius * math.cos(angle)), round(y + radius * math.sin(angle))))
        grown.insert(db.Polygon(outline))
    return grown


def _fine_step(radius):
    if radius <= 4.0 * FINE_ERROR_DBU:
        return COARSE_STEP
    return min(COARSE_STEP, 2.0 * math.acos(1.0 - FINE_ERROR_DBU / radius))


def _uncovered(nplus, pieces, radius, step):
    return nplus - _grown(pieces, radius, step)


def farthest_from_ties(nplus, ties):
    """Largest distance in dbu from a point of nplus to the nearest point of ties, and where.

    Bisection on the radius at which the ties, grown by that radius, cover every N+ point, so
    the answer holds anywhere inside an area and not only at its vertices. Arcs of the grown
    ties are drawn as chords, first coarse (32 to a circle) to bracket the radius within 0.5 %,
    then fine (sagitta below 0.5 dbu) on the N+ left uncovered by the coarse bracket and the
    parts of the ties within reach of it.
    """
    if nplus.is_empty():
        return 0.0, None
    if ties.is_empty():
        return math.inf, None

    pieces = _convex_pieces(ties)
    shrink = math.cos(COARSE_STEP / 2.0)
    extent = (nplus + ties).bbox()
    low = 0.0
    high = math.hypot(extent.width(), extent.height()) / shrink + 2.0
    while high - low > max(1.0, high * (1.0 - shrink)):
        middle = 0.5 * (low + high)
        if _uncovered(nplus, pieces, middle, COARSE_STEP).is_empty():
            high = middle
        else:
            low = middle

    # every point farther than the coarse lower bound lies in this residual, and its nearest
    # tie point lies within high of it
    low = max(0.0, low * shrink - 2.0)
    high += 2.0
    residual = _uncovered(nplus, pieces, low, COARSE_STEP)
    if residual.is_empty():
        residual = nplus
    reach = math.ceil(high) + 10
    window = db.Region()
    for polygon in residual.each():
        window.insert(polygon.bbox().enlarged(reach, reach))
    near = _convex_pieces(ties & window)

    step = _fine_step(high)
    worst = residual
    while high - low > 1.0:
        middle = 0.5 * (low + high)
        left = _uncovered(residual, near, middle, step)
        if left.is_empty():
            high = middle
        else:
            low = middle
            worst = left
    return high, next(worst.each()).bbox().center()


def latchup(layout, cell):
    nplus, ties = latchup_layers(layout, cell)
    distance, worst = farthest_from_ties(nplus, ties)
    dbu = layout.dbu

    over = 0
    if distance * dbu > LU_B_UM:
        limit = LU_B_UM / dbu
        left = _uncovered(nplus, _convex_pieces(ties), limit, _fine_step(limit))
        over = nplus.interacting(left).count()

    return Latchup(
        max_um=distance * dbu,
        nplus_areas=nplus.count(),
        ties=ties.count(),
        areas_over_limit=over,
        worst_um=None if worst is None else (worst.x * dbu, worst.y * dbu),
    )


# wide-metal spacing

def wide_space_markers(metal, rule, dbu, exclude=None):
    """Marker polygons of rule on a metal region, one edge pair each."""
    half = round(rule.width_um / 2 / dbu)
    lines = metal if exclude is None else metal - exclude
    wide = lines.sized(-half).sized(half)

    # shielding is off because, with the wide part a subset of the metal, KLayout's shielding
    # hides the gap between two wide lines entirely
    pairs = metal.separation_check(wide, round(rule.space_um / dbu),
                                   min_projection=round(rule.run_um / dbu) + 1, shielded=False)
    return pairs.polygons(1)


def wide_space(layout, cell):
    dbu = layout.dbu
    markers = {layer: db.Region() for layer in WIDE_LAYERS}
    for rule in WIDE_RULES:
        metal = region(layout, cell, rule.gds)
        if metal.is_empty():
            continue
        exclude = None if rule.exclude is None else region(layout, cell, rule.exclude)
        markers[rule.layer] += wide_space_markers(metal, rule, dbu, exclude)

    # one place is one connected marker area, whichever rules and edge pairs made it
    return {layer: found.merged().count() for layer, found in markers.items()}



def port_labels(path, top):
    """Texts placed in the top cell itself, the labels that name its ports."""
    layout, cell = load(path, top)
    names = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                names.add(shape.text_string)
    return names


def netlist_ports(path, top):
    """Ports of the subcircuit top in a SPICE netlist, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no netlist {path}")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == top:
            return [word for word in words[2:] if "=" not in word]
    raise LayoutError(f"no subcircuit {top} in {path}")

def measure(path, top):
    layout, cell = load(path, top)
    return Figures(latchup=latchup(layout, cell), wide_space=wide_space(layout, cell))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", required=True, help="top cell")
    args = parser.parse_args(argv)

    try:
        figures = measure(args.gds, args.top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures.lines()))

    if not math.isfinite(figures.latchup.max_um):
        print(f"rules: {figures.latchup.nplus_areas} N+ areas outside NWell and no substrate tie",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
