import numpy as np
import pytest

from schram import measure

PERIOD = 10e-9


def clock(delay, high=5e-9, cycles=6, step=5e-12, edge=0.4e-9):
    """A trapezoid clock from 0 to 1.8 V whose rising midpoint is at delay + k * PERIOD."""
    time = np.arange(0, cycles * PERIOD, step)
    phase = np.mod(time - delay + edge / 2, PERIOD)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return time, 1.8 * (rising - falling)


def test_crossings_find_rising_and_falling_midpoints():
    time, signal = clock(1.234e-9)
    rise = measure.crossings(time, signal, 0.9, "rise")
    fall = measure.crossings(time, signal, 0.9, "fall")
    assert rise == pytest.approx(1.234e-9 + PERIOD * np.arange(rise.size), abs=1e-13)
    assert fall == pytest.approx(rise[: fall.size] + 5e-9, abs=1e-13)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 0.5, 2.5])
    assert measure.crossings(time, signal, 1.0, "rise") == pytest.approx([1.25])
    assert measure.crossings(time, signal, 1.0, "fall").size == 0


@pytest.mark.parametrize("bad", [np.array([0.0, np.nan, 1.0]), np.array([0.0, 1.0])])
def test_crossings_reject_garbled_input(bad):
    with pytest.raises(measure.MeasureError):
        measure.crossings(np.array([0.0, 1.0, 2.0]), bad, 0.5, "rise")


def test_crossings_reject_unknown_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, "up")


def test_wander_is_peak_to_peak_of_the_last_cycles():
    errors = np.concatenate([np.full(10, 500e-12), np.linspace(-3e-12, 5e-12, 20)])
    assert measure.wander(errors) == pytest.approx(8e-12)
    assert measure.wander(np.concatenate([errors[:10], errors[10:][::-1]])) == pytest.approx(8e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_wander_picks_the_extremes_in_either_order(order):
    tail = np.array([2e-12, -7e-12] + [0.0] * 18)[::order]
    assert measure.wander(tail) == pytest.approx(9e-12)


def test_wander_needs_twenty_cycles():
    with pytest.raises(measure.MeasureError):
        measure.wander(np.zeros(19))


@pytest.mark.parametrize("first", [400e-12, -400e-12])
def test_start_error_is_the_first_magnitude(first):
    assert measure.start_error([first] + [0.0] * 20) == pytest.approx(400e-12)


@pytest.mark.parametrize("first, settled, expected", [(300e-12, -350e-12, 650e-12), (-300e-12, -350e-12, 50e-12)])
def test_start_error_counts_from_the_settled_phase(first, settled, expected):
    errors = [first] + [settled - 2e-12] * 10 + [settled + 2e-12] * 10
    assert measure.start_error(errors) == pytest.approx(expected)


def test_start_error_needs_a_settled_tail():
    with pytest.raises(measure.MeasureError):
        measure.start_error([400e-12] * 20)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_excursion_keeps_its_sign_from_the_phase_before(sign):
    starts = np.arange(60) * 10e-9
    errors = np.full(60, 30e-12)
    errors[35] = 30e-12 + sign * 120e-12
    errors[40] = 30e-12 - sign * 50e-12
    assert measure.step_excursion(starts, errors, 300e-9) == pytest.approx(sign * 120e-12)


def test_step_excursion_ignores_the_cycles_before_the_step():
    starts = np.arange(60) * 10e-9
    errors = np.zeros(60)
    errors[5] = 500e-12
    errors[45] = 40e-12
    assert measure.step_excursion(starts, errors, 300e-9) == pytest.approx(40e-12)


@pytest.mark.parametrize("step_at", [100e-9, 500e-9])
def test_step_excursion_needs_cycles_on_both_sides(step_at):
    with pytest.raises(measure.MeasureError):
        measure.step_excursion(np.arange(60) * 10e-9, np.zeros(60), step_at)


def test_step_excursion_rejects_unequal_inputs():
    with pytest.raises(measure.MeasureError):
        measure.step_excursion(np.arange(60) * 10e-9, np.zeros(59), 300e-9)


def test_power_of_a_steady_supply_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, -2e-3)
    assert measure.mean_power(time, current, 1.8, 20e-9, 80e-9) == pytest.approx(3.6e-3)


def test_power_averages_only_its_window():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -1e-3, -3e-3)
    assert measure.mean_power(time, current, 1.8, 50e-9, 100e-9) == pytest.approx(5.4e-3, rel=1e-3)
    assert measure.mean_power(time, current, 1.8, 0, 49.9e-9) == pytest.approx(1.8e-3, rel=1e-3)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, np.zeros_like(time), 1.8, 50e-9, 150e-9)


def grid(offset, cycles=30, ratio=8, drift=0.0):
    reference = np.arange(cycles) * PERIOD
    output = np.concatenate([k * PERIOD + offset + drift * k + np.arange(ratio) * PERIOD / ratio for k in range(cycles)])
    return reference, output


@pytest.mark.parametrize("offset", [100e-12, -100e-12, 300e-12])
def test_output_phase_of_a_known_offset(offset):
    reference, output = grid(offset)
    errors = measure.output_phase_errors(reference, output, PERIOD, 8)
    assert errors == pytest.approx(np.full(errors.size, -offset), abs=1e-15)


def test_output_phase_averages_the_edges_of_a_cycle():
    reference, output = grid(0.0, cycles=3)
    output = output.copy()
    output[8] += 16e-12
    output[9] -= 8e-12
    errors = measure.output_phase_errors(reference, output, PERIOD, 8)
    assert errors[1] == pytest.approx(-1e-12, abs=0.05e-12)
    assert errors[0] == pytest.approx(0.0, abs=1e-15)


def test_output_phase_is_unwrapped_through_a_drift():
    # an output 0.4% slow falls 40 ps a cycle behind, past a whole output period
    reference = np.arange(40) * PERIOD
    output = np.arange(40 * 8) * PERIOD / 8 * 1.004
    errors = measure.output_phase_errors(reference, output, PERIOD, 8)
    # a cycle that holds nine edges mixes two phases, 2.5 ps off
    assert np.diff(errors) == pytest.approx(np.full(errors.size - 1, -40e-12), abs=3e-12)
    assert errors[-1] - errors[0] == pytest.approx(-38 * 40e-12, abs=6e-12)


def test_output_phase_refuses_missing_edges():
    reference, output = grid(0.0, cycles=5)
    with pytest.raises(measure.MeasureError):
        measure.output_phase_errors(reference, output[::2], PERIOD, 8)
