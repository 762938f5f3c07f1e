"""Drawing primitives on the SG13G2 kit's PCells, shared by the core's leaf cells.

Coordinates are in um. Every device is one PCell of the kit (library SG13_dev),
placed one at a time; every wire, contact and label is drawn here by hand.
"""
import klayout.db as db

DBU = 0.001

# layer, datatype of the SG13G2 GDS map
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "ThickGateOx": (44, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
    "Metal4.pin": (50, 2), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
    "Metal4.text": (50, 25),
}

# widths, spacings and enclosures of the kit's rules used below (um)
CONT = 0.16          # Cnt.a
CONT_SP = 0.18       # Cnt.b
POLY_ENC_CONT = 0.07 # Cnt.c
VIA = 0.19           # V1.a
VIA_SP = 0.22        # V1.b
M_ENC_VIA = 0.05     # M1.c1/M2.c1 on the ends


def um(v):
    return int(round(v / DBU))


class Cell:
    """One leaf cell: a klayout cell with its own drawing helpers."""

    def __init__(self, ly, name):
        self.ly = ly
        self.cell = ly.create_cell(name)
        self.name = name

    def layer(self, name):
        l, d = LAYERS[name]
        return self.ly.layer(l, d)

    # plain shapes
    def box(self, layer, x1, y1, x2, y2):
        b = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.layer(layer)).insert(b)
        return b

    def hwire(self, layer, x1, x2, y, w):
        """A horizontal wire of width w centred on y."""
        return self.box(layer, min(x1, x2), y - w / 2, max(x1, x2), y + w / 2)

    def vwire(self, layer, x, y1, y2, w):
        """A vertical wire of width w centred on x."""
        return self.box(layer, x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))

    def label(self, metal, x, y, text):
        """A port: its name on the metal's text and pin layers, at a point on that metal."""
        self.cell.shapes(self.layer(metal + ".text")).insert(db.Text(text, db.Trans(um(x), um(y))))

    def pin(self, metal, x1, y1, x2, y2, text):
        """A port drawn as a pin box with its label in the middle, on metal already drawn there."""
        self.box(metal + ".pin", x1, y1, x2, y2)
        self.label(metal, (x1 + x2) / 2, (y1 + y2) / 2, text)

    # kit PCells
    def pcell(self, name, x, y, rot=0, mirror=False, **params):
        """Place one PCell of SG13_dev at (x, y); returns the placed Instance."""
        pars = {k: v for k, v in params.items()}
        sub = self.ly.create_cell(name, "SG13_dev", pars)
        if sub is None:
            raise RuntimeError("no PCell %s in SG13_dev" % name)
        # the kit's drawing grid is 5 nm, and PCells keep their own shapes on it
        t = db.Trans(rot, mirror, 5 * round(um(x) / 5), 5 * round(um(y) / 5))
        return self.cell.insert(db.CellInstArray(sub.cell_index(), t))

    def via_stack(self, x, y, bottom, top, cols=1, rows=1):
        """The kit's via_stack PCell centred on (x, y)."""
        return self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top,
                          vn_columns=cols, vn_rows=rows,
                          vt1_columns=cols, vt1_rows=rows, vt2_columns=cols, vt2_rows=rows)

    def shapes_of(self, inst, layer):
        """Boxes of one layer of a placed instance, in this cell's coordinates (um), sorted by x."""
        li = self.layer(layer)
        out = []
        it = inst.cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_box() or s.is_polygon() or s.is_path():
                b = s.bbox().transformed(it.trans()).transformed(inst.trans)
                out.append((b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
            it.next()
        out.sort()
        return out


class Mos:
    """A MOS PCell placed with its fingers vertical (gates run in y).

    sd[k] is the k-th source/drain Metal1 strip from the left (x1, y1, x2, y2);
    even strips are one terminal and odd strips the other. gates[k] is the k-th poly finger.
    """

    def __init__(self, cell, kind, x, y, w, l, ng=1, model=None):
        params = {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}
        if model:
            params["model"] = model
        self.cell = cell
        self.kind = kind
        self.inst = cell.pcell(kind, x, y, **params)
        strips = [b for b in cell.shapes_of(self.inst, "Metal1")]
        # the PCell may draw a strip twice (drawing and pin); keep distinct ones
        uniq = []
        for b in strips:
            if b not in uniq:
                uniq.append(b)
        self.sd = uniq
        polys = []
        for b in cell.shapes_of(self.inst, "GatPoly"):
            if b not in polys:
                polys.append(b)
        self.gates = polys
        bb = self.inst.bbox()
        self.bbox = (bb.left * DBU, bb.bottom * DBU, bb.right * DBU, bb.top * DBU)
        act = cell.shapes_of(self.inst, "Activ")
        self.active = max(act, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))

    def gate_strap(self, side="top", ext=0.0):
        """Join every poly finger by a poly bar beyond the active on one side, with one
        contact per finger and a Metal1 bar over them; returns the Metal1 bar (x1, y1, x2, y2)."""
        c = self.cell
        g0, g1 = self.gates[0], self.gates[-1]
        bar_h = CONT + 2 * POLY_ENC_CONT   # 0.30
        # clear of the source and drain metal by M1.b, where the poly end is shorter
        if side == "top":
            y0 = max(max(g[3] for g in self.gates), max(b[3] for b in self.sd) + 0.18) + ext
            ylo, yhi = y0 - 0.0, y0 + bar_h
        else:
            y0 = min(min(g[1] for g in self.gates), min(b[1] for b in self.sd) - 0.18) - ext
            ylo, yhi = y0 - bar_h, y0
        # poly: extend each finger to the bar, then the bar
        for g in self.gates:
            if side == "top":
                c.box("GatPoly", g[0], g[3] - 0.01, g[2], yhi)
            else:
                c.box("GatPoly", g[0], ylo, g[2], g[1] + 0.01)
        xcs = [(g[0] + g[2]) / 2 for g in self.gates]
        xl = min(g0[0], xcs[0] - bar_h / 2)
        xr = max(g1[2], xcs[-1] + bar_h / 2)
        c.box("GatPoly", xl, ylo, xr, yhi)
        yc = (ylo + yhi) / 2
        for g in self.gates:
            xc = (g[0] + g[2]) / 2
            c.box("Cont", xc - CONT / 2, yc - CONT / 2, xc + CONT / 2, yc + CONT / 2)
        m1 = (xl, ylo, xr, yhi)
        c.box("Metal1", *m1)
        return m1
