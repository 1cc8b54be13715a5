import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import mim_overlap as mo  # noqa: E402

NETLIST = """.subckt cell tankp a b vss
X0 tankp a sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X1 tankp a sky130_fd_pr__cap_mim_m3_1 l=10 w=5
X2 b vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X4 a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Cw0 a tankp 1e-14
Cw1 vss b 4e-14
Cw2 tankp vss 2e-15
.ends cell
"""


def values(text):
    return {line.split()[0]: float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}


def test_overlap_comes_off_each_pair():
    text, removed = mo.correct(NETLIST)
    assert values(text) == pytest.approx({"Cw0": 1e-14 - 84.03e-18 * (36 + 50),
                                          "Cw1": 4e-14 - 84.03e-18 * 400, "Cw2": 2e-15})
    assert removed == pytest.approx(84.03e-18 * 486)
    assert "X4 a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15" in text


def test_overlap_larger_than_the_wiring_fails():
    with pytest.raises(mo.OverlapError):
        mo.correct(NETLIST.replace("Cw0 a tankp 1e-14", "Cw0 a tankp 5e-15"))


def test_missing_wiring_capacitor_fails():
    with pytest.raises(mo.OverlapError):
        mo.correct(NETLIST.replace("Cw1 vss b 4e-14\n", ""))


@pytest.mark.parametrize("old, new", [("l=20 w=20", "l=20"), ("l=6 w=6\nX1", "l=6 w=6 m=2\nX1"), ("Cw1 vss b 4e-14", "Cw1 vss b 4f")])
def test_garbled_input_fails(old, new):
    with pytest.raises(mo.OverlapError):
        mo.correct(NETLIST.replace(old, new, 1))


def test_netlist_without_mim_fails():
    with pytest.raises(mo.OverlapError):
        mo.correct(".subckt cell a\nCw0 a vss 1e-15\n.ends cell\n")


def test_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "mim_overlap.py"), str(tmp_path / "none"),
                           str(tmp_path / "out")], capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "out").exists()
