"""Double-injection loop gain, as the loop bench computes it, on a loop with a known answer."""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASE = Path(__file__).parent / "cases" / "loop_toy.sp"


def analytic_crossing():
    f = np.logspace(3, 9, 600001)
    s = 2j * np.pi * f
    za = 1 / (1 / 100e3 + s * 10e-12)
    zy = 1 / (1 / 10e3 + s * 100e-12)
    t = 1e-3 * za * zy / (1e3 + zy)
    i = np.argmax(np.abs(t) < 1)
    return f[i], 180 + np.degrees(np.angle(t[i]))


def run_case(path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120).stdout
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", out, re.M))
    return float(figures["fc_hz"]), float(figures["pm_deg"])


def test_toy_loop_matches_analytic():
    fc, pm = run_case(CASE)
    fc_ref, pm_ref = analytic_crossing()
    assert fc == pytest.approx(fc_ref, rel=0.01)
    assert pm == pytest.approx(pm_ref, abs=0.5)
    # a factor of two in the return current would move the margin by degrees, not tenths
    assert 15 < pm < 30


def test_swapped_injection_side_is_caught(tmp_path):
    swapped = tmp_path / "swapped.sp"
    swapped.write_text(CASE.read_text().replace("let ti = i(vinj)/(1 - i(vinj))", "let ti = i(vinj)/(1 + i(vinj))"))
    fc, pm = run_case(swapped)
    fc_ref, pm_ref = analytic_crossing()
    assert abs(pm - pm_ref) > 1.0 or abs(fc / fc_ref - 1) > 0.02


def test_garbled_deck_fails(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(CASE.read_text().replace("meas ac fc when tm=0 fall=last", "meas ac fc when nosuchvector=0 fall=last"))
    with pytest.raises((KeyError, ValueError)):
        run_case(garbled)
