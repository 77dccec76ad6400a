#------------------------------------------------------------------------------
# loop.py : loop gain by Tian's method and its margins
#------------------------------------------------------------------------------
"""Loop gain from the two AC runs of Tian's method, and its stability margins.

The loop is broken between the driving node Y and the sensing node X by a
series source VI (X positive) and a current source II injecting into X.
Run 1 has VI = 1, II = 0 and gives v(X), v(Y). Run 2 has VI = 0, II = 1 and
gives the current through VI (from X to Y).
"""

from dataclasses import dataclass

import numpy as np


class LoopError(ValueError):
    pass


def tian_loop_gain(vx, vy, i_through):
    """Return the loop gain T from Middlebrook's Tv and Ti."""
    vx, vy, i_through = (np.asarray(v, dtype=complex) for v in (vx, vy, i_through))
    if np.any(vx == 0) or np.any(i_through == 1):
        raise LoopError("degenerate injection: a run gave no response")

    # voltage and current return ratios
    tv = -vy / vx
    ti = i_through / (1 - i_through)

    return (tv * ti - 1) / (tv + ti + 2)


@dataclass
class Margins:
    crossover_hz: float
    phase_margin_deg: float
    gain_margin_db: float | None


def _interpolate(freq, values, k, target):
    """Log-frequency interpolation of a crossing between points k and k+1."""
    a, b = values[k], values[k + 1]
    share = (target - a) / (b - a)
    logf = np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k]))
    return 10 ** logf, share


def margins(freq, gain):
    """Phase margin at the worst unity crossing, its frequency, and the gain margin.

    The phase is unwrapped from its principal value at the lowest frequency.
    A margin is folded into (-180, 180], so a loop of the wrong sign reads
    negative.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 2 or freq.size != gain.size:
        raise LoopError("need matching frequency and gain vectors")
    if np.any(np.diff(freq) <= 0):
        raise LoopError("frequency must rise")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # unity crossings
    crossings = np.nonzero(np.sign(magnitude_db[:-1]) != np.sign(magnitude_db[1:]))[0]
    if crossings.size == 0:
        raise LoopError("the loop gain never crosses unity in the sweep")

    worst = None
    for k in crossings:
        at, share = _interpolate(freq, magnitude_db, k, 0.0)
        phase_at = phase[k] + share * (phase[k + 1] - phase[k])
        margin = (phase_at + 360) % 360 - 180
        if margin <= -180:
            margin += 360
        if worst is None or margin < worst[1]:
            worst = (at, margin)

    # gain margin at the first -180 degree crossing above the last unity crossing
    gain_margin = None
    above = np.arange(crossings[-1], freq.size - 1)
    for k in above:
        if (phase[k] + 180) * (phase[k + 1] + 180) <= 0 and phase[k] != phase[k + 1]:
            _, share = _interpolate(freq, phase, k, -180.0)
            gain_margin = -(magnitude_db[k] + share * (magnitude_db[k + 1] - magnitude_db[k]))
            break

    return Margins(crossover_hz=worst[0], phase_margin_deg=worst[1], gain_margin_db=gain_margin)


def gain_db_at(freq, gain, at):
    """Loop-gain magnitude in dB at one frequency, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    magnitude_db = 20 * np.log10(np.abs(np.asarray(gain, dtype=complex)))
    if freq.size < 2 or freq.size != magnitude_db.size:
        raise LoopError("need matching frequency and gain vectors")
    if not freq[0] <= at <= freq[-1]:
        raise LoopError(f"{at:g} Hz lies outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log10(at), np.log10(freq), magnitude_db))
