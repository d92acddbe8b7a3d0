"""Drawing helpers for the core's layout: the kit's layers and PCells, vias,
substrate and well ties, a MOS device with its terminals strapped to bars,
and the stubs that take a terminal up to the routing channel.

Metal use, the same in every block: Metal1 and Metal2 inside a block,
Metal3 only for vertical stubs (one x for each, never shared; a stub may start
deep in its block and gather the net on its way up, as the npn array's straps
do), Metal4 only for the horizontal trunks of the channel above the blocks.
"""

import os
import sys

KLAYOUT_TECH = os.environ.get("KLAYOUT_PATH") or os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
_PY = os.path.join(KLAYOUT_TECH, "python")
sys.path[:0] = [_PY, os.path.join(_PY, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's SG13_dev library)

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "tgo": (44, 0), "via3": (49, 0), "metal4": (50, 0), "metal4_label": (50, 25),
}

# Minimum sizes of the kit's rules, with a little room.
CONT = 0.16
CONT_SPACE = 0.20
VIA = 0.19
WIRE = 0.30         # signal width on every metal; at most 0.3 um keeps clear of the wide-metal rules
PAD_LONG = 0.48     # a via's pad on Metal2 to Metal4: WIRE x PAD_LONG holds the least area, 0.144 um2
STUB_PITCH = 1.00   # least distance between two stubs' centres: 0.7 um of space keeps their coupling low


def um(value):
    return int(round(value * 1000))


class Canvas:
    """The top cell, its shapes, the kit's PCells and the stubs taken so far."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.cells = {}
        self.stubs = []     # (net, x, y, from_layer)
        self.taken = []     # x of every stub

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def rect(self, layer, x, y, w, h):
        """A box of w x h centred on (x, y)."""
        self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def label(self, metal, net, x, y):
        """The net's name on a metal's label layer, so that the extracted netlist keeps it."""
        self.top.shapes(self.layout.layer(LAYERS[f"metal{metal}"][0], 25)).insert(
            db.Text(net, db.Trans(um(x), um(y))))

    def text(self, layer, string, x, y):
        self.top.shapes(self.index[layer]).insert(db.Text(string, db.Trans(um(x), um(y))))

    def pcell(self, name, **params):
        """One kit PCell for each set of parameters, made once."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.Trans(rotation, mirror, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return trans

    def shapes_of(self, cell, layer):
        """Merged boxes of a layer in a cell, in um."""
        region = db.Region(cell.begin_shapes_rec(self.index[layer]))
        region.merge()
        return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                      for box in (polygon.bbox() for polygon in region.each()))

    # --- contacts and vias --------------------------------------------------
    def via(self, level, x, y):
        """Via1 (level 1), Via2 or Via3 at (x, y) with metal pads below and above.
        Pads are WIRE wide along the metal's own direction (Metal2 and Metal4
        run across, Metal3 up), and long enough for the least area; Metal1's is
        square."""
        self.rect(f"via{level}", x, y, VIA, VIA)
        for metal in (level, level + 1):
            if metal == 1:
                self.rect("metal1", x, y, WIRE, WIRE)
            elif metal == 3:
                self.rect("metal3", x, y, WIRE, PAD_LONG)
            else:
                self.rect(f"metal{metal}", x, y, PAD_LONG, WIRE)

    def stack(self, x, y, low, high):
        """Vias from metal `low` up to metal `high` at one point."""
        for level in range(low, high):
            self.via(level, x, y)

    # --- stubs: a terminal taken up to its trunk ---------------------------
    def free_x(self, candidates):
        """The first candidate x at least STUB_PITCH from every stub taken so far."""
        for x in candidates:
            if all(abs(x - other) >= STUB_PITCH - 1e-6 for other in self.taken):
                return x
        raise RuntimeError("no free x for a stub among %d candidates" % len(candidates))

    def stub(self, net, x, y, layer):
        """A stub of `net` that starts on metal `layer` (1 to 3) at (x, y)."""
        if any(abs(x - other) < STUB_PITCH - 1e-6 for other in self.taken):
            raise RuntimeError(f"stub of {net} at x = {x:.3f} is too close to another")
        self.taken.append(x)
        self.stubs.append((net, x, y, layer))
        if layer < 3:
            self.stack(x, y, layer, 3)

    # --- ties -----------------------------------------------------------------
    def tie_strip(self, x1, y1, x2, y2, kind):
        """A substrate tie (kind 'p': p+ outside any well) or a well tie ('n': n+
        in the well) along a box, with contacts every 0.5 um and Metal1 over it.
        Returns the Metal1 box."""
        horizontal = (x2 - x1) >= (y2 - y1)
        self.box("activ", x1, y1, x2, y2)
        self.box("psd" if kind == "p" else "nsd", x1 - 0.04, y1 - 0.04, x2 + 0.04, y2 + 0.04)
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = max(1, int((length - 0.14 - CONT) / (CONT + CONT_SPACE)) + 1)
        start = ((x1 if horizontal else y1) + (length - (count * CONT + (count - 1) * CONT_SPACE)) / 2
                 + CONT / 2)
        for k in range(count):
            at = start + k * (CONT + CONT_SPACE)
            if horizontal:
                self.rect("cont", at, (y1 + y2) / 2, CONT, CONT)
            else:
                self.rect("cont", (x1 + x2) / 2, at, CONT, CONT)
        if horizontal:
            box = (x1 + 0.02, (y1 + y2) / 2 - WIRE / 2, x2 - 0.02, (y1 + y2) / 2 + WIRE / 2)
        else:
            box = ((x1 + x2) / 2 - WIRE / 2, y1 + 0.02, (x1 + x2) / 2 + WIRE / 2, y2 - 0.02)
        self.box("metal1", *box)
        return box

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)


class Mos:
    """A kit MOS PCell with its terminals brought out.

    Odd diffusion strips are strapped to a Metal1 bar above the device (terminal
    `top`), even strips to a bar below it (`bottom`); the gate fingers are joined
    by a poly strap above the diffusion, with a contact on a tab to the right.
    A PMOS sits in its own NWell with an n+ tie under the bottom bar; an NMOS
    has a p+ substrate tie there. The tie's Metal1 joins the bottom bar when
    the body is the bottom terminal's net."""

    @staticmethod
    def height(w, ng):
        """From the device's lowest shape (its well or tie) to the room above its top bar."""
        return w / ng + 4.35

    def __init__(self, canvas, name, model, w, l, ng, x, y, top, gate, bottom, body, tab=3.0):
        self.name, self.model = name, model
        pcell = "pmosHV" if model == "sg13_hv_pmos" else "nmosHV"
        finger = w / ng
        cell = canvas.pcell(pcell, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        strips = canvas.shapes_of(cell, "metal1")
        poly = canvas.shapes_of(cell, "gatpoly")
        active = canvas.shapes_of(cell, "activ")[0]
        # the diffusion's lower left corner: the well and the tie stay above y
        ox, oy = x + 0.9, y + 2.7
        canvas.place(cell, ox, oy)
        right = ox + active[2]
        height = finger
        self.x1, self.y1 = x, y
        top_bar = oy + height + 0.75
        bottom_bar = oy - 0.75
        tops = [s for k, s in enumerate(strips) if k % 2 == 1]
        bottoms = [s for k, s in enumerate(strips) if k % 2 == 0]
        for s in tops:
            canvas.box("metal1", ox + s[0], oy, ox + s[2], top_bar)
        for s in bottoms:
            canvas.box("metal1", ox + s[0], bottom_bar, ox + s[2], oy + height)
        # bars run over the gate's tab too, so that every terminal has room for a stub
        tab_end = right + tab
        tb = (ox - 0.3, top_bar, tab_end, top_bar + WIRE)
        bb = (ox - 0.3, bottom_bar - WIRE, tab_end, bottom_bar)
        canvas.box("metal1", *tb)
        canvas.box("metal1", *bb)
        # gate strap and its contact tab to the right of the diffusion
        strap_y1, strap_y2 = oy + height + 0.10, oy + height + 0.42
        first = min(p[0] for p in poly)
        canvas.box("gatpoly", ox + first, strap_y1, right + 0.60, strap_y2)
        for p in poly:
            canvas.box("gatpoly", ox + p[0], oy + height, ox + p[2], strap_y2)
        gx, gy = right + 0.42, (strap_y1 + strap_y2) / 2
        canvas.rect("gatpoly", gx, gy, 0.36, 0.36)
        canvas.rect("cont", gx, gy, CONT, CONT)
        # the gate's Metal1 tab runs right, so that its stub can find a free x
        canvas.box("metal1", gx - 0.15, gy - 0.15, tab_end, gy + 0.15)
        # tie below the bottom bar
        tie_y2 = bottom_bar - WIRE - 0.30
        tie_y1 = tie_y2 - 0.36
        tie = canvas.tie_strip(ox - 0.1, tie_y1, tab_end, tie_y2, "n" if pcell == "pmosHV" else "p")
        if body == bottom:
            for s in (bottoms[0], bottoms[-1]):
                canvas.box("metal1", ox + s[0], tie[1], ox + s[2], bottom_bar)
        self.x2 = tab_end + 0.8
        self.y2 = top_bar + WIRE + 0.6
        if pcell == "pmosHV":
            canvas.box("nwell", ox - 0.8, tie_y1 - 0.75, tab_end + 0.75, self.y2 - 0.25)
        canvas.box("tgo", ox - 0.8, tie_y1 - 0.75, tab_end + 0.75, self.y2 - 0.25)
        self.y1 = tie_y1 - 0.75 - 0.3
        # stubs: each terminal takes the first free x along its bar or tab
        along = lambda a, b: [a + 0.1 * k for k in range(int((b - a) / 0.1) + 1)]
        canvas.stub(top, canvas.free_x(along(tb[0] + 0.2, tb[2] - 0.2)), (tb[1] + tb[3]) / 2, 1)
        canvas.stub(bottom, canvas.free_x(along(bb[0] + 0.2, bb[2] - 0.2)), (bb[1] + bb[3]) / 2, 1)
        canvas.stub(gate, canvas.free_x(along(gx + 0.3, tab_end - 0.2)), gy, 1)
        if body != bottom:
            canvas.stub(body, canvas.free_x(along(tie[0] + 0.2, tie[2] - 0.2)), (tie[1] + tie[3]) / 2, 1)
