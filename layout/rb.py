import kit
from kit import Mos

# one row of groups: phase-a report, phase-b report, rail detector, comparator. nmos sit in a
# ptap ring below with their gates contacted on top, pmos in the wells above with theirs
# contacted below. Every terminal rises on metal2 to a short metal3 track of its net between
# the rows, or straight to its partner where the two line up.

RING = 0.30
N_Y = 1.09            # nmos active bottom
N_PAD = 2.42          # nmos gate contacts
P_Y = 4.85            # pmos active bottom
P_PAD = 4.52          # pmos gate contacts
PTAP = (0.0, 2.88)    # ptap arms, bottom edges
NTAP = (3.66, 6.74)   # ntap arms, bottom edges
WELL = (3.42, 7.28)
TRACKS = (2.95, 3.45)
PITCH = 1.58          # hv nmos to the next
OXIDE = 0.89          # thin to thick oxide, the pmos's ThickGateOx and TGO.b

PORTS = set("vin vout vss ta tan tb tbn y7 y4 g2 g4 g7 za zan zb zbn ona onb gb rst rail".split())

# metal3 track of each net (the first unless named here)
TRACK = {"r": 1, "n2c": 1}

# long nets on metal4, at these heights
LONG = {"rst": 1.24, "vout": N_PAD}

# layers the kit's table leaves out


def box(c, layer, x1, y1, x2, y2):
    c.box(layer, x1, y1, x2, y2)


def cut(c, layer, x, y, size=0.19):
    box(c, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(c, layer, x, y, half=0.19):
    box(c, layer, x - half, y - half, x + half, y + half)


def via1(c, x, y):
    """Via1 on a source/drain strip or a contact pad, with metal1 enough for M1.d on the
    shortest strips."""
    cut(c, "Via1", x, y)
    box(c, "Metal1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def stack(c, x, y, bottom, top):
    """Vias from one metal up to another at a point, on pads of the least area between.
    Topmetal1 itself is left to the caller, as TM1.a makes it wide."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    cuts = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
    lo, hi = metals.index(bottom), metals.index(top)
    if lo == 0:
        pad(c, "Metal1", x, y, 0.15)
    for k in range(lo, hi):
        upper = metals[k + 1]
        if upper == "TopMetal1":
            cut(c, "TopVia1", x, y, 0.42)
            pad(c, "Metal5", x, y, 0.31)
        else:
            cut(c, cuts[k], x, y)
            pad(c, upper, x, y)


class Net:
    def __init__(self):
        self.ends = []      # (x, y, side): 1 from an nmos, -1 from a pmos, 0 already on metal4
        self.pads = []      # gate contact pads on metal1


class Fet:
    """One kit transistor in its row, gates joined on a contacted poly pad toward the channel."""

    def __init__(self, leaf, kind, spec, x, flip=False, ng=1, pad_x=None, y=None, pad=True):
        name, w, l, drain, gate = spec
        self.name, self.drain, self.gate = name, drain, gate
        self.leaf = leaf
        self.top = kind.startswith("n")
        self.thick = kind.endswith("HV")
        self.m = Mos(leaf.c, kind, x, y if y is not None else (N_Y if self.top else P_Y), w, l, ng)

        # drain on the right unless flipped, or the middle strip of two fingers
        strips = self.m.sd
        if ng == 1:
            d, s = (strips[0], strips[1]) if flip else (strips[1], strips[0])
            self.sources = [s]
            side = -1 if flip else 1
        else:
            d, self.sources, side = strips[1], strips[0::2], 0

        # the drain's via sits a little off the gate, so a thin gate's pad can sit off the
        # other side and both risers keep M2.b
        self.dx = (d[0] + d[2]) / 2 + 0.03 * side
        self.dy = d[3] - 0.15 if self.top else d[1] + 0.15
        g = self.m.gates[0]
        gc = (g[0] + g[2]) / 2
        if pad_x is None:
            pad_x = gc if self.thick else gc + (0.16 if flip else -0.16)
        self.gx = pad_x
        self.gy = N_PAD if self.top else P_PAD
        self.pad = pad
        if pad:
            self.gate_pad()

    def gate_pad(self):
        c = self.leaf.c
        x, y = self.gx, self.gy
        for g in self.m.gates:
            # a long gate is carried to its pad only under the pad
            x1, x2 = (g[0], g[2]) if g[2] - g[0] < 2.0 else (x - 0.15, x + 0.15)
            if self.top:
                box(c, "GatPoly", x1, g[3] - 0.01, x2, y + 0.15)
            else:
                box(c, "GatPoly", x1, y - 0.15, x2, g[1] + 0.01)
        left = min(self.m.gates[0][0], x - 0.15)
        right = max(self.m.gates[-1][2], x + 0.15)
        if len(self.m.gates) == 1:
            left, right = x - 0.15, x + 0.15
        box(c, "GatPoly", left, y - 0.15, right, y + 0.15)
        cut(c, "Cont", x, y, 0.16)
        box(c, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def tgo(self):
        a = self.m.active
        if self.top:
            return [a[0] - 0.27, N_Y - 0.52, a[2] + 0.27, PTAP[1] - 0.27]
        return [a[0] - 0.62, NTAP[0] + RING + 0.27, a[2] + 0.62, NTAP[1] - 0.27]

    def psd(self):
        return self.leaf.c.shapes_of(self.m.inst, "pSD")[0]


class Leaf:
    def __init__(self, c):
        self.c = c
        self.nets = {}
        self.fets = []

    def net(self, name):
        return self.nets.setdefault(name, Net())

    def place(self, kind, spec, x, **options):
        f = Fet(self, kind, spec, x, **options)
        self.fets.append(f)
        self.wire(f)
        return f

    def wire(self, f):
        c = self.c
        side = 1 if f.top else -1

        # sources to the rail of their own ring
        for s in f.sources:
            if f.top:
                box(c, "Metal1", s[0], PTAP[0] + RING - 0.01, s[2], s[1] + 0.01)
            else:
                box(c, "Metal1", s[0], s[3] - 0.01, s[2], NTAP[1] + 0.01)

        # drain and gate toward the channel
        via1(c, f.dx, f.dy)
        self.net(f.drain).ends.append((f.dx, f.dy, side))
        if not f.pad:
            return
        if f.gate in ("vin", "vss"):
            # a supply gate takes the tap arm just across the channel
            arm = NTAP[0] + RING / 2 if f.gate == "vin" else PTAP[1] + RING / 2
            cut(c, "Via1", f.gx, f.gy)
            via1(c, f.gx, arm)
            box(c, "Metal2", f.gx - 0.1, min(f.gy, arm) - 0.145, f.gx + 0.1, max(f.gy, arm) + 0.145)
        else:
            self.net(f.gate).ends.append((f.gx, f.gy, side))
            self.net(f.gate).pads.append((f.gx - 0.15, f.gy - 0.15, f.gx + 0.15, f.gy + 0.15))

    def route(self):
        c = self.c
        for name, net in self.nets.items():
            ends = net.ends
            if len(ends) == 1 and name not in LONG:
                continue
            if name in LONG:
                self.long(name, ends)
                continue
            xs = sorted(set(round(e[0], 3) for e in ends))
            if len(xs) == 1:
                # straight between a column's nmos and pmos
                for e in ends:
                    cut(c, "Via1", e[0], e[1])
                ys = [e[1] for e in ends]
                box(c, "Metal2", xs[0] - 0.1, min(ys) - 0.145, xs[0] + 0.1, max(ys) + 0.145)
                continue
            ty = TRACKS[TRACK.get(name, 0)]
            for x, y, side in ends:
                cut(c, "Via1", x, y)
                box(c, "Metal2", x - 0.1, min(y, ty) - 0.145, x + 0.1, max(y, ty) + 0.145)
                cut(c, "Via2", x, ty)
            box(c, "Metal3", xs[0] - 0.145, ty - 0.1, xs[-1] + 0.145, ty + 0.1)

    def long(self, name, ends):
        """Metal4 at its height, down to each column of terminals through a via stack."""
        c = self.c
        level = LONG[name]
        columns = {}
        for x, y, side in ends:
            if side:
                columns.setdefault(round(x, 3), []).append(y)
        xs = sorted(set(columns) | set(round(e[0], 3) for e in ends))
        for x, ys in columns.items():
            for y in ys:
                cut(c, "Via1", x, y)
            low = min(ys, key=lambda y: abs(y - level))
            box(c, "Metal2", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)
            pad(c, "Metal2", x, low)
            stack(c, x, low, "Metal2", "Metal4")
            box(c, "Metal4", x - 0.1, min(low, level) - 0.1, x + 0.1, max(low, level) + 0.1)
        box(c, "Metal4", xs[0] - 0.1, level - 0.1, xs[-1] + 0.1, level + 0.1)


def oxide_and_implant(leaf):
    """Thick oxide over each run of hv devices, closed where two boxes would come closer
    than TGO.e, and pSD bridged between pmos that would come closer than pSD.b."""
    c = leaf.c
    for top in (True, False):
        row = sorted((f for f in leaf.fets if f.top == top), key=lambda f: f.m.active[0])
        runs = []
        for f in row:
            if not f.thick:
                continue
            b = f.tgo()
            if runs and b[0] - runs[-1][2] < 0.86:
                runs[-1][2] = max(runs[-1][2], b[2])
            else:
                runs.append(b)
        for b in runs:
            box(c, "ThickGateOx", *b)
        if top:
            continue
        for left, right in zip(row, row[1:]):
            p, q = left.psd(), right.psd()
            if 0 < q[0] - p[2] < 0.31:
                box(c, "pSD", p[2], max(p[1], q[1]), q[0], min(p[3], q[3]))


def ptap_ring(c, xs, x1, x2):
    """The ptap ring of the nmos row: two long arms and a cross arm at each group edge."""
    top = PTAP[1] + RING
    arms = [(x1, PTAP[0], x2, PTAP[0] + RING), (x1, PTAP[1], x2, top)]
    arms += [(x, PTAP[0], x + RING, top) for x in xs]
    for a in arms:
        box(c, "Activ", *a)
        box(c, "Metal1", *a)
        box(c, "pSD", a[0] - 0.03, a[1] - 0.03, a[2] + 0.03, a[3] + 0.03)
    for y in PTAP:
        contact_row(c, x1, x2, y + RING / 2)
    for x in xs:
        contact_column(c, x + RING / 2, PTAP[0] + RING + 0.2, PTAP[1] - 0.2)


def ntap_ring(c, x1, x2):
    """A well with its ntap ring, drawn by hand: the kit's ntap1 adds buried n-layer that
    notches the one the deck derives from a wide well (NBL.a)."""
    arms = [(x1, NTAP[0], x2, NTAP[0] + RING), (x1, NTAP[1], x2, NTAP[1] + RING),
            (x1, NTAP[0], x1 + RING, NTAP[1] + RING), (x2 - RING, NTAP[0], x2, NTAP[1] + RING)]
    for a in arms:
        box(c, "Activ", *a)
        box(c, "Metal1", *a)
    for y in NTAP:
        contact_row(c, x1, x2, y + RING / 2)
    for x in (x1 + RING / 2, x2 - RING / 2):
        contact_column(c, x, NTAP[0] + RING + 0.2, NTAP[1] - 0.2)
    box(c, "NWell", x1 - 0.24, WELL[0], x2 + 0.24, WELL[1])


def contact_row(c, x1, x2, y):
    n = int((x2 - x1 - 0.14 - 0.16) / 0.36) + 1
    x0 = x1 + (x2 - x1 - (n - 1) * 0.36) / 2
    for k in range(n):
        cut(c, "Cont", x0 + k * 0.36, y, 0.16)


def contact_column(c, x, y1, y2):
    n = int((y2 - y1 - 0.16) / 0.36) + 1
    y0 = y1 + (y2 - y1 - (n - 1) * 0.36) / 2
    for k in range(n):
        cut(c, "Cont", x, y0 + k * 0.36, 0.16)


def mim(c, size, x, y, sx, sy, plate=None):
    """A cap_cmim at (x, y) with its top plate led out on topmetal1 to a via stack at (sx, sy).

    The kit's top plate of a small mim is narrower than TM1.a allows, so topmetal1 is drawn over
    the whole mim less 0.12 and carried to the stack at that height.
    """
    c.pcell("cmim", x, y, w="%gu" % size, l="%gu" % size)
    lo, hi = y + 0.12, y + size - 0.12
    if sx > x:
        box(c, "TopMetal1", x + 0.12, lo, sx + 0.82, hi)
    else:
        box(c, "TopMetal1", sx - 0.82, lo, x + size - 0.12, hi)
    if plate:
        box(c, "Metal5", *plate)


def draw(ly):
    c = kit.Cell(ly, "fib3x_rb")
    leaf = Leaf(c)

    # phase-a report: off report, its readers and the on report
    a = 0.0
    na = [("xk7", 1.0, 0.6, "y7", "tan"), ("xe7", 1.0, 0.6, "pa", "y7"), ("xe2", 1.0, 0.6, "pa", "g2"),
          ("xia", 0.5, 0.6, "zan", "pa"), ("xia2", 0.3, 0.13, "za", "zan"), ("xoa", 0.5, 0.6, "ona", "g7")]
    pa = [("xua", 0.15, 1.0, "pa", "ta"), ("xia", 1.0, 0.5, "zan", "pa"), ("xia2", 0.6, 0.13, "za", "zan"),
          ("xoa", 1.0, 0.5, "ona", "g7")]
    report(leaf, a, na, pa)

    # phase-b report, the same less xe2
    b = a + 11.29
    nb = [("xk4", 1.0, 0.6, "y4", "tbn"), ("xe4", 1.0, 0.6, "pb", "y4"),
          ("xib", 0.5, 0.6, "zbn", "pb"), ("xib2", 0.3, 0.13, "zb", "zbn"), ("xob", 0.5, 0.6, "onb", "g4")]
    pb = [("xub", 0.15, 1.0, "pb", "tb"), ("xib", 1.0, 0.5, "zbn", "pb"), ("xib2", 0.6, 0.13, "zb", "zbn"),
          ("xob", 1.0, 0.5, "onb", "g4")]
    report(leaf, b, nb, pb)

    # rail detector
    r = b + 9.35
    nr = [("xri", 0.3, 0.13, "rail", "r"), ("xrr", 0.5, 0.13, "rst", "rail"), ("xrd", 1.0, 0.6, "r", "vout")]
    pr = [("xri", 0.6, 0.13, "rail", "r"), ("xrr", 1.0, 0.13, "rst", "rail"), ("xru", 0.15, 10.0, "r", "vss")]
    rail_detector(leaf, r, nr, pr)

    # comparator
    k = r + 4.90
    sinks = [("xk1", 0.3, 10.0, "n1c", "vin"), ("xk2", 0.3, 10.0, "n2c", "vin")]
    out_n = [("xc1", 0.5, 0.6, "c1", "n2c"), ("xc2", 1.0, 0.6, "gb", "c1"), ("xbh", 1.0, 0.6, "gb", "rst")]
    out_p = [("xm2", 1.0, 1.0, "n2c", "n1c"), ("xc1", 1.0, 0.5, "c1", "n2c"), ("xc2", 2.0, 0.5, "gb", "c1")]
    comparator(leaf, k, sinks, ("xm1", 1.0, 1.0, "n1c", "n1c"), out_n, out_p)

    oxide_and_implant(leaf)

    # rings and wells: one ptap ring with a cross arm between groups, a vin and a vout well
    ptap_ring(c, [a - 0.84, b - 0.84, r, k, k + 23.50], a - 0.84, k + 23.80)
    ntap_ring(c, a - 0.84, k + 13.17)
    ntap_ring(c, k + 15.45, k + 23.48)

    # vout from its well's top arm down to the long metal4
    vout = k + 16.1
    stack(c, vout, NTAP[1] + RING / 2, "Metal1", "Metal4")
    box(c, "Metal4", vout - 0.1, LONG["vout"] - 0.1, vout + 0.1, NTAP[1] + RING / 2 + 0.1)
    leaf.net("vout").ends.append((vout, LONG["vout"], 0))
    leaf.route()

    # the rail detector's capacitor, r on its metal5 plate and vin on top from the well's arm
    vin = (r + 6.32, NTAP[0] + RING / 2)
    stack(c, *vin, "Metal1", "TopMetal1")
    stack(c, r + 3.18, 4.5, "Metal2", "Metal5")
    mim(c, 2.6, r + 2.6, 2.5, *vin, plate=(r + 2.0, 1.9, r + 5.75, 5.7))

    ports(leaf, (vout, NTAP[1]))
    return c


def report(leaf, x, nrow, prow):
    """An off report with its reader, buffer and on report, from x.

    nrow holds the hold sink, one or two enables, the reader, its buffer and the on report's
    nmos; prow the pull-up, the reader, its buffer and the on report's pmos.
    """
    c = leaf.c
    two = len(nrow) == 6
    hold = leaf.place("nmosHV", nrow[0], x)
    leaf.place("nmosHV", nrow[1], x + PITCH)
    if two:
        enable = leaf.place("nmosHV", nrow[2], x + 2 * PITCH, flip=True)
        reader = x + 3 * PITCH
    else:
        enable = leaf.fets[-1]
        # room for the pull-up beside the reader's pmos
        reader = x + 2 * PITCH + 0.5
    buffer = reader + 1.28 + OXIDE
    on = buffer + 0.81 + OXIDE
    leaf.place("nmosHV", nrow[-3], reader)
    leaf.place("nmos", nrow[-2], buffer)
    on_n = leaf.place("nmosHV", nrow[-1], on)

    # pull-up drain right above the last enable's, pmos gates on the nmos gates' lines
    up = enable.dx - 1.62
    leaf.place("pmos", prow[0], up, pad_x=up + 0.84)
    leaf.place("pmosHV", prow[1], reader + 0.10, pad_x=reader + 0.64)
    leaf.place("pmos", prow[2], buffer)
    leaf.place("pmosHV", prow[3], on + 0.10, pad_x=on + 0.64)

    # the off report's capacitor right of a stack on the hold sink's drain, the on report's
    # left of a stack on its column, each on a vss plate down to the bottom arm
    hx = hold.dx
    stack(c, hx, 1.5, "Metal2", "TopMetal1")
    box(c, "Metal2", hx - 0.1, 1.355, hx + 0.1, max(hold.dy, 1.5) + 0.145)
    mim(c, 1.9, hx + 1.12, 0.55, hx, 1.5, plate=(hx + 0.52, -0.2, hx + 3.62, 3.05))
    stack(c, hx + 2.07, PTAP[0] + RING / 2, "Metal1", "Metal5")
    ox = on_n.dx
    stack(c, ox, 5.0, "Metal2", "TopMetal1")
    mim(c, 2.6, ox - 3.72, 3.85, ox, 5.0, plate=(ox - 4.32, -0.2, ox - 0.52, 7.05))
    stack(c, ox - 2.42, PTAP[0] + RING / 2, "Metal1", "Metal5")


def rail_detector(leaf, x, nrow, prow):
    leaf.place("nmos", nrow[0], x + 0.6)
    leaf.place("pmos", prow[0], x + 0.6)
    leaf.place("nmos", nrow[1], x + 1.71)
    leaf.place("pmos", prow[1], x + 1.71)

    # the pull-up's drain above the pull-down's, both on the left
    leaf.place("nmosHV", nrow[2], x + 3.06, flip=True)
    leaf.place("pmos", prow[2], x + 3.06, flip=True, pad_x=x + 4.3)


def comparator(leaf, x, sinks, diode, out_n, out_p):
    """The sinks below the vin well's end, the diode at that end, the vout side beyond."""
    c = leaf.c

    # the second sink above the first and shifted right: their gates touch and share one
    # contact, and their drains rise apart
    k1 = leaf.place("nmosHV", sinks[0], x + 0.84, pad=False)
    k2 = leaf.place("nmosHV", sinks[1], x + 1.34, y=N_Y + 0.65, pad_x=x + 5.0)
    for s in k1.sources + k2.sources:
        box(c, "Metal1", x + RING - 0.01, s[1], s[2], s[3])
    leaf.place("pmosHV", diode, x + 10.3, flip=True, pad_x=k1.dx)

    # vout side, inverters as columns
    leaf.place("pmosHV", out_p[0], x + 16.64, pad_x=x + 17.48)
    leaf.place("nmosHV", out_n[0], x + 18.52)
    leaf.place("pmosHV", out_p[1], x + 18.62, pad_x=x + 19.16)
    leaf.place("nmosHV", out_n[1], x + 20.10)
    leaf.place("pmosHV", out_p[2], x + 20.23, ng=2, pad_x=x + 20.74)
    leaf.place("nmosHV", out_n[2], x + 21.68, flip=True)


def ports(leaf, vout):
    """Signal ports on a gate's contact pad when alone, else on metal2 at a terminal."""
    c = leaf.c
    for name, net in leaf.nets.items():
        if name not in PORTS or name == "vout":
            continue
        if len(net.ends) == 1 and net.pads:
            c.pin("Metal1", *net.pads[0], name)
        else:
            x, y, side = net.ends[0]
            c.pin("Metal2", x - 0.1, y - 0.1, x + 0.1, y + 0.1, name)
    c.pin("Metal1", -0.8, PTAP[0], -0.6, PTAP[0] + RING, "vss")
    c.pin("Metal1", -0.8, NTAP[1], -0.6, NTAP[1] + RING, "vin")
    c.pin("Metal1", vout[0] - 0.1, vout[1], vout[0] + 0.1, vout[1] + RING, "vout")
