from pathlib import Path

import numpy as np
import pytest

from schram import stress

CASES = Path(__file__).resolve().parent / "cases"


def case_devices():
    return stress.thin_oxide_devices((CASES / "stress_detector.spice").read_text())


def test_netlist_gives_thin_oxide_devices_only():
    devices = case_devices()
    assert [device.name for device in devices] == ["xma", "xmb", "xmc"]
    assert devices[1] == stress.Device("xmb", "out", "in", "vdd", "sky130_fd_pr__pfet_01v8_lvt")
    assert (devices[2].drain, devices[2].gate, devices[2].source) == ("vss", "boot", "vx")


def test_garbled_device_line_fails():
    with pytest.raises(stress.StressError, match="3 nodes"):
        stress.thin_oxide_devices((CASES / "stress_garbled.spice").read_text())


def test_netlist_without_the_detector_fails():
    with pytest.raises(stress.StressError, match="no complete subcircuit"):
        stress.thin_oxide_devices(".subckt other a b\nxm a b a a sky130_fd_pr__nfet_01v8\n.ends other\n")


def test_unread_line_fails():
    text = (CASES / "stress_detector.spice").read_text().replace("cw_out out vss 2f", "kw out vss 2f")
    with pytest.raises(stress.StressError, match="unread line"):
        stress.thin_oxide_devices(text)


def test_ports_map_to_bench_nets_and_ground():
    assert stress.node_vector("vx") == "v(vx)"
    assert stress.node_vector("vss") is None
    assert stress.node_vector("boot") == "v(xdet.boot)"


def waves(time, **levels):
    found = {"time": time}
    for node, values in levels.items():
        name = f"v({node})" if node in ("vx", "vdd", "v3", "v4", "phi2", "phi2b") else f"v(xdet.{node})"
        found[name] = values
    return found


def test_known_terminal_voltages():
    time = np.linspace(0, 10e-9, 1001)
    ramp = 1.8 * time / 10e-9
    run = waves(time, vdd=np.full_like(time, 1.8), vx=ramp, out=1.8 - ramp, boot=ramp + 1.2,
                **{"in": np.full_like(time, 0.3)})
    found = stress.terminal_stress(case_devices(), run)
    assert found["xma"][("g", "s")] == pytest.approx(0.3)
    assert found["xma"][("g", "d")] == pytest.approx(1.5)
    assert found["xma"][("d", "s")] == pytest.approx(1.8)
    assert found["xmb"][("g", "s")] == pytest.approx(1.5)
    assert found["xmb"][("d", "s")] == pytest.approx(1.8)
    # drain at vss and source at vx: the gate sits 1.2 V above the source, 3.0 V above the drain
    assert found["xmc"][("g", "s")] == pytest.approx(1.2)
    assert found["xmc"][("g", "d")] == pytest.approx(3.0)
    assert found["xmc"][("d", "s")] == pytest.approx(1.8)
    assert "xmt" not in found
    assert stress.worst_terminal({8: found})[:3] == (pytest.approx(3.0), "xmc", ("g", "d"))


def test_swapped_drain_and_source_swap_the_named_pair():
    time = np.linspace(0, 1e-9, 11)
    devices = [stress.Device("xm", "a", "g", "b", "sky130_fd_pr__nfet_01v8"),
               stress.Device("xr", "b", "g", "a", "sky130_fd_pr__nfet_01v8")]
    run = {"time": time, "v(xdet.a)": np.full_like(time, 0.2), "v(xdet.b)": np.full_like(time, 1.1),
           "v(xdet.g)": np.full_like(time, 2.05)}
    found = stress.terminal_stress(devices, run)
    assert found["xm"][("g", "s")] == pytest.approx(0.95) and found["xm"][("g", "d")] == pytest.approx(1.85)
    assert found["xr"][("g", "s")] == pytest.approx(1.85) and found["xr"][("g", "d")] == pytest.approx(0.95)
    assert found["xm"][("d", "s")] == found["xr"][("d", "s")] == pytest.approx(0.9)


def test_window_limits_the_stress():
    time = np.linspace(0, 10e-9, 101)
    spike = np.where(time < 2e-9, 2.5, 1.0)
    devices = [stress.Device("xm", "d", "g", "vss", "sky130_fd_pr__nfet_01v8")]
    run = {"time": time, "v(xdet.d)": np.zeros_like(time), "v(xdet.g)": spike}
    assert stress.terminal_stress(devices, run)["xm"][("g", "s")] == pytest.approx(2.5)
    assert stress.terminal_stress(devices, run, start=3e-9)["xm"][("g", "s")] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [(6, 7), (7, 6)])
def test_worst_comes_from_either_run(order):
    first = {"xma": {("g", "s"): 1.2, ("g", "d"): 1.0, ("d", "s"): 1.1}}
    second = {"xma": {("g", "s"): 1.3, ("g", "d"): 1.0, ("d", "s"): 1.1},
              "xmb": {("g", "s"): 0.5, ("g", "d"): 1.9, ("d", "s"): 1.4}}
    found = stress.worst_terminal({order[0]: first, order[1]: second})
    assert found == (1.9, "xmb", ("g", "d"), order[1])
    found = stress.worst_terminal({order[0]: second, order[1]: first})
    assert found == (1.9, "xmb", ("g", "d"), order[0])


def test_missing_node_fails():
    time = np.linspace(0, 1e-9, 11)
    run = waves(time, vdd=np.full_like(time, 1.8), vx=time, out=time, **{"in": time})
    with pytest.raises(stress.StressError, match="v\\(xdet.boot\\)"):
        stress.terminal_stress(case_devices(), run)


def held_run(pattern, vdd=1.8, cycles=16):
    """Transfers every 10 ns (phi2 at 6 ns, phi2b at 1 ns), v3 - v4 stepping by pattern each cycle."""
    step = 10e-12
    time = np.arange(0, cycles * 10e-9, step)
    phase = np.mod(time, 10e-9)
    phi2 = np.where((phase > 6e-9) & (phase < 7e-9), vdd, 0.0)
    phi2b = np.where((phase > 1e-9) & (phase < 2e-9), vdd, 0.0)
    cycle = np.minimum(np.floor(time / 10e-9).astype(int), cycles - 1)
    level = np.array([pattern[k % len(pattern)] for k in range(cycles)])
    v3 = 0.9 + level[cycle]
    v4 = np.full_like(time, 0.88)
    return {"time": time, "v(v3)": v3, "v(v4)": v4, "v(phi2)": phi2, "v(phi2b)": phi2b}


def test_held_scatter_of_a_period_three_pattern():
    run = held_run([0.0, 0.006, -0.006])
    series = stress.held_differences(run, 1.8, start=20e-9, cycles=12)
    assert [len(values) for values in series] == [12, 12]
    assert series[0].mean() == pytest.approx(0.02, abs=0.005)
    assert stress.scatter(series) == pytest.approx(0.012)


def test_held_scatter_of_a_steady_difference_is_zero():
    series = stress.held_differences(held_run([0.0]), 1.8, start=20e-9, cycles=10)
    assert stress.scatter(series) == pytest.approx(0.0)
    assert series[1].mean() == pytest.approx(0.02)


@pytest.mark.parametrize("spreads", [(0.004, 0.001), (0.001, 0.004)])
def test_scatter_takes_the_wider_series(spreads):
    series = [np.array([0.0, spread] * 6) for spread in spreads]
    assert stress.scatter(series) == pytest.approx(0.004)


def test_scatter_ignores_a_steady_drift():
    cycles = np.arange(12)
    drift = -0.08 - 0.00015 * cycles
    assert stress.scatter([drift, drift + 0.003]) == pytest.approx(0.0, abs=1e-12)
    pattern = drift + np.where(cycles % 2 == 0, 0.002, -0.002)
    assert stress.scatter([drift, pattern]) == pytest.approx(0.004, rel=0.05)


def test_too_few_transfers_fail():
    with pytest.raises(stress.StressError, match="transfers"):
        stress.held_differences(held_run([0.0], cycles=6), 1.8, start=20e-9, cycles=10)


def test_scatter_of_an_empty_series_fails():
    with pytest.raises(stress.StressError):
        stress.scatter([np.array([0.1, 0.2, 0.3, 0.4]), np.array([0.3, 0.1, 0.2])])
    with pytest.raises(stress.StressError):
        stress.scatter([np.array([0.1, np.nan, 0.3, 0.2])])


def trims():
    return stress.trim_codes((CASES / "stress_trims.spice").read_text())


def test_trims_follow_the_ports_at_mid_code():
    codes = trims()
    assert [codes[f"dtrim{bit}"] for bit in range(5, -1, -1)] == [1, 0, 0, 0, 0, 0]
    assert [codes[f"gtrim{bit}"] for bit in range(2, -1, -1)] == [1, 0, 0]
    assert [codes[f"ptrim{bit}"] for bit in range(4, -1, -1)] == [1, 0, 0, 0, 0]
    assert [codes[f"itrim{bit}"] for bit in range(4, -1, -1)] == [1, 0, 0, 0, 0]


def test_trim_bus_with_a_gap_fails():
    text = (CASES / "stress_trims.spice").read_text().replace("gtrim1 ", "")
    with pytest.raises(stress.StressError, match="gtrim"):
        stress.trim_codes(text)


def test_deck_carries_ratio_codes_and_clock_period():
    text = stress.deck("h.spice", "n.spice", 1.8, 7, 3.2e-9, 200e-9, "x.raw", "reltol=1e-4", ["v(vx)"], trims())
    assert "rratio1 ratio1 0 1k" in text and "rratio0 ratio0 vcode 1k" in text
    assert "1.428571429e-09)" in text
    assert "sin(0 0.6 100meg 0 0)" in text
    assert "pulse(0 1.8 7.600000e-09 " in text
    assert "xref xin en dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 vx" in text
    assert "xgm v3 v4 gtrim2 gtrim1 gtrim0 vctrl" in text
    assert "rdtrim5 dtrim5 vcode 1k" in text and "rdtrim0 dtrim0 0 1k" in text
    assert "tran 5p 2.000000e-07 0 7.1429e-12" in text
    assert ".ic v(v3)=0.9000 v(v4)=0.9000" in text


def placement_run(hold_rise, hold_fall, vdd=1.8):
    """vx rising at 2 ns and falling at 7 ns of each 10 ns cycle; holds at the given offsets."""
    time = np.arange(0, 60e-9, 5e-12)
    phase = np.mod(time, 10e-9)
    vx = np.clip((phase - 1.55e-9) / 0.9e-9, 0, 1) * vdd - np.clip((phase - 6.55e-9) / 0.9e-9, 0, 1) * vdd

    def gate(at):
        return np.where(np.mod(time - at, 10e-9) < 5e-9, 0.0, vdd)

    return {"time": time, "v(vx)": vx, "v(xdet.gate1)": gate(2e-9 + hold_rise), "v(xdet.gate2)": gate(7e-9 + hold_fall)}


@pytest.mark.parametrize("rise, fall", [(1e-9, 1e-9), (0.3e-9, -0.1e-9), (-0.1e-9, 0.3e-9), (4.5e-9, 4.5e-9), (4.9e-9, 5.1e-9)])
def test_crystal_placement_centres_both_holds(rise, fall):
    run = placement_run(rise, fall)
    assert stress.crystal_placement(run, 1.8, 2e-9) == pytest.approx(2e-9 + (rise + fall) / 2, abs=3e-12)


def test_crystal_placement_wraps_into_a_period():
    assert stress.crystal_placement(placement_run(-0.5e-9, -0.5e-9), 1.8, 0.2e-9) == pytest.approx(9.7e-9, abs=2e-12)


def test_crystal_placement_without_a_hold_fails():
    run = placement_run(0.0, 0.0)
    run["v(xdet.gate2)"] = np.zeros_like(run["time"])
    with pytest.raises(stress.StressError, match="gate2"):
        stress.crystal_placement(run, 1.8, 0.0)


def sampled_run(rising, falling, vdd=1.8):
    """c1 and c2 moving every cycle, with transfers onto c3 at 8 ns and onto c4 at 3 ns."""
    time = np.arange(0, 40e-9, 5e-12)
    phase = np.mod(time, 10e-9)
    cycle = np.floor(time / 10e-9)
    return {"time": time, "v(phi2)": np.where((phase > 8e-9) & (phase < 9e-9), vdd, 0.0),
            "v(phi2b)": np.where((phase > 3e-9) & (phase < 4e-9), vdd, 0.0),
            "v(xdet.c1)": rising + 0.01 * cycle, "v(xdet.c2)": falling - 0.01 * cycle}


@pytest.mark.parametrize("rising, falling", [(0.4, 1.3), (1.2, 0.6)])
def test_held_samples_read_before_the_last_transfers(rising, falling):
    assert stress.held_samples(sampled_run(rising, falling), 1.8) == (pytest.approx(rising + 0.03),
                                                                      pytest.approx(falling - 0.03))


def test_held_samples_without_a_transfer_fail():
    run = sampled_run(0.4, 1.3)
    run["v(phi2b)"] = np.zeros_like(run["time"])
    with pytest.raises(stress.StressError, match="phi2b"):
        stress.held_samples(run, 1.8)
    run = sampled_run(0.4, 1.3)
    del run["v(xdet.c1)"]
    with pytest.raises(stress.StressError, match="c1"):
        stress.held_samples(run, 1.8)


@pytest.mark.parametrize("difference", [-0.31, 0.155])
def test_first_step_uses_the_nominal_slope(difference):
    found = stress.next_delay([(3e-9, difference)], slope=-3.1e9)
    assert found == pytest.approx(3e-9 + difference / 3.1e9, abs=1e-15)


def test_secant_reaches_the_null_of_a_line():
    null, slope = 2.4e-9, -2.0e9
    points = [(3e-9, slope * (3e-9 - null))]
    for _ in range(2):
        delay = stress.next_delay(points, slope=-3.1e9)
        points.append((delay, slope * (delay - null)))
    assert points[-1][0] == pytest.approx(null, abs=1e-15)


def test_secant_across_the_period_end():
    found = stress.next_delay([(9.9e-9, 0.3), (0.1e-9, -0.3)])
    assert min(found, 10e-9 - found) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("flat", [-0.5, -0.6, -0.2])
def test_clipped_samples_fall_back_to_the_nominal_slope(flat):
    # a flat or wrong-sign secant would step far off, so the nominal slope is used
    found = stress.next_delay([(3e-9, -0.5), (3.2e-9, flat)], slope=-3e9)
    assert found == pytest.approx(3.2e-9 + flat / 3e9, abs=1e-15)


def test_step_is_bounded():
    assert stress.next_delay([(5e-9, -9.0)], slope=-3e9, largest=1e-9) == pytest.approx(4e-9)


def test_step_without_runs_fails():
    with pytest.raises(stress.StressError):
        stress.next_delay([])
    with pytest.raises(stress.StressError):
        stress.next_delay([(3e-9, float("nan"))])
