import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import scale_wiring as sw  # noqa: E402

NETLIST = """.subckt cell tankp tankn vss
X0 tankp g vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 tankp vss 2e-15
Cw1 g tankn 1e-15
Cw2 g vss 4e-15
.ends cell
"""


def values(text):
    return {line.split()[0]: float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}


@pytest.mark.parametrize("factor", [0.85, 1.3])
def test_only_the_named_nets_scale(factor):
    text, touched = sw.scale(NETLIST, ["tankp", "tankn"], factor)
    assert touched == 2
    assert values(text) == pytest.approx({"Cw0": 2e-15 * factor, "Cw1": 1e-15 * factor, "Cw2": 4e-15})
    assert "X0 tankp g vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in text


def test_unknown_net_fails():
    with pytest.raises(sw.ScaleError):
        sw.scale(NETLIST, ["nonet"], 1.3)


@pytest.mark.parametrize("line", ["Cw9 tankp vss 2f", "Cw9 tankp 2e-15", "Cw9 tankp vss x"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(sw.ScaleError):
        sw.scale(NETLIST.replace(".ends", line + "\n.ends"), ["tankp"], 1.3)


def test_bad_factor_fails():
    with pytest.raises(sw.ScaleError):
        sw.scale(NETLIST, ["tankp"], 0)


def test_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "scale_wiring.py"), str(tmp_path / "none"),
                           str(tmp_path / "out"), "1.3", "tankp"], capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "out").exists()
