#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("period_ns", "derate_pct", "setup_slack_ns", "hold_slack_ns", "route_violations")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match and match[1] in FIGURES:
            figures[match[1]] = match[2]
    return figures


def main():
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], cwd=ROOT,
                            stdout=subprocess.PIPE, text=True)
    if result.returncode != 0:
        print(f"flow/run.py exited with {result.returncode}", file=sys.stderr)
        return result.returncode
    figures = read_figures(result.stdout)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        print(f"flow/run.py printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
