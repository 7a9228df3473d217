"""Phase-domain model of the sampling loop.

Phases are in radians of the reference at the detector and of the output at the ring.
The loop gain is

    G(s) = K_PD * Gm * Z(s) * D(s) * 2 pi K_VCO / (N s)

with Z the filter (R in series with Cz, Cp in shunt) and D the detector's sampling:
each held sample moves onto C3 (C4) a transfer time after its hold instant, but only the
fraction `share` of it, C1 / (C1 + C3 + load), and then holds for a reference period.
Noise figures from this model are estimates built from simulated gains and device noise.
"""

from dataclasses import dataclass, replace

import numpy as np

from schram import jitter

BOLTZMANN = 1.380649e-23
CRYSTAL_FLOOR = -150.0
CRYSTAL_AT_1K = -125.0
# close-in crystal noise taken to fall 30 dB a decade (flicker of frequency) from -125 at 1 kHz
CRYSTAL_SLOPE = -30.0
BAND = (10e3, 50e6)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    kpd: float          # V/rad, 2 S T_ref / 2 pi
    gm: float           # A/V
    r: float            # ohm
    cz: float           # F
    cp: float           # F
    kvco: float         # Hz/V
    ratio: int
    f_ref: float = 100e6
    transfer: float = 0.4e-9   # s from the hold instant to the move onto C3
    share: float = 1.0         # fraction of a new sample that reaches C3

    def __post_init__(self):
        for name in ("kpd", "gm", "r", "cz", "cp", "kvco", "f_ref"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be positive and finite, not {value}")
        if self.ratio not in (6, 7, 8):
            raise ModelError(f"ratio must be 6, 7 or 8, not {self.ratio}")
        if not 0 < self.share <= 1:
            raise ModelError(f"share must lie in (0, 1], not {self.share}")
        if not 0 <= self.transfer < 1 / self.f_ref:
            raise ModelError(f"transfer must lie within a reference period, not {self.transfer}")

    @property
    def period(self):
        return 1 / self.f_ref

    @property
    def slope(self):
        """Slope S of vx at the hold instant, V/s."""
        return self.kpd * np.pi / self.period


def loop_from(figures, ratio, **changes):
    """Loop at one ratio from a dict of measured figures (the bench's names)."""
    try:
        values = dict(kpd=figures["kpd_v_rad"], gm=figures[f"gm{ratio}_ua_v"] * 1e-6,
                      r=figures["r_kohm"] * 1e3, cz=figures["cz_pf"] * 1e-12, cp=figures["cp_pf"] * 1e-12,
                      kvco=figures[f"kvco{ratio}_mhz_v"] * 1e6, ratio=ratio,
                      transfer=figures["transfer_ns"] * 1e-9, share=figures["share"])
    except KeyError as missing:
        raise ModelError(f"figure {missing} is missing") from None
    values.update(changes)
    return Loop(**values)


# transfer functions

def _s(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


def filter_impedance(loop, frequency):
    s = _s(frequency)
    zero_branch = loop.r + 1 / (s * loop.cz)
    return zero_branch / (1 + s * loop.cp * zero_branch)


def resistor_to_vctrl(loop, frequency):
    """vctrl per volt of noise in series with R (Gm output open)."""
    s = _s(frequency)
    return (1 / (s * loop.cp)) / (loop.r + 1 / (s * loop.cz) + 1 / (s * loop.cp))


def detector_response(loop, frequency):
    s = _s(frequency)
    period = loop.period
    hold = (1 - np.exp(-s * period)) / (s * period)
    sharing = loop.share / (1 - (1 - loop.share) * np.exp(-s * period))
    return hold * sharing * np.exp(-s * loop.transfer)


def open_loop(loop, frequency):
    s = _s(frequency)
    vco = 2 * np.pi * loop.kvco / (loop.ratio * s)
    return loop.kpd * loop.gm * filter_impedance(loop, frequency) * detector_response(loop, frequency) * vco


def closed_loop(loop, frequency):
    """Output phase over N times the reference phase."""
    gain = open_loop(loop, frequency)
    return gain / (1 + gain)


def error_transfer(loop, frequency):
    return 1 / (1 + open_loop(loop, frequency))


# dynamics

def _bisect(function, low, high, count=80):
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ModelError("no crossing between the search limits")
    for _ in range(count):
        middle = np.sqrt(low * high)
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return np.sqrt(low * high)


def crossover(loop):
    """Lowest frequency at which |G| falls to 1."""
    grid = np.logspace(3, np.log10(loop.f_ref / 2), 800)
    magnitude = np.abs(open_loop(loop, grid))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the loop gain does not cross unity below f_ref / 2")
    index = below[0]
    return _bisect(lambda f: np.log(np.abs(open_loop(loop, f))), grid[index - 1], grid[index])


def phase_margin(loop):
    """Phase margin in degrees at the crossover, the delay's phase included."""
    fc = crossover(loop)
    grid = np.logspace(1, np.log10(fc), 400)
    phase = np.unwrap(np.angle(open_loop(loop, grid)))
    return float(180 + np.degrees(phase[-1]))


def bandwidth(loop):
    """Closed-loop -3 dB bandwidth, the first fall of |H| below 1/sqrt(2) above the peaking."""
    grid = np.logspace(3, np.log10(loop.f_ref / 2), 1200)
    magnitude = np.abs(closed_loop(loop, grid))
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the closed loop does not fall 3 dB below f_ref / 2")
    index = below[0]
    return _bisect(lambda f: np.abs(closed_loop(loop, f)) * np.sqrt(2) - 1, grid[index - 1], grid[index])


def peaking_db(loop):
    grid = np.logspace(3, np.log10(loop.f_ref / 2), 1200)
    return float(20 * np.log10(np.abs(closed_loop(loop, grid)).max()))


# noise

@dataclass(frozen=True)
class Noise:
    """Noise sources, each as measured or derived at one corner.

    ring_phase: free-running ring phase spectrum S_phi (rad^2/Hz, single-sided) on frequency.
    edge_jitter: rms jitter of one reference edge from the buffer (s).
    sample_noise: rms differential noise voltage that sampling and transfer add to v3 - v4 (V).
    gm_current: Gm output noise current spectrum (A^2/Hz) on frequency.
    temperature: kelvin, for the filter resistor.
    """
    frequency: np.ndarray
    ring_phase: np.ndarray
    edge_jitter: float
    sample_noise: float
    gm_current: np.ndarray
    temperature: float = 300.15


def crystal_dbc(frequency):
    frequency = np.asarray(frequency, dtype=float)
    close = CRYSTAL_AT_1K + CRYSTAL_SLOPE * np.log10(frequency / 1e3)
    return 10 * np.log10(10 ** (close / 10) + 10 ** (CRYSTAL_FLOOR / 10))


def sources(loop, noise, frequency=None):
    """Output phase spectra (rad^2/Hz) of each source through the closed loop.

    The reference-path sources are referred to the reference phase and multiplied by N^2.
    """
    frequency = noise.frequency if frequency is None else np.asarray(frequency, dtype=float)
    n = loop.ratio
    h = np.abs(closed_loop(loop, frequency)) ** 2
    e = np.abs(error_transfer(loop, frequency)) ** 2
    vco = (loop.kvco / frequency) ** 2

    crystal, edge, sampler = _reference_parts(loop, noise, frequency)
    gm_current = np.interp(frequency, noise.frequency, noise.gm_current)
    resistor = 4 * BOLTZMANN * noise.temperature * loop.r * np.abs(resistor_to_vctrl(loop, frequency)) ** 2
    ring = np.exp(np.interp(np.log(frequency), np.log(noise.frequency), np.log(noise.ring_phase)))

    return {
        "crystal": n ** 2 * crystal * h,
        "reference buffer": n ** 2 * edge * h,
        "sampler kT/C": n ** 2 * sampler * h,
        "Gm stage": gm_current * np.abs(filter_impedance(loop, frequency)) ** 2 * vco * e,
        "filter resistor": resistor * vco * e,
        "ring": ring * e,
    }


def output_dbc(loop, noise, frequency=None):
    spectra = sources(loop, noise, frequency)
    total = sum(spectra.values())
    # a source that is exactly silent (no sampler noise given) sits at -400 dBc/Hz
    return {name: jitter.phase_spectrum_to_dbc(np.maximum(value, 1e-40))
            for name, value in {**spectra, "total": total}.items()}


def rms_jitter(loop, noise, band=BAND):
    """Integrated random jitter at the output in seconds (estimate)."""
    frequency = np.logspace(np.log10(band[0]), np.log10(band[1]), 600)
    level = output_dbc(loop, noise, frequency)["total"]
    carrier = loop.ratio * loop.f_ref
    return jitter.rms_jitter(frequency, level, carrier, band[0], band[1])


def jitter_by_source(loop, noise, band=BAND):
    frequency = np.logspace(np.log10(band[0]), np.log10(band[1]), 600)
    carrier = loop.ratio * loop.f_ref
    return {name: jitter.rms_jitter(frequency, level, carrier, band[0], band[1])
            for name, level in output_dbc(loop, noise, frequency).items()}


def _reference_parts(loop, noise, frequency):
    """Crystal, buffer and sampler phase spectra at the reference (rad^2/Hz).

    Each edge's jitter is white and sampled once a period. The two edges carry
    uncorrelated buffer noise and the detector averages them, so the buffer's spectrum
    is half that of one edge ("A 19-GHz PLL with 20.3-fs Jitter", Zhao and Razavi, on
    the double-sampling detector). The crystal's noise is taken as common to both edges.
    """
    frequency = np.asarray(frequency, dtype=float)
    f_ref = loop.f_ref
    crystal = 2 * 10 ** (crystal_dbc(frequency) / 10)
    edge = 2 * (2 * np.pi * f_ref * noise.edge_jitter) ** 2 / f_ref / 2 * np.ones_like(frequency)
    sampler = 2 * (noise.sample_noise / loop.kpd) ** 2 / f_ref * np.ones_like(frequency)
    return crystal, edge, sampler


def reference_path(loop, noise, frequency):
    """Reference-path phase spectrum referred to the output, N^2 times its own (no loop)."""
    return loop.ratio ** 2 * sum(_reference_parts(loop, noise, frequency))


def noise_meeting(loop, noise):
    """Offset at which the free-running ring's noise falls to the reference path's.

    This is the optimum bandwidth of a loop whose ring noise falls as 1/f^2 through it
    ("A 19-GHz PLL with 20.3-fs Jitter", Zhao and Razavi, Fig. 1).
    """
    frequency = np.logspace(4, np.log10(loop.f_ref / 2), 800)
    ring = np.exp(np.interp(np.log(frequency), np.log(noise.frequency), np.log(noise.ring_phase)))
    excess = np.log(ring) - np.log(reference_path(loop, noise, frequency))
    below = np.nonzero(excess < 0)[0]
    if below.size == 0:
        raise ModelError("the ring stays above the reference path up to f_ref / 2")
    if below[0] == 0:
        raise ModelError("the ring lies below the reference path at 10 kHz")
    index = below[0]
    f0, f1 = frequency[index - 1], frequency[index]
    x0, x1 = excess[index - 1], excess[index]
    return float(np.exp(np.log(f0) + (np.log(f1) - np.log(f0)) * x0 / (x0 - x1)))


def scaled(loop, factor):
    """The same loop with its gain scaled by factor (Gm moved, as gtrim moves it)."""
    return replace(loop, gm=loop.gm * factor)


# spur

def spur_dbc(kvco, ripple, f_ref):
    """Reference spur of a sinusoidal vctrl ripple of amplitude ripple (V) at f_ref.

    Narrow-band FM: each sideband is beta / 2 with beta = K_VCO ripple / f_ref.
    """
    if not (np.isfinite(kvco) and np.isfinite(ripple) and np.isfinite(f_ref)) or kvco <= 0 or ripple < 0 or f_ref <= 0:
        raise ModelError(f"spur needs positive K_VCO and f_ref and a ripple of 0 or more, not {kvco}, {ripple}, {f_ref}")
    if ripple == 0:
        raise ModelError("a ripple of exactly zero gives no spur level; the ripple was not measured")
    return float(20 * np.log10(kvco * ripple / (2 * f_ref)))


# time domain

def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series (small matrices)."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled_matrix = matrix / 2 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 20):
        term = term @ scaled_matrix / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def gm_current(loop, difference, curve=None):
    """Gm output current (A) for a held difference v3 - v4 (V).

    curve is the stage's measured large-signal transfer, (v3 - v4 in V, current in A) pairs
    in rising order; without it the stage is linear at loop.gm. Outside the curve the
    current holds its end values, as the stage's does once one side is cut off.
    """
    if curve is None:
        return loop.gm * difference
    return float(np.interp(difference, curve[0], curve[1]))


def check_curve(curve):
    if curve is None:
        return None
    inputs, currents = (np.asarray(part, dtype=float) for part in curve)
    if inputs.ndim != 1 or inputs.shape != currents.shape or inputs.size < 3:
        raise ModelError("a Gm curve needs three or more (input, current) pairs")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(currents)) or np.any(np.diff(inputs) <= 0):
        raise ModelError("a Gm curve needs finite values on rising inputs")
    if not inputs[0] < 0 < inputs[-1]:
        raise ModelError("a Gm curve must span zero input")
    return inputs, currents


def settle(loop, start_error, vctrl, vz, vctrl_lock, cycles, steps=40, limit=None, curve=None, held=(0.0, 0.0),
           states=False):
    """Phase error of each reference cycle (s, positive: reference late) from a start state.

    A discrete-time run of the same loop: the rising and falling reference edges are
    sampled half a period apart at the ring's hold instants, each sample moves onto its
    hold capacitor `transfer` later with the fraction `share`, and Gm drives the filter
    from v3 - v4 between moves. The ring runs K_VCO (vctrl - vctrl_lock) off N f_ref.
    limit (V) clips each held sample to the swing of vx about its crossing, and curve is the
    Gm stage's large-signal transfer (see gm_current). held gives v3 and v4 at the start, from
    their values in lock. With states the run also returns vctrl, vz, v3 and v4 at the start of
    each cycle, as rows of an array.
    """
    if cycles < 1 or steps < 4 or steps % 2:
        raise ModelError("settle needs one cycle or more and an even step count of 4 or more")
    curve = check_curve(curve)
    period = loop.period
    dt = period / steps
    target = loop.ratio * loop.f_ref
    slope = loop.slope

    # state: vctrl, vz, time advance x of the ring (s); the input is the Gm current
    matrix = np.zeros((4, 4))
    matrix[0, 0] = -1 / (loop.r * loop.cp)
    matrix[0, 1] = 1 / (loop.r * loop.cp)
    matrix[0, 3] = 1 / loop.cp
    matrix[1, 0] = 1 / (loop.r * loop.cz)
    matrix[1, 1] = -1 / (loop.r * loop.cz)
    matrix[2, 0] = loop.kvco / target
    step_matrix = _expm(matrix * dt)

    def clip(value):
        return value if limit is None else min(max(value, -limit), limit)

    state = np.array([vctrl - vctrl_lock, vz - vctrl_lock, start_error, 0.0])
    held_rise = held_fall = 0.0
    v3, v4 = held
    pending = []
    transfer_steps = int(round(loop.transfer / dt))
    errors = []
    starts = []
    for cycle in range(cycles):
        starts.append((state[0] + vctrl_lock, state[1] + vctrl_lock, v3, v4))
        total = 0.0
        for step in range(steps):
            if step == 0:
                held_rise = clip(-slope * state[2])
                pending.append((cycle * steps + step + transfer_steps, "rise", held_rise))
            elif step == steps // 2:
                held_fall = clip(slope * state[2])
                pending.append((cycle * steps + step + transfer_steps, "fall", held_fall))
            now = cycle * steps + step
            while pending and pending[0][0] <= now:
                _, edge, value = pending.pop(0)
                if edge == "rise":
                    v3 = loop.share * value + (1 - loop.share) * v3
                else:
                    v4 = loop.share * value + (1 - loop.share) * v4
            state[3] = gm_current(loop, v3 - v4, curve)
            total += state[2]
            state = step_matrix @ state
        errors.append(total / steps)
    if states:
        return np.array(errors), np.array(starts)
    return np.array(errors)


def agree_pct(errors, states, vctrl_lock, loop, linear_range=250e-12, settled_cycles=20, limit=None, curve=None):
    """Agreement of the model with a transistor run on a reference phase step.

    errors are the transistor run's phase errors, one a reference cycle (s), and states its
    vctrl, vz, v3 and v4 at the start of each cycle, as rows; vctrl_lock is its settled vctrl.
    The errors and held samples are taken from what the run settles to (their means over the
    last settled_cycles). The small-signal part starts at the first cycle whose error lies
    within linear_range; the model is started there from the run's own phase error, filter
    voltages and held samples, and the figure is the largest difference between the two curves
    from then on, as a percentage of the run's step (its first cycle's error). Returns the
    figure and the model's curve (NaN before its start).
    """
    errors = np.asarray(errors, dtype=float)
    states = np.asarray(states, dtype=float)
    if errors.ndim != 1 or errors.size <= settled_cycles + 1 or not np.all(np.isfinite(errors)):
        raise ModelError(f"agreement needs more than {settled_cycles + 1} finite cycles of phase error")
    if states.shape != (errors.size, 4):
        raise ModelError("the run's states need vctrl, vz, v3 and v4 once a cycle, as its phase errors have")
    if not (np.all(np.isfinite(states)) and np.isfinite(vctrl_lock)):
        raise ModelError("the run's states and vctrl_lock must be finite")
    offset = errors - errors[-settled_cycles:].mean()
    held = states[:, 2:] - states[-settled_cycles:, 2:].mean(axis=0)
    step = offset[0]
    if abs(step) < 1e-15:
        raise ModelError("the run starts at its settled phase, so there is no step to compare")
    inside = np.nonzero(np.abs(offset) <= linear_range)[0]
    if inside.size == 0 or inside[0] >= errors.size - settled_cycles:
        raise ModelError("the transistor run does not enter the linear range before it settles")
    first = int(inside[0])
    start = offset[first]
    vctrl, vz = states[first, 0], states[first, 1]
    options = dict(limit=limit, curve=curve, held=tuple(held[first]))

    # each figure is a mean over its cycle, so the model's start is moved until its own first
    # cycle matches (the map is affine without clipping, so a few secant steps are enough)
    guesses = [start, start + 0.1 * linear_range]
    firsts = [settle(loop, guess, vctrl, vz, vctrl_lock, 1, **options)[0] for guess in guesses]
    for _ in range(3):
        if firsts[1] == firsts[0]:
            break
        guess = guesses[1] + (start - firsts[1]) * (guesses[1] - guesses[0]) / (firsts[1] - firsts[0])
        guesses = [guesses[1], guess]
        firsts = [firsts[1], settle(loop, guess, vctrl, vz, vctrl_lock, 1, **options)[0]]
    run = settle(loop, guesses[1], vctrl, vz, vctrl_lock, errors.size - first, **options)
    model_curve = np.full(errors.size, np.nan)
    model_curve[first:] = run
    difference = np.abs(offset[first:] - run).max()
    return float(100 * difference / abs(step)), model_curve
