#------------------------------------------------------------------------------
# test_datasheet_table.py : electrical table from a run's values
#------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "datasheet_table.py"
spec = importlib.util.spec_from_file_location("datasheet_table", SCRIPT)
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


# ------------------------------------------------------------------------------
# Worst point
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("points", [
    [("typical", 15.0), ("fs_hot", 11.9)],
    [("fs_hot", 11.9), ("typical", 15.0)],
])
def test_lower_limit_takes_the_least(points):
    assert datasheet_table.worst({"min": 10}, points) == ("fs_hot", 11.9)


@pytest.mark.parametrize("points", [
    [("typical", 55.0), ("fast_hot", 305.0)],
    [("fast_hot", 305.0), ("typical", 55.0)],
])
def test_upper_limit_takes_the_greatest(points):
    assert datasheet_table.worst({"max": 70}, points) == ("fast_hot", 305.0)


def test_window_takes_the_farthest_from_its_middle():
    points = [("typical", 1.2002), ("sf_cold", 1.1916), ("fast_hot", 1.2011)]
    assert datasheet_table.worst({"min": 1.164, "max": 1.236}, points)[0] == "sf_cold"


def test_summary_reads_typical_and_range():
    points = [("typical iload=50u", 15.9), ("typical iload=500u", 15.0), ("slow_cold iload=500u", 12.8)]
    result = datasheet_table.summary({"min": 10}, points)
    assert result["typical"] == 15.0
    assert (result["least"], result["greatest"]) == (12.8, 15.9)
    assert result["where"] == "slow_cold iload=500u"


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def test_values_are_grouped_by_row():
    values = datasheet_table.read_values(CASES / "values.csv")
    assert values["psrr_1m"] == [("typical", 15.0), ("fs_hot", 11.9)]


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "absent.csv")


def test_garbled_value_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(CASES / "garbled_value.csv")


def test_row_without_a_value_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table([{"name": "psrr_1m", "min": 10}], {"phase_margin": [("typical", 60.0)]})
