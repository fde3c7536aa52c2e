import copy
import sys

import klayout.db as db

# SKY130 LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "m1res": (68, 13),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

GRID = 800             # track pitch (nm)
UNIT = 13700           # Cu = 375 fF cap_mim_m3_1 unit
PITCH_X = 15200        # 0.14 plate overlap + 1.34 m3-to-capm gap
PITCH_Y = 15600        # 0.45 bottom tab for via2 and via3 + 1.34 gap


def snap(value, step=5):
    return int(round(value / step)) * step


def down(value):
    return (value // GRID) * GRID


def up(value):
    return -((-value) // GRID) * GRID


class Canvas:
    """One cell's shapes, in nm."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.axes, self.names = [], {}

    def mirror(self, axis, names=None):
        """The same cell seen through a mirror about x = axis; labels renamed by names."""
        view = copy.copy(self)
        view.axes = [axis, *self.axes]
        view.names = names or self.names
        return view

    def x(self, x):
        """x in the cell (or, the same, a cell x seen through the mirrors)."""
        for axis in self.axes:
            x = 2 * axis - x
        return x

    def box(self, layer, x1, y1, x2, y2):
        for axis in self.axes:
            x1, x2 = 2 * axis - x2, 2 * axis - x1
        number = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(number).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, text, x, y, half=150):
        x = self.x(x)
        text = self.names.get(text, text)
        self.cell.shapes(self.layout.layer(*LABELS[metal])).insert(db.Text(text, x, y))
        self.cell.shapes(self.layout.layer(*PINS[metal])).insert(db.Box(x - half, y - half, x + half, y + half))

    def via1(self, x, y):
        self.box("via", x - 75, y - 75, x + 75, y + 75)
        self.box("met1", x - 130, y - 160, x + 130, y + 160)
        self.box("met2", x - 130, y - 160, x + 130, y + 160)

    def via2(self, x, y):
        self.box("via2", x - 100, y - 100, x + 100, y + 100)
        self.box("met2", x - 150, y - 185, x + 150, y + 185)
        self.box("met3", x - 250, y - 250, x + 250, y + 250)

    def via3(self, x, y):
        self.box("via3", x - 100, y - 100, x + 100, y + 100)
        self.box("met3", x - 250, y - 250, x + 250, y + 250)
        self.box("met4", x - 250, y - 250, x + 250, y + 250)


# TRANSISTORS
class Strip:
    """One diffusion row of gates: seq = [region, gate, region, ..., region].

    A region is a net, or a pair (left, right) for a break in the diffusion. A gate is a net or
    "dummy" (tied to the outer region). Gates of the net `top` get the poly bar above the
    diffusion, those of `bottom` the one below. Every region net gets a met2 bar on its own
    grid line, the line that `order` names for it or else the next free one from the top
    (`order` as a list: these nets take the top lines first); the gate bars carry met2 as
    well. `above` carries the contacts' met1 that far above the diffusion, for more lines.
    """

    def __init__(self, canvas, x0, ytop_bar, kind, w, l, seq, top, bottom=None, lvt=True, extend=0, align=False,
                 order=None, above=0):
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
            top_m1 = max(ys + span + 60, strip_bottom + 400, y1 + above if above else 0)
            c.box("met1", cx - 130, strip_bottom, cx + 130, top_m1)
        self.m1_lo, self.m1_hi = strip_bottom, max(ys + span + 60, y1 + above if above else 0)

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
            self.bars.setdefault(net, []).append((ma, xb2, line))

        # met2 bars of the regions, one grid line a net
        nets = []
        for net, _ in regions:
            if net not in nets:
                nets.append(net)
        lines = list(range(down(self.m1_hi - 160), strip_bottom + 160 - 1, -GRID))
        if tops:
            lines = [y for y in lines if y <= gate_y - GRID]
        if isinstance(order, (list, tuple)):
            nets = [net for net in order if net in nets] + [net for net in nets if net not in order]
        order = dict(order) if isinstance(order, dict) else {}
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
            if xb - xa < 2 * 185 + 200 or up(xa + 185) > xb - 185:
                xb = max(xb, up(xa + 185) + 185)
            c.box("met2", xa, y - 170, xb, y + 170)
            for cx in xs:
                c.box("via", cx - 75, y - 75, cx + 75, y + 75)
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


def tap_row(c, x1, x2, ycentre, kind, bar=True):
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


# CAPACITORS
def mim(c, x, y, size, tie_top=False, strap=False, flip=False, height=None):
    """One cap_mim_m3_1 unit, capm corner at (x, y), size wide and height (default size)
    tall: met3 plate with a 0.45 um tab below for via2 (and, for a shorted dummy, via3 to
    its own met4); via3 grid to a met4 top plate on the left part, leaving the right part
    for a column strap (flip: the other way round)."""
    if flip:
        c = c.mirror(x + size // 2)
    height = height or size
    c.box("capm", x, y, x + size, y + height)
    c.box("met3", x - 140, y - 450, x + size + 140, y + height + 140)
    right = x + size - 400 if strap or size < 10000 else x + 9000
    for vx in range(x + 400, right - 200 + 1, 1600):
        for vy in range(y + 400, y + height - 600 + 1, 1600):
            c.box("via3", vx, vy, vx + 200, vy + 200)
    c.box("met4", x + 200, y + 200, right + 65, y + height - 200)
    if tie_top:
        c.box("via3", x + 600, y - 360, x + 800, y - 160)
        c.box("met4", x + 200, y - 425, x + 1300, y + 400)


# ROUTES
class Routes:
    """Route shapes by net, checked for touching shapes of two nets on one layer."""

    SPACE = {"met2": 140, "met3": 300, "met4": 300}

    def __init__(self):
        self.shapes = []
        self.vias = []

    def add(self, c, layer, net, x1, y1, x2, y2):
        c.box(layer, x1, y1, x2, y2)
        self.record(c, layer, net, x1, y1, x2, y2)

    def record(self, c, layer, net, x1, y1, x2, y2):
        x1, x2 = c.x(x1), c.x(x2)
        net = c.names.get(net, net) if c.axes else net
        self.shapes.append((layer, net, db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def track(self, c, net, x1, x2, y):
        self.add(c, "met2", net, x1, y - 170, x2, y + 170)

    def via2(self, c, net, x, y):
        near = [vx for vnet, vx, vy in self.vias if vnet == c.names.get(net, net) and vy == y
                and 0 < abs(vx - c.x(x)) < GRID]
        if near:
            self.add(c, "met3", net, min(x, c.x(near[0])) - 250, y - 250, max(x, c.x(near[0])) + 250, y + 250)
            return
        self.vias.append((c.names.get(net, net), c.x(x), y))
        c.box("via2", x - 100, y - 100, x + 100, y + 100)
        self.add(c, "met2", net, x - 150, y - 185, x + 150, y + 185)
        self.add(c, "met3", net, x - 250, y - 250, x + 250, y + 250)

    def via3(self, c, net, x, y):
        c.box("via3", x - 100, y - 100, x + 100, y + 100)
        self.add(c, "met3", net, x - 250, y - 250, x + 250, y + 250)
        self.add(c, "met4", net, x - 250, y - 250, x + 250, y + 250)

    def riser(self, c, net, x, y1, y2):
        """met3 from a met2 bar or track at y1 to another at y2, as wide as its via pads."""
        self.via2(c, net, x, y1)
        self.via2(c, net, x, y2)
        self.add(c, "met3", net, x - 250, min(y1, y2), x + 250, max(y1, y2))

    def check(self):
        by_layer = {}
        for layer, net, box in self.shapes:
            by_layer.setdefault(layer, []).append((net, box))
        bad = []
        for layer, items in by_layer.items():
            space = self.SPACE[layer]
            items.sort(key=lambda item: item[1].left)
            for i, (net, box) in enumerate(items):
                grown = box.enlarged(space, space)
                for other, obox in items[i + 1:]:
                    if obox.left > grown.right:
                        break
                    if other != net and grown.overlaps(obox):
                        bad.append((layer, net, other, box, obox))
        return bad


class Wires:
    """Explicit wiring: met2 bars and tracks (horizontal), met3 drops (vertical), met4 tracks."""

    def __init__(self, canvas):
        self.c = canvas
        self.bars = {}                         # net -> [(x1, x2, y)] of met2
        self.routes = Routes()                 # the met3 drops, checked for shorts

    def add(self, *strips):
        for strip in strips:
            for net, bars in strip.bars.items():
                self.bars.setdefault(net, []).extend(bars)

    def tap(self, x1, x2, y, kind, net):
        tap_row(self.c, x1, x2, y, kind)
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
        self.routes.record(self.c, "met3", net, x - width // 2 - 50, bottom - 250, x + width // 2 + 50, top + 250)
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
        for layer, net, other, box, other_box in self.routes.check():
            raise ValueError(f"{layer} of {net} at {box} meets {other} at {other_box}")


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
    tap_row(c, -63400, 63400, TAP_PAIR, "p", bar=False)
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
        w.routes.record(c, "met3", net, x - width // 2, bottom, x + width // 2, H)
        w.routes.record(c, "met3", net, x - half, H - 800, x + half, H)
        c.label("met3", net, x, H - 400)
        pads[net] = (x, H - 400)
    w.check()
    return c, pads


# INT1
INT1_PORTS = ("vdd vss inp inn outp outn vcm vrefp vrefn ib rstn p1 p1b p1d p1db p2 p2b p2c p2cb "
              "a0 a0b a1 a1b a2 a2b a3 a3b b0 b0b b1 b1b b2 b2b b3 b3b").split()
AXIS = 80000                                   # the halves mirror about x = AXIS
MIRROR = {"tp": "tn", "bp": "bn", "sn": "sp", "outp": "outn", "inp": "inn",
          **{f"dp{i}": f"dn{i}" for i in range(4)},
          **{f"a{i}b": f"b{i}b" for i in range(4)},
          **{f"b{i}": f"a{i}" for i in range(4)}}
SHARED = {"vdd", "vss", "vcm", "vrefp", "vrefn", "ib", "rst", "rstn",
          "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2c", "p2cb"}

# ARRAY (left half; the right half is its mirror)
COLUMN_X = [AXIS - 750 - UNIT - (4 - k) * PITCH_X for k in range(5)]
FLIP = {2, 4}                                  # strap on the left part: each pair shares one strap
BOTTOMS = {1: ["bp", "dp0", "dp1", "bp"], 2: ["dp2", "bp", "bp", "dp3"], 3: ["outp"] * 4, 4: ["outp"] * 4}
TP_STRAP = (COLUMN_X[1] + 9600, COLUMN_X[2] + UNIT - 9600)
SN_STRAP = (COLUMN_X[3] + 9600, COLUMN_X[4] + UNIT - 9600)

# CHANNEL (array above, switches below) and BUS (switches above, ota1 below): met2 tracks
# TRACK apart, met3 risers
CHANNEL = ["vcm", "outp", "bp", "dp3", "dp2", "dp1", "dp0", "vss"]          # bottom to top
BUS = ["vss", "sn", "ib", "vdd", "rstn", "rst", "vcm", "p1", "p1b", "p2", "p2b", "vrefp", "vrefn",
       "a0b", "a1b", "a2b", "a3b", "b0", "b1", "b2", "b3", "p2cb", "p2c", "p1db", "p1d", "inp"]
TRACK = 600
Y_BUS = up(OTA_HEIGHT + 1600)
Y_DIFF = up(Y_BUS + (len(BUS) - 1) * TRACK + 600) + 515   # bottom edge of every switch's diffusion
Y_TAP = up(Y_DIFF + 7500 + 800)
Y_CHANNEL = Y_TAP + 800
Y_TOP = Y_CHANNEL + len(CHANNEL) * TRACK        # column lines turn to met3 here
AY = Y_TOP + 2000                               # capm of the array's bottom row
RING = 4600                                     # dummies above and below: the edge units see a capm edge
ROW_Y = [AY, AY + RING + PITCH_Y - UNIT] + [AY + RING - UNIT + k * PITCH_Y for k in range(2, 5)]
ROW_Y.append(ROW_Y[4] + PITCH_Y)
X_PIN = 1000


def bus_y(net):
    return Y_BUS + BUS.index(net) * TRACK


def channel_y(net):
    return Y_CHANNEL + CHANNEL.index(net) * TRACK


def singles(units, gates, ref):
    """One device a unit, each gate its own bar: [d0, g0, (ref, d1), g1, ..., ref]."""
    seq = [units[0]]
    for k, gate in enumerate(gates):
        seq += [gate, (ref, units[k + 1]) if k + 1 < len(units) else ref]
    return seq


# SWITCHES of the INP side: (name, kind, W, L, sequence, nets up to the channel, nets down to the bus, above)
DP = ["dp0", "dp1", "dp2", "dp3"]
SAMPLE = ["bp", "p1d", "inp", "p1d", ("bp", "dp0"), "p1d", "vcm", "p1d", ("dp1", "dp2"), "p1d", "vcm", "p1d", "dp3"]
N_ROW = [
    ("rst_n", "n", 2000, 150, ["sn", "rst", "outp"], ["outp"], ["sn", "rst"], 800),
    ("sample_n", "n", 3000, 150, SAMPLE, ["bp", *DP], ["inp", "vcm", "p1d"], 3200),
    ("dac_n", "n", 600, 150, singles(DP, ["b0", "b1", "b2", "b3"], "vrefn"), DP, ["vrefn", "b0", "b1", "b2", "b3"], 4000),
    ("bottom_n", "n", 420, 150, ["bp", "p2c", "vcm"], ["bp"], ["vcm", "p2c"], 1600),
    ("top_n", "n", 5000, 150, ["vcm", "p1", "tp", "p1", ("vcm", "sn"), "p2", "tp", "p2", "sn", "p2", "tp", "p2", "sn"],
     ["tp"], ["vcm", "sn", "p1", "p2"], 0),
]
P_ROW = [
    ("top_p", "p", 5000, 350, ["vcm", "p1b", "tp", "p1b", ("vcm", "sn"), "p2b", "tp", "p2b", "sn", "p2b", "tp", "p2b", "sn"],
     ["tp"], ["vcm", "sn", "p1b", "p2b"], 0),
    ("sample_p", "p", 3000, 350,
     [s.replace("p1d", "p1db") if isinstance(s, str) else s for s in SAMPLE[:-1]] + [("dp3", "dp0")]
     + singles(DP, ["a0b", "a1b", "a2b", "a3b"], "vrefp")[1:],
     ["bp", *DP], ["inp", "vcm", "vrefp", "p1db", "a0b", "a1b", "a2b", "a3b"], 4000),
    ("bottom_p", "p", 7500, 350, ["vcm", "p2cb", "bp", "p2cb", "vcm", "p2cb", "bp", "p2cb", "vcm"], ["bp"], ["vcm", "p2cb"], 0),
    ("rst_p", "p", 2000, 350, ["sn", "rstn", "outp"], ["outp"], ["sn", "rstn"], 800, 67600),
]
N_START = 6000
INVERTER_P = 71200
SN_LAND = 63000
WELL_GAP = 3200
STRIP_GAP = 2400


def place_row(c, x, row, risers):
    """The strips left to right from x, STRIP_GAP apart (or at their own x); returns the end."""
    for name, kind, w, l, seq, ups, downs, above, *at in row:
        x = at[0] if at else x
        gates = set(seq[1::2])
        strip = Strip(c, x, Y_DIFF + 515 + w, kind, w, l, seq, (), bottom=gates, align=True,
                      above=above, order=ups + [n for n in downs if n not in gates])
        columns(c, strip, ups, downs, risers)
        x = strip.x2 + STRIP_GAP
    return x - STRIP_GAP


def columns(c, strip, ups, downs, risers):
    """Each net leaves its strip in its own column: gates at their bar's centre, the rest in
    the next free column from the strip's left edge, 0.8 um apart within each direction."""
    for direction, nets in (("up", ups), ("down", downs)):
        taken = []
        gate_nets = [n for n in nets if n not in strip.lines]
        for net in gate_nets:
            xa, xb, y = strip.bars[net][0]
            x = (xa + xb) // 2
            taken.append(x)
            risers.append((direction, net, x, y, strip))
        x = strip.x1 + 150
        for net in nets:
            if net in gate_nets:
                continue
            while any(abs(x - t) < GRID for t in taken):
                x += 400
            taken.append(x)
            y = strip.lines[net]
            xa, xb, _ = strip.bars[net][0]
            if x < xa or x > xb:
                c.box("met2", min(x - 150, xa), y - 170, max(x + 150, xb), y + 170)
            risers.append((direction, net, x, y, strip))


def draw_array(c, routes):
    """5 x 6 units of the half: 16 active (Cs1, DAC, Ci1 of the INP side) inside a ring of
    shorted dummies, those above and below cut to RING tall; each column's bottom-plate
    nets run down in met2 and turn to met3."""
    ends = []
    for k, x in enumerate(COLUMN_X):
        flip = k in FLIP
        inner = k > 0
        bottoms = BOTTOMS.get(k, [])
        nets = list(dict.fromkeys(bottoms))
        offsets = dict(zip(nets, (800, 1600, 2400))) | {"vss": 3200}
        tops = {}
        for row, y in enumerate(ROW_Y):
            ring = not inner or row in (0, 5)
            mim(c, x, y, UNIT, tie_top=ring, strap=not ring, flip=flip, height=RING if row in (0, 5) else UNIT)
            net = "vss" if ring else bottoms[row - 1]
            lx = x + UNIT - offsets[net] if flip else x + offsets[net]
            c.box("via2", lx - 100, y - 360, lx + 100, y - 160)
            tops[net] = max(tops.get(net, 0), y)
        for net, top in tops.items():
            lx = x + UNIT - offsets[net] if flip else x + offsets[net]
            routes.add(c, "met2", net, lx - 170, Y_TOP - 185, lx + 170, top - 75)
            ends.append((net, lx))
    for x1, x2, net in ((*TP_STRAP, "tp"), (*SN_STRAP, "sn")):
        routes.add(c, "met4", net, x1, AY - 450, x2, ROW_Y[4] + UNIT - 200)
    return ends


def draw_half(c, routes, ports):
    ends = draw_array(c, routes)
    risers = []
    n_end = place_row(c, N_START, N_ROW, risers)
    place_row(c, n_end + WELL_GAP, P_ROW, risers)

    # taps and the well
    well = n_end + WELL_GAP // 2
    c.box("nwell", well, Y_DIFF - 400, AXIS, Y_TAP + 600)
    tap(c, 1800, well - 1000, Y_TAP, "p", "vss", routes)
    tap(c, well + 600, AXIS, Y_TAP, "n", "vdd", routes)

    # channel: column lines down, switch nets up
    spans = {}
    for net, lx in ends:
        routes.riser(c, net, lx, Y_TOP, channel_y(net))
        spans.setdefault(net, []).append(lx)
    tp_x = []
    for direction, net, x, y, strip in risers:
        if direction == "up" and net == "tp":
            routes.via2(c, net, x, y)
            routes.add(c, "met3", net, x - 250, y, x + 250, y + 800)
            routes.via3(c, net, x, y + 800)
            tp_x.append((x, y + 800))
        elif direction == "up":
            routes.riser(c, net, x, y, channel_y(net))
            spans.setdefault(net, []).append(x)
        else:
            routes.riser(c, net, x, y, bus_y(net))
            spans.setdefault(("bus", net), []).append(x)

    # tp strap from the array down to the two top-plate switches, over a VCM shield
    x1 = min(x for x, _ in tp_x) - 250
    x2 = max(x for x, _ in tp_x) + 250
    routes.add(c, "met4", "tp", x1, min(y for _, y in tp_x) - 250, x2, AY - 400)
    shield = (x1 - 600, Y_CHANNEL - 400, x2 + 600, Y_TOP + 400)
    routes.add(c, "met3", "vcm", *shield)
    routes.via2(c, "vcm", x1, channel_y("vcm"))
    spans.setdefault("vcm", []).append(x1)

    # channel vss to the substrate taps, and channel vcm to the bus
    routes.riser(c, "vss", N_START - 800, Y_TAP, channel_y("vss"))
    spans["vss"].append(N_START - 800)
    vcm_x = AXIS - 2400
    routes.riser(c, "vcm", vcm_x, channel_y("vcm"), bus_y("vcm"))
    spans["vcm"].append(vcm_x)
    spans.setdefault(("bus", "vcm"), []).append(vcm_x)

    # supplies down to the bus
    routes.riser(c, "vss", N_START - 800, Y_TAP, bus_y("vss"))
    routes.riser(c, "vdd", AXIS - 4000, Y_TAP, bus_y("vdd"))
    spans.setdefault(("bus", "vss"), []).append(N_START - 800)
    spans.setdefault(("bus", "vdd"), []).append(AXIS - 4000)

    # summing node: the strap of Ci1 lands on its bus track, which reaches ota1's input
    routes.add(c, "met4", "sn", SN_LAND - 800, bus_y("sn") - 250, SN_LAND + 800, AY - 400)
    routes.via3(c, "sn", SN_LAND, bus_y("sn"))
    routes.via2(c, "sn", SN_LAND, bus_y("sn"))
    spans[("bus", "sn")].append(SN_LAND)
    pad = AXIS + ports["inn"][0]
    routes.via2(c, "sn", pad, bus_y("sn"))
    routes.add(c, "met3", "sn", pad - 200, OTA_HEIGHT - 800, pad + 200, bus_y("sn"))
    spans[("bus", "sn")].append(pad)

    # integrator output: the channel track down to ota1's output
    pad = AXIS + ports["outp"][0]
    routes.via2(c, "outp", pad, channel_y("outp"))
    routes.add(c, "met3", "outp", pad - 200, OTA_HEIGHT - 800, pad + 200, channel_y("outp"))
    spans["outp"].append(pad)

    for net, (dx, _) in ports.items():
        if net in SHARED:
            spans.setdefault(("bus", net), []).append(min(AXIS + dx, AXIS))

    # tracks
    for key, xs in spans.items():
        if isinstance(key, tuple):
            net = key[1]
            y = bus_y(net)
            left = X_PIN if net in INT1_PORTS or net in SHARED else min(xs) - 400
        else:
            net = key
            y = channel_y(net)
            left = min(xs) - 400
        right = AXIS if net in SHARED else max(xs) + 400
        routes.track(c, net, left, right, y)
        if isinstance(key, tuple) and (net in INT1_PORTS) and (not c.axes or net not in SHARED):
            c.label("met2", net, X_PIN + 200, y)
    c.label("met2", "outp", min(spans["outp"]) - 200, channel_y("outp"))


def draw_shared(c, routes, ports):
    """What the halves share once: the reset inverter and ota1's static and clock drops."""
    risers = []
    for x, kind, w, seq, up_net in ((2400, "n", 420, ["vss", "rstn", "rst"], "vss"),
                                    (INVERTER_P, "p", 840, ["vdd", "rstn", "rst"], "vdd")):
        strip = Strip(c, x, Y_DIFF + 515 + w, kind, w, 150, seq, (), bottom={"rstn"}, lvt=False, align=True,
                      above=1600, order=[up_net, "rst"])
        columns(c, strip, [up_net], ["rstn", "rst"], risers)
    for direction, net, x, y, strip in risers:
        routes.riser(c, net, x, y, Y_TAP if direction == "up" else bus_y(net))
    for net, (dx, _) in ports.items():
        if net in ("inn", "inp", "outp", "outn"):
            continue
        x = AXIS + dx
        routes.via2(c, net, x, bus_y(net))
        routes.add(c, "met3", net, x - 200, OTA_HEIGHT - 800, x + 200, bus_y(net))


def tap(c, x1, x2, y, kind, net, routes):
    tap_row(c, x1, x2, y, kind)
    routes.record(c, "met2", net, x1, y - 170, x2, y + 170)


def picture(gds, png):
    """The layout as a PNG, with the kit's layer colours."""
    import os

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    ota, ports = draw_ota1(layout)
    top = Canvas(layout, "int1")
    top.cell.insert(db.CellInstArray(ota.cell.cell_index(), db.Trans(AXIS, 0)))
    routes = Routes()
    draw_half(top, routes, ports)
    draw_half(top.mirror(AXIS, MIRROR), routes, ports)
    draw_shared(top, routes, ports)
    shorts = routes.check()
    if shorts:
        for layer, net, other, box, other_box in shorts:
            print(f"{layer}: {net} at {box} meets {other} at {other_box}", file=sys.stderr)
        sys.exit("int1: routes of two nets meet")
    layout.write(sys.argv[1])
    if len(sys.argv) > 2:
        picture(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    main()
