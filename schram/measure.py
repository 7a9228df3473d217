"""Figures of a transient run: edge crossings, phase error, wander and supply power."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, signal, level, edge):
    """Interpolated times at which signal crosses level, on 'rise' or 'fall' edges."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal-length arrays of two or more points")
    if not np.all(np.isfinite(signal)) or not np.all(np.isfinite(time)):
        raise MeasureError("signal holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")

    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def wander(errors, cycles=20):
    """Peak-to-peak phase error over the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} cycles measured, {cycles} needed")
    tail = errors[-cycles:]
    return float(tail.max() - tail.min())


def start_error(errors, cycles=20):
    """Distance of the first cycle's phase error from the phase the loop settles to.

    The settled phase is the mean of the last cycles, so the loop's static offset (Gm
    offset, sampler turn-off) does not count as a displacement it had to correct.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles + 1:
        raise MeasureError(f"{errors.size} cycles measured, more than {cycles} needed")
    return float(abs(errors[0] - errors[-cycles:].mean()))


def step_excursion(starts, errors, step_at, cycles=20):
    """Largest phase error after a step at step_at, from the phase of the cycles just before it.

    Returns the signed error of largest magnitude, so the direction of the excursion is kept.
    """
    starts = np.asarray(starts, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if starts.size != errors.size:
        raise MeasureError(f"{starts.size} cycle starts against {errors.size} phase errors")
    before = errors[starts < step_at]
    after = errors[starts >= step_at]
    if before.size < cycles:
        raise MeasureError(f"{before.size} cycles before the step, {cycles} needed")
    if after.size < cycles:
        raise MeasureError(f"{after.size} cycles after the step, {cycles} needed")
    moved = after - before[-cycles:].mean()
    return float(moved[np.argmax(np.abs(moved))])


def mean_power(time, current, vdd, start, stop):
    """Average power drawn from a supply whose source current (ngspice sign) is current."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape:
        raise MeasureError("time and current differ in length")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    energy = -vdd * np.trapezoid(values, grid)
    return float(energy / (stop - start))


def output_phase_errors(reference_edges, output_edges, period, ratio):
    """Phase error of each reference cycle, from the output clock's edges within it.

    The output runs at ratio times the reference, so its edges sit on a grid of
    period / ratio. Each cycle's output phase is the circular mean of its edges' offsets
    from that grid, which averages the ratio edges of the cycle. The error is the
    reference's time less the output's (positive: reference late), unwrapped from cycle to
    cycle so that it stays continuous through acquisition.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if reference_edges.size < 2:
        raise MeasureError("fewer than two reference edges")
    spacing = period / ratio
    errors = []
    for start, stop in zip(reference_edges[:-1], reference_edges[1:]):
        inside = output_edges[(output_edges >= start) & (output_edges < stop)]
        if inside.size < ratio - 1:
            raise MeasureError(f"{inside.size} output edges in a reference cycle, {ratio} expected")
        angle = 2 * np.pi * (inside - start) / spacing
        mean = np.angle(np.mean(np.exp(1j * angle)))
        errors.append(-mean)
    return np.unwrap(np.array(errors)) * spacing / (2 * np.pi)
