import klayout.db as db

from kit import CONT, Cell, Mos, um

NMOS_L = 0.6
PMOS_L = 0.5
KEEPER_L = 4.0

COLUMN = 0.16
TRACK = 0.24
TRUNK = 0.28
RING = 0.34


class Leaf(Cell):
    def column(self, x, y1, y2):
        self.vwire("Metal1", x, y1, y2, COLUMN)

    def via1(self, x, y, pad=False):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        if pad:
            self.box("Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)

    def via2(self, x, y, pad=False):
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal3", x - TRUNK / 2, y - 0.145, x + TRUNK / 2, y + 0.145)
        if pad:
            self.box("Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)

    def drop(self, x, y_head, y_via):
        """Metal1 from a gate head to its via, as wide as the head where they are close."""
        if abs(y_head - y_via) < 0.8:
            self.box("Metal1", x - 0.15, y_head, x + 0.15, y_via)
        else:
            self.column(x, y_head, y_via)

    def track(self, y, xs):
        x1, x2 = min(xs) - 0.145, max(xs) + 0.145
        self.hwire("Metal2", x1, max(x2, x1 + 0.6), y, TRACK)

    def trunk(self, x, y1, y2):
        self.vwire("Metal3", x, min(y1, y2) - 0.145, max(y1, y2) + 0.145, TRUNK)

    def contact(self, x, y):
        self.box("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)

    def head(self, gate, side, x1=None, x2=None):
        """A contacted poly pad at one end of a gate finger; returns its centre."""
        gx1, gy1, gx2, gy2 = gate
        xc = (gx1 + gx2) / 2
        x1 = max(gx1, xc - 0.3) if x1 is None else x1
        x2 = min(gx2, xc + 0.3) if x2 is None else x2
        if side == "top":
            y1, y2 = gy2 - 0.01, gy2 + 0.3
            yc = gy2 + 0.15
        else:
            y1, y2 = gy1 - 0.3, gy1 + 0.01
            yc = gy1 - 0.15
        self.box("GatPoly", x1, y1, x2, y2)
        self.contact((x1 + x2) / 2, yc)
        self.box("Metal1", (x1 + x2) / 2 - 0.15, yc - 0.15, (x1 + x2) / 2 + 0.15, yc + 0.15)
        return (x1 + x2) / 2, yc

    def ring(self, x1, y1, x2, y2, implant=None):
        """A tap ring: active, contacts and metal1 along the four sides."""
        sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
                 (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]
        for side in sides:
            self.box("Activ", *side)
            self.box("Metal1", *side)
            if implant:
                self.box(implant, side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
        pitch = 0.4
        for y in (y1 + RING / 2, y2 - RING / 2):
            count = int((x2 - x1 - 0.3) / pitch)
            start = (x1 + x2) / 2 - (count - 1) * pitch / 2
            for k in range(count):
                self.contact(start + k * pitch, y)
        for x in (x1 + RING / 2, x2 - RING / 2):
            count = int((y2 - y1 - 2 * RING - 0.3) / pitch)
            start = (y1 + y2) / 2 - (count - 1) * pitch / 2
            for k in range(count):
                self.contact(x, start + k * pitch)


class Row:
    """Single-finger devices in one diffusion, each sharing its source/drain strips with its
    neighbours. The nets alternate strip, gate, strip, ... from the left."""

    def __init__(self, leaf, kind, x, y, w, l, nets):
        self.strips = []
        self.gates = []
        step = 0.0
        for k in range(len(nets) // 2):
            mos = Mos(leaf, kind, x + k * step, y, w, l)
            step = mos.sd[1][0] - mos.sd[0][0]
            if k == 0:
                self.add_strip(mos.sd[0], nets[0])
            self.add_strip(mos.sd[1], nets[2 * k + 2])
            self.gates.append((mos.gates[0], nets[2 * k + 1]))

    def add_strip(self, box, net):
        self.strips.append(((box[0] + box[2]) / 2, net, box))

    def strips_of(self, net):
        return [(x, box) for x, n, box in self.strips if n == net]

    def gates_of(self, net):
        return [g for g, n in self.gates if n == net]


def xc(gate):
    return (gate[0] + gate[2]) / 2


def draw(ly):
    c = Leaf(ly, "fib3x_ls")

    # pull-down chains in abba, xrq and a dummy at each end
    n1 = [Row(c, "nmosHV", -6.63, 0.0, 1.0, NMOS_L, ["vss", "vss", "vss", "rst", "q"]),
          Row(c, "nmosHV", -4.07, 0.0, 1.0, NMOS_L,
              ["sn", "in", "ms", "qb", "vss", "q", "mr", "inb", "rn",
               "inb", "mr", "q", "vss", "qb", "ms", "in", "sn"]),
          Row(c, "nmosHV", 4.37, 0.0, 1.0, NMOS_L, ["q", "rst", "vss", "vss", "vss"])]

    # nand latch nmos in abba
    y_n2 = 3.18
    n2 = [Row(c, "nmosHV", -5.65, y_n2, 0.5, NMOS_L, ["vss", "vss", "vss"]),
          Row(c, "nmosHV", -4.07, y_n2, 0.5, NMOS_L,
              ["q", "sn", "mq", "qb", "vss", "q", "mb", "rn", "qb",
               "rn", "mb", "q", "vss", "qb", "mq", "sn", "q"]),
          Row(c, "nmosHV", 4.37, y_n2, 0.5, NMOS_L, ["vss", "vss", "vss"])]

    # nand latch pmos in abab, xps left and xpr right
    y_p = 9.51
    restore = [Row(c, "pmosHV", -5.15, y_p, 0.5, PMOS_L, ["vdd", "vdd", "vdd", "qb", "sn"]),
               Row(c, "pmosHV", 3.09, y_p, 0.5, PMOS_L, ["rn", "q", "vdd", "vdd", "vdd"])]
    latch = Row(c, "pmosHV", -2.79, y_p, 1.0, PMOS_L,
                ["vdd", "vdd", "vdd", "sn", "q", "qb", "vdd", "rn", "qb", "q", "vdd", "vdd", "vdd"])
    p1 = [restore[0], latch, restore[1]]

    # keepers
    y_p3 = 11.01
    p3 = Row(c, "pmosHV", -4.59, y_p3, 0.15, KEEPER_L, ["sn", "vss", "vdd", "vss", "rn"])

    # one pSD over all pmos rows, which closes the notches between them (pSD.b)
    c.box("pSD", -5.33, y_p - 0.4, 5.33, y_p3 + 0.625)

    def strips(rows, net):
        return [s for r in rows for s in r.strips_of(net)]

    def gates(rows, net):
        return [g for r in rows for g in r.gates_of(net)]

    # rings, wells and thick oxide
    ptap = (-7.57, -3.0, 7.57, 5.72)
    ntap = (-5.79, 7.02, 5.79, 12.70)
    c.ring(*ptap, implant="pSD")
    c.ring(*ntap)
    nwell = (ntap[0] - 0.65, ntap[1] - 0.65, ntap[2] + 0.65, ntap[3] + 0.65)
    c.box("NWell", *nwell)
    outline = (ptap[0] - 0.27, ptap[1] - 0.27, ptap[2] + 0.27, nwell[3])
    c.box("ThickGateOx", *outline)
    y_vss_low = ptap[1] + RING / 2
    y_vss_high = ptap[3] - RING / 2
    y_vdd_low = ntap[1] + RING / 2
    y_vdd_high = ntap[3] - RING / 2

    # metal3 trunks
    x_sn, x_q, x_qb, x_rn, x_vss = -1.96, -0.98, 0.0, 0.55, 1.96
    x_in, x_inb, x_rst = -1.2, 0.4, 1.6

    # below the chains
    for x, box in strips(n1, "vss"):
        c.column(x, y_vss_low, box[3])
    for g in gates(n1, "vss"):
        x, y = c.head(g, "bottom")
        c.column(x, y_vss_low, y)
    y_mr, y_ms, y_in, y_rst = -0.83, -1.33, -1.83, -2.33
    for y, net in ((y_mr, "mr"), (y_ms, "ms")):
        xs = []
        for x, box in strips(n1, net):
            c.column(x, y, box[3])
            c.via1(x, y)
            xs.append(x)
        c.track(y, xs)
    for y, net, x_trunk in ((y_in, "in", x_in), (y_rst, "rst", x_rst)):
        xs = [x_trunk]
        for g in gates(n1, net):
            x, yh = c.head(g, "bottom")
            c.column(x, y, yh)
            c.via1(x, y)
            xs.append(x)
        c.track(y, xs)
        c.via2(x_trunk, y)
        c.trunk(x_trunk, y, outline[1] + 0.145)
    inb = gates(n1, "inb")
    x, y_bar = c.head(inb[0], "bottom", inb[0][0], inb[1][2])
    c.hwire("Metal1", x, x_inb + 0.105, y_bar, 0.3)
    c.via1(x_inb, y_bar, pad=True)
    c.via2(x_inb, y_bar)
    c.trunk(x_inb, y_bar, outline[1] + 0.145)

    # between the chains and the latch nmos
    y_sn, y_q, y_qb = 1.35, 1.85, 2.35
    xs = [x_sn]
    for x, box in strips(n1, "sn"):
        c.column(x, box[3], y_sn)
        c.via1(x, y_sn)
        xs.append(x)
    for g in gates(n2, "sn"):
        x, y = c.head(g, "bottom")
        c.column(x, y_sn, y)
        c.via1(x, y_sn)
        xs.append(x)
    c.track(y_sn, xs)
    c.via2(x_sn, y_sn)

    # q and qb gates run on one poly line through both nmos rows
    for net, y_cont, y_via in (("q", y_sn, y_q), ("qb", y_q, y_qb)):
        xs = []
        for low, high in zip(n1[1].gates_of(net), n2[1].gates_of(net)):
            c.box("GatPoly", low[0], low[3] - 0.01, low[2], high[1] + 0.01)
            x = xc(low)
            c.contact(x, y_cont)
            c.box("Metal1", x - 0.15, y_cont - 0.15, x + 0.15, y_cont + 0.15)
            c.column(x, y_cont, y_via)
            c.via1(x, y_via)
            xs.append(x)
        if net == "q":
            for x, box in strips(n1, "q"):
                c.column(x, box[3], y_q)
                c.via1(x, y_q)
                xs.append(x)
            x_trunk = x_q
        else:
            x_trunk = x_qb
        c.track(y_via, xs + [x_trunk])
        c.via2(x_trunk, y_via)

    rn = gates(n2, "rn")
    x, y_rn = c.head(rn[0], "bottom", rn[0][0], rn[1][2])
    (x_s4, box), = strips(n1, "rn")
    c.column(x_s4, box[3], y_rn)
    c.hwire("Metal1", x, x_rn + 0.105, y_rn, 0.3)
    c.via1(x_rn, y_rn, pad=True)
    c.via2(x_rn, y_rn)

    # above the latch nmos
    for x, box in strips(n2, "vss"):
        c.column(x, box[1], y_vss_high)
    for g in gates(n2, "vss"):
        x, y = c.head(g, "top")
        c.column(x, y, y_vss_high)
    y_mb, y_mq, y_q2 = 4.03, 4.53, 5.03
    for y, net in ((y_mb, "mb"), (y_mq, "mq"), (y_q2, "q")):
        xs = []
        for x, box in strips(n2, net):
            c.column(x, box[1], y)
            c.via1(x, y)
            xs.append(x)
        if net == "q":
            xs.append(x_q)
            c.via2(x_q, y)
        c.track(y, xs)

    # qb drops to its trunk inside the row
    (x, box), = strips(n2, "qb")
    y = (box[1] + box[3]) / 2
    c.via1(x, y, pad=True)
    c.via2(x, y)

    # vss for the keeper gates
    c.via1(x_vss, y_vss_high, pad=True)
    c.via2(x_vss, y_vss_high)

    # below the pmos rows
    for x, box in strips(p1, "vdd"):
        c.column(x, y_vdd_low, box[3])
    for g in gates(p1, "vdd"):
        x, y = c.head(g, "bottom")
        c.column(x, y_vdd_low, y)
    y_u1, y_u2, y_u3 = 7.70, 8.18, 8.66
    for net, y, x_trunk in (("sn", y_u1, x_sn), ("rn", y_u1, x_rn), ("q", y_u2, x_q), ("qb", y_u3, x_qb)):
        xs = [x_trunk]
        for g in gates(p1, net):
            x, yh = c.head(g, "bottom")
            c.drop(x, yh, y)
            c.via1(x, y)
            xs.append(x)
        for x, box in latch.strips_of(net):
            c.column(x, y, box[1])
            c.via1(x, y)
            xs.append(x)
        c.track(y, xs)
        c.via2(x_trunk, y)

    # between the latch pmos and the keepers
    y_v = 10.81
    for net, x_trunk in (("sn", x_sn), ("rn", x_rn)):
        xs = [x_trunk]
        for x, box in strips(restore, net):
            c.column(x, box[3], y_v)
            c.via1(x, y_v)
            xs.append(x)
        for x, box in p3.strips_of(net):
            c.column(x, y_v, box[3])
            c.via1(x, y_v)
            xs.append(x)
        c.track(y_v, xs)
        c.via2(x_trunk, y_v)

    # above the keepers
    y_w = 12.01
    xs = [x_vss]
    for g in p3.gates_of("vss"):
        x, y = c.head(g, "top")
        c.drop(x, y, y_w)
        c.via1(x, y_w)
        xs.append(x)
    c.track(y_w, xs)
    c.via2(x_vss, y_w)
    for x, box in p3.strips_of("vdd"):
        c.column(x, box[1], y_vdd_high)

    # trunks
    c.trunk(x_sn, y_sn, y_v)
    c.trunk(x_rn, y_rn, y_v)
    c.trunk(x_vss, y_vss_high, y_w)
    c.trunk(x_q, y_q, outline[3] - 0.145)
    c.trunk(x_qb, y_qb, outline[3] - 0.145)

    # ports
    for net, x in (("in", x_in), ("inb", x_inb), ("rst", x_rst)):
        c.pin("Metal3", x - TRUNK / 2, outline[1], x + TRUNK / 2, outline[1] + 0.5, net)
    for net, x in (("q", x_q), ("qb", x_qb)):
        c.pin("Metal3", x - TRUNK / 2, outline[3] - 0.5, x + TRUNK / 2, outline[3], net)
    c.pin("Metal1", -1.0, ntap[3] - RING, 1.0, ntap[3], "vdd")
    c.pin("Metal1", -1.0, ptap[1], 1.0, ptap[1] + RING, "vss")

    c.cell.transform(db.Trans(um(-outline[0]), um(-outline[1])))
    return c
