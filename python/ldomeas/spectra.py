#------------------------------------------------------------------------------
# spectra.py : supply ripple shapes and their measures
#------------------------------------------------------------------------------
"""Rectifier ripple shapes for the rail, tone amplitudes and PSRR bands."""

import math

import numpy as np

CARRIER_HZ = 13.56e6
ASK_HZ = 100e3


class SpectraError(ValueError):
    pass


#------------------------------------------------------------------------------
# rail shapes, as ngspice B-source expressions of time
#------------------------------------------------------------------------------
def full_wave(ripple, dip, depth):
    """Full-wave rectified carrier (ripple at twice the carrier) with an ASK
    envelope: the rail dips by dip and the ripple shrinks by depth in the
    low half of each ASK period. ripple is peak to peak, in volts."""
    ask = f"0.5*(1+tanh(20*sin(6.283185307*{ASK_HZ:g}*time)))"
    wave = f"(abs(sin(3.141592654*{2 * CARRIER_HZ:g}*time))-{2 / math.pi:.6f})"
    return f"{ripple:g}*{wave}*(1-{depth:g}*{ask})-{dip:g}*{ask}"


def half_wave(ripple):
    """Half-wave rectified carrier, ripple at the carrier, peak to peak in volts."""
    return f"{ripple:g}*(max(sin(6.283185307*{CARRIER_HZ:g}*time),0)-{1 / math.pi:.6f})"


#------------------------------------------------------------------------------
# measures
#------------------------------------------------------------------------------
def tone(time, values, freq):
    """Amplitude of one tone in a uniformly sampled record, Hann-windowed."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 16 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise SpectraError("the record is too short, uneven or not finite")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise SpectraError("the record is not uniformly sampled")
    if (time[-1] - time[0]) * freq < 4:
        raise SpectraError(f"the record holds fewer than four periods of {freq:g} Hz")
    window = np.hanning(time.size)
    values = values - np.average(values, weights=window)
    return float(2 * abs(np.sum(window * values * np.exp(-2j * np.pi * freq * time))) / np.sum(window))


def worst_in_band(freq, psrr_db, low, high):
    """(lowest PSRR in dB, its frequency) from low to high."""
    freq = np.asarray(freq, dtype=float)
    psrr_db = np.asarray(psrr_db, dtype=float)
    inside = (freq >= low) & (freq <= high)
    if not np.any(inside) or freq.shape != psrr_db.shape or not np.all(np.isfinite(psrr_db[inside])):
        raise SpectraError(f"no finite PSRR from {low:g} to {high:g} Hz")
    index = int(np.argmin(np.where(inside, psrr_db, np.inf)))
    return float(psrr_db[index]), float(freq[index])


def at(freq, psrr_db, where):
    """PSRR in dB at one frequency, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= where <= freq[-1]:
        raise SpectraError(f"{where:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(where), np.log10(freq), psrr_db))
