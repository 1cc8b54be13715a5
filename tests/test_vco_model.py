import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "model" / "tb_model_run.sv", ROOT / "model" / "wl_vco_model.sv", ROOT / "rtl" / "wl_cal.sv"]

# tt defaults of wl_vco_model
L_TANK = 3.0e-9
C_FIXED = 2.06873e-12
C_BITS = [35.7277e-15, 71.4554e-15, 142.911e-15, 285.822e-15, 571.643e-15]
C_FINE = 110.0e-15
FINE_SLOPE = -113.913e-15
MOD_SLOPE = -14.2391e-15


def frequency(code, vfine=0.9, vmod=0.0, l_tank=L_TANK, c_fixed=C_FIXED, c_bits=C_BITS):
    capacitance = c_fixed + C_FINE + FINE_SLOPE * (vfine - 0.9) + MOD_SLOPE * vmod
    capacitance += sum(weight for bit, weight in enumerate(c_bits) if code >> bit & 1)
    return 1 / (2 * math.pi * math.sqrt(l_tank * capacitance))


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    assert iverilog and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    path = tmp_path_factory.mktemp("model") / "tb_model_run.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-o", str(path), *map(str, SOURCES)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return path


def run(image, *plusargs):
    return subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=image.parent)


def value(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    assert len(found) == 1, text
    return float(found[0])


# TANK

def test_range_ends_at_tt(image):
    assert value(run(image, "+hold_code=0").stdout, "carrier_ghz") == pytest.approx(1.9686, abs=2e-6)
    assert value(run(image, "+hold_code=31").stdout, "carrier_ghz") == pytest.approx(1.6029, abs=2e-6)


@pytest.mark.parametrize("code, vfine, vmod", [(5, 0.9, 0.0), (12, 1.2, 0.0), (12, 0.9, 0.07), (27, 0.4, -0.05)])
def test_held_code_follows_the_tank_equation(image, code, vfine, vmod):
    result = run(image, f"+hold_code={code}", f"+vfine={vfine}", f"+vmod={vmod}")
    assert value(result.stdout, "carrier_ghz") == pytest.approx(frequency(code, vfine, vmod) / 1e9, abs=2e-6)


def test_gains_at_tt():
    code = min(range(32), key=lambda c: abs(frequency(c) - 1.81e9))
    fine = (frequency(code, vfine=0.95) - frequency(code, vfine=0.85)) / 0.1
    low = (frequency(31, vmod=0.01) - frequency(31, vmod=-0.01)) / 0.02
    high = (frequency(0, vmod=0.01) - frequency(0, vmod=-0.01)) / 0.02
    assert fine == pytest.approx(40e6, rel=0.02)
    assert (frequency(code, vmod=0.01) - frequency(code, vmod=-0.01)) / 0.02 == pytest.approx(5e6, rel=0.02)
    # the modulation gain goes as the cube of the carrier
    assert high / low == pytest.approx((frequency(0) / frequency(31)) ** 3, rel=1e-3)


# PARAMETER FILE

def test_parameter_file_overrides_defaults(image):
    c_bits = C_BITS[:4] + [600e-15]
    result = run(image, "+hold_code=16", f"+model_params={CASES / 'model_params.txt'}")
    expected = frequency(16, l_tank=3.3e-9, c_fixed=2.0e-12, c_bits=c_bits)
    assert value(result.stdout, "carrier_ghz") == pytest.approx(expected / 1e9, abs=2e-6)


@pytest.mark.parametrize("name, message", [("model_params_unknown.txt", "unknown parameter c_fixd"),
                                           ("model_params_garbled.txt", "expected \"name value\""),
                                           ("no_such_file.txt", "cannot open")])
def test_bad_parameter_file_stops(image, name, message):
    result = run(image, "+hold_code=16", f"+model_params={CASES / name}")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "carrier_ghz" not in result.stdout


# SEARCH

def test_one_calibration(image):
    result = run(image, "+target=180", "+ref_phase_ns=120")
    assert result.returncode == 0, result.stdout + result.stderr
    code = int(value(result.stdout, "code"))
    assert value(result.stdout, "carrier_ghz") == pytest.approx(frequency(code) / 1e9, abs=2e-6)
    assert abs(frequency(code) - 1.80e9) < 20e6
    assert 0 < value(result.stdout, "done_us") < 2.5


@pytest.mark.parametrize("plusargs", [["+target=abc"], ["+target=256"], ["+target=180", "+vfine=high"],
                                      ["+target=180", "+ref_phase_ns=400"], ["+hold_code=32"], []])
def test_bad_plusargs_stop(image, plusargs):
    result = run(image, *plusargs)
    assert result.returncode != 0
    assert not re.search(r"^(code|carrier_ghz|done_us) = ", result.stdout, re.M)
