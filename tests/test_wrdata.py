#------------------------------------------------------------------------------
# test_wrdata.py : reading ngspice wrdata tables
#------------------------------------------------------------------------------
import numpy as np
import pytest

from ldomeas.wrdata import WrdataError, read_wrdata

TABLE = """ frequency v(x) v(x) i(vi) i(vi)
 1.0e+03  1.0 -0.5  2.0e-3  0.0
 1.0e+04  0.5 -1.0  1.0e-3 -1.0e-3
"""


def test_pairs_become_complex(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(TABLE)
    freq, vectors = read_wrdata(path)

    assert freq.tolist() == [1e3, 1e4]
    assert np.allclose(vectors["v(x)"], [1 - 0.5j, 0.5 - 1j])
    assert np.allclose(vectors["i(vi)"], [2e-3, 1e-3 - 1e-3j])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WrdataError):
        read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize(
    "text",
    [
        "",
        " frequency v(x) v(x)\n",
        " frequency v(x) v(x)\n 1e3 1.0 nan\n",
        " frequency v(x) v(x)\n 1e3 1.0 oops\n",
        " frequency v(x) v(x)\n 1e3 1.0\n",
        " frequency v(x) v(y)\n 1e3 1.0 2.0\n",
    ],
)
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(WrdataError):
        read_wrdata(path)
