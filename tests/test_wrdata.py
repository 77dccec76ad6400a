#------------------------------------------------------------------------------
# test_wrdata.py : reading ngspice wrdata tables
#------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from ldomeas.wrdata import WrdataError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases" / "wrdata"


def test_pairs_become_complex():
    freq, vectors = read_wrdata(CASES / "complex_pairs.dat")

    assert freq.tolist() == [1e3, 1e4]
    assert np.allclose(vectors["v(x)"], [1 - 0.5j, 0.5 - 1j])
    assert np.allclose(vectors["i(vi)"], [2e-3, 1e-3 - 1e-3j])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WrdataError):
        read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("name", [
    "garbled_empty.dat", "garbled_header_only.dat", "garbled_nan_value.dat",
    "garbled_word_value.dat", "garbled_short_row.dat", "garbled_unpaired_column.dat",
])
def test_garbled_table_fails(name):
    with pytest.raises(WrdataError):
        read_wrdata(CASES / name)
