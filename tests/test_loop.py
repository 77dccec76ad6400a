#------------------------------------------------------------------------------
# test_loop.py : loop-gain margins and Tian's method
#------------------------------------------------------------------------------
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ldomeas.loop import LoopError, gain_db_at, margins, tian_loop_gain
from ldomeas.wrdata import read_wrdata

FREQ = np.logspace(3, 9, 1201)


def integrator_with_pole(unity_hz, pole_hz, freq=FREQ):
    s = 2j * np.pi * freq
    return (2 * np.pi * unity_hz / s) / (1 + s / (2 * np.pi * pole_hz))


def exact_crossover(unity_hz, pole_hz):
    # |T| = 1 solved by bisection on a log scale
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = (unity_hz / middle) / math.hypot(1, middle / pole_hz)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return low


# known answers
@pytest.mark.parametrize("unity_hz, pole_hz", [(5e6, 20e6), (1e6, 50e6), (8e6, 8e6)])
def test_phase_margin_of_integrator_with_pole(unity_hz, pole_hz):
    result = margins(FREQ, integrator_with_pole(unity_hz, pole_hz))
    crossover = exact_crossover(unity_hz, pole_hz)

    assert result.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert result.phase_margin_deg == pytest.approx(90 - math.degrees(math.atan(crossover / pole_hz)), abs=0.3)


def test_gain_margin_of_three_equal_poles():
    s = 2j * np.pi * FREQ
    pole = 2 * np.pi * 1e6
    gain = 4 / (1 + s / pole) ** 3
    result = margins(FREQ, gain)

    # phase -180 at sqrt(3) times the pole, where |T| = 4 / 8
    assert result.gain_margin_db == pytest.approx(-20 * math.log10(0.5), abs=0.05)
    assert result.crossover_hz == pytest.approx(1e6 * math.sqrt(4 ** (2 / 3) - 1), rel=0.01)


def test_inverted_loop_has_no_margin():
    gain = integrator_with_pole(5e6, 20e6)
    positive = margins(FREQ, gain).phase_margin_deg
    negative = margins(FREQ, -gain).phase_margin_deg

    assert negative == pytest.approx(positive - 180, abs=0.5)


# worst of several crossings, in both orders
def three_crossings(phases):
    """Crosses unity down near 250 kHz, up near 1.8 MHz and down near 5.6 MHz."""
    logf = np.log10(FREQ)
    magnitude_db = np.interp(logf, [3, 6, 6.5, 7, 9], [40, -10, 10, -10, -60])
    phase = np.interp(logf, [3, 5.4, 6.25, 6.75, 9], [-90, *phases, -200])
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


def test_worst_crossing_is_reported_in_either_order():
    first_worse = margins(FREQ, three_crossings([-130, -100, -95]))
    last_worse = margins(FREQ, three_crossings([-95, -100, -130]))

    assert first_worse.phase_margin_deg == pytest.approx(50, abs=0.5)
    assert first_worse.crossover_hz == pytest.approx(10 ** 5.4, rel=0.02)
    assert last_worse.phase_margin_deg == pytest.approx(50, abs=0.5)
    assert last_worse.crossover_hz == pytest.approx(10 ** 6.75, rel=0.02)


def test_no_crossing_fails():
    with pytest.raises(LoopError):
        margins(FREQ, np.full(FREQ.size, 0.5 + 0j))


def test_mismatched_vectors_fail():
    with pytest.raises(LoopError):
        margins(FREQ[:-1], integrator_with_pole(5e6, 20e6))


# Tian's method on a loop with a known return ratio
DECK = (Path(__file__).resolve().parent / "cases" / "loop" / "tian.sp").read_text()


def test_tian_matches_return_ratio(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"

    values = {"gain": 300.0, "ro": 2e3, "cy": 50e-12, "rin": 10e3}
    (tmp_path / "loop.sp").write_text(DECK.format(**values))
    subprocess.run([ngspice, "-b", "loop.sp"], cwd=tmp_path, check=True, capture_output=True)

    freq, voltage_run = read_wrdata(tmp_path / "tv.dat")
    _, current_run = read_wrdata(tmp_path / "ti.dat")
    measured = tian_loop_gain(voltage_run["v(x)"], voltage_run["v(y)"], current_run["i(vi)"])

    # return ratio of E1: its output through Ro into Rin || Cy
    s = 2j * np.pi * freq
    shunt = 1 / (1 / values["rin"] + s * values["cy"])
    expected = values["gain"] * shunt / (values["ro"] + shunt)

    assert np.allclose(measured, expected, rtol=1e-3)
    assert margins(freq, measured).phase_margin_deg == pytest.approx(
        margins(freq, expected).phase_margin_deg, abs=0.05
    )


def test_gain_at_a_frequency_of_a_single_pole():
    freq = np.logspace(2, 6, 81)
    gain = 1000 / (1 + 1j * freq / 1e3)
    assert gain_db_at(freq, gain, 1e3) == pytest.approx(60 - 3.01, abs=0.05)
    assert gain_db_at(freq, gain, 1e5) == pytest.approx(20, abs=0.05)


def test_gain_outside_the_sweep_fails():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(LoopError):
        gain_db_at(freq, np.ones(31), 100)
