"""Wiring capacitance of each net of an extracted netlist, and of mirrored pairs side by side.

netcap.py NETLIST [NET ...] prints, for every NET (default: the comparator's dip din outp
outn inp inn s), the sum of the capacitors that touch it in fF; a capacitor between two nets
counts on both, one to ground (0, gnd) on its other net only.
"""
import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
GROUND = {"0", "gnd"}
NETS = ["dip", "din", "outp", "outn", "inp", "inn", "s"]


def value(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)F?", text.strip(), re.I)
    if not m:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(m.group(1)) * SUFFIX[m.group(2).lower()]


def net_caps(text):
    """Net -> capacitance in F from the C lines of a SPICE netlist."""
    caps, seen = {}, 0
    for line in text.splitlines():
        t = line.split()
        if not t or t[0][0] not in "Cc":
            continue
        if len(t) < 4:
            raise ValueError(f"capacitor line with no value: {line!r}")
        c = value(t[3])
        if c < 0:
            raise ValueError(f"negative capacitance: {line!r}")
        for n in t[1:3]:
            if n.lower() not in GROUND:
                caps[n] = caps.get(n, 0.0) + c
        seen += 1
    if not seen:
        raise ValueError("no capacitor in the netlist")
    return caps


def main(argv):
    if not argv:
        sys.exit("usage: netcap.py NETLIST [NET ...]")
    with open(argv[0]) as f:
        caps = net_caps(f.read())
    for n in argv[1:] or NETS:
        if n not in caps:
            sys.exit(f"netcap.py: net {n} has no capacitor in {argv[0]}")
        print(f"{n} = {caps[n] * 1e15:.2f} fF")


if __name__ == "__main__":
    main(sys.argv[1:])
