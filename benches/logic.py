#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = (ROOT / "model" / "wl_vco_model.sv", ROOT / "rtl" / "wl_cal.sv")


class Bench(NamedTuple):
    name: str
    source: Path
    max_ref_cycles: int  # 400 ns each; the testbench stops itself past this
    figures: tuple


# tb_logic needs about 415 reference cycles and tb_reset about 35.
BENCHES = (
    Bench("tb_logic", ROOT / "benches" / "logic" / "tb_logic.sv", 1000, ("failures", "cases")),
    Bench("tb_reset", ROOT / "benches" / "logic" / "tb_reset.sv", 100, ("reset_unknowns",)),
)
REPORTED = ("failures", "reset_unknowns")


class BenchError(Exception):
    pass


# SUMMARY PARSING

def parse_figures(text, names):
    """The value of each 'name = N' line in text; a name missing, repeated or not followed by a count is an error."""
    figures = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
        if not lines:
            raise BenchError(f"no '{name} = N' line")
        if len(lines) > 1:
            raise BenchError(f"{len(lines)} '{name}' lines")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not match:
            raise BenchError(f"garbled summary line {lines[0]!r}")
        figures[name] = int(match.group(1))
    return figures


def summarise(text):
    """Figures of both benches from their joined output, in either order."""
    figures = parse_figures(text, ("failures", "cases", "reset_unknowns"))
    misses = len(re.findall(r"^miss: ", text, re.M))
    if figures["cases"] == 0:
        raise BenchError("tb_logic ran no cases")
    if misses != figures["failures"] or figures["failures"] > figures["cases"]:
        raise BenchError(f"{misses} miss lines for failures = {figures['failures']} of {figures['cases']} cases")
    return figures


# RUNS

def echo(name, text):
    for line in text.splitlines():
        print(f"{name}: {line}", flush=True)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_bench(bench, folder):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    for source in (bench.source, *MODEL_SOURCES):
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    image = folder / f"{bench.name}.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(
        [iverilog, "-g2012", "-s", bench.name, "-o", str(image), str(bench.source), *map(str, MODEL_SOURCES)],
        capture_output=True, text=True, cwd=folder,
    )
    echo(bench.name, compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{bench.name} did not compile (iverilog exit {compiled.returncode})")

    result = subprocess.run(
        [vvp, "-n", str(image), f"+max_ref_cycles={bench.max_ref_cycles}"],
        capture_output=True, text=True, cwd=folder,
    )
    echo(bench.name, result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{bench.name} ended with exit {result.returncode}")
    try:
        parse_figures(result.stdout, bench.figures)
    except BenchError as error:
        raise BenchError(f"{bench.name}: {error}") from None
    return result.stdout


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
            folder.mkdir(parents=True, exist_ok=True)
            outputs = [run_bench(bench, folder) for bench in BENCHES]
        else:
            with tempfile.TemporaryDirectory(prefix="logic-") as name:
                outputs = [run_bench(bench, Path(name)) for bench in BENCHES]
        figures = summarise("\n".join(outputs))
    except BenchError as error:
        sys.exit(f"logic: {error}")

    for name in REPORTED:
        print(f"{name} = {figures[name]}")
    print(f"cases = {figures['cases']}")


if __name__ == "__main__":
    main()
