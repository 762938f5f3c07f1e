import kit
from kit import Cell, Mos

RING = 0.36       # tap ring active width
VIA = 0.19
VIA_SPACE = 0.22
VIA_SPACE_ARRAY = 0.29
GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


def vias(c, layer, x1, y1, x2, y2, margin=0.05, side=None):
    """Fill a box with cuts of one via layer, margin inside its edges (side inside left and right)."""
    side = margin if side is None else side

    def count(span, pitch, edge):
        if span < 2 * edge + VIA:
            return 0
        return int((span - 2 * edge - VIA) / pitch + 1e-6) + 1

    nx = count(x2 - x1, VIA + VIA_SPACE, side)
    ny = count(y2 - y1, VIA + VIA_SPACE, margin)
    pitch_x = VIA + VIA_SPACE
    if nx > 3 and ny > 3:
        pitch_x = VIA + VIA_SPACE_ARRAY
        nx = count(x2 - x1, pitch_x, side)
    if nx == 0 or ny == 0:
        raise ValueError("no room for %s in %.3f %.3f %.3f %.3f" % (layer, x1, y1, x2, y2))
    pitch_y = VIA + VIA_SPACE
    x0 = snap((x1 + x2 - (nx - 1) * pitch_x - VIA) / 2)
    y0 = snap((y1 + y2 - (ny - 1) * pitch_y - VIA) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch_x, y0 + j * pitch_y
            c.box(layer, x, y, x + VIA, y + VIA)


def stack(c, x1, y1, x2, y2, bottom, top):
    """Metal on every level from bottom to top over one box, with the vias between."""
    names = ["Metal1", "Metal2", "Metal3", "Metal4"]
    cuts = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}
    levels = names[names.index(bottom):names.index(top) + 1]
    for metal in levels:
        c.box(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        vias(c, cuts[metal], x1, y1, x2, y2)


def ring(c, x1, y1, x2, y2, tap):
    """A tap ring whose active outline is (x1, y1, x2, y2); pSD for a ptap ring."""
    arms = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
            (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]
    for arm in arms:
        c.box("Activ", *arm)
        c.box("Metal1", *arm)
        if tap == "p":
            c.box("pSD", arm[0] - 0.03, arm[1] - 0.03, arm[2] + 0.03, arm[3] + 0.03)

    # contacts, one row per arm
    pitch = kit.CONT + 0.20
    yc = [y1 + RING / 2, y2 - RING / 2]
    n = int((x2 - x1 - 0.20 - kit.CONT) / pitch) + 1
    start = snap((x1 + x2 - (n - 1) * pitch) / 2)
    for y in yc:
        for i in range(n):
            x = start + i * pitch
            c.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    lo, hi = y1 + RING + 0.10, y2 - RING - 0.10
    n = int((hi - lo - kit.CONT) / pitch) + 1
    start = snap((lo + hi - (n - 1) * pitch) / 2)
    for x in [x1 + RING / 2, x2 - RING / 2]:
        for j in range(n):
            y = start + j * pitch
            c.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    return arms


def strap(c, devices, side, ext=0.10):
    """One contacted poly bar and Metal1 bar across every finger of the devices."""
    gates = [g for m in devices for g in m.gates]
    bar = kit.CONT + 2 * kit.POLY_ENC_CONT
    if side == "top":
        ylo = max(g[3] for g in gates) + ext
        yhi = ylo + bar
    else:
        yhi = min(g[1] for g in gates) - ext
        ylo = yhi - bar
    for g in gates:
        if side == "top":
            c.box("GatPoly", g[0], g[3] - 0.01, g[2], yhi)
        else:
            c.box("GatPoly", g[0], ylo, g[2], g[1] + 0.01)
    centres = sorted((g[0] + g[2]) / 2 for g in gates)
    xl = min(min(g[0] for g in gates), centres[0] - bar / 2)
    xr = max(max(g[2] for g in gates), centres[-1] + bar / 2)
    c.box("GatPoly", xl, ylo, xr, yhi)
    yc = (ylo + yhi) / 2
    for x in centres:
        c.box("Cont", x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
    c.box("Metal1", xl, ylo, xr, yhi)
    return (xl, ylo, xr, yhi)


def gate_pin(c, bar, x, y_edge, width=0.70):
    """Two vias on a gate bar and a Metal2 wire from there to the cell edge at y_edge."""
    yc = (bar[1] + bar[3]) / 2
    for dx in (-0.205, 0.205):
        c.box("Via1", x + dx - VIA / 2, yc - VIA / 2, x + dx + VIA / 2, yc + VIA / 2)
    if y_edge < yc:
        box = (x - width / 2, y_edge, x + width / 2, yc + VIA / 2 + 0.05)
    else:
        box = (x - width / 2, yc - VIA / 2 - 0.05, x + width / 2, y_edge)
    c.box("Metal2", *box)
    return box


def extend(c, m, parity, y):
    """Run the Metal1 strips of one terminal (even or odd) from the active out to y."""
    for k, s in enumerate(m.sd):
        if k % 2 == parity:
            c.box("Metal1", s[0], min(s[1], y), s[2], max(s[3], y))


def strip_vias(c, m, parity, y1=None, y2=None):
    """Widen the strips of one terminal and put a column of Via1 along each."""
    for k, s in enumerate(m.sd):
        if k % 2 != parity:
            continue
        lo = s[1] if y1 is None else max(s[1], y1)
        hi = s[3] if y2 is None else min(s[3], y2)
        xc = (s[0] + s[2]) / 2
        c.box("Metal1", xc - 0.125, s[1], xc + 0.125, s[3])
        vias(c, "Via1", xc - 0.125, lo, xc + 0.125, hi, side=0.03)


def comb(c, m, parity, y1, y2, width=0.40):
    """Metal2 fingers over the strips of one terminal; returns their x ranges."""
    fingers = []
    for k, s in enumerate(m.sd):
        if k % 2 == parity:
            xc = (s[0] + s[2]) / 2
            c.box("Metal2", xc - width / 2, y1, xc + width / 2, y2)
            fingers.append((xc - width / 2, xc + width / 2))
    return fingers


def draw(ly):
    c = Cell(ly, "fib3x_sw")

    # bottom row: s2, then s1, s3 and s6 in the vin well, s5
    y0 = 0.0
    bottom_arm = (-1.16, -0.80)

    # s2, hv nmos in its own ptap ring
    x = 0.30
    s2 = Mos(c, "nmosHV", x + RING + 0.30, y0, 16, 0.6, 4)
    s2_ring = (x, bottom_arm[0], s2.active[2] + 0.30 + RING, s2.active[3] + 0.74 + RING)
    ring(c, *s2_ring, "p")
    s2_bar = strap(c, [s2], "bottom")
    vin_bar = (s2.sd[0][0] - 0.10, s2.active[3] + 0.22, s2.sd[-1][2] + 0.10, s2.active[3] + 0.52)
    extend(c, s2, 0, vin_bar[3])
    c.box("Metal1", *vin_bar)
    strip_vias(c, s2, 1, y0 + 0.05, s2.active[3] - 0.05)
    t1_fingers = comb(c, s2, 1, y0 + 0.05, s2_ring[3] + 0.3, 0.60)
    vin_pads = []
    for k in (0, 2, 4):
        xc = (s2.sd[k][0] + s2.sd[k][2]) / 2
        yc = (vin_bar[1] + vin_bar[3]) / 2
        pad = (xc - 0.20, yc - 0.20, xc + 0.20, yc + 0.20)
        c.box("Metal2", *pad)
        c.box("Via1", xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2)
        c.box("Via2", xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2)
        vin_pads.append(pad)
    s2_tgo = (s2_ring[0] - 0.30, s2_ring[1] - 0.30, s2_ring[2] + 0.30)

    # s1, lv nmos in a ptap ring
    x = s2_ring[2] + 0.60
    s1 = Mos(c, "nmos", x + RING + 0.30, y0, 20, 0.13, 8)
    s1_ring = (x, bottom_arm[0], s1.active[2] + 0.30 + RING, s1.active[3] + 0.35 + RING)
    ring(c, *s1_ring, "p")
    s1_bar = strap(c, [s1], "bottom")
    extend(c, s1, 0, s1_ring[3] - RING)
    strip_vias(c, s1, 1)

    # s3 and s6, lv pmos in the vin well
    x = s1_ring[2] + 0.60
    s3 = Mos(c, "pmos", x + RING + 0.30, y0, 40, 0.13, 16)
    s6 = Mos(c, "pmos", s3.active[2] + 0.70, y0, 40, 0.13, 16)
    vin_ring = (x, bottom_arm[0], s6.active[2] + 0.30 + RING, s3.active[3] + 0.35 + RING)
    ring(c, *vin_ring, "n")
    c.box("NWell", vin_ring[0] - 0.24, vin_ring[1] - 0.24, vin_ring[2] + 0.24, vin_ring[3] + 0.24)
    s3_bar = strap(c, [s3], "bottom")
    s6_bar = strap(c, [s6], "bottom")
    for m in (s3, s6):
        extend(c, m, 0, vin_ring[3] - RING)
        strip_vias(c, m, 1)

    # s5, lv nmos in a ptap ring
    x = vin_ring[2] + 0.60
    s5 = Mos(c, "nmos", x + RING + 0.30, y0, 20, 0.13, 8)
    s5_ring = (x, bottom_arm[0], s5.active[2] + 0.30 + RING, s5.active[3] + 0.35 + RING)
    ring(c, *s5_ring, "p")
    s5_bar = strap(c, [s5], "bottom")
    extend(c, s5, 0, s5_ring[3] - RING)
    strip_vias(c, s5, 1)

    # b1 and b2 sheets, each joining an nmos and a pmos drain
    c.box("Metal2", s1.active[0], y0, s3.active[2], s1.active[3])
    c.box("Metal2", s6.active[0], y0, s5.active[2], s5.active[3])
    bottom = bottom_arm[0] - 0.30
    b1 = (s1_ring[2] - 0.60, y0, vin_ring[0] + 0.60, s1.active[3])
    b2 = (vin_ring[2] - 0.60, y0, s5_ring[0] + 0.60, s5.active[3])
    for b in (b1, b2):
        vias(c, "Via2", *b)
        c.box("Metal3", b[0], bottom, b[2], b[3])
    c.pin("Metal3", b1[0], bottom, b1[2], bottom + 0.60, "b1")
    c.pin("Metal3", b2[0], bottom, b2[2], bottom + 0.60, "b2")

    # gates of the bottom row, out of the bottom edge
    for m, bar, name in [(s2, s2_bar, "g2"), (s1, s1_bar, "g1"), (s3, s3_bar, "g3"),
                         (s6, s6_bar, "g6"), (s5, s5_bar, "g5")]:
        xc = snap((m.active[0] + m.active[2]) / 2)
        w = gate_pin(c, bar, xc, bottom)
        c.pin("Metal2", w[0], bottom, w[2], bottom + 0.60, name)

    # vss bus over the channel, joined to the ptap rings
    right = s5_ring[2] + 0.03
    vss = (s2_ring[2] - RING, vin_ring[3] + 0.29, right, vin_ring[3] + 1.79)
    c.box("Metal1", *vss)
    for r in (s1_ring, s5_ring):
        c.box("Metal1", r[0], r[3] - RING, r[2], vss[1])
    stack(c, s1_ring[0], vss[1], right, vss[3], "Metal1", "Metal2")

    # vin: ring top arm up to Metal3, bus to the right edge
    arm = (vin_ring[0] + 0.10, vin_ring[3] - RING, vin_ring[2] - 0.10, vin_ring[3])
    c.box("Metal2", *arm)
    vias(c, "Via1", *arm, margin=0.06)
    vias(c, "Via2", *arm, margin=0.06)

    # top row: xr4 and s4 in the t2 well, s7, xr7 and sb in the vout well
    well_bottom = max(vin_ring[3] + 0.24 + 1.80, s2_ring[3] + 0.62)
    ring_bottom = well_bottom + 0.62
    top = ring_bottom + RING + 0.45 + 5.0     # active top of the row

    x = 0.62
    xr4 = Mos(c, "pmosHV", x + RING + 0.30, top - 0.5, 0.5, 0.5, 1)
    s4 = Mos(c, "pmosHV", xr4.active[2] + 0.30, top - 4.0, 24, 0.5, 6)
    t2_ring = (x, s4.active[1] - 0.45 - RING, s4.active[2] + 0.30 + RING, top + 0.85 + RING)
    ring(c, *t2_ring, "n")
    t2_well = (t2_ring[0] - 0.62, t2_ring[1] - 0.62, t2_ring[2] + 0.62, t2_ring[3] + 0.62)
    c.box("NWell", *t2_well)
    s4_bar = strap(c, [xr4, s4], "top")
    c.box("Metal1", t2_ring[0], t2_ring[1] - 0.50, t2_ring[2], t2_ring[1])
    extend(c, s4, 1, t2_ring[1] + RING)
    strip_vias(c, s4, 0, s4.active[1] + 0.05, s4.active[3] - 0.05)
    strip_vias(c, xr4, 1)
    strip_vias(c, xr4, 0)
    t1_band = (xr4.sd[1][0] - 0.12, s4.active[1] - 0.60, s4.sd[-1][2] + 0.12, s4.active[1] + 0.05)
    c.box("Metal2", *t1_band)
    comb(c, s4, 0, t1_band[1], s4.active[3] - 0.05)
    c.box("Metal2", t1_band[0], t1_band[1], s4.sd[0][2] + 0.22, top - 0.05)

    x = t2_well[2] + 1.80 + 0.62
    s7 = Mos(c, "pmosHV", x + RING + 0.30, top - 5.0, 20, 0.5, 4)
    xr7 = Mos(c, "pmosHV", s7.active[2] + 0.30, top - 0.5, 0.5, 0.5, 1)
    sb = Mos(c, "pmosHV", xr7.active[2] + 0.30, top - 5.0, 100, 0.5, 20)
    vout_ring = (x, ring_bottom, sb.active[2] + 0.30 + RING, top + 0.85 + RING)
    ring(c, *vout_ring, "n")
    vout_well = (vout_ring[0] - 0.62, vout_ring[1] - 0.62, vout_ring[2] + 0.62, vout_ring[3] + 0.62)
    c.box("NWell", *vout_well)
    s7_bar = strap(c, [s7, xr7], "top")
    sb_bar = strap(c, [sb], "top")
    for m in (s7, sb):
        extend(c, m, 0, vout_ring[1] + RING)
        strip_vias(c, m, 1, m.active[1] + 0.05, m.active[3] - 0.05)
    extend(c, xr7, 0, vout_ring[1] + RING)
    strip_vias(c, xr7, 1)

    # s2's oxide is run up into the wells' oxide, because a gap across the channel would break TGO.e
    c.box("ThickGateOx", 0, well_bottom, vout_well[2], vout_well[3])
    c.box("ThickGateOx", s2_tgo[0], s2_tgo[1], s2_tgo[2], well_bottom)
    top_edge = vout_well[3]

    # t1: s2 fingers up to the s4 band, and out of the left edge
    t1 = (t1_fingers[0][0], s2_ring[3] + 0.1, t1_fingers[1][1], t1_band[1] + 0.3)
    c.box("Metal2", *t1)
    t1_pin = (0, s2_ring[3] + 0.15, t1[2], s2_ring[3] + 1.45)
    c.box("Metal2", *t1_pin)
    c.pin("Metal2", 0, t1_pin[1], 0.6, t1_pin[3], "t1")

    # t2: s7 fingers over to the t2 ring, and up to the top edge
    t2_fingers = comb(c, s7, 1, s7.active[1] + 0.05, s7.active[3] - 0.05, 0.60)
    t2_bridge = (t2_ring[2] - RING, s4.active[1], t2_fingers[-1][1], s4.active[1] + 1.5)
    c.box("Metal2", *t2_bridge)
    vias(c, "Via1", t2_ring[2] - RING, t2_ring[1], t2_ring[2], t2_ring[3])
    t2_strap = (t2_ring[2] - RING, t2_ring[1], t2_well[2] + 1.2, top_edge)
    c.box("Metal2", *t2_strap)
    c.pin("Metal2", t2_strap[0], top_edge - 0.6, t2_strap[2], top_edge, "t2")

    # vin: sb sheet up to Metal3 and down to the bus
    sb_sheet = (sb.active[0] - 0.05, sb.active[1] + 0.05, sb.active[2] + 0.05, sb.active[3] - 0.05)
    c.box("Metal2", *sb_sheet)
    vias(c, "Via2", *sb_sheet)
    c.box("Metal3", *sb_sheet)
    vin_bus = (s1_ring[0], vin_ring[3] - RING, right, vout_ring[1] - 0.3)
    c.box("Metal3", *vin_bus)
    # only a narrow vin strap crosses s2, to keep vin off the t1 fingers
    c.box("Metal3", vin_pads[0][0] - 0.05, vin_pads[0][1] - 0.05, vin_bus[0] + 1.0, vin_pads[0][3] + 0.05)
    c.box("Metal3", sb_sheet[0], vin_bus[1], sb_sheet[2], sb_sheet[3])
    c.pin("Metal3", right - 0.6, vin_bus[1], right, vin_bus[3], "vin")
    c.pin("Metal2", right - 0.6, vss[1], right, vss[3], "vss")

    # vout: bottom arm and right arm stacked to Metal2, out of the right edge
    arm = (vout_ring[0], vout_ring[1] - 1.0, vout_ring[2], vout_ring[1] + RING)
    c.box("Metal1", *arm)
    c.box("Metal2", *arm)
    vias(c, "Via1", arm[0], arm[1], arm[2] - RING - 0.3, arm[3])
    stack(c, vout_ring[2] - RING, arm[3] + 0.1, right, vout_ring[3], "Metal1", "Metal2")
    c.box("Metal1", vout_ring[2] - RING, arm[1], right, arm[3] + 0.1)
    c.box("Metal2", vout_ring[2] - RING, arm[1], right, arm[3] + 0.1)
    c.pin("Metal2", right - 0.6, arm[1], right, vout_ring[3], "vout")

    # gates and replica drains of the top row, out of the top edge
    for m, bar, name in [(s4, s4_bar, "g4"), (s7, s7_bar, "g7"), (sb, sb_bar, "gb")]:
        xc = snap((m.active[0] + m.active[2]) / 2)
        w = gate_pin(c, bar, xc, top_edge)
        c.pin("Metal2", w[0], top_edge - 0.6, w[2], top_edge, name)
    for m, name in [(xr4, "y4"), (xr7, "y7")]:
        s = m.sd[0] if m is xr4 else m.sd[1]
        xc = (s[0] + s[2]) / 2
        c.box("Metal2", xc - 0.15, s[1], xc + 0.15, top_edge)
        c.pin("Metal2", xc - 0.15, top_edge - 0.6, xc + 0.15, top_edge, name)

    return c
