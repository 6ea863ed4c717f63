#!/usr/bin/env python3
"""Wiring capacitance of each ring node in the extracted ring.

Reads the flat netlist that `signoff extract signoff/ring.toml ring` writes
(build/extracted/ring.spice) and sums, for each of the eight ring nodes,
the wiring capacitors (Cw...) that Magic extracted on it: in all, to the
bottom plates of its own band bank (xbKX_sI, which sit in series with the
bank's units while their switches are off), and to the other ring nodes.
The largest couplings follow.

    python3 tools/node_wiring.py [build/extracted/ring.spice]
"""
import collections
import re
import sys

NODES = [f"o{k}{s}" for k in range(1, 5) for s in "pn"]


def couplings(path):
    """{(net, other): F}, both ways, from the netlist's Cw elements."""
    pair = collections.defaultdict(float)
    with open(path) as f:
        for line in f:
            w = line.split()
            if w and w[0].lower().startswith("cw"):
                a, b, c = w[1], w[2], float(w[3])
                pair[(a, b)] += c
                pair[(b, a)] += c
    if not pair:
        raise SystemExit(f"{path}: no wiring capacitor (Cw...) in the netlist")
    return pair


def main(path="build/extracted/ring.spice"):
    pair = couplings(path)
    print("node  total  own bank  other nodes  (fF; largest couplings)")
    for n in NODES:
        to = {b: c * 1e15 for (a, b), c in pair.items() if a == n}
        if not to:
            raise SystemExit(f"{path}: no wiring capacitor on {n}")
        bank = sum(c for b, c in to.items() if re.fullmatch(rf"xb{n[1]}{n[2]}_s\d", b))
        nodes = sum(c for b, c in to.items() if b in NODES)
        top = ", ".join(f"{b} {c:.2f}" for b, c in sorted(to.items(), key=lambda t: -t[1])[:5])
        print(f"{n}  {sum(to.values()):5.1f}  {bank:8.1f}  {nodes:11.1f}  ({top})")


if __name__ == "__main__":
    main(*sys.argv[1:2])
