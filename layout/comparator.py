"""Comparator core layout: comparator.py [SPICE [GDS]] draws the top cell comparator from its schematic."""
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SPICE = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "cells/comparator.spice"
GDS = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build/gds/comparator.gds"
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
VIA3 = 200          # via3.1
CAPM_ENC = 140      # capm.3 met3 around capm, capm.4 capm around via3
CAPM_M3 = 1340      # capm.11 (Magic) capm to unrelated met3
TAP_ENC = 120       # licon.7
IMP_ENC = 125       # nsd/psd.5 implant around diffusion or tap
NWELL_ENC = 180     # diff/tap.8/10 nwell around p+ diffusion and n+ tap

# --- design pitches (nm) ------------------------------------------------------------------
SD = 360            # source/drain stripe between gates
SEG_GAP = 800       # between diffusion segments of a row (lvtn.3b with margin)
STUB_W = 260        # met1 stub: via1 with 0.055 each side
TRACK_W = 300       # met2 channel track
TRACK_P = 500       # channel track pitch
TRACK_EXT = 250     # track past its last via (via2.5: 0.085)
TRUNK_W = 400       # met3 trunk
TRUNK_P = 700       # trunk pitch
VSS_GAP = 1000      # vss trunk to the next one (wide bottom plate on vss, met3.3c)
RING_W = 420        # guard ring tap width
RING_GAP = 600      # ring to devices and tracks
ROW_GAP = 300       # between the channels of stacked rows
REGION_GAP = 1500   # between wells / regions (nwell.2a: 1.27)
TAP_W = 420         # substrate tap island in the trim rows
CAP_GAP = 2000      # between MIM caps
TRIM_COLS = 32      # trim units a row and side

L_ = {  # (layer, datatype)
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "m2pin": (69, 16), "m2txt": (69, 5), "m3pin": (70, 16), "m3txt": (70, 5),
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
RIGHT = set(MNET.values())                  # the din side's names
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


def dummies(seg, net, ends="LR"):
    """Shorted end fingers (gate, source and drain on one net) at the left and/or right end."""
    if "L" in ends:
        if seg.diffs[0] != net:
            fail(f"stripe starts on {seg.diffs[0]}, not {net}: no shorted dummy fits")
        seg.diffs, seg.gates = [net] + seg.diffs, [(net, seg.gates[0][1])] + seg.gates
    if "R" in ends:
        if seg.diffs[-1] != net:
            fail(f"stripe ends on {seg.diffs[-1]}, not {net}: no shorted dummy fits")
        seg.diffs, seg.gates = seg.diffs + [net], seg.gates + [(net, seg.gates[-1][1])]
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
    diffs = ()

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
        left, right = dummies(chain(spec), cs.s, "L"), dummies(chain(mirror(spec)), cs.s, "R")
        center = chain([("XMsw", "s", None)]) if r == 0 else None
        tail.append(sym_row(f"tail{r}", [left], [right], center))
    # latch PMOS and input TG PMOS
    tgp, m3 = [("XTsp", "d", None), ("XThp", "s", None)], [("XM3", "s", None)]
    prow = sym_row("platch", [chain(tgp), chain(m3)], [chain(mirror(tgp)), chain(mirror(m3))])
    # input pair: cross-coupled quad (A B over B A), one stripe a row, shorted dummies at the ends
    n1, src = dev("XM1").nf, dev("XM1").s
    if n1 % 4 or dev("XM2").nf != n1:
        fail("XM1/XM2: equal finger counts, multiples of 4, needed for the quad")
    quad = [sym_row(f"pair{r}", [], [], dummies(chain([(a, "s", n1 // 2), (b, "s", n1 // 2)]), src))
            for r, (a, b) in enumerate((("XM1", "XM2"), ("XM2", "XM1")))]
    # latch NMOS, resets, input TG NMOS
    tgn, rst = [("XTsn", "d", None), ("XThn", "s", None)], [("XM7", "d", None), ("XM9", "s", None)]
    nrow_ = sym_row("nlatch", [chain(tgn), chain(rst)], [chain(mirror(tgn)), chain(mirror(rst))],
                    chain([("XM5", "d", None), ("XM6", "s", None)]))
    # trim arrays
    trim = trim_rows()
    return [tail + [prow], quad, [nrow_] + trim]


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
    return PC_DIFF + LICON + 100          # below the diffusion: poly licon and its li


def ring(S, box, kind):
    """Guard ring of width RING_W around box (x0, y0, x1, y1): n+ tap (kind 'n') or p+ tap."""
    x0, y0, x1, y1 = box
    X0, Y0, X1, Y1 = x0 - RING_W, y0 - RING_W, x1 + RING_W, y1 + RING_W
    for b in [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]:
        for layer in ("tap", "li", "m1"):
            S.box(layer, *b)
    c = RING_W // 2
    for yy in (Y0 + c, Y1 - c):
        for x in spread(X0 + RING_W, X1 - RING_W, LICON, 330, 0):
            S.sq("licon", x, yy, LICON)
            S.sq("mcon", x, yy, MCON)
    for xx in (X0 + c, X1 - c):
        for y in spread(Y0 + RING_W, Y1 - RING_W, LICON, 330, 0):
            S.sq("licon", xx, y, LICON)
            S.sq("mcon", xx, y, MCON)
    inner = db.Region(db.Box(x0 + IMP_ENC, y0 + IMP_ENC, x1 - IMP_ENC, y1 - IMP_ENC))
    S.r["nsdm" if kind == "n" else "psdm"] += db.Region(
        db.Box(X0 - IMP_ENC, Y0 - IMP_ENC, X1 + IMP_ENC, Y1 + IMP_ENC)) - inner
    return inner, (X0 + c, X1 - c), (X0, Y0, X1, Y1)


# --- routing: met1 stubs up/down to met2 channel tracks, met3 trunks between channels -------
def pack(ivs, flip):
    """ivs: net -> (lo, hi). Mirrored nets share a track; returns (net -> track, tracks)."""
    full = {n for n in ivs if ivs[n][0] < 0 < ivs[n][1]}

    def key(n):
        canon = min(n, MNET.get(n, n))
        return (n not in full, canon, (n != canon) ^ flip)

    groups, seen = [], set()
    for n in sorted(ivs, key=key):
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
            if all(ivs[n][1] + 200 <= a or ivs[n][0] >= b + 200 for n in g for a, b in used):
                if t == len(tracks):
                    tracks.append(used)
                for n in g:
                    used.append(ivs[n])
                    out[n] = t
                break
    return out, len(tracks)


def dist(x, lo, hi):
    return max(lo - x, 0, x - hi)


PRIORITY = ["dip", "outp", "inp", "s", "nt", "vth", "col", "clkb", "vbp", "cal", "calb"]
CAPS = (("XClp", "XCfp"), ("XCln", "XCfn"))      # beside the pair, top to bottom, left and right


def place_trunks(keys, spans, xmax, keepout):
    """keys: (net, side) -> channel indices; spans: (net, channel) -> (lo, hi) of its pins.
    Mirrored keys get mirrored x; each trunk sits where its tracks need the least extension.
    keepout (first, last channel, |x| limit): trunks that pass those channels stay inside."""
    groups, seen = [], set()

    def rank(n):
        r = [PRIORITY.index(m) for m in (n, MNET.get(n, n)) if m in PRIORITY]
        return (min(r) if r else len(PRIORITY), min(n, MNET.get(n, n)), n)

    for net, side in sorted(keys, key=lambda k: (rank(k[0]), k[1])):
        if (net, side) in seen:
            continue
        opp = "R" if side == "L" else "L"
        other = (MNET[net], opp) if (MNET.get(net), opp) in keys else (net, opp)
        g = [(net, side)] + ([other] if other in keys and other not in seen else [])
        seen.update(g)
        groups.append(g)
    placed, tx = [], {}
    for g in groups:
        best = None
        for X in range(TRUNK_P // 2, xmax - TRUNK_P, 50):
            xs = [(k, -X if k[1] == "L" else X) for k in g]
            ok = all(abs(x - px) >= TRUNK_P or max(keys[k]) + 1 < plo or phi + 1 < min(keys[k])
                     for k, x in xs for px, plo, phi in placed)
            ok = ok and all(X <= keepout[2] or max(keys[k]) < keepout[0] or min(keys[k]) > keepout[1] for k in g)
            if ok:
                cost = sum(dist(x, *spans[(k[0], c)]) for k, x in xs for c in keys[k] if (k[0], c) in spans)
                if best is None or cost < best[0]:
                    best = (cost, xs)
        if best is None:
            fail(f"no room for the trunks of {[k[0] for k in g]}")
        for k, x in best[1]:
            tx[k] = x
            placed.append((x, min(keys[k]), max(keys[k])))
    return tx


def wells(S, reg, kind, box):
    """Guard ring, well, implants, lvtn and npc of one region."""
    inner, _, outer = ring(S, box, kind)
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
        S.r["psdm"] += taps.sized(IMP_ENC)
        S.r["nsdm"] += inner - taps.sized(IMP_ENC)
    for row in reg:
        for seg, x0 in row.items:
            if seg.kind == "plvt":
                S.box("lvtn", x0 - 180, row.y0 - head_depth() - 50, x0 + seg.width + 180,
                      row.y0 + seg.w + POLY_END + 180)
        xa = min(x0 for _, x0 in row.items)
        xb = max(x0 + s.width for s, x0 in row.items)
        ly = row.y0 - PC_DIFF - LICON // 2
        S.box("npc", xa, ly - LICON // 2 - NPC_ENC, xb, ly + LICON // 2 + NPC_ENC)


def mim(S, d, xo, top, sign):
    """MIM cap: capm from x = xo inwards (sign: -1 on the left), top edge at top; via3 to met4."""
    xi = xo - sign * d.w
    S.box("capm", xo, top, xi, top - d.l)
    S.box("m4", xo - sign * 100, top - 100, xi + sign * 100, top - d.l + 100)
    for vx in spread(min(xo, xi), max(xo, xi), VIA3, 600, 300):
        for vy in spread(top - d.l, top, VIA3, 600, 300):
            S.sq("via3", vx, vy, VIA3)
    FINGERS[d.name] = 1
    return xi


def label(S, layer, net, x, y, half):
    S.box(layer + "pin", x - half, y - half, x + half, y + half)
    S.texts.append((layer, net, x, y))


def main():
    regions = build_rows()
    ring_net = ("vdd", dev("XM1").b, "vss")               # vdd well, pair well, substrate
    kinds = ("n", "n", "p")
    rows = [row for reg in regions for row in reg]
    for reg, rnet in zip(regions, ring_net):
        hx = max(r.half for r in reg) + RING_GAP
        for row in reg:
            row.ring = (rnet, hx + RING_W // 2)
    for row in rows:
        row.pins, row.shapes = [], Shapes()
        for seg, x0 in row.items:
            draw_seg(row.shapes, seg, x0, 0, row.pins)
    for name, d in DEV.items():
        if d.kind != "mim" and FINGERS[name] != d.nf:
            fail(f"{name}: {FINGERS[name]} of its {d.nf} fingers drawn")
    # channels top to bottom, the pins of each net in each
    chans = [(row, ch) for row in rows for ch in ("top", "bot")]
    pins = [{} for _ in chans]
    for ci, (row, ch) in enumerate(chans):
        for c, net, x, _ in row.pins:
            if c == ch:
                pins[ci].setdefault(net, []).append(x)
    spans = {(n, ci): (min(xs), max(xs)) for ci, p in enumerate(pins) for n, xs in p.items()}
    side, nch = {}, {}
    for (n, ci), (lo, hi) in spans.items():
        side.setdefault(n, set()).update({"L"} if hi < 0 else {"R"} if lo > 0 else {"L", "R"})
        nch.setdefault(n, set()).add(ci)
    for p in PORTS:
        if p not in side:
            fail(f"port {p} reaches no device")
    caps = {c: dev(c) for side_caps in CAPS for c in side_caps}
    for name, d in DEV.items():
        if d.kind == "mim" and name not in caps:
            fail(f"{name}: no place for this MIM cap in the floorplan")
    # trunks: supplies at the edges, the rest next to their pins
    xcore = max(r.ring[1] for r in rows) + RING_W // 2 + NWELL_ENC
    E = {"vss": xcore + 600, "vdd": xcore + 600 + VSS_GAP}       # vss inside: MIM bottom plates on it
    edge = E["vdd"] + TRUNK_W // 2 + 300
    pair_ch = [ci for ci, (row, _) in enumerate(chans) if row in regions[1]]
    band = {c: pair_ch[0] for c in caps}                          # a cap's strap: beside the pair
    capm_in = E["vss"] - 600 - max(caps[c].w for c in caps)       # |x| of the caps' inner edge
    keys = {}
    for n in side:
        capch = {band[c] for c, d in caps.items() if d.nets[0] == n}
        if n in SUPPLY or len(nch[n]) + len(capch) < 2:
            continue
        for s in side[n]:
            keys[(n, s)] = {ci for ci in nch[n] if (spans[(n, ci)][0] <= 0 if s == "L" else spans[(n, ci)][1] >= 0)}
        if side[n] == {"L", "R"} and not keys[(n, "L")] & keys[(n, "R")]:
            kl, kr = keys[(n, "L")], keys[(n, "R")]               # one track joins the two trunks,
            ci = min(sorted(nch[n]), key=lambda c: (max(kl | {c}) - min(kl | {c}) + max(kr | {c}) - min(kr | {c})))
            keys[(n, "L")].add(ci)
            keys[(n, "R")].add(ci)
    for c, d in caps.items():
        s = "L" if c in CAPS[0] else "R"
        if (d.nets[0], s) not in keys:
            fail(f"{c}: its node {d.nets[0]} has no trunk on side {s}")
        keys[(d.nets[0], s)].add(band[c])
    tx = place_trunks(keys, spans, xcore - RING_W - NWELL_ENC,
                      (pair_ch[0] - 1, pair_ch[-1] + 1, capm_in - CAPM_M3 - TRUNK_W))
    # a port's pin: one of its tracks runs out to the edge
    pin_at = {}
    for p in PORTS:
        m = MNET.get(p)
        if p in SUPPLY or p in pin_at:
            continue
        s = "L" if side[p] == {"L"} or (side[p] == {"L", "R"} and p not in RIGHT) else "R"
        ci = min(nch[p], key=lambda c: spans[(p, c)][0] if s == "L" else -spans[(p, c)][1])
        pin_at[p] = (ci, -edge if s == "L" else edge)
        if m in PORTS and m not in pin_at:          # its mirror: same channel, other edge
            if ci not in nch[m]:
                fail(f"ports {p} and {m} are not in the same channels")
            pin_at[m] = (ci, -pin_at[p][1])
    # tracks of each channel
    for ci, (row, ch) in enumerate(chans):
        ivs = {}
        for n, xs in pins[ci].items():
            pts = list(xs) + [tx[(n, s)] for s in "LR" if ci in keys.get((n, s), ())]
            if n in SUPPLY:
                pts += [-E[n], E[n]]
            if n == row.ring[0]:
                pts += [-row.ring[1], row.ring[1]]
            if pin_at.get(n, (None,))[0] == ci:
                pts.append(pin_at[n][1])
            ivs[n] = (min(pts) - TRACK_EXT, max(pts) + TRACK_EXT)
        row.tracks = getattr(row, "tracks", {})
        row.tracks[ch] = (ivs,) + pack(ivs, ci % 2)
    # stack the three ringed regions
    S = Shapes()
    y, region_boxes = 0, []
    for reg, kind in zip(regions, kinds):
        ext = RING_W + (NWELL_ENC if kind == "n" else IMP_ENC)   # ring and well outside the ring box
        y -= ext + RING_GAP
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
        y = bot_y - RING_GAP - ext - REGION_GAP
    # rows, stubs, tracks, vias
    trunk_ys = {}                                        # (net, side) -> y of its vias
    for ci, (row, ch) in enumerate(chans):
        if ch == "top":
            for layer, reg in row.shapes.r.items():
                S.r[layer] += reg.moved(0, row.y0)
            for c, net, x, yf in row.pins:
                ty = row.ty[c][row.tracks[c][1][net]]
                e = VIA1 // 2 + VIA1_ENC[1]
                S.box("m1", x - STUB_W // 2, yf + row.y0, x + STUB_W // 2, ty + (e if c == "top" else -e))
                S.sq("via1", x, ty, VIA1)
        ivs, idx, _ = row.tracks[ch]
        for net, (lo, hi) in ivs.items():
            ty = row.ty[ch][idx[net]]
            S.box("m2", lo, ty - TRACK_W // 2, hi, ty + TRACK_W // 2)
            for s in "LR":
                if ci in keys.get((net, s), ()):
                    S.sq("via2", tx[(net, s)], ty, VIA2)
                    trunk_ys.setdefault((net, s), []).append(ty)
                if net in SUPPLY:
                    S.sq("via2", E[net] * (-1 if s == "L" else 1), ty, VIA2)
                    trunk_ys.setdefault((net, s + "E"), []).append(ty)
            if net == row.ring[0]:
                for x in (-row.ring[1], row.ring[1]):
                    S.sq("via1", x, ty, VIA1)                 # ring tied to its net
            if pin_at.get(net, (None,))[0] == ci:
                label(S, "m2", net, pin_at[net][1] + (TRACK_EXT - 150 if pin_at[net][1] < 0 else 150 - TRACK_EXT),
                      ty, 140)
    for reg, kind, box in region_boxes:
        wells(S, reg, kind, box)
    # MIM caps beside the pair: bottom plate on the vss trunk, top plate strapped on met4 to its trunk
    _, _, (_, py0, _, py1) = region_boxes[1]
    for cs, s in zip(CAPS, "LR"):
        sign = -1 if s == "L" else 1
        total = sum(caps[c].l for c in cs) + CAP_GAP * (len(cs) - 1)
        if total + 2 * CAPM_ENC > py1 - py0 + 2 * REGION_GAP:
            fail("the MIM caps do not fit beside the input pair")
        top = (py0 + py1 + total) // 2 // 5 * 5
        xo = sign * (E["vss"] - 600)                      # capm outer edge
        S.box("m3", sign * (E["vss"] + TRUNK_W // 2), top + CAPM_ENC,
              xo - sign * (max(caps[c].w for c in cs) + CAPM_ENC), top - total - CAPM_ENC)
        trunk_ys.setdefault(("vss", s + "E"), []).extend([top + CAPM_ENC, top - total - CAPM_ENC])
        for c in cs:
            d = caps[c]
            xi, ym, t = mim(S, d, xo, top, sign), top - d.l // 2, tx[(d.nets[0], s)]
            S.box("m4", t - sign * 250, ym - 300, xi + sign * 300, ym + 300)      # strap to the trunk
            S.sq("via3", t, ym, VIA3)
            trunk_ys.setdefault((d.nets[0], s), []).append(ym)
            top -= d.l + CAP_GAP
    # trunks
    for (net, s), ys in sorted(trunk_ys.items()):
        x = E[net] * (-1 if s[0] == "L" else 1) if s.endswith("E") else tx[(net, s)]
        lo, hi = min(ys) - 250, max(ys) + 250
        if hi - lo < 1000:                                   # met3.6 minimum area
            lo, hi = (lo + hi) // 2 - 500, (lo + hi) // 2 + 500
        S.box("m3", x - TRUNK_W // 2, lo, x + TRUNK_W // 2, hi)
        if s == "LE":
            label(S, "m3", net, x, hi - 300, 150)
    labelled = {t[1] for t in S.texts}
    if set(PORTS) - labelled:
        fail(f"ports without a label: {sorted(set(PORTS) - labelled)}")
    # write
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell(TOP)
    for k, reg in S.r.items():
        top.shapes(out.layer(*L_[k])).insert(reg.merged())
    for layer, net, x, y in S.texts:
        top.shapes(out.layer(*L_[layer + "txt"])).insert(db.Text(net, x, y))
    GDS.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(GDS))
    b = top.bbox()
    print(f"comparator: {b.width() / 1000:.2f} x {b.height() / 1000:.2f} um = {b.width() * b.height() / 1e6:.0f} um2, "
          f"{len(rows)} rows, {len(keys)} trunks -> {GDS}")


if __name__ == "__main__":
    main()
