#!/usr/bin/env python3
"""Scale the extracted wiring capacitance of chosen nets, for the spread between extraction styles.

Every capacitor line with one of the nets on either side is multiplied by the
factor. Devices and every other line are kept as they are.
"""
import argparse
import sys
from pathlib import Path


class ScaleError(Exception):
    pass


def scale(text, nets, factor):
    if not factor > 0:
        raise ScaleError(f"factor {factor} must be positive")
    nets = set(nets)
    out, touched = [], 0
    for number, line in enumerate(text.splitlines(), 1):
        if line[:1] in ("C", "c"):
            fields = line.split()
            if len(fields) != 4:
                raise ScaleError(f"line {number}: a capacitor needs two nets and a value, {line!r}")
            try:
                value = float(fields[3])
            except ValueError:
                raise ScaleError(f"line {number}: {fields[3]!r} is not a plain number") from None
            if nets & set(fields[1:3]):
                fields[3] = f"{value * factor:.6g}"
                touched += 1
            line = " ".join(fields)
        out.append(line)
    if not touched:
        raise ScaleError(f"no capacitor on {', '.join(sorted(nets))}")
    return "\n".join(out) + "\n", touched


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("factor", type=float)
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args()
    try:
        text, touched = scale(args.source.read_text(), args.nets, args.factor)
    except OSError as error:
        sys.exit(f"scale_wiring: {args.source}: {error.strerror}")
    except ScaleError as error:
        sys.exit(f"scale_wiring: {args.source}: {error}")
    args.target.write_text(text)
    print(f"{args.source}: {touched} capacitors on {' '.join(args.nets)} scaled by {args.factor}")


if __name__ == "__main__":
    main()
