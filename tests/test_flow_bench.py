import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)

FlowError = flow_run.FlowError


def session(corner, setup, hold):
    return (f"[INFO ODB-0227] LEF file: sky130_fd_sc_hd_merged.lef\n"
            f"corner {corner}\n"
            f"worst slack max {setup}\n"
            f"worst slack min {hold}\n"
            f"Startpoint: lfsr[0]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)\n")


# SLACK

def test_slow_then_fast():
    text = session("slow", "0.1234", "0.4100") + session("fast", "0.9000", "0.0520")
    assert flow_run.parse_slacks(text) == (0.1234, 0.0520)


def test_fast_then_slow():
    text = session("fast", "0.9000", "0.0520") + session("slow", "0.1234", "0.4100")
    assert flow_run.parse_slacks(text) == (0.1234, 0.0520)


def test_negative_setup_is_the_worst():
    text = session("fast", "0.3100", "-0.0070") + session("slow", "-0.0420", "0.2500")
    assert flow_run.parse_slacks(text) == (-0.0420, -0.0070)


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="fast"):
        flow_run.parse_slacks(session("slow", "0.1234", "0.4100"))


def test_missing_hold_line_fails():
    text = session("slow", "0.1234", "0.4100") + "corner fast\nworst slack max 0.9000\n"
    with pytest.raises(FlowError, match="min slack for the fast"):
        flow_run.parse_slacks(text)


@pytest.mark.parametrize("value", ["0.12.3", "INF", "-nan", "0,123", ""])
def test_garbled_slack_fails(value):
    text = session("slow", value, "0.4100") + session("fast", "0.9000", "0.0520")
    with pytest.raises(FlowError):
        flow_run.parse_slacks(text)


def test_repeated_corner_fails():
    text = session("slow", "0.1234", "0.4100") + session("slow", "0.2000", "0.3000")
    with pytest.raises(FlowError, match="twice"):
        flow_run.parse_slacks(text)


def test_check_setup_warning_fails():
    text = (session("slow", "0.1234", "0.4100") + "Warning: There are 8 unclocked register/latch pins.\n"
            + session("fast", "0.9000", "0.0520"))
    with pytest.raises(FlowError, match="unclocked"):
        flow_run.parse_slacks(text)


# CONSTRAINTS AS READ

def test_period_and_derate_from_written_sdc():
    period, derate = flow_run.parse_sdc((CASES / "flow_written.sdc").read_text())
    assert period == 1.8182
    assert derate == 5


def test_derate_on_cells_only_fails():
    text = ("create_clock -name clk -period 1.8182 [get_ports {clk}]\n"
            "set_timing_derate -cell_delay -early 0.9500\n"
            "set_timing_derate -cell_delay -late 1.0500\n")
    with pytest.raises(FlowError, match="net delays"):
        flow_run.parse_sdc(text)


def test_smallest_derate_is_reported():
    text = ("create_clock -name clk -period 1.8182 [get_ports {clk}]\n"
            "set_timing_derate -early 0.9700\n"
            "set_timing_derate -late 1.0500\n")
    assert flow_run.parse_sdc(text) == (1.8182, 3)


def test_derate_on_named_cells_covers_nothing():
    text = ("create_clock -name clk -period 1.8182 [get_ports {clk}]\n"
            "set_timing_derate -early 0.9500\n"
            "set_timing_derate -late 1.0500\n"
            "set_timing_derate -cell_delay -early 0.9800 [get_cells {_412_}]\n")
    assert flow_run.parse_sdc(text) == (1.8182, 2)
    with pytest.raises(FlowError, match="late"):
        flow_run.parse_sdc(text.replace("set_timing_derate -late 1.0500\n", ""))


def test_missing_clock_fails():
    with pytest.raises(FlowError, match="one clock"):
        flow_run.parse_sdc("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")


# ROUTING

def test_violations_from_last_iteration():
    assert flow_run.parse_violations((CASES / "flow_route.log").read_text()) == 0


def test_missing_violation_count_fails():
    text = "\n".join(line for line in (CASES / "flow_route.log").read_text().splitlines()
                     if "Number of violations" not in line)
    with pytest.raises(FlowError, match="no violation count"):
        flow_run.parse_violations(text)


def test_unfinished_routing_fails():
    text = "\n".join(line for line in (CASES / "flow_route.log").read_text().splitlines()
                     if "Complete detail routing" not in line)
    with pytest.raises(FlowError, match="completed"):
        flow_run.parse_violations(text)


def test_garbled_violation_count_fails():
    text = (CASES / "flow_route.log").read_text() + "[INFO DRT-0199]   Number of violations = 1x.\n"
    with pytest.raises(FlowError):
        flow_run.parse_violations(text)


# BENCH

def test_bench_reads_every_figure():
    text = ("period_ns = 1.8182\nderate_pct = 5\nsetup_slack_ns = -0.0420\n"
            "hold_slack_ns = 0.0520\nroute_violations = 0\n")
    assert flow_bench.read_figures(text) == {
        "period_ns": "1.8182", "derate_pct": "5", "setup_slack_ns": "-0.0420",
        "hold_slack_ns": "0.0520", "route_violations": "0"}
