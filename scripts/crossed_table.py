#!/usr/bin/env python3
"""Table of the figures that each bench printed at the crossed points, from the output.txt of each folder."""
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.+)$")
FIGURES = {
    "range": ["fmax_ghz", "fmin_ghz", "min_swing_v"],
    "startup": ["div_ratio", "swing_v", "start_ns", "hold_margin_ns"],
    "reenable": ["reset_ns", "hold_margin_ns"],
    "divider": ["div_ratio", "duty_pct"],
    "codestep": ["settle_mhz"],
}


def figures_of(folder, bench):
    """{corner: {figure: value}} from the summary lines that signoff sim prints for one bench, over its groups."""
    found = {}
    paths = sorted(folder.glob("*/output.txt"))
    if not paths:
        raise ValueError(f"{folder}: no output.txt")
    lines = [(path, line) for path in paths for line in path.read_text().splitlines()]
    for path, line in lines:
        match = LINE.match(line)
        if not match or match[1] != bench:
            continue
        values = {}
        if not re.match(r"\w+=", match[3]):
            found[match[2]] = {"failed": match[3]}  # a run that printed no figures, recorded as a failure
            continue
        for pair in match[3].split(", "):
            name, _, value = pair.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                raise ValueError(f"{path}: {pair!r} is not a figure") from None
        found[match[2]] = values
    if not found:
        raise ValueError(f"{folder}: no line of bench {bench}")
    return found


def table(folder, benches=tuple(FIGURES)):
    corners, columns, rows, failed = [], [], {}, {}
    for bench in benches:
        names = FIGURES[bench]
        found = figures_of(folder / bench, bench)
        for corner, values in found.items():
            if "failed" in values:
                failed.setdefault(corner, {})[bench] = "run failed"
            if corner not in corners:
                corners.append(corner)
            for name in names:
                rows.setdefault(corner, {})[f"{bench}.{name}"] = values.get(name)
        columns += [f"{bench}.{name}" for name in names]
    lines = ["| Corner | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for corner in corners:
        cells = [failed.get(corner, {}).get(column.split(".")[0], "") if rows[corner].get(column) is None
                 else f"{rows[corner][column]:.5g}" for column in columns]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 2 or any(bench not in FIGURES for bench in sys.argv[2:]):
        sys.exit(f"usage: crossed_table.py RESULTS_FOLDER [{' '.join(FIGURES)}]")
    try:
        sys.stdout.write(table(Path(sys.argv[1]), sys.argv[2:] or tuple(FIGURES)))
    except (OSError, ValueError) as error:
        sys.exit(f"crossed_table: {error}")
