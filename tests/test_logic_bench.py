import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

LOGIC_TEXT = (CASES / "logic_output.txt").read_text()
RESET_TEXT = (CASES / "reset_output.txt").read_text()


def joined(logic_text=LOGIC_TEXT, reset_text=RESET_TEXT):
    return logic_text + "\n" + reset_text


# SUMMARY PARSING

@pytest.mark.parametrize("text", [LOGIC_TEXT + "\n" + RESET_TEXT, RESET_TEXT + "\n" + LOGIC_TEXT])
def test_summary_in_either_order(text):
    assert logic.summarise(text) == {"failures": 1, "cases": 3, "reset_unknowns": 2}


@pytest.mark.parametrize("line", ["failures = 1\n", "cases = 3\n"])
def test_logic_summary_missing(line):
    with pytest.raises(logic.BenchError, match="no '"):
        logic.summarise(joined(logic_text=LOGIC_TEXT.replace(line, "")))


def test_reset_summary_missing():
    with pytest.raises(logic.BenchError, match="no 'reset_unknowns"):
        logic.summarise(joined(reset_text=RESET_TEXT.replace("reset_unknowns = 2\n", "")))


def test_empty_output():
    with pytest.raises(logic.BenchError):
        logic.summarise("")


@pytest.mark.parametrize("garbled", ["failures = one", "failures = 1x", "failures =", "failures: 1",
                                     "failures = -1", "failures=1", "failures = 1 of 3"])
def test_garbled_failures_line(garbled):
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.summarise(joined(logic_text=LOGIC_TEXT.replace("failures = 1", garbled)))


@pytest.mark.parametrize("garbled", ["reset_unknowns = x", "reset_unknowns = 2.5", "reset_unknowns = "])
def test_garbled_reset_line(garbled):
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.summarise(joined(reset_text=RESET_TEXT.replace("reset_unknowns = 2", garbled)))


def test_repeated_summary_line():
    with pytest.raises(logic.BenchError, match="2 'failures' lines"):
        logic.summarise(joined() + "failures = 0\n")


def test_failures_must_match_miss_lines():
    with pytest.raises(logic.BenchError, match="miss lines"):
        logic.summarise(joined(logic_text=LOGIC_TEXT.replace("failures = 1", "failures = 0")))


def test_no_cases():
    text = LOGIC_TEXT.replace("cases = 3", "cases = 0").replace("failures = 1", "failures = 0")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("miss:"))
    with pytest.raises(logic.BenchError, match="no cases"):
        logic.summarise(joined(logic_text=text))


# RUNS

def fake_tools(monkeypatch, vvp_code, vvp_output):
    """iverilog writes its image and succeeds; vvp ends with vvp_code after printing vvp_output."""
    def run(command, **_):
        if command[0] == "iverilog":
            Path(command[command.index("-o") + 1]).write_text("image")
            return subprocess.CompletedProcess(command, 0, "", "")
        return subprocess.CompletedProcess(command, vvp_code, vvp_output, "")

    monkeypatch.setattr(logic.shutil, "which", lambda name: name)
    monkeypatch.setattr(logic.subprocess, "run", run)


def test_nonzero_exit_fails_despite_summary(monkeypatch, tmp_path):
    fake_tools(monkeypatch, 1, LOGIC_TEXT)
    with pytest.raises(logic.BenchError, match="exit 1"):
        logic.run_bench(logic.BENCHES[0], tmp_path)


def test_run_without_summary_fails(monkeypatch, tmp_path):
    fake_tools(monkeypatch, 0, LOGIC_TEXT.split("failures")[0])
    with pytest.raises(logic.BenchError, match="tb_logic: no 'failures"):
        logic.run_bench(logic.BENCHES[0], tmp_path)


def test_failed_compile_fails(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    broken = logic.Bench("tb_logic", CASES / "logic_syntax_error.sv", 10, ("failures",))
    with pytest.raises(logic.BenchError, match="did not compile"):
        logic.run_bench(broken, tmp_path)


def test_missing_tool_prints_no_figures(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "work"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
    assert not re.search(r"^\w+ = \d+$", result.stdout, re.M)


# END TO END

def test_logic_bench_runs(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")],
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    print(result.stdout)
    failures = re.findall(r"^failures = (\d+)$", result.stdout, re.M)
    unknowns = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.M)
    assert len(failures) == 1 and len(unknowns) == 1, result.stdout + result.stderr
    assert result.returncode == (1 if int(failures[0]) or int(unknowns[0]) else 0), result.stderr
