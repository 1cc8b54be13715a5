import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


def require_tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def require_file(path):
    assert path.is_file(), f"{path} is missing"
    return path


def printed_values(text, names):
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        if name in names:
            values[name] = int(round(float(value)))
    return values


def test_wl_cal_testbench():
    iverilog = require_tool("iverilog")
    vvp = require_tool("vvp")
    sources = [
        require_file(ROOT / "tests" / "rtl" / "tb_wl_cal.sv"),
        require_file(ROOT / "rtl" / "wl_cal.sv"),
    ]

    # BUILD
    work = BUILD / "rtl"
    work.mkdir(parents=True, exist_ok=True)
    image = work / "tb_wl_cal.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(
        [iverilog, "-g2012", "-o", str(image), *map(str, sources)],
        capture_output=True, text=True, timeout=300,
    )
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    require_file(image)

    # RUN
    result = subprocess.run(
        [vvp, "-n", str(image)],
        capture_output=True, text=True, timeout=900, cwd=work,
    )
    print(result.stdout)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert summary, "no summary line:\n" + result.stdout + result.stderr
    passed, failed = map(int, summary[-1])
    assert failed == 0, result.stdout
    assert passed > 0
    assert "FAIL" not in result.stdout
    assert result.returncode == 0, result.stderr


def test_cosim_smoke():
    make = require_tool("make")
    ngspice = require_tool("ngspice")
    require_tool("verilator")
    deck = require_file(ROOT / "tests" / "cases" / "cosim_smoke.sp")
    require_file(ROOT / "mk" / "rtl.mk")

    # LIBRARY
    built = subprocess.run(
        [make, "-f", "mk/rtl.mk", "cosim"],
        capture_output=True, text=True, timeout=1200, cwd=ROOT,
    )
    assert built.returncode == 0, built.stdout + built.stderr
    require_file(BUILD / "cosim" / "wl_cal_cosim.so")

    # SIMULATION
    # The deck names the library by a path relative to the repository root.
    result = subprocess.run(
        [ngspice, "-b", str(deck.relative_to(ROOT))],
        capture_output=True, text=True, timeout=600, cwd=ROOT,
    )
    print(result.stdout)
    values = printed_values(result.stdout, {"code_msb", "code", "done"})
    assert values.get("code_msb") == 24, result.stdout + result.stderr
    assert values.get("code") == 31, result.stdout + result.stderr
    assert values.get("done") == 1, result.stdout + result.stderr
