#------------------------------------------------------------------------------
# test_mismatch.py : mismatch statistics of the reg bench
#------------------------------------------------------------------------------
import math

import pytest

from ldomeas.mismatch import MismatchError, collect, read_figure, statistics


def write_sample(folder, corner, number, offset, error):
    run = folder / f"{corner}_sample_{number}"
    run.mkdir()
    (run / "run.log").write_text(f"error_pct = {error}\nnote: noise\noffset_pct = {offset}\n")


def test_known_answer(tmp_path):
    for number, offset in enumerate([1.0, -1.0, 2.0, 0.0], start=1):
        write_sample(tmp_path, "typical", number, offset, abs(offset) + 0.1)
    result = statistics(collect(tmp_path, "typical", 4))

    assert result["mean_pct"] == pytest.approx(0.5)
    assert result["sigma_pct"] == pytest.approx(math.sqrt(5 / 3))
    assert result["three_sigma_pct"] == pytest.approx(3 * math.sqrt(5 / 3))
    assert result["bound_pct"] == pytest.approx(0.5 + 3 * math.sqrt(5 / 3))
    assert result["worst_sample"] == 3
    assert result["worst_error_pct"] == pytest.approx(2.1)


@pytest.mark.parametrize("errors, worst", [([0.2, 1.5], 2), ([1.5, 0.2], 1)])
def test_worst_sample_in_either_order(errors, worst):
    samples = {number: (0.0, error) for number, error in enumerate(errors, start=1)}
    assert statistics(samples)["worst_sample"] == worst


def test_missing_sample_fails(tmp_path):
    write_sample(tmp_path, "typical", 1, 0.1, 0.1)
    with pytest.raises(MismatchError):
        collect(tmp_path, "typical", 2)


@pytest.mark.parametrize("text", ["offset_pct = nan\n", "offset_pct = 1.2.3\n", "offset = 1\n", ""])
def test_garbled_log_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MismatchError):
        read_figure(log, "offset_pct")


def test_one_sample_is_not_a_statistic():
    with pytest.raises(MismatchError):
        statistics({1: (0.1, 0.1)})
