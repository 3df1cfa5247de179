# Return-ratio measurement tests

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
TOY = ROOT / "tests" / "cases" / "return_ratio_toy.sp"
INCLUDE = ROOT / "tb" / "return_ratio.inc"
NOMINAL = {"GM": 1e-3, "RO": 100e3, "CO": 1e-12, "RF": 1e6, "CN": 1e-12, "CGD": 10e-15}


def run_toy(folder, **values):
    """Run the toy loop through the shared return-ratio block and return its printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    text = TOY.read_text().replace("@INCLUDE@", str(INCLUDE))
    for name, value in {**NOMINAL, **values}.items():
        text = text.replace(f"@{name}@", repr(value))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "toy.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    printed = re.findall(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", result.stdout, flags=re.M | re.I)
    return result.returncode, {name: float(value) for name, value in printed}


def expected(gm, ro, co, rf, cn, cgd):
    """Phase margin and crossover of the toy from its admittance matrix."""
    f = np.logspace(0, 9, 900001)
    s = 2j * math.pi * f
    y11 = s * cn + 1 / rf + s * cgd
    y22 = 1 / ro + s * co + 1 / rf + s * cgd
    y12 = -(1 / rf + s * cgd)
    loop = gm * (-y12) / (y11 * y22 - y12 * y12)
    index = np.nonzero(np.abs(loop) < 1)[0][0]
    return 180 + math.degrees(np.unwrap(np.angle(loop))[index]), f[index], abs(loop[0])


@pytest.mark.parametrize("cn", [1e-12, 20e-12])
def test_known_margin(tmp_path, cn):
    code, figures = run_toy(tmp_path, CN=cn)
    assert code == 0
    margin, crossover, gain = expected(**{k.lower(): v for k, v in {**NOMINAL, "CN": cn}.items()})
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["unity_gain_hz"] == pytest.approx(crossover, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)


def test_positive_feedback_fails(tmp_path):
    code, figures = run_toy(tmp_path, GM=-1e-3)
    assert code != 0
    assert "phase_margin_deg" not in figures


def test_loop_that_never_crosses_fails(tmp_path):
    code, figures = run_toy(tmp_path, GM=1e-6)
    assert code != 0
    assert "phase_margin_deg" not in figures


def test_loop_still_above_unity_at_the_top_fails(tmp_path):
    code, figures = run_toy(tmp_path, CO=1e-18, CN=1e-18, CGD=0.0, RF=1e3)
    assert code != 0
    assert "phase_margin_deg" not in figures
