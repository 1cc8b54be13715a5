#!/usr/bin/env python3
"""Take out of an extracted netlist the metal4-over-metal3 overlap that Magic counts inside each MIM.

Magic's sky130 extraction keeps capm on a plane of its own, so it sees the
top plate's metal4 over the bottom plate's metal3 at 84.03 aF/um^2 across the
whole capacitor, beside the MIM device whose model already holds that field.
In silicon capm lies between the two and shields them. The overlap over each
MIM's area is taken off the wiring capacitor between its two plates.
"""
import re
import sys
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"
OVERLAP = 84.03e-18  # F/um^2, defaultoverlap of metal4 over metal3 in the kit's Magic technology file


class OverlapError(Exception):
    pass


def size(parameters, key, number):
    match = re.fullmatch(r"([0-9.]+)(u?)", parameters.get(key, ""))
    if not match:
        raise OverlapError(f"line {number}: MIM without a plain {key}")
    return float(match[1])


def correct(text):
    lines = text.splitlines()
    overlap = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if line[:1] in ("X", "x") and MIM in fields:
            nets = fields[1:fields.index(MIM)]
            parameters = dict(field.split("=", 1) for field in fields if "=" in field)
            if len(nets) != 2:
                raise OverlapError(f"line {number}: a MIM needs two nets, {line!r}")
            if "m" in parameters or "mult" in parameters:
                raise OverlapError(f"line {number}: correct the overlap before folding, {line!r}")
            if nets[0] == nets[1]:
                continue
            pair = frozenset(nets)
            overlap[pair] = overlap.get(pair, 0.0) + OVERLAP * size(parameters, "w", number) * size(parameters, "l", number)
    if not overlap:
        raise OverlapError("no MIM between two nets")

    out, found = [], set()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if line[:1] in ("C", "c") and len(fields) == 4 and frozenset(fields[1:3]) in overlap:
            pair = frozenset(fields[1:3])
            if pair in found:
                raise OverlapError(f"line {number}: a second capacitor between {' and '.join(sorted(pair))}")
            found.add(pair)
            try:
                value = float(fields[3]) - overlap[pair]
            except ValueError:
                raise OverlapError(f"line {number}: {fields[3]!r} is not a plain number") from None
            if value < 0:
                raise OverlapError(f"line {number}: {fields[3]} F between {' and '.join(sorted(pair))} "
                                   f"is less than the {overlap[pair]:.4g} F of MIM overlap")
            fields[3] = f"{value:.6g}"
            line = " ".join(fields)
        out.append(line)
    missing = set(overlap) - found
    if missing:
        raise OverlapError(f"no wiring capacitor between {' and '.join(sorted(next(iter(missing))))}, "
                           f"and {len(missing) - 1} more pairs")
    return "\n".join(out) + "\n", sum(overlap.values())


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: mim_overlap.py EXTRACTED.spice CORRECTED.spice")
    source, target = map(Path, sys.argv[1:])
    try:
        text, removed = correct(source.read_text())
    except OSError as error:
        sys.exit(f"mim_overlap: {source}: {error.strerror}")
    except OverlapError as error:
        sys.exit(f"mim_overlap: {source}: {error}")
    target.write_text(text)
    print(f"{source}: {removed * 1e15:.1f} fF of MIM overlap taken out")


if __name__ == "__main__":
    main()
