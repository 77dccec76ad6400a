#------------------------------------------------------------------------------
# test_model.py : fits of the regulator model and their inputs
#------------------------------------------------------------------------------
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ldomeas.model import (BOLTZMANN_OVER_CHARGE, PORTS, ModelError, amplifier_shape, bench_frame, error_db,
                           fit_amplifier, fit_compensation, fit_conductance, fit_miller, fit_model, fit_one_pole,
                           fit_rational, fit_source, high_pass, model_card, pass_current, rational_response,
                           read_table, read_values, split_core)
from ldomeas.spectra import SpectraError, worst_in_band

CASES = Path(__file__).resolve().parent / "cases" / "model"
FREQ = np.logspace(3, 8, 51)
W = 2 * np.pi * FREQ


# one-pole stage
@pytest.mark.parametrize("gain, pole", [(100.0, 1e6), (-40.0, 3e5), (2.5e-5, 2e7)])
def test_one_pole_gain_and_pole(gain, pole):
    found_gain, found_pole = fit_one_pole(FREQ, gain / (1 + 1j * FREQ / pole), (1e3, 1e8))

    assert found_gain == pytest.approx(gain, rel=0.02)
    assert found_pole == pytest.approx(pole, rel=0.02)


def test_one_pole_from_a_noisy_stage():
    rng = np.random.default_rng(7)
    h = 80 / (1 + 1j * FREQ / 4e5) * (1 + 0.01 * rng.standard_normal(FREQ.size))
    gain, pole = fit_one_pole(FREQ, h, (1e3, 1e8))

    assert gain == pytest.approx(80, rel=0.03)
    assert pole == pytest.approx(4e5, rel=0.03)


# other shapes
def test_conductance_and_capacitance():
    g, c = fit_conductance(FREQ, 3e-6 + 1j * W * 40e-15, (1e3, 1e8))

    assert g == pytest.approx(3e-6, rel=1e-6)
    assert c == pytest.approx(40e-15, rel=1e-6)


def test_amplifier_with_mirror_fold_and_zero():
    h = 2e-5 * amplifier_shape(FREQ, 3e6, 20e6, 4e-9)
    gm, f_mirror, f_fold, t_zero = fit_amplifier(FREQ, h, (1e3, 3e7))

    assert gm == pytest.approx(2e-5, rel=0.01)
    assert f_mirror == pytest.approx(3e6, rel=0.05)
    assert f_fold == pytest.approx(20e6, rel=0.05)
    assert t_zero == pytest.approx(4e-9, rel=0.05)


def test_compensation_network():
    y = 1 / (66e3 + 1 / (1j * W * 5e-12)) + 4e-9 + 1j * W * 20e-15
    rz, cc, c_parallel, g_parallel = fit_compensation(FREQ, y, (1e3, 1e8))

    assert rz == pytest.approx(66e3, rel=0.01)
    assert cc == pytest.approx(5e-12, rel=0.01)
    assert c_parallel == pytest.approx(20e-15, rel=0.05)
    assert g_parallel == pytest.approx(4e-9, rel=0.05)


def test_source_with_two_bias_poles():
    y = 1e-6 + 1j * W * 50e-15 + 6e-6 * high_pass(FREQ, 1.4e6) + 2.4e-5 * high_pass(FREQ, 1.1e7)
    g, c, ((gm_low, f_low), (gm_high, f_high)) = fit_source(FREQ, y, (1e3, 3e7))

    assert g == pytest.approx(1e-6, rel=0.02)
    assert (gm_low, gm_high) == pytest.approx((6e-6, 2.4e-5), rel=0.05)
    assert (f_low, f_high) == pytest.approx((1.4e6, 1.1e7), rel=0.05)


def test_miller_branch():
    y = 2e-4 + 1j * W * 0.4e-12 + 1j * W * 0.17e-12 / (1 + 1j * FREQ / 9e6)
    g, c, c_miller, corner = fit_miller(FREQ, y, (1e3, 1e8))

    assert (g, c, c_miller) == pytest.approx((2e-4, 0.4e-12, 0.17e-12), rel=0.02)
    assert corner == pytest.approx(9e6, rel=0.02)


def test_rational_fourth_order():
    denominator, numerator = np.array([2e3, 3e3, 600.0, 40.0]), np.array([1e-9, -2e-8, 3e-8, -1e-7])
    y = rational_response(FREQ, denominator, numerator, -2e-9, 1e-10, 1e6)
    found = fit_rational(FREQ, y, (1e3, 1e8), 4)

    assert np.allclose(rational_response(FREQ, *found[:4], 1e6), y, rtol=1e-3, atol=1e-3 * np.abs(y).max())
    assert found[4] < 1e-3


# worst and agreement, both orders
@pytest.mark.parametrize("model_db, transistor_db", [(14.9, 15.9), (15.9, 14.9)])
def test_error_is_the_distance_in_either_order(model_db, transistor_db):
    assert error_db(model_db, transistor_db) == pytest.approx(1.0)


@pytest.mark.parametrize("values, at", [([12.0, 20.0, 30.0], 1e5), ([30.0, 20.0, 12.0], 1e7)])
def test_worst_in_band_either_order(values, at):
    worst, where = worst_in_band(np.array([1e5, 1e6, 1e7]), np.array(values), 1e5, 1e7)

    assert (worst, where) == (12.0, at)


def test_worst_in_band_outside_the_sweep_fails():
    with pytest.raises(SpectraError):
        worst_in_band(np.array([1e3, 1e4]), np.array([40.0, 30.0]), 1e5, 1e6)


# simulator output
LOG = (CASES / "values.log").read_text()


def test_values_of_a_log():
    assert read_values(LOG, ["op_vin", "op_gate"]) == {"op_vin": 1.788849461, "op_gate": 1.270648051}


@pytest.mark.parametrize("name", ["empty", "one_value", "word_value", "nan_value"])
def test_missing_or_garbled_values_fail(name):
    with pytest.raises(ModelError):
        read_values((CASES / f"garbled_values_{name}.log").read_text(), ["op_vin", "op_gate"])


def test_table_reads():
    scale, vectors = read_table(CASES / "sweep.dat")

    assert scale.tolist() == [1e-5, 2e-5]
    assert vectors["i(b)"].tolist() == [3e-4, 4e-4]


@pytest.mark.parametrize("name", ["empty", "header_only", "word_value", "short_row"])
def test_garbled_table_fails(name):
    with pytest.raises(ModelError):
        read_table(CASES / f"garbled_sweep_{name}.dat")


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError):
        read_table(tmp_path / "absent.dat")


def test_fit_refuses_missing_admittances():
    y = {(row, column): np.ones(FREQ.size, complex) for row in PORTS for column in PORTS if column != "gate"}
    with pytest.raises(ModelError):
        fit_model(FREQ, y, {}, {}, {}, {}, {}, 27)


def test_fit_refuses_a_response_that_is_not_finite():
    y = 3e-6 + 1j * W * 40e-15
    y[10] = np.nan
    with pytest.raises(ModelError):
        fit_conductance(FREQ, y, (1e3, 1e8))


# netlist rewriting
CORE = (CASES / "core.spice").read_text()
CELLS = (CASES / "cells.spice").read_text()


def test_split_moves_one_pin():
    text, ports = split_core(CORE, CELLS, {("ldo_ota", "OUT"): "OUT_OTA"})

    assert ports == ["VIN", "VSS", "VOUT", "OUT", "OUT_OTA"]
    assert "Xota VIN VSS FB OUT_OTA ldo_ota" in text
    assert "Xbuf VIN OUT GATE ldo_buffer" in text


@pytest.mark.parametrize("core, splits", [
    (CORE, {("ldo_ota", "NONE"): "X"}),
    (CORE, {("ldo_pass", "VOUT"): "X"}),
    (CORE.replace(".ends ldo_core\n", ""), {("ldo_ota", "OUT"): "X"}),
])
def test_split_of_a_wrong_pin_or_core_fails(core, splits):
    with pytest.raises(ModelError):
        split_core(core, CELLS, splits)


def test_frame_needs_exactly_one_core():
    with pytest.raises(ModelError):
        bench_frame((CASES / "two_cores.sp").read_text(), set())


# the compiled model against its own equations
@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is missing"
    folder = tmp_path_factory.mktemp("model")
    source = Path(__file__).resolve().parent.parent / "va" / "ldo_model.va"
    subprocess.run(["openvaf", str(source), "-o", str(folder / "ldo_model.osdi")], check=True, capture_output=True)
    return folder


# a law near the fit at typical, 0.5 mA, and floors for the saturated loop
LAW = {"i_spec": 7e-5, "v_th": 0.33, "slope": 1.8, "dibl": 0.06, "clm": 0.7, "v_clm": 0.25, "theta": 0.1,
       "soft": 1.5, "r_switch": 10.0, "v_switch": 1.0}
FLOORS = {"amp_floor": 0.05, "knee_g": 5e-5, "knee_v": 0.03, "gate_floor": 0.45}


def run_model(folder, vref, iload):
    parameters = dict(LAW, **FLOORS, vin_op=1.8, vout_op=1.2, amp_op=1.0, gate_op=1.25, offset=0.0)
    (folder / "card.spice").write_text(model_card("ldo_fit", parameters))
    deck = (CASES / "model_test.sp").read_text()
    (folder / "test.sp").write_text(deck.format(card=folder / "card.spice", vref=vref, iload=iload,
                                                osdi=folder / "ldo_model.osdi"))
    done = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout
    return read_values(done.stdout, ["v(vout)"])["v(vout)"]


def test_model_regulates_at_twice_the_reference(compiled):
    assert run_model(compiled, 0.6, 5e-4) == pytest.approx(1.2, abs=2e-3)


def test_model_dropout_follows_the_law_at_the_gate_floor(compiled):
    # Out of reach, the OTA sits at its floor and the gate at 0.45 V. The
    # array then carries the load and the divider's 4 uA in triode.
    law = dict(LAW, vin_op=1.8)
    thermal = BOLTZMANN_OVER_CHARGE * 300.15
    low, high = 1.0, 1.8
    for _ in range(60):
        vout = (low + high) / 2
        if float(pass_current(1.8 - 0.451, 1.8 - vout, 1.8, law, thermal)) > 5e-4 + vout / 300e3:
            low = vout
        else:
            high = vout
    found = run_model(compiled, 1.0, 5e-4)

    assert 1.8 - found == pytest.approx(1.8 - vout, rel=0.01)
    assert math.isfinite(found)
