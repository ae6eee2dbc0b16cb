"""The double-injection loop gain of bench/ota1_ac.sp and bench/int2_ac.sp, checked against
ideal two-pole loops whose margins follow in closed form."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

DECK = Path(__file__).parent / "cases" / "loopgain_twopole.sp"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def deck_parameters(text):
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, number in re.findall(r"(\w+)=(\S+)", line):
                params[name] = value(number)
    return params


def loop_gain(p, c2, cz, w):
    """Return ratio at the oa | out break of the deck's subcircuit."""
    s = 1j * w
    za = 1 / (1 / p["r1"] + s * p["c1"])
    zf = 1 / (1 / p["rf"] + s * cz)
    zload = zf + p["rin"]
    z2 = 1 / (1 / p["r2"] + s * c2 + 1 / zload)
    return p["gm1"] * za * p["gm2"] * z2 * p["rin"] / zload


def margin(p, c2, cz):
    w = np.logspace(1, 12, 200001)
    t = loop_gain(p, c2, cz, w)
    above = np.abs(t) >= 1
    last = np.flatnonzero(above[:-1] & ~above[1:])[-1]
    phase = np.unwrap(np.angle(t))
    return 180 + np.degrees(np.interp(0, -np.log(np.abs(t[last:last + 2])), phase[last:last + 2]))


def simulated_margins(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(DECK, tmp_path / DECK.name)
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"(?m)^(pm_[abc]_deg) = (\S+)", run.stdout))
    if set(found) != {"pm_a_deg", "pm_b_deg", "pm_c_deg"}:
        pytest.fail(f"ngspice printed {sorted(found)}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return {name: float(number) for name, number in found.items()}


def test_closed_form_of_a_single_pole_loop():
    p = deck_parameters(DECK.read_text())
    # with c2 and cz negligible the loop is one pole: 90 degrees
    assert margin(p, 1e-18, 1e-18) == pytest.approx(90.0, abs=0.2)


def test_double_injection_matches_the_closed_form(tmp_path):
    p = deck_parameters(DECK.read_text())
    expected = {
        "pm_a_deg": margin(p, p["c2a"], p["cza"]),
        "pm_b_deg": margin(p, p["c2b"], p["cza"]),
        "pm_c_deg": margin(p, p["c2b"], p["czc"]),
    }
    simulated = simulated_margins(tmp_path)
    for name, degrees in expected.items():
        assert simulated[name] == pytest.approx(degrees, abs=1.0), name
    # the cases are far enough apart that a swapped case or sign would show
    assert expected["pm_a_deg"] < 70 < expected["pm_b_deg"] < 90 < expected["pm_c_deg"]


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        deck_parameters(".param gm1=1e-4x")
