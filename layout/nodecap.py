"""Wiring capacitance on the nets of an extracted ifc_gmc, by neighbour."""

import argparse
import collections
import re

SCALE = {"f": 1.0, "p": 1e3, "a": 1e-3, "": 1e15}
MIRROR = {"ap": "an", "an": "ap", "bpp": "bpn", "bpn": "bpp", "mp": "mn", "mn": "mp"}


def value_ff(text):
    number, prefix = re.match(r"([\d.eE+-]+)([fpa]?)", text).groups()
    return float(number) * SCALE[prefix]


def read(path):
    """Capacitance between every pair of nets, and the triodes' source nets."""
    pairs = collections.defaultdict(float)
    sources = set()
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "cC" and len(words) >= 4:
            first, second, value = words[1], words[2], value_ff(words[3])
            pairs[first, second] += value
            pairs[second, first] += value
        elif words[0][0] in "xX" and "nfet" in line and len(words) > 4 and words[2] == "vc":
            sources.update((words[1], words[3]))
    return pairs, sources


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/ifc_gmc.spice")
    parser.add_argument("nets", nargs="*", default=["ap", "an", "bpp", "bpn", "mp", "mn"])
    args = parser.parse_args()
    pairs, sources = read(args.netlist)

    # A differential node sees its coupling to its partner twice
    print("net    total  partner  differential  largest neighbours (fF)")
    for net in args.nets:
        partners = sorted(((v, b) for (a, b), v in pairs.items() if a == net), reverse=True)
        total = sum(v for v, _ in partners)
        mirror = pairs.get((net, MIRROR.get(net)), 0.0)
        named = ", ".join(f"{b if not b.startswith('net_') else '(inner)'} {v:.1f}" for v, b in partners[:5])
        print(f"{net:5s} {total:6.1f} {mirror:8.1f} {total + mirror:13.1f}  {named}")

    if sources:
        values = sorted(sum(v for (a, _), v in pairs.items() if a == net) for net in sources)
        print(f"{len(values)} unit source nets: {values[0]:.2f} to {values[-1]:.2f} fF, "
              f"mean {sum(values) / len(values):.2f} fF")


if __name__ == "__main__":
    main()
