import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import fold_parallel as fp  # noqa: E402

NETLIST = """* extracted
.subckt cell a b c vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=10 as=0 ps=0 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5k pd=2 as=0 ps=0 w=2 l=0.15
X3 a c b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.15
X5 a vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 a vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 a c vss sky130_fd_pr__res_high_po_0p35 l=10
X8 a c vss sky130_fd_pr__res_high_po_0p35 l=10
C0 a vss 1.5f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_parallel_fingers_fold_with_their_junctions():
    folded = devices(fp.fold(NETLIST))
    first = params(folded[0])
    assert folded[0][:6] == ["X0", "a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert first["m"] == "3"
    # X1 has drain and source the other way round, so its ad is a's side
    assert float(first["ad"]) == pytest.approx((1 + 0 + 500) / 3)
    assert float(first["as"]) == pytest.approx((3 + 5 + 0) / 3)
    assert float(first["pd"]) == pytest.approx((4 + 0 + 2) / 3)
    assert float(first["ps"]) == pytest.approx((8 + 10 + 0) / 3)


def test_other_gate_or_size_stays_apart():
    folded = devices(fp.fold(NETLIST))
    names = [fields[0] for fields in folded]
    assert names == ["X0", "X3", "X4", "X5", "X7", "X8"]
    assert "m" not in params(folded[1]) and "m" not in params(folded[2])
    assert params(folded[3])["m"] == "2"


def test_parallel_resistors_stay_apart_since_m_does_not_reach_them():
    folded = devices(fp.fold(NETLIST))
    resistors = [fields for fields in folded if fields[4] == "sky130_fd_pr__res_high_po_0p35"]
    assert [fields[0] for fields in resistors] == ["X7", "X8"]
    assert all("m" not in params(fields) for fields in resistors)


def test_other_lines_kept_in_order():
    lines = fp.fold(NETLIST).splitlines()
    assert lines[0] == "* extracted" and lines[1].startswith(".subckt cell")
    assert "C0 a vss 1.5f" in lines and lines[-1] == ".ends cell"


@pytest.mark.parametrize("line", [
    "X9 a g b vss sky130_fd_pr__nfet_01v8 ad=1x w=2 l=0.15",
    "X9 a g sky130_fd_pr__nfet_01v8 ad=1 w=2 l=0.15",
    "X9 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4",
    "X9 a g b vss sky130_fd_pr__nfet_01v8 w= l=0.15",
])
def test_garbled_device_fails(line):
    with pytest.raises(fp.FoldError):
        fp.fold(NETLIST.replace(".ends cell", line + "\n.ends cell"))


def test_netlist_without_devices_fails():
    with pytest.raises(fp.FoldError):
        fp.fold("* nothing\n.subckt cell a\n.ends cell\n")


def test_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "fold_parallel.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()
