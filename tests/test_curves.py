#------------------------------------------------------------------------------
# test_curves.py : real wrdata tables and the datasheet curve measures
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plot_curves as curves  # noqa: E402
from ldomeas.wrdata import WrdataError, read_wrdata_real  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "curves"


#------------------------------------------------------------------------------
# real tables
#------------------------------------------------------------------------------
def test_real_table_columns_become_vectors():
    time, vectors = read_wrdata_real(CASES / "real_table.dat")

    assert time.tolist() == [0.0, 1e-6, 2e-6]
    assert sorted(vectors) == ["v(en)", "v(vout)"]
    assert vectors["v(en)"].tolist() == [0.0, 1.8, 1.8]
    assert vectors["v(vout)"].tolist() == [1e-8, 0.6, -1.2e-3]


def test_missing_real_table_fails(tmp_path):
    with pytest.raises(WrdataError):
        read_wrdata_real(tmp_path / "absent.dat")


@pytest.mark.parametrize("name", [
    "garbled_empty.dat", "garbled_scale_only.dat", "garbled_header_only.dat",
    "garbled_infinite_value.dat", "garbled_word_value.dat", "garbled_short_row.dat",
    "garbled_long_row.dat", "garbled_complex_pairs.dat", "garbled_repeated_time.dat",
    "garbled_falling_time.dat",
])
def test_garbled_real_table_fails(name):
    with pytest.raises(WrdataError):
        read_wrdata_real(CASES / name)


#------------------------------------------------------------------------------
# measures
#------------------------------------------------------------------------------
def test_psrr_is_input_over_output():
    values = curves.psrr_db([1.0, 1.0, 0.5], [0.1, 0.01j, 1.0])
    assert values == pytest.approx([20.0, 40.0, -6.0206], abs=1e-3)


def test_psrr_without_output_response_fails():
    with pytest.raises(curves.CurveError):
        curves.psrr_db([1.0], [0.0])


def test_value_at_frequency_is_log_interpolated():
    freq = np.array([1e5, 1e7])
    assert curves.at_frequency(freq, np.array([20.0, 0.0]), 1e6) == pytest.approx(10.0)
    with pytest.raises(curves.CurveError):
        curves.at_frequency(freq, np.array([20.0, 0.0]), 1e8)


def test_first_rise_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 1.0, 0.0, 1.0])
    assert curves.first_rise(time, values, 0.25) == pytest.approx(1.25)


@pytest.mark.parametrize("values", [[0.0, 0.1, 0.2], [1.0, 0.0, 1.0]])
def test_first_rise_without_a_rising_crossing_fails(values):
    with pytest.raises(curves.CurveError):
        curves.first_rise(np.arange(3.0), np.array(values), 0.5)


def test_limit_code_weights_its_bits():
    high, low = 1.8, 0.0
    code = curves.limit_code([high, low, low, high], [low, high, low, high], [low, low, high, high], 0.9)
    assert code.tolist() == [1, 2, 4, 7]


def load_step_record():
    time = np.linspace(0, 25e-6, 2501)
    load = np.interp(time, [0, 2e-6, 3e-6, 12e-6, 13e-6, 25e-6], [50e-6, 50e-6, 500e-6, 500e-6, 50e-6, 50e-6])
    vout = np.full(time.size, 1.2)
    vout[(time > 2.5e-6) & (time < 2.6e-6)] = 1.1
    vout[(time > 11e-6) & (time < 12.005e-6)] = 1.19
    vout[(time > 13e-6) & (time < 13.1e-6)] = 1.32
    return time, vout, load


def test_step_excursions_from_the_level_before_each_edge():
    _, vout, load = load_step_record()
    undershoot, overshoot = curves.step_excursions(vout, load)
    assert undershoot == pytest.approx(0.1)
    assert overshoot == pytest.approx(0.13)


def test_step_that_stays_high_fails():
    _, vout, load = load_step_record()
    load[-500:] = load.max()
    with pytest.raises(curves.CurveError):
        curves.step_excursions(vout, load)


def test_corners_are_gathered_through_includes():
    found = curves.corners(CASES / "with_include.toml")
    assert sorted(found) == ["hot", "typical"]
    assert found["typical"]["vdd"] == 1.8


def test_missing_include_fails():
    with pytest.raises(curves.CurveError):
        curves.corners(CASES / "missing_include.toml")


#------------------------------------------------------------------------------
# whole script on made-up runs
#------------------------------------------------------------------------------
CORNERS = (CASES / "corners.toml").read_text()


def write_table(path, scale, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    header = [scale[0]]
    data = [scale[1]]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            header += [name, name]
            data += [values.real, values.imag]
        else:
            header.append(name)
            data.append(values)
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(data))
    path.write_text(" " + " ".join(header) + "\n" + rows + "\n")


def make_runs(root):
    freq = np.logspace(1, 9, 321)
    s = 2j * np.pi * freq
    for corner in ("typical", "sf_cold", "fs_hot"):
        folder = root / f"psrr_curve_{corner}" / "spec" / "psrr_curve" / corner
        for rail in ("1.6", "1.95"):
            for load in ("50u", "500u"):
                vout = 1e-3 * (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e8))
                write_table(folder / f"psrr_{load}_{rail}.dat", ("frequency", freq),
                            {"v(vin)": np.ones(freq.size, dtype=complex), "v(vout)": vout})

    for corner in ("typical", "slow_cold", "fast_hot"):
        folder = root / f"step_curve_{corner}" / "spec" / "step_curve" / corner
        time, vout, load = load_step_record()
        write_table(folder / "step.dat", ("time", time), {"v(vout)": vout, "iload_a": load})

    # Tian's voltage run alone gives T when the current run's return ratio is huge
    folder = root / "loop_curve_typical" / "spec" / "loop_curve" / "typical"
    for load in ("50u", "500u"):
        gain = (2 * np.pi * 2e6 / s) / (1 + s / (2 * np.pi * 4e6))
        write_table(folder / f"loop_{load}_tv.dat", ("frequency", freq),
                    {"v(x)": np.ones(freq.size, dtype=complex), "v(y)": -gain})
        write_table(folder / f"loop_{load}_ti.dat", ("frequency", freq),
                    {"i(vi)": np.full(freq.size, 1 - 1e-9, dtype=complex)})

    time = np.linspace(0, 35e-6, 3501)

    def edge(at):
        return 1.8 * (time >= at)

    folder = root / "wake_curve_typical" / "spec" / "wake_curve" / "typical"
    write_table(folder / "wake.dat", ("time", time), {
        "v(en)": edge(2.3e-6), "v(en_bias)": edge(3.5e-6), "v(en_amp)": edge(6.5e-6),
        "v(ilim0)": edge(8.5e-6), "v(ilim1)": edge(9.5e-6), "v(ilim2)": edge(10.5e-6),
        "v(ready)": edge(17.5e-6), "v(vout)": np.clip((time - 8e-6) / 5e-6, 0, 1) * 1.2,
    })

    folder = root / "pd_curve_fast_hot" / "spec" / "pd_curve" / "fast_hot"
    temperature = np.arange(-20.0, 86.0, 15.0)
    write_table(folder / "pd_temperature.dat", ("temperature", temperature),
                {"input_a": 1e-8 * 2 ** (temperature / 15)})

    load = np.array([0, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 500e-6])
    for corner, hot in (("typical", 60e-6), ("fs_hot", 160e-6)):
        folder = root / f"iq_curve_{corner}" / "spec" / "iq_curve" / corner
        write_table(folder / "iq_load.dat", ("load_a", load), {
            "ground_cold_a": np.full(load.size, 45e-6), "ground_room_a": np.full(load.size, 55e-6),
            "ground_hot_a": hot - (hot - 80e-6) * load / load[-1]})


def test_script_draws_every_curve(tmp_path, capsys):
    make_runs(tmp_path / "runs")
    (tmp_path / "curves.toml").write_text(CORNERS)
    out = tmp_path / "png"
    status = curves.main(["plot_curves", "--runs", str(tmp_path / "runs"),
                          "--config", str(tmp_path / "curves.toml"), "--out", str(out)])
    printed = capsys.readouterr().out

    assert status == 0
    for name in ("psrr", "loop", "step", "wake", "pd_temperature", "ground_current"):
        picture = out / f"{name}.png"
        assert picture.read_bytes()[1:4] == b"PNG"
        assert picture.stat().st_size < 100_000
    assert printed.count("wrote ") == 6


def test_script_reads_figures_off_the_curves(tmp_path, capsys):
    make_runs(tmp_path / "runs")
    (tmp_path / "curves.toml").write_text(CORNERS)
    curves.main(["plot_curves", "--runs", str(tmp_path / "runs"),
                 "--config", str(tmp_path / "curves.toml"), "--out", str(tmp_path / "png")])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if not line.startswith("wrote"):
            label, value = line.rsplit(None, 2)[:2]
            figures[label.strip()] = float(value)

    # 60 dB less the zero at 10 kHz, 20 dB a decade
    assert figures["PSRR at 1 MHz, typical, 500u, 1.6 V"] == pytest.approx(20.0, abs=0.1)
    # crossover where f^2 (1 + f^2 / 16e12) = 4e12, so 1.820 MHz and 65.53 deg
    assert figures["phase margin, typical, 50u"] == pytest.approx(65.53, abs=0.2)
    assert figures["crossover, typical, 50u"] == pytest.approx(1.820, rel=0.01)
    assert figures["undershoot, typical"] == pytest.approx(100.0)
    assert figures["overshoot on release, slow_cold"] == pytest.approx(130.0)
    assert figures["ready after EN, typical"] == pytest.approx(15.2, abs=0.02)
    assert figures["power-down input at 85 C, fast_hot"] == pytest.approx(1e-2 * 2 ** (85 / 15), rel=1e-4)
    assert figures["ground current at 0 uA, 85 C, fs_hot"] == pytest.approx(160.0)
    assert figures["ground current at 500 uA, 85 C, fs_hot"] == pytest.approx(80.0)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_script_fails_on_a_bad_run_and_writes_nothing(tmp_path, damage):
    make_runs(tmp_path / "runs")
    (tmp_path / "curves.toml").write_text(CORNERS)
    table = tmp_path / "runs" / "step_curve_fast_hot" / "spec" / "step_curve" / "fast_hot" / "step.dat"
    if damage == "missing":
        table.unlink()
    else:
        table.write_text(table.read_text().replace("e-05", "e-0x", 1))
    out = tmp_path / "png"
    status = curves.main(["plot_curves", "--runs", str(tmp_path / "runs"),
                          "--config", str(tmp_path / "curves.toml"), "--out", str(out)])

    assert status == 1
    assert not out.exists()
