#------------------------------------------------------------------------------
# wrdata.py : reader for ngspice wrdata tables
#------------------------------------------------------------------------------
"""Read tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import numpy as np


class WrdataError(ValueError):
    pass


def read_columns(path, header_ok, header_problem):
    """Return (header, table) of a wrdata file whose header passes header_ok."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WrdataError(f"{path}: {error.strerror}") from error

    if not header_ok(header):
        raise WrdataError(f"{path}: header {header!r} {header_problem}")
    if not rows:
        raise WrdataError(f"{path}: no data rows")

    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WrdataError(f"{path}: unparsed row ({error})") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise WrdataError(f"{path}: rows do not match the header's {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise WrdataError(f"{path}: a value is not finite")
    return header, table


def read_wrdata(path):
    """Return (scale, {name: complex array}) from an AC table, real and imaginary columns paired."""
    header, table = read_columns(path, lambda names: len(names) >= 3 and (len(names) - 1) % 2 == 0,
                                "is not a scale and value pairs")
    names = header[1::2]
    if header[2::2] != names:
        raise WrdataError(f"{path}: columns are not real and imaginary pairs")
    vectors = {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(names)}
    return table[:, 0], vectors


def read_wrdata_real(path):
    """Return (scale, {name: real array}) from a transient or other real table, one column a vector."""
    # a complex table repeats each name over its two columns
    header, table = read_columns(path, lambda names: len(names) >= 2 and len(set(names)) == len(names),
                                "is not a scale and vectors of distinct names, so the table is not real")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WrdataError(f"{path}: the scale {header[0]} does not rise")
    vectors = {name: table[:, 1 + k] for k, name in enumerate(header[1:])}
    return table[:, 0], vectors
