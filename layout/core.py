#!/usr/bin/env python3
"""Draws trabrok_core (ip/trabrok_core.sp and ip/trabrok_core_array.sp) and
writes build/layout/trabrok_core.gds.

The devices and their nets come from the schematic; this script chooses where
each goes. Blocks stand in one row, left to right: the mirror's degeneration,
the PTAT leg's degeneration and emitter resistor, the divider, the MOS devices,
the npn array, the R1/R2 unit array with the trim segments, and the trim
switches. Each block brings its nets up on Metal3 stubs to Metal4 trunks in a
channel above the row; the npn array's stubs are straps that start at their
lowest unit and run up over the array (npn_array says why).

    $PYTHON_EXE layout/core.py [-o build/layout/trabrok_core.gds]
"""

import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [HERE, os.path.join(ROOT, "scripts")]

from draw import Canvas, Mos, WIRE  # noqa: E402
from core_array import places  # noqa: E402

# Unit resistors of each rppd family (w, l in um). The schematic must use the same.
R12_UNIT = (2.0, 4.26)       # R1, R2 and the trim segments
DIV_UNIT = (2.0, 16.0)       # the divider Ra, Rb
DEG_UNIT = (2.0, 208.0)      # the mirror's source degeneration
LEG_UNIT = (1.0, 110.0)      # the PTAT leg's source degeneration
R3_UNIT = (0.5, 160.0)       # the PTAT leg's emitter resistor
R_GAP = 0.9                  # poly to poly between neighbouring units

# npn array: one unit every NPN_PX x NPN_PY um, with a p+ substrate tie between columns
NPN_PX = 7.6
NPN_PY = 7.8
TRACK = 0.70                 # pitch of the Metal2 tracks in a resistor block's channel
BLOCK_GAP = 4.0

PORTS = "vfb vb out1 c1 c2 vcas nbias pbias en enb tb0 tb1 tb2 tb3 tb4 vdda vssa".split()


def read_schematic(path):
    """{instance: (nodes, model, {param: value})} of the subcircuit's devices."""
    devices = {}
    for line in open(path):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0].lower()] = (plain[:-1], plain[-1], params)
    return devices


def microns(value):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", value)
    return float(match[1]) * (1 if match[2] else 1e6)


# --- the npn array ---------------------------------------------------------------

NPN_NETS = {"q1": ("c1", "vb", "e1"), "q2": ("c2", "vb", "e2"), "q3": ("c3", "vb", "e3"),
            "dummy": ("dum", "dum", "vssa")}
# Where a unit's terminals go, from its centre (the npn13G2 cell: collector bar
# on Metal1 above the emitter, base bar below, emitter pad on Metal2).
ROW_C = 2.4         # a row's collector track on Metal2, above the units
ROW_B = -2.4        # a row's base track on Metal2, below them: 3.0 um from the next row's collector track
DUM_Y = 1.75        # a dummy's collector and base vias, just clear of its own bars
# Metal3 straps of a column, from its centre: two over the emitter pad (a Via2
# reaches either), then collector and base slots 1.5 to 3 um out, clear of the
# ties; each slot of a column carries one net, from its lowest contact up.
SLOTS = {"e": (-0.5, 0.5), "c": (2.0, 3.0), "b": (-2.0, -3.0)}
COLUMN_C = {"q1"}   # units whose collector goes straight up to its column's strap, with no row track
TIE_X = NPN_PX / 2  # the substrate ties sit halfway between columns


def strap_columns(segments, free, mirror):
    """Columns that reach every segment (a set of columns), taken in mirror pairs
    (mirror None: one at a time) so that the wiring of one side of the array is
    that of the other."""
    chosen, open_ = [], list(segments)
    while open_:
        best = None
        for col in free:
            pair = {col, mirror(col) if mirror else col} & set(free)
            if col not in pair:
                continue
            reach = sum(1 for seg in open_ if seg & pair)
            if best is None or reach / len(pair) > best[0] or \
                    (reach / len(pair) == best[0] and min(pair) < min(best[1])):
                best = (reach / len(pair), pair)
        if best is None or best[0] == 0:
            raise RuntimeError(f"no strap column reaches the segments {open_}")
        chosen += sorted(best[1])
        free = [col for col in free if col not in best[1]]
        open_ = [seg for seg in open_ if not seg & best[1]]
    return sorted(chosen)


def npn_array(canvas, x0, ytop):
    """The unit array as scripts/core_array.py places it, its top at ytop. Returns its right edge.

    Every net of the array reaches the channel on Metal3 straps that run up
    over the units, one x for each (SLOTS: Q1's and Q2's emitters over the
    unit's pad, collectors right of it, bases left), so no net runs the
    array's length to a bus at its side. A row holds only short Metal2
    tracks, each spanning only its own net's units: Q2's collectors and the
    bases 3 um apart, and the emitters on the row's centre line from pad to
    pad. Q1's units are too sparse for rows: each goes straight up to its
    column's straps. The dummies are wired as diodes to the ring around the
    array, outside every row, so the dummy net runs beside no signal track.
    The loop feels Q2's collector most (its wiring to vssa), then the base
    and Q2's emitter: these get the fewest and shortest tracks.

    Matching: each emitter, Q1's and Q2's alike, enters a Metal3 strap of the
    same width through a Via2 on its own pad (Q2's after a run of its row's
    centre line), the straps of both sit in mirror-image columns, and every
    strap ends on the channel's trunk: at 0.3 uA a Q1 unit and 0.04 uA a Q2
    unit, the drop along a strap is some tens of uV, alike for both sides,
    against a delta-VBE of some 60 mV.
    """
    units = list(places())
    rows = sorted({row for row, _, _ in units})
    cols = sorted({col for _, col, _ in units})
    y0 = ytop - 4.2 - (rows[-1] - rows[0]) * NPN_PY
    unit = canvas.pcell("npn13G2", Nx=1)
    xs = {col: x0 + (col - cols[0]) * NPN_PX for col in cols}
    ys = {row: y0 + (rows[-1] - row) * NPN_PY for row in rows}
    left, right = xs[cols[0]] - NPN_PX / 2, xs[cols[-1]] + NPN_PX / 2
    bottom, top = ys[rows[-1]] - 4.2, ys[rows[0]] + 4.2
    kind_at = {(row, col): kind for row, col, kind in units}

    # Common centroid: Q1's units sit on a regular sub-grid spread through Q2's,
    # so that both see the same mean of any linear gradient; the ring of dummies
    # gives every active unit the same neighbours on all four sides.
    for row, col, kind in units:
        canvas.place(unit, xs[col], ys[row])

    # A p+ substrate tie between every two columns: each emitter and collector is
    # within 4 um of one (LU.b asks 20), and every unit sees the same surroundings.
    for k in range(len(cols) + 1):
        x = left + k * NPN_PX
        canvas.tie_strip(x - 0.25, bottom, x + 0.25, top - 0.3, "p")
        # the tie's implant reaches the units' pSD rings, leaving no narrow gap
        canvas.box("psd", x - NPN_PX / 2 + 3.34, bottom - 0.04, x + NPN_PX / 2 - 3.34, top - 0.26)
    canvas.box("metal1", left - 0.15, top - 0.6, right + 0.15, top - 0.3)

    def m2_h(y, xa, xb):
        canvas.box("metal2", min(xa, xb) - 0.16, y - WIRE / 2, max(xa, xb) + 0.16, y + WIRE / 2)

    def m2_v(x, ya, yb):
        canvas.box("metal2", x - WIRE / 2, min(ya, yb) - 0.16, x + WIRE / 2, max(ya, yb) + 0.16)

    def riser(x, y, to):
        """Metal1 from a unit's collector (to > 0) or base bar to a Via1 at y + to."""
        if to > 0:
            canvas.box("metal1", x - 0.15, y + 1.05, x + 0.15, y + to + 0.16)
        else:
            canvas.box("metal1", x - 0.15, y + to - 0.16, x + 0.15, y - 1.05)
        canvas.via(1, x, y + to)

    # --- the dummies: diodes on the ring, emitters on the nearest tie --------
    full = [row for row in rows if all(kind_at.get((row, col)) in ("dummy", None) for col in cols)]
    for row, col, kind in units:
        if kind != "dummy":
            continue
        x, y = xs[col], ys[row]
        side = -1 if col == cols[-1] else 1       # the diode's loop; the emitter leaves on the other side
        riser(x, y, DUM_Y)
        riser(x, y, -DUM_Y)
        m2_h(y + DUM_Y, x, x + side * 1.6)
        m2_h(y - DUM_Y, x, x + side * 1.6)
        reach = y + DUM_Y
        if col not in (cols[0], cols[-1]) and row not in full:
            # a dummy at a row's end joins the ring row above it
            reach = ys[max(r for r in full if r < row)] - DUM_Y
        m2_v(x + side * 1.6, y - DUM_Y, reach)
        m2_h(y, x, x - side * TIE_X)
        canvas.via(1, x - side * TIE_X, y)
    for col, side in ((cols[0], 1), (cols[-1], -1)):
        ring = [ys[row] for row in rows if kind_at.get((row, col)) == "dummy"]
        m2_v(xs[col] + side * 1.6, min(ring) - DUM_Y, max(ring) + DUM_Y)
    for row in full:
        ring = [xs[col] for col in cols if kind_at.get((row, col)) == "dummy"]
        y = ys[row] + (DUM_Y if row == rows[0] else -DUM_Y)
        m2_h(y, min(ring), max(ring))
    dum_x = canvas.free_x([xs[cols[0]] + 0.1 * k for k in range(20)])
    canvas.stub("dum", dum_x, ys[rows[0]] + DUM_Y, 2)

    # --- active units: contacts, row tracks and the straps' places ---------------
    contacts = {}       # (col, x offset): {net: [y of a Via2 onto the strap]}
    rowtracks = {}      # (net, y): [x]
    segments = {}       # net: [set of columns of one emitter segment]
    for row in rows:
        y = ys[row]
        members = sorted((col, kind) for r, col, kind in units if r == row and kind != "dummy")
        run = []
        for k, (col, kind) in enumerate(members):
            x = xs[col]
            c, b, e = NPN_NETS[kind]
            riser(x, y, ROW_B)
            rowtracks.setdefault((b, y + ROW_B), []).append(x)
            if kind in COLUMN_C:
                # Metal1 from the collector bar to a Via1-Via2 stack on the column's strap
                cx = x + SLOTS["c"][0]
                canvas.box("metal1", x + 0.8, y + 1.01, cx + 0.15, y + 1.25)
                canvas.via(1, cx, y + 1.13)
                contacts.setdefault((col, SLOTS["c"][0]), {}).setdefault(c, []).append(y + 1.13)
            else:
                riser(x, y, ROW_C)
                rowtracks.setdefault((c, y + ROW_C), []).append(x)
            # emitters: a centre-line segment through neighbouring pads of one net
            if run and (members[k - 1][0] != col - 1 or members[k - 1][1] != kind):
                segments.setdefault(NPN_NETS[members[k - 1][1]][2], []).append((row, run))
                run = []
            run.append(col)
        if run:
            segments.setdefault(NPN_NETS[members[-1][1]][2], []).append((row, run))
    for net, segs in segments.items():
        for row, run in segs:
            if len(run) > 1:
                m2_h(ys[row], xs[run[0]], xs[run[-1]])

    # Emitter straps: each segment of a net meets one; Q1's and Q2's columns in
    # mirror pairs, each net on its own slot over the pads; the PTAT leg's
    # strap takes a slot left free.
    mirror = lambda col: cols[0] + cols[-1] - col
    owner = {}          # (col, x offset): net

    def free_slot(col, kind):
        return next((dx for dx in SLOTS[kind] if (col, dx) not in owner), None)

    pinned = {"e1": SLOTS["e"][0], "e2": SLOTS["e"][1]}
    for net in sorted(segments, key=lambda n: (n not in pinned, n)):
        segs = segments[net]
        if net in pinned:
            free = [col for col in cols[1:-1] if (col, pinned[net]) not in owner]
        else:
            free = [col for col in cols[1:-1] if free_slot(col, "e") is not None]
        chosen = strap_columns([set(run) for _, run in segs], free,
                               mirror if net in pinned else None)
        for col in chosen:
            dx = pinned.get(net, free_slot(col, "e"))
            owner[col, dx] = net
            for row, run in segs:
                if col in run:
                    contacts.setdefault((col, dx), {}).setdefault(net, []).append(ys[row])
    for (col, dx), nets in list(contacts.items()):
        owner.setdefault((col, dx), next(iter(nets)))
    # Row tracks: one strap each for the collector and base rows, in the first
    # column with a free slot, so that the channel's trunk stays short.
    for net in sorted({net for net, _ in rowtracks}):
        kind = "b" if net == "vb" else "c"
        col, dx = next((col, free_slot(col, kind)) for col in cols[1:-1]
                       if free_slot(col, kind) is not None)
        owner[col, dx] = net
        sx = xs[col] + dx
        for (n, ty), pins in rowtracks.items():
            if n == net:
                pins.append(sx)
                contacts.setdefault((col, dx), {}).setdefault(net, []).append(ty)
    for (net, ty), pins in rowtracks.items():
        m2_h(ty, min(pins), max(pins))

    # The straps: a Via2 at every contact, Metal3 from the lowest up to the channel.
    for (col, dx), nets in sorted(contacts.items()):
        if len(nets) != 1:
            raise RuntimeError(f"strap {dx:+} of column {col} has more than one net: {sorted(nets)}")
        (net, points), = nets.items()
        x = xs[col] + dx
        for y in points:
            canvas.via(2, x, y)
        canvas.stub(net, x, min(points), 3)
    # the substrate ties' rail
    canvas.stub("vssa", canvas.free_x([left + 1.0 + 0.1 * k for k in range(400)]), top - 0.45, 1)
    return right + 1.0


# --- resistor arrays ---------------------------------------------------------------

def resistor_block(canvas, x0, ytop, unit, order, devices, outside):
    """Units of one size side by side, each on its own column, in the order
    given ("dummy" for an end dummy tied to vssa), the top channel's last track
    just under ytop. Returns the right edge."""
    w, l = unit
    cell = canvas.pcell("rppd", w=f"{w:g}u", l=f"{l:g}u")
    pitch = w + R_GAP
    side_of = {}
    pins = {}       # (net, side): [x]
    for k, name in enumerate(order):
        cx = x0 + k * pitch + w / 2
        if name == "dummy":
            ends = ("vssa", "vssa")
        else:
            nodes, model, params = devices[name]
            DRAWN.append(name)
            if model != "rppd" or (microns(params["w"]), microns(params["l"])) != unit:
                raise RuntimeError(f"{name} is not an rppd unit of {unit}: {model} {params}")
            a, b = nodes[0], nodes[1]
            # each net keeps to one side where it can: chains fold without crossing
            if side_of.get(a) == "bottom" or side_of.get(b) == "top":
                a, b = b, a
            ends = (a, b)
            side_of.setdefault(a, "top")
            side_of.setdefault(b, "bottom")
        pins.setdefault((ends[0], "top"), []).append(cx)
        pins.setdefault((ends[1], "bottom"), []).append(cx)

    both = {net for net, side in pins if (net, "top") in pins and (net, "bottom") in pins}
    stubs = {}
    for (net, side), xs in sorted(pins.items(), key=lambda item: min(item[1])):
        if net in outside or net in both:
            middle = (min(xs) + max(xs)) / 2
            near = sorted((x0 + 0.1 * k for k in range(-40, int(len(order) * pitch * 10) + 40)),
                          key=lambda x: abs(x - middle))
            stubs[net, side] = canvas.free_x(near)
            canvas.taken.append(stubs[net, side])
    # left-edge track assignment in each channel
    tracks = {}
    for side in ("top", "bottom"):
        ends = []
        for (net, s), xs in sorted(pins.items(), key=lambda item: min(item[1] + [stubs.get(item[0], 1e9)])):
            if s != side:
                continue
            span = xs + ([stubs[net, s]] if (net, s) in stubs else [])
            lo, hi = min(span), max(span)
            for k, end in enumerate(ends):
                if end + 0.8 < lo:
                    ends[k] = hi
                    tracks[net, s] = k
                    break
            else:
                ends.append(hi)
                tracks[net, s] = len(ends) - 1
    top_tracks = 1 + max([k for (_, s), k in tracks.items() if s == "top"], default=0)
    y0 = ytop - (l + 1.1 + TRACK * top_tracks)
    for k in range(len(order)):
        canvas.place(cell, x0 + k * pitch, y0)
    for (net, side), xs in pins.items():
        k = tracks[net, side]
        ty = (y0 + l + 1.10 + TRACK * k) if side == "top" else (y0 - 1.10 - TRACK * k)
        span = xs + ([stubs[net, side]] if (net, side) in stubs else [])
        canvas.box("metal2", min(span) - 0.16, ty - WIRE / 2, max(span) + 0.16, ty + WIRE / 2)
        canvas.label(2, net, min(span), ty)
        for x in xs:
            pad = (y0 + l + 0.28) if side == "top" else (y0 - 0.28)
            canvas.box("metal1", x - 0.15, min(pad, ty), x + 0.15, max(pad, ty))
            canvas.via(1, x, ty)
        if (net, side) in stubs:
            sx = stubs[net, side]
            canvas.taken.remove(sx)
            canvas.stub(net, sx, ty, 2)
    return x0 + len(order) * pitch - R_GAP + BLOCK_GAP


# --- MOS devices -------------------------------------------------------------------

DRAWN = []


def mos(canvas, devices, name, x, ytop, w=None, ng=None, tab=3.0):
    """A device of the schematic, its top at ytop."""
    nodes, model, params = devices[name]
    DRAWN.append(name)
    d, g, s, b = nodes
    width = w if w is not None else microns(params["w"])
    fingers = ng if ng is not None else int(params.get("ng", 1))
    y = ytop - Mos.height(width, fingers)
    return Mos(canvas, name, model, width, microns(params["l"]), fingers, x, y, d, g, s, b, tab)


def mos_row(canvas, devices, x0, ytop, names, gap=2.6, tab=3.0):
    """Devices left to right, tops at ytop; ("xmm1", w, ng) draws a part of a
    device. Returns the right edge and the lowest bottom."""
    x, bottom = x0, ytop
    for entry in names:
        name, w, ng = entry if isinstance(entry, tuple) else (entry, None, None)
        device = mos(canvas, devices, name, x, ytop, w, ng, tab)
        x, bottom = device.x2 + gap, min(bottom, device.y1)
    return x, bottom


# --- channel ---------------------------------------------------------------------

def channel(canvas, y0):
    """One Metal4 trunk for each net with stubs; the stubs rise to it on Metal3."""
    nets = {}
    for net, x, y, _ in canvas.stubs:
        nets.setdefault(net, []).append((x, y))
    order = sorted(nets, key=lambda net: (net in ("vdda", "vssa"), net))
    trunks, y = {}, y0
    for net in order:
        power = net in ("vdda", "vssa")
        width = 1.0 if power else WIRE
        y += (1.2 + width / 2) if power else 0.9
        trunks[net] = (y, width)
        y += width / 2
    for net, points in nets.items():
        ty, width = trunks[net]
        xs = [x for x, _ in points]
        lo, hi = min(xs) - 0.3, max(max(xs) + 0.3, min(xs) + 3.0)
        canvas.box("metal4", lo, ty - width / 2, hi, ty + width / 2)
        for x, start in points:
            canvas.box("metal3", x - WIRE / 2, start, x + WIRE / 2, ty + 0.16)
            canvas.via(3, x, ty)
        canvas.label(4, net, lo + 0.5, ty)
    missing = [port for port in PORTS if port not in nets]
    if missing:
        raise RuntimeError(f"ports with no stub: {missing}")
    return y


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--out", default=os.path.join(ROOT, "build", "layout", "trabrok_core.gds"))
    args = parser.parse_args()
    devices = read_schematic(os.path.join(ROOT, "ip", "trabrok_core.sp"))
    canvas = Canvas("trabrok_core")

    def outside_of(names):
        """Nets of these devices that other devices or the ports also use."""
        mine = {net for name in names if name != "dummy" for net in devices[name][0][:2]}
        others = {net for name, (nodes, model, _) in devices.items() if name not in names
                  for net in nodes}
        array = {"c1", "c2", "c3", "vb", "e1", "e2", "e3", "dum", "vssa"}
        return {net for net in mine if net in others or net in PORTS or net in array} | {"vssa"}

    # Every block hangs from y = 0, under the channel, so that its stubs are short.
    x = 0.0

    def named(pattern):
        """The schematic's devices whose names match, in their numeric order."""
        found = [name for name in devices if re.fullmatch(pattern, name)]
        return sorted(found, key=lambda name: [int(t) if t.isdigit() else t
                                               for t in re.split(r"(\d+)", name)])

    # Mirror degeneration: rd1 and rd2 side by side, a dummy at each end; the
    # PTAT leg's copies in a block of their own size.
    deg = ["dummy", "xrd1", "xrd2", "dummy"]
    x = resistor_block(canvas, x, 0.0, DEG_UNIT, deg, devices, outside_of(deg))
    leg = ["dummy", "xrd3a", "xrd3b", "xrd4b", "xrd4a", "dummy"]
    x = resistor_block(canvas, x, 0.0, LEG_UNIT, leg, devices, outside_of(leg))
    r3 = ["dummy", "xr3", "dummy"]
    x = resistor_block(canvas, x, 0.0, R3_UNIT, r3, devices, outside_of(r3))

    # Divider: Ra's units spread evenly through Rb's (one in four), so that the
    # ratio 1 + Ra/Rb follows no gradient; a dummy at each end.
    ra = named(r"xra\d+")
    rb = named(r"xrb\d+")
    div = []
    for k in range(len(ra) + len(rb)):
        div.append(ra.pop(0) if k % 4 == 2 and ra else rb.pop(0))
    div = ["dummy"] + div + ["dummy"]
    x = resistor_block(canvas, x, 0.0, DIV_UNIT, div, devices, outside_of(div))

    # MOS devices, the cascodes next to the npn array. The mirror is
    # interdigitated: xmm1 in two halves around xmm2, so that a gradient across
    # the pair moves both alike; each half sits in its own well, since each
    # device's body is its own source.
    x1 = x
    x, bottom = mos_row(canvas, devices, x1, 0.0, [
        "xpd1", "xpd2", "xpd3", "xpd4", "xpd5", "xpd6", "xmp3", "xmp4", "xmnb",
        ("xmm1", 16.0, 1), "xmm2", ("xmm1", 16.0, 1), "xmc3", "xmc1", "xmc2"])
    # the long trickle devices under that row; their gate tabs reach past its stubs
    xa, bottom = mos_row(canvas, devices, x1, bottom - 1.0, ["xmtd"], tab=8.0)
    xb, bottom = mos_row(canvas, devices, x1, bottom - 1.0, ["xmtc"], tab=8.0)
    x = max(x, xa, xb) + BLOCK_GAP

    x = npn_array(canvas, x + 10.0, 0.0) + BLOCK_GAP

    # R1 and R2: R1's units spread through R2's (one in four), so that the
    # PTAT gain R2/R1 follows no gradient; the trim segments follow, beside
    # their switches; a dummy at each end.
    r1 = named(r"xr1[a-z]")
    r2 = named(r"xr2_\d+[a-z]?")
    trim = named(r"xr2_t4[a-z]?") + named(r"xr2_t3[a-z]?") + named(r"xr2_t2[a-z]?") + \
        named(r"xr2_t1[a-z]?") + named(r"xr2_t0[a-z]?")
    r12 = []
    for k in range(len(r1) + len(r2)):
        r12.append(r1.pop(0) if k % 4 == 1 and r1 else r2.pop(0))
    r12 = ["dummy"] + r12 + trim + ["dummy"]
    x = resistor_block(canvas, x, 0.0, R12_UNIT, r12, devices, outside_of(r12))

    # Trim switches beside the trim segments, xs4 at the top.
    y = 0.0
    for name in ("xs4", "xs3", "xs2", "xs1", "xs0"):
        y = mos(canvas, devices, name, x, y, tab=5.0).y1 - 1.0

    wanted = {name for name in devices if name not in ("xarr", "xw")}
    if sorted(wanted) != sorted(set(DRAWN)):
        raise RuntimeError(f"devices not drawn: {sorted(wanted - set(DRAWN))}; "
                           f"not in the schematic: {sorted(set(DRAWN) - wanted)}")
    channel(canvas, 2.0)
    canvas.write(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
