#!/usr/bin/env python3
"""Wiring capacitance of chosen nets in an extracted netlist, by the net at the other end."""
import argparse
import collections
import re

TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"), "cap_mim": ("top", "bottom"),
             "res_high_po": ("end", "end", "body")}


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    match = re.fullmatch(r"([-+0-9.e]+)([fpna]?)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read(path):
    """Returns the coupling capacitors as (a, b, farads) and, for each net, the device terminals on it."""
    couplings = []
    terminals = collections.defaultdict(set)
    for line in open(path):
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        if words[0][0] in "Cc":
            couplings.append((words[1], words[2], value(words[3])))
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        kind = next((name for name in TERMINALS if name in model), None)
        nodes = words[1:words.index(model)]
        size = " ".join(word for word in words if word.startswith(("w=", "l=")) and kind == "cap_mim")
        for node, terminal in zip(nodes, TERMINALS.get(kind, ())):
            terminals[node].add(f"{kind} {size} {terminal}".replace("  ", " "))
    return couplings, terminals


def describe(net, terminals):
    if not net.startswith("net_"):
        return net
    return "unnamed: " + ", ".join(sorted(terminals[net]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args()
    couplings, terminals = read(args.netlist)
    for net in args.nets:
        groups = collections.defaultdict(lambda: [0.0, 0])
        for a, b, farads in couplings:
            if net not in (a, b) or a == b:
                continue
            other = describe(b if a == net else a, terminals)
            groups[other][0] += farads
            groups[other][1] += 1
        total = sum(farads for farads, count in groups.values())
        print(f"{net}: {total * 1e15:.1f} fF of wiring")
        for other, (farads, count) in sorted(groups.items(), key=lambda item: -item[1][0]):
            nets = f" ({count} nets)" if count > 1 else ""
            print(f"  {farads * 1e15:8.2f} fF  {other}{nets}")


if __name__ == "__main__":
    main()
