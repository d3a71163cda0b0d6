"""Wiring capacitance on the nets of an extracted ifc_gmc, by neighbour."""

import collections
import re
import sys

SCALE = {"f": 1.0, "p": 1e3, "a": 1e-3, "": 1e15}


def value_ff(text):
    number, prefix = re.match(r"([\d.eE+-]+)([fpa]?)", text).groups()
    return float(number) * SCALE[prefix]


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/ifc_gmc.spice"
    nets = sys.argv[2:] or ["ap", "an", "bpp", "bpn", "mp", "mn", "vc"]
    pairs = collections.defaultdict(float)
    for line in open(path):
        if not line.startswith("C"):
            continue
        _, first, second, value = line.split()[:4]
        first, second = (n if not n.startswith("net_") else "(inner)" for n in (first, second))
        pairs[first, second] += value_ff(value)
        pairs[second, first] += value_ff(value)
    for net in nets:
        partners = sorted(((v, b) for (a, b), v in pairs.items() if a == net), reverse=True)
        total = sum(v for v, _ in partners)
        top = ", ".join(f"{b} {v:.1f}" for v, b in partners[:6])
        print(f"{net:5s} {total:7.1f} fF: {top}")


if __name__ == "__main__":
    main()
