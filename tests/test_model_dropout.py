#------------------------------------------------------------------------------
# test_model_dropout.py : pass law, floors and agreement figures of the model
#------------------------------------------------------------------------------
import csv
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from ldomeas.model import (BOLTZMANN_OVER_CHARGE, HOLD_CONDUCTANCE, HOLD_KNEE, ModelError, amplifier_drive,
                           fit_floor, fit_knee, fit_pass_law, fit_switch, floor_current, follow_rail, held_up,
                           pass_current, pass_small_signal, psrr_db, quantity, saturation_through, switch_for,
                           switch_resistance, worst_deviation)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
THERMAL = BOLTZMANN_OVER_CHARGE * 300.15
BAND = (1e6, 1e7)

sys.path.insert(0, str(ROOT / "benches" / "model"))
SPEC = importlib.util.spec_from_file_location("model_spectra", ROOT / "benches" / "model" / "spectra.py")
spectra = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spectra)
run = spectra.run

# a law near the fit at typical, 0.5 mA
LAW = {"i_spec": 7e-5, "v_th": 0.33, "slope": 1.8, "dibl": 0.06, "clm": 0.7, "v_clm": 0.25, "theta": 0.1,
       "soft": 1.5, "r_switch": 10.0, "v_switch": 1.0, "vin_op": 1.79}


def table(name):
    with open(CASES / name) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


#------------------------------------------------------------------------------
# agreement figures
#------------------------------------------------------------------------------
@pytest.mark.parametrize("name, at", [("psrr_worst_late.csv", 4e6), ("psrr_worst_early.csv", 2e6)])
def test_worst_deviation_inside_the_band(name, at):
    curves = table(name)
    worst, where = worst_deviation(curves["freq_hz"], curves["model_db"], curves["transistor_db"], BAND)

    assert worst == pytest.approx(1.7, abs=1e-9)
    assert where == at


@pytest.mark.parametrize("name", ["psrr_worst_late.csv", "psrr_worst_early.csv"])
def test_worst_deviation_either_curve_first(name):
    curves = table(name)
    forward = worst_deviation(curves["freq_hz"], curves["model_db"], curves["transistor_db"], BAND)
    backward = worst_deviation(curves["freq_hz"], curves["transistor_db"], curves["model_db"], BAND)

    assert forward == backward


@pytest.mark.parametrize("name", ["psrr_narrow.csv", "psrr_garbled.csv"])
def test_worst_deviation_of_a_short_or_garbled_sweep_fails(name):
    curves = table(name)
    with pytest.raises(ModelError):
        worst_deviation(curves["freq_hz"], curves["model_db"], curves["transistor_db"], BAND)


def test_worst_deviation_of_unequal_curves_fails():
    curves = table("psrr_worst_late.csv")
    with pytest.raises(ModelError):
        worst_deviation(curves["freq_hz"], curves["model_db"][:-1], curves["transistor_db"], BAND)


def test_psrr_of_a_tenth():
    assert psrr_db(np.array([1.0, 1j]), np.array([0.1, 0.1j])) == pytest.approx([20.0, 20.0])


@pytest.mark.parametrize("vout", [np.array([0.1, 0.0]), np.array([0.1, np.nan]), np.array([0.1])])
def test_psrr_of_a_lost_output_fails(vout):
    with pytest.raises(ModelError):
        psrr_db(np.array([1.0, 1.0]), vout)


#------------------------------------------------------------------------------
# pass law behind its switch
#------------------------------------------------------------------------------
def test_switch_change_per_volt_is_the_fitted_line():
    law = dict(LAW, r_switch=switch_for(-13.0, LAW["v_switch"], LAW["vin_op"]))
    step = 1e-4
    slope = (switch_resistance(LAW["vin_op"] + step, law) - switch_resistance(LAW["vin_op"] - step, law)) / (2 * step)

    assert float(slope) == pytest.approx(-13.0, rel=1e-4)
    assert float(switch_resistance(1.25, law)) > float(switch_resistance(1.79, law))


def test_pass_current_solves_its_switch_drop():
    vsg, vsd, vin = np.array([0.5, 0.8, 1.2]), np.array([0.6, 0.1, 0.03]), np.array([1.79, 1.3, 1.6])
    current = pass_current(vsg, vsd, vin, LAW, THERMAL)
    drop = current * switch_resistance(vin, LAW)
    channel = pass_current(vsg - drop, vsd - drop, vin, dict(LAW, r_switch=1e-9), THERMAL)

    assert channel == pytest.approx(current, rel=1e-6)
    assert np.all(current > 0)


def test_dropout_is_ohmic_and_follows_vsg():
    low, high = (float(pass_current(vsg, 0.01, 1.8, LAW, THERMAL)) for vsg in (0.8, 1.4))

    # a fully on array is a resistor that falls as the gate is driven harder
    assert float(pass_current(0.8, 0.02, 1.8, LAW, THERMAL)) == pytest.approx(2 * low, rel=0.05)
    assert 0.01 / high < 0.01 / low


def test_law_through_an_operating_point():
    inner = {"vsg": 0.51, "vsd": 0.58}
    inner["current"], inner["gm"], inner["gds"] = pass_small_signal(
        inner["vsg"], inner["vsd"], 0.0, dict(LAW, r_switch=1e-12, vin_op=0.0), THERMAL, step=1e-6)
    found = saturation_through(inner, LAW["slope"], LAW["clm"], LAW["v_clm"], LAW["theta"], LAW["soft"], THERMAL)

    assert found["i_spec"] == pytest.approx(LAW["i_spec"], rel=1e-4)
    assert found["v_th"] == pytest.approx(LAW["v_th"], abs=1e-5)
    assert found["dibl"] == pytest.approx(LAW["dibl"], rel=1e-3)


def sweep(vsg, vsd, vin):
    vsg, vsd, vin = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vsg, vsd, vin)))
    return {"vin": vin, "gate": vin - vsg, "vout": vin - vsd, "current": pass_current(vsg, vsd, vin, LAW, THERMAL)}


@pytest.fixture(scope="module")
def fitted():
    def point(vsg, vsd, vin):
        current, gm, gds = pass_small_signal(vsg, vsd, vin, LAW, THERMAL)
        return {"current": current, "gm": gm, "gds": gds, "vsg": vsg, "vsd": vsd, "vin": vin}

    step = 1e-4
    rise = switch_resistance(LAW["vin_op"] + step, LAW) - switch_resistance(LAW["vin_op"] - step, LAW)
    line = float(rise) / (2 * step)
    sweeps = {"load": sweep(np.linspace(0.3, 0.62, 10), 0.59, 1.79),
              "line": sweep(np.linspace(0.52, 0.76, 10), np.linspace(0.58, 0.085, 10), np.linspace(1.79, 1.24, 10)),
              "floor": sweep(np.linspace(1.36, 0.78, 6), np.linspace(0.03, 0.085, 6), np.linspace(1.79, 1.19, 6))}
    law, misfits = fit_pass_law(point(0.52, 0.59, 1.79), point(0.42, 0.595, 1.79), sweeps, line, 1.79, 27)
    return law, misfits, sweeps


def test_pass_law_fit_recovers_its_own_law(fitted):
    law, misfits, sweeps = fitted

    assert max(misfits.values()) < 2e-3
    for data in sweeps.values():
        model = pass_current(data["vin"] - data["gate"], data["vin"] - data["vout"], data["vin"], law, THERMAL)
        assert model == pytest.approx(data["current"], rel=5e-3)
    assert law["r_switch"] == pytest.approx(LAW["r_switch"], rel=0.1)


@pytest.mark.parametrize("broken", ["empty", "nan", "negative"])
def test_pass_law_fit_refuses_a_broken_sweep(broken):
    point = {"current": 5e-4, "gm": 3.8e-3, "gds": 3.2e-4, "vsg": 0.52, "vsd": 0.59, "vin": 1.79}
    good = sweep(np.linspace(0.3, 0.62, 5), 0.59, 1.79)
    bad = {key: value[:2] for key, value in good.items()} if broken == "empty" else dict(good)
    if broken == "nan":
        bad["current"] = np.where(np.arange(5) == 2, np.nan, good["current"])
    if broken == "negative":
        bad["current"] = -good["current"]
    with pytest.raises(ModelError):
        fit_pass_law(point, dict(point, current=1.5e-4, gm=1.8e-3, gds=1.4e-4, vsg=0.42),
                     {"load": bad, "line": good, "floor": good}, -13.0, 1.79, 27)


#------------------------------------------------------------------------------
# switch, floors and knee
#------------------------------------------------------------------------------
FREQ = np.logspace(3, 5, 11)


def test_switch_line_from_two_loads():
    # (gm + gds) I at 0.5 mA and at 0.15 mA, and a sink term common to both
    rest = 1.5e-6 / (1 + 1j * FREQ / 9e4)
    first, second = 4.16e-3 * 0.5e-3, 1.93e-3 * 0.15e-3
    line, misfit = fit_switch(FREQ, rest - 13.0 * first, rest - 13.0 * second, first, second, 3.2e-4, (1e3, 1e5))

    assert line == pytest.approx(-13.0, rel=1e-9)
    assert misfit < 1e-9


def test_switch_line_needs_two_loads():
    with pytest.raises(ModelError):
        fit_switch(FREQ, np.ones(11) * 1e-6, np.ones(11) * 2e-6, 1e-6, 1e-6, 3e-4, (1e3, 1e5))


def test_floor_line():
    vin = np.array([1.79, 1.69, 1.59, 1.49, 1.39])

    assert fit_floor(vin, 0.42 + 0.03 * (vin - 1.79), 1.79) == pytest.approx((0.42, 0.03))


@pytest.mark.parametrize("vin, level", [([1.5], [0.4]), ([1.5, 1.5], [0.4, 0.41]), ([1.5, np.nan], [0.4, 0.41])])
def test_floor_of_too_few_or_garbled_points_fails(vin, level):
    with pytest.raises(ModelError):
        fit_floor(np.array(vin), np.array(level), 1.79)


def test_floor_current_vanishes_at_the_operating_point():
    distance_op = -0.9
    at_op = floor_current(np.array([distance_op - 1e-4, distance_op, distance_op + 1e-4]), 8e-5, 0.035, distance_op)

    assert np.abs(at_op).max() < 1e-15


def test_floor_holds_hard_below_the_floor():
    # 10 mV below the floor: 10 mS over five 2 mV knees
    assert float(floor_current(0.01, 0.0, 0.035, -0.9)) == pytest.approx(1.001343e-4, rel=1e-6)


def test_hold_matches_the_verilog_a():
    source = (ROOT / "va" / "ldo_model.va").read_text()
    held = dict(re.findall(r"localparam real (g_hold|v_hold)\s*=\s*([0-9.eE+-]+);", source))

    assert (float(held["g_hold"]), float(held["v_hold"])) == (HOLD_CONDUCTANCE, HOLD_KNEE)


def test_knee_round_trip():
    distance = np.linspace(-0.25, -0.02, 12)
    drive = floor_current(distance, 8e-5, 0.035, -0.9)
    conductance, knee, misfit = fit_knee(distance, drive, -0.9)

    assert conductance == pytest.approx(8e-5, rel=0.02)
    assert knee == pytest.approx(0.035, rel=0.02)
    assert misfit < 0.01


@pytest.mark.parametrize("drive", [np.zeros(6), np.array([0, 0, 0, 0, 0, 1e-6]),
                                   np.array([0, 0, np.nan, 0, 1e-7, 1e-6])])
def test_knee_without_a_knee_fails(drive):
    with pytest.raises(ModelError):
        fit_knee(np.linspace(-0.3, -0.05, 6), drive, -0.9)


def test_amplifier_drive_sign_and_size():
    parameters = {"offset": 2e-4, "gm_ota": 2e-5, "vin_op": 1.8, "amp_op": 0.9, "ro_ota": 3e7, "g_amp": 0.0,
                  "g_track": 3e-6, "track_b0": -3e-3, "track_a0": 1e3, "g_limit": 0.0, "g_limit_drain": 0.0,
                  "gate_op": 1.25, "vout_op": 1.2}
    point = {"vin": np.array([1.8]), "amp": np.array([0.9]), "gate": np.array([1.25]), "vout": np.array([1.19]),
             "fb": np.array([0.595 + 2e-4]), "ref": np.array([0.6])}

    # FB 5 mV low pulls 100 nA out of the output, which its floor must supply
    assert amplifier_drive(parameters, point) == pytest.approx([1e-7])


#------------------------------------------------------------------------------
# bench text and the spectra's refusal
#------------------------------------------------------------------------------
def test_controls_follow_the_rail_at_dc_only():
    lines = (CASES / "frame.sp").read_text().splitlines()[1:]
    changed = follow_rail(lines, "Vrail")

    assert "Een_rail en 0 rail_dc 0 1" in changed
    assert "Vref  vr   0   {vref}" in changed
    assert "Vbias nb   0   dc {vdd} ac 1" in changed
    assert changed[-2:] == ["Rrail_dc rail rail_dc 1e9", "Crail_dc rail_dc 0 1"]


def test_follow_rail_needs_the_rail():
    with pytest.raises(ModelError):
        follow_rail((CASES / "frame.sp").read_text().splitlines()[1:], "Vsupply")


def test_quantities():
    with open(CASES / "quantities.csv") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    for row in rows:
        assert quantity(row["text"]) == pytest.approx(float(row["value"]))


@pytest.mark.parametrize("text", ["", "u5", "5x", "1..2"])
def test_garbled_quantity_fails(text):
    with pytest.raises(ModelError):
        quantity(text)


@pytest.mark.parametrize("load, other", [("500u", "50u"), ("50u", "500u"), ("250u", "50u")])
def test_off_fit_load_is_the_other_end(load, other):
    assert run.off_fit_load(load) == other


def test_second_load_stays_away_from_the_fit():
    assert run.second_load("500u") == "150u"
    assert run.second_load("150u") == "400u"


def fits_folder(tmp_path, name):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text((CASES / name).read_text())
    return tmp_path


def test_spectra_take_a_met_fit(tmp_path):
    assert spectra.refusals(fits_folder(tmp_path, "table_met.md")) == []


def test_spectra_refuse_a_missed_row(tmp_path):
    refused = spectra.refusals(fits_folder(tmp_path, "table_missed.md"))

    assert len(refused) == 1
    assert "slow_cold iload=50u" in refused[0] and "missed" in refused[0]


@pytest.mark.parametrize("name", ["table_garbled.md", None])
def test_spectra_refuse_a_garbled_or_missing_table(tmp_path, name):
    folder = fits_folder(tmp_path, name) if name else tmp_path

    assert spectra.refusals(folder)


def test_spectra_write_nothing_for_a_refused_fit(tmp_path):
    (tmp_path / "fits").mkdir()
    fits = fits_folder(tmp_path / "fits", "table_missed.md")
    (fits / "spice").mkdir()
    (fits / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    records = tmp_path / "records"

    assert spectra.main(["spectra.py", str(fits), str(records)]) == 1
    assert not records.exists()


#------------------------------------------------------------------------------
# inputs the fit leaves out or cannot read
#------------------------------------------------------------------------------
def test_psrr_run_reads_its_table_and_point():
    log = (CASES / "psrr_point.log").read_text()
    freq, psrr, vin, vout = run.read_psrr(CASES, "psrr_point.dat", log, "vin", "vout")

    assert psrr == pytest.approx([26.0206, 20.0, 10.0], abs=1e-3)
    assert run.at_db((freq, psrr), 1e6) == pytest.approx(20.0)
    assert (vin, vout) == (1.3000012, 1.1988512)


@pytest.mark.parametrize("table, log", [("absent.dat", "psrr_point.log"), ("psrr_point.dat", "psrr_point_garbled.log")])
def test_psrr_run_with_a_missing_table_or_garbled_point_fails(table, log):
    with pytest.raises((ModelError, run.WrdataError)):
        run.read_psrr(CASES, table, (CASES / log).read_text(), "vin", "vout")


def test_points_where_the_output_fell_are_left_out():
    sweep = {"vin": np.array([1.4, 1.3, 1.2]), "vout": np.array([1.2, 0.61, 0.59])}

    assert held_up(sweep, 1.2)["vin"].tolist() == [1.4, 1.3]


def test_a_sweep_without_the_output_fails():
    with pytest.raises(ModelError):
        held_up({"vin": np.array([1.4, 1.3])}, 1.2)


def test_switch_line_of_a_lost_value_fails():
    feed = np.full(11, 1e-6, dtype=complex)
    feed[3] = np.nan
    with pytest.raises(ModelError):
        fit_switch(FREQ, feed, np.full(11, 2e-6), 2e-6, 3e-7, 3e-4, (1e3, 1e5))


def test_amplifier_drive_needs_every_node():
    with pytest.raises(KeyError):
        amplifier_drive({"offset": 0.0}, {"vin": np.array([1.8]), "amp": np.array([0.9])})
