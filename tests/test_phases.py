import numpy as np
import pytest

from schram import phases
from schram.measure import MeasureError

PERIOD = 1.25e-9
CASES = phases.ROOT / "tests" / "cases"
PORTS = ("en ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 itrim4 itrim3 itrim2 itrim1 itrim0 "
         "ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd vss").split()
FOUR_BIT_PORTS = "en ptrim3 ptrim2 ptrim1 ptrim0 ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd vss".split()


def clock(delay, high=PERIOD / 2, period=PERIOD, stop=40e-9, step=2e-12, edge=60e-12):
    """Trapezoid clock from 0 to 1.8 V, rising through 0.9 V at delay + k * period."""
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return time, 1.8 * (rising - falling)


def figures(delay90, high0=PERIOD / 2, high90=PERIOD / 2, period=PERIOD):
    time, clk0 = clock(0.3e-9, high0, period)
    _, clk90 = clock(0.3e-9 + delay90, high90, period)
    return phases.phase_figures(time, clk0, clk90, 0.9, 5e-9, 35e-9)


# duty

def test_duty_of_a_known_square_wave():
    found = figures(PERIOD / 4, high0=0.40 * PERIOD, high90=0.53 * PERIOD)
    assert found["duty0"] == pytest.approx(0.40, abs=1e-4)
    assert found["duty90"] == pytest.approx(0.53, abs=1e-4)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-5)


def test_duty_cycles_from_edges():
    rises = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    falls = np.array([0.3, 1.6, 2.45, 3.3]) * 1e-9
    assert phases.duty_cycles(rises, falls) == pytest.approx([0.3, 0.6, 0.45])


def test_duty_fails_on_a_cycle_without_a_falling_edge():
    rises = np.array([0.0, 1.0, 2.0]) * 1e-9
    with pytest.raises(MeasureError):
        phases.duty_cycles(rises, np.array([0.5e-9]))
    with pytest.raises(MeasureError):
        phases.duty_cycles(rises, np.array([0.3e-9, 0.6e-9, 1.5e-9]))


def test_duty_needs_a_whole_cycle():
    with pytest.raises(MeasureError):
        phases.duty_cycles(np.array([1e-9]), np.array([1.5e-9]))


# skew

@pytest.mark.parametrize("skew", [7e-12, -5e-12, 0.0])
def test_skew_of_two_clocks_a_known_distance_apart(skew):
    found = figures(PERIOD / 4 + skew)
    assert found["skew_rise"] == pytest.approx(skew, abs=0.05e-12)
    assert found["skew_fall"] == pytest.approx(skew, abs=0.05e-12)


def test_rising_and_falling_skew_are_told_apart():
    # clk90 high 4% of a period less than clk0, so its falling edge comes 50 ps early
    found = figures(PERIOD / 4 + 7e-12, high90=0.46 * PERIOD)
    assert found["skew_rise"] == pytest.approx(7e-12, abs=0.05e-12)
    assert found["skew_fall"] == pytest.approx(7e-12 - 0.04 * PERIOD, abs=0.05e-12)


def test_skew_at_600_mhz():
    period = 1 / 600e6
    found = figures(period / 4 - 12e-12, period=period)
    assert found["skew_rise"] == pytest.approx(-12e-12, abs=0.05e-12)
    assert 1 / found["period"] == pytest.approx(600e6, rel=1e-5)


def test_skew_takes_the_next_lagging_edge():
    leading = np.array([0.0, 1.0, 2.0]) * 1e-9
    lagging = np.array([-0.74, 0.26, 1.26, 2.26]) * 1e-9
    assert phases.skews(leading, lagging, 1e-9) == pytest.approx([0.01e-9] * 3)


def test_skew_drops_a_last_edge_with_no_partner():
    leading = np.array([0.0, 1.0, 2.0]) * 1e-9
    lagging = np.array([0.24, 1.24]) * 1e-9
    assert phases.skews(leading, lagging, 1e-9) == pytest.approx([-0.01e-9] * 2)


def test_skew_fails_when_the_lagging_clock_skips_an_edge():
    leading = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    lagging = np.array([0.25, 2.25, 3.25]) * 1e-9
    with pytest.raises(MeasureError):
        phases.skews(leading, lagging, 1e-9)


def test_swapped_clocks_are_three_quarters_off():
    time, clk0 = clock(0.3e-9)
    _, clk90 = clock(0.3e-9 + PERIOD / 4)
    found = phases.phase_figures(time, clk90, clk0, 0.9, 5e-9, 35e-9)
    assert found["skew_rise"] == pytest.approx(PERIOD / 2, abs=0.05e-12)


# garbled or missing input

def test_flat_output_fails():
    time, clk0 = clock(0.3e-9)
    with pytest.raises(MeasureError):
        phases.phase_figures(time, clk0, np.zeros_like(time), 0.9, 5e-9, 35e-9)
    with pytest.raises(MeasureError):
        phases.phase_figures(time, np.full_like(time, 1.8), clk0, 0.9, 5e-9, 35e-9)


def test_outputs_at_different_frequencies_fail():
    time, clk0 = clock(0.3e-9)
    _, clk90 = clock(0.6e-9, period=1.01 * PERIOD)
    with pytest.raises(MeasureError):
        phases.phase_figures(time, clk0, clk90, 0.9, 5e-9, 35e-9)


def test_unsettled_ring_fails():
    time = np.arange(0, 40e-9, 2e-12)
    # frequency ramping by 4% over the run
    cycles = time / PERIOD * (1 + 0.02 * time / 40e-9)
    clk0 = 0.9 + 0.9 * np.sin(2 * np.pi * cycles)
    clk90 = 0.9 + 0.9 * np.sin(2 * np.pi * (cycles - 0.25))
    with pytest.raises(MeasureError, match="settled"):
        phases.phase_figures(time, clk0, clk90, 0.9, 5e-9, 35e-9)


def test_not_a_number_fails():
    time, clk0 = clock(0.3e-9)
    _, clk90 = clock(0.6e-9)
    clk90[1000] = np.nan
    with pytest.raises(MeasureError):
        phases.phase_figures(time, clk0, clk90, 0.9, 5e-9, 35e-9)


def test_window_outside_the_run_fails():
    time, clk0 = clock(0.3e-9)
    _, clk90 = clock(0.6e-9)
    with pytest.raises(MeasureError):
        phases.phase_figures(time, clk0, clk90, 0.9, 45e-9, 75e-9)


# bench inputs

def test_presets_give_both_frequencies():
    found = phases.load_presets("tt", CASES / "phases_presets.csv")
    assert found == {600e6: {"band": 21, "vctrl": 0.7925, "slope": pytest.approx(192.225e6)},
                     800e6: {"band": 9, "vctrl": 0.8059, "slope": pytest.approx(256.3e6)}}


def test_presets_without_the_600_mhz_columns_fail(tmp_path):
    table = tmp_path / "presets.csv"
    table.write_text("corner,band,vctrl,kvco_mhz_v,gtrim\ntt,9,0.8059,256.3,0\n")
    with pytest.raises(phases.BenchError):
        phases.load_presets("tt", table)


def test_presets_of_a_missing_corner_or_a_garbled_value_fail(tmp_path):
    with pytest.raises(phases.BenchError):
        phases.load_presets("nokit_corner", CASES / "phases_presets.csv")
    table = tmp_path / "presets.csv"
    table.write_text("corner,band,vctrl,band600,vctrl600\ntt,9,0.8059,21,low\n")
    with pytest.raises(phases.BenchError):
        phases.load_presets("tt", table)


def test_deck_sets_band_ratio_and_vctrl():
    bias = phases.bias_lines(PORTS, 16)
    text = phases.deck("h.spice", "n.spice", 1.8, 600e6, 21, 0.7925, 54e-9, "x.raw", bias)
    assert "rband4 band4 vcode 1k" in text and "rband3 band3 0 1k" in text
    assert "rband2 band2 vcode 1k" in text and "rband0 band0 vcode 1k" in text
    assert "rratio1 ratio1 0 1k" in text and "rratio0 ratio0 0 1k" in text
    assert "vtune tune 0 0.79250" in text
    assert bias[-1] in text and "v(vlo) v(vhi)" in text
    text = phases.deck("h.spice", "n.spice", 1.8, 800e6, 9, 0.8059, 54e-9, "x.raw", bias)
    assert "rband3 band3 vcode 1k" in text and "rband0 band0 vcode 1k" in text and "rband1 band1 0 1k" in text
    assert "rratio1 ratio1 vcode 1k" in text
    assert "cload0 clk0 0 150f" in text and "cload90 clk90 0 150f" in text


def window(time, low=0.5, high=1.3):
    return {"v(vlo)": np.full_like(time, low), "v(vhi)": np.full_like(time, high)}


def test_run_at_the_wrong_frequency_fails():
    time, clk0 = clock(0.3e-9, stop=60e-9)
    _, clk90 = clock(0.3e-9 + PERIOD / 4, stop=60e-9)
    run = dict(window(time), time=time, **{"v(clk0)": clk0, "v(clk90)": clk90})
    assert phases.measure_run(run, 1.8, 800e6)["skew_rise"] == pytest.approx(0, abs=0.05e-12)
    with pytest.raises(phases.BenchError):
        phases.measure_run(run, 1.8, 600e6)


def test_run_missing_an_output_fails():
    time, clk0 = clock(0.3e-9, stop=60e-9)
    with pytest.raises(phases.BenchError):
        phases.measure_run(dict(window(time), time=time, **{"v(clk0)": clk0}), 1.8, 800e6)


# bias codes

def test_bias_ports_across_continuation_lines():
    text = ".subckt ring a b\n.ends\n.subckt bias en ptrim1\n+ ptrim0 vdd vss w=1\nx1 a b c\n.ends\n"
    assert phases.subckt_ports(text, "bias") == ["en", "ptrim1", "ptrim0", "vdd", "vss"]
    with pytest.raises(phases.BenchError):
        phases.subckt_ports(text, "clock_driver")


def test_bias_codes_at_mid_window_and_the_given_itrim():
    lines = phases.bias_lines(PORTS, 13)
    assert "rptrim4 ptrim4 vcode 1k" in lines
    assert all(f"rptrim{bit} ptrim{bit} 0 1k" in lines for bit in range(4))
    # 13 is 01101
    assert "ritrim4 itrim4 0 1k" in lines and "ritrim3 itrim3 vcode 1k" in lines
    assert "ritrim2 itrim2 vcode 1k" in lines and "ritrim1 itrim1 0 1k" in lines and "ritrim0 itrim0 vcode 1k" in lines
    assert lines[-1] == ("xbias bias_en ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 itrim4 itrim3 itrim2 itrim1 itrim0 "
                         "ib_ref ib_gm ib_ring ib_cmp vmid vhi vlo vpark vdd 0 bias")


def test_four_bit_bias_without_itrim():
    lines = phases.bias_lines(FOUR_BIT_PORTS, 0)
    assert "rptrim3 ptrim3 vcode 1k" in lines and "rptrim0 ptrim0 0 1k" in lines
    assert not any("itrim" in line for line in lines)
    assert phases.itrim_codes(FOUR_BIT_PORTS) == 1 and phases.itrim_codes(PORTS) == 32
    with pytest.raises(phases.BenchError):
        phases.bias_lines(FOUR_BIT_PORTS, 16)


def test_bias_codes_that_cannot_be_driven_fail():
    with pytest.raises(phases.BenchError):
        phases.bias_lines(PORTS, 32)
    with pytest.raises(phases.BenchError):
        phases.bias_lines(PORTS, -1)
    with pytest.raises(phases.BenchError, match="gap"):
        phases.bias_lines([port for port in PORTS if port != "itrim2"], 3)
    with pytest.raises(phases.BenchError, match="port"):
        phases.bias_lines(PORTS + ["vref"], 16)
    with pytest.raises(phases.BenchError, match="ptrim"):
        phases.bias_lines([port for port in PORTS if not port.startswith("ptrim")], 16)


def test_itrim_steps_one_code_each_way():
    assert phases.next_itrim(16, 32, faster=True) == 17
    assert phases.next_itrim(16, 32, faster=False) == 15
    assert phases.next_itrim(2, 32, faster=False) == 1


def test_itrim_onto_an_end_or_without_bits_fails():
    with pytest.raises(phases.BenchError, match="end"):
        phases.next_itrim(1, 32, faster=False)
    with pytest.raises(phases.BenchError, match="end"):
        phases.next_itrim(30, 32, faster=True)
    with pytest.raises(phases.BenchError, match="no itrim"):
        phases.next_itrim(0, 1, faster=False)


def test_window_from_the_bias_outputs():
    time = np.arange(0, 10e-9, 1e-12)
    assert phases.window_levels(window(time, 0.527, 1.366)) == pytest.approx((0.527, 1.366))


def test_missing_swapped_or_garbled_window_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(phases.BenchError):
        phases.window_levels({"v(vlo)": np.full_like(time, 0.5)})
    with pytest.raises(phases.BenchError):
        phases.window_levels(window(time, 1.3, 0.5))
    garbled = window(time)
    garbled["v(vhi)"][5] = np.nan
    with pytest.raises(phases.BenchError):
        phases.window_levels(garbled)


# vctrl steps

def test_first_vctrl_step_uses_the_preset_gain():
    assert phases.next_vctrl([(0.8, 780e6)], 200e6, 800e6) == pytest.approx(0.9)
    assert phases.next_vctrl([(0.8, 820e6)], 200e6, 800e6) == pytest.approx(0.7)


def test_later_vctrl_steps_use_the_measured_slope():
    assert phases.next_vctrl([(0.8, 780e6), (0.9, 790e6)], 200e6, 800e6) == pytest.approx(1.0)


def test_a_ring_that_slows_with_vctrl_fails():
    with pytest.raises(phases.BenchError):
        phases.next_vctrl([(0.8, 780e6), (0.9, 770e6)], 200e6, 800e6)


def fake_ring(gain, offset, floor=0.0, itrim_step=0.0):
    """A stand-in for simulate whose ring runs at offset + gain * vctrl, never below floor.

    Each itrim code above 16 moves the whole curve up by itrim_step of its value.
    """
    calls = []

    def simulate(directory, name, text):
        vctrl = float(text.split("vtune tune 0 ")[1].split()[0])
        itrim = sum(2 ** bit for bit in range(5) if f"ritrim{bit} itrim{bit} vcode 1k" in text)
        calls.append((itrim, vctrl))
        frequency = max(offset + gain * vctrl, floor) * (1 + itrim_step * (itrim - 16))
        period = 1 / frequency
        time, clk0 = clock(0.3e-9, high=period / 2, period=period, stop=60e-9)
        _, clk90 = clock(0.3e-9 + period / 4 + 3e-12, high=period / 2, period=period, stop=60e-9)
        return dict(window(time), time=time, **{"v(clk0)": clk0, "v(clk90)": clk90})
    return simulate, calls


def test_tuned_run_steps_vctrl_onto_the_target(monkeypatch):
    # 9% slow at the preset, with a true gain 30% above the preset's
    simulate, calls = fake_ring(gain=400e6, offset=600e6 * 0.91 - 400e6 * 0.57)
    monkeypatch.setattr(phases, "simulate", simulate)
    preset = {"band": 31, "vctrl": 0.57, "slope": 300e6}
    found = phases.tuned_run(None, "h", "n", 1.8, 600e6, preset, PORTS)
    assert len(calls) == 3 and calls[0] == (16, 0.57) and calls[1][1] > 0.57
    assert all(code == 16 for code, _ in calls) and found["itrim"] == 16
    assert 1 / found["period"] == pytest.approx(600e6, rel=phases.FREQUENCY_TOLERANCE)
    assert found["skew_rise"] == pytest.approx(3e-12, abs=0.05e-12)


def test_tuned_run_on_target_needs_one_run(monkeypatch):
    simulate, calls = fake_ring(gain=256e6, offset=800e6 * 1.015 - 256e6 * 0.8)
    monkeypatch.setattr(phases, "simulate", simulate)
    found = phases.tuned_run(None, "h", "n", 1.8, 800e6, {"band": 9, "vctrl": 0.8, "slope": 256e6}, PORTS)
    assert calls == [(16, 0.8)] and found["vctrl"] == 0.8


def test_ring_too_fast_at_the_window_floor_steps_itrim_down(monkeypatch):
    # flat at 612.7 MHz below 0.55 V, and 3% slower a code down
    simulate, calls = fake_ring(gain=345e6, offset=638.4e6 - 345e6 * 0.5927, floor=612.7e6, itrim_step=0.03)
    monkeypatch.setattr(phases, "simulate", simulate)
    preset = {"band": 31, "vctrl": 0.5927, "slope": 345e6}
    found = phases.tuned_run(None, "h", "n", 1.89, 600e6, preset, PORTS)
    assert calls[0] == (16, 0.5927) and calls[1] == (15, 0.5)
    assert found["itrim"] == 15 and found["vctrl"] >= 0.5
    assert 1 / found["period"] == pytest.approx(600e6, rel=phases.FREQUENCY_TOLERANCE)


def test_target_just_below_the_window_floor_takes_another_itrim_step(monkeypatch):
    # within the tolerance at vlo, but the loop would settle below vlo and the logic would step again
    simulate, calls = fake_ring(gain=345e6, offset=609.5e6 - 345e6 * 0.5, itrim_step=0.008)
    monkeypatch.setattr(phases, "simulate", simulate)
    found = phases.tuned_run(None, "h", "n", 1.89, 600e6, {"band": 31, "vctrl": 0.5927, "slope": 345e6}, PORTS)
    assert [code for code, _ in calls] == [16, 15, 14]
    assert found["itrim"] == 14 and found["vctrl"] == 0.5


def test_ring_too_slow_at_the_window_top_steps_itrim_up(monkeypatch):
    # 12% slow at the top of the window, 2% a code, so one code a run falls short in six runs
    simulate, calls = fake_ring(gain=10e6, offset=700e6, itrim_step=0.02)
    monkeypatch.setattr(phases, "simulate", simulate)
    with pytest.raises(phases.BenchError, match="after 6 runs"):
        phases.tuned_run(None, "h", "n", 1.8, 800e6, {"band": 9, "vctrl": 0.8, "slope": 256e6}, PORTS)
    assert [code for code, _ in calls] == [16, 16, 17, 18, 19, 20]
    assert all(vctrl == 1.3 for _, vctrl in calls[2:])


def test_ring_outside_the_window_without_itrim_fails(monkeypatch):
    simulate, calls = fake_ring(gain=345e6, offset=638.4e6 - 345e6 * 0.5927, floor=612.7e6)
    monkeypatch.setattr(phases, "simulate", simulate)
    with pytest.raises(phases.BenchError, match="no itrim"):
        phases.tuned_run(None, "h", "n", 1.89, 600e6, {"band": 31, "vctrl": 0.5927, "slope": 345e6}, FOUR_BIT_PORTS)
    assert len(calls) == 1


def test_tuned_run_gives_up_after_its_runs(monkeypatch):
    # a preset gain ten times too high steps vctrl by a tenth of what is needed
    simulate, calls = fake_ring(gain=100e6, offset=700e6 - 100e6 * 0.6)
    monkeypatch.setattr(phases, "simulate", simulate)
    monkeypatch.setattr(phases, "TUNE_RUNS", 2)
    with pytest.raises(phases.BenchError, match="after 2 runs"):
        phases.tuned_run(None, "h", "n", 1.8, 800e6, {"band": 9, "vctrl": 0.6, "slope": 1000e6}, PORTS)
    assert len(calls) == 2
