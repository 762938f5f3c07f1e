import kit
from kit import Mos

# one routing channel between the nmos row (below) and the pmos row (above): every drain and
# gate rises on metal2 to its net's metal3 track, sources go straight to their rail on metal1,
# and the capacitors below the vss rail reach their tracks on metal4

TRACK_PITCH = 0.6
CHANNEL_Y = 2.4
M2W = 0.2
M3W = 0.2
GAP = 0.9

TRACKS = [
    "za", "zb", "rail", "rst", "r", "zan", "zbn", "ta", "tb", "pa", "pb", "tan", "tbn",
    "y7", "y4", "g2", "g7", "g4", "ona", "onb", "vss", "vin", "n1c", "n2c", "c1", "gb", "vout",
]


def track_y(net):
    return CHANNEL_Y + TRACKS.index(net) * TRACK_PITCH


PMOS_Y = track_y(TRACKS[-1]) + 1.4


class Channel:
    def __init__(self, cell):
        self.cell = cell
        self.spans = {}
        self.lines4 = []

    def clear4(self, x, y1, y2):
        """Whether a metal4 line at x from y1 to y2 keeps clear of those drawn."""
        lo, hi = min(y1, y2) - 0.4, max(y1, y2) + 0.4
        return all(abs(x - x0) > 0.45 or hi < lo0 or lo > hi0 for x0, lo0, hi0 in self.lines4)

    def reach(self, net, x):
        lo, hi = self.spans.get(net, (x, x))
        self.spans[net] = (min(lo, x), max(hi, x))

    def drop(self, net, x, y):
        """A metal2 riser from a via1 at (x, y) to the net's track, with a via2 there."""
        c = self.cell
        ty = track_y(net)
        c.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        c.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        c.vwire("Metal2", x, min(y, ty) - 0.145, max(y, ty) + 0.145, M2W)
        c.box("Via2", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
        self.reach(net, x)

    def drop4(self, net, x, y):
        """From a via1 at (x, y) through metal2 and metal3 pads up to a metal4 line that
        comes down to the net's track; the pmos row uses it, so its lines never meet the
        nmos row's metal2."""
        c = self.cell
        c.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        for via in ("Via1", "Via2", "Via3"):
            c.box(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        c.box("Metal2", x - 0.13, y - 0.3, x + 0.13, y + 0.3)
        c.box("Metal3", x - 0.13, y - 0.3, x + 0.13, y + 0.3)
        self.riser(net, x, y)

    def riser(self, net, x, y):
        """A metal4 riser from (x, y) up to the net's track, with a via3 there."""
        c = self.cell
        ty = track_y(net)
        if not self.clear4(x, y, ty):
            raise SystemExit(f"error: metal4 of {net} at x {x:.3f} meets another")
        self.lines4.append((x, min(y, ty), max(y, ty)))
        c.vwire("Metal4", x, min(y, ty) - 0.145, max(y, ty) + 0.145, 0.2)
        c.box("Via3", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
        self.reach(net, x)

    def draw(self):
        for net, (lo, hi) in self.spans.items():
            ty = track_y(net)
            lo, hi = lo - 0.2, hi + 0.2
            if hi - lo < 0.8:
                mid = (lo + hi) / 2
                lo, hi = mid - 0.4, mid + 0.4
            self.cell.hwire("Metal3", lo, hi, ty, M3W)


def connect(c, ch, m, bar, drain, gate, rail_y, toward_top):
    drop = ch.drop if toward_top else ch.drop4
    s, d = m.sd[0], m.sd[1]
    sx, dx = (s[0] + s[2]) / 2, (d[0] + d[2]) / 2
    a = m.active

    # source to its rail on metal1
    if toward_top:
        c.box("Metal1", s[0], rail_y, s[2], s[3])
    else:
        c.box("Metal1", s[0], s[1], s[2], rail_y)

    # drain pad inside the active, on the channel side
    dy = a[3] - 0.15 if toward_top else a[1] + 0.15
    drop(drain, dx, dy)

    # gate bar carried over the source strip, so its riser keeps clear of the drain's
    by = (bar[1] + bar[3]) / 2
    c.box("Metal1", sx - 0.15, bar[1], bar[2], bar[3])
    drop(gate, sx, by)


def nmos(c, ch, x, w, l, drain, gate, lv=False):
    m = Mos(c, "nmos" if lv else "nmosHV", x, 0.0, w, l)
    bar = m.gate_strap("top")
    connect(c, ch, m, bar, drain, gate, VSS_Y, True)
    return m


def pmos(c, ch, x, w, l, drain, gate, rail_y, lv=False):
    m = Mos(c, "pmos" if lv else "pmosHV", x, PMOS_Y, w, l)
    bar = m.gate_strap("bottom")
    connect(c, ch, m, bar, drain, gate, rail_y, False)
    return m


def row(c, ch, x, devices, place):
    start = x
    for name, w, l, drain, gate in devices:
        m = place(x, w, l, drain, gate)
        x = m.active[2] + GAP
    return start, x - GAP


# rails
VSS_Y = -1.3
RAIL_W = 0.6


def ptap_row(c, x1, x2, y):
    x = x1
    while x + 1.0 <= x2:
        c.pcell("ptap1", x, y - 0.39, w="1u", l="0.78u")
        x += 6.0


def ntap_row(c, x1, x2, y):
    """A well tap along a rail: n+ active under the rail's metal1, with contacts on a 0.36 um
    pitch. Drawn by hand since the kit's ntap1 adds buried n-layer that notches the one the
    deck derives from a wide well."""
    c.box("Activ", x1, y - 0.2, x2, y + 0.2)
    x = x1 + 0.12
    while x + 0.16 <= x2 - 0.07:
        c.box("Cont", x, y - 0.08, x + 0.16, y + 0.08)
        x += 0.36


def draw(ly):
    c = kit.Cell(ly, "fib3x_rb")
    ch = Channel(c)

    # nmos row: lv inverters, then the hv readers, the comparator and the rail detector
    lv_n = [("xia2", 0.3, 0.13, "za", "zan"), ("xib2", 0.3, 0.13, "zb", "zbn"),
            ("xri", 0.3, 0.13, "rail", "r"), ("xrr", 0.5, 0.13, "rst", "rail")]
    hv_n = [("xia", 0.5, 0.6, "zan", "pa"), ("xib", 0.5, 0.6, "zbn", "pb"),
            ("xk7", 0.5, 0.6, "y7", "tan"), ("xe7", 1.0, 0.6, "pa", "y7"), ("xe2", 1.0, 0.6, "pa", "g2"),
            ("xk4", 0.5, 0.6, "y4", "tbn"), ("xe4", 1.0, 0.6, "pb", "y4"),
            ("xoa", 0.5, 0.6, "ona", "g7"), ("xob", 0.5, 0.6, "onb", "g4"),
            ("xc1", 0.5, 0.6, "c1", "n2c"), ("xc2", 1.0, 0.6, "gb", "c1"), ("xbh", 1.0, 0.6, "gb", "rst"),
            ("xrd", 1.0, 0.6, "r", "vout"),
            ("xk1", 0.3, 10.0, "n1c", "vin"), ("xk2", 0.3, 10.0, "n2c", "vin")]
    lv_lo, lv_hi = row(c, ch, 0.0, lv_n, lambda x, w, l, d, g: nmos(c, ch, x, w, l, d, g, lv=True))
    hv_lo, hv_hi = row(c, ch, lv_hi + 1.5, hv_n, lambda x, w, l, d, g: nmos(c, ch, x, w, l, d, g))
    c.box("ThickGateOx", hv_lo - 0.27, -0.52, hv_hi + 0.27, 1.52)

    # pmos row: lv devices and hv inverters on vin, then the comparator's vout side
    vin_y = PMOS_Y + 2.0 + 1.6
    vout_y = vin_y
    lv_p = [("xia2", 0.6, 0.13, "za", "zan"), ("xib2", 0.6, 0.13, "zb", "zbn"),
            ("xri", 0.6, 0.13, "rail", "r"), ("xrr", 1.0, 0.13, "rst", "rail"),
            ("xua", 0.15, 1.0, "pa", "ta"), ("xub", 0.15, 1.0, "pb", "tb"),
            ("xru", 0.15, 10.0, "r", "vss")]
    hv_p = [("xia", 1.0, 0.5, "zan", "pa"), ("xib", 1.0, 0.5, "zbn", "pb"),
            ("xoa", 1.0, 0.5, "ona", "g7"), ("xob", 1.0, 0.5, "onb", "g4"),
            ("xm1", 1.0, 1.0, "n1c", "n1c")]
    out_p = [("xm2", 1.0, 1.0, "n2c", "n1c"), ("xc1", 1.0, 0.5, "c1", "n2c"), ("xc2", 2.0, 0.5, "gb", "c1")]
    plv_lo, plv_hi = row(c, ch, 0.0, lv_p, lambda x, w, l, d, g: pmos(c, ch, x, w, l, d, g, vin_y, lv=True))
    phv_lo, phv_hi = row(c, ch, plv_hi + 3.5, hv_p, lambda x, w, l, d, g: pmos(c, ch, x, w, l, d, g, vin_y))
    c.box("ThickGateOx", phv_lo - 0.62, PMOS_Y - 0.62, phv_hi + 0.62, PMOS_Y + 2.0 + 0.62)
    pout_lo, pout_hi = row(c, ch, phv_hi + 5.5, out_p, lambda x, w, l, d, g: pmos(c, ch, x, w, l, d, g, vout_y))
    c.box("ThickGateOx", pout_lo - 0.62, PMOS_Y - 0.62, pout_hi + 0.62, PMOS_Y + 2.0 + 0.62)

    right = max(hv_hi, pout_hi + 2.0) + 0.5

    # vss rail with its substrate taps
    c.hwire("Metal1", -3.0, right, VSS_Y, RAIL_W)
    ptap_row(c, -3.0, right, VSS_Y)

    # vin and vout rails over their wells, with the well taps at the ends and between groups
    vin_taps = (-2.2, plv_hi + 0.9, phv_hi + 0.6)
    vout_taps = (pout_lo - 1.6, pout_hi + 0.6)
    c.hwire("Metal1", -2.4, vin_taps[-1] + 1.2, vin_y, RAIL_W)
    c.hwire("Metal1", vout_taps[0] - 0.2, vout_taps[-1] + 1.2, vout_y, RAIL_W)
    c.box("NWell", -2.6, PMOS_Y - 0.62, vin_taps[-1] + 1.4, vin_y + 0.9)
    c.box("NWell", vout_taps[0] - 0.4, PMOS_Y - 0.62, vout_taps[-1] + 1.4, vout_y + 0.9)
    for x in vin_taps + vout_taps:
        ntap_row(c, x, x + 1.0, vin_y)

    # tracks of the supplies, tied to their rails at the ends of the cell
    x = -2.0
    c.box("Metal1", x - 0.15, VSS_Y - 0.15, x + 0.15, VSS_Y + 0.15)
    ch.drop("vss", x, VSS_Y)
    stack(c, -1.5, vin_y)
    ch.riser("vin", -1.5, vin_y)
    stack(c, vout_taps[-1] + 0.5, vout_y)
    ch.riser("vout", vout_taps[-1] + 0.5, vout_y)

    # capacitors below the vss rail, each plate rising on metal4 to its track
    x = hv_lo
    for name, size, height, top, bottom in (("xcy7", 1.9, 1.9, "y7", "vss"), ("xcy4", 1.9, 1.9, "y4", "vss"),
                                            ("xcoa", 2.6, 2.6, "ona", "vss"), ("xcob", 2.6, 2.6, "onb", "vss"),
                                            ("xcr", 2.6, 2.6, "vin", "r")):
        # slide each capacitor along until its risers pass between the pmos row's
        while not (ch.clear4(x + size / 2, VSS_Y, track_y(top))
                   and (bottom == "vss" or ch.clear4(x + size + 0.2, VSS_Y, track_y(bottom)))):
            x += 0.1
        mim(c, ch, x, size, height, top, bottom)
        x += size + 4.0

    ch.draw()

    # ports
    for net in TRACKS:
        if net in ("vss", "vin", "vout", "pa", "pb", "n1c", "n2c", "c1", "r"):
            continue
        lo, hi = ch.spans[net]
        y = track_y(net)
        c.pin("Metal3", lo - 0.2, y - 0.1, lo + 0.2, y + 0.1, net)
    c.pin("Metal1", -2.8, VSS_Y - 0.3, -2.2, VSS_Y + 0.3, "vss")
    c.pin("Metal1", -2.4, vin_y - 0.3, -1.8, vin_y + 0.3, "vin")
    c.pin("Metal1", vout_taps[-1], vout_y - 0.3, vout_taps[-1] + 0.6, vout_y + 0.3, "vout")
    return c


def stack(c, x, y):
    """Metal1 to metal4 at one point, with metal2 and metal3 pads of the least area."""
    c.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    for via in ("Via1", "Via2", "Via3"):
        c.box(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    c.box("Metal2", x - 0.13, y - 0.3, x + 0.13, y + 0.3)
    c.box("Metal3", x - 0.13, y - 0.3, x + 0.13, y + 0.3)


def mim(c, ch, x, size, height, top, bottom):
    """One cap_cmim with its top plate led out on topmetal1 below it, and its bottom plate on
    metal5 either carried up to the vss rail or brought down to metal4."""
    y = VSS_Y - 3.0 - height
    c.pcell("cmim", x, y, w="%gu" % size, l="%gu" % height)
    xc = x + size / 2

    # top plate: topmetal1 down to a via stack clear of the metal5 plate
    # the kit's top plate of a small mim is narrower than TM1.a allows, so topmetal1 is
    # drawn over the whole mim, less its enclosure, and carried on at that width
    vy = y - 0.6 - 0.25 - 0.82
    c.box("TopMetal1", x + 0.12, vy - 0.82, x + size - 0.12, y + height - 0.12)
    c.via_stack(xc, vy, "Metal4", "TopMetal1")
    ch.riser(top, xc, vy)

    # bottom plate
    if bottom == "vss":
        c.box("Metal5", x - 0.6, y + height, x + size + 0.6, VSS_Y + 0.3)
        c.via_stack(x + size + 0.2, VSS_Y, "Metal1", "Metal5", cols=2, rows=2)
    else:
        bx = x + size + 0.2
        c.via_stack(bx, y + height / 2, "Metal4", "Metal5", cols=2, rows=2)
        ch.riser(bottom, bx, y + height / 2)
