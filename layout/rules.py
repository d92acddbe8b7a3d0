#!/usr/bin/env python3
"""Measure two IHP SG13G2 layout rules on our own GDS.

    python3 layout/rules.py GDS [--cell TOP]

The top cell (the only top cell of the file, or TOP) is flattened and two
rules of the SG13G2 Layout Rules are measured with klayout.db:

LU.b (section 7.2.2, Additional Rules for Substrate and NWell Ties): max.
space from any portion of N+Activ inside PWell to a pSD-PWell tie = 20 um.
The derived layers are those of section 4.2, Special Layer Configuration:
    PWell      = NOT(NWell OR PWell:block) OR PWell:drawing, over the extent
                 of the top cell
    nSD        = NOT(pSD OR nSD:block) OR nSD:drawing
    N+Activ    = Activ AND nSD
    P+Activ    = Activ AND pSD
    N+ area    = N+Activ inside PWell (N+Activ in NWell is an NWell tie and
                 is exempt)
    substrate tie = P+Activ inside PWell
The ties are grown by a disc of 20 um radius (Minkowski sum with an inscribed
128-gon: the reach is exact along the axes and short by at most 7 nm between
them, never long). Whatever part of an N+ area lies outside the grown ties
is a violation, one per connected piece. The kit's own deck grows the ties in
0.5 um octagon steps and flags only N+ shapes that touch none of the grown
region; this script flags every uncovered portion, as the rule's text says.

Wide-metal spacing: the space beside the wide part of a line, over a
parallel run longer than the limit:
    rule    layer            line wider than  run over  min. space
    M1.e    Metal1                0.30 um       1 um      0.22 um  (5.16)
    M1.f    Metal1               10.00 um      10 um      0.60 um  (5.16)
    Mn.e    Metal2 to Metal5      0.39 um       1 um      0.24 um  (5.17)
    Mn.f    Metal2 to Metal5     10.00 um      10 um      0.60 um  (5.17)
    TM2.bR  TopMetal2             5.00 um      50 um      5.00 um  (5.25)
TM2.bR is a recommended rule and, as its note says, not checked within IND.
The wide part of a line is what survives shrinking the metal by half the
width limit and growing it back, as in the kit's deck; its sides are the
edges it shares with the drawn metal. Spaces and notches of the drawn metal
are found with projection metrics and shielding; each space is then clipped
to the wide sides it faces, and the run is the projection of the facing edge
onto that side, which must exceed the limit by at least one database unit
(the kit's projection limit). A space is counted once, whichever of its two
edges is wide. The kit's deck measures the drawn metal against its wide part
with shielding on, which hides two wide lines facing each other (each wide
side is shielded by the drawn edge on top of it); measuring the drawn metal
against itself does not.

Layer numbers are those of the kit's KLayout layer table. Only drawing
datatypes are read, as in the kit's deck.

Output: one line "LU.b violations = N", one "wide_space violations = N" and
one "wide_space LAYER violations = N" a layer, then the first 20 locations of
each of the two rules, in um. Exit 0 when clean, 1 on any violation, 2 when
the check cannot run (missing or unreadable file, no such cell, several top
cells and no --cell, any error). A file without N+ area is not an error: it
says "no N+ area".
"""

import argparse
import math
import os
import sys

# (layer, datatype) of the kit's KLayout layer table
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = [("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)),
          ("Metal4", (50, 0)), ("Metal5", (67, 0)),
          ("TopMetal2", (134, 0))]

LU_B_REACH = 20.0      # um, LU.b
DISC_SIDES = 128       # sides of the inscribed disc that grows the ties

# rule, min. space, wide line wider than, run longer than (um)
WIDE_RULES = {
    "Metal1": [("M1.e", 0.22, 0.30, 1.0), ("M1.f", 0.60, 10.0, 10.0)],
    "TopMetal2": [("TM2.bR", 5.00, 5.0, 50.0)],
}
for _n in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES[_n] = [("Mn.e", 0.24, 0.39, 1.0), ("Mn.f", 0.60, 10.0, 10.0)]

SHOWN = 20             # locations printed a rule


class CannotRun(Exception):
    """The check cannot run: the script exits 2."""


def load(path, cell_name):
    """The layout and its top cell (or the named cell)."""
    import klayout.db as db
    if not os.path.isfile(path):
        raise CannotRun(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:  # klayout raises RuntimeError
        raise CannotRun(f"cannot read {path}: {err}")
    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise CannotRun(f"no cell {cell_name} in {path}")
        return layout, layout.cell(cell_name)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise CannotRun(f"{path} has {len(tops)} top cells ({names}); "
                        "name one with --cell")
    return layout, tops[0]


def flat(layout, cell, ld):
    """The merged shapes of one layer/datatype under cell, flattened."""
    import klayout.db as db
    li = layout.find_layer(ld[0], ld[1])
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def disc(radius):
    """A 128-gon inscribed in a circle of radius (dbu), a vertex on each
    axis."""
    import klayout.db as db
    pts = []
    for k in range(DISC_SIDES):
        a = 2.0 * math.pi * k / DISC_SIDES
        # truncate towards zero: every vertex lies on or inside the circle
        pts.append(db.Point(int(radius * math.cos(a)),
                            int(radius * math.sin(a))))
    return db.Polygon(pts)


def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f})")


def lu_b(layout, cell):
    """LU.b: (count, N+ area count, tie count, [location lines])."""
    import klayout.db as db
    dbu = layout.dbu
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    nsd = flat(layout, cell, NSD)
    nsd_block = flat(layout, cell, NSD_BLOCK)
    nwell = flat(layout, cell, NWELL)
    pwell_drw = flat(layout, cell, PWELL)
    pwell_block = flat(layout, cell, PWELL_BLOCK)

    extent = db.Region(cell.bbox())
    pwell = ((extent - (nwell + pwell_block)) + pwell_drw).merged()
    nsd_derived = ((extent - (psd + nsd_block)) + nsd).merged()
    n_activ = activ & nsd_derived
    p_activ = activ & psd
    n_area = n_activ & pwell
    ties = p_activ & pwell
    if n_area.is_empty():
        return 0, 0, ties.count(), []

    reach = int(round(LU_B_REACH / dbu))
    grown = db.Region()
    for piece in ties.decompose_convex_to_region().each():
        grown.insert(db.Region(piece).minkowski_sum(disc(reach)))
    grown.merge()
    uncovered = (n_area - grown).merged()
    lines = []
    for poly in uncovered.each():
        if len(lines) == SHOWN:
            break
        lines.append(f"  LU.b at {box_text(poly.bbox(), dbu)} um: "
                     f"{poly.area() * dbu * dbu:.3f} um2 of N+ farther "
                     f"than {LU_B_REACH:g} um from any substrate tie")
    return uncovered.count(), n_area.count(), ties.count(), lines


def line_key(edge):
    """(direction, offset) shared by all edges on one line; the direction
    is reduced and points to +x (or +y)."""
    dx, dy = edge.dx(), edge.dy()
    g = math.gcd(dx, dy) or 1
    dx, dy = dx // g, dy // g
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dx * edge.p1.y - dy * edge.p1.x


def index_sides(sides):
    """Edges by line: key -> [(t1, t2)], t along the key's direction."""
    lines = {}
    for e in sides.each():
        if e.is_degenerate():
            continue
        dx, dy, off = key = line_key(e)
        a = e.p1.x * dx + e.p1.y * dy
        b = e.p2.x * dx + e.p2.y * dy
        lines.setdefault(key, []).append((min(a, b), max(a, b)))
    return lines


def wide_parts(edge, lines):
    """The parts of edge that lie on a wide side, as edges."""
    import klayout.db as db
    if edge.is_degenerate():
        return []
    key = line_key(edge)
    dx, dy = key[0], key[1]
    norm2 = dx * dx + dy * dy
    a = edge.p1.x * dx + edge.p1.y * dy
    b = edge.p2.x * dx + edge.p2.y * dy
    lo, hi = min(a, b), max(a, b)
    parts = []
    for s1, s2 in lines.get(key, ()):
        p, q = max(lo, s1), min(hi, s2)
        if q <= p:
            continue

        def at(t):
            f = (t - a) / norm2
            return db.Point(int(round(edge.p1.x + f * dx)),
                            int(round(edge.p1.y + f * dy)))
        parts.append(db.Edge(at(p), at(q)))
    return parts


def run_along(side, other):
    """(length of the projection of other onto side, side clipped to it)."""
    import klayout.db as db
    dx = side.dx()
    dy = side.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0, None
    ux, uy = dx / length, dy / length

    def t(p):
        return (p.x - side.p1.x) * ux + (p.y - side.p1.y) * uy

    lo = max(0.0, min(t(other.p1), t(other.p2)))
    hi = min(length, max(t(other.p1), t(other.p2)))
    if hi <= lo:
        return 0.0, None
    clipped = db.Edge(db.Point(int(round(side.p1.x + lo * ux)),
                               int(round(side.p1.y + lo * uy))),
                      db.Point(int(round(side.p1.x + hi * ux)),
                               int(round(side.p1.y + hi * uy))))
    return hi - lo, clipped


def wide_space(layout, cell, name, ld, rules):
    """One layer: (count, [location lines])."""
    import klayout.db as db
    dbu = layout.dbu
    metal = flat(layout, cell, ld)
    if metal.is_empty():
        return 0, []
    candidates = metal
    if name == "TopMetal2":
        candidates = metal - flat(layout, cell, IND)
    metal_edges = metal.edges()
    count = 0
    lines = []
    for rule, space, width, run in rules:
        d = int(round(space / dbu))
        half = int(round(width / 2 / dbu))
        min_run = int(round(run / dbu)) + 1   # longer than the limit
        wide = candidates.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        sides = index_sides(wide.edges() & metal_edges)
        # spaces and notches of the drawn metal, then only those where
        # one edge is a wide side over more than the run
        pairs = metal.space_check(d, False, db.Region.Projection, None,
                                  min_run, None)
        for ep in pairs.each():
            best = None
            for own, facing in ((ep.first, ep.second),
                                (ep.second, ep.first)):
                for side in wide_parts(own, sides):
                    length, clipped = run_along(side, facing)
                    if length >= min_run and (best is None
                                              or length > best[0]):
                        dist = db.EdgePair(clipped, facing).distance()
                        best = (length, dist, clipped)
            if best is None:
                continue
            count += 1
            length, dist, clipped = best
            mid = clipped.bbox().center()
            lines.append(
                f"  {rule} {name} at ({mid.x * dbu:.3f}, "
                f"{mid.y * dbu:.3f}) um: space {dist * dbu:.3f} um < "
                f"{space:g} um beside a line wider than {width:g} um "
                f"over {length * dbu:.3f} um")
    return count, lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of "
                    "IHP SG13G2 on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default=None,
                        help="top cell (default: the file's only top cell)")
    args = parser.parse_args(argv)
    try:
        try:
            import klayout.db  # noqa: F401
        except ImportError as err:
            raise CannotRun(f"no klayout module: {err}")
        layout, cell = load(args.gds, args.cell)
        print(f"cell = {cell.name}")

        n_lu, n_areas, n_ties, lu_lines = lu_b(layout, cell)
        if n_areas == 0:
            print("LU.b: no N+ area")
        else:
            print(f"LU.b N+ areas = {n_areas}")
            print(f"LU.b substrate ties = {n_ties}")
        print(f"LU.b violations = {n_lu}")

        per_layer = []
        ws_lines = []
        for name, ld in METALS:
            n, lines = wide_space(layout, cell, name, ld, WIDE_RULES[name])
            per_layer.append((name, n))
            ws_lines += lines
        total = sum(n for _, n in per_layer)
        print(f"wide_space violations = {total}")
        for name, n in per_layer:
            print(f"wide_space {name} violations = {n}")
    except CannotRun as err:
        print(f"rules: cannot run: {err}", file=sys.stderr)
        return 2
    except Exception as err:  # a crash is never a pass
        print(f"rules: cannot run: {type(err).__name__}: {err}",
              file=sys.stderr)
        return 2

    if lu_lines:
        print(f"LU.b locations (first {SHOWN}):")
        print("\n".join(lu_lines[:SHOWN]))
        if n_lu > SHOWN:
            print(f"  ... and {n_lu - SHOWN} more")
    if ws_lines:
        print(f"wide_space locations (first {SHOWN}):")
        print("\n".join(ws_lines[:SHOWN]))
        if total > SHOWN:
            print(f"  ... and {total - SHOWN} more")
    return 1 if (n_lu or total) else 0


if __name__ == "__main__":
    sys.exit(main())
