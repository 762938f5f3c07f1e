import kit
from kit import Cell, Mos

RING = 0.30          # tap ring width, activ and metal1
RAIL_EXTRA = 0.20    # supply side of an ntap ring widened outwards on metal1
RING_CLEAR = 0.25    # column to the inner edge of its rings
COLUMN_GAP = 0.24    # active to active between columns
BAR_CLEAR = 0.66     # gate end, contacted poly bar and M1.b to the ring
END_CLEAR = 0.45     # pmos pSD end and pSD.d1 to the ring
PSD_SIDE = 0.18      # pmos PCell pSD beyond the active sides
ACT_ENC = 0.07       # Cnt.c
SIGNAL = 0.30        # metal2 signal width
STRAP = 0.60         # metal2 gate output strap width
WIDE_SPACE = 0.24    # M2.e, next to a wide strap
PSD_ENC = 0.03       # pSD.c1
CONT_PITCH = kit.CONT + kit.CONT_SP
VIA_PITCH = kit.VIA + kit.VIA_SP
VIA_PAD = kit.VIA + 2 * kit.M_ENC_VIA
WELL_SPACE = 1.80    # NW.b1, wells on different nets
TGO_ENC = 0.27       # TGO.a
GRID = 0.005

# rules that differ between thin and thick oxide groups
THIN = {"nmos": "nmos", "pmos": "pmos", "ln": 0.13, "lp": 0.13,
        "psd_end": 0.30,     # pmos PCell pSD beyond the active ends
        "well_enc": 0.24,    # NW.e
        "well_tap": 0.24,    # NW.f
        "tap_gate": 0.35}    # pSD.j plus pSD.c1
THICK = {"nmos": "nmosHV", "pmos": "pmosHV", "ln": 0.6, "lp": 0.5,
         "psd_end": 0.40,
         "well_enc": 0.62,   # NW.e1
         "well_tap": 0.62,   # NW.f1
         "tap_gate": 0.45}   # pSD.j1 plus pSD.c1


def via(c, cut, below, above, x, y):
    h = VIA_PAD / 2
    c.box(cut, x - kit.VIA / 2, y - kit.VIA / 2, x + kit.VIA / 2, y + kit.VIA / 2)
    c.box(below, x - h, y - h, x + h, y + h)
    c.box(above, x - h, y - h, x + h, y + h)


def strip_vias(c, strip):
    """As many via1 as fit along a source/drain strip. Returns the pad's y range."""
    x1, y1, x2, y2 = strip
    xc = (x1 + x2) / 2
    count = max(1, min(6, int((y2 - y1 - 2 * kit.M_ENC_VIA + kit.VIA_SP) // VIA_PITCH)))
    span = count * kit.VIA + (count - 1) * kit.VIA_SP
    y0 = round(((y1 + y2) / 2 - span / 2) / GRID) * GRID
    for k in range(count):
        via(c, "Via1", "Metal1", "Metal2", xc, y0 + k * VIA_PITCH + kit.VIA / 2)
    low, high = y0 - kit.M_ENC_VIA, y0 + span + kit.M_ENC_VIA
    c.box("Metal1", xc - VIA_PAD / 2, low, xc + VIA_PAD / 2, high)
    c.box("Metal2", xc - VIA_PAD / 2, low, xc + VIA_PAD / 2, high)
    return low, high


def contacts(c, x1, y1, x2, y2):
    """One row or column of contacts spread evenly along a tap side."""
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length + kit.CONT_SP) // CONT_PITCH)
    span = count * kit.CONT + (count - 1) * kit.CONT_SP
    start = ((x1 + x2) if horizontal else (y1 + y2)) / 2 - span / 2
    for k in range(count):
        a = start + k * CONT_PITCH
        if horizontal:
            yc = (y1 + y2) / 2
            c.box("Cont", a, yc - kit.CONT / 2, a + kit.CONT, yc + kit.CONT / 2)
        else:
            xc = (x1 + x2) / 2
            c.box("Cont", xc - kit.CONT / 2, a, xc + kit.CONT / 2, a + kit.CONT)


def tap_ring(c, x1, y1, x2, y2, ptap):
    """A contacted activ ring with its inner edge on (x1, y1, x2, y2)."""
    xa, ya, xb, yb = x1 - RING, y1 - RING, x2 + RING, y2 + RING
    sides = [(xa, ya, xb, y1), (xa, y2, xb, yb), (xa, y1, x1, y2), (x2, y1, xb, y2)]
    for side in sides:
        c.box("Activ", *side)
        c.box("Metal1", *side)
    contacts(c, xa + ACT_ENC, ya, xb - ACT_ENC, y1)
    contacts(c, xa + ACT_ENC, y2, xb - ACT_ENC, yb)
    contacts(c, xa, y1 + kit.CONT_SP, x1, y2 - kit.CONT_SP)
    contacts(c, x2, y1 + kit.CONT_SP, xb, y2 - kit.CONT_SP)
    if ptap:
        e = PSD_ENC
        c.box("pSD", xa - e, ya - e, xb + e, y1 + e)
        c.box("pSD", xa - e, y2 - e, xb + e, yb + e)
        c.box("pSD", xa - e, ya - e, x1 + e, yb + e)
        c.box("pSD", x2 - e, ya - e, xb + e, yb + e)


class Inverter:
    """One inverter as a column, nmos below and pmos above, with gate and drain joined on metal2.

    Sources are the even strips and drains the odd ones. The gate riser runs on the line of the
    first source strip, between the two gate bars.
    """

    def __init__(self, c, rules, wn, wp, ng, x, n_top, p_bottom, n_rail, p_rail):
        self.c = c
        # line up the first drains, since the hv nmos and pmos differ in finger pitch
        dx = rules["ln"] - rules["lp"]
        self.n = Mos(c, rules["nmos"], x, n_top - wn / ng, wn, rules["ln"], ng)
        self.p = Mos(c, rules["pmos"], x + dx, p_bottom, wp, rules["lp"], ng)
        self.right = max(self.n.active[2], self.p.active[2])

        # gate bars, joined by a metal2 riser
        n_bar = self.n.gate_strap("top")
        p_bar = self.p.gate_strap("bottom")
        s0 = self.n.sd[0]
        self.xg = (s0[0] + s0[2]) / 2
        xm = self.xg - VIA_PAD / 2
        c.box("Metal1", xm, n_bar[1], n_bar[2], n_bar[3])
        c.box("Metal1", xm, p_bar[1], p_bar[2], p_bar[3])
        yn = (n_bar[1] + n_bar[3]) / 2
        yp = (p_bar[1] + p_bar[3]) / 2
        via(c, "Via1", "Metal1", "Metal2", self.xg, yn)
        via(c, "Via1", "Metal1", "Metal2", self.xg, yp)
        self.gate_low = yn - VIA_PAD / 2
        self.gate_high = yp + VIA_PAD / 2
        c.vwire("Metal2", self.xg, self.gate_low, self.gate_high, SIGNAL)

        # sources to the rails
        for s in self.n.sd[0::2]:
            c.box("Metal1", s[0], n_rail, s[2], s[1] + 0.01)
        for s in self.p.sd[0::2]:
            c.box("Metal1", s[0], s[3] - 0.01, s[2], p_rail)

        # drains
        n_drains = self.n.sd[1::2]
        p_drains = self.p.sd[1::2]
        self.drain_low = min([strip_vias(c, s)[0] for s in n_drains])
        self.drain_high = max([strip_vias(c, s)[1] for s in p_drains])
        xs = [(s[0] + s[2]) / 2 for s in n_drains]
        self.xd = (xs[0] + xs[-1]) / 2
        self.drain_span = (xs[0] - VIA_PAD / 2, xs[-1] + VIA_PAD / 2)
        if len(xs) > 1:
            c.box("Metal2", xs[0] - VIA_PAD / 2, self.drain_low, xs[-1] + VIA_PAD / 2,
                  self.drain_low + VIA_PAD)
            c.box("Metal2", xs[0] - VIA_PAD / 2, self.drain_high - VIA_PAD, xs[-1] + VIA_PAD / 2,
                  self.drain_high)
        c.vwire("Metal2", self.xd, self.drain_low, self.drain_high, SIGNAL)

    def strap(self, top):
        """A wide metal2 strap from above the gate riser to the top edge; returns (x1, x2)."""
        x1 = min(self.xd - STRAP / 2, self.drain_span[0])
        x2 = max(self.xd + STRAP / 2, self.drain_span[1])
        self.c.box("Metal2", x1, self.gate_high + WIDE_SPACE, x2, top)
        return x1, x2


class Group:
    """A row of inverters on one supply: nmos in a ptap ring, pmos in an ntap ring in one NWell."""

    def __init__(self, c, rules, x, stages):
        self.c = c
        hn = max(wn / ng for wn, wp, ng in stages)
        hp = max(wp / ng for wn, wp, ng in stages)

        # rows, from the vss ring up
        n_top = RING + rules["tap_gate"] + hn
        ring_top = n_top + BAR_CLEAR
        well_bottom = ring_top + RING + rules["well_tap"]
        ntap_bottom = well_bottom + rules["well_enc"]
        p_bottom = ntap_bottom + RING + BAR_CLEAR
        p_top = p_bottom + hp
        ntap_top = p_top + END_CLEAR
        self.well_top = ntap_top + RING + rules["well_enc"]
        self.gap_y = (ring_top + RING + ntap_bottom) / 2

        # columns
        self.stages = []
        inner_left = x + RING
        xa = inner_left + RING_CLEAR
        for wn, wp, ng in stages:
            inv = Inverter(c, rules, wn, wp, ng, xa, n_top, p_bottom, RING, ntap_top)
            self.stages.append(inv)
            xa = inv.right + COLUMN_GAP
        inner_right = self.stages[-1].right + RING_CLEAR

        # one pSD over the pmos row, so that the PCells' own pSD leave no narrow gaps
        end = rules["psd_end"]
        c.box("pSD", min(s.p.active[0] for s in self.stages) - PSD_SIDE, p_bottom - end,
              max(s.p.active[2] for s in self.stages) + PSD_SIDE, p_top + end)

        # guard rings and well
        tap_ring(c, inner_left, RING, inner_right, ring_top, ptap=True)
        tap_ring(c, inner_left, ntap_bottom + RING, inner_right, ntap_top, ptap=False)
        e = rules["well_enc"]
        self.well = (inner_left - RING - e, well_bottom, inner_right + RING + e, self.well_top)
        c.box("NWell", *self.well)
        self.outer = (inner_left - RING, inner_right + RING)
        self.ntap_rail = (inner_left - RING, ntap_top, inner_right + RING, ntap_top + RING + RAIL_EXTRA)
        c.box("Metal1", *self.ntap_rail)

    def link(self, a, b):
        """Drain of stage a to the gate of stage b, between the rings."""
        self.c.hwire("Metal2", a.xd - SIGNAL / 2, b.xg + SIGNAL / 2, self.gap_y, SIGNAL)


def draw(ly):
    c = Cell(ly, "fib3x_drv")

    # drivers on vin, two stages per switch
    thin = Group(c, THIN, 0.0, [(0.5, 1, 1), (1.5, 3, 2), (0.75, 1.5, 1), (3, 6, 3),
                                (0.5, 1, 1), (1.5, 3, 2), (0.75, 1.5, 1), (3, 6, 3)])
    d1a, d1b, d3a, d3b, d5a, d5b, d6a, d6b = thin.stages

    # buffers on vout
    x = thin.well[2] + WELL_SPACE + THICK["well_enc"]
    vout = Group(c, THICK, x, [(0.5, 1, 1), (1, 2, 1), (2.5, 5, 4), (0.5, 1, 1), (1, 2, 1)])
    b7a, b7b, b7c, b4a, b4b = vout.stages

    # buffers on t2
    x = vout.well[2] + WELL_SPACE + THICK["well_enc"]
    t2 = Group(c, THICK, x, [(3, 6, 3), (0.5, 1, 1), (2, 4, 2)])
    b4c, b2a, b2b = t2.stages

    # thick oxide over both hv groups
    c.box("ThickGateOx", vout.well[0], -TGO_ENC, t2.well[2], max(vout.well_top, t2.well_top))

    # inner nodes
    for group, a, b in [(thin, d1a, d1b), (thin, d3a, d3b), (thin, d5a, d5b), (thin, d6a, d6b),
                        (vout, b7a, b7b), (vout, b7b, b7c), (vout, b4a, b4b), (vout, b4b, b4c),
                        (t2, b2a, b2b)]:
        group.link(a, b)

    # vss rail under the ptap rings
    bottom = -TGO_ENC
    top = max(g.well_top for g in (thin, vout, t2))
    c.box("Metal1", thin.outer[0], bottom, t2.outer[1], RING)
    c.pin("Metal1", thin.outer[0], bottom, thin.outer[0] + 1.0, RING, "vss")

    # supply rails
    for group, name in [(thin, "vin"), (vout, "vout"), (t2, "t2")]:
        x1, y1, x2, y2 = group.ntap_rail
        c.pin("Metal1", x1, y1, x1 + 1.0, y2, name)

    # inputs from the bottom edge
    for inv, name in [(d1a, "d1"), (d3a, "d3"), (d5a, "d5"), (d6a, "d6"), (b7a, "qa"), (b4a, "qb")]:
        c.vwire("Metal2", inv.xg, bottom, inv.gate_low, SIGNAL)
        c.pin("Metal2", inv.xg - SIGNAL / 2, bottom, inv.xg + SIGNAL / 2, bottom + SIGNAL, name)

    # qa also feeds the t2 buffer, on metal3 along the rail
    c.vwire("Metal2", b2a.xg, -VIA_PAD / 2, b2a.gate_low, SIGNAL)
    via(c, "Via2", "Metal2", "Metal3", b7a.xg, 0.0)
    via(c, "Via2", "Metal2", "Metal3", b2a.xg, 0.0)
    c.hwire("Metal3", b7a.xg - VIA_PAD / 2, b2a.xg + VIA_PAD / 2, 0.0, SIGNAL)

    # gate outputs to the top edge
    for inv, name in [(d1b, "g1"), (d3b, "g3"), (d5b, "g5"), (d6b, "g6"), (b7c, "g7"),
                      (b4c, "g4"), (b2b, "g2")]:
        x1, x2 = inv.strap(top)
        c.pin("Metal2", x1, top - SIGNAL, x2, top, name)

    return c
