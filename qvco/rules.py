# ==============================================================================
# rules.py   latch-up tie distance and wide-metal spacing
# ==============================================================================
"""Two layout rules of the SG13G2 kit, measured on a GDS with klayout.db.

LU.b bounds the distance from N+ Activ in the P-well to the nearest
substrate tie. The wide-metal rules (M1.e, Mn.e, M1.f, Mn.f, TM2.bR) set the
space beside a wide line over a long parallel run.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db


class RuleError(Exception):
    """The layout cannot be checked."""


# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

# GDS layer and datatype, from the kit's KLayout layer properties (sg13g2.lyp)
# and the layer definitions of its DRC deck
LAYERS = {
    "Activ":        (1, 0),
    "Cont":         (6, 0),
    "nSD.block":    (7, 21),
    "Metal1":       (8, 0),
    "Metal2":       (10, 0),
    "pSD":          (14, 0),
    "Metal3":       (30, 0),
    "NWell":        (31, 0),
    "PWell.block":  (46, 21),
    "Metal4":       (50, 0),
    "Metal5":       (67, 0),
    "TopMetal2":    (134, 0),
}

LOWER_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


# ------------------------------------------------------------------------------
# Limits (um), SG13G2 layout rules sections 5.16, 5.17, 5.25 and 7.2
# ------------------------------------------------------------------------------

LU_B_DISTANCE    = 20.0

M1_E_SPACE       = 0.22
M1_E_WIDTH       = 0.30
M1_E_RUN         = 1.0

MN_E_SPACE       = 0.24
MN_E_WIDTH       = 0.39
MN_E_RUN         = 1.0

M_F_SPACE        = 0.60
M_F_WIDTH        = 10.0
M_F_RUN          = 10.0

TM2_BR_SPACE     = 5.0
TM2_BR_WIDTH     = 5.0
TM2_BR_RUN       = 50.0

# The tie reach is a 512-gon drawn around the circle, so at 20 um it departs
# from the circle by less than one grid step.
REACH_VERTICES   = 512


# ------------------------------------------------------------------------------
# Layout input
# ------------------------------------------------------------------------------

def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read the layout ({error})") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path}: no cell named {top}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: the layout has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise RuleError(f"{path}: several top cells ({names}), name one with --top")
    return layout, tops[0]


def regions(layout, cell):
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            shapes[name] = db.Region()
        else:
            shapes[name] = db.Region(cell.begin_shapes_rec(index))
    if all(region.is_empty() for region in shapes.values()):
        raise RuleError(f"cell {cell.name} has no shapes on the layers the rules read")
    return shapes


# ------------------------------------------------------------------------------
# LU.b substrate tie distance
# ------------------------------------------------------------------------------

def convex_corners(points):
    """Corners where the tie is convex (hulls run clockwise, holes counter-clockwise)."""
    for index, point in enumerate(points):
        before, after = points[index - 1], points[(index + 1) % len(points)]
        cross = ((point.x - before.x) * (after.y - point.y)
                 - (point.y - before.y) * (after.x - point.x))
        if cross < 0:
            yield point


def tie_reach(ties, radius):
    """Every point within radius (dbu) of a tie."""
    if radius <= 0:
        return ties.dup()

    outer = radius / math.cos(math.pi / REACH_VERTICES)
    circle = db.Polygon([
        db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / REACH_VERTICES)),
                 round(outer * math.sin(2 * math.pi * (k + 0.5) / REACH_VERTICES)))
        for k in range(REACH_VERTICES)
    ])

    # A band along every edge and a circle on every convex corner give the
    # Minkowski sum with the circle, many times faster than computing it.
    reach = ties + ties.edges().extended(0, 0, radius, radius, False)
    corners = db.Region()
    for polygon in ties.each():
        outlines = [list(polygon.each_point_hull())]
        outlines += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for outline in outlines:
            for point in convex_corners(outline):
                corners.insert(circle.moved(point.x, point.y))
    return reach + corners


def beyond(candidates, ties, radius):
    """The part of candidates farther than radius (dbu) from every tie."""
    nearby = ties.interacting(candidates.sized(radius))
    return (candidates - tie_reach(nearby, radius)).merged()


def farthest_bound(pieces, ties):
    """Upper bound (dbu) on the distance of any point of pieces from the ties."""
    anchors = [next(polygon.each_point_hull()) for polygon in ties.each()]
    bound = 0
    for piece in pieces.each():
        box = piece.bbox()
        corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
        bound = max(bound, min(max(corner.distance(anchor) for corner in corners)
                               for anchor in anchors))
    return math.ceil(bound) + 1


def lu_b(shapes, dbu, notes):
    """Count the N+ parts beyond 20 um of every tie, and the worst distance (um)."""

    # Same derivations as the kit's DRC deck (nactiv, pwell, ptap, nact_fet),
    # with the tie also carrying a contact under Metal1.
    outside_pwell = shapes["NWell"] + shapes["PWell.block"]
    nplus = (shapes["Activ"] - (shapes["pSD"] + shapes["nSD.block"])) - outside_pwell
    ptap = (shapes["Activ"] & shapes["pSD"]) - outside_pwell
    contacts = shapes["Cont"] & shapes["Metal1"]
    ties = ptap.overlapping(contacts)
    nplus.merge()
    ties.merge()

    if nplus.is_empty():
        notes.append("no N+ Activ outside NWell, LU.b has nothing to judge")
        return 0, 0.0
    if ties.is_empty():
        notes.append("no contacted substrate tie, all N+ violates LU.b")
        return nplus.count(), math.inf

    limit = round(LU_B_DISTANCE / dbu)
    far = beyond(nplus, ties, limit)

    # Worst distance by bisection to one grid step. Only the N+ left beyond
    # the lower bound is carried into the next step.
    if far.is_empty():
        low, high, candidates = 0, limit, nplus
    else:
        low, high, candidates = limit, farthest_bound(far, ties), far
    while high - low > 1:
        middle = (low + high) // 2
        rest = beyond(candidates, ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, candidates = middle, rest

    return far.count(), high * dbu


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_space(metal, dbu, width, run, space):
    """Count spaces below `space` beside parts wider than `width` over a run above `run`."""
    if metal.is_empty():
        return 0

    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0

    # Shielding is off because each wide edge lies on a metal edge, and with it
    # on two wide lines shield each other and no pair is found. The minimum
    # width and space keep a third line from fitting inside these spaces,
    # except for the 0.6 um rule, where the pair through a narrow line merges
    # with the marker of that line's own short space.
    pairs = metal.separation_check(
        wide, round(space / dbu),
        metrics=db.Region.Euclidian,
        min_projection=round(run / dbu) + 1,
        shielded=False,
    )

    # Two wide lines give the same pair twice (each edge against the other's
    # wide part), so merged markers are counted rather than edge pairs.
    return pairs.polygons(1).merged().count()


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def check(path, top=None):
    """Figures of one layout as an ordered dict, and notes for stderr."""
    layout, cell = load(path, top)
    dbu = layout.dbu
    shapes = regions(layout, cell)
    notes = []

    lu_b_violations, lu_b_worst = lu_b(shapes, dbu, notes)

    figures = {
        "lu_b_violations":          lu_b_violations,
        "lu_b_worst_um":            lu_b_worst,
        "m1_wide_space_violations": wide_space(shapes["Metal1"], dbu,
                                               M1_E_WIDTH, M1_E_RUN, M1_E_SPACE),
        "mx_wide_space_violations": sum(wide_space(shapes[name], dbu,
                                                   MN_E_WIDTH, MN_E_RUN, MN_E_SPACE)
                                        for name in LOWER_METALS[1:]),
        "m_10um_space_violations":  sum(wide_space(shapes[name], dbu,
                                                   M_F_WIDTH, M_F_RUN, M_F_SPACE)
                                        for name in LOWER_METALS),
        # The kit's TM2.bR leaves out lines under the IND marker. They are
        # kept here, so a drawn coil is judged as well.
        "tm2_wide_space_violations": wide_space(shapes["TopMetal2"], dbu,
                                                TM2_BR_WIDTH, TM2_BR_RUN, TM2_BR_SPACE),
    }
    return figures, notes


def format_figure(value):
    if isinstance(value, float):
        return "inf" if math.isinf(value) else f"{value:.3f}"
    return str(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qvco.rules",
                                     description="LU.b and wide-metal spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    parser.add_argument("--strict", action="store_true", help="exit 3 when any rule is violated")
    arguments = parser.parse_args(argv)

    try:
        figures, notes = check(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"rules: note: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    violated = [name for name, value in figures.items() if name.endswith("_violations") and value != 0]
    if arguments.strict and violated:
        print(f"rules: violated: {', '.join(violated)}", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
