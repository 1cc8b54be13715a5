import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402

VDD = 1.8
CARRIER = 1.8e9
AMPLITUDE = 0.6
DENSITY = 10e-12

# By hand: C = 1 / ((2 pi 1.8 GHz)^2 3 nH) = 2.6060 pF, and
# 4 C^2 A^2 (2 pi 400 kHz)^2 = 4 (2.6060p)^2 0.36 (2.5133e6)^2 = 6.1772e-11 A^2/Hz,
# so L = 10 log10(1e-22 / 6.1772e-11) = -117.908 dBc/Hz.
HAND_DBC = -117.908
SIX_DB = 20 * math.log10(2)


# PHASE_NOISE_DBC

def test_phase_noise_known_answer():
    assert post.phase_noise_dbc(DENSITY, CARRIER, AMPLITUDE) == pytest.approx(HAND_DBC, abs=0.002)


@pytest.mark.parametrize("change, shift", [
    pytest.param({"noise_density": 2 * DENSITY}, SIX_DB, id="density-doubled"),
    pytest.param({"amplitude": 2 * AMPLITUDE}, -SIX_DB, id="amplitude-doubled"),
    pytest.param({"offset": 800e3}, -SIX_DB, id="offset-doubled"),
    pytest.param({"carrier": 2 * CARRIER}, 2 * SIX_DB, id="carrier-doubled"),
    pytest.param({"inductance": 6e-9}, SIX_DB, id="inductance-doubled"),
])
def test_phase_noise_scaling(change, shift):
    arguments = {"noise_density": DENSITY, "carrier": CARRIER, "amplitude": AMPLITUDE} | change
    assert post.phase_noise_dbc(**arguments) == pytest.approx(HAND_DBC + shift, abs=0.002)


@pytest.mark.parametrize("arguments", [
    pytest.param((0.0, CARRIER, AMPLITUDE), id="zero-density"),
    pytest.param((-DENSITY, CARRIER, AMPLITUDE), id="negative-density"),
    pytest.param((DENSITY, 0.0, AMPLITUDE), id="zero-carrier"),
    pytest.param((DENSITY, CARRIER, -AMPLITUDE), id="negative-amplitude"),
    pytest.param((math.nan, CARRIER, AMPLITUDE), id="nan-density"),
    pytest.param((DENSITY, math.inf, AMPLITUDE), id="infinite-carrier"),
])
def test_phase_noise_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        post.phase_noise_dbc(*arguments)


# NOISE, FROM THE FILES THAT THE DECK WRITES

def write_run(folder, carrier=CARRIER, amplitude=AMPLITUDE, density=DENSITY, en=VDD):
    time = np.arange(0, 60e-9, 6e-12)
    tankp = VDD + amplitude / 2 * np.sin(2 * np.pi * carrier * time)
    tankn = VDD - amplitude / 2 * np.sin(2 * np.pi * carrier * time)
    rows = [" time v(tankp) v(tankn)"]
    rows += [f" {t:.12e} {p:.12e} {n:.12e}" for t, p, n in zip(time, tankp, tankn)]
    (folder / "noise_tran.dat").write_text("\n".join(rows) + "\n")

    band = np.linspace(1.5e9, 2.1e9, 121)
    rows = [" frequency inoise_spectrum onoise_spectrum"]
    rows += [f" {f:.12e} {density:.12e} {density * 300:.12e}" for f in band]
    (folder / "noise_spectrum.dat").write_text("\n".join(rows) + "\n")

    (folder / "noise_op.txt").write_text(
        f"v(en) = {en:.10e}\nv(tankp) = 1.7970774273e+00\nv(tankn) = 1.7970774273e+00\n")
    return folder


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_noise_prints_the_figures(tmp_path, capsys):
    post.noise(write_run(tmp_path), VDD)
    printed = figures(capsys.readouterr().out)
    assert printed["pn_f0_ghz"] == pytest.approx(1.8, abs=1e-5)
    assert printed["pn_amplitude_v"] == pytest.approx(AMPLITUDE, abs=1e-3)
    assert printed["noise_current_pa_rthz"] == pytest.approx(10.0, abs=1e-3)
    assert printed["pn_400k_dbc"] == pytest.approx(HAND_DBC, abs=0.02)


def test_noise_takes_the_density_at_the_carrier(tmp_path, capsys):
    write_run(tmp_path)
    band = np.linspace(1.5e9, 2.1e9, 121)
    rows = [" frequency inoise_spectrum onoise_spectrum"]
    rows += [f" {f:.12e} {f * 1e-20:.12e} 1e-9" for f in band]  # 18 pA/rtHz at 1.8 GHz
    (tmp_path / "noise_spectrum.dat").write_text("\n".join(rows) + "\n")
    post.noise(tmp_path, VDD)
    assert figures(capsys.readouterr().out)["noise_current_pa_rthz"] == pytest.approx(18.0, abs=1e-3)


@pytest.mark.parametrize("missing", ["noise_op.txt", "noise_tran.dat", "noise_spectrum.dat"])
def test_noise_missing_file(tmp_path, missing):
    (write_run(tmp_path) / missing).unlink()
    with pytest.raises(ValueError):
        post.noise(tmp_path, VDD)


@pytest.mark.parametrize("name, line", [
    pytest.param("noise_op.txt", "v(en) = 1.8x", id="op-number"),
    pytest.param("noise_op.txt", "v(en) 1.8", id="op-no-equals"),
    pytest.param("noise_op.txt", "v(en) = nan", id="op-nan"),
    pytest.param("noise_spectrum.dat", " 1.8e9 1.0e-11x 1e-9", id="spectrum-number"),
    pytest.param("noise_spectrum.dat", " 1.8e9 1.0e-11", id="spectrum-short"),
    pytest.param("noise_tran.dat", " 7e-8 1.8 1.8 1.8", id="tran-long"),
])
def test_noise_garbled_line(tmp_path, name, line):
    path = write_run(tmp_path) / name
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ValueError):
        post.noise(tmp_path, VDD)


def test_noise_core_off(tmp_path):
    with pytest.raises(ValueError):
        post.noise(write_run(tmp_path, en=0.0), VDD)


def test_noise_carrier_outside_band(tmp_path):
    with pytest.raises(ValueError):
        post.noise(write_run(tmp_path, carrier=2.3e9), VDD)
