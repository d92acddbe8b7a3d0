"""Small SG13G2 layouts for the rule checks of layout/rules.py.

Each case is a list of (layer, box in um) drawn into one top cell, with what
layout/rules.py must find on it: its exit code, the LU.b count, and the
wide-metal space count of each layer that has one (all others are zero).
"""

import klayout.db as db

# (layer, datatype) of the kit's KLayout layer table
LAYERS = {
    "Activ": (1, 0), "nSD": (7, 0), "nSD.block": (7, 21), "pSD": (14, 0),
    "NWell": (31, 0), "PWell": (46, 0), "PWell.block": (46, 21),
    "IND": (27, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}


def tie(x, y, side=1.0):
    """A substrate tie: P+ Activ in PWell, lower left corner at (x, y)."""
    return [("Activ", (x, y, x + side, y + side)),
            ("pSD", (x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2))]


def nplus(x1, y1, x2, y2):
    """N+ Activ: Activ outside pSD, under nSD."""
    return [("Activ", (x1, y1, x2, y2)),
            ("nSD", (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def pair(layer, wide, gap, run, length=None, thin=0.3):
    """A line wide um wide and length um long (default run + 2), and a line
    thin um wide at gap um beside it over run um."""
    length = run + 2.0 if length is None else length
    x = wide + gap
    return [(layer, (0.0, 0.0, wide, length)),
            (layer, (x, 1.0, x + thin, 1.0 + run))]


# name: (shapes, exit code, LU.b count, {layer: wide-space count})
CASES = {
    # LU.b: the tie's right edge is at x = 1; N+ ends at 19 um and 21 um
    "lub_19um": (tie(0, 0) + nplus(5, 0, 20, 1), 0, 0, {}),
    "lub_21um": (tie(0, 0) + nplus(5, 0, 22, 1), 1, 1, {}),
    # a 0.2 um N+ square 15 um right of and above the tie's corner is
    # 21.2 um away in a straight line, though within 20 um along each axis
    "lub_diagonal_21um": (tie(0, 0) + nplus(16, 16, 16.2, 16.2), 1, 1, {}),
    "lub_diagonal_18um": (tie(0, 0) + nplus(14, 14, 14.2, 14.2), 0, 0, {}),
    # N+ inside NWell is an NWell tie: exempt however far it is
    "lub_in_nwell": (tie(0, 0) + nplus(40, 0, 45, 1)
                     + [("NWell", (39, -1, 46, 2))], 0, 0, {}),
    # P+ Activ inside NWell is no substrate tie
    "lub_tie_in_nwell": (tie(0, 0) + [("NWell", (-1, -1, 2, 2))]
                         + nplus(5, 0, 6, 1), 1, 1, {}),
    # under PWell:block there is no PWell and so no N+ area
    "lub_pwell_block": (tie(0, 0) + nplus(40, 0, 45, 1)
                        + [("PWell.block", (39, -1, 46, 2))], 0, 0, {}),
    # N+ and no tie at all
    "lub_no_tie": (nplus(0, 0, 1, 1), 1, 1, {}),
    # two far N+ areas are two violations
    "lub_two_far": (tie(0, 0) + nplus(30, 0, 31, 1) + nplus(0, 30, 1, 31),
                    1, 2, {}),
    # metal only: no N+ area, nothing to measure, a pass
    "no_nplus": ([("Metal1", (0, 0, 1, 1))], 0, 0, {}),

    # Metal1, M1.e: 0.5 um line, neighbour at 0.21 / 0.23 um
    "m1_021_run2": (pair("Metal1", 0.5, 0.21, 2.0), 1, 0, {"Metal1": 1}),
    "m1_023_run2": (pair("Metal1", 0.5, 0.23, 2.0), 0, 0, {}),
    "m1_021_run08": (pair("Metal1", 0.5, 0.21, 0.8), 0, 0, {}),
    # the run must be more than 1 um
    "m1_021_run1": (pair("Metal1", 0.5, 0.21, 1.0), 0, 0, {}),
    "m1_021_run11": (pair("Metal1", 0.5, 0.21, 1.1), 1, 0, {"Metal1": 1}),
    # a 0.3 um line is not wider than 0.3 um
    "m1_narrow_021": (pair("Metal1", 0.3, 0.21, 5.0), 0, 0, {}),
    # two wide lines facing each other: one space
    "m1_wide_wide_021": (pair("Metal1", 0.5, 0.21, 2.0, thin=0.5), 1, 0,
                         {"Metal1": 1}),
    # a notch of one polygon: a wide arm facing its own thin arm
    "m1_notch_021": ([("Metal1", (0, 0, 0.5, 4)),
                      ("Metal1", (0.5, 0, 1.01, 0.3)),
                      ("Metal1", (0.71, 0.3, 1.01, 4))], 1, 0,
                     {"Metal1": 1}),
    # a 0.2 um line leaving a 0.5 x 0.8 um pad, a neighbour along both at
    # 0.21 um: only 0.8 um of the run is beside the wide part
    "m1_pad_flag": ([("Metal1", (0, 0, 0.8, 0.5)),
                     ("Metal1", (0.8, 0.3, 6, 0.5)),
                     ("Metal1", (0, 0.71, 6, 0.91))], 0, 0, {}),

    # Metal2 to Metal5, Mn.e: 0.24 um
    "m2_023_run2": (pair("Metal2", 0.5, 0.23, 2.0), 1, 0, {"Metal2": 1}),
    "m2_025_run2": (pair("Metal2", 0.5, 0.25, 2.0), 0, 0, {}),
    "m2_narrow_023": (pair("Metal2", 0.39, 0.23, 5.0), 0, 0, {}),
    # 0.23 um passes on Metal1, fails on Metal3, Metal4 and Metal5
    "m1_to_m5_023": (pair("Metal1", 0.5, 0.23, 2.0)
                     + pair("Metal3", 0.5, 0.23, 2.0)
                     + pair("Metal4", 0.5, 0.23, 2.0)
                     + pair("Metal5", 0.5, 0.23, 2.0), 1, 0,
                     {"Metal3": 1, "Metal4": 1, "Metal5": 1}),

    # Mn.f / M1.f: 0.6 um beside a line wider than 10 um over more than 10
    "m3_wide10_05": (pair("Metal3", 12.0, 0.5, 15.0, thin=12.0), 1, 0,
                     {"Metal3": 1}),
    "m3_wide10_06": (pair("Metal3", 12.0, 0.6, 15.0, thin=12.0), 0, 0, {}),
    "m1_wide10_05": (pair("Metal1", 12.0, 0.5, 15.0, thin=0.3), 1, 0,
                     {"Metal1": 1}),
    # exactly 10 um wide is not wider than 10 um
    "m3_exact10_05": (pair("Metal3", 10.0, 0.5, 15.0, thin=10.0), 0, 0, {}),
    "m3_wide10_05_run9": (pair("Metal3", 12.0, 0.5, 9.0, thin=12.0), 0, 0,
                          {}),
    # a 12 um line at 0.2 um over 15 um breaks Mn.e and Mn.f
    "m3_wide10_02": (pair("Metal3", 12.0, 0.2, 15.0, thin=0.3), 1, 0,
                     {"Metal3": 2}),

    # TopMetal2, TM2.bR: 5 um beside a line wider than 5 um over 50 um
    "tm2_49": (pair("TopMetal2", 6.0, 4.9, 60.0, thin=2.0), 1, 0,
               {"TopMetal2": 1}),
    "tm2_51": (pair("TopMetal2", 6.0, 5.1, 60.0, thin=2.0), 0, 0, {}),
    "tm2_49_run45": (pair("TopMetal2", 6.0, 4.9, 45.0, thin=2.0), 0, 0, {}),
    "tm2_49_ind": (pair("TopMetal2", 6.0, 4.9, 60.0, thin=2.0)
                   + [("IND", (-1, -1, 14, 64))], 0, 0, {}),

    # both rules at once
    "both": (tie(0, 0) + nplus(5, 0, 22, 1)
             + pair("Metal2", 0.5, 0.23, 2.0), 1, 1, {"Metal2": 1}),
}


def write(path, shapes, cell="top", extra_top=False):
    """Draw shapes into cell (and an empty second top cell if extra_top);
    write the GDS to path."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, (x1, y1, x2, y2) in shapes:
        li = layout.layer(*LAYERS[name])
        top.shapes(li).insert(db.DBox(x1, y1, x2, y2))
    if extra_top:
        other = layout.create_cell("other")
        other.shapes(layout.layer(*LAYERS["Metal1"])).insert(
            db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def write_hier(path, shapes, copies, pitch):
    """shapes in a child cell, placed copies times along x at pitch um
    under a top cell "top"."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("unit")
    for name, (x1, y1, x2, y2) in shapes:
        child.shapes(layout.layer(*LAYERS[name])).insert(
            db.DBox(x1, y1, x2, y2))
    for k in range(copies):
        top.insert(db.DCellInstArray(child.cell_index(),
                                     db.DTrans(k * pitch, 0)))
    layout.write(str(path))
    return path
