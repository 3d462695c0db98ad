"""Phasor, window and settling tests."""

import numpy as np
import pytest

from thimble import MeasurementError
from thimble.raw import read_raw
from thimble.tone import (fundamental, resample, settled_power, window_mean,
                          window_peak)

F = 26e9


def uneven_time(t_end, step, seed=1):
    """A time axis with ngspice-like uneven steps between 0.3 and 1.7 x step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(1.2 * t_end / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end], t_end)


def test_uniform_grid_interpolates_a_smooth_wave():
    t = uneven_time(2e-9, 1e-12)
    x = np.sin(2 * np.pi * F * t)
    grid = np.linspace(1e-9, 2e-9, 1000, endpoint=False)
    np.testing.assert_allclose(resample(t, x, 1e-9, 2e-9, 1000),
                               np.sin(2 * np.pi * F * grid), atol=1e-4)


@pytest.mark.parametrize("amplitude, phase_deg", [(1.0, 0.0), (0.37, 123.0), (2.5, -80.0)])
def test_numpy_sinusoid_gives_amplitude_and_phase(amplitude, phase_deg):
    t = uneven_time(3e-9, 1.5e-12)
    x = 0.3 + amplitude * np.cos(2 * np.pi * F * t + np.radians(phase_deg))

    # add a second harmonic to reject
    x += 0.2 * amplitude * np.cos(2 * np.pi * 2 * F * t)

    phasor = fundamental(t, x, F, 3e-9)
    assert abs(phasor) == pytest.approx(amplitude, rel=1e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(phase_deg, abs=0.1)


def test_ngspice_sinusoid_gives_amplitude_and_phase(deck):
    # V1 is sin(0 1 26e9 1n 0 30), which is 1 V at 30 deg as a sine and -60 deg
    # as a cosine. Its 1 ns delay is 26 whole cycles, so the phase is unchanged.
    data = read_raw(deck("meas_tone") / "meas_tone.raw")
    for end in (5e-9, 11e-9):
        phasor = fundamental(data["time"], data["v(out)"], F, end)
        assert abs(phasor) == pytest.approx(1.0, rel=1e-3)
        assert np.degrees(np.angle(phasor)) == pytest.approx(-60.0, abs=0.2)
    v_ret = fundamental(data["time"], data["v(out_ret)"], F, 11e-9)
    assert abs(v_ret) == pytest.approx(0.4, rel=1e-3)
    assert np.degrees(np.angle(v_ret)) == pytest.approx(-150.0, abs=0.2)


def test_window_past_the_data_fails():
    t = uneven_time(1e-9, 1e-12)
    with pytest.raises(MeasurementError, match="too few cycles"):
        fundamental(t, np.sin(2 * np.pi * F * t), F, 1.2e-9)
    with pytest.raises(MeasurementError, match="too few cycles"):
        fundamental(t, np.sin(2 * np.pi * F * t), F, 0.3e-9)  # starts before 0


def test_coarse_time_step_fails():
    t = np.linspace(0, 2e-9, 200)  # under 4 points a cycle
    with pytest.raises(MeasurementError, match="coarse"):
        fundamental(t, np.sin(2 * np.pi * F * t), F, 2e-9)


def test_window_mean_and_peak():
    t = uneven_time(10e-9, 5e-12)
    x = 2.0 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    assert window_mean(t, x, 3e-9, 8e-9) == pytest.approx(2.0, rel=1e-5)
    assert window_mean(t, t, 2e-9, 4e-9) == pytest.approx(3e-9, rel=1e-9)
    assert window_peak(t, -x, 3e-9, 8e-9) == pytest.approx(2.5, rel=1e-4)
    with pytest.raises(MeasurementError):
        window_mean(t, x, 8e-9, 11e-9)


def drifting_tone(tau=5e-9, droop=0.1, hold=10e-9):
    """A tone stepped on at 0 whose amplitude sags by `droop` with time constant tau."""
    t = uneven_time(hold, 1e-12)
    amplitude = 1.0 - droop * (1 - np.exp(-t / tau))
    return t, amplitude * np.sin(2 * np.pi * F * t)


def test_thermal_drift_of_5_ns_is_not_settled():
    t, x = drifting_tone()
    with pytest.raises(MeasurementError, match="not settled"):
        settled_power(t, x, F, 10e-9)


def test_rising_drift_is_not_settled_either():
    t, x = drifting_tone(droop=-0.1)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_power(t, x, F, 10e-9)


def test_steady_tone_is_settled():
    t = uneven_time(10e-9, 1e-12)
    x = 0.8 * np.sin(2 * np.pi * F * t)
    assert settled_power(t, x, F, 10e-9) == pytest.approx(0.32, rel=1e-3)


def test_settling_needs_both_windows_in_the_data():
    t = uneven_time(4e-9, 1e-12)
    with pytest.raises(MeasurementError, match="too few cycles"):
        settled_power(t, np.sin(2 * np.pi * F * t), F, 4e-9)
