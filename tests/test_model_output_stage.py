#------------------------------------------------------------------------------
# test_model_output_stage.py : ripple injection, minimum load and OTA ceiling
#------------------------------------------------------------------------------
import csv
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ldomeas.model import (ModelError, ceiling_current, eliminate, fit_ceiling, fit_injection, fit_load_dynamics,
                           fit_load_law, gated_gain, load_at_output, load_drive, load_from_ground, minimum_load,
                           model_card, read_values, replica_response)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
FREQ = np.logspace(3, 8, 51)
S = 2j * np.pi * FREQ


def rows(name):
    with open(CASES / name) as handle:
        return [{key: float(value) for key, value in row.items()}
                for row in csv.DictReader(line for line in handle if not line.startswith("#"))]


#------------------------------------------------------------------------------
# a forced port set free
#------------------------------------------------------------------------------
def test_freeing_the_middle_of_two_conductances_leaves_them_in_series():
    # a - g1 - m - g2 - b, with m forced; freed, a sees g1 g2 / (g1 + g2) to b
    g1, g2 = 3e-6, 1e-6
    one = np.ones(3, dtype=complex)
    y = {("a", "a"): g1 * one, ("a", "m"): -g1 * one, ("a", "b"): 0 * one,
         ("m", "a"): -g1 * one, ("m", "m"): (g1 + g2) * one, ("m", "b"): -g2 * one,
         ("b", "a"): 0 * one, ("b", "m"): -g2 * one, ("b", "b"): g2 * one}
    fb = {"a": 0 * one, "m": 0.5 * one, "b": 0 * one}
    freed, freed_fb = eliminate(y, fb, "m", ("a", "b"), ("a", "b"))

    assert freed["a", "a"] == pytest.approx(g1 * g2 / (g1 + g2) * one)
    assert freed["a", "b"] == pytest.approx(-g1 * g2 / (g1 + g2) * one)
    assert freed_fb["a"] == pytest.approx(0.5 * g1 / (g1 + g2) * one)


def test_a_port_without_admittance_cannot_be_freed():
    zero = np.zeros(3, dtype=complex)
    with pytest.raises(ModelError):
        eliminate({("m", "m"): zero, ("a", "m"): zero, ("m", "a"): zero, ("a", "a"): zero},
                  {"a": zero, "m": zero}, "m", ("a",), ("a",))


#------------------------------------------------------------------------------
# ripple injection
#------------------------------------------------------------------------------
@pytest.mark.parametrize("case", rows("injection.csv"))
def test_injection_corner_with_its_diode_node_free(case):
    gm, diode, rx, cx = case["gm_s"], case["diode_s"], case["rx_ohm"], case["cx_f"]
    held = 1 / (1 + S * rx * cx)
    y = {("gate_buf", "ibf_buf"): gm * held, ("gate", "ibf_buf"): 0 * S,
         ("ibf_buf", "vin"): -diode + 0 * S, ("ibf_buf", "ibf_buf"): diode + 1 / (rx + 1 / (S * cx))}
    found_gm, corner, misfit = fit_injection(FREQ, y, (1e3, 3e6))

    assert found_gm == pytest.approx(gm, rel=1e-3)
    assert corner == pytest.approx(case["corner_hz"], rel=1e-3)
    assert misfit < 1e-3


def test_injection_that_pulls_gate_down_fails():
    y = {("gate_buf", "ibf_buf"): -2e-5 / (1 + S * 1.4e-6), ("gate", "ibf_buf"): 0 * S,
         ("ibf_buf", "vin"): -2e-5 + 0 * S, ("ibf_buf", "ibf_buf"): 2e-5 + 0 * S}
    with pytest.raises(ModelError):
        fit_injection(FREQ, y, (1e3, 3e6))


#------------------------------------------------------------------------------
# minimum load along the load
#------------------------------------------------------------------------------
def law_of(case):
    return {"load_base": case["base_a"], "load_line": case["line_s"], "load_gate": case["gate"],
            "load_ratio": case["ratio"], "load_knee": case["knee_a"], "vin_op": case["vin_op_v"]}


@pytest.mark.parametrize("case", rows("minimum_load.csv"))
def test_minimum_load_is_what_its_own_gate_leaves(case):
    law = law_of(case)
    output = np.linspace(0, 1e-3, 41)
    vin = case["vin_op_v"] - 20 * output
    load = load_at_output(output, vin, law)

    assert load == pytest.approx(minimum_load(load_drive(vin, output + load, law), law), rel=1e-9, abs=1e-15)
    # on, the mirror gives back ratio times what the gated share leaves of its input
    on = load > 20 * law["load_ratio"] * law["load_knee"]
    linear = law["load_ratio"] * (law["load_base"] + law["load_line"] * (vin - law["vin_op"])
                                  - law["load_gate"] * output) / (1 + law["load_ratio"] * law["load_gate"])
    assert load[on] == pytest.approx(linear[on], rel=1e-3)
    assert load[-1] < 1e-3 * load[0]


def sweeps_of(case):
    law = law_of(case)

    def sweep(output):
        vin = case["vin_op_v"] - 20 * output
        load = load_at_output(output, vin, law)
        drive = load_drive(vin, output + load, law)
        on = law["load_base"] + law["load_line"] * (vin - law["vin_op"])
        off = case["off_base_a"] + law["load_line"] * (vin - law["vin_op"])
        ground = load + off + (on - off) * 0.5 * (1 + np.tanh(0.5 * drive / law["load_knee"]))
        return {"pass": output, "sink": ground, "vin": vin}

    return {"minimum": sweep(np.arange(5e-6, 66e-6, 5e-6)), "load": sweep(np.arange(30e-6, 1.01e-3, 25e-6))}


@pytest.mark.parametrize("case", rows("minimum_load.csv"))
def test_minimum_load_law_from_its_own_sweeps(case):
    sweeps = sweeps_of(case)
    base, gate, knee, off, misfit = fit_load_law(sweeps, case["ratio"], case["line_s"], case["vin_op_v"])

    assert misfit < 2e-3
    assert base == pytest.approx(case["base_a"], rel=0.02)
    assert gate == pytest.approx(case["gate"], rel=0.02)
    assert off == pytest.approx(case["off_base_a"], rel=0.02)


@pytest.mark.parametrize("case", rows("minimum_load.csv"))
def test_minimum_load_law_meets_a_held_gain(case):
    # Held to a gated gain a tenth above its own at the point, the law moves
    # its share of the array current to give it.
    law = law_of(case)
    output, vin = np.array([5e-6]), np.array([case["vin_op_v"]])
    gain = case["ratio"] * case["gate"] * 1.1
    _, gate, _, _, _ = fit_load_law(sweeps_of(case), case["ratio"], case["line_s"], case["vin_op_v"],
                                    [(output[0], vin[0], gain, 30.0)])
    drive = load_drive(vin, output + load_at_output(output, vin, law), law)

    assert float(drive[0]) > 0
    assert gate == pytest.approx(1.1 * case["gate"], rel=0.01)


def test_minimum_load_from_a_ground_pin():
    law = {"load_base": 6e-6, "load_line": 0.0, "vin_op": 1.9}
    ground = np.array([9.2e-6, 9.0e-6, 40e-6, 200e-6])
    load = load_from_ground(ground, np.full(4, 1.9), law, 9.2e-6)

    # off at or below the off-state input, the on-state input taken off far above it
    assert load[:2] == pytest.approx([0.0, 0.0])
    assert load[3] == pytest.approx(200e-6 - 6e-6, rel=1e-6)
    assert np.all(np.diff(load) >= 0)


#------------------------------------------------------------------------------
# minimum load with no load current
#------------------------------------------------------------------------------
def columns_of(case):
    input_lag = 1 / (1 + 1j * FREQ / case["f_load_hz"])
    replica = 1 / ((1 + 1j * FREQ / case["f_replica_hz"]) * (1 + 1j * FREQ / case["f_replica2_hz"]))
    mirror, gated = case["ratio"] * input_lag, case["gain"] * input_lag * replica
    y = {}

    # Each column moves the array current (A) and the mirror input (B); the
    # load gives back X = mirror B - gated A, the output pin carries X - A
    # and the ground pin X + B.
    for column, array, floor in (("ibb_pass", 0 * S, -case["floor_s"] + 0 * S),
                                 ("gate", -case["gm_s"] + 0 * S, 0 * S),
                                 ("vin", case["vin_s"] + 0 * S, case["line_s"] + S * case["c_load_f"])):
        load = mirror * floor - gated * array
        y["vout_pass", column], y["sink", column] = load - array, load + floor
    return y, replica


@pytest.mark.parametrize("case", rows("load_columns.csv"))
def test_minimum_load_dynamics_from_its_columns(case):
    y, replica = columns_of(case)
    dynamics, misfits = fit_load_dynamics(FREQ, y)

    assert dynamics["load_ratio"] == pytest.approx(case["ratio"], rel=1e-3)
    assert dynamics["f_load"] == pytest.approx(case["f_load_hz"], rel=1e-3)
    assert dynamics["gain"] == pytest.approx(case["gain"], rel=1e-3)
    assert gated_gain(y) == pytest.approx(case["gain"], rel=1e-6)
    assert np.max(np.abs(replica_response(FREQ, dynamics) - replica)) < 2e-3
    assert dynamics["load_line"] == pytest.approx(case["line_s"], rel=1e-3)
    assert dynamics["c_load"] == pytest.approx(case["c_load_f"], rel=1e-3)
    assert max(misfits.values()) < 1e-2


def test_minimum_load_ratio_given_from_elsewhere_is_kept():
    case = rows("load_columns.csv")[0]
    y, _ = columns_of(case)
    dynamics, _ = fit_load_dynamics(FREQ, y, 20.0)

    assert dynamics["load_ratio"] == 20.0
    assert dynamics["f_load"] == pytest.approx(case["f_load_hz"], rel=1e-3)


def test_minimum_load_dynamics_need_their_columns():
    y, _ = columns_of(rows("load_columns.csv")[0])
    del y["sink", "ibb_pass"]
    with pytest.raises(ModelError):
        fit_load_dynamics(FREQ, y)


#------------------------------------------------------------------------------
# OTA output ceiling
#------------------------------------------------------------------------------
@pytest.mark.parametrize("case", rows("ceiling.csv"))
def test_ceiling_round_trip(case):
    level = np.linspace(case["level_op_v"], case["level_op_v"] - 0.35, 15)
    level_op, ceiling = case["level_op_v"], case["ceiling_v"]
    drive = -ceiling_current(level - ceiling, case["ceiling_s"], case["knee_v"], level_op - ceiling)
    found, conductance, knee = fit_ceiling(level, drive, level_op, case["conductance_s"])
    model = ceiling_current(level - found, conductance, knee, level_op - found)

    assert np.max(np.abs(model + drive)) < 0.05 * np.max(np.abs(drive))


def test_ceiling_vanishes_at_the_operating_point():
    # a ceiling at -0.23 V below VIN, the operating point at -0.2 V
    around = np.array([-0.2001, -0.2, -0.1999]) + 0.23

    assert np.abs(ceiling_current(around, 1.6e-6, 0.04, 0.03)).max() < 1e-12


def test_nothing_to_carry_gives_no_ceiling():
    _, conductance, _ = fit_ceiling(np.linspace(-0.6, -0.9, 8), np.full(8, 1e-9), -0.6, 0.04e-6)

    assert conductance == 0.0


def test_garbled_ceiling_points_fail():
    with pytest.raises(ModelError):
        fit_ceiling(np.array([-0.3, np.nan, -0.2]), np.full(3, 1e-9), -0.2, 1e-6)
    with pytest.raises(ModelError):
        fit_ceiling(np.linspace(-0.3, -0.2, 4), np.full(3, 1e-9), -0.2, 1e-6)


#------------------------------------------------------------------------------
# the compiled model's minimum load against its own equations
#------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is missing"
    folder = tmp_path_factory.mktemp("stage")
    subprocess.run(["openvaf", str(ROOT / "va" / "ldo_model.va"), "-o", str(folder / "ldo_model.osdi")],
                   check=True, capture_output=True)
    return folder


LAW = {"i_spec": 7e-5, "v_th": 0.33, "slope": 1.8, "dibl": 0.06, "clm": 0.7, "v_clm": 0.25, "theta": 0.1,
       "soft": 1.5, "r_switch": 10.0, "v_switch": 1.0, "amp_floor": 0.05, "knee_g": 5e-5, "knee_v": 0.03,
       "gate_floor": 0.45, "vin_op": 1.8, "vout_op": 1.2, "amp_op": 1.0, "gate_op": 1.25, "offset": 0.0,
       "i_ground": 30e-6, "ro_ota": 1e12, "g_source": 0.0, "g_follower": 0.0}


@pytest.mark.parametrize("iload", [2e-6, 20e-6, 400e-6])
def test_model_input_current_holds_the_minimum_load(compiled, iload):
    case = rows("minimum_load.csv")[1]
    load = {key: value for key, value in law_of(case).items() if key != "vin_op"}
    (compiled / "card.spice").write_text(model_card("ldo_fit", dict(LAW, **load)))
    deck = (CASES / "load_test.sp").read_text()
    (compiled / "load.sp").write_text(deck.format(card=compiled / "card.spice", iload=iload,
                                                  osdi=compiled / "ldo_model.osdi"))
    done = subprocess.run(["ngspice", "-b", "load.sp"], cwd=compiled, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout
    found = read_values(done.stdout, ["v(vout)", "i(vin)"])

    # With the follower's and OTA's conductances to VIN taken out, the input
    # carries the output's load, the divider's 4 uA, the minimum load and the
    # rest of the ground current.
    output = iload + found["v(vout)"] / 300e3
    expected = output + float(load_at_output(output, 1.8, dict(load, vin_op=1.8))) + LAW["i_ground"]
    assert -found["i(vin)"] == pytest.approx(expected, rel=1e-4)
