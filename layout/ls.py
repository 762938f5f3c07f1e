import klayout.db as db

from kit import CONT, Cell, Mos, um

NMOS_L = 0.6
PMOS_L = 0.5
KEEPER_L = 4.0

COLUMN = 0.16
WIRE = 0.2
RING = 0.34


class Leaf(Cell):
    def column(self, x, y1, y2):
        self.vwire("Metal1", x, y1, y2, COLUMN)

    def link(self, y, x1, x2):
        self.hwire("Metal1", x1, x2, y, COLUMN)

    def drop(self, x, y_head, y_via):
        """Metal1 from a gate head to its via, as wide as the head where they are close."""
        if abs(y_head - y_via) < 0.8:
            self.box("Metal1", x - 0.15, y_head, x + 0.15, y_via)
        else:
            self.column(x, y_head, y_via)

    def via1(self, x, y):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def via2(self, x, y):
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal3", x - WIRE / 2, y - 0.145, x + WIRE / 2, y + 0.145)

    def stack(self, x, y):
        """Metal1 up to metal3 at one point, with a metal2 pad of the minimum area."""
        self.via1(x, y)
        self.box("Metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.via2(x, y)

    def track(self, y, xs):
        self.hwire("Metal2", min(xs) - 0.145, max(xs) + 0.145, y, WIRE)

    def riser(self, x, y1, y2):
        self.vwire("Metal3", x, min(y1, y2) - 0.145, max(y1, y2) + 0.145, WIRE)

    def contact(self, x, y):
        self.box("Cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)

    def head(self, gate, side, x1=None, x2=None):
        """A contacted poly pad at one end of a gate finger; returns its centre."""
        gx1, gy1, gx2, gy2 = gate
        xc = (gx1 + gx2) / 2
        x1 = xc - 0.15 if x1 is None else x1
        x2 = xc + 0.15 if x2 is None else x2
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


def draw(ly):
    c = Leaf(ly, "fib3x_ls")

    def strips(rows, net):
        return [s for r in rows for s in r.strips_of(net)]

    def gates(rows, net):
        return [g for r in rows for g in r.gates_of(net)]

    # pull-down chains in abba, a dummy at each end
    chain = Row(c, "nmosHV", -4.07, 0.0, 1.0, NMOS_L,
                ["sn", "in", "ms", "qb", "vss", "q", "mr", "inb", "rn",
                 "inb", "mr", "q", "vss", "qb", "ms", "in", "sn"])
    n1 = [Row(c, "nmosHV", -5.65, 0.0, 1.0, NMOS_L, ["vss", "vss", "vss"]), chain,
          Row(c, "nmosHV", 4.37, 0.0, 1.0, NMOS_L, ["vss", "vss", "vss"])]

    # nand latch nmos in abba, one xrq finger and a dummy at each end
    y_n2 = 2.0
    latch_n = Row(c, "nmosHV", -4.07, y_n2, 0.5, NMOS_L,
                  ["q", "sn", "mq", "qb", "vss", "q", "mb", "rn", "qb",
                   "rn", "mb", "q", "vss", "qb", "mq", "sn", "q"])
    n2 = [Row(c, "nmosHV", -6.63, y_n2, 1.0, NMOS_L, ["vss", "vss", "vss", "rst", "q"]), latch_n,
          Row(c, "nmosHV", 4.37, y_n2, 1.0, NMOS_L, ["q", "rst", "vss", "vss", "vss"])]

    # q and qb gates run on one poly line through both rows
    for net in ("q", "qb"):
        for low, high in zip(chain.gates_of(net), latch_n.gates_of(net)):
            c.box("GatPoly", low[0], low[3] - 0.01, low[2], high[1] + 0.01)

    # keepers, drains inward
    y_k = 7.6
    keepers = [Row(c, "pmosHV", -5.91, y_k, 0.15, KEEPER_L, ["vdd", "vss", "sn"]),
               Row(c, "pmosHV", 0.29, y_k, 0.15, KEEPER_L, ["rn", "vss", "vdd"])]

    # restore pair sharing vdd, dummies apart
    y_r = 8.7
    restore = Row(c, "pmosHV", -1.47, y_r, 0.5, PMOS_L, ["sn", "qb", "vdd", "q", "rn"])
    restore_dummies = [Row(c, "pmosHV", -2.95, y_r, 0.5, PMOS_L, ["vdd", "vdd", "vdd"]),
                       Row(c, "pmosHV", 0.89, y_r, 0.5, PMOS_L, ["vdd", "vdd", "vdd"])]

    # nand latch pmos in abab, a dummy at each end
    y_p = 10.05
    latch_p = Row(c, "pmosHV", -2.79, y_p, 1.0, PMOS_L,
                  ["vdd", "vdd", "vdd", "sn", "q", "qb", "vdd", "rn", "qb", "q", "vdd", "vdd", "vdd"])

    # one pSD over all pmos rows, which closes the notches between them (pSD.b)
    c.box("pSD", -6.09, y_k - 0.325, 5.21, y_p + 1.4)

    # rings, wells and thick oxide
    ptap = (-7.57, -2.89, 7.57, 5.24)
    ntap = (-7.04, 6.54, 6.24, 12.24)
    c.ring(*ptap, implant="pSD")
    c.ring(*ntap)
    nwell = (ntap[0] - 0.65, ntap[1] - 0.65, ntap[2] + 0.65, ntap[3] + 0.65)
    c.box("NWell", *nwell)
    outline = (ptap[0] - 0.27, ptap[1] - 0.27, ptap[2] + 0.27, nwell[3])
    c.box("ThickGateOx", *outline)
    y_vss_low = ptap[1] + RING
    y_vss_high = ptap[3] - RING
    y_vdd_low = ntap[1] + RING

    # metal3 risers; each slow node keeps clear of the output that swings against it
    # (sn of q, rn of qb), so q runs right of rn and qb left of sn
    x_sn, x_rn, x_q, x_qb = -1.32, 0.44, 2.2, -3.08

    # below the chains
    for x, box in strips(n1, "vss"):
        c.column(x, y_vss_low, box[1])
    for g in gates(n1, "vss"):
        x, y = c.head(g, "bottom")
        c.box("Metal1", x - 0.57, y - 0.15, x, y + 0.15)
    y_mr, y_ms, y_in, y_rst = -0.9, -1.35, -1.8, -2.25
    for y, net in ((y_mr, "mr"), (y_ms, "ms")):
        xs = []
        for x, box in chain.strips_of(net):
            c.column(x, y, box[1])
            c.via1(x, y)
            xs.append(x)
        c.track(y, xs)
    xs = []
    for g in chain.gates_of("in"):
        x, y = c.head(g, "bottom")
        c.column(x, y_in, y)
        c.via1(x, y_in)
        xs.append(x)
    c.track(y_in, xs)
    x_in, x_inb, x_rst = -1.5, 0.0, 1.5
    c.via2(x_in, y_in)
    c.riser(x_in, y_in, outline[1] + 0.145)
    inb = chain.gates_of("inb")
    x, y_inb = c.head(inb[0], "bottom", inb[0][0], inb[1][2])
    c.stack(x_inb, y_inb)
    c.riser(x_inb, y_inb, outline[1] + 0.145)

    # rst from the xrq heads down the outer columns
    xs = []
    for g in gates(n2, "rst"):
        x, y = c.head(g, "bottom")
        c.drop(x, y, 1.35)
        c.via1(x, 1.35)
        c.vwire("Metal2", x, y_rst - WIRE / 2, 1.35 + 0.145, WIRE)
        xs.append(x)
    c.track(y_rst, xs)
    c.via2(x_rst, y_rst)
    c.riser(x_rst, y_rst, outline[1] + 0.145)

    # between the chains and the latch nmos: sn joins both ends low on metal3
    y_sn, y_link = 1.2, 1.67
    for (x, box), g in zip(chain.strips_of("sn"), latch_n.gates_of("sn")):
        xh, yh = c.head(g, "bottom")
        c.column(x, box[3], y_link + COLUMN / 2)
        c.link(y_link, x, xh)
        c.stack(x, y_sn)
    c.hwire("Metal3", -3.92 - 0.145, 3.92 + 0.145, y_sn, WIRE)
    rn = latch_n.gates_of("rn")
    x, y = c.head(rn[0], "bottom", rn[0][0], rn[1][2])
    (x_strip, box), = chain.strips_of("rn")
    c.column(x_strip, box[3], y)
    c.box("Metal1", x - 0.15, y - 0.15, x_rn + 0.105, y + 0.145)
    c.stack(x_rn, y)
    y_rn_low = y
    for (x, low), (_, high) in zip(chain.strips_of("vss"), latch_n.strips_of("vss")):
        c.column(x, low[3], high[1])

    # above the latch nmos
    y_q, y_mq, y_mb, y_qb = 3.2, 3.65, 4.1, 4.55
    for net, y in (("q", y_q), ("mq", y_mq), ("mb", y_mb), ("qb", y_qb)):
        xs = []
        for x, box in strips(n2, net):
            c.column(x, box[3], y)
            c.via1(x, y)
            xs.append(x)
        for g in latch_n.gates_of(net):
            x, yh = c.head(g, "top")
            c.drop(x, yh, y)
            c.via1(x, y)
            xs.append(x)
        if net == "qb":
            xs.append(x_qb)
        c.track(y, xs)
    for x, box in strips(n2[::2], "vss"):
        c.column(x, box[3], y_vss_high)
    for row in n2[::2]:
        (g,) = row.gates_of("vss")
        x, y = c.head(g, "top")
        outer = max((s for s, _ in row.strips_of("vss")), key=abs)
        c.box("Metal1", min(x, outer) - 0.15, y - 0.15, max(x, outer) + 0.15, y + 0.15)

    # keepers: vss gates from the ptap ring on metal3, vdd to the ring below
    for row, x in ((keepers[0], -5.0), (keepers[1], 4.1)):
        (g,) = row.gates_of("vss")
        _, y = c.head(g, "bottom", x - 0.15, x + 0.15)
        c.stack(x, y)
        c.stack(x, y_vss_high + RING / 2)
        c.riser(x, y_vss_high + RING / 2, y)
        (s, box), = row.strips_of("vdd")
        c.column(s, y_vdd_low, box[1])

    # keeper drain, restore drain and latch gate on one metal1 column each
    y_land = y_k + 0.15
    for net in ("sn", "rn"):
        (x, low), = strips(keepers, net)
        (g,) = latch_p.gates_of(net)
        _, y = c.head(g, "bottom")
        c.column(x, low[1], y)
        c.stack(x, y_land)

    # restore gates from below, on metal2 to the q and qb risers
    for net, x_riser in (("qb", x_qb), ("q", x_q)):
        (g,) = restore.gates_of(net)
        x, y = c.head(g, "bottom")
        c.via1(x, y)
        c.track(y, [x, x_riser])
        c.via2(x_riser, y)
    for row in restore_dummies:
        (g,) = row.gates_of("vdd")
        x, y = c.head(g, "bottom")
        xs = [s for s, _ in row.strips_of("vdd")]
        c.box("Metal1", min(xs) - 0.08, y - 0.15, max(xs) + 0.08, y + 0.15)
        for s, box in row.strips_of("vdd"):
            c.column(s, y_vdd_low, box[1])

    # latch vdd through the restore row
    y_jog = y_r + 0.5 + COLUMN / 2
    (x, box), = restore.strips_of("vdd")
    c.column(x, y_vdd_low, box[1])
    tops = [s for s, _ in latch_p.strips_of("vdd")]
    for s, box in latch_p.strips_of("vdd"):
        c.column(s, y_jog, box[1])
    centre = min(tops, key=abs)
    c.link(y_jog, x - COLUMN / 2, centre + COLUMN / 2)
    for row, side in zip(restore_dummies, (-1, 1)):
        xs = [s for s, _ in row.strips_of("vdd")] + [s for s in tops if s * side > 0]
        c.link(y_jog, min(xs) - COLUMN / 2, max(xs) + COLUMN / 2)
    for g in latch_p.gates_of("vdd"):
        x, y = c.head(g, "bottom")
        outer = x - 0.44 if x < 0 else x + 0.44
        c.box("Metal1", min(x, outer) - 0.15, y - 0.15, max(x, outer) + 0.15, y + 0.15)

    # qb gate and drain of the latch, under it
    (g,) = latch_p.gates_of("qb")
    x, y_qb_low = c.head(g, "bottom")
    c.via1(x, y_qb_low)
    (x_strip, box), = latch_p.strips_of("qb")
    c.column(x_strip, y_qb_low, box[1])
    c.via1(x_strip, y_qb_low)
    c.track(y_qb_low, [x_qb, x_strip])
    c.via2(x_qb, y_qb_low)

    # q drain to its gate over the latch
    (x_strip, box), = latch_p.strips_of("q")
    (g,) = latch_p.gates_of("q")
    _, y_head = c.head(g, "top")
    y_clear = box[3] + 0.18 + COLUMN / 2
    c.column(x_strip, box[3], y_clear)
    c.box("Metal1", x_strip - COLUMN / 2, y_head - 0.15, x_q + 0.105, y_clear + COLUMN / 2)
    c.stack(x_q, y_head)

    # risers
    c.riser(x_sn, y_sn, y_land)
    c.riser(x_rn, y_rn_low, y_land)
    c.via2(x_q, y_q)
    c.riser(x_q, y_q, y_head)
    c.via2(x_qb, y_qb)
    c.riser(x_qb, y_qb, y_qb_low)

    # ports
    for net, x in (("in", x_in), ("inb", x_inb), ("rst", x_rst)):
        c.pin("Metal3", x - WIRE / 2, outline[1], x + WIRE / 2, outline[1] + 0.5, net)
    y_port = (ptap[3] + ntap[1]) / 2
    for net, x in (("q", x_q), ("qb", x_qb)):
        c.pin("Metal3", x - WIRE / 2, y_port - 0.25, x + WIRE / 2, y_port + 0.25, net)
    c.pin("Metal1", -1.0, ntap[3] - RING, 1.0, ntap[3], "vdd")
    c.pin("Metal1", -1.0, ptap[1], 1.0, ptap[1] + RING, "vss")

    c.cell.transform(db.Trans(um(-outline[0]), um(-outline[1])))
    return c
