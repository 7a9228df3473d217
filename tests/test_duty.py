import subprocess
from pathlib import Path

import numpy as np
import pytest

from schram import duty, measure

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 10e-9


def clock(high, delay=1.3e-9, cycles=8, step=5e-12, edge=0.4e-9, swing=1.8):
    """A trapezoid clock whose rising midpoints are delay + k * PERIOD and that is high for high seconds."""
    time = np.arange(0, cycles * PERIOD, step)
    phase = np.mod(time - delay + edge / 2, PERIOD)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return time, swing * (rising - falling)


@pytest.mark.parametrize("high, expected", [(4.7e-9, 47.0), (5.0e-9, 50.0), (5.31e-9, 53.1)])
def test_known_duty(high, expected):
    time, signal = clock(high)
    assert duty.duty_cycle(time, signal, 0.9) == pytest.approx(expected, abs=1e-3)


def test_half_the_high_time_halves_the_duty():
    time, signal = clock(2.4e-9)
    assert duty.duty_cycle(time, signal, 0.9) == pytest.approx(24.0, abs=1e-3)


def test_inverted_clock_gives_the_complement():
    time, signal = clock(4.7e-9)
    assert duty.duty_cycle(time, 1.8 - signal, 0.9) == pytest.approx(53.0, abs=1e-3)


def test_level_matters_on_slow_edges():
    time, signal = clock(5.0e-9, edge=2e-9)
    # a 2 ns edge crosses 0.45 V a quarter edge before the rising midpoint and after the falling one
    assert duty.duty_cycle(time, signal, 0.45) == pytest.approx(60.0, abs=1e-3)
    assert duty.duty_cycle(time, signal, 1.35) == pytest.approx(40.0, abs=1e-3)


def test_kick_at_the_crossing_counts_once():
    time, signal = clock(5.0e-9, edge=1e-9)
    # a 20 mV dip 30 ps wide that starts just past the rising midpoint, like a sampler's kick
    phase = np.mod(time - 1.3e-9, PERIOD)
    dip = (phase > 5e-12) & (phase < 35e-12)
    kicked = np.where(dip, signal - 0.02, signal)
    later = duty.edges(time, kicked, 0.9, 0.1, "rise")
    plain = duty.edges(time, signal, 0.9, 0.1, "rise")
    assert later.size == plain.size
    assert np.all(later - plain > 10e-12) and np.all(later - plain < 40e-12)
    assert duty.duty_cycle(time, kicked, 0.9) < duty.duty_cycle(time, signal, 0.9)


def test_band_wider_than_the_swing_finds_nothing():
    time, signal = clock(5.0e-9, swing=0.15)
    with pytest.raises(duty.DutyError):
        duty.duty_cycle(time, signal + 0.825, 0.9)


def test_cycles_before_start_are_left_out():
    time, signal = clock(5.0e-9)
    early = time < 3 * PERIOD
    signal = np.where(early, 1.8 * (np.mod(time - 1.3e-9, PERIOD) < 3e-9), signal)
    assert duty.duty_cycle(time, signal, 0.9, start=3 * PERIOD) == pytest.approx(50.0, abs=1e-3)
    assert duty.duty_cycle(time, signal, 0.9) < 49.0


def test_glitch_inside_a_cycle_fails():
    time, signal = clock(5.0e-9)
    spike = (time > 3 * PERIOD + 7e-9) & (time < 3 * PERIOD + 7.2e-9)
    with pytest.raises(duty.DutyError):
        duty.duty_cycle(time, np.where(spike, 1.8, signal), 0.9)


def test_missing_cycle_fails():
    time, signal = clock(5.0e-9)
    gap = (time > 3 * PERIOD) & (time < 4.5 * PERIOD)
    with pytest.raises(duty.DutyError):
        duty.duty_cycle(time, np.where(gap, 0.0, signal), 0.9)


def test_too_few_cycles_fail():
    time, signal = clock(5.0e-9, cycles=3)
    with pytest.raises(duty.DutyError):
        duty.duty_cycle(time, signal, 0.9)


def test_flat_signal_fails():
    time = np.linspace(0, 50e-9, 1001)
    with pytest.raises(duty.DutyError):
        duty.duty_cycle(time, np.full_like(time, 1.8), 0.9)


def test_garbled_samples_fail():
    time, signal = clock(5.0e-9)
    signal[100] = np.nan
    with pytest.raises(measure.MeasureError):
        duty.duty_cycle(time, signal, 0.9)


@pytest.fixture
def raw_case(tmp_path):
    deck = (CASES / "duty_vx.sp").read_text()
    (tmp_path / "duty_vx.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "duty_vx.sp"], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "duty_vx.raw"


def run_post(tmp_path, monkeypatch, capsys, raw, *extra):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    status = duty.main([raw, "--start", "20e-9", *extra])
    return status, capsys.readouterr()


def test_post_reads_the_deck_raw_file(tmp_path, monkeypatch, capsys, raw_case):
    status, output = run_post(tmp_path, monkeypatch, capsys, raw_case.name)
    assert status == 0
    assert output.out.strip() == "duty_pct = 48.0000"


def test_post_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    status, output = run_post(tmp_path, monkeypatch, capsys, "absent.raw")
    assert status != 0
    assert "duty_pct" not in output.out


def test_post_fails_on_a_truncated_file(tmp_path, monkeypatch, capsys, raw_case):
    text = raw_case.read_bytes()
    (tmp_path / "vx.raw").write_bytes(text[: len(text) // 2])
    status, output = run_post(tmp_path, monkeypatch, capsys, "vx.raw")
    assert status != 0
    assert "duty_pct" not in output.out


def test_post_fails_without_the_signal(tmp_path, monkeypatch, capsys, raw_case):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert duty.main([raw_case.name, "--signal", "v(refclk)", "--start", "20e-9"]) != 0
    assert "duty_pct" not in capsys.readouterr().out
