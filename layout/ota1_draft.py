import sys

import klayout.db as db

from int1 import GRID, Canvas, Terminal, bar_nodes, down, mim, picture, snap, up


# TRANSISTORS
class Strip:
    """One diffusion row of gates: seq = [region, gate, region, ..., region].

    A region is a net, or a pair (left, right) for a break in the diffusion. A gate is a net or
    "dummy" (tied to the outer region). Gates of the net `top` get the poly bar above the
    diffusion, those of `bottom` the one below. Every region net gets a met2 bar on its own
    grid line, the line that `order` names for it or else the next free one from the top;
    the gate bars carry met2 as well.
    """

    def __init__(self, canvas, x0, ytop_bar, kind, w, l, seq, top, bottom=None, lvt=True, extend=0, align=False,
                 order=None):
        self.terminals = []
        self.bars = {}                         # net -> [(x1, x2, y)] of its met2 bars
        c = canvas
        if align:
            x0 += (-(x0 + 290 + l // 2)) % GRID
        gate_y = ytop_bar                      # centre of the top gate bar, on the grid
        y0 = gate_y - 515 - w                  # diffusion bottom
        y1 = y0 + w
        self.kind, self.w, self.l = kind, w, l
        regions, gates, x = [], [], x0
        segments, start = [], x0
        for index, item in enumerate(seq):
            if index % 2 == 0:
                if isinstance(item, tuple):
                    left, right = item
                    regions.append((left, x + 150))
                    segments.append((start, x + 290))
                    start = x + 290 + 270
                    if align:
                        start += (-(start + 290 + l // 2)) % GRID
                    x = start
                    regions.append((right, x + 150))
                    x += 290
                else:
                    edge = index in (0, len(seq) - 1)
                    regions.append((item, x + (150 if index == 0 else 140)))
                    x += 290 if edge else 280
            else:
                gates.append((item, x))
                x += l
        segments.append((start, x))
        self.x1, self.x2 = x0, x
        for xa, xb in segments:
            c.box("diff", xa, y0, xb, y1)
        self.y0, self.y1 = y0, y1

        # contacts on the regions
        count = max(1, (w - 290) // 360 + 1)
        span = (count - 1) * 360 + 170
        ys = snap(y0 + (w - span) / 2)
        strip_bottom = ys - 60
        if extend:
            strip_bottom = min(strip_bottom, y0 - extend)
        for net, cx in regions:
            for k in range(count):
                yy = ys + k * 360
                c.box("licon", cx - 85, yy, cx + 85, yy + 170)
                c.box("mcon", cx - 85, yy, cx + 85, yy + 170)
            c.box("li", cx - 85, ys - 90, cx + 85, ys + span + 90)
            top_m1 = max(ys + span + 60, strip_bottom + 400)
            c.box("met1", cx - 130, strip_bottom, cx + 130, top_m1)
        self.m1_lo, self.m1_hi = strip_bottom, ys + span + 60

        # implants, wells, threshold
        c.box("nsdm" if kind == "n" else "psdm", x0 - 125, y0 - 125, x + 125, y1 + 125)
        if lvt:
            c.box("lvtn", x0 - 180, y0 - 180, x + 180, y1 + 180)

        # gates
        tops = {top} if isinstance(top, str) else set(top or ())
        bottoms = {bottom} if isinstance(bottom, str) else set(bottom or ())
        groups = []                            # (side, net, [gx...]) of gates joined by one poly bar
        for index, (net, gx) in enumerate(gates):
            ya, yb = y0 - 130, y1 + 130
            side = "top" if net in tops else "bottom" if net in bottoms else None
            if side == "top":
                yb = gate_y + 165
            elif side == "bottom":
                ya = y0 - 680
            c.box("poly", gx, ya, gx + l, yb)
            if net == "dummy":
                self._dummy(c, gx, y1, regions[0] if index == 0 else regions[-1])
            if side:
                same = [g for g in groups if g[0] == side]
                if same and same[-1][1] == net:
                    same[-1][2].append(gx)
                else:
                    groups.append((side, net, [gx]))
        for side, net, xs in groups:
            cy = gate_y if side == "top" else y0 - 515
            centres = [gx + l // 2 for gx in xs]
            xa = min(xs[0], centres[0] - 135)
            xb = max(xs[-1] + l, centres[-1] + 135)
            c.box("poly", xa, cy - 165, xb, cy + 165)
            c.box("npc", centres[0] - 185, cy - 185, centres[-1] + 185, cy + 185)
            for cx in centres:
                c.box("licon", cx - 85, cy - 85, cx + 85, cy + 85)
                c.box("mcon", cx - 85, cy - 85, cx + 85, cy + 85)
            c.box("li", centres[0] - 85, cy - 165, centres[-1] + 85, cy + 165)
            ma, mb = centres[0] - 245, centres[-1] + 245
            c.box("met1", ma, cy - 145, mb, cy + 145)
            for vx in range(ma + 170, mb - 170 + 1, 1600):
                c.box("via", vx - 75, cy - 75, vx + 75, cy + 75)
            xb2 = max(mb, up(ma + 185) + 185)
            line = cy if side == "top" else down(cy)
            c.box("met2", ma, line - 170, xb2, cy + 170)
            self.terminals.append(Terminal(net, bar_nodes(ma, xb2, line), "met3"))
            self.bars.setdefault(net, []).append((ma, xb2, line))

        # met2 bars of the regions, one grid line a net
        nets = []
        for net, _ in regions:
            if net not in nets:
                nets.append(net)
        lines = list(range(down(self.m1_hi - 160), strip_bottom + 160 - 1, -GRID))
        lines = [y for y in lines if y <= gate_y - GRID]
        order = dict(order or {})
        free = [y for y in lines if y not in order.values()]
        if len(free) < len([net for net in nets if net not in order]):
            raise ValueError(f"strip at {x0} needs {len(nets)} lines, has {len(lines)}")
        self.lines = {}
        for net in nets:
            y = order[net] if net in order else free.pop(0)
            if y not in lines:
                raise ValueError(f"strip at {x0}: line {y} of {net} is off its contacts")
            xs = [cx for n, cx in regions if n == net]
            xa, xb = xs[0] - 130, xs[-1] + 130
            if xb - xa < 2 * 185 + 200 or not bar_nodes(xa, xb, y):
                xb = max(xb, up(xa + 185) + 185)
            c.box("met2", xa, y - 170, xb, y + 170)
            for cx in xs:
                c.box("via", cx - 75, y - 75, cx + 75, y + 75)
            self.terminals.append(Terminal(net, bar_nodes(xa, xb, y), "met3"))
            self.bars.setdefault(net, []).append((xa, xb, y))
            self.lines[net] = y
        self.regions, self.gates = regions, gates
        self.bottom_y = min(strip_bottom, y0 - 125, y0 - 680 if bottoms else y0)

    def _dummy(self, c, gx, y1, outer):
        """Tie a dummy gate to its outer region in li, through a poly head above the diffusion."""
        l = self.l
        cx = gx + l // 2
        hy = y1 + 350
        c.box("poly", gx, y1, gx + l, hy + 330)
        c.box("poly", min(gx, cx - 135), hy, max(gx + l, cx + 135), hy + 330)
        c.box("npc", cx - 185, hy - 20, cx + 185, hy + 350)
        c.box("licon", cx - 85, hy + 80, cx + 85, hy + 250)
        ox = outer[1]
        c.box("li", min(cx, ox) - 85, hy, max(cx, ox) + 85, hy + 330)
        c.box("li", ox - 85, y1 - 200, ox + 85, hy + 330)


def tap_row(c, x1, x2, ycentre, kind, net, terminals, bar=True):
    """A substrate (ptap) or well (ntap) tie, 0.34 um tall, with met1 and (bar) a met2 bar on ycentre."""
    ya, yb = ycentre - 170, ycentre + 170
    c.box("tap", x1, ya, x2, yb)
    c.box("psdm" if kind == "p" else "nsdm", x1 - 125, ya - 125, x2 + 125, yb + 125)
    c.box("li", x1, ycentre - 85 - 80, x2, ycentre + 85 + 80)
    for x in range(x1 + 120, x2 - 120 - 170 + 1, 360):
        c.box("licon", x, ycentre - 85, x + 170, ycentre + 85)
        c.box("mcon", x, ycentre - 85, x + 170, ycentre + 85)
    c.box("met1", x1, ycentre - 145, x2, ycentre + 145)
    if bar:
        for x in range(x1 + 300, x2 - 300, 1600):
            c.box("via", x - 75, ycentre - 75, x + 75, ycentre + 75)
        c.box("met2", x1, ycentre - 170, x2, ycentre + 170)
        terminals.append(Terminal(net, bar_nodes(x1, x2, ycentre), "met3"))


def span(seq, l):
    """Width of a strip's diffusion, breaks included."""
    width = len(seq[1::2]) * l
    for index, item in enumerate(seq[::2]):
        edge = index in (0, len(seq) // 2)
        width += 850 if isinstance(item, tuple) else 290 if edge else 280
    return width


def abba(units, a, b):
    return [a, b, b, a] * (units // 4)


def mirror(seq, names):
    """The strip seen in a mirror on the axis, each net renamed to its partner."""
    def partner(item):
        if isinstance(item, tuple):
            return tuple(names.get(net, net) for net in item[::-1])
        return names.get(item, item)
    return [partner(item) for item in seq[::-1]]


# ROUTES
class Wires:
    """Explicit wiring: met2 bars and tracks (horizontal), met3 drops (vertical), met4 tracks."""

    def __init__(self, canvas):
        self.c = canvas
        self.bars = {}                         # net -> [(x1, x2, y)] of met2
        self.drops = []                        # (net, x1, x2, y1, y2) of met3

    def add(self, *strips):
        for strip in strips:
            for net, bars in strip.bars.items():
                self.bars.setdefault(net, []).extend(bars)

    def tap(self, x1, x2, y, kind, net):
        tap_row(self.c, x1, x2, y, kind, net, [])
        self.bars.setdefault(net, []).append((x1, x2, y))

    def met2(self, net, x1, x2, y):
        self.c.box("met2", x1, y - 170, x2, y + 170)
        self.bars.setdefault(net, []).append((x1, x2, y))

    def stretch(self, net, a, b, y):
        """A met2 bar of the net on line y from a to b, which no other net's bar may come near."""
        for other, others in self.bars.items():
            for o1, o2, oy in others:
                if other != net and oy == y and o1 < b + 140 and a - 140 < o2:
                    raise ValueError(f"{net} on {y} from {a} to {b} meets {other}")
        self.met2(net, a, b, y)

    def reach(self, net, x, y):
        """Stretch the net's met2 bar on line y to x, unless it is there already."""
        bars = [bar for bar in self.bars.get(net, []) if bar[2] == y]
        if not bars:
            raise ValueError(f"{net} has no met2 on {y}")
        if any(x1 + 150 <= x <= x2 - 150 for x1, x2, _ in bars):
            return
        x1, x2, _ = min(bars, key=lambda bar: min(abs(bar[0] - x), abs(bar[1] - x)))
        self.stretch(net, min(x1, x - 150), max(x2, x + 150), y)

    def drop(self, net, x, *ys, via3=(), width=400):
        """A met3 drop at x with via2 to the net's met2 at each y and via3 at each via3 y."""
        bottom, top = min((*ys, *via3)), max((*ys, *via3))
        self.c.box("met3", x - width // 2, bottom - 250, x + width // 2, top + 250)
        self.drops.append((net, x - width // 2 - 50, x + width // 2 + 50, bottom - 250, top + 250))
        for y in ys:
            for vx in range(x - width // 2 + 200, x + width // 2 - 200 + 1, 800):
                self.reach(net, vx, y)
                self.c.via2(vx, y)
        for y in via3:
            self.c.via3(x, y)

    def both(self, net, x, *ys, via3=()):
        """A drop on the a side (x > 0) and its mirror on the b side."""
        self.drop(net, x, *ys, via3=via3)
        self.drop(BRANCH.get(net, net), -x, *ys, via3=via3)

    def join(self, net, y):
        """One met2 bar across all of the net's bars on line y."""
        bars = [bar for bar in self.bars[net] if bar[2] == y]
        self.stretch(net, min(bar[0] for bar in bars), max(bar[1] for bar in bars), y)

    def met4(self, x1, x2, y):
        self.c.box("met4", x1 - 250, y - 200, x2 + 250, y + 200)

    def check(self):
        """No two met3 drops of different nets closer than 0.3 um."""
        for k, (net, x1, x2, y1, y2) in enumerate(self.drops):
            for other, a1, a2, b1, b2 in self.drops[k + 1:]:
                if other != net and a1 < x2 + 300 and x1 < a2 + 300 and b1 < y2 + 300 and y1 < b2 + 300:
                    raise ValueError(f"met3 of {net} at {x1} meets {other} at {a1}")


# OTA1
OTA_PORTS = "vdd vss inp inn outp outn vcm ib p1 p1b p2 p2b".split()
OTA_WIDTH, OTA_HEIGHT = 150400, 45600          # x from -OTA_WIDTH / 2 to OTA_WIDTH / 2
H = OTA_HEIGHT
X_IN, X_OUT = 3200, 13600                      # inn, outp at -x; inp, outn at +x
BRANCH = {"inp": "inn", "fa": "fb", "sa": "sb", "outn": "outp", "rb1": "ra1", "rb2": "ra2"}  # a -> b

# rows and tracks (y of gate bars and met2 lines, nm)
G_N = 6400                                     # sinks, NMOS cascodes, tail
G_PAIR = 20805                                 # input pair, its inn bar on 10400
G_P = 43600                                    # PMOS top sources and cascodes
TAP_VSS, TAP_PAIR, TAP_VDD, TAP_TOP = 800, 21400, 22400, 44800
CTLC, VBREF, VBNC, VBN = 7200, 8000, 8800, 9600  # met2 tracks under the pair
VBPC = 36000                                   # met2 track in the P row, under the drains' bars
TOP = {"p1": 44000, "p2": 43200, "p1b": 42400, "p2b": 41600, "vcm": 40800}  # met4 tracks along the top

# CMFB switch block of the a side at x > 0, mirrored for b: strips at SW_X, one drop a net
SW_X = 51600
SW_N1, SW_N2, SW_P1, SW_P2 = 20800, 15200, 28000, 33600
SW = {"p2b": 55200, "p1b": 56000, "p2": 56800, "p1": 57600, "vcm": 58400, "vbref": 59200,
      "outn": 60000, "rb1": 60800, "ctlc": 61600, "rb2": 62400}
CAP_X, CC_Y, CR_Y, CAP = 65000, 14660, 34660, 8660


def draw_ota1(layout):
    c = Canvas(layout, "ota1")
    w = Wires(c)

    # N ROW: SINKS, NMOS CASCODES, TAIL
    # sinks ABBA between dummies, centred
    seq = ["vss", "dummy", "vss"]
    for unit in abba(4, "a", "b"):
        seq += ["ctl", "sa" if unit == "a" else "sb", "ctl", "vss"]
    seq += ["dummy", "vss"]
    sinks = Strip(c, -span(seq, 2000) // 2, G_N, "n", 4500, 2000, seq, "ctl", lvt=False,
                  order={"vss": 5600, "sa": 4800, "sb": 4000})
    # cascodes beside the sinks, the reference cascodes MN5c (a side) and MN4c (b side) outside
    seq = ["sa", "vbnc", "outn", "vbnc", "sa", "vbnc", ("outn", "vbref"), "vbnc", "y5"]
    names = {**BRANCH, "vbref": "vbn", "y5": "y4"}
    na = Strip(c, 12050, G_N, "n", 4000, 500, seq, "vbnc", lvt=False,
               order={"outn": 5600, "sa": 4800, "vbref": 4000, "y5": 3200})
    nb = Strip(c, -12050 - span(seq, 500), G_N, "n", 4000, 500, mirror(seq, names), "vbnc", lvt=False,
               order={"outp": 5600, "vbn": 4800, "sb": 4000, "y4": 3200})
    # tail, three units a side; the vbn diode MN4 ends the b half, a dummy the a half
    seq = ["tail", "vbn", "vss", "vbn", "tail", "vbn", "vss", "vbn", "y4"]
    tb = Strip(c, -16640 - span(seq, 1000), G_N, "n", 3000, 1000, seq, "vbn", lvt=False,
               order={"tail": 5600, "vss": 4800, "y4": 3200})
    seq = ["vss", "dummy"] + mirror(seq, {})[2:]
    ta = Strip(c, 16640, G_N, "n", 3000, 1000, seq, "vbn", lvt=False, order={"tail": 5600, "vss": 4800})
    # bias: MN5 (vbref, a sink pair copy), MN7 (vbnc diode), MN9 and MN8 (vbpc start-up sink)
    mn5 = Strip(c, 22660, G_N, "n", 3000, 2000, ["vss", "vbref", "y5", "vbref", "vss"], "vbref", lvt=False,
                order={"vss": 4800, "y5": 3200})
    mn7 = Strip(c, 28120, G_N, "n", 420, 1000, ["vbnc", "vbnc", "vss"], "vbnc", lvt=False, extend=1600,
                order={"vbnc": 5600, "vss": 4800})
    mn9 = Strip(c, -25520, G_N, "n", 3000, 1000, ["vbs", "vbs", "vss", "vbs", "vbpc"], "vbs", lvt=False,
                order={"vbs": 5600, "vss": 4800, "vbpc": 4000})
    w.tap(-74400, 74400, TAP_VSS, "p", "vss")
    # one nsdm over the row: strips 0.6 um apart leave gaps under nsdm.1's 0.38 um
    c.box("nsdm", mn9.x1 - 125, sinks.y0 - 125, mn7.x2 + 125, G_N - 390)
    w.add(sinks, na, nb, tb, ta, mn5, mn7, mn9)

    # INPUT PAIR: 32 + 32 fingers ABBA between dummies, centred
    seq = ["tail", "dummy", "tail"]
    for unit in abba(32, "a", "b"):
        seq += ["inp", "fa", "inp", "tail"] if unit == "a" else ["inn", "fb", "inn", "tail"]
    seq += ["dummy", "tail"]
    w.add(Strip(c, -span(seq, 750) // 2, G_PAIR, "n", 9375, 750, seq, "inp", bottom="inn",
                order={"fa": 19200, "tail": 15200, "fb": 12000}))  # each drain bar beside its own gate bar
    # substrate within 15 um of the pair and the switches; no met2 beside the inp bar but under the vss drop
    tap_row(c, -63400, 63400, TAP_PAIR, "p", "vss", [], bar=False)
    for x in (-800, 0, 800):
        c.via1(x, TAP_PAIR)
    w.met2("vss", -950, 950, TAP_PAIR)

    # P ROW: TOP SOURCES AND BIAS UNITS, CASCODES
    # one strip on ib: MP9 halves at the ends, MP0 MP3 on the b side, MP7 MP6 on the a side, tops ABBA
    left = ["vbs", "dummy", "vbs", "ib", "vdd", "ib", "x0", "ib", "vdd", "ib", "x3", "ib", "vdd"]
    seq = list(left)
    for unit in abba(12, "a", "b"):
        seq += ["ib", "fa" if unit == "a" else "fb", "ib", "vdd"]
    seq += mirror(left, {"x0": "x7", "x3": "x6"})[1:]
    tops = Strip(c, -span(seq, 2000) // 2, G_P, "p", 20000, 2000, seq, "ib", lvt=False,
                 order={"vdd": 42400, "x0": 41600, "x7": 41600, "x3": 40800, "x6": 40800, "fb": 40000,
                        "fa": 39200, "vbs": 38400})
    # cascodes MP2, the bias cascodes MP7c MP6c (a side) and MP0c MP3c (b side) outside
    seq = ["fa", "vbpc", "outn", "vbpc", "fa", "vbpc", ("outn", "x7"), "vbpc", ("vbref", "x6"), "vbpc", "vbnc"]
    names = {**BRANCH, "x7": "x0", "x6": "x3", "vbref": "ib", "vbnc": "vbn"}
    pa = Strip(c, 42390, G_P, "p", 20000, 500, seq, "vbpc", lvt=False,
               order={"x7": 41600, "x6": 40800, "vbref": 40000, "fa": 39200, "outn": 37600, "vbnc": 36800})
    pb = Strip(c, -42390 - span(seq, 500), G_P, "p", 20000, 500, mirror(seq, names), "vbpc", lvt=False,
               order={"x0": 41600, "x3": 40800, "fb": 40000, "ib": 39200, "outp": 37600, "vbn": 36800})
    # vbpc diode MP5
    mp5 = Strip(c, -50510, G_P, "p", 3000, 1000, ["vdd", "vbpc", "vbpc"], "vbpc", lvt=False,
                order={"vdd": 42400, "vbpc": 41600})
    c.box("nwell", -64000, 21900, 64000, 45200)
    w.tap(-63400, 63400, TAP_VDD, "n", "vdd")
    w.tap(-63400, 63400, TAP_TOP, "n", "vdd")
    w.add(tops, pa, pb, mp5)

    # CMFB SWITCHES AND CAPACITORS
    p1 = ["outn", "p1", ("rb1", "rb2"), "p1", "ctlc"]
    p2 = ["vcm", "p2", ("rb1", "rb2"), "p2", "vbref"]
    for kind, l, seq, gate, y, order in (
            ("n", 420, p1, "p1", SW_N1, {"outn": 19200, "rb1": 18400, "rb2": 17600, "ctlc": 16800}),
            ("n", 420, p2, "p2", SW_N2, {"vcm": 13600, "rb1": 12800, "rb2": 12000, "vbref": 11200}),
            ("p", 350, p1, "p1b", SW_P1, {"outn": 26400, "rb1": 25600, "rb2": 24800, "ctlc": 24000}),
            ("p", 350, p2, "p2b", SW_P2, {"vcm": 32000, "rb1": 31200, "rb2": 30400, "vbref": 29600})):
        seq = [gate if item in ("p1", "p2") else item for item in seq]
        w.add(Strip(c, SW_X, y, kind, 840, l, seq, gate, extend=3200, order=order))
        w.add(Strip(c, -SW_X - span(seq, l), y, kind, 840, l, mirror(seq, BRANCH), gate, extend=3200,
                    order={BRANCH.get(net, net): line for net, line in order.items()}))
    for sign, names in ((1, {}), (-1, BRANCH)):
        x = CAP_X if sign > 0 else -CAP_X - CAP
        for top, bottom, y in (("outn", "ctlc", CC_Y), ("rb1", "rb2", CR_Y)):
            mim(c, x, y, CAP, strap=True)
            # bottom plate: via2 in the tab below it, met2 to the drop
            tab = sign * (CAP_X + 1600)
            c.via2(tab, y - 260)
            ends = sorted((tab, sign * SW[bottom]))
            w.met2(names.get(bottom, bottom), ends[0] - 150, ends[1] + 150, y - 260)
            # top plate: met4 to the drop
            ends = sorted((sign * SW[top], sign * (CAP_X + 200)))
            w.met4(ends[0], ends[1], y + 5340)

    # CMFB route ctlc -> ctl: kit metal1 resistor, 0.5 um x 4 um, under the ctlc track
    c.box("met1", -2530, CTLC - 250, 2530, CTLC + 250)
    c.box("m1res", -2000, CTLC - 250, 2000, CTLC + 250)
    c.via1(-2400, CTLC)
    c.box("met1", 2270, G_N, 2530, CTLC)

    # MET2 TRACKS AND BARS STRETCHED ALONG THEIR LINES
    w.met2("ctlc", -61750, 61750, CTLC)
    w.met2("vbref", -59350, 59350, VBREF)
    w.met2("vbnc", -12550, 47730, VBNC)
    w.met2("vbn", -47730, 19750, VBN)
    w.met2("vbpc", -49230, 49230, VBPC)
    w.met2("vbpc", -49965, -47200, G_P)        # MP5's gate to the b cascodes'
    for net, y in (("sa", 4800), ("sb", 4000), ("y4", 3200), ("y5", 3200),  # N row
                   ("x0", 41600), ("x7", 41600), ("x3", 40800), ("x6", 40800), ("fb", 40000), ("fa", 39200)):
        w.join(net, y)

    # MET3 DROPS
    # branches
    w.both("outn", X_OUT, 5600, 37600)
    w.both("vbnc", 12400, G_N, VBNC)
    w.both("tail", 20800, 5600, 15200)
    w.both("vbn", 19600, G_N, VBN)
    w.both("vss", 18400, TAP_VSS, 4800)
    w.both("vdd", 30400, TAP_VDD, 42400, TAP_TOP)
    w.both("vbpc", 49080, VBPC, G_P)
    for x in (8000, 16800):
        w.drop("fa", x, 19200, 39200)
        w.drop("fb", -x, 12000, 40000)
    # bias
    w.drop("vbnc", 47580, 36800, VBNC)         # MP6c drain
    w.drop("vbn", -47580, 36800, VBN)          # MP3c drain
    w.drop("vbn", -15100, 4800, VBN)           # MN4c drain
    w.drop("vbref", 15100, 4000, VBREF)        # MN5c drain
    w.drop("vbref", 24000, G_N, VBREF)         # MN5 gate
    w.drop("vss", 27370, TAP_VSS, 4800)
    w.drop("vbnc", 28900, 5600, G_N, VBNC)     # MN7 diode
    w.drop("vss", 29550, TAP_VSS, 4800)
    w.drop("vss", -24090, TAP_VSS, 4800)
    w.drop("vbs", -24800, 5600, G_N, 38400)    # MN9 diode, MP9
    w.drop("vbpc", -22810, 4000, VBPC)         # MN8 drain
    w.drop("vbpc", -49080, 41600)              # MP5 drain
    w.drop("vdd", -50360, 42400, TAP_TOP)      # MP5 source
    # switch blocks
    for net, ys, via3 in (("p2b", [SW_P2], [TOP["p2b"]]), ("p1b", [SW_P1], [TOP["p1b"]]),
                          ("p2", [SW_N2], [TOP["p2"]]), ("p1", [SW_N1], [TOP["p1"]]),
                          ("vcm", [13600, 32000], [TOP["vcm"]]),
                          ("vbref", [VBREF, 11200, 29600], []),
                          ("outn", [19200, 26400, 37600], [CC_Y + 5340]),
                          ("rb1", [12800, 18400, 25600, 31200], [CR_Y + 5340]),
                          ("ctlc", [CTLC, CC_Y - 260, 16800, 24000], []),
                          ("rb2", [12000, 17600, 24800, 30400, CR_Y - 260], [])):
        w.both(net, SW[net], *ys, via3=via3)
    w.drop("vbref", SW["vbref"], 29600, 40000)  # MP7c drain

    # MET4 TRACKS: clocks and vcm from one switch block to the other
    for net, y in TOP.items():
        w.met4(-SW[net], SW[net], y)

    # PORTS: met3 drops to the top edge, a pad there; the clocks and vcm rise from their met4 track
    ports = {"vss": (0, 2000, [TAP_VSS, 5600, TAP_PAIR]), "vdd": (36000, 2000, [42400, TAP_TOP]),
             "inp": (X_IN, 400, [G_PAIR]), "inn": (-X_IN, 400, [10400]),
             "outn": (X_OUT, 400, [37600]), "outp": (-X_OUT, 400, [37600]),
             "ib": (-36000, 400, [39200, G_P]),
             "p1": (-SW["p1"], 400, []), "p1b": (-SW["p1b"], 400, []),
             "p2": (SW["p2"], 400, []), "p2b": (SW["p2b"], 400, []), "vcm": (SW["vcm"], 400, [])}
    pads = {}
    for net, (x, width, ys) in ports.items():
        if ys:
            w.drop(net, x, *ys, width=width)
        bottom = min(ys) if ys else TOP[net]
        half = max(width, 800) // 2
        c.box("met3", x - width // 2, bottom, x + width // 2, H)
        c.box("met3", x - half, H - 800, x + half, H)
        w.drops.append((net, x - width // 2, x + width // 2, bottom, H))
        w.drops.append((net, x - half, x + half, H - 800, H))
        c.label("met3", net, x, H - 400)
        pads[net] = (x, H - 400)
    w.check()
    return c, pads


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    draw_ota1(layout)
    layout.write(sys.argv[1])
    if len(sys.argv) > 2:
        picture(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    main()
