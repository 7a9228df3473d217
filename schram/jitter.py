"""Phase noise to rms jitter.

Phase noise is given as L(f) in dBc/Hz, the single-sideband convention, so the phase
spectrum is S_phi = 2 L and the rms phase is the square root of its integral.
"""

import numpy as np


class JitterError(ValueError):
    pass


def _checked(frequency, level):
    frequency = np.asarray(frequency, dtype=float)
    level = np.asarray(level, dtype=float)
    if frequency.ndim != 1 or frequency.shape != level.shape or frequency.size < 2:
        raise JitterError("frequency and phase noise must be equal-length lists of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(level))):
        raise JitterError("phase noise holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise JitterError("frequencies must be positive and rising")
    return frequency, level


def integrated_phase(frequency, dbc_hz, start, stop):
    """Integral of S_phi from start to stop, in rad^2.

    Between points the phase noise is taken as a power law (a straight line in dB
    against log frequency), so 1/f^2 and flat segments integrate exactly.
    """
    frequency, level = _checked(frequency, dbc_hz)
    if not (np.isfinite(start) and np.isfinite(stop)) or not 0 < start < stop:
        raise JitterError(f"band edges must satisfy 0 < start < stop, not {start} and {stop}")
    if start < frequency[0] * (1 - 1e-9) or stop > frequency[-1] * (1 + 1e-9):
        raise JitterError(f"band {start:g} to {stop:g} Hz lies outside the data, {frequency[0]:g} to {frequency[-1]:g} Hz")

    # clip the table to the band, interpolating in log frequency
    edges = np.clip([start, stop], frequency[0], frequency[-1])
    inside = (frequency > edges[0]) & (frequency < edges[1])
    grid = np.concatenate(([edges[0]], frequency[inside], [edges[1]]))
    grid_level = np.interp(np.log(grid), np.log(frequency), level)

    total = 0.0
    for f0, f1, l0, l1 in zip(grid[:-1], grid[1:], grid_level[:-1], grid_level[1:]):
        s0 = 2 * 10 ** (l0 / 10)
        slope = (l1 - l0) / 10 / np.log10(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * np.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def rms_jitter(frequency, dbc_hz, carrier, start, stop):
    """rms jitter in seconds of a carrier whose phase noise is dbc_hz over frequency."""
    if not np.isfinite(carrier) or carrier <= 0:
        raise JitterError(f"carrier must be a positive frequency, not {carrier}")
    return float(np.sqrt(integrated_phase(frequency, dbc_hz, start, stop)) / (2 * np.pi * carrier))


def phase_spectrum_to_dbc(spectrum):
    """L(f) in dBc/Hz from a single-sided phase spectrum in rad^2/Hz."""
    spectrum = np.asarray(spectrum, dtype=float)
    if np.any(~np.isfinite(spectrum)) or np.any(spectrum <= 0):
        raise JitterError("phase spectrum must be positive and finite")
    return 10 * np.log10(spectrum / 2)
