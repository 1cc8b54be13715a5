#!/usr/bin/env python3
"""Fold parallel copies of one device in an extracted netlist into one line with m.

Magic writes a line for every drawn gate, finger and plate, so the drawn core's
350 accumulation-capacitor fingers simulate as 350 instances. Copies with the
same model, the same nets (drain and source in either order) and the same
sizes are one device in ngspice with m set, and their junction areas and
perimeters are averaged, so every junction capacitance is kept.

Only the kit's MOS devices and MIM capacitors are folded, because ngspice
applies an instance's m to them. The fixed-width poly resistors
(res_high_po_0p35 and the like) are a subcircuit inside a subcircuit, and an
instance's m does not reach the resistor: sixteen parallel copies folded into
m=16 simulated as one (tt, 1 V across l = 115 um: the same 8.67 uA with and
without m). Their copies stay as lines of their own.
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
FOLDS = re.compile(r"sky130_fd_pr__([np]fet_|cap_mim_m3_)")  # models that take an instance's m
JUNCTIONS = {"ad": "as", "pd": "ps"}  # drain side, source side


class FoldError(Exception):
    pass


def parse_device(line, number):
    """Instance name, nets, model and parameters of one X line."""
    fields = line.split()
    parameters = {}
    while fields and "=" in fields[-1]:
        key, value = fields.pop().split("=", 1)
        if not key or not value or key.lower() in parameters:
            raise FoldError(f"line {number}: bad parameter in {line!r}")
        parameters[key.lower()] = value
    if len(fields) < 3:
        raise FoldError(f"line {number}: no nets or model in {line!r}")
    name, *nets, model = fields
    if "m" in parameters or "mult" in parameters:
        raise FoldError(f"line {number}: already multiplied, {line!r}")
    return name, nets, model, parameters


def number_of(text, number):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", text)
    try:
        return float(match[1]) * scale.get(match[2], 1.0)
    except (TypeError, ValueError):
        raise FoldError(f"line {number}: {text!r} is not a number") from None


def canonical(nets, model, parameters, number):
    """Key that parallel copies share, and the device's junction values in that order."""
    junctions = {}
    if MOS.match(model):
        if len(nets) != 4:
            raise FoldError(f"line {number}: a MOS needs four nets, not {len(nets)}")
        for key in ("ad", "as", "pd", "ps"):
            junctions[key] = number_of(parameters.get(key, "0"), number)
        drain, gate, source, body = nets
        if source < drain:
            drain, source = source, drain
            for drain_key, source_key in JUNCTIONS.items():
                junctions[drain_key], junctions[source_key] = junctions[source_key], junctions[drain_key]
        nets = [drain, gate, source, body]
    sizes = tuple(sorted((key, value) for key, value in parameters.items() if key not in junctions))
    return (model, tuple(nets), sizes), junctions


def fold(text):
    lines = text.splitlines()
    groups = {}
    order = []
    for number, line in enumerate(lines, 1):
        if not line[:1] in ("X", "x"):
            order.append(line)
            continue
        name, nets, model, parameters = parse_device(line, number)
        if not FOLDS.match(model):
            order.append(line)
            continue
        key, junctions = canonical(nets, model, parameters, number)
        if key not in groups:
            groups[key] = {"name": name, "junctions": [], "count": 0}
            order.append(key)
        groups[key]["count"] += 1
        groups[key]["junctions"].append(junctions)
    if not any(isinstance(entry, tuple) for entry in order):
        raise FoldError("no devices in the netlist")

    out = []
    for entry in order:
        if not isinstance(entry, tuple):
            out.append(entry)
            continue
        group = groups[entry]
        model, nets, sizes = entry
        fields = [group["name"], *nets, model, *(f"{key}={value}" for key, value in sizes)]
        count = group["count"]
        for key in ("ad", "as", "pd", "ps"):
            if key in group["junctions"][0]:
                mean = sum(junction[key] for junction in group["junctions"]) / count
                fields.append(f"{key}={mean:.9g}")
        if count > 1:
            fields.append(f"m={count}")
        out.append(" ".join(fields))
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: fold_parallel.py EXTRACTED.spice FOLDED.spice")
    source, target = map(Path, sys.argv[1:])
    try:
        text = source.read_text()
        folded = fold(text)
    except OSError as error:
        sys.exit(f"fold_parallel: {source}: {error.strerror}")
    except FoldError as error:
        sys.exit(f"fold_parallel: {source}: {error}")
    target.write_text(folded)
    before = sum(1 for line in text.splitlines() if line[:1] in ("X", "x"))
    after = sum(1 for line in folded.splitlines() if line[:1] in ("X", "x"))
    print(f"{source}: {before} device lines folded into {after}")


if __name__ == "__main__":
    main()
