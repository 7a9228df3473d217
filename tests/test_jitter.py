import numpy as np
import pytest

from schram.jitter import JitterError, integrated_phase, phase_spectrum_to_dbc, rms_jitter

FREQUENCY = np.logspace(3, 9, 61)


def test_flat_noise_integrates_to_its_area():
    # -100 dBc/Hz over 10 kHz to 50 MHz: 2e-10 * (50e6 - 1e4) rad^2, 0.1 rad, 19.89 ps at 800 MHz
    level = np.full(FREQUENCY.size, -100.0)
    assert integrated_phase(FREQUENCY, level, 1e4, 50e6) == pytest.approx(2e-10 * (50e6 - 1e4), rel=1e-9)
    assert rms_jitter(FREQUENCY, level, 800e6, 1e4, 50e6) == pytest.approx(19.894e-12, rel=1e-4)


def test_one_over_f_squared_is_exact():
    # -90 dBc/Hz at 1 MHz falling 20 dB a decade: 2e-9 * 1e12 * (1/f1 - 1/f2)
    level = -90 - 20 * np.log10(FREQUENCY / 1e6)
    expected = 2e-9 * 1e12 * (1 / 1e4 - 1 / 50e6)
    assert integrated_phase(FREQUENCY, level, 1e4, 50e6) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_segment():
    # -10 dB a decade integrates to a logarithm
    level = -100 - 10 * np.log10(FREQUENCY / 1e3)
    expected = 2e-10 * 1e3 * np.log(1e6 / 1e4)
    assert integrated_phase(FREQUENCY, level, 1e4, 1e6) == pytest.approx(expected, rel=1e-9)


def test_carrier_and_level_scale():
    level = np.full(FREQUENCY.size, -100.0)
    at_800 = rms_jitter(FREQUENCY, level, 800e6, 1e4, 50e6)
    assert rms_jitter(FREQUENCY, level, 400e6, 1e4, 50e6) == pytest.approx(2 * at_800, rel=1e-9)
    assert rms_jitter(FREQUENCY, level + 6.0206, 800e6, 1e4, 50e6) == pytest.approx(2 * at_800, rel=1e-4)


def test_band_edges_between_points():
    frequency = np.array([1e3, 1e5, 1e8])
    level = np.array([-100.0, -100.0, -100.0])
    assert integrated_phase(frequency, level, 2e4, 3e6) == pytest.approx(2e-10 * (3e6 - 2e4), rel=1e-9)


def test_swapped_band_fails():
    level = np.full(FREQUENCY.size, -100.0)
    with pytest.raises(JitterError):
        rms_jitter(FREQUENCY, level, 800e6, 50e6, 1e4)


def test_band_outside_data_fails():
    level = np.full(FREQUENCY.size, -100.0)
    with pytest.raises(JitterError):
        rms_jitter(FREQUENCY, level, 800e6, 1e2, 50e6)
    with pytest.raises(JitterError):
        rms_jitter(FREQUENCY, level, 800e6, 1e4, 5e9)


@pytest.mark.parametrize("frequency, level", [
    ([], []),
    ([1e3], [-100.0]),
    ([1e3, 1e6, 1e9], [-100.0, -100.0]),
    ([1e3, 1e6, 1e9], [-100.0, float("nan"), -100.0]),
    ([1e6, 1e3, 1e9], [-100.0, -100.0, -100.0]),
    ([0.0, 1e6, 1e9], [-100.0, -100.0, -100.0]),
])
def test_missing_or_garbled_input_fails(frequency, level):
    with pytest.raises(JitterError):
        rms_jitter(frequency, level, 800e6, 1e4, 1e6)


def test_bad_carrier_fails():
    level = np.full(FREQUENCY.size, -100.0)
    with pytest.raises(JitterError):
        rms_jitter(FREQUENCY, level, 0.0, 1e4, 50e6)


def test_phase_spectrum_to_dbc():
    assert phase_spectrum_to_dbc([2e-10])[0] == pytest.approx(-100.0)
    with pytest.raises(JitterError):
        phase_spectrum_to_dbc([0.0])
