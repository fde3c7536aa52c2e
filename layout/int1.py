import heapq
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

GRID = 800             # router pitch (nm): 0.4 um wires and 0.4 um gaps on met3 and met4
WIRE = 400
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

    def box(self, layer, x1, y1, x2, y2):
        number = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(number).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, text, x, y, half=150):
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


class Terminal:
    """A piece of a net that the router may reach: grid nodes on met3 (via2 down) or met4."""

    def __init__(self, net, nodes, layer):
        self.net, self.nodes, self.layer = net, nodes, layer


def bar_nodes(x1, x2, y):
    """Grid nodes where a via2 lands on a 0.3 um met2 bar centred on y."""
    return [(x, y) for x in range(up(x1 + 185), x2 - 185 + 1, GRID)]


# TRANSISTORS
class Strip:
    """One diffusion row of gates: seq = [region, gate, region, ..., region].

    A region is a net, or a pair (left, right) for a break in the diffusion. A gate is a net or
    "dummy" (tied to the outer region). Gates of the net `top` get the poly bar above the
    diffusion, those of `bottom` the one below. Every region net gets a met2 bar on its own
    grid line; the gate bars carry met2 as well.
    """

    def __init__(self, canvas, x0, ytop_bar, kind, w, l, seq, top, bottom=None, lvt=True, extend=0, align=False,
                 above=0, order=()):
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
            self.terminals.append(Terminal(net, bar_nodes(ma, xb2, line), "met3"))
            self.bars.setdefault(net, []).append((ma, xb2, line))

        # met2 bars of the regions, one grid line a net
        nets = [net for net in order if any(n == net for n, _ in regions)]
        for net, _ in regions:
            if net not in nets:
                nets.append(net)
        lines = list(range(down(self.m1_hi - 160), strip_bottom + 160 - 1, -GRID))
        if tops:
            lines = [y for y in lines if y <= gate_y - GRID]
        if len(lines) < len(nets):
            raise ValueError(f"strip at {x0} needs {len(nets)} lines, has {len(lines)}")
        self.lines = {}
        for net, y in zip(nets, lines):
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


def tap_row(c, x1, x2, ycentre, kind, net, terminals):
    """A substrate (ptap) or well (ntap) tie, 0.34 um tall, with met1 and a met2 bar on ycentre."""
    ya, yb = ycentre - 170, ycentre + 170
    c.box("tap", x1, ya, x2, yb)
    c.box("psdm" if kind == "p" else "nsdm", x1 - 125, ya - 125, x2 + 125, yb + 125)
    c.box("li", x1, ycentre - 85 - 80, x2, ycentre + 85 + 80)
    for x in range(x1 + 120, x2 - 120 - 170 + 1, 360):
        c.box("licon", x, ycentre - 85, x + 170, ycentre + 85)
        c.box("mcon", x, ycentre - 85, x + 170, ycentre + 85)
    c.box("met1", x1, ycentre - 145, x2, ycentre + 145)
    for x in range(x1 + 300, x2 - 300, 1600):
        c.box("via", x - 75, ycentre - 75, x + 75, ycentre + 75)
    c.box("met2", x1, ycentre - 170, x2, ycentre + 170)
    terminals.append(Terminal(net, bar_nodes(x1, x2, ycentre), "met3"))


# CAPACITORS
def mim(c, x, y, size, tie_top=False, strap=False):
    """One cap_mim_m3_1 unit, capm corner at (x, y): met3 plate with a 0.45 um tab below for
    via2 (and, for a shorted dummy, via3 to its own met4); via3 grid to a met4 top plate on
    the left part, leaving the right part for a column strap."""
    c.box("capm", x, y, x + size, y + size)
    c.box("met3", x - 140, y - 450, x + size + 140, y + size + 140)
    right = x + size - 400 if strap or size < 10000 else x + 9000
    for vx in range(x + 400, right - 200 + 1, 1600):
        for vy in range(y + 400, y + size - 600 + 1, 1600):
            c.box("via3", vx, vy, vx + 200, vy + 200)
    c.box("met4", x + 200, y + 200, right + 65, y + size - 200)
    if tie_top:
        c.box("via3", x + 600, y - 360, x + 800, y - 160)
        c.box("met4", x + 200, y - 425, x + 1300, y + 400)


# ROUTER
class Router:
    """Maze router on a 0.8 um grid, met3 (mostly horizontal) and met4 (mostly vertical)."""

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1 = up(x1), up(y1)
        self.nx = (down(x2) - self.x1) // GRID + 1
        self.ny = (down(y2) - self.y1) // GRID + 1
        self.owner = {}            # (layer, i, j) -> net
        self.blocked = set()
        self.paths = []            # (net, [(layer, i, j)...])
        self.vias2 = []            # (net, x, y)
        self.used = {}             # nodes with metal: (layer, i, j) -> net
        self.keepout = None        # (i1, j1, i2, j2, nets): these nets may not enter the box
        self.quiet, self.noisy = set(), set()   # a noisy net never runs beside or over a quiet one
        self.novia = set()         # (i, j) where a via3 pad would leave a notch against a wide strap

    def node(self, x, y):
        return (x - self.x1) // GRID, (y - self.y1) // GRID

    def xy(self, i, j):
        return self.x1 + i * GRID, self.y1 + j * GRID

    def block(self, layer, x1, y1, x2, y2, net=None, margin=500, novia=False):
        """Nodes whose wire (0.4 um) would come within margin of the box;
        with novia, no via3 where its 0.5 um pad would stick out of the box
        and no wire of any net beside it."""
        reach = margin + WIRE // 2
        layer = {"met3": 0, "met4": 1}[layer]
        for i in range(max(0, (x1 - reach - self.x1) // GRID), min(self.nx, (x2 + reach - self.x1) // GRID + 2)):
            for j in range(max(0, (y1 - reach - self.y1) // GRID), min(self.ny, (y2 + reach - self.y1) // GRID + 2)):
                x, y = self.xy(i, j)
                if x1 - reach < x < x2 + reach and y1 - reach < y < y2 + reach:
                    key = (layer, i, j)
                    if novia and not (x1 <= x - 250 and x + 250 <= x2 and y1 <= y - 250 and y + 250 <= y2):
                        self.novia.add((i, j))
                        if not (x1 <= x - 200 and x + 200 <= x2):
                            self.blocked.add(key)     # its own net too beside it: a notch against the strap
                            continue
                    if net is None:
                        self.blocked.add(key)
                    elif self.owner.get(key, net) != net:
                        self.blocked.add(key)
                    else:
                        self.owner[key] = net

    def reserve(self, terminals):
        """Keep two landing nodes of every terminal for its own net."""
        layers = {"met3": 0, "met4": 1, "wire3": 0, "wire4": 1}
        for t in terminals:
            picks = t.nodes if len(t.nodes) <= 2 else [t.nodes[0], t.nodes[len(t.nodes) // 2]]
            for x, y in picks:
                i, j = self.node(x, y)
                key = (layers[t.layer], i, j)
                if 0 <= i < self.nx and 0 <= j < self.ny and key not in self.owner:
                    self.owner[key] = t.net

    def free(self, key, net):
        if self.keepout:
            i1, j1, i2, j2, nets = self.keepout
            if i1 <= key[1] <= i2 and j1 <= key[2] <= j2 and net in nets:
                return False
        if net in self.noisy:
            layer, i, j = key
            for near in ((layer, i + 1, j), (layer, i - 1, j), (layer, i, j + 1), (layer, i, j - 1), (1 - layer, i, j)):
                if self.used.get(near) in self.quiet:
                    return False
        return key not in self.blocked and self.owner.get(key, net) == net

    def route(self, net, terminals):
        """Join the terminals of one net; returns the terminals left unjoined."""
        layers = {"met3": 0, "met4": 1, "wire3": 0, "wire4": 1}
        targets = []
        for t in terminals:
            nodes = set()
            for x, y in t.nodes:
                i, j = self.node(x, y)
                if 0 <= i < self.nx and 0 <= j < self.ny and self.xy(i, j) == (x, y):
                    key = (layers[t.layer], i, j)
                    if self.free(key, net):
                        nodes.add(key)
            targets.append((t, nodes))
        missed = [t for t, nodes in targets if not nodes]
        targets = [pair for pair in targets if pair[1]]
        if not targets:
            return missed
        tree, spare = set(), {}
        for key in targets[0][1]:
            spare[key] = targets[0][0]
        left = targets[1:]
        while left:
            goal = {}
            for index, (t, nodes) in enumerate(left):
                for key in nodes:
                    if self.free(key, net):
                        goal[key] = index
            sources = {key for key in tree | set(spare) if self.free(key, net)}
            path = self._search(net, sources, goal) if goal and sources else None
            if path is None:
                missed += [t for t, _ in left]
                break
            start, end = path[0], path[-1]
            if start in spare:
                self._land(net, spare.pop(start), start)
            t, nodes = left.pop(goal[end])
            self._land(net, t, end)
            for key in nodes:
                if key != end:
                    spare[key] = t
            for key in path:
                self.owner[key] = net
                self.used[key] = net
                tree.add(key)
                spare.pop(key, None)
            self.paths.append((net, path))
        if len(targets) == 1 and not missed:
            key = sorted(targets[0][1])[0]
            self._land(net, targets[0][0], key)
        return missed

    def _land(self, net, terminal, key):
        if terminal.layer == "met3":
            self.vias2.append((net, *self.xy(key[1], key[2])))
        self.owner[key] = net
        self.used[key] = net

    def _search(self, net, sources, goal):
        gx = [g[1] for g in goal]
        gy = [g[2] for g in goal]
        bx1, bx2, by1, by2 = min(gx), max(gx), min(gy), max(gy)

        def h2(key):
            dx = max(bx1 - key[1], 0, key[1] - bx2)
            dy = max(by1 - key[2], 0, key[2] - by2)
            return dx + dy

        cost = {key: 0 for key in sources}
        came = {}
        heap = [(h2(key), 0, key) for key in sources]
        heapq.heapify(heap)
        while heap:
            _, g, key = heapq.heappop(heap)
            if key in goal:
                path = [key]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            if g > cost.get(key, 1e18):
                continue
            layer, i, j = key
            steps = [((layer, i + 1, j), 1 if layer == 0 else 3), ((layer, i - 1, j), 1 if layer == 0 else 3),
                     ((layer, i, j + 1), 1 if layer == 1 else 3), ((layer, i, j - 1), 1 if layer == 1 else 3),
                     ((1 - layer, i, j), 4)]
            for nxt, step in steps:
                _, ni, nj = nxt
                if not (0 <= ni < self.nx and 0 <= nj < self.ny) or not self.free(nxt, net):
                    continue
                if nxt[0] != layer and (not self.free((layer, i, j), net) or (i, j) in self.novia):
                    continue
                ng = g + step
                if ng < cost.get(nxt, 1e18):
                    cost[nxt] = ng
                    came[nxt] = key
                    heapq.heappush(heap, (ng + h2(nxt), ng, nxt))
        return None

    def draw(self, c):
        metal = {0: "met3", 1: "met4"}
        for net, path in self.paths:
            for a, b in zip(path, path[1:]):
                xa, ya = self.xy(a[1], a[2])
                xb, yb = self.xy(b[1], b[2])
                if a[0] != b[0]:
                    c.via3(xa, ya)
                else:
                    c.box(metal[a[0]], min(xa, xb) - WIRE // 2, min(ya, yb) - WIRE // 2,
                          max(xa, xb) + WIRE // 2, max(ya, yb) + WIRE // 2)
        for net, x, y in self.vias2:
            c.via2(x, y)



def route_all(router, terminals, order=(), tries=6):
    """Route every net, the named nets first; a net left unjoined goes first in the next try.
    Returns {net: unjoined terminals} of the last try."""
    nets = {}
    for t in terminals:
        nets.setdefault(t.net, []).append(t)
    router.reserve(terminals)
    start = (dict(router.owner), set(router.blocked))
    first = [net for net in order if net in nets]
    for attempt in range(tries):
        if attempt:
            router.owner, router.blocked = dict(start[0]), set(start[1])
            router.paths, router.vias2, router.used = [], [], {}
        rest = sorted((net for net in nets if net not in first), key=lambda net: -len(nets[net]))
        missed = {}
        for net in first + rest:
            left = router.route(net, nets[net])
            if left:
                missed[net] = len(left)
        if not missed:
            break
        first = list(dict.fromkeys([*missed, *first]))
    return missed


def label_ports(canvas, router, ports):
    for port in ports:
        for layer, metal in ((0, "met3"), (1, "met4")):
            spot = next((router.xy(k[1], k[2]) for k, n in sorted(router.used.items()) if n == port and k[0] == layer), None)
            if spot:
                canvas.label(metal, port, *spot)
                break
        else:
            raise ValueError(f"port {port} has no routed metal")


# OTA1
OTA_PORTS = "vdd vss inp inn outp outn vcm ib p1 p1b p2 p2b".split()
OTA_WIDTH, OTA_HEIGHT = 150400, 38400


def route_and_label(c, r, t, name, ports):
    missed = route_all(r, t, order=("vss", "vdd", *sorted(r.quiet)))
    if missed:
        print(f"{name} unrouted:", missed, file=sys.stderr)
    r.draw(c)
    label_ports(c, r, ports)
    return c, r, missed


def abba(units, a, b):
    return [a, b, b, a] * (units // 4)


def draw_ota1(layout):
    c = Canvas(layout, "ota1")
    t = []
    nrow, prow = 12800, 36000

    # NMOS row: input pair, common centroid ABBA with end dummies
    seq = ["tail", "dummy", "tail"]
    for unit in abba(32, "a", "b"):
        seq += ["inp", "fa", "inp", "tail"] if unit == "a" else ["inn", "fb", "inn", "tail"]
    seq += ["dummy", "tail"]
    pair = Strip(c, 2000, nrow, "n", 9375, 750, seq, "inp", bottom="inn")
    t += pair.terminals
    # output sinks, ABBA with dummies
    seq = ["vss", "dummy", "vss"]
    for unit in abba(4, "a", "b"):
        seq += ["ctl", "sa", "ctl", "vss"] if unit == "a" else ["ctl", "sb", "ctl", "vss"]
    seq += ["dummy", "vss"]
    t += Strip(c, 72000, nrow, "n", 4500, 2000, seq, "ctl", lvt=False, extend=800).terminals
    # tail and the vbn reference sink
    seq = ["y4", "vbn", "vss"] + ["vbn", "tail", "vbn", "vss"] * 3
    t += Strip(c, 97200, nrow, "n", 3000, 1000, seq, "vbn", lvt=False, extend=2400).terminals
    # cascodes at vbnc: reference cascodes, then the two output cascodes
    seq = ["y4", "vbnc", ("vbn", "y5"), "vbnc", ("vbref", "sa"), "vbnc", "outn", "vbnc", "sa", "vbnc",
           ("outn", "outp"), "vbnc", "sb", "vbnc", "outp", "vbnc", "sb"]
    t += Strip(c, 108400, nrow, "n", 4000, 500, seq, "vbnc", lvt=False, extend=4000).terminals
    t += Strip(c, 118400, nrow, "n", 3000, 2000, ["vss", "vbref", "y5", "vbref", "vss"], "vbref", lvt=False, extend=800).terminals
    t += Strip(c, 125200, nrow, "n", 3000, 1000, ["vbs", "vbs", "vss", "vbs", "vbpc"], "vbs", lvt=False, extend=1600).terminals
    t += Strip(c, 129600, nrow, "n", 420, 1000, ["vbnc", "vbnc", "vss"], "vbnc", lvt=False, extend=1600).terminals
    # CMFB switches, n side
    t += Strip(c, 133200, nrow, "n", 840, 420, ["ra1", "p1", ("outp", "outn"), "p1", ("rb1", "ra2"), "p1", "ctlc", "p1", "rb2"],
               "p1", extend=5600).terminals
    t += Strip(c, 139200, nrow, "n", 840, 420, ["ra1", "p2", "vcm", "p2", ("rb1", "ra2"), "p2", "vbref", "p2", "rb2"],
               "p2", extend=4800).terminals
    tap_row(c, 1200, 144800, 800, "p", "vss", t)

    # PMOS row in one well: the ib mirror (bias units, then the top sources ABBA) ...
    seq = ["vdd", "dummy", "vdd"]
    for drain in ("x0", "x3", "x7", "x6", "vbs"):
        seq += ["ib", drain, "ib", "vdd"]
    for unit in abba(12, "a", "b"):
        seq += ["ib", "fa", "ib", "vdd"] if unit == "a" else ["ib", "fb", "ib", "vdd"]
    seq += ["dummy", "vdd"]
    t += Strip(c, 2000, prow, "p", 20000, 2000, seq, "ib", lvt=False).terminals
    # ... the vbpc cascodes ...
    seq = ["fa", "vbpc", "outn", "vbpc", "fa", "vbpc", ("outn", "outp"), "vbpc", "fb", "vbpc", "outp", "vbpc",
           ("fb", "x0"), "vbpc", ("ib", "x3"), "vbpc", ("vbn", "x7"), "vbpc", ("vbref", "x6"), "vbpc", "vbnc"]
    t += Strip(c, 86400, prow, "p", 20000, 500, seq, "vbpc", lvt=False).terminals
    t += Strip(c, 104800, prow, "p", 3000, 1000, ["vdd", "vbpc", "vbpc"], "vbpc", lvt=False, extend=1600).terminals
    # ... and the CMFB switches, p side
    t += Strip(c, 108800, prow, "p", 840, 350, ["ra1", "p1b", ("outp", "outn"), "p1b", ("rb1", "ra2"), "p1b", "ctlc", "p1b", "rb2"],
               "p1b", extend=5600).terminals
    t += Strip(c, 114400, prow, "p", 840, 350, ["ra1", "p2b", "vcm", "p2b", ("rb1", "ra2"), "p2b", "vbref", "p2b", "rb2"],
               "p2b", extend=4800).terminals
    c.box("nwell", 1000, 14000, 119600, 38000)
    tap_row(c, 1600, 119000, 37600, "n", "vdd", t)
    tap_row(c, 1600, 119000, 14400, "n", "vdd", t)

    # CMFB capacitors Cc and Cr (150 fF, 8.66 um), top plate first
    r = Router(0, 0, OTA_WIDTH, OTA_HEIGHT)
    caps = [("outp", "ctlc", 123200, 15200), ("outn", "ctlc", 133600, 15200),
            ("ra1", "ra2", 123200, 28000), ("rb1", "rb2", 133600, 28000)]
    for top, bottom, x, y in caps:
        mim(c, x, y, 8660, strap=True)
        r.block("met3", x, y, x + 8660, y + 8660, margin=1400)
        r.block("met3", x - 140, y - 450, x + 8800, y + 8800, margin=400)
        r.block("met4", x + 200, y + 200, x + 8400, y + 8460, net=top, margin=500)
        t.append(Terminal(top, [(x + 800 * k, y + 800 * m) for k in range(1, 10) for m in range(1, 10)
                                if x + 800 * k + 200 < x + 8400 and y + 800 * m + 200 < y + 8460], "wire4"))
        # bottom plate: via2 in the tab to a met2 stub that leaves the keep-out downwards
        bx, by = x + 1600, down(y - 1600)
        c.box("via2", bx - 100, y - 360, bx + 100, y - 160)
        c.box("met2", bx - 170, by - 300, bx + 170, y - 75)
        t.append(Terminal(bottom, [(bx, by)], "met3"))

    # CMFB route ctlc -> ctl: kit metal1 resistor, 0.5 um x 4 um
    ry = 4800
    c.box("met1", 144000 - 130, ry - 250, 148800 + 130, ry + 250)
    c.box("m1res", 144400, ry - 250, 148400, ry + 250)
    for x, net in ((144000, "ctlc"), (148800, "ctl")):
        c.via1(x, ry)
        c.box("met2", x - 170, ry - 400, x + 170, ry + 400)
        t.append(Terminal(net, [(x, ry)], "met3"))

    return c, r, t


def finish_ota1(layout):
    c, r, t = draw_ota1(layout)
    return route_and_label(c, r, t, "ota1", OTA_PORTS)


# INT1
INT1_PORTS = ("vdd vss inp inn outp outn vcm vrefp vrefn ib rstn p1 p1b p1d p1db p2 p2b p2c p2cb "
              "a0 a0b a1 a1b a2 a2b a3 a3b b0 b0b b1 b1b b2 b2b b3 b3b").split()
OTA_AT = 800                                   # x offset of ota1, on the grid
OTA_NETS = dict(zip(OTA_PORTS, "vdd vss sp sn outp outn vcm ib p1 p1b p2 p2b".split()))
AX, AY = 4000, 68000                           # capm corner of array unit (0, 0)
COLUMNS = ["tp", "tn", "sn", "sp", "sp", "sn", "tn", "tp"]
BOTTOMS = {0: ["bp", "dp0", "dp1", "bp"], 7: ["dp2", "bp", "bp", "dp3"],
           1: ["bn", "dn0", "dn1", "bn"], 6: ["dn2", "bn", "bn", "dn3"],
           2: ["outp"] * 4, 5: ["outp"] * 4, 3: ["outn"] * 4, 4: ["outn"] * 4}
EXIT = range(62400, 65600 + 1, GRID)           # grid rows below the array where its lines are met
BAND = 58400                                   # gate bars of the switches


def draw_array(c, r, t):
    """10 x 6 units: 32 active (Cs1, DAC, Ci1 of both sides) inside a ring of shorted dummies."""
    for col in range(10):
        x = AX + col * PITCH_X
        inner = 0 < col < 9
        bottoms = BOTTOMS[col - 1] if inner else []
        nets = list(dict.fromkeys(bottoms)) + ["vss"]
        offsets = dict(zip(nets[:-1], (800, 1600, 2400))) | {"vss": 3200}
        tops = {}
        for row in range(6):
            y = AY + row * PITCH_Y
            ring = not inner or row in (0, 5)
            mim(c, x, y, UNIT, tie_top=ring, strap=not ring)
            net = "vss" if ring else bottoms[row - 1]
            lx = x + offsets[net]
            c.box("via2", lx - 100, y - 360, lx + 100, y - 160)
            tops[net] = max(tops.get(net, 0), y)
            r.block("met3", x, y, x + UNIT, y + UNIT, margin=1400)
            r.block("met3", x - 140, y - 450, x + UNIT + 140, y + UNIT + 140, margin=400)
            r.block("met4", x + 200, y - 425, x + (UNIT - 335 if not ring else 9065), y + UNIT - 200, margin=500)
        for net, top in tops.items():
            lx = x + offsets[net]
            c.box("met2", lx - 170, EXIT[0] - 400, lx + 170, top - 75)
            t.append(Terminal(net, [(lx, y) for y in EXIT], "met3"))
        if inner:
            net = COLUMNS[col - 1]
            sx1, sx2 = x + 9600, x + 13100
            c.box("met4", sx1, EXIT[0] - 400, sx2, AY + 4 * PITCH_Y + UNIT - 200)
            r.block("met4", sx1, EXIT[0] - 400, sx2, AY + 4 * PITCH_Y + UNIT - 200, net=net, margin=500, novia=True)
            t.append(Terminal(net, [(sx, y) for sx in range(x + 10400, x + 12800 + 1, GRID) for y in EXIT], "wire4"))


def singles(units, gates, ref):
    """One device a unit, each gate its own bar: [d0, g0, (ref, d1), g1, ..., ref]."""
    seq = [units[0]]
    for k, gate in enumerate(gates):
        seq += [gate, (ref, units[k + 1]) if k + 1 < len(units) else ref]
    return seq


def draw_switches(c, x, kind, side, t):
    """One side's n or p switches, left to right from x; returns the x after them."""
    p = kind == "p"
    l = 350 if p else 150
    b, d, s_, tp = side["b"], side["d"], side["s"], side["t"]
    g = {key: key + "b" if p else key for key in ("p1d", "p2c", "p1", "p2")}
    sample = [b, g["p1d"], side["in"], g["p1d"], (b, d[0]), g["p1d"], "vcm", g["p1d"], (d[1], d[2]),
              g["p1d"], "vcm", g["p1d"], d[3]]
    strips = []
    if p:
        # input and DAC-to-VCM TGs, then the DAC units' PMOS to VREFP
        sample[-1] = (d[3], d[0])
        seq = sample + singles(d, side["pb"], "vrefp")[1:]
        strips.append((3000, seq, {g["p1d"], *side["pb"]}, 7200, True))
        # Cs1 bottom plate to VCM: W 30 in 4 fingers
        seq = ["vcm", g["p2c"], b, g["p2c"], "vcm", g["p2c"], b, g["p2c"], "vcm"]
        strips.append((7500, seq, {g["p2c"]}, 0, True))
    else:
        strips.append((3000, sample, {g["p1d"]}, 4800, True))
        # the DAC units' NMOS to VREFN, W 0.6
        strips.append((600, singles(d, side["nr"], "vrefn"), set(side["nr"]), 6400, True))
        strips.append((420, [b, g["p2c"], "vcm"], {g["p2c"]}, 1600, True))
    seq = ["vcm", g["p1"], tp, g["p1"], ("vcm", s_), g["p2"], tp, g["p2"], s_, g["p2"], tp, g["p2"], s_]
    strips.append((5000, seq, {g["p1"], g["p2"]}, 800, True))
    reset = "rstn" if p else "rst"
    strips.append((2000, [s_, reset, side["o"]], {reset}, 1600, True))
    for w, seq, gates, extend, lvt in strips:
        one = Strip(c, x, BAND, kind, w, l, seq, gates, extend=extend, align=True, lvt=lvt)
        t.extend(one.terminals)
        x = one.x2 + 2000
    if side["inverter"]:
        one = Strip(c, x, BAND, kind, 840 if p else 420, 150, ["vdd" if p else "vss", "rstn", "rst"], "rstn",
                    lvt=False, extend=1600, align=True)
        t.extend(one.terminals)
        x = one.x2 + 2000
    return x


def draw_int1(layout, ota):
    c = Canvas(layout, "int1")
    c.cell.insert(db.CellInstArray(ota.cell.cell_index(), db.Trans(OTA_AT, 0)))
    return c


def finish_int1(layout, ota, ota_router):
    c = draw_int1(layout, ota)
    r = Router(0, 0, 160000, 160000)
    t = []
    shift = OTA_AT // GRID
    for key in ota_router.blocked:
        r.blocked.add((key[0], key[1] + shift, key[2]))
    for key, net in ota_router.owner.items():
        r.owner[(key[0], key[1] + shift, key[2])] = OTA_NETS.get(net, "ota1/" + net)
    exported = {}
    for key, net in ota_router.used.items():
        name = OTA_NETS.get(net, "ota1/" + net)
        moved = (key[0], key[1] + shift, key[2])
        r.owner[moved] = name
        if net in OTA_NETS:
            exported.setdefault((name, key[0]), []).append(r.xy(moved[1], moved[2]))
    for (name, layer), nodes in exported.items():
        t.append(Terminal(name, nodes, "wire3" if layer == 0 else "wire4"))
    # The DAC lines and the switch clocks stay off ota1: routed over its bias
    # and CMFB nets they coupled 2..9 fF into them in the extracted netlist
    # (ib, the CMFB reference), a kick on every DAC edge.
    i1, j1 = r.node(0, 0)
    i2, j2 = r.node(OTA_AT + OTA_WIDTH + 800, OTA_HEIGHT + 800)
    dac = {f"{x}{k}{b}" for x in "ab" for k in range(4) for b in ("", "b")}
    r.keepout = (i1, j1, i2, j2, dac | {"p1d", "p1db", "p2c", "p2cb"})
    # Nor do they, or ota1's clocks, run beside the integrator's inputs and
    # top plates, its bias or references: p1d beside sp coupled 17 fF.
    # (ota1's inner wires are never in r.used, so only these routed nets count.)
    r.quiet = {"sp", "sn", "tp", "tn", "ib", "vcm", "vrefp", "vrefn"}
    r.noisy = dac | {"p1d", "p1db", "p2c", "p2cb", "p1", "p1b", "p2", "p2b", "rstn"}

    draw_array(c, r, t)

    sides = {
        "p": {"in": "inp", "b": "bp", "d": ["dp0", "dp1", "dp2", "dp3"], "t": "tp", "s": "sn", "o": "outp",
              "pb": ["a0b", "a1b", "a2b", "a3b"], "nr": ["b0", "b1", "b2", "b3"], "inverter": True},
        "n": {"in": "inn", "b": "bn", "d": ["dn0", "dn1", "dn2", "dn3"], "t": "tn", "s": "sp", "o": "outn",
              "pb": ["b0b", "b1b", "b2b", "b3b"], "nr": ["a0", "a1", "a2", "a3"], "inverter": False},
    }
    x = draw_switches(c, 2400, "n", sides["p"], t)
    well = x - 800
    x = draw_switches(c, x + 1200, "p", sides["p"], t)
    x = draw_switches(c, x, "p", sides["n"], t)
    c.box("nwell", well, 45600, x - 800, 59600)
    tap_row(c, well + 600, x - 1400, 46400, "n", "vdd", t)
    tap_row(c, 2400, well - 800, 46400, "p", "vss", t)
    start = x + 1200
    x = draw_switches(c, start, "n", sides["n"], t)
    tap_row(c, start, x - 2000, 46400, "p", "vss", t)

    # pins on the left and right edges
    left = "vdd vss inp inn vcm vrefp vrefn ib rstn p1 p1b p1d p1db p2 p2b p2c p2cb".split()
    right = [port for port in INT1_PORTS if port not in left]
    for k, port in enumerate(left):
        t.append(Terminal(port, [(800, 40000 + k * 1600)], "wire3"))
    for k, port in enumerate(right):
        t.append(Terminal(port, [(158400, 40000 + k * 1600)], "wire3"))

    return route_and_label(c, r, t, "int1", INT1_PORTS)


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
    ota, router, missed = finish_ota1(layout)
    top, top_router, top_missed = finish_int1(layout, ota, router)
    if missed or top_missed:
        sys.exit("unrouted nets")
    layout.write(sys.argv[1])
    if len(sys.argv) > 2:
        picture(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    main()
