"""Comparator core layout: comparator.py [SPICE [GDS]] draws the top cell comparator from its schematic."""
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SPICE = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "cells/comparator.spice"
GDS = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build/gds/comparator.gds"
TOP = "comparator"
L_ = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
      "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
      "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
      "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44)}
PIN = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16)}
TXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}

# --- rules and pitches (nm) ---------------------------------------------------------------
SD = 360            # contacted source/drain stripe
END = 130           # poly.8 endcap
HEAD = 385          # poly licon centre from the diffusion edge (licon.14 with margin)
SDU = 300           # trim unit stripe (licon.11 with margin)
GAPB = 75           # trim row to its dip poly bar (poly.4)


def fail(msg):
    sys.exit(f"layout/comparator.py: {msg}")


# --- schematic ----------------------------------------------------------------------------
MOS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p", "sky130_fd_pr__pfet_01v8_lvt": "p"}
LVT = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"


class Dev:
    def __init__(self, name, kind, nets, w, l, nf=1, lvt=False):
        self.name, self.kind, self.l, self.nf, self.lvt = name, kind, l, nf, lvt
        self.w = w // nf if kind != "mim" else w
        if kind != "mim" and self.w * nf != w:
            fail(f"{name}: W={w} nm does not split into {nf} fingers")
        self.d, self.g, self.s, self.b = (nets + [None] * 4)[:4] if kind != "mim" else (None,) * 4
        self.nets = nets


def read_schematic(path):
    lines = []
    for raw in path.read_text().splitlines():
        s = raw.split("$", 1)[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.startswith("+"):
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    subs, cur = {}, None
    for s in lines:
        t = s.split()
        if t[0].lower() == ".subckt":
            cur = t[1]
            subs[cur] = (t[2:], [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is None or t[0][0] not in "Xx":
            fail(f"line the layout cannot draw: {s}")
        else:
            subs[cur][1].append(t)

    def element(t):
        k = next((i for i, x in enumerate(t) if "=" in x), len(t))
        p = {a.lower(): float(b) for a, b in (x.split("=", 1) for x in t[k:])}
        if p.get("m", 1) != 1:
            fail(f"{t[0]}: m= is not drawn; repeat the instance")
        return t[1:k - 1], t[k - 1], p

    if TOP not in subs or "comparator_unit" not in subs:
        fail(f"{path} lacks .subckt {TOP} or comparator_unit")
    uports, uel = subs["comparator_unit"]
    (un, um, up), = [element(t) for t in uel]
    if MOS.get(um) != "p" or un != [uports[1], uports[0], uports[1], uports[2]]:
        fail("comparator_unit: expected a pfet with its gate on the node and source = drain = line")
    ports, elems = subs[TOP]
    devs = {}
    for t in elems:
        nodes, model, p = element(t)
        if model in MOS:
            devs[t[0]] = Dev(t[0], MOS[model], nodes, nm(p["w"]), nm(p["l"]), int(p.get("nf", 1)), model == LVT)
        elif model == MIM:
            devs[t[0]] = Dev(t[0], "mim", nodes, nm(p["w"]), nm(p["l"]))
            devs[t[0]].lw = nm(p["l"])
        elif model == "comparator_unit":
            node, line, body = nodes
            devs[t[0]] = Dev(t[0], "p", [line, node, line, body], nm(up["w"]), nm(up["l"]))
        else:
            fail(f"{t[0]}: unknown model {model}")
    return ports, devs


def nm(um):
    return int(round(um * 1000))


PORTS, DEV = read_schematic(SPICE)
FING = {n: 0 for n in DEV}

# the din side mirrors the dip side about x = 0
RDEV = {"XM1": "XM2", "XM3": "XM4", "XM5": "XM6", "XM7": "XM8", "XM9": "XM10", "XClp": "XCln", "XCfp": "XCfn",
        "XTsp": "XTdp", "XThp": "XTop", "XTsn": "XTdn", "XThn": "XTon", "XSpn": "XSnn",
        "XHA": "XHAN", "XHS": "XHSN", "XHSP": "XHSNP", "XSP": "XSN", "XMcs": "XMcs", "XMsw": "XMsw"}
RNET = {"dip": "din", "outp": "outn", "outn": "outp", "inp": "inn", "m": "mn", "hg": "hgn", "hl": "vss",
        "ts": "vss", "col": "vth", "cal": "vss", "calb": "vdd", **{f"tp{k}": f"tn{k}" for k in range(6)}}
SIDE = {"sg": 1}


def D(name):
    n = name if SIDE["sg"] > 0 else RDEV.get(name, name.replace("XUP", "XUN"))
    if n not in DEV:
        fail(f"the floorplan needs {n}, which the schematic does not have")
    return DEV[n]


def N(net):
    return net if SIDE["sg"] > 0 else RNET.get(net, net)


# --- shapes -------------------------------------------------------------------------------
R = {k: db.Region() for k in L_}
KIND = {k: db.Region() for k in ("pdiff", "ndiff", "ptap", "ntap", "lvt", "well")}
TEXTS = []


def X(x):
    return SIDE["sg"] * x


def B(layer, x0, y0, x1, y1):
    x0, x1 = X(x0), X(x1)
    box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    (KIND if layer in KIND else R)[layer].insert(box)


def sq(layer, x, y, a):
    B(layer, x - a // 2, y - a // 2, x + a // 2, y + a // 2)


def pin(layer, net, x, y):
    """A port label, once per port."""
    net = N(net)
    if net in PORTS and net not in {t[1] for t in TEXTS}:
        TEXTS.append((layer, net, X(x), y))


def licons(x, y0, y1):
    n = max(1, (y1 - y0 - 160 + 170) // 340)
    y = (y0 + y1) // 2 - (n - 1) * 170
    ys = [y + 340 * i for i in range(n)]
    for c in ys:
        sq("licon", x, c, 170)
    return ys


def li_col(x, y0, y1):
    B("li", x - 85, min(y0, y1), x + 85, max(y0, y1))


def mcon(x, y, m1=True):
    """mcon on li with a met1 pad (min area)."""
    sq("mcon", x, y, 170)
    B("li", x - 85, y - 85, x + 85, y + 85)
    if m1:
        B("m1", x - 130, y - 165, x + 130, y + 165)


def via1(x, y):
    sq("via1", x, y, 150)
    B("m1", x - 130, y - 160, x + 130, y + 160)
    B("m2", x - 130, y - 160, x + 130, y + 160)


def via2(x, y):
    sq("via2", x, y, 200)
    B("m2", x - 140, y - 185, x + 140, y + 185)
    B("m3", x - 165, y - 165, x + 165, y + 165)


def via3(x, y):
    sq("via3", x, y, 200)
    B("m3", x - 190, y - 190, x + 190, y + 190)
    B("m4", x - 165, y - 165, x + 165, y + 165)


def pad(x, y, ax=145, ay=115):
    """mcon on li with the least met1 round it (0.06 on the sides along x, or along y)."""
    sq("mcon", x, y, 170)
    B("li", x - 85, y - 85, x + 85, y + 85)
    B("m1", x - ax, y - ay, x + ax, y + ay)


def wire(layer, pts, w=260):
    """Manhattan path through pts (x, y) of width w."""
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        if xa != xb and ya != yb:
            fail(f"wire {pts} is not Manhattan")
        B(layer, min(xa, xb) - w // 2, min(ya, yb) - w // 2, max(xa, xb) + w // 2, max(ya, yb) + w // 2)


def head(x, y, l=150, m1=True):
    """Poly licon with li (and mcon with a met1 pad) at (x, y)."""
    pw = max(l, 270)
    B("poly", x - pw // 2, y - 165, x + pw // 2, y + 165)
    sq("licon", x, y, 170)
    B("npc", x - 185, y - 185, x + 185, y + 185)
    B("li", x - 85, y - 165, x + 85, y + 165)
    if m1:
        mcon(x, y)


class Stripe:
    """One diffusion stripe: seq = net, device, net, device, ..., net (left to right)."""

    def __init__(self, x0, y0, seq, sd=SD, zone=None):
        self.nets, devs = seq[0::2], [D(d) for d in seq[1::2]]
        self.w, self.y0, self.y1 = devs[0].w, y0, y0 + devs[0].w
        self.rx, self.g, self.dev = [], [], []  # region centres; gates (x0, x1, net); their devices
        x, kind = x0, devs[0].kind
        for i, net in enumerate(self.nets):
            self.nets[i] = N(net)
            self.rx.append(x + sd // 2)
            za, zb = zone(N(net)) if zone else (y0, self.y1)     # contacts only where zone says
            licons(x + sd // 2, za, zb)
            li_col(x + sd // 2, za + 45, zb - 45)
            x += sd
            if i < len(devs):
                d = devs[i]
                if (d.kind, d.w) != (kind, self.w):
                    fail(f"{d.name}: width or type differs from its stripe")
                self.g.append((x, x + d.l, d.g))
                self.dev.append(d.name)
                FING[d.name] += 1
                if d.lvt:
                    B("lvt", x, y0, x + d.l, self.y1)
                x += d.l
        for i, d in enumerate(devs):
            if sorted((self.nets[i], self.nets[i + 1])) != sorted((d.d, d.s)):
                fail(f"{d.name}: stripe nets {self.nets[i]}, {self.nets[i + 1]} are not its {d.d}, {d.s}")
        self.x0, self.x1 = x0, x
        B("pdiff" if kind == "p" else "ndiff", x0, y0, x, self.y1)

    def gate(self, i, lo=END, hi=END):
        x0, x1, _ = self.g[i]
        B("poly", x0, self.y0 - lo, x1, self.y1 + hi)
        return (x0 + x1) // 2

    def gates(self, lo=END, hi=END):
        return [self.gate(i, lo, hi) for i in range(len(self.g))]


def tap(kind, x0, y0, x1, y1, pitch=510):
    """Substrate (ptap) or well (ntap) tap with licons, li and mcons; min 420 x 420."""
    B(kind, x0, y0, x1, y1)
    B("tap", x0, y0, x1, y1)
    n = max(1, (x1 - x0 - 250) // pitch + 1)
    xs = [(x0 + x1) // 2 + (i - (n - 1) / 2) * pitch for i in range(n)]
    for x in xs:
        licons(int(x), y0, y1)
    B("li", x0 + 40, y0 + 40, x1 - 40, y1 - 40)
    return [int(x) for x in xs]


# --- floorplan (nm): the dip side in its own frame (x < 0); the din side is its mirror; the pair whole ---
DIP_Y, NT_Y = 2430, -1550                            # dip and din bars, nt bar
VDD_Y, VBP_Y, VSSB_Y, MIM_Y = -4400, -5500, -6000, -10800
HG_Y, HL_Y, INP_Y = 3750, 5000, 6150
CLKB_Y, SMP_Y, CLK_Y, VDDT_Y, VTH_Y, VSS_Y = 9400, 10050, 10700, 11350, 12000, 12450  # vdd between clk and vth: a shield
S_LINE, LW = 300, 140                                 # pair: s line over the stripe; width of its lines
D_LINE = {"dip": 1330, "din": 1700}                   # pair: drain cross lines, one height a node
TRACK = {"XM1": (-755, -385), "XM2": (-385, -755)}    # pair: gate tracks below the stripe, x < 0 and x > 0
JUMP = (340, -1040)                                     # pair: XM2's poly jumper under the centre (x, y)
EDGE = 22800                                           # supply risers
PAIRG = []                                             # pair fingers drawn: (device, box)


def pair_order(n):
    """n units (two fingers round a drain) each of XM1 (A) and XM2 (B), n even: common-centroid, and
    antisymmetric (the mirror about the centre swaps A and B) where such an order exists."""
    rest, flip = n * n // 2, set()
    for k in range(n):                                 # A takes unit k or its mirror 2n-1-k
        if 2 * n - 1 - 2 * k <= rest:
            flip.add(k)
            rest -= 2 * n - 1 - 2 * k
    if rest:
        order = "ABBA" * (n // 2)                      # n = 2
    else:
        a = {2 * n - 1 - k if k in flip else k for k in range(n)}
        order = "".join("A" if i in a else "B" for i in range(2 * n))
    return order if order[0] == "A" else order.translate(str.maketrans("AB", "BA"))


def pair_plan():
    """The pair's stripe (net, device, ... net) with a dummy at each end, its left edge (an s region on
    x = 0) and the inner end of the trim rows beside it."""
    a, b, dm = DEV.get("XM1"), DEV.get("XM2"), DEV.get("XMd")
    if not (a and b and dm):
        fail("the pair needs XM1, XM2 and their dummies XMd in the schematic")
    if (a.w, a.l, a.nf, a.s, a.lvt) != (b.w, b.l, b.nf, b.s, b.lvt) or a.d == b.d:
        fail("XM1 and XM2 differ in size, type or source, or share a drain")
    nf, n = a.nf, a.nf // 2
    if nf < 2 or nf % 2:
        fail(f"XM1, XM2: nf={nf}; a common-centroid stripe of one source takes an even nf")
    name, drain = {"A": "XM1", "B": "XM2"}, {"A": a.d, "B": b.d}
    if n % 2 == 0:                                      # s at both ends
        seq = [a.s]
        for u in pair_order(n):
            seq += [name[u], drain[u], name[u], a.s]
    else:                                               # a single XM1 finger at each end, B unit in the middle
        seq = [a.d, "XM1", a.s]
        for j in range(2 * n - 1):
            u = "B" if abs(j - (n - 1)) % 2 == 0 else "A"
            seq += [name[u], drain[u], name[u], a.s]
        seq += ["XM1", a.d]
    if (dm.w, dm.l, dm.nf, dm.lvt) != (a.w, a.l, 2, a.lvt):
        fail(f"XMd: the dummies are two fingers of the pair's finger (W={a.w} L={a.l} nm, lvt)")
    ends = sorted((dm.d, dm.s))
    if ends != sorted((seq[0], "vdd")) or dm.g != "vdd" or dm.b != a.b:
        fail(f"XMd: for nf={nf} the stripe ends on {seq[0]}: the dummies are {seq[0]} vdd vdd {a.b} "
             "(drain, gate, source, body)")
    seq = ["vdd", "XMd"] + seq + ["XMd", "vdd"]
    nets = seq[0::2]
    mid = len(nets) // 2
    js = mid if nets[mid] == a.s else mid - 1          # the s region nearest the middle sits on x = 0
    x0 = -(js * (SD + a.l) + SD // 2)
    x1 = x0 + len(nets) * SD + (len(nets) - 1) * a.l
    if a.w != 2000 or not 5800 <= max(-x0, x1) <= 6600:
        fail(f"XM1, XM2: nf={nf}, W/nf={a.w} nm give a stripe of {(x1 - x0) / 1000:.2f} x {a.w / 1000:.2f} um; "
             "the floorplan round it (tail switch, trim rows, bars, gate tracks) takes 2 um fingers, "
             "nf = 6 or 8 at L = 0.35")
    return seq, x0, min(-max(-x0, x1) - 660, -7230)   # trim rows: licon.9 + psdm.5a; pocket and latch beside


PAIR_SEQ, PAIR_X0, X_IN = pair_plan()


def pair():
    """XM1 (A) and XM2 (B) interleaved on one stripe (common-centroid), an off dummy finger at each end.
    Drains contacted from the top: those on their own side up to their node's bar, the others by a cross
    line over the stripe to the innermost of their own; sources from the bottom to an s line over the
    stripe. Gates of each run of one device on a poly piece below, its head on the device's gate track; the
    two tracks change places under the centre (XM1 by a met1 step, XM2 by a poly jumper), so that both
    gates see the s line and the nt bar alike (a systematic offset otherwise)."""
    a = D("XM1")
    cut = a.w * 3 // 5                                 # drains contacted on the top 40%, sources on the bottom 40%
    drains = (a.d, D("XM2").d)
    st = Stripe(PAIR_X0, 0, list(PAIR_SEQ),
                zone=lambda n: (cut, a.w) if n in drains else (0, a.w - cut) if n == a.s else (0, a.w))
    B("lvt", st.x0, st.y0, st.x1, st.y1)
    groups = []                                        # runs of one device: [device, x0, x1]
    for i, dev in enumerate(st.dev):
        x0, x1, _ = st.g[i]
        if dev == "XMd":
            st.gate(i, lo=END + 150)
            xo = st.rx[0] if i == 0 else st.rx[-1]      # gate and outer region to the vdd rail
            xg = (x0 + x1) // 2
            head(xg, -HEAD, a.l, m1=False)
            B("li", min(xg, xo) - 85, -HEAD - 85, max(xg, xo) + 85, -HEAD + 85)
            li_col(xo, 45, -HEAD)
            mcon(xo, -HEAD)
            via1(xo, -HEAD)
            wire("m2", [(xo, -HEAD), (xo, VDD_Y)])
            via1(xo, VDD_Y)
            continue
        st.gate(i, lo=END + 150)
        PAIRG.append((dev, (X(x0), st.y0, X(x1), st.y1)))
        if groups and groups[-1][0] == dev and groups[-1][2] + SD == x0:
            groups[-1][2] = x1
        else:
            groups.append([dev, x0, x1])
    xr = (st.g[1][0] + st.g[1][1]) // 2                # inp riser over the first pair gate; inn over its mirror
    track = {"XM1": ([xr, 0], [0]), "XM2": ([-JUMP[0]], [JUMP[0], -xr])}   # each device's points left and right
    for dev, x0, x1 in groups:
        B("poly", x0, -END - 150, x1, -END)
        c = (x0 + x1) // 2
        y = TRACK[dev][c > 0]
        head(c, -HEAD, a.l, m1=False)
        li_col(c, -HEAD, y)
        pad(c, y)
        track[dev][c > 0].append(c)
    for dev, parts in track.items():
        for k, xs in enumerate(parts):
            y = TRACK[dev][k]
            wire("m1", [(min(xs), y), (max(xs), y)], LW)
            for xa, xb in zip(sorted(xs), sorted(xs)[1:]):
                if xb - xa < 500:                      # no notch between close pads
                    B("m1", xa, y - 115, xb, y + 115)
    wire("m1", [(0, TRACK["XM1"][0]), (0, TRACK["XM1"][1])], LW)
    for x, y in ((-JUMP[0], TRACK["XM2"][0]), (JUMP[0], TRACK["XM2"][1])):
        pad(x, y, 115, 145)
        li_col(x, y, JUMP[1])
        head(x, JUMP[1], m1=False)
    B("poly", -JUMP[0], JUMP[1] - 75, JUMP[0], JUMP[1] + 75)
    for x in (xr, -xr):
        y = TRACK["XM1" if x < 0 else "XM2"][x > 0]
        via1(x, y)
        via2(x, y)
    sx = [x for x, net in zip(st.rx, st.nets) if net == a.s]
    for x in sx:
        pad(x, S_LINE)
    wire("m1", [(min(sx), S_LINE), (max(sx), S_LINE)], LW)                  # s line
    for k, net in enumerate(drains):
        sg = 1 if k == 0 else -1                       # dip's own side x < 0, din's x > 0
        xs = [x for x, n in zip(st.rx, st.nets) if n == net]
        own = [x for x in xs if sg * x < 0]
        if not own:
            fail(f"{net}: no pair drain on its own side")
        for x in own:
            li_col(x, st.y1 - 45 - cut, DIP_Y)
            mcon(x, DIP_Y, m1=False)
        inner = min(own, key=abs)
        end = -sg * min(abs(inner) - 150, 960)            # the bar to the innermost own drain and the latch
        B("m1", sg * (X_IN + 200), DIP_Y - 115, end, DIP_Y + 115)
        cross = [x for x in xs if sg * x > 0]
        if cross:
            cross.append(inner)
            for x in cross:
                pad(x, D_LINE[net])
            wire("m1", [(min(cross), D_LINE[net]), (max(cross), D_LINE[net])], LW)
    return xr


def trim_array():
    """Two row pairs beside the pair, each on one dip poly bar: mixed bits | P1 | tp5, tp5 | P2 | tp4.
    The units of one line share their diffusions; each line's li comb runs on the far side of its row."""
    units = {}
    for name, d in DEV.items():
        if name.startswith("XUP"):
            units.setdefault(d.d, []).append(name)
    h = len(units["tp5"]) // 2
    rows = [[["XHA"], ["XSP"], units["tp0"], units["tp1"], units["tp2"], units["tp3"]],
            [units["tp5"][:h]], [units["tp5"][h:]], [units["tp4"]]]
    w = D("XHA").w
    y = [DIP_Y + 75 + GAPB]                                  # row bottoms, top row first
    y.append(y[0] - 2 * GAPB - 150 - w)
    y.append(y[1] - 2 * END - 330 - w)
    y.append(y[2] - 2 * GAPB - 150 - w)
    bars = [y[1] + w + GAPB, y[3] + w + GAPB]                # P1 (on the dip bar), P2
    combs = [y[0] + w + END + 50, y[1] - END - 280, y[1] - END - 280, y[3] - END - 280]
    out, lo = {}, [X_IN, X_IN]
    for r, islands in enumerate(rows):
        x = X_IN
        for isl in islands:
            line = DEV[isl[0]].d
            st = Stripe(x - len(isl) * (SDU + D(isl[0]).l) - SDU, y[r], [line] + sum([[u, line] for u in isl], []), SDU)
            st.gates(*((GAPB, END) if r % 2 == 0 else (END, GAPB)))
            lo[r // 2] = min(lo[r // 2], st.g[0][0])
            c0 = combs[r]
            for rx in st.rx:
                li_col(rx, st.y1 - 45 if r % 2 == 0 else st.y0 + 45, c0 if r % 2 == 0 else c0 + 230)
            B("li", st.rx[0] - 85, c0, st.rx[-1] + 85, c0 + 230)
            out[(r, line)] = (st, c0 + 115)
            x = st.x0 - 270
    B("well", min(st.x0 for st, _ in out.values()), y[3], X_IN, y[0] + w)      # one well under all rows
    for k, b in enumerate(bars):
        B("poly", lo[k], b, X_IN + 330, b + 150)
        head(X_IN + 330, b + 75)
    wire("m1", [(X_IN + 330, bars[1] + 75), (X_IN + 330, DIP_Y)])
    for (r, line), (st, cy) in out.items():
        if line == "hg":
            continue
        x = st.rx[0] if r else st.rx[len(st.rx) // 2]
        mcon(x, cy)
        pin("m1", line, x, cy)
        if N(line) == "vss":                          # dummy sign unit: line on vss
            via1(x, cy)
            wire("m2", [(x, cy), (x, VSS_Y)])
            via1(x, VSS_Y)
    return out[(0, "hg")]


def latch():
    """Cross-coupled inverters XM3/XM5 (shared vertical gate), reset XM9 above; heads of the two sides
    at different heights so the cross wires pass each other."""
    lp = Stripe(-1290, 2800, ["dip", "XM3", "outp"])
    B("lvt", lp.x0, lp.y0, lp.x1, lp.y1)
    gx0, gx1, _ = lp.g[0]
    gc = (gx0 + gx1) // 2
    yh = 5150 if SIDE["sg"] > 0 else 5620
    B("poly", gx0, lp.y0 - END, gx1, yh)
    li_col(lp.rx[0], lp.y0 + 45, DIP_Y)
    mcon(lp.rx[0], DIP_Y, m1=False)
    ln = Stripe(gc - 75 - SD, 5900, ["vss", "XM5", "outp"])
    B("poly", gc - 75, yh, gc + 75, ln.y0)
    ln.gate(0)
    head(gc, yh, D("XM3").l)
    wire("m1", [(gc, yh), (-lp.rx[1], yh)])             # gate (outn) to the outn column opposite
    mcon(-lp.rx[1], yh)
    pin("m1", "outn", 0, yh)
    li_col(lp.rx[1], lp.y1 - 45, ln.y0 + 200)                 # outp: P drain up into the N drain's li
    r9 = Stripe(ln.x0, 8100, ["vss", "XM9", "outp"])
    g9 = r9.gate(0, hi=HEAD)
    head(g9, r9.y1 + HEAD)
    wire("m1", [(g9, r9.y1 + HEAD), (0, r9.y1 + HEAD)])
    for x in ln.rx:
        li_col(x, ln.y1 - 45, r9.y0 + 45)
    B("li", -2640, 7650, ln.rx[0] + 85, 7850)             # vss to its tap
    tap("ptap", -2850, 7500, -2430, 8000)
    mcon(-2640, 7750)


def pocket():
    """p-substrate pocket above the dip bar: XHS (hl | clkb | hg) and XM7 (dip | clkb | vss) on one clkb
    poly bar; above the hg unit the half-unit switch PMOS XHSP (hl | clk | hg)."""
    xhs = Stripe(X_IN + 1530, 2800, ["hl", "XHS", "hg"])     # at its place beside the trim rows
    xm7 = Stripe(-2820, 2800, ["vss", "XM7", "dip"])       # dip down to its bar
    xhs.gate(0, hi=END + 150)
    xm7.gate(0, hi=END + 150)
    yb = xhs.y1 + END + 75
    B("poly", xhs.g[0][0], yb - 75, xm7.g[0][1], yb + 75)
    cx = xm7.x0 - 655                                     # clkb head, under the clkb line
    head(cx, yb)
    via1(cx, yb)
    wire("m2", [(cx, yb), (cx, CLKB_Y)])
    via2(cx, CLKB_Y)
    li_col(xm7.rx[1], xm7.y0 + 45, DIP_Y)
    mcon(xm7.rx[1], DIP_Y, m1=False)
    mcon(xm7.rx[0], 3010)
    wire("m1", [(xm7.rx[0], 3010), (xm7.rx[0], VSS_Y)])
    return xhs


def half_switch(hg_unit, xhs):
    st, comb_y = hg_unit
    sp = Stripe(st.x0, 3700, ["hl", "XHSP", "hg"], SDU)
    hx = sp.rx[1]
    sp.gate(0, hi=HEAD)
    B("poly", sp.g[0][0], sp.y1 + HEAD - 165, hx, sp.y1 + HEAD + 165)     # gate jogged over its hg diffusion
    head(hx, sp.y1 + HEAD)
    via1(hx, sp.y1 + HEAD)
    wire("m2", [(hx, sp.y1 + HEAD), (hx, CLK_Y)])
    via2(hx, CLK_Y)
    li_col(hx, sp.y0 + 45, comb_y)                                          # hg down to the unit's comb
    mcon(hx, HG_Y)
    li_col(xhs.rx[1], xhs.y1 - 45, HG_Y)
    mcon(xhs.rx[1], HG_Y)
    wire("m1", [(hx, HG_Y), (xhs.rx[1], HG_Y)])
    for x, y0 in ((sp.rx[0], sp.y1 - 45), (xhs.rx[0], xhs.y1 - 45)):
        li_col(x, y0, HL_Y)
        mcon(x, HL_Y)
    wire("m1", [(sp.rx[0], HL_Y), (xhs.rx[0], HL_Y)])
    pin("m1", "hl", xhs.rx[0], HL_Y)
    if N("hl") == "vss":
        via1(xhs.rx[0], HL_Y)
        wire("m2", [(xhs.rx[0], HL_Y), (xhs.rx[0], VSS_Y)])
        via1(xhs.rx[0], VSS_Y)


def periphery(inp_x):
    """Input switches above the array's outer part: P row, N row above it, regions joined between them,
    gate heads outside (P below, N above)."""
    tp = Stripe(-12500, 4400, ["vth", "XThp", "m", "XTsp", "col"])
    tn = Stripe(-12500, 6400, ["vth", "XThn", "m", "XTsn", "col"])
    sn = Stripe(-10400, 6400, ["m", "XSpn", "inp"])       # sampling switch: NMOS alone
    hp, ht, hs = tp.y0 - HEAD, tn.y1 + HEAD, sn.y1 + HEAD
    gp = [tp.gate(0, lo=HEAD), tp.gate(1, lo=HEAD)]
    gn = [tn.gate(0, hi=HEAD), tn.gate(1, hi=HEAD)]
    gs = sn.gate(0, hi=HEAD)
    for x in gp:
        head(x, hp)
    for x in gn:
        head(x, ht)
    head(gs, hs)
    for x in tp.rx:
        li_col(x, tp.y1 - 45, tn.y0 + 45)
    for x in sn.rx:                                      # m and inp down from the switch
        li_col(x, tp.y1 - 45, sn.y0 + 45)
    mcon(tp.rx[1], 5650)                                 # m: TG to sampling switch
    mcon(sn.rx[0], 5650)
    wire("m1", [(tp.rx[1], 5650), (sn.rx[0], 5650)], 230)
    mcon(sn.rx[1], INP_Y)                                # inp: to the riser over the pair
    via1(sn.rx[1], INP_Y)
    via2(sn.rx[1], INP_Y)
    wire("m3", [(sn.rx[1], INP_Y), (inp_x, INP_Y)], 300)
    mcon(tp.rx[2], 6100)
    pin("m1", "col", tp.rx[2], 6100)
    if N("col") == "vth":                                # dummy side: both ends on vth
        wire("m1", [(tp.rx[2], 6100), (tp.rx[0], 6100)], 230)
    mcon(tp.rx[0], 5900)
    wire("m1", [(tp.rx[0], 5900), (-12800, 5900)], 230)
    via1(-12800, 5900)
    wire("m2", [(-12800, 5900), (-12800, VTH_Y)])
    via2(-12800, VTH_Y)
    # calb: P head (outer) -> m2 at -13300 -> m1 at 8100 -> N head (inner); cal: P (inner) -> m2 -> N (outer)
    wire("m1", [(gp[0], hp), (-13300, hp)])
    via1(-13300, hp)
    wire("m2", [(-13300, hp), (-13300, 8100)])
    via1(-13300, 8100)
    wire("m1", [(-13300, 8100), (gn[1], 8100), (gn[1], ht)])
    wire("m1", [(gp[1], hp), (-10760, hp)])
    via1(-10760, hp)
    wire("m2", [(-10760, hp), (-10760, 8600), (gn[0], 8600), (gn[0], ht)])
    via1(gn[0], ht)
    pin("m1", "calb", gp[0], hp)
    pin("m1", "cal", gp[1], hp)
    if N("cal") == "vss":                               # dummies' gates on the supplies
        wire("m2", [(-10760, 8600), (-10760, VSS_Y)])
        via1(-10760, VSS_Y)
        wire("m2", [(-13300, 8100), (-13300, VDDT_Y)])
        via2(-13300, VDDT_Y)
    via1(gs, hs)                                         # smp riser
    wire("m2", [(gs, hs), (gs, SMP_Y)])
    via2(gs, SMP_Y)


def tail():
    """Current source, 20 fingers a side: nt up to the nt bar, vdd down to the tap rail, vbp bar below."""
    d = D("XMcs")
    nf = d.nf // 2
    cut = d.w * 2 // 5                                 # nt contacted from the top, vdd from the bottom
    st = Stripe(-3300 - nf * (SD + d.l) - SD, -3600, ["vdd"] + ["XMcs", "nt", "XMcs", "vdd"] * (nf // 2),
                zone=lambda n: (-3600 + cut, -3600 + d.w) if n == "nt" else (-3600, -3600 + d.w - cut))
    st.gates(lo=END + 150)
    yb = st.y0 - END - 75
    B("poly", st.x0 - 390, yb - 75, st.g[-1][1], yb + 75)
    head(st.x0 - 390, yb)
    pin("m1", "vbp", st.x0 - 390, yb)
    via1(st.x0 - 390, yb)
    wire("m2", [(st.x0 - 390, yb), (st.x0 - 390, VBP_Y), (0, VBP_Y)])
    for x, net in zip(st.rx, st.nets):
        if net == "nt":
            li_col(x, st.y1 - 45 - cut, NT_Y)
            mcon(x, NT_Y, m1=False)
        else:
            li_col(x, st.y0 + 45 + cut, VDD_Y)
    B("m1", st.rx[1] - 150, NT_Y - 150, -360, NT_Y + 150)               # halves joined under the switch
    for x in tap("ntap", st.x0, VDD_Y - 250, st.x1, VDD_Y + 250, 860):
        mcon(x, VDD_Y, m1=False)
    B("m1", -EDGE + 370, VDD_Y - 150, st.x1 + 100, VDD_Y + 150)
    pin("m1", "vdd", st.x0, VDD_Y)
    via1(-EDGE + 500, VDD_Y)
    wire("m2", [(-EDGE + 500, VDD_Y), (-EDGE + 500, VDDT_Y)])
    via2(-EDGE + 500, VDDT_Y)
    via1(-EDGE, VSS_Y)
    wire("m2", [(-EDGE, VSSB_Y), (-EDGE, VSS_Y)])


def mim(dev, inp_x):
    """C_loc below the tail: bottom plate on vss, top plate strapped on met4 to the inp riser."""
    d = D(dev)
    x1, y1 = -7200, MIM_Y + d.lw // 2
    x0, y0 = x1 - d.w, y1 - d.lw
    B("capm", x0, y0, x1, y1)
    B("m3", x0 - 140, y0 - 140, x1 + 140, VSSB_Y + 200)
    B("m4", x0 - 100, y0 - 100, x1 + 100, y1 + 100)
    for vx in range(x0 + 400, x1 - 300, 600):
        for vy in range(y0 + 400, y1 - 300, 600):
            sq("via3", vx, vy, 200)
    B("m4", x1, MIM_Y - 300, inp_x, MIM_Y + 300)
    via3(inp_x, MIM_Y)
    for vx in range(x0 + 200, x1, 600):
        via2(vx, VSSB_Y)
    FING[d.name] += 1


def fixed_cap():
    """Fixed node cap over the pocket: top plate on met4 down to the dip bar, bottom plate to the vss line."""
    d = D("XCfp")
    x1, y0 = -800, 4600                                 # capm.11: 1.34 um to the inp riser and the din side
    x0, y1 = x1 - d.w, y0 + d.lw
    if x0 < -3800 or y1 > CLKB_Y - 1500:
        fail("XCfp: too large for its place over the pocket")
    B("capm", x0, y0, x1, y1)
    B("m3", x0 - 140, y0 - 140, x1 + 140, y1 + 140)
    B("m3", -2900, y0 - 700, -2380, y0)                  # plate tab to the vss line, off the capm
    B("m4", x0 - 100, y0 - 100, x1 + 100, y1 + 100)
    for vx in range(x0 + 300, x1 - 299, 600):
        for vy in range(y0 + 300, y1 - 299, 600):
            sq("via3", vx, vy, 200)
    xd = -2130                                          # a pair drain on the dip bar
    B("m4", xd - 190, y0 - 1700, xd + 190, y0)
    via3(xd, y0 - 1600)
    B("m3", xd - 250, y0 - 1850, xd + 250, y0 - 1350)
    via2(xd, y0 - 1600)
    wire("m2", [(xd, y0 - 1600), (xd, DIP_Y)])
    via1(xd, DIP_Y)
    via2(-2640, y0 - 450)
    via1(-2640, y0 - 450)
    FING[d.name] += 1


def side(inp_x):
    hg_unit = trim_array()
    latch()
    half_switch(hg_unit, pocket())
    periphery(inp_x)
    wire("m3", [(inp_x, MIM_Y), (inp_x, INP_Y)], 300)
    tail()
    mim("XClp", inp_x)
    if "XCfp" in DEV:
        fixed_cap()


def centre():
    """Tail switch, tail-node reset, the rails and the clock and control lines across the block."""
    w = D("XMsw").w
    sw = Stripe(-690, -4600, ["nt", "XMsw", "s", "XMsw", "nt"], zone=lambda n: (-4600 + w * 2 // 5, -4600 + w) if n == "s" else (-4600, -4600 + w))
    sw.gates(lo=END + 150)
    yc = sw.y0 - END - 75
    B("poly", -1000, yc - 75, sw.g[-1][1], yc + 75)
    head(-1000, yc)
    via1(-1000, yc)
    wire("m2", [(-1000, yc), (0, yc), (0, CLKB_Y)])
    via1(0, 8100 + D("XM9").w + HEAD)
    via2(0, CLKB_Y)
    li_col(0, sw.y1 - 45, 100)                           # s up into the pair's middle s region
    for x in (sw.rx[0], sw.rx[2]):
        li_col(x, sw.y1 - 45, NT_Y)
        mcon(x, NT_Y, m1=False)
        li_col(x, sw.y0 + 45, -5150)
        mcon(x, -5150)
    wire("m1", [(sw.rx[0], -5150), (sw.rx[2], -5150)])
    mr = Stripe(-2500, -2900, ["s", "XMr", "vss"])       # s reset beside the switch
    g0, g1, _ = mr.g[0]
    B("poly", g0, mr.y0 - HEAD - 75, g1, mr.y1 + END)
    B("poly", mr.rx[0] - 135, mr.y0 - HEAD - 165, g1, mr.y0 - HEAD + 165)
    head(mr.rx[0], mr.y0 - HEAD)
    wire("m1", [(mr.rx[0], mr.y0 - HEAD), (mr.rx[0], yc), (-1000, yc)])
    mcon(mr.rx[0], -2480)                                # s: to the switch's s column
    mcon(0, -2480)
    wire("m1", [(mr.rx[0], -2480), (0, -2480)])
    tap("ptap", -2000, -4110, -1500, -3690)
    li_col(mr.rx[1], mr.y0 + 45, -3800)
    mcon(-1750, -3900)
    via1(-1750, -3900)
    via2(-1750, -3900)
    wire("m3", [(-1750, -3900), (-1750, VSSB_Y)], 300)
    via2(-1750, VSSB_Y)
    B("m2", -EDGE - 130, VSSB_Y - 130, EDGE + 130, VSSB_Y + 130)
    B("m3", -EDGE + 335, VDDT_Y - 150, EDGE - 335, VDDT_Y + 150)
    B("m1", -EDGE - 130, VSS_Y - 200, EDGE + 130, VSS_Y + 200)
    for x in tap("ptap", -EDGE + 600, VSS_Y - 210, EDGE - 600, VSS_Y + 210, 1020):
        mcon(x, VSS_Y, m1=False)
    pin("m1", "vss", 0, VSS_Y)
    for net, y, x in (("clkb", CLKB_Y, 3515), ("smp", SMP_Y, 9965), ("clk", CLK_Y, 9300), ("vth", VTH_Y, 12800)):
        B("m3", -x - 165, y - 150, x + 165, y + 150)
        pin("m3", net, -x, y)


def main():
    inp_x = pair()
    for sg in (1, -1):
        SIDE["sg"] = sg
        side(inp_x)
    SIDE["sg"] = 1
    centre()
    finish()


def centroids():
    """Each pair device's finger centroid from the gates drawn (poly over diffusion); they must coincide."""
    drawn = {}
    for p in (R["poly"].merged() & KIND["pdiff"].merged()).each():
        b = p.bbox()
        drawn[(b.left, b.bottom, b.right, b.top)] = p.area() == b.area()
    sums = {}
    for dev, box in PAIRG:
        if not drawn.get(box):
            fail(f"{dev}: its finger at {box} nm is not a drawn gate")
        a = (box[2] - box[0]) * (box[3] - box[1])
        sx, sy, sa, k = sums.get(dev, (0, 0, 0, 0))
        sums[dev] = (sx + a * (box[0] + box[2]), sy + a * (box[1] + box[3]), sa + a, k + 1)
    c = {dev: (Fraction(sx, 2 * sa), Fraction(sy, 2 * sa)) for dev, (sx, sy, sa, _) in sums.items()}
    if sorted(c) != ["XM1", "XM2"] or {k for *_, k in sums.values()} != {DEV["XM1"].nf}:
        fail(f"pair fingers drawn {dict((d, v[3]) for d, v in sums.items())}, not {DEV['XM1'].nf} each")
    line = "pair centroids from the drawn gates: " + ", ".join(
        f"{dev} x = {float(x) / 1000:.3f} um y = {float(y) / 1000:.3f} um" for dev, (x, y) in sorted(c.items()))
    line += f" ({DEV['XM1'].nf} fingers each)"
    print(line)
    if c["XM1"] != c["XM2"]:
        fail(f"the pair's centroids differ: {line}")
    return line


def finish():
    for name, d in DEV.items():
        if FING[name] != d.nf:
            fail(f"{name}: {FING[name]} of its {d.nf} fingers drawn")
    cc = centroids()
    pd, nd, pt, nt = (KIND[k].merged() for k in ("pdiff", "ndiff", "ptap", "ntap"))
    R["diff"] += pd + nd
    R["psdm"] += (pd + pt).sized(125).sized(190).sized(-190)
    R["nsdm"] += ((nd + nt).sized(125).sized(190).sized(-190)) - R["psdm"]
    well = (pd + nt + KIND["well"]).sized(180).sized(700).sized(-700)
    R["nwell"] += well - (nd + pt).sized(340)
    R["lvtn"] += KIND["lvt"].sized(180).sized(300).sized(-300)
    R["npc"] = R["npc"].merged().sized(140).sized(-140)
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell(TOP)
    for k, reg in R.items():
        top.shapes(out.layer(*L_[k])).insert(reg.merged())
    for layer, net, x, y in TEXTS:
        top.shapes(out.layer(*PIN[layer])).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
        top.shapes(out.layer(*TXT[layer])).insert(db.Text(net, x, y))
    missing = set(PORTS) - {t[1] for t in TEXTS}
    if missing:
        fail(f"ports without a label: {sorted(missing)}")
    GDS.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(GDS))
    GDS.with_name(GDS.stem + "_pair.txt").write_text(cc + "\n")
    b = top.bbox()
    print(f"comparator: {b.width() / 1000:.2f} x {b.height() / 1000:.2f} um = "
          f"{b.width() * b.height() / 1e6:.0f} um2 -> {GDS}")


if __name__ == "__main__":
    main()
