import numpy as np
import pytest

from schram import loopbench


def test_presets_of_a_missing_corner_fail(tmp_path):
    table = tmp_path / "presets.csv"
    table.write_text("# generated\ncorner,band,vctrl,kvco_mhz_v,gtrim\ntt,9,0.91,150,4\n")
    assert loopbench.load_presets("tt", table) == {"band": 9, "vctrl": 0.91, "gtrim": 4, "kvco": 150e6}
    with pytest.raises(loopbench.BenchError):
        loopbench.load_presets("nokit_corner", table)


def test_code_bits_are_msb_first():
    assert loopbench.bits(0b10110, 5) == [1, 0, 1, 1, 0]
    assert loopbench.bits(4, 3) == [1, 0, 0]


def test_deck_carries_the_presets_and_the_crystal_delay():
    text = loopbench.deck("h.spice", "n.spice", 1.8, {"band": 3, "gtrim": 5}, 0.87, 12.5e-9, 2e-6, "x.raw")
    assert "rband4 band4 0 1k" in text and "rband1 band1 vcode 1k" in text and "rband0 band0 vcode 1k" in text
    assert "rgtrim2 gtrim2 vcode 1k" in text and "rgtrim1 gtrim1 0 1k" in text and "rgtrim4 gtrim4 0 1k" in text
    assert "rdtrim5 dtrim5 vcode 1k" in text and "rdtrim4 dtrim4 0 1k" in text
    assert "(v(xcore.vctrl) - 0.87000)" in text and "(v(xcore.xlf.vz) - 0.87000)" in text
    assert "sin(0 0.6 100meg 1.250000e-08 0)" in text


def synthetic_run(late, vdd=1.8, lag=0.8e-9):
    step = 5e-12
    time = np.arange(0, 400e-9, step)

    def square(delay):
        phase = np.mod(time - delay, 10e-9)
        return np.where(phase < 5e-9, vdd, 0.0)

    # crystal from 1 ns, vx a lag later, s1 holding as phi1 falls (5 ns), clk0 at 800 MHz
    crystal = np.where(time > 1e-9, 0.6 * np.sin(2 * np.pi * 100e6 * (time - 5e-9 - late + lag)), 0.0)
    output = 0.9 + 0.9 * np.sin(2 * np.pi * 800e6 * (time - 5e-9 - late - 0.3125e-9))
    return {"time": time, "v(sine)": crystal, "v(xcore.vx)": square(5e-9 + late),
            "v(xcore.xdet.gate1)": square(0.0), "v(clk0)": output}


def test_buffer_lag_is_found():
    assert loopbench.buffer_lag(synthetic_run(100e-12), 1.8) == pytest.approx(0.8e-9, abs=6e-12)


@pytest.mark.parametrize("late", [300e-12, -150e-12])
def test_output_errors_follow_the_reference(late):
    # clk0 rises a quarter output period after each reference edge, so it is 312.5 ps late
    references, errors = loopbench.output_errors(synthetic_run(late), 1.8)
    assert errors.size == references.size > 20
    # vx is a square wave on a 5 ps grid, so its crossing, and the lag, is known to 5 ps
    assert errors == pytest.approx(np.full(errors.size, -312.5e-12), abs=5e-12)


def test_ring_frequency_from_ck_edges():
    time = np.arange(0, 40e-9, 2e-12)
    ck = 0.9 + 0.9 * np.sin(2 * np.pi * 812.5e6 * time)
    frequency = loopbench.ring_frequency({"time": time, "v(xcore.ck)": ck}, 1.8, 5e-9, 40e-9)
    assert frequency == pytest.approx(812.5e6, rel=1e-4)


def test_ring_frequency_needs_edges():
    time = np.arange(0, 40e-9, 2e-12)
    with pytest.raises(loopbench.BenchError):
        loopbench.ring_frequency({"time": time, "v(xcore.ck)": np.zeros_like(time)}, 1.8, 5e-9, 40e-9)


def test_settled_vctrl_is_the_mean_of_the_last_cycles():
    time = np.linspace(0, 1e-6, 1001)
    vctrl = np.where(time < 0.7e-6, 0.6, 0.8)
    vctrl[time >= 0.9e-6] = 0.9
    run = {"time": time, "v(xcore.vctrl)": vctrl}
    # the last 200 ns hold 0.8 V for 100 ns and 0.9 V for 100 ns
    assert loopbench.settled_vctrl(run) == pytest.approx(0.85, abs=1e-3)


def test_settled_vctrl_needs_points():
    run = {"time": np.array([0.0, 1e-6]), "v(xcore.vctrl)": np.array([0.8, 0.8])}
    with pytest.raises(loopbench.BenchError):
        loopbench.settled_vctrl(run)


def test_cycle_states_are_read_at_each_cycle_start():
    time = np.linspace(0, 100e-9, 101)
    run = {"time": time, "v(xcore.vctrl)": 0.8 + time * 1e6, "v(xcore.xlf.vz)": np.full(101, 0.79),
           "v(xcore.v3)": np.full(101, 0.9), "v(xcore.v4)": 0.9 - time * 1e6}
    states = loopbench.cycle_states(run, np.array([10e-9, 20.5e-9]))
    assert states.shape == (2, 4)
    assert states[:, 0] == pytest.approx([0.81, 0.8205])
    assert states[:, 3] == pytest.approx([0.89, 0.8795])
    del run["v(xcore.xlf.vz)"]
    with pytest.raises(loopbench.BenchError, match="vz"):
        loopbench.cycle_states(run, np.array([10e-9]))
