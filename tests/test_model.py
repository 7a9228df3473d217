from pathlib import Path

import numpy as np
import pytest

from schram import model, modelbench
from schram.modelbench import BenchError
from schram.model import Loop, ModelError, Noise

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "model_cells.spice").read_text()
PLAN = dict(kpd=5.5, gm=1.05e-6, r=20e3, cz=16e-12, cp=0.3e-12, kvco=256e6, ratio=8)


def ideal(**changes):
    # no sampling delay to speak of: a 10 GHz reference with share 1 and no transfer time
    values = dict(PLAN, f_ref=10e9, transfer=0.0, share=1.0, cp=1e-18)
    values.update(changes)
    return Loop(**values)


def second_order(loop):
    beta = loop.kpd * loop.gm * 2 * np.pi * loop.kvco / (loop.ratio * loop.cz)
    omega = np.sqrt(beta)
    zeta = loop.r * loop.cz * omega / 2
    return omega, zeta


def test_filter_impedance_ends():
    loop = Loop(**PLAN)
    low = model.filter_impedance(loop, 1e2)
    high = model.filter_impedance(loop, 1e10)
    assert abs(low) == pytest.approx(1 / (2 * np.pi * 1e2 * 16.3e-12), rel=1e-3)
    assert abs(high) == pytest.approx(1 / (2 * np.pi * 1e10 * 0.3e-12), rel=1e-2)


def test_bandwidth_of_a_second_order_loop():
    loop = ideal()
    omega, zeta = second_order(loop)
    a = 1 + 2 * zeta ** 2
    expected = omega * np.sqrt(a + np.sqrt(a ** 2 + 1)) / (2 * np.pi)
    assert model.bandwidth(loop) == pytest.approx(expected, rel=2e-3)


def test_crossover_and_margin_of_a_second_order_loop():
    loop = ideal()
    omega, zeta = second_order(loop)
    # |G| = 1 at w^4 = wn^4 (1 + 4 z^2 w^2 / wn^2)
    x = 2 * zeta ** 2 + np.sqrt(4 * zeta ** 4 + 1)
    fc = omega * np.sqrt(x) / (2 * np.pi)
    assert model.crossover(loop) == pytest.approx(fc, rel=1e-3)
    margin = np.degrees(np.arctan(2 * np.pi * fc * loop.r * loop.cz))
    assert model.phase_margin(loop) == pytest.approx(margin, abs=0.2)


def test_delay_costs_its_phase():
    loop = ideal()
    fc = model.crossover(loop)
    delayed = ideal(f_ref=100e6, transfer=0.5e-9)
    # the hold adds half a period and the transfer its own time, at nearly the same crossover
    lost = 360 * model.crossover(delayed) * (5e-9 + 0.5e-9)
    assert model.phase_margin(loop) - model.phase_margin(delayed) == pytest.approx(lost, rel=0.05)
    assert model.crossover(delayed) == pytest.approx(fc, rel=0.05)


def test_partial_share_adds_delay():
    full = Loop(**PLAN, share=1.0)
    partial = Loop(**PLAN, share=0.6)
    assert model.phase_margin(partial) < model.phase_margin(full) - 5


def test_gain_scales_bandwidth_up():
    loop = Loop(**PLAN)
    assert model.bandwidth(model.scaled(loop, 1.5)) > model.bandwidth(loop) > model.bandwidth(model.scaled(loop, 0.7))


@pytest.mark.parametrize("name, value", [("kpd", 0.0), ("gm", -1e-6), ("r", float("nan")), ("ratio", 9), ("share", 0.0)])
def test_bad_loop_fails(name, value):
    with pytest.raises(ModelError):
        Loop(**dict(PLAN, **{name: value}))


def test_loop_from_figures():
    figures = {"kpd_v_rad": 5.5, "gm8_ua_v": 1.05, "r_kohm": 20, "cz_pf": 16, "cp_pf": 0.3,
               "kvco8_mhz_v": 256, "transfer_ns": 0.4, "share": 0.7}
    loop = model.loop_from(figures, 8)
    assert loop.gm == pytest.approx(1.05e-6) and loop.kvco == pytest.approx(256e6) and loop.r == pytest.approx(20e3)
    del figures["kvco8_mhz_v"]
    with pytest.raises(ModelError):
        model.loop_from(figures, 8)


def test_spur():
    assert model.spur_dbc(256e6, 1e-3, 100e6) == pytest.approx(20 * np.log10(1.28e-3), abs=1e-9)
    assert model.spur_dbc(256e6, 2e-3, 100e6) - model.spur_dbc(256e6, 1e-3, 100e6) == pytest.approx(6.0206, abs=1e-3)
    assert model.spur_dbc(512e6, 1e-3, 100e6) > model.spur_dbc(256e6, 1e-3, 100e6)
    for ripple in (0.0, -1e-3, float("nan")):
        with pytest.raises(ModelError):
            model.spur_dbc(256e6, ripple, 100e6)


def flat_noise(ring_at_1m=1e-9, edge=0.0, sample=0.0):
    frequency = np.logspace(2, 10, 161)
    return Noise(frequency=frequency, ring_phase=ring_at_1m * (1e6 / frequency) ** 2,
                 edge_jitter=edge, sample_noise=sample, gm_current=np.full(frequency.size, 1e-40))


def test_ring_noise_passes_above_the_loop():
    loop = Loop(**PLAN)
    spectra = model.sources(loop, flat_noise(), np.array([1e3, 45e6]))
    ring = 1e-9 * (1e6 / np.array([1e3, 45e6])) ** 2
    assert spectra["ring"][1] == pytest.approx(ring[1], rel=0.25)
    assert spectra["ring"][0] < ring[0] * 1e-4


def test_reference_noise_gains_n_squared_in_band():
    loop = Loop(**PLAN)
    noise = flat_noise(edge=1e-12)
    single_edge = 2 * (2 * np.pi * 100e6 * 1e-12) ** 2 / 100e6
    spectra = model.sources(loop, noise, np.array([1e3]))
    # two uncorrelated edges averaged: half of one edge, times N^2
    assert spectra["reference buffer"][0] == pytest.approx(64 * single_edge / 2, rel=1e-3)


def test_noise_meeting():
    loop = Loop(**PLAN)
    noise = flat_noise(ring_at_1m=1e-10, edge=1e-12)
    reference = model.reference_path(loop, noise, np.array([1e7]))[0]
    expected = 1e6 * np.sqrt(1e-10 / reference)
    assert model.noise_meeting(loop, noise) == pytest.approx(expected, rel=0.02)


def test_jitter_of_ring_alone_above_a_slow_loop():
    # a loop much slower than 10 kHz leaves the ring's 1/f^2 noise: integral 2 * 1e-9 * 1e12 * (1/1e4 - 1/50e6)
    loop = Loop(**dict(PLAN, gm=1e-12))
    noise = flat_noise(ring_at_1m=2e-9)
    expected = np.sqrt(2e-9 * 1e12 * (1 / 1e4 - 1 / 50e6)) / (2 * np.pi * 800e6)
    assert model.rms_jitter(loop, noise) == pytest.approx(expected, rel=0.01)


def test_crystal_profile():
    assert model.crystal_dbc(np.array([1e3]))[0] == pytest.approx(-125, abs=0.1)
    assert model.crystal_dbc(np.array([1e7]))[0] == pytest.approx(-150, abs=0.01)


def analytic_settling(loop, x0, time):
    slope = loop.slope
    target = loop.ratio * loop.f_ref
    alpha = 2 * loop.gm * slope * loop.kvco * loop.r / target
    beta = 2 * loop.gm * slope * loop.kvco / (target * loop.cz)
    zeta_omega = alpha / 2
    damped = np.sqrt(beta - zeta_omega ** 2)
    return x0 * np.exp(-zeta_omega * time) * (np.cos(damped * time) + (zeta_omega - alpha) / damped * np.sin(damped * time))


def test_settling_matches_the_continuous_loop():
    loop = ideal(f_ref=2e9, r=10e3)
    errors = model.settle(loop, 300e-12, 0.8, 0.8, 0.8, cycles=1200, steps=4)
    time = (np.arange(errors.size) + 0.5) / loop.f_ref
    expected = analytic_settling(loop, 300e-12, time)
    assert np.abs(errors - expected).max() < 0.02 * 300e-12


def test_settling_follows_a_frequency_offset():
    loop = Loop(**PLAN, share=0.7)
    # vctrl 1 mV above lock: the ring runs fast, so the loop must end with the same state at lock
    errors = model.settle(loop, 0.0, 0.801, 0.801, 0.8, cycles=400)
    assert errors[5] > 0
    assert abs(errors[-1]) < 0.02 * errors.max()


def test_settling_clips_large_errors():
    loop = Loop(**PLAN)
    free = model.settle(loop, 600e-12, 0.8, 0.8, 0.8, cycles=60)
    clipped = model.settle(loop, 600e-12, 0.8, 0.8, 0.8, cycles=60, limit=0.5)
    # a clipped detector corrects more slowly at first
    assert clipped[10] > free[10]


def model_run(loop, start=400e-12, cycles=200, **options):
    return model.settle(loop, start, 0.8, 0.8, 0.8, cycles=cycles, states=True, **options)


def test_agreement_with_itself_and_a_static_offset():
    loop = Loop(**PLAN, share=0.7)
    curve, states = model_run(loop)
    figure, _ = model.agree_pct(curve, states, 0.8, loop)
    assert figure < 0.5
    figure, _ = model.agree_pct(curve + 40e-12, states, 0.8, loop)
    assert figure < 0.5


def test_agreement_starts_the_model_inside_the_linear_range():
    loop = Loop(**PLAN, share=0.7)
    curve, states = model_run(loop, start=600e-12)
    _, run = model.agree_pct(curve, states, 0.8, loop)
    first = int(np.nonzero(np.abs(curve - curve[-20:].mean()) <= 250e-12)[0][0])
    assert first > 0
    assert np.all(np.isnan(run[:first])) and np.all(np.isfinite(run[first:]))


@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_finds_a_known_difference(sign):
    loop = Loop(**PLAN, share=0.7)
    curve, states = model_run(loop)
    moved = curve.copy()
    moved[40:45] += sign * 40e-12
    figure, _ = model.agree_pct(moved, states, 0.8, loop)
    # 40 ps over the 400 ps step
    assert figure == pytest.approx(10.0, abs=0.5)


def test_agreement_ignores_the_large_signal_start():
    loop = Loop(**PLAN, share=0.7)
    curve, states = model_run(loop)
    moved = curve.copy()
    moved[1] += 100e-12
    assert moved[1] > 250e-12
    figure, _ = model.agree_pct(moved, states, 0.8, loop)
    assert figure < 0.5


def test_agreement_sees_a_slower_loop():
    loop = Loop(**PLAN, share=0.7)
    slow, states = model_run(model.scaled(loop, 0.5))
    figure, _ = model.agree_pct(slow, states, 0.8, loop)
    assert figure > 10


def test_agreement_sees_a_late_start():
    # the same settling three cycles later, as a run whose buffer is slow to start gives
    loop = Loop(**PLAN, share=0.7)
    curve, states = model_run(loop)
    late = np.concatenate([np.full(3, curve[0]), curve[:-3]])
    late_states = np.concatenate([np.repeat(states[:1], 3, axis=0), states[:-3]])
    figure, _ = model.agree_pct(late, late_states, 0.8, loop)
    assert figure < 0.5


@pytest.mark.parametrize("errors", [[], [1e-10] * 10, [float("nan")] * 40, [0.0] * 40])
def test_agreement_on_bad_input_fails(errors):
    loop = Loop(**PLAN)
    states = np.tile([0.8, 0.8, 0.0, 0.0], (len(errors), 1))
    with pytest.raises(ModelError):
        model.agree_pct(errors, states, 0.8, loop)


def test_agreement_on_bad_state_fails():
    loop = Loop(**PLAN)
    curve, states = model_run(loop, cycles=100)
    bad = states.copy()
    bad[5, 1] = float("nan")
    with pytest.raises(ModelError):
        model.agree_pct(curve, bad, 0.8, loop)
    with pytest.raises(ModelError):
        model.agree_pct(curve, states[:-1], 0.8, loop)
    with pytest.raises(ModelError):
        model.agree_pct(curve, states[:, :2], 0.8, loop)
    with pytest.raises(ModelError):
        model.agree_pct(curve, states, float("nan"), loop)


# block measurements of the model bench

def test_ports_with_continuation_lines():
    assert modelbench.subckt_ports(NETLIST, "gm_stage") == ["v3", "v4", "gtrim4", "gtrim3", "gtrim2", "gtrim1",
                                                             "gtrim0", "iout", "ib_gm", "vdd", "vss"]
    assert modelbench.subckt_ports(NETLIST, "loop_filter") == ["vctrl", "park", "vpark", "vdd", "vss"]
    with pytest.raises(BenchError):
        modelbench.subckt_ports(NETLIST, "nokit_cell")


def test_code_bits_are_msb_first():
    ports = modelbench.subckt_ports(NETLIST, "gm_stage")
    assert modelbench.bit_names(ports, "gtrim") == ["gtrim4", "gtrim3", "gtrim2", "gtrim1", "gtrim0"]
    assert modelbench.code_levels(ports, "gtrim", 0b10110) == {"gtrim4": 1, "gtrim3": 0, "gtrim2": 1, "gtrim1": 1,
                                                              "gtrim0": 0}
    with pytest.raises(BenchError):
        modelbench.code_levels(ports, "gtrim", 32)
    with pytest.raises(BenchError):
        modelbench.bit_names(["band4", "band2", "band1", "band0"], "band")


def test_d128_matches_the_logic_rule():
    # 256 MHz/V over a 0.8 V window at /8: 16 * 256e6 * 0.8 * 1.28e-6 / 8 = 524.288
    assert modelbench.d128(800e6 - 102.4e6, 800e6 + 102.4e6, 8) == 524
    assert modelbench.d128(700e6, 900e6, 6) > modelbench.d128(700e6, 900e6, 8)


def test_gtrim_table(tmp_path):
    table = tmp_path / "gtrim_table.svh"
    values = ", ".join(str(value) for value in range(3100, 0, -100))
    table.write_text(f"localparam int unsigned GTRIM_EDGE [0:30] = '{{\n  {values}\n}};\n")
    assert modelbench.gtrim_edges(table)[:2] == [3100, 3000]
    table.write_text("localparam int unsigned GTRIM_EDGE [0:30] = '{ 1, 2, 3 };\n")
    with pytest.raises(BenchError):
        modelbench.gtrim_edges(table)
    table.write_text("// nothing here\n")
    with pytest.raises(BenchError):
        modelbench.gtrim_edges(table)


def test_filter_fit_recovers_its_values():
    frequency = np.logspace(0, 9, 91)
    s = 2j * np.pi * frequency
    r, cz, cp = 20e3, 16e-12, 0.33e-12
    admittance = s * cp + s * cz / (1 + s * r * cz)
    assert modelbench.fit_filter(frequency, admittance) == pytest.approx((r, cz, cp), rel=1e-4)
    doubled = s * 2 * cp + s * cz / (1 + s * r * cz)
    assert modelbench.fit_filter(frequency, doubled)[2] == pytest.approx(2 * cp, rel=1e-4)


def test_filter_fit_refuses_another_network():
    frequency = np.logspace(0, 9, 91)
    s = 2j * np.pi * frequency
    # a second zero branch, which the three values cannot describe
    admittance = s * 0.33e-12 + s * 16e-12 / (1 + s * 20e3 * 16e-12) + s * 4e-12 / (1 + s * 1e3 * 4e-12)
    with pytest.raises(BenchError):
        modelbench.fit_filter(frequency, admittance)


def test_quadratic_solve():
    points = [(0.5, 600e6), (0.9, 700e6), (1.3, 780e6)]
    v = modelbench.solve_quadratic(points, 700e6)
    assert v == pytest.approx(0.9, abs=1e-9)
    assert 0.5 < modelbench.solve_quadratic(points, 650e6) < 0.9
    with pytest.raises(BenchError):
        modelbench.solve_quadratic(points, 900e6)


def test_ripple_current_of_a_known_wave():
    time = np.linspace(0, 100e-9, 20001)
    current = 5e-9 + 2e-9 * np.cos(2 * np.pi * 100e6 * time + 0.3) + 1e-9 * np.cos(2 * np.pi * 200e6 * time)
    run = {"time": time, "i(vout)": -current}
    amplitude, mean = modelbench.ripple_current(run, 20e-9, 80e-9)
    assert amplitude == pytest.approx(2e-9, rel=1e-3)
    assert mean == pytest.approx(5e-9, rel=1e-3)
    with pytest.raises(BenchError):
        modelbench.ripple_current(run, 20e-9, 25e-9)


def ring_run(times, sensitivity, period=1.25e-9, charge=modelbench.ISF_CHARGE, vdd=1.8, stop=None, drift=0.0):
    """A ring whose phase jumps by sensitivity(place) * charge at each kick, place taken from a1's rise.

    drift slows the ring smoothly, by drift of a period over the run.
    """
    stop = stop or times[-1] + 20 * period
    time = np.arange(0, stop, period / 200)
    def smooth(t):
        return 2 * np.pi * t / period - np.pi * drift * t ** 2 / (stop * period)

    phase = smooth(time)
    total = 0.0
    for k, start in enumerate(times):
        at = start + 25e-12
        place = ((smooth(at) + total - np.pi / 2) / (2 * np.pi)) % 1
        jump = sensitivity["a1" if k % 2 == 0 else "a2"](place) * charge
        phase = phase + jump * (time > at)
        total += jump
    return {"time": time, "v(xring.a1)": vdd / 2 * (1 - np.cos(phase))}


def test_isf_of_a_known_ring():
    times = modelbench.kick_times(1.25e-9)
    shapes = {"a1": lambda x: 1e12 * np.sin(2 * np.pi * x), "a2": lambda x: 2e12 * np.cos(2 * np.pi * x) + 0.5e12}
    run = ring_run(times, shapes)
    period, result = modelbench.analyse_isf(run, times, 1.8)
    assert period == pytest.approx(1.25e-9, rel=1e-4)
    for node, shape in shapes.items():
        places, values = result[node]
        assert values == pytest.approx(shape(places), abs=0.03e12)


def test_isf_through_a_slow_drift():
    # the period creeps by 0.03% over the run, far more than one kick moves it
    times = modelbench.kick_times(1.25e-9)
    shapes = {"a1": lambda x: 1e12 * np.sin(2 * np.pi * x), "a2": lambda x: 0.5e12 + 0 * x}
    _, result = modelbench.analyse_isf(ring_run(times, shapes, drift=3e-4), times, 1.8)
    for node, shape in shapes.items():
        places, values = result[node]
        assert values == pytest.approx(shape(places), abs=0.05e12)


def test_isf_sign_follows_the_shift():
    times = modelbench.kick_times(1.25e-9)
    flipped = {"a1": lambda x: -1e12 * np.sin(2 * np.pi * x), "a2": lambda x: -0.5e12 + 0 * x}
    _, result = modelbench.analyse_isf(ring_run(times, flipped), times, 1.8)
    assert np.all(result["a2"][1] < 0)


def test_isf_kicks_spread_on_the_ring_own_period():
    # 804.3 MHz, as the ring ran at ss_hot
    period = 1.2433e-9
    shapes = {"a1": lambda x: 1e12 * np.sin(2 * np.pi * x), "a2": lambda x: 0.5e12 + 0 * x}
    times = modelbench.kick_times(period)
    _, result = modelbench.analyse_isf(ring_run(times, shapes, period=period), times, 1.8)
    for node in ("a1", "a2"):
        places, values = result[node]
        assert np.diff(np.concatenate((places, [places[0] + 1]))).max() < 0.15
        assert values == pytest.approx(shapes[node](places), abs=0.03e12)


def test_free_period_of_a_ring():
    period = 1.2433e-9
    time = np.arange(0, 40e-9, period / 200)
    run = {"time": time, "v(xring.a1)": 0.9 * (1 - np.cos(2 * np.pi * time / period))}
    assert modelbench.free_period(run, 1.8) == pytest.approx(period, rel=1e-4)
    with pytest.raises(BenchError):
        modelbench.free_period({"time": time[:2000], "v(xring.a1)": run["v(xring.a1)"][:2000]}, 1.8)


def test_isf_needs_its_edges():
    times = modelbench.kick_times(1.25e-9)
    shapes = {"a1": lambda x: 0 * x, "a2": lambda x: 0 * x}
    run = ring_run(times, shapes, stop=times[5])
    with pytest.raises(BenchError):
        modelbench.analyse_isf(run, times, 1.8)


def test_ring_phase_of_white_noise():
    # white node noise S with h constant: S_phi = 8 h^2 S / (2 pi f)^2 over the eight nodes
    frequency = np.logspace(3, 10, 36)
    places = np.arange(16) / 16
    spectra = {node: np.full((16, frequency.size), 1e-22) for node in ("a1", "a2")}
    sensitivity = {node: (places, np.full(16, 1e12)) for node in ("a1", "a2")}
    phase = modelbench.ring_phase(frequency, spectra, sensitivity, places, np.zeros(frequency.size), 256e6)
    assert phase == pytest.approx(8 * 1e24 * 1e-22 / (2 * np.pi * frequency) ** 2, rel=1e-9)


def test_ring_phase_of_flicker_uses_the_cycle_mean():
    frequency = np.logspace(3, 10, 36)
    places = np.arange(16) / 16
    flicker = 1e-22 * (1e6 / frequency)
    spectra = {node: np.tile(1e-24 + flicker, (16, 1)) for node in ("a1", "a2")}
    # a sensitivity with no mean upconverts no flicker
    odd = {node: (places, 1e12 * np.sin(2 * np.pi * places)) for node in ("a1", "a2")}
    even = {node: (places, 1e12 + 0 * places) for node in ("a1", "a2")}
    quiet = modelbench.ring_phase(frequency, spectra, odd, places, np.zeros(frequency.size), 256e6)
    loud = modelbench.ring_phase(frequency, spectra, even, places, np.zeros(frequency.size), 256e6)
    assert loud[0] > 100 * quiet[0]


def test_echoed_lines():
    assert modelbench.echoed("freq 1 9 0.8 8e8\nother\nfreq 2 9 0.9 8.2e8\n", "freq") == [[1, 9, 0.8, 8e8], [2, 9, 0.9, 8.2e8]]
    with pytest.raises(BenchError):
        modelbench.echoed("freq 1 9 nan? 8e8\n", "freq")


def test_read_table(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3 2e-12\n1e4 1e-12\n")
    scale, values = modelbench.read_table(path, 1)
    assert scale.tolist() == [1e3, 1e4] and values[:, 0].tolist() == [2e-12, 1e-12]
    with pytest.raises(BenchError):
        modelbench.read_table(path, 2)
    path.write_text("garbled\n")
    with pytest.raises(BenchError):
        modelbench.read_table(path, 1)
    with pytest.raises(BenchError):
        modelbench.read_table(tmp_path / "missing.txt", 1)


def detector_run(slope=1.5e9, share=0.6, balance=-30e-12, delay=5e-9, sign=1, cycles=None):
    """A detector whose held difference moves toward -2 S (phase - balance) by share at each transfer."""
    period = modelbench.PERIOD
    cycles = cycles or modelbench.DETECTOR_CYCLES + 1
    time = np.arange(0, delay + cycles * period, 5e-12)
    holds = delay + 0.5e-9 + np.arange(cycles) * period
    steps = modelbench.step_times(delay)
    gate = np.ones(time.size) * 1.8
    phi2 = np.zeros(time.size)
    difference = np.zeros(time.size)
    value = 0.0
    for hold in holds:
        phase = modelbench.PHASES[sum(1 for at in steps if at < hold)]
        value += share * (-sign * 2 * slope * (phase - balance) - value)
        gate[(time >= hold) & (time < hold + period / 2)] = 0.0
        phi2[(time >= hold + 0.4e-9) & (time < hold + 4.5e-9)] = 1.8
        difference[time >= hold + 0.5e-9] = value
    offset = (time - holds[0] + period / 2) % period - period / 2
    vx = np.clip(0.9 + slope * offset, 0, 1.8)
    return {"time": time, "v(xdet.gate1)": gate, "v(phi2)": phi2, "v(v3)": 0.9 + difference / 2,
            "v(v4)": 0.9 - difference / 2, "v(vx)": vx}, delay


def test_detector_gain_share_and_balance():
    run, delay = detector_run()
    result = modelbench.analyse_detector(run, 1.8, delay)
    assert result["kpd"] == pytest.approx(2 * 1.5e9 * 10e-9 / (2 * np.pi), rel=0.01)
    assert result["share"] == pytest.approx(0.6, abs=0.01)
    assert result["balance"] == pytest.approx(-30e-12, abs=1e-12)
    assert result["slope"] == pytest.approx(1.5e9, rel=0.01)
    assert result["transfer"] == pytest.approx(0.4e-9, abs=10e-12)
    doubled = modelbench.analyse_detector(detector_run(slope=3e9)[0], 1.8, delay)
    assert doubled["kpd"] == pytest.approx(2 * result["kpd"], rel=0.01)


def test_detector_of_the_wrong_sign_fails():
    run, delay = detector_run(sign=-1)
    with pytest.raises(BenchError):
        modelbench.analyse_detector(run, 1.8, delay)


def test_detector_without_a_balance_fails():
    run, delay = detector_run(balance=500e-12)
    with pytest.raises(BenchError):
        modelbench.analyse_detector(run, 1.8, delay)


def test_detector_run_cut_short_fails():
    run, delay = detector_run(cycles=20)
    with pytest.raises(BenchError):
        modelbench.analyse_detector(run, 1.8, delay)


def test_agreement_from_bench_figures():
    figures = {"kpd_v_rad": 4.65, "gm8_ua_v": 0.72, "r_kohm": 20, "cz_pf": 16, "cp_pf": 0.34, "kvco8_mhz_v": 258,
               "transfer_ns": 0.4, "share": 0.57}
    loop = model.loop_from(figures, 8)
    curve, states = model.settle(loop, 300e-12, 0.82, 0.82, 0.82, cycles=150, limit=0.9, states=True)
    figure, _ = modelbench.agreement(curve, states, 0.82, figures, 1.8)
    assert figure < 0.5
    figure, _ = modelbench.agreement(curve, states, 0.82, dict(figures, gm8_ua_v=0.36), 1.8)
    assert figure > 10


def synthetic_blocks(kvco):
    ratios = {ratio: {"band": 9, "vctrl": 0.8, "kvco": kvco[ratio], "d128": 400, "f_low": 700e6, "f_high": 880e6}
              for ratio in (6, 7, 8)}
    return {"tuning": {"window": (0.5, 1.3), "ratios": ratios}, "codes": {6: 0, 7: 0, 8: 0},
            "gm": {"gm": {0: 0.72e-6}, "r": 20e3, "cz": 16e-12, "cp": 0.34e-12},
            "detector": {"kpd": 4.65, "slope": 1.0e9, "balance": -30e-12, "share": 0.57, "transfer": 0.4e-9, "edge_jitter": 1e-12,
                         "ripple_current": 2e-9},
            "isf": None}


@pytest.mark.parametrize("kvco", [{6: 160e6, 7: 210e6, 8: 260e6}, {6: 260e6, 7: 210e6, 8: 160e6}])
def test_evaluate_takes_the_worst_ratio_either_way(kvco):
    figures, loops, noise = modelbench.evaluate(synthetic_blocks(kvco))
    bandwidths = [figures[f"bw{ratio}_mhz"] for ratio in (6, 7, 8)]
    margins = [figures[f"pm{ratio}_deg"] for ratio in (6, 7, 8)]
    assert figures["bw_low_mhz"] == min(bandwidths) and figures["bw_high_mhz"] == max(bandwidths)
    assert figures["bw_low_mhz"] < figures["bw_high_mhz"]
    assert figures["pm_deg"] == min(margins)
    assert noise is None and "jitter_ps" not in figures
    assert figures["spur_dbc"] < -60


def test_evaluate_with_a_missing_figure_fails():
    blocks = synthetic_blocks({6: 160e6, 7: 210e6, 8: 260e6})
    del blocks["detector"]["share"]
    with pytest.raises(KeyError):
        modelbench.evaluate(blocks)


def test_detector_without_a_balance_estimates_it():
    run, delay = detector_run(balance=500e-12)
    with pytest.raises(modelbench.NoBalance) as missed:
        modelbench.analyse_detector(run, 1.8, delay)
    assert missed.value.estimate == pytest.approx(500e-12, abs=2e-12)


@pytest.mark.parametrize("argv", [[], ["nokit"], ["model", "loop"]])
def test_bench_needs_one_known_mode(argv):
    assert modelbench.main(argv) == 2


def test_bench_needs_the_sign_off_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert modelbench.main(["loop"]) == 2


def test_a_linear_curve_settles_as_the_linear_stage():
    loop = Loop(**PLAN, share=0.7)
    # the held difference reaches 1.4 V from 400 ps, so the curve spans more
    inputs = np.linspace(-2, 2, 161)
    linear = model.settle(loop, 400e-12, 0.8, 0.8, 0.8, cycles=60)
    curved = model.settle(loop, 400e-12, 0.8, 0.8, 0.8, cycles=60, curve=(inputs, loop.gm * inputs))
    assert np.allclose(curved, linear, atol=1e-15)


def test_a_saturating_stage_pulls_in_more_slowly():
    loop = Loop(**PLAN, share=0.7)
    inputs = np.linspace(-1, 1, 81)
    # cut off at a tenth of a volt of held difference
    saturating = (inputs, 0.1 * loop.gm * np.tanh(inputs / 0.1))
    free = model.settle(loop, 400e-12, 0.8, 0.8, 0.8, cycles=60)
    slow = model.settle(loop, 400e-12, 0.8, 0.8, 0.8, cycles=60, curve=saturating)
    assert slow[8] > free[8] + 50e-12
    assert slow[-1] < slow[0] - 100e-12


def test_the_curve_sets_the_current_and_holds_its_ends():
    loop = Loop(**PLAN)
    curve = (np.array([-0.5, 0.0, 0.5]), np.array([-1e-7, 0.0, 3e-7]))
    assert model.gm_current(loop, 0.25, curve) == pytest.approx(1.5e-7)
    assert model.gm_current(loop, -0.25, curve) == pytest.approx(-0.5e-7)
    assert model.gm_current(loop, 0.9, curve) == pytest.approx(3e-7)
    assert model.gm_current(loop, 0.1) == pytest.approx(0.1 * loop.gm)


@pytest.mark.parametrize("curve", [
    (np.array([0.1, 0.2, 0.3]), np.array([1e-7, 2e-7, 3e-7])),
    (np.array([-0.1, 0.2, 0.1]), np.array([1e-7, 2e-7, 3e-7])),
    (np.array([-0.1, 0.0, 0.1]), np.array([1e-7, 2e-7])),
    (np.array([-0.1, 0.0, 0.1]), np.array([1e-7, float("nan"), 3e-7])),
])
def test_a_bad_curve_fails(curve):
    loop = Loop(**PLAN)
    with pytest.raises(ModelError):
        model.settle(loop, 400e-12, 0.8, 0.8, 0.8, cycles=2, curve=curve)


def test_the_gm_curve_loses_its_offset():
    inputs = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    currents = np.array([[-0.9e-6], [-0.4e-6], [0.1e-6], [0.6e-6], [1.1e-6]])
    centred_inputs, centred = modelbench.centred_curve(inputs, currents)
    assert centred_inputs.tolist() == inputs.tolist()
    assert centred.tolist() == pytest.approx([-1e-6, -0.5e-6, 0.0, 0.5e-6, 1e-6])
    with pytest.raises(BenchError):
        modelbench.centred_curve(np.array([0.0, 0.5, 1.0]), currents[:3])
