"""Block simulations that give the model its parameters, at one corner and draw.

Every figure comes from ngspice runs of the project's own cells at the corner
and mismatch seed that sign-off hands over (SIGNOFF_HEADER: the kit's models,
temperature, seed; SIGNOFF_NETLIST: the cells, int1 and ota1 extracted from
the drawn layout). Nothing is cached or shared between runs. The decks:

caps   every cap_mim_m3_1 of int1, int2 and four qsum networks as ngspice
       evaluates it at the seed (the kit draws each unit's mismatch), plus the
       extracted wiring between each unit's plates. Gives Cs1, Ci1, the four
       DAC units (positive and negative side), the top-plate island's wiring
       Ctp, Cs2, Ci2 and the summing weights.
ota    ota1 (extracted) and ota2 in their integration-phase networks: the
       common-mode loop opened at its sense node ctlc and set by a DC search so
       that the outputs sit at VCM; then open-loop gain at 10 Hz, the closed
       loop's -3 dB bandwidth, and .noise of ota1 referred to the input plate;
       ota1's gain with its output held at +-0.3 and +-0.6 V (ota1_ac's swing
       points) and, for overload, both OTAs' output limits.
switches  on-resistance of the input gates and top-plate switches of int1
       and int2, the devices copied from the cells, for the sampling phase's
       time constant.
drift  for agreement: the drift bench on the drawn int1 cut to four cycles
       at u = 0, code 2, whose drift a cycle over b1 is the input offset.
cmp    the four comparators, each found by a 7-step successive approximation
       (0.25 mV at the comparator's input), with time points every 0.2 ns over
       each decision (doc/failures.md: latches settled by the time step).

A deck that fails, or a figure it does not print, raises: no parameter has a
default standing in for a measurement.
"""

import math
import os
import re
import subprocess
from pathlib import Path

VCM = 0.9
IBIAS = 10e-6
CQ_LOAD_X1 = 50e-15     # x1's load in phase 2: open switches of int2 and qsum (noise bench)
CQ_LOAD_X2 = 0.2e-12    # x2 drives 8 Cq (architecture, Loop)


class SimError(RuntimeError):
    """A block simulation that did not give its figure."""


def ngspice(deck_text, name, workdir):
    """Run one deck in batch mode, one thread; return its log text."""
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    init = workdir / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                             capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{name}: ngspice timed out") from exc
    log = run.stdout + run.stderr
    (workdir / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise SimError(f"{name}: ngspice failed (see {workdir / (name + '.log')})")
    return log


def values(log, key):
    """Every number printed as 'key = number' in a log, in order."""
    return [float(v) for v in re.findall(rf"(?m)^\s*{re.escape(key)}\s*=\s*([-+0-9.eE]+)\s*$", log)]


def value(log, key):
    """The first number printed as 'key = number' in a log."""
    found = values(log, key)
    if not found:
        raise SimError(f"no value for {key}")
    return found[0]


def subckt(netlist, name):
    """(ports, body lines) of one subcircuit of the netlist text."""
    m = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", netlist)
    if not m:
        raise SimError(f"no subcircuit {name} in the netlist")
    head, body = m.group(1), m.group(2)
    lines, ports = [], head.split()
    for line in body.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    # continuation lines of the header carry more ports
    while lines and lines[0].startswith("+"):
        ports += lines.pop(0)[1:].split()
    ports = [p for p in ports if "=" not in p]
    return ports, lines


def mims(lines):
    """Instances of cap_mim_m3_1 in a body: [(instance, net a, net b)]."""
    out = []
    for line in lines:
        f = line.split()
        if len(f) >= 4 and f[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            out.append((f[0].lower(), f[1].lower(), f[2].lower()))
    return out


def wires(lines):
    """Plain capacitors of a body (extracted wiring): {(a, b): farad}."""
    out = {}
    for line in lines:
        f = line.split()
        if f and f[0][0] in "cC" and len(f) >= 4:
            try:
                c = float(f[3])
            except ValueError:
                c = float(f[3].lower().replace("f", "e-15"))
            key = tuple(sorted((f[1].lower(), f[2].lower())))
            out[key] = out.get(key, 0.0) + c
    return out


def header_line(header, netlist):
    return f".include {header}\n.include {netlist}\n"


# ---------------------------------------------------------------- caps

def caps(header, netlist, workdir):
    """Capacitances of int1's units and wiring, int2, and four summing networks."""
    text = Path(netlist).read_text()
    p1, b1 = subckt(text, "int1")
    p2, b2 = subckt(text, "int2")
    pq, bq = subckt(text, "qsum")
    inst = {"xi1": (p1, mims(b1)), "xi2": (p2, mims(b2))}
    for k in range(4):
        inst[f"xq{k}"] = (pq, mims(bq))
    deck = ["* model: capacitors at the corner and seed", header_line(header, netlist)]
    prints = []
    for name, (ports, units) in inst.items():
        cell = {"xi1": "int1", "xi2": "int2"}.get(name, "qsum")
        deck.append(f"{name} " + " ".join("0" for _ in ports) + f" {cell}")
        for (x, _, _) in units:
            prints.append(f"@c.{name}.{x}.c1[capacitance]")
    deck.append(".control\nop")
    for i in range(0, len(prints), 8):
        deck.append("print " + " ".join(prints[i:i + 8]))
    deck.append("quit\n.endc\n.end\n")
    log = ngspice("\n".join(deck), "caps", workdir)

    def c_of(name, x):
        return value(log, f"@c.{name}.{x}.c1[capacitance]")

    # int1: units by the nets of their plates
    w1 = wires(b1)

    def group(name, units, wiring, a, b):
        total = sum(c_of(name, x) for (x, n1, n2) in units if {n1, n2} == {a, b})
        n = sum(1 for (x, n1, n2) in units if {n1, n2} == {a, b})
        total += wiring.get(tuple(sorted((a, b))), 0.0)
        return total, n

    r = {}
    cs_p, n_csp = group("xi1", inst["xi1"][1], w1, "tp", "bp")
    cs_n, n_csn = group("xi1", inst["xi1"][1], w1, "tn", "bn")
    ci_p, n_cip = group("xi1", inst["xi1"][1], w1, "sn", "outp")
    ci_n, n_cin = group("xi1", inst["xi1"][1], w1, "sp", "outn")
    if (n_csp, n_csn, n_cip, n_cin) != (4, 4, 8, 8):
        raise SimError(f"int1: unit counts Cs1 {n_csp}/{n_csn}, Ci1 {n_cip}/{n_cin}, not 4/4, 8/8")
    dac_p, dac_n = [], []
    for i in range(4):
        cp, npn = group("xi1", inst["xi1"][1], w1, "tp", f"dp{i}")
        cn, nnn = group("xi1", inst["xi1"][1], w1, "tn", f"dn{i}")
        if (npn, nnn) != (1, 1):
            raise SimError(f"int1: DAC unit {i} has {npn}/{nnn} capacitors, not 1/1")
        dac_p.append(cp)
        dac_n.append(cn)
    # the top-plate island's other capacitance (wiring to every other net)
    own = {"bp", "dp0", "dp1", "dp2", "dp3"}
    ctp = sum(c for (a, b), c in w1.items() if "tp" in (a, b) and not ({a, b} - {"tp"}) <= own)
    ctn = sum(c for (a, b), c in w1.items()
              if "tn" in (a, b) and not ({a, b} - {"tn"}) <= {"bn", "dn0", "dn1", "dn2", "dn3"})
    r.update(cs1=(cs_p + cs_n) / 2, ci1=(ci_p + ci_n) / 2, ctp=(ctp + ctn) / 2,
             dac=[(a + b) / 2 for a, b in zip(dac_p, dac_n)], dac_p=dac_p, dac_n=dac_n)
    # the input plate's whole capacitance in phase 2: Cs1, the DAC units, the island
    r["cin1"] = r["cs1"] + sum(r["dac"]) + r["ctp"]

    # int2 (schematic: no wiring of its own)
    u2 = inst["xi2"][1]
    cs2 = sum(c_of("xi2", x) for (x, a, b) in u2 if {a, b} in ({"tp", "bp"}, {"tn", "bn"})) / 2
    ci2 = sum(c_of("xi2", x) for (x, a, b) in u2 if {a, b} in ({"sn", "outp"}, {"sp", "outn"})) / 2
    if not (cs2 > 0 and ci2 > 0):
        raise SimError("int2: Cs2 or Ci2 not found")
    r.update(cs2=cs2, ci2=ci2)

    # summing networks: weights of u, x1, x2 and the threshold tap, both sides
    qs = []
    for k in range(4):
        name = f"xq{k}"
        w = {"u": 0.0, "x1": 0.0, "x2": 0.0, "t": 0.0, "top": 0.0}
        for (x, a, b) in inst[name][1]:
            c = c_of(name, x) / 2          # per side, averaged over the two sides
            bottom = a if a not in ("outp", "outn") else b
            key = {"bup": "u", "bun": "u", "bx1p": "x1", "bx1n": "x1",
                   "bx2p": "x2", "bx2n": "x2", "btp": "t", "btn": "t"}.get(bottom)
            if key is None:
                raise SimError(f"qsum: capacitor {x} on unknown net {bottom}")
            w[key] += c
        w["top"] = w["u"] + w["x1"] + w["x2"] + w["t"]
        w["top"] += sum(c for (a, b), c in wires(bq).items() if {"outp", "outn"} & {a, b}) / 2
        qs.append(w)
    r["qsum"] = qs
    return r


# ---------------------------------------------------------------- switches

SWITCH_DECK = """* model: on-resistance of the sampling switches, copied from the cells
.include {header}
vdd vdd 0 {{vdd}}
{lines}
.control
{runs}
quit
.endc
.end
"""
# channel nets of the input transmission gate and of the top-plate switch to VCM
SAMPLING = ({"inp", "bp"}, {"tp", "vcm"})
LEVELS = {"p1": "vdd", "p1d": "vdd", "p1b": "0", "p1db": "0"}


def mos(lines):
    """The MOS instances of a body, each as its line's fields (name, d, g, s, b, model, ...)."""
    out = []
    for line in lines:
        f = line.split()
        if f[0][0] in "xXmM" and len(f) > 5 and re.search(r"(?i)[np]fet", f[5]):
            out.append(f)
    return out


def switches(header, netlist, workdir):
    """Ron of int1's and int2's input gate (worst of 0.45, 0.9, 1.35 V) and top-plate switch (at VCM)."""
    text = Path(netlist).read_text()
    lines, runs, names = [], [], []
    for cell in ("int1", "int2"):
        _, body = subckt(text, cell)
        for g, nets in enumerate(SAMPLING):
            found = [f for f in mos(body) if {f[1].lower(), f[3].lower()} == nets]
            if not found or any(f[2].lower() not in LEVELS for f in found):
                raise SimError(f"{cell}: no switch between {sorted(nets)} on phase 1")
            node = f"{cell}_{g}"
            for k, f in enumerate(found):
                well = "vdd" if "pfet" in f[5].lower() else "0"
                lines.append(" ".join([f"x{node}_{k}", f"d{node}", LEVELS[f[2].lower()], f"s{node}", well, *f[5:]]))
            lines += [f"vs{node} s{node} 0 0.9", f"vd{node} d{node} s{node} 1m"]
            for level in ((0.45, 0.9, 1.35) if g == 0 else (0.9,)):
                runs += [f"alter vs{node} dc = {level}", "op", f"let ron = 1m / abs(i(vd{node}))", "print ron"]
                names.append(node)
    log = ngspice(SWITCH_DECK.format(header=header, lines="\n".join(lines), runs="\n".join(runs)),
                  "switches", workdir)
    ron = values(log, "ron")
    if len(ron) != len(names) or not all(0 < r < 1e6 for r in ron):
        raise SimError(f"switches: {len(ron)} on-resistances read, not {len(names)}")
    worst = {}
    for name, r in zip(names, ron):
        worst[name] = max(worst.get(name, 0.0), r)
    return {"int1_input": worst["int1_0"], "int1_top": worst["int1_1"],
            "int2_input": worst["int2_0"], "int2_top": worst["int2_1"]}


# ---------------------------------------------------------------- ota

SCHEMATIC_INT1 = Path(__file__).resolve().parents[1] / "ip" / "int1.spice"


def ota1_from_int1(netlist_text):
    """ota1 as drawn, carved from the extracted int1, for a netlist that holds
    ota1 only inside int1 (the dc bench's): the devices and resistors on ota1's
    own nets (Magic names them xota_*), and the wiring capacitance from those
    nets, to int1's nets taken to ground."""
    m = re.search(r"(?im)^(xota)\s+(.*?)\s+ota1\s*$", SCHEMATIC_INT1.read_text())
    if not m:
        raise SimError("ip/int1.spice: no instance of ota1")
    prefix = m.group(1).lower() + "_"
    ota_ports, _ = subckt(Path(SCHEMATIC_INT1.parent / "ota1.spice").read_text(), "ota1")
    outer = dict(zip(m.group(2).lower().split(), ota_ports))
    _, body = subckt(netlist_text, "int1")
    lines = []
    for line in body:
        f = line.split()
        # terminals: the fields before the model name (or, for a C, its value)
        count = next(k for k, field in enumerate(f[1:] + ["="]) if "sky130_fd_pr__" in field
                     or "=" in field or re.fullmatch(r"[-+0-9.eE]+[a-zA-Z]*", field))
        nets = [n.lower() for n in f[1:1 + count]]
        if not any(n.startswith(prefix) for n in nets):
            continue
        if f[0][0] in "cC" and any(n not in outer and not n.startswith(prefix) for n in nets):
            nets = [n if n in outer or n.startswith(prefix) else "vss" for n in nets]
        elif any(n not in outer and not n.startswith(prefix) for n in nets):
            raise SimError(f"int1: {f[0]} joins ota1's nets to {nets}")
        renamed = [n[len(prefix):] if n.startswith(prefix) else outer[n] for n in nets]
        lines.append(" ".join([f[0], *renamed, *f[1 + count:]]))
    if sum(1 for line in lines if re.search(r"(?i)[np]fet", line)) < 10:
        raise SimError("int1: fewer than 10 transistors on ota1's nets")
    return f".subckt ota1 {' '.join(ota_ports)}\n" + "\n".join(lines) + "\n.ends ota1\n"


def expose_ctlc(text, cell):
    """The netlist with the cell's CMFB sense node ctlc made a port."""
    pat = re.compile(rf"(?im)^(\.subckt\s+{cell}\s+[^\n]*)$")
    if not pat.search(text):
        raise SimError(f"no subcircuit {cell}")
    if not re.search(r"(?i)\bctlc\b", text):
        raise SimError(f"{cell}: no node ctlc")
    return pat.sub(r"\1 ctlc", text)


OTA_DECK = """* model: {cell} in its integration-phase network, CMFB opened at ctlc
.include {header}
.include {netlist}
* one gmin step: the same operating points (ocm_v, gains) in a third less time
* than the default's dynamic stepping, which each .op here fell back to
.option gminsteps=1
vdd vdd 0 {{vdd}}
vcm vcm 0 {vcm}
iib 0 ibias {ibias}
rib ibias 0 10meg
xb vdd 0 ibias ib1 ib2 bias
* phase 2 held: p2 high, p1 low
vp1 p1 0 0
vp1b p1b 0 {{vdd}}
vp2 p2 0 {{vdd}}
vp2b p2b 0 0
* the common-mode loop, opened at ctlc, closed again for the operating point by the
* bench: ctlc follows the output common mode with a gain of 100 (the sinks pull the
* outputs down as ctl rises); it acts on the common mode only
ectl ctlc 0 vol='0.7 + 100*((v(outp) + v(outn))/2 - {vcm})'
* input plate: a floating differential source around VCM
vi ia ib dc 0 ac 1
vic ib 0 {vcm}
* per side: Cin (sampling and DAC units with the island's wiring) into the summing
* node, Cf in feedback, CL on the output; 1e12 ohm closes the loop at DC, through
* sources that hold the output off rest by their difference (swing points)
cinp ia sn {cin}
cinn ib sp {cin}
cfp sn outp {cf}
cfn sp outn {cf}
rfp sn fbp 1e12
rfn sp fbn 1e12
vofp fbp outp 0
vofn fbn outn 0
clp outp 0 {cl}
cln outn 0 {cl}
xo vdd 0 sp sn outp outn vcm {ib} p1 p1b p2 p2b ctlc {cell}
.control
op
let ocm_v = (v(outp) + v(outn))/2
print ocm_v
ac dec 20 10 1e9
let vo = v(outp, outn)
let vs = v(sn, sp)
let vin = v(ia, ib)
wrdata {cell}_ac.dat vo vs vin
{noise}
{swing}
quit
.endc
.end
"""

NOISE = """noise v(sn, sp) vi dec 20 10 1e9
setplot noise1
let so = onoise_spectrum
wrdata {name}_sum.dat so
"""


# gain at 10 Hz with the output held at vo differential (ota1_ac's swing
# points); the output's limits from a hold beyond reach
SWING = """foreach vo {points}
  let half = $vo / 2
  alter vofp dc = -half
  alter vofn dc = half
  op
  let swing_vo = v(outp) - v(outn)
  print swing_vo
  ac lin 1 10 10
  let swing_db = db(v(outp, outn) / v(sn, sp))
  print swing_db
end
"""
SWING_POINTS = (-0.6, -0.3, 0.3, 0.6)
BEYOND = 1.8            # V differential, past any output the OTA reaches


def read_xy(path):
    xs, ys = [], []
    for line in Path(path).read_text().split("\n"):
        f = line.split()
        if len(f) >= 2:
            xs.append(float(f[0]))
            ys.append(float(f[1]))
    if len(xs) < 10:
        raise SimError(f"{path}: no data")
    return xs, ys


def read_ac(path):
    """Frequency and the complex vectors of a wrdata file (scale, re, im per vector)."""
    rows = [list(map(float, ln.split())) for ln in Path(path).read_text().split("\n") if ln.strip()]
    if len(rows) < 10 or any(len(r) != 9 for r in rows):
        raise SimError(f"{path}: not three complex vectors")
    f = [r[0] for r in rows]
    vecs = [[complex(r[3 * k + 1], r[3 * k + 2]) for r in rows] for k in range(3)]
    return (f, *vecs)


def integrate(xs, ys2, lo, hi):
    """Trapezoidal integral of a density (V^2/Hz) between lo and hi."""
    s = 0.0
    for i in range(1, len(xs)):
        a, b = max(xs[i - 1], lo), min(xs[i], hi)
        if b <= a:
            continue
        t = (ys2[i] - ys2[i - 1]) / (xs[i] - xs[i - 1])
        ya = ys2[i - 1] + t * (a - xs[i - 1])
        yb = ys2[i - 1] + t * (b - xs[i - 1])
        s += (ya + yb) / 2 * (b - a)
    return s


def ota(header, netlist, workdir, cell, cin, cf, cl, noise, swing, limits=False):
    """DC gain, closed-loop bandwidth and (ota1) noise of an OTA in its network;
    with swing, the gain at SWING_POINTS of differential output; with limits,
    the largest output each way (vmax, the smaller)."""
    text = expose_ctlc(Path(netlist).read_text(), cell)
    local = Path(workdir) / f"{cell}_cells.spice"
    local.write_text(text)
    ib = "ib1" if cell == "ota1" else "ib2"
    held = [*(SWING_POINTS if swing else ()), *((-BEYOND, BEYOND) if limits else ())]
    deck = OTA_DECK.format(cell=cell, header=header, netlist=local.name, vcm=VCM,
                           ibias=IBIAS, cin=cin, cf=cf, cl=cl, ib=ib,
                           noise=NOISE.format(name=cell) if noise else "",
                           swing=SWING.format(points=" ".join(f"{v:g}" for v in held)))
    log = ngspice(deck, cell, workdir)
    ocm = value(log, "ocm_v")
    if abs(ocm - VCM) > 0.025:
        raise SimError(f"{cell}: output common mode {ocm:.3f} V, over 25 mV from VCM")
    f, vo, vs, vi = read_ac(Path(workdir) / f"{cell}_ac.dat")
    # open-loop gain A = -vo/vs; the summing node's own capacitance Cg (the pair's
    # gates, wiring) from its charge balance, vs (Cin + Cf + Cg) = vin Cin + vo Cf,
    # read where the loop holds vs small but measurable (100 kHz)
    a = [-o / s for o, s in zip(vo, vs)]
    i1 = min(range(len(f)), key=lambda i: abs(f[i] - 1e5))
    cg = ((vi[i1] * cin + vo[i1] * cf) / vs[i1]).real - cin - cf
    beta = cf / (cin + cf + cg)
    # loop gain T = A beta; its unity crossing sets the closed loop's time constant
    ic = next((i for i in range(len(f)) if abs(a[i]) * beta < 1), None)
    if ic is None or ic == 0:
        raise SimError(f"{cell}: the loop gain has no unity crossing below 1 GHz")
    x0, x1 = math.log(f[ic - 1]), math.log(f[ic])
    y0, y1 = math.log(abs(a[ic - 1]) * beta), math.log(abs(a[ic]) * beta)
    fc = math.exp(x0 + (0 - y0) * (x1 - x0) / (y1 - y0))
    h0 = abs(vo[min(range(len(f)), key=lambda i: abs(f[i] - 1e3))]
             / vi[min(range(len(f)), key=lambda i: abs(f[i] - 1e3))])
    r = {"a0_db": 20 * math.log10(abs(a[0])), "beta": beta, "cg": cg,
         "fc_hz": fc, "tau_s": 1 / (2 * math.pi * fc), "h0_db": 20 * math.log10(h0)}
    outputs, gains = values(log, "swing_vo"), values(log, "swing_db")
    if len(outputs) != len(held) or len(gains) != len(held):
        raise SimError(f"{cell}: {len(outputs)} held outputs read, not {len(held)}")
    if limits:
        if not outputs[-2] < 0 < outputs[-1]:
            raise SimError(f"{cell}: output limits {outputs[-2:]} V")
        r["vmax"] = min(-outputs[-2], outputs[-1])
    if swing:
        for want, got in zip(SWING_POINTS, outputs):
            if abs(got - want) > 0.01 * abs(want):
                raise SimError(f"{cell}: output {got:.3f} V where {want} V was held")
        points = [*zip(outputs[:len(SWING_POINTS)], gains), (0.0, r["a0_db"])]
        r["swing"] = sorted(points)
    if noise:
        # The charge that phase 2 moves onto Ci1 leaves the top-plate island, whose
        # bottom plates sit on fixed levels: Q = Cin v(summing node). So the noise
        # that enters the loop is the summing node's voltage at the end of the phase
        # (about the OTA's input noise within the loop's bandwidth), referred to the
        # input by Cin/Cs1 in the model.
        fs_, so = read_xy(Path(workdir) / f"{cell}_sum.dat")
        s2 = [v * v for v in so]
        white = next(y for x, y in zip(fs_, s2) if x >= 1e6)
        r["white_v2hz"] = white
        r["flicker_inband_v2"] = max(integrate(fs_, s2, 10, 20e3) - white * (20e3 - 10), 0.0)
        r["thermal_var"] = integrate(fs_, s2, 20e3, 1e9) + white * 20e3
    return r


# ---------------------------------------------------------------- comparators

CMP_DECK = """* model: four comparators, trip points by successive approximation
.include {header}
.include {netlist}
.param per=20n nsar=7 dsar=16m
vdd vdd 0 {{vdd}}
vcm vcm 0 {vcm}
vlat lat 0 pulse(0 {{vdd}} 5n 0.5n 0.5n 9n {{per}})
vrst rstn 0 {{vdd}}
* after each decision a 2 ns window moves the trial input by dsar/2^(n+1),
* down when the comparator said "above"
vw w 0 pulse(0 1 12n 0.5n 0.5n 1.5n {{per}})
rw w 0 1k
.func sarstep(x) = {{floor(x/per) < nsar - 0.5 ? dsar*pow(2, -floor(x/per) - 1)/2n : 0}}
{cmps}
* time points every 0.2 ns over each decision (lat rises at 5 ns)
vbk bk 0 pwl(0 0 {bk} 20n 0) r=0
rbk bk 0 1meg
.control
tran 1n 142n
{prints}
quit
.endc
.end
"""

CMP_ONE = """bs{k} 0 s{k} i = {{v(w)*sarstep(time)*(1 - 2*v(q{k})/v(vdd))}}
cs{k} s{k} 0 1
rs{k} s{k} 0 1e15
bp{k} ip{k}s 0 v = {{{vcm} + v(s{k})/2}}
bn{k} in{k}s 0 v = {{{vcm} - v(s{k})/2}}
* the summing network's top plates: about 1 kohm of switch, 0.2 pF
rp{k} ip{k}s ip{k} 1k
rn{k} in{k}s in{k} 1k
cp{k} ip{k} 0 200f
cn{k} in{k} 0 200f
xc{k} vdd 0 ip{k} in{k} lat rstn q{k} qb{k} cmp"""


def comparators(header, netlist, workdir):
    """Each comparator's trip point at its input (V differential): the offset."""
    cmps = "\n".join(CMP_ONE.format(k=k, vcm=VCM) for k in range(4))
    bk = " ".join(f"{5 + 0.2 * i:.1f}n {i % 2}" for i in range(12))
    prints = "\n".join(f"let trip{k} = v(s{k})[length(v(s{k}))-1]\nprint trip{k}"
                        for k in range(4))
    log = ngspice(CMP_DECK.format(header=header, netlist=netlist, vcm=VCM, cmps=cmps,
                                  bk=bk, prints=prints), "cmp", workdir)
    trips = [value(log, f"trip{k}") for k in range(4)]
    for t in trips:
        if abs(t) > 0.0155:
            raise SimError(f"comparator trip point {t} V outside the search's +-15.5 mV")
    return {"trips": trips}


# ---------------------------------------------------------------- int1's offset

DRIFT_BENCH = Path(__file__).resolve().parents[1] / "benches" / "drift.sp"
DRIFT_CONTROL = """.control
run
let dx1 = v(x1p) - v(x1n)
let t2 = tf + 4 * per - 10n
let t4 = tf + 6 * per - 10n
meas tran x2 find dx1 at=$&t2
meas tran x4 find dx1 at=$&t4
let drift_v = (x4 - x2) / 2
print drift_v
quit
.endc
.end
"""


def offset(header, netlist, workdir):
    """x1's drift a cycle on the drawn int1 at u = 0, code 2: the drift bench
    (benches/drift.sp) cut to the samples after its integrations 2 and 4."""
    bench = DRIFT_BENCH.read_text()
    body = bench[bench.index("\n") + 1:bench.index(".control")]
    body, count = re.subn(r"(?m)^\.param tstop=.*$", ".param tstop={tf+6*per+5n}", body)
    if count != 1 or not re.search(r"(?m)^\.param case=2\s*$", body):
        raise SimError(f"{DRIFT_BENCH.name}: no tstop or case 2 to run")
    deck = "* model: int1 drift at u = 0\n" + header_line(header, netlist) + body + DRIFT_CONTROL
    log = ngspice(deck, "drift", workdir)
    return {"drift_v": value(log, "drift_v")}


# ---------------------------------------------------------------- all

def simulate(workdir=None, header=None, netlist=None, limits=False, drift=False):
    """All block parameters at the corner and seed of the environment; with
    limits, the OTAs' output limits too (overload); with drift, int1's input
    offset (offset_v)."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run as a sign-off bench)")
    workdir = Path(workdir or os.environ.get("SIGNOFF_DIR") or ".")
    workdir.mkdir(parents=True, exist_ok=True)
    c = caps(header, netlist, workdir)
    text = Path(netlist).read_text()
    if not re.search(r"(?im)^\.subckt\s+ota1\s", text):
        netlist = Path(workdir) / "cells_ota1.spice"
        netlist.write_text(text + ota1_from_int1(text))
    o1 = ota(header, netlist, workdir, "ota1", c["cin1"], c["ci1"], CQ_LOAD_X1, True, True, limits)
    o2 = ota(header, netlist, workdir, "ota2", c["cs2"], c["ci2"], CQ_LOAD_X2, False, False, limits)
    k = comparators(header, netlist, workdir)
    sw = switches(header, netlist, workdir)
    extra = {}
    if drift:
        # x1 moves b1 = Cs1/Ci1 of the input each cycle
        extra["offset_v"] = offset(header, netlist, workdir)["drift_v"] * c["ci1"] / c["cs1"]
    return {"caps": c, "ota1": o1, "ota2": o2, "cmp": k, "switches": sw, **extra,
            "temp_c": float(os.environ.get("SIGNOFF_TEMP", "nan")),
            "vdd": float(os.environ.get("SIGNOFF_VDD", "nan"))}


# ---------------------------------------------------------------- the model's parameters

T_SAMPLE = 190e-9       # s, phase 1 (clkgen)
T_INTEGRATE = 175e-9    # s, phase 2 after the DAC charge arrives at 15 ns (phi2dac)


def model_params(blocks):
    """modulator.Params from the block simulations of simulate()."""
    from . import loop, modulator

    c, o1, o2 = blocks["caps"], blocks["ota1"], blocks["ota2"]
    if not math.isfinite(blocks["temp_c"]):
        raise SimError("no temperature (SIGNOFF_TEMP)")
    unit, weights = modulator.dac_from_caps(c["dac"])

    # summing networks: mean weights for the loop; each comparator's own
    # weights and trip point folded into its threshold, referred to y
    q = c["qsum"]
    mean = {key: sum(w[key] for w in q) / len(q) for key in ("u", "x1", "x2", "t")}
    offsets = []
    for th, w, trip in zip(loop.THRESHOLDS, q, blocks["cmp"]["trips"]):
        offsets.append(th * (w["t"] / w["u"] - mean["t"] / mean["u"]) + trip * w["top"] / w["u"])

    # ota1's noise at the summing node, referred to the input by Cin/Cs1 (about 2)
    referred = c["cin1"] / c["cs1"]
    sw = blocks["switches"]
    return modulator.Params(
        cs1=c["cs1"], ci1=c["ci1"], c_dac_unit=unit, dac_weights=weights,
        cp1=o1["cg"] + c["ctp"], gain1_db=o1["a0_db"], gain1_swing=tuple(map(tuple, o1["swing"])),
        vmax1=o1.get("vmax", math.inf),
        cs2=c["cs2"], ci2=c["ci2"], cp2=o2["cg"], gain2_db=o2["a0_db"], vmax2=o2.get("vmax", math.inf),
        t_sample=T_SAMPLE, t_integrate=T_INTEGRATE,
        tau1_sample=(sw["int1_input"] + sw["int1_top"]) * c["cs1"],
        tau1_integrate=o1["tau_s"],
        tau2_sample=(sw["int2_input"] + sw["int2_top"]) * c["cs2"],
        tau2_integrate=o2["tau_s"],
        cq_u=mean["u"], cq_x1=mean["x1"], cq_x2=mean["x2"], cq_th=mean["t"],
        cmp_offsets=tuple(offsets),
        temperature_k=blocks["temp_c"] + 273.15,
        ota_thermal_vrms=math.sqrt(o1["thermal_var"] / modulator.OSR) * referred,
        flicker_vrms=math.sqrt(o1["flicker_inband_v2"]) * referred,
        offset1=blocks.get("offset_v", 0.0),
    )
