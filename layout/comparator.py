"""Comparator core layout: draws build/gds/comparator.gds, every size read from cells/comparator.spice."""
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "cells/comparator.spice"
GDS = ROOT / "build/gds/comparator.gds"
TOP = "comparator"


def nm(um):
    return int(round(um * 1000))


# --- kit rules (sky130 periphery rules; nm) ---------------------------------------------
POLY_END = 130      # poly.8  poly past diffusion
LICON = 170         # licon.1
LICON_SP = 170      # licon.2
DIFF_ENC = 80       # licon.5a/5c (0.04/0.06) diffusion around licon, rounded up
POLY_ENC = (50, 80)  # licon.8/8a poly around poly licon
PC_DIFF = 300       # licon.14/licon.9 poly licon to diffusion (0.19/0.235), rounded up
NPC_ENC = 100       # licon.6 npc around poly licon
LI_ENC = 80         # li.5
MCON = 170          # ct.1
MCON_SP = 190       # ct.2
M1_ENC = 60         # m1.5
VIA1 = 150          # via.1a
VIA1_ENC = (55, 85)  # via.4a/5a, m2.4/m2.5
VIA2 = 200          # via2.1a
VIA2_ENC = 85       # via2.4a/m3.4 (0.085 along the wire)
VIA3 = 200          # via3.1
VIA3_SP = 200       # via3.2
CAPM_ENC = 140      # capm.3 met3 around capm, capm.4 capm around via3
CAPM_M3 = 1340      # capm.11 (Magic) capm to unrelated met3
TAP_ENC = 120       # licon.7
IMP_ENC = 125       # nsd/psd.5 implant around diffusion or tap
NWELL_ENC = 180     # diff/tap.8/10 nwell around p+ diffusion and n+ tap
NWELL_SP = 1270     # nwell.2a

# --- design pitches (nm) ------------------------------------------------------------------
SD = 360            # source/drain stripe between gates
SEG_GAP = 800       # between diffusion segments of a row (lvtn.3b with margin)
STUB_W = 260        # met1 stub: via1 with 0.055 each side
TRACK_W = 300       # met2 channel track
TRACK_P = 500       # channel track pitch
TRACK_EXT = 250     # track past its last via
TRUNK_W = 400       # met3 trunk
TRUNK_P = 700       # trunk pitch
VSS_GAP = 1000      # vss trunk to the next one (wide bottom plate on vss, met3.3c)
RING_W = 420        # guard ring tap width
RING_GAP = 600      # ring to devices and tracks
ROW_GAP = 300       # between the channels of stacked rows
REGION_GAP = 1500   # between wells / regions
TAP_W = 420         # substrate tap island in the trim rows
CAP_GAP = 2000      # between MIM caps
TRIM_COLS = 32      # trim units a row and side

L_ = {  # (layer, datatype)
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "m3pin": (70, 16), "m3txt": (70, 5),
}


def fail(msg):
    sys.exit(f"layout/comparator.py: {msg}")


# --- schematic ----------------------------------------------------------------------------
MOS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p",
       "sky130_fd_pr__pfet_01v8_lvt": "plvt"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
UNITS = ("comparator_unit", "comparator_half")


class Dev:
    def __init__(self, name, kind, nets, w, l, nf=1):
        self.name, self.kind, self.nets, self.l, self.nf = name, kind, nets, l, nf
        self.w = w // nf if kind != "mim" else w       # finger width
        if kind != "mim" and self.w * nf != w:
            fail(f"{name}: W={w} nm does not split into {nf} fingers on the 1 nm grid")
        if (l % 10 or self.w % 10) and kind != "mim":
            fail(f"{name}: W/nf and L must be on a 10 nm grid (symmetric halves)")
        d = dict(zip("dgsb", nets)) if kind != "mim" else {}
        self.d, self.g, self.s, self.b = (d.get(k) for k in "dgsb")


def number(text, where):
    try:
        return float(text)
    except ValueError:
        fail(f"{where}: cannot read the number {text!r}")


def element(tokens, where):
    k = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    params = {}
    for t in tokens[k:]:
        if "=" not in t:
            fail(f"{where}: unexpected token {t!r}")
        a, b = t.split("=", 1)
        params[a.lower()] = number(b, where)
    if params.get("m", 1) != 1:
        fail(f"{where}: m= is not drawn; repeat the instance")
    return tokens[0], tokens[1:k - 1], tokens[k - 1], params


def read_schematic(path):
    lines = []
    for raw in path.read_text().splitlines():
        s = raw.split("$", 1)[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                fail("continuation line before any line")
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
        elif cur is None:
            fail(f"line outside any subcircuit: {s}")
        elif t[0][0] in "Xx":
            subs[cur][1].append(t)
        else:
            fail(f"{cur}: element the layout cannot draw: {s}")
    if TOP not in subs:
        fail(f"no .subckt {TOP} in {path}")
    units = {}
    for u in UNITS:
        if u not in subs:
            fail(f"no .subckt {u}")
        ports, elems = subs[u]
        if len(elems) != 1:
            fail(f"{u}: expected one MOS capacitor, found {len(elems)} elements")
        name, nodes, model, p = element(elems[0], u)
        if MOS.get(model) != "n" or nodes != [ports[0], ports[1], ports[0], ports[2]]:
            fail(f"{u}: expected an nfet with drain = source = {ports[0]}, gate {ports[1]}")
        units[u] = (nm(p["w"]), nm(p["l"]))
    ports, elems = subs[TOP]
    devs = {}
    for t in elems:
        name, nodes, model, p = element(t, f"{TOP}/{t[0]}")
        if model in MOS:
            if len(nodes) != 4:
                fail(f"{name}: a MOSFET needs 4 nodes")
            nf = int(p.get("nf", 1))
            devs[name] = Dev(name, MOS[model], nodes, nm(p["w"]), nm(p["l"]), nf)
        elif model == MIM:
            if len(nodes) != 2:
                fail(f"{name}: a MIM cap needs 2 nodes")
            devs[name] = Dev(name, "mim", nodes, nm(p["w"]), nm(p["l"]))
        elif model in units:
            if len(nodes) != 3 or p:
                fail(f"{name}: {model} takes three nodes and no parameters")
            w, l = units[model]
            a, g, b = nodes
            devs[name] = Dev(name, "n", [a, g, a, b], w, l)
            devs[name].unit = model
        else:
            fail(f"{name}: unknown model or subcircuit {model}")
    return ports, devs


PORTS, DEV = read_schematic(SPICE)
FINGERS = {n: 0 for n in DEV}   # fingers drawn of each device

# left-right correspondences (the layout is mirrored about x = 0)
MDEV = {"XTsp": "XTdp", "XThp": "XTop", "XTsn": "XTdn", "XThn": "XTon", "XM1": "XM2",
        "XM3": "XM4", "XM5": "XM6", "XM7": "XM8", "XM9": "XM10", "XClp": "XCln",
        "XCfp": "XCfn", "XMcs": "XMcs", "XMsw": "XMsw"}
MDEV.update({v: k for k, v in list(MDEV.items())})
MNET = {"dip": "din", "outp": "outn", "inp": "inn"}
MNET.update({f"tp{k}": f"tn{k}" for k in range(6)})
MNET.update({v: k for k, v in list(MNET.items())})
SUPPLY = ("vdd", "vss")


def dev(name):
    if name not in DEV:
        fail(f"the floorplan needs {name}, which the schematic does not have")
    return DEV[name]


# --- segments: a diffusion stripe with its gates -----------------------------------------
class Seg:
    def __init__(self, kind, w):
        self.kind, self.w, self.diffs, self.gates = kind, w, [], []   # gates: (net, L)

    @property
    def width(self):
        return len(self.diffs) * SD + sum(l for _, l in self.gates)


def chain(spec):
    """Devices side by side on one stripe: [(name, 'd'|'s' at the left, fingers or None)]."""
    seg = None
    for name, first, n in spec:
        d = dev(name)
        n = d.nf if n is None else n
        ends = (d.d, d.s) if first == "d" else (d.s, d.d)
        if seg is None:
            seg = Seg(d.kind, d.w)
            seg.diffs.append(ends[0])
        elif (seg.kind, seg.w) != (d.kind, d.w) or seg.diffs[-1] != ends[0]:
            fail(f"{name} cannot share a stripe with its left neighbour")
        for i in range(n):
            seg.gates.append((d.g, d.l))
            seg.diffs.append(ends[(i + 1) % 2])
        FINGERS[name] += n
    return seg


def mirror(spec):
    return [(MDEV[name], first if (n or dev(name).nf) % 2 == 0 else "ds"[first == "d"], n)
            for name, first, n in reversed(spec)]


def dummies(seg, net):
    """Shorted end fingers (gate, source and drain on one net)."""
    if seg.diffs[0] != net or seg.diffs[-1] != net:
        fail(f"row ends are not on {net}; no shorted dummy fits")
    l0, l1 = seg.gates[0][1], seg.gates[-1][1]
    seg.diffs = [net] + seg.diffs + [net]
    seg.gates = [(net, l0)] + seg.gates + [(net, l1)]
    return seg


def units_stripe(names, node, kind_w):
    seg = Seg("n", kind_w[0])
    seg.diffs.append(node)
    for name in names:
        if name is None:                      # empty slot: shorted dummy
            seg.gates.append((node, kind_w[1]))
        else:
            d = dev(name)
            if (d.w, d.l) != kind_w:
                fail(f"{name}: unit size differs from its stripe")
            seg.gates.append((d.g, d.l))
            FINGERS[name] += 1
        seg.diffs.append(node)
    return seg


class Tap:
    """Substrate tap island in a row (p+), tied to vss."""
    kind = "ptap"

    def __init__(self, w):
        self.w, self.width = w, TAP_W


# --- rows ---------------------------------------------------------------------------------
class Row:
    def __init__(self, name, items):
        self.name, self.items = name, items          # items: (seg, x0)
        self.wmax = max(s.w for s, _ in items)

    @property
    def half(self):
        return max(max(abs(x0), abs(x0 + s.width)) for s, x0 in self.items)


def sym_row(name, left, right, center=None):
    """left: stripes outer to inner; right: their mirrors (same order); center: stripe on the axis."""
    items, cur = [], -SEG_GAP // 2
    if center is not None:
        if center.width % 10:
            fail(f"row {name}: centre stripe width off the 10 nm grid")
        items.append((center, -center.width // 2))
        cur = -center.width // 2 - SEG_GAP
    for sl, sr in zip(reversed(left), reversed(right)):
        if sl.width != sr.width:
            fail(f"row {name}: mirrored stripes differ in width")
        x0 = cur - sl.width
        items += [(sl, x0), (sr, -x0 - sl.width)]
        cur = x0 - SEG_GAP
    return Row(name, items)


def build_rows():
    # tail: current source fingers in groups around the clocked switch
    cs = dev("XMcs")
    if cs.nf % 2:
        fail("XMcs: an odd finger count cannot be split about the axis")
    nrow = 2 if cs.nf % 4 == 0 else 1
    g = cs.nf // (2 * nrow)
    tail = []
    for r in range(nrow):
        spec = [("XMcs", "s", g)]
        left, right = dummies(chain(spec), "vdd"), dummies(chain(mirror(spec)), "vdd")
        center = chain([("XMsw", "s", None)]) if r == 0 else None
        tail.append(sym_row(f"tail{r}", [left], [right], center))
    # latch PMOS and input TG PMOS
    tgp, m3 = [("XTsp", "d", None), ("XThp", "s", None)], [("XM3", "s", None)]
    prow = sym_row("platch", [chain(tgp), chain(m3)], [chain(mirror(tgp)), chain(mirror(m3))])
    # input pair, common centroid A^(n/2) B^n A^(n/2) with shorted dummies
    n1 = dev("XM1").nf
    if n1 % 2 or dev("XM2").nf != n1:
        fail("XM1/XM2: equal, even finger counts needed for the common-centroid row")
    pair = dummies(chain([("XM1", "s", n1 // 2), ("XM2", "s", n1), ("XM1", "s", n1 // 2)]), dev("XM1").s)
    prow2 = sym_row("pair", [], [], pair)
    # latch NMOS, resets, input TG NMOS
    tgn, rst = [("XTsn", "d", None), ("XThn", "s", None)], [("XM7", "d", None), ("XM9", "s", None)]
    nrow_ = sym_row("nlatch", [chain(tgn), chain(rst)], [chain(mirror(tgn)), chain(mirror(rst))],
                    chain([("XM5", "d", None), ("XM6", "s", None)]))
    # trim arrays
    trim = trim_rows()
    return [tail + [prow], [prow2], [nrow_] + trim]


def bitrev_order(n):
    bits = max(1, math.ceil(math.log2(n)))
    order = sorted(range(2 ** bits), key=lambda i: int(f"{i:0{bits}b}"[::-1], 2))
    return [i for i in order if i < n]


def side_units(node):
    full = [d for d in DEV.values() if getattr(d, "unit", "") == UNITS[0] and d.d == node]
    half = [d for d in DEV.values() if getattr(d, "unit", "") == UNITS[1] and d.d == node]
    count = {}
    for d in full:
        count[d.g] = count.get(d.g, 0) + 1
    full.sort(key=lambda d: (count[d.g], d.g if d.g not in MNET else min(d.g, MNET[d.g]), d.name))
    return full, half


def trim_rows():
    lf, lh = side_units("dip")
    rf, rh = side_units("din")
    if len(lf) != len(rf) or len(lh) != len(rh) or not lf:
        fail("trim arrays on dip and din differ in unit count")
    for a, b in zip(lf, rf):
        if MNET.get(a.g, "vss") != b.g:
            fail(f"trim units {a.name} and {b.name} do not mirror")
    n = len(lf)
    cols = min(TRIM_COLS, n)
    nrows = math.ceil(n / cols)
    slots = {}
    for k, s in enumerate(bitrev_order(nrows * cols)[:n]):
        slots[s] = (lf[k].name, rf[k].name)
    uw = (lf[0].w, lf[0].l)
    halfw = (lh[0].w, lh[0].l) if lh else None
    hl = units_stripe([d.name for d in lh], "dip", halfw) if lh else None
    hr = units_stripe([d.name for d in rh], "din", halfw) if lh else None
    rows = []
    for r in range(nrows):
        lnames = [slots.get(r * cols + c, (None, None))[0] for c in reversed(range(cols))]
        rnames = [slots.get(r * cols + c, (None, None))[1] for c in range(cols)]
        sl = dummies(units_stripe(lnames, "dip", uw), "dip")
        sr = dummies(units_stripe(rnames, "din", uw), "din")
        tap = Tap(uw[0])
        items = [(tap, -TAP_W // 2)]
        inner = TAP_W // 2 + SEG_GAP
        if hl is not None:
            if r == nrows - 1:
                items += [(hl, -inner - hl.width), (hr, inner)]
            inner += hl.width + SEG_GAP
        items += [(sl, -inner - sl.width), (sr, inner)]
        rows.append(Row(f"trim{r}", items))
    return rows


# --- geometry -----------------------------------------------------------------------------
class Shapes:
    def __init__(self):
        self.r = {k: db.Region() for k in L_}
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        self.r[layer].insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def sq(self, layer, cx, cy, a):
        self.box(layer, cx - a // 2, cy - a // 2, cx + a // 2, cy + a // 2)


def spread(lo, hi, size, space, enc):
    """Centres of as many contacts as fit in [lo, hi]."""
    n = max(1, (hi - lo - 2 * enc + space) // (size + space))
    span = n * size + (n - 1) * space
    start = lo + ((hi - lo - span) // 2) // 5 * 5
    return [start + size // 2 + i * (size + space) for i in range(n)]


def draw_seg(S, seg, x0, y0, pins):
    """A stripe at (x0, y0 = bottom of diffusion); pins: (channel 'top'|'bot', net, x, y_from)."""
    w = seg.w
    if isinstance(seg, Tap):
        S.box("tap", x0, y0, x0 + TAP_W, y0 + w)
        cx = x0 + TAP_W // 2
        ys = spread(y0, y0 + w, LICON, LICON_SP, TAP_ENC)
        for y in ys:
            S.sq("licon", cx, y, LICON)
        contact_column(S, cx, y0, y0 + w, ys)
        pins.append(("top", "vss", cx, y0))
        return
    S.box("diff", x0, y0, x0 + seg.width, y0 + w)
    x = x0
    for i, net in enumerate(seg.diffs):
        cx = x + SD // 2
        ys = spread(y0, y0 + w, LICON, LICON_SP, DIFF_ENC)
        for y in ys:
            S.sq("licon", cx, y, LICON)
        contact_column(S, cx, y0, y0 + w, ys)
        pins.append(("top", net, cx, y0))
        x += SD
        if i < len(seg.gates):
            gnet, l = seg.gates[i]
            gx = x + l // 2
            S.box("poly", x, y0 + w + POLY_END, x + l, y0 - PC_DIFF + POLY_ENC[1])
            pw = max(l, LICON + 2 * POLY_ENC[0])
            ly = y0 - PC_DIFF - LICON // 2                       # poly licon centre
            S.box("poly", gx - pw // 2, ly - LICON // 2 - POLY_ENC[1], gx + pw // 2, ly + LICON // 2 + POLY_ENC[1])
            S.sq("licon", gx, ly, LICON)
            S.box("li", gx - LICON // 2, ly - LICON // 2 - 100, gx + LICON // 2, ly + LICON // 2 + 100)
            S.sq("mcon", gx, ly, MCON)
            S.box("m1", gx - STUB_W // 2, ly - MCON // 2 - M1_ENC, gx + STUB_W // 2, ly + MCON // 2 + M1_ENC)
            pins.append(("bot", gnet, gx, ly + MCON // 2 + M1_ENC))
            x += l


def contact_column(S, cx, y0, y1, licon_ys):
    lo = min(y0, licon_ys[0] - LICON // 2 - LI_ENC)
    hi = max(y1, licon_ys[-1] + LICON // 2 + LI_ENC)
    S.box("li", cx - LICON // 2, lo, cx + LICON // 2, hi)
    ms = spread(lo, hi, MCON, MCON_SP, 0)
    for y in ms:
        S.sq("mcon", cx, y, MCON)
    S.box("m1", cx - STUB_W // 2, ms[0] - MCON // 2 - M1_ENC, cx + STUB_W // 2, ms[-1] + MCON // 2 + M1_ENC)


def head_depth():
    return PC_DIFF + LICON + 100          # below diffusion bottom: licon and its li


def via(S, cut, x, y, lower, upper, enc_lo, enc_hi):
    S.sq(cut, x, y, {"via1": VIA1, "via2": VIA2, "via3": VIA3}[cut])


def ring(S, box, kind):
    """Guard ring of width RING_W just outside box (x0, y0, x1, y1); n+ in nwell or p+."""
    x0, y0, x1, y1 = box
    X0, Y0, X1, Y1 = x0 - RING_W, y0 - RING_W, x1 + RING_W, y1 + RING_W
    sides = [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]
    for b in sides:
        S.box("tap", *b)
        S.box("li", *b)
        S.box("m1", *b)
    c = RING_W // 2
    for yy in (Y0 + c, Y1 - c):
        for x in spread(X0 + RING_W, X1 - RING_W, LICON, 330, 0):
            S.sq("licon", x, yy, LICON)
            S.sq("mcon", x, yy, MCON)
    for xx in (X0 + c, X1 - c):
        for y in spread(Y0 + RING_W, Y1 - RING_W, LICON, 330, 0):
            S.sq("licon", xx, y, LICON)
            S.sq("mcon", xx, y, MCON)
    imp = "nsdm" if kind == "n" else "psdm"
    outer = db.Region(db.Box(X0 - IMP_ENC, Y0 - IMP_ENC, X1 + IMP_ENC, Y1 + IMP_ENC))
    inner = db.Region(db.Box(x0 + IMP_ENC, y0 + IMP_ENC, x1 - IMP_ENC, y1 - IMP_ENC))
    S.r[imp] += outer - inner
    return inner, (X0 + c, X1 - c), (X0, Y0, X1, Y1)


# --- channels -----------------------------------------------------------------------------
def pack(ivs):
    """ivs: net -> (lo, hi). Mirrored pairs share a track; returns net -> track index."""
    groups, seen = [], set()
    full = [n for n in ivs if ivs[n][0] < 0 < ivs[n][1]]
    for n in sorted(ivs, key=lambda n: (n not in full, min(n, MNET.get(n, n)), n)):
        if n in seen:
            continue
        m = MNET.get(n)
        apart = m in ivs and m not in seen and (ivs[n][1] + 200 <= ivs[m][0] or ivs[m][1] + 200 <= ivs[n][0])
        g = [n, m] if apart else [n]
        seen.update(g)
        groups.append(g)
    tracks, out = [], {}
    for g in groups:
        for t, used in enumerate(tracks + [[]]):
            if all(all(ivs[n][1] + 200 <= a or ivs[n][0] >= b + 200 for a, b in used) for n in g):
                if t == len(tracks):
                    tracks.append(used)
                for n in g:
                    used.append(ivs[n])
                    out[n] = t
                break
    return out, len(tracks)


def main():
    regions = build_rows()
    kinds = ("n", "n", "p")              # ring kind of each region: vdd well, s well, substrate
    # pins of every row, in row coordinates (x absolute, y from the diffusion bottom)
    rows = [row for reg in regions for row in reg]
    for row in rows:
        row.pins = []
        row.shapes = Shapes()
        for seg, x0 in row.items:
            draw_seg(row.shapes, seg, x0, 0, row.pins)
    for name, d in DEV.items():
        if d.kind != "mim" and FINGERS[name] != d.nf:
            fail(f"{name}: {FINGERS[name]} of its {d.nf} fingers drawn")
    # nets, their sides and channels
    chans = {}
    for row in rows:
        for ch, net, x, _ in row.pins:
            chans.setdefault(net, set()).add((row.name, ch))
    side = {}
    for row in rows:
        for ch, net, x, _ in row.pins:
            s = side.setdefault(net, set())
            if x <= 0:
                s.add("L")
            if x >= 0:
                s.add("R")
    side["inp"].add("L"), side["dip"].add("L"), side["inn"].add("R"), side["din"].add("R")
    trunk_nets = {n for n in side if len(chans[n]) > 1 or n in PORTS}
    for p in PORTS:
        if p not in side:
            fail(f"port {p} reaches no device")
    # trunk slots, innermost first: vss, then mirrored pairs
    prio = ["vss", "dip", "inp", "outp", "s", "nt", "vdd", "clkb", "vth", "vbp", "col", "cal", "calb", "ts"]
    prio += [f"tp{k}" for k in range(6)]
    def key(n):
        ranks = [prio.index(m) for m in (n, MNET.get(n, n)) if m in prio]
        return (min(ranks) if ranks else 99, min(n, MNET.get(n, n)), n)

    slots, done = [], set()
    for n in sorted(trunk_nets, key=key):
        if n in done:
            continue
        if side[n] == {"L", "R"}:
            slots.append((n, n))
        else:
            m = MNET.get(n)
            l = n if "L" in side[n] else (m if m in trunk_nets and side.get(m) == {"L"} else None)
            r = n if "R" in side[n] else (m if m in trunk_nets and side.get(m) == {"R"} else None)
            slots.append((l, r))
            done.update(x for x in (l, r) if x)
        done.add(n)
    half = max(row.half for row in rows) + RING_GAP + RING_W + NWELL_ENC
    xt0 = half + 1000
    tx = {}                                # (net, side) -> x
    for i, (l, r) in enumerate(slots):
        off = 0 if i == 0 else VSS_GAP + (i - 1) * TRUNK_P
        if l:
            tx[(l, "L")] = -(xt0 + off)
        if r:
            tx[(r, "R")] = xt0 + off
    print("trunks (inner to outer):", " ".join(f"{l or '-'}/{r or '-'}" for l, r in slots))
    if slots[0] != ("vss", "vss"):
        fail("vss must have the innermost trunks")
    # tracks of each channel
    for row in rows:
        row.tracks = {}
        for ch in ("top", "bot"):
            xs = {}
            for c, net, x, _ in row.pins:
                if c == ch:
                    xs.setdefault(net, []).append(x)
            ivs = {}
            for net, v in xs.items():
                lo, hi = min(v), max(v)
                ext = [tx[(net, s)] for s in "LR" if (net, s) in tx and
                       (net in SUPPLY or (s == "L" and lo <= 0) or (s == "R" and hi >= 0))]
                ivs[net] = (min([lo] + ext) - TRACK_EXT, max([hi] + ext) + TRACK_EXT)
            row.tracks[ch] = (ivs,) + pack(ivs)
    # a net on both sides needs one track from trunk to trunk
    for net in sorted(trunk_nets):
        if side[net] == {"L", "R"}:
            have = [(row, ch) for row in rows for ch in ("top", "bot") if net in row.tracks[ch][0]]
            if not any(row.tracks[ch][0][net][0] < tx[(net, "L")] and row.tracks[ch][0][net][1] > tx[(net, "R")]
                       for row, ch in have):
                row, ch = have[0]
                ivs = dict(row.tracks[ch][0])
                ivs[net] = (tx[(net, "L")] - TRACK_EXT, tx[(net, "R")] + TRACK_EXT)
                row.tracks[ch] = (ivs,) + pack(ivs)
    # stack rows, top to bottom; a region is its rows inside one guard ring
    S = Shapes()
    y, region_boxes = 0, []
    for reg, kind in zip(regions, kinds):
        edge = RING_W + (NWELL_ENC if kind == "n" else IMP_ENC)   # ring and well past the ring box
        y -= edge + RING_GAP
        top_y = y
        for row in reg:
            nt, nb = row.tracks["top"][2], row.tracks["bot"][2]
            t0 = row.wmax + POLY_END + 300 + TRACK_W // 2      # first top track above the diffusion bottom
            row.y0 = y - (t0 + (nt - 1) * TRACK_P + TRACK_W // 2)
            row.ty = {"top": [row.y0 + t0 + i * TRACK_P for i in range(nt)],
                      "bot": [row.y0 - head_depth() - 300 - TRACK_W // 2 - i * TRACK_P for i in range(nb)]}
            y = row.ty["bot"][-1] - TRACK_W // 2 - ROW_GAP
        bot_y = y + ROW_GAP
        hx = max(r.half for r in reg) + RING_GAP
        region_boxes.append((reg, kind, (-hx, bot_y - RING_GAP, hx, top_y + RING_GAP)))
        y = bot_y - RING_GAP - edge - REGION_GAP
    # draw rows, stubs, tracks
    tracks_of = {}                       # (net, side) -> [y of tracks on that trunk]
    for row in rows:
        row.track_boxes = []
        for layer, reg in row.shapes.r.items():
            S.r[layer] += reg.moved(0, row.y0)
        for ch, net, x, yf in row.pins:
            ty = row.ty[ch][row.tracks[ch][1][net]]
            yf += row.y0
            e = VIA1 // 2 + VIA1_ENC[1]
            S.box("m1", x - STUB_W // 2, yf, x + STUB_W // 2, ty + (e if ch == "top" else -e))
            S.sq("via1", x, ty, VIA1)
        for ch in ("top", "bot"):
            ivs, idx, _ = row.tracks[ch]
            for net, (lo, hi) in ivs.items():
                ty = row.ty[ch][idx[net]]
                S.box("m2", lo, ty - TRACK_W // 2, hi, ty + TRACK_W // 2)
                for s in "LR":
                    if (net, s) in tx and lo <= tx[(net, s)] <= hi:
                        S.sq("via2", tx[(net, s)], ty, VIA2)
                        tracks_of.setdefault((net, s), []).append(ty)
                row.track_boxes.append((net, lo, hi, ty))
    # rings, wells, implants
    ring_net = ("vdd", "s", "vss")
    pdev = db.Region()
    for (reg, kind, box), rnet in zip(region_boxes, ring_net):
        inner, xs, outer = ring(S, box, kind)
        for row in reg:
            for net, lo, hi, ty in row.track_boxes:
                if net == rnet:
                    for x in xs:
                        if lo <= x <= hi:
                            S.sq("via1", x, ty, VIA1)
        if kind == "n":
            X0, Y0, X1, Y1 = outer
            S.box("nwell", X0 - NWELL_ENC, Y0 - NWELL_ENC, X1 + NWELL_ENC, Y1 + NWELL_ENC)
            S.r["psdm"] += inner
        else:
            taps = db.Region()
            for row in reg:
                for seg, x0 in row.items:
                    if isinstance(seg, Tap):
                        taps.insert(db.Box(x0, row.y0, x0 + TAP_W, row.y0 + seg.w))
            S.r["tap"] += taps
            isl = taps.sized(IMP_ENC)
            S.r["psdm"] += isl
            S.r["nsdm"] += inner - isl
        for row in reg:
            for seg, x0 in row.items:
                if getattr(seg, "kind", "") == "plvt":
                    S.box("lvtn", x0 - 180, row.y0 - head_depth() - 50, x0 + seg.width + 180,
                          row.y0 + seg.w + POLY_END + 180)
            xa = min(x0 for _, x0 in row.items)
            xb = max(x0 + s.width for s, x0 in row.items)
            ly = row.y0 - PC_DIFF - LICON // 2
            S.box("npc", xa, ly - LICON // 2 - NPC_ENC, xb, ly + LICON // 2 + NPC_ENC)
    # MIM caps beside the pair, on the vss trunk
    pair_row = regions[1][0]
    yc = (pair_row.ty["top"][-1] + pair_row.ty["bot"][-1]) // 2
    taps = {}
    for caps, s in ((("XClp", "XCfp"), "L"), (("XCln", "XCfn"), "R")):
        sign = -1 if s == "L" else 1
        ds = [dev(c) for c in caps]
        total = sum(d.l for d in ds) + CAP_GAP * (len(ds) - 1)
        top = yc + total // 2 // 5 * 5
        xin = xt0 - 1200                  # capm outer edge, |x|: CAPM_M3 from the next trunk
        wmax = max(d.w for d in ds)
        bx0, bx1 = sign * (xt0 + TRUNK_W // 2), sign * (xin - wmax - CAPM_ENC)
        S.box("m3", bx0, top + CAPM_ENC, bx1, top - total - CAPM_ENC)
        tracks_of.setdefault(("vss", s), []).extend([top + CAPM_ENC, top - total - CAPM_ENC])
        for d in ds:
            net = d.nets[0]
            cx0, cx1 = sign * xin, sign * (xin - d.w)
            S.box("capm", cx0, top, cx1, top - d.l)
            S.box("m4", cx0 - sign * 100, top - 100, cx1 + sign * 100, top - d.l + 100)
            for vx in spread(min(cx0, cx1), max(cx0, cx1), VIA3, 600, 300):
                for vy in spread(top - d.l, top, VIA3, 600, 300):
                    S.sq("via3", vx, vy, VIA3)
            sy = top - d.l // 2
            t = tx[(net, s)]
            S.box("m4", t + sign * 250, sy - 300, cx0 - sign * 300, sy + 300)
            S.sq("via3", t, sy, VIA3)
            tracks_of.setdefault((net, s), []).append(sy)
            top -= d.l + CAP_GAP
            FINGERS[d.name] = 1
    for name, d in DEV.items():
        if d.kind == "mim" and FINGERS[name] != 1:
            fail(f"{name}: MIM cap not placed")
    # trunks; ports reach the nearer edge and carry their label
    bb = S.r["m2"].bbox() + S.r["m3"].bbox() + S.r["nwell"].bbox() + S.r["tap"].bbox()
    labelled = set()
    for (net, s), ys in sorted(tracks_of.items()):
        x = tx[(net, s)]
        lo, hi = min(ys) - 250, max(ys) + 250
        if hi - lo < 1000:                 # met3.6 minimum area
            lo, hi = (lo + hi) // 2 - 500, (lo + hi) // 2 + 500
        if net in PORTS:
            if bb.top - hi < lo - bb.bottom:
                hi = bb.top
                ly = hi - 300
            else:
                lo = bb.bottom
                ly = lo + 300
            if net not in labelled and (s == "L" or side[net] == {"R"}):
                S.box("m3pin", x - TRUNK_W // 2, ly - 200, x + TRUNK_W // 2, ly + 200)
                S.texts.append((net, x, ly))
                labelled.add(net)
        S.box("m3", x - TRUNK_W // 2, lo, x + TRUNK_W // 2, hi)
    missing = set(PORTS) - labelled
    if missing:
        fail(f"ports without a label: {sorted(missing)}")
    # write
    ly_ = db.Layout()
    ly_.dbu = 0.001
    top = ly_.create_cell(TOP)
    for k, reg in S.r.items():
        top.shapes(ly_.layer(*L_[k])).insert(reg.merged())
    for net, x, y in S.texts:
        top.shapes(ly_.layer(*L_["m3txt"])).insert(db.Text(net, x, y))
        top.shapes(ly_.layer(*L_["m3pin"])).insert(db.Text(net, x, y))
    GDS.parent.mkdir(parents=True, exist_ok=True)
    ly_.write(str(GDS))
    b = top.bbox()
    print(f"comparator: {b.width() / 1000:.2f} x {b.height() / 1000:.2f} um = "
          f"{b.width() * b.height() / 1e6:.0f} um2, {sum(1 for d in DEV.values() if d.kind != 'mim')} MOS, "
          f"{len(rows)} rows -> {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
