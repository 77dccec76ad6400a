#------------------------------------------------------------------------------
# test_mismatch.py : mismatch statistics of the reg bench
#------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from ldomeas.mismatch import MismatchError, collect, read_figure, statistics

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"


def test_known_answer():
    result = statistics(collect(CASES / "runs", "typical", 4))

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


def test_missing_sample_fails():
    with pytest.raises(MismatchError):
        collect(CASES / "runs", "typical", 5)


@pytest.mark.parametrize("name", [
    "garbled_nan.log", "garbled_two_points.log", "garbled_other_name.log", "garbled_empty.log",
])
def test_garbled_log_fails(name):
    with pytest.raises(MismatchError):
        read_figure(CASES / name, "offset_pct")


def test_one_sample_is_not_a_statistic():
    with pytest.raises(MismatchError):
        statistics({1: (0.1, 0.1)})
