#!/usr/bin/env python3
import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "wl_cal"
PLATFORM = "sky130hd"
CONFIG = ROOT / "flow" / DESIGN / "config.mk"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
THREADS = 2

NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")
CORNER_LINE = re.compile(r"corner (\S+)")
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")
SETUP_WARNING = re.compile(r"Warning: There (?:is|are) \d+ .*", re.M)
VIOLATION_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S*?)\.?$", re.M)
DERATE_SLOTS = [(kind, path, side) for kind in ("cell_delay", "net_delay")
                for path in ("clock", "data") for side in ("early", "late")]


class FlowError(Exception):
    pass


def number(text, what):
    if not NUMBER.fullmatch(text):
        raise FlowError(f"{what}: '{text}' is not a number")
    return float(text)


# REPORT PARSING

def parse_slacks(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, from the STA sessions' logs.

    Each session prints 'corner NAME' and then OpenSTA's 'worst slack max X'
    and 'worst slack min Y'. A warning of check_setup (unclocked registers,
    unconstrained endpoints, loops) fails, since the slack would leave those out.
    """
    found = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        match = CORNER_LINE.fullmatch(line)
        if match:
            corner = match[1]
            if corner in found:
                raise FlowError(f"corner {corner} is reported twice")
            found[corner] = {}
            continue
        if not line.startswith("worst slack"):
            continue
        match = SLACK_LINE.fullmatch(line)
        if not match:
            raise FlowError(f"unparsed slack line: '{line}'")
        if corner is None:
            raise FlowError(f"slack line before any corner: '{line}'")
        side = match[1]
        if side in found[corner]:
            raise FlowError(f"{corner}: worst {side} slack is reported twice")
        found[corner][side] = number(match[2], f"{corner} worst {side} slack")

    warnings = SETUP_WARNING.findall(text)
    if warnings:
        raise FlowError(f"check_setup: {warnings[0]}")
    for corner in corners:
        for side in ("max", "min"):
            if side not in found.get(corner, {}):
                raise FlowError(f"no worst {side} slack for the {corner} corner")
    setup = min(found[corner]["max"] for corner in corners)
    hold = min(found[corner]["min"] for corner in corners)
    return setup, hold


def parse_sdc(text):
    """Clock period and on-chip variation derate (percent) from write_sdc's output."""
    periods = []
    covered = set()
    factors = []
    for line in text.replace("\\\n", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "create_clock":
            if "-period" not in words[:-1]:
                raise FlowError(f"create_clock without a period: '{line}'")
            periods.append(number(words[words.index("-period") + 1], "clock period"))
        elif words[0] == "set_timing_derate":
            factor, slots = parse_derate(line)
            if slots:
                factors.append(factor)
                covered |= slots

    if len(periods) != 1:
        raise FlowError(f"expected one clock in the SDC as read, found {len(periods)}")
    for kind, path, side in DERATE_SLOTS:
        if (kind, path, side) not in covered:
            raise FlowError(f"the SDC as read has no {side} derate on {path} {kind.replace('_', ' ')}s")
    percent = min(abs(factor - 1) * 100 for factor in factors)
    return periods[0], round(percent, 6)


def parse_derate(line):
    """The factor of one set_timing_derate and the slots of DERATE_SLOTS it covers.

    A derate on named cells or instances covers no slot of the design, but still
    counts towards the smallest derate.
    """
    words = shlex.split(line.replace("[", " [ ").replace("]", " ] "))
    factor = None
    flags = set()
    named = False
    for word in words[1:]:
        if word.startswith("-"):
            flags.add(word[1:])
        elif word in ("[", "]") or not NUMBER.fullmatch(word):
            named = True
        elif factor is None:
            factor = number(word, "derate")
        else:
            raise FlowError(f"unparsed derate: '{line}'")
    if factor is None:
        raise FlowError(f"derate without a factor: '{line}'")
    sides = flags & {"early", "late"}
    if len(sides) != 1:
        raise FlowError(f"derate neither early nor late: '{line}'")
    kinds = flags & {"cell_delay", "net_delay", "cell_check"} or {"cell_delay", "net_delay"}
    paths = flags & {"clock", "data"} or {"clock", "data"}
    slots = {slot for slot in DERATE_SLOTS if slot[0] in kinds and slot[1] in paths and slot[2] in sides}
    if named and slots:
        return factor, {("named",) + slot for slot in slots}
    return factor, slots


def parse_violations(text):
    """Violations left by the detailed router's last iteration."""
    if "Complete detail routing" not in text:
        raise FlowError("the route log does not show detailed routing completed")
    counts = VIOLATION_LINE.findall(text)
    if not counts:
        raise FlowError("the route log has no violation count")
    last = counts[-1]
    if not last.isdigit():
        raise FlowError(f"violation count: '{last}' is not a count")
    return int(last)


# FLOW

def check_environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the PATH")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")
    return flow_home


def make(flow_home, work, *targets, log=None):
    command = ["make", "-C", str(flow_home), "--no-print-directory", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets]
    if log is None:
        return subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as output:
        return subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, text=True)


def flow_variable(flow_home, work, name):
    result = make(flow_home, work, f"print-{name}")
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: "):
            value = line[len(name) + 2:].split()
            if result.returncode == 0 and value:
                return value
    raise FlowError(f"the flow does not give {name}")


def tail(path, lines=30):
    text = Path(path).read_text(errors="replace").splitlines() if Path(path).exists() else []
    return "\n".join(text[-lines:])


def run_flow(flow_home, work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    report = work / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"
    sdc = work / "results" / PLATFORM / DESIGN / "base" / "6_final.sdc"
    result = make(flow_home, work, str(report), str(sdc), log=log)
    if result.returncode != 0:
        raise FlowError(f"ORFS stopped with exit {result.returncode}, see {log}:\n{tail(log)}")


def run_sta(flow_home, work):
    results = work / "results" / PLATFORM / DESIGN / "base"
    inputs = {"WL_CAL_ODB": results / "6_final.odb", "WL_CAL_FINAL_SDC": results / "6_final.sdc",
              "WL_CAL_SPEF": results / "6_final.spef"}
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    sta = work / "sta"
    sta.mkdir(exist_ok=True)
    logs = []
    sdcs = []
    for corner in CORNERS:
        libraries = flow_variable(flow_home, work, f"{corner.upper()}_LIB_FILES")
        env = dict(os.environ, **{name: str(path) for name, path in inputs.items()},
                   WL_CAL_CORNER=corner, WL_CAL_LIBS=" ".join(libraries),
                   WL_CAL_SDC_BACK=str(sta / f"{corner}.sdc"))
        log = sta / f"{corner}.log"
        with open(log, "w") as output:
            result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS),
                                     str(STA_SCRIPT)], stdout=output, stderr=subprocess.STDOUT, env=env)
        if result.returncode != 0:
            raise FlowError(f"OpenSTA at the {corner} corner stopped with exit {result.returncode}, "
                            f"see {log}:\n{tail(log)}")
        logs.append(log.read_text())
        sdcs.append(parse_sdc((sta / f"{corner}.sdc").read_text()))
    if len(set(sdcs)) != 1:
        raise FlowError(f"the corners read different constraints: {dict(zip(CORNERS, sdcs))}")
    return sdcs[0], parse_slacks("\n".join(logs))


def figures(work, reuse=False):
    flow_home = check_environment()
    if not reuse:
        run_flow(flow_home, work)
    (period, derate), (setup, hold) = run_sta(flow_home, work)
    route_log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"the flow left no {route_log}")
    violations = parse_violations(route_log.read_text(errors="replace"))
    return {"period_ns": f"{period:g}", "derate_pct": f"{derate:g}", "setup_slack_ns": f"{setup:.4f}",
            "hold_slack_ns": f"{hold:.4f}", "route_violations": str(violations)}


def main():
    parser = argparse.ArgumentParser(description=f"ORFS place and route of {DESIGN} on {PLATFORM}")
    parser.add_argument("--reuse", action="store_true", help="time the last run again without running the flow")
    args = parser.parse_args()
    try:
        values = figures(WORK, args.reuse)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
