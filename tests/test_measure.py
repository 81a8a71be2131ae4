"""Tests of the receiver measurements."""

import math

import numpy as np
import pytest

from pirquench.measure import (MeasureError, emf_volts, load_wrdata, log_slope, on_phases,
                               peak_in_phases, period_means, rising_edges, falling_edges,
                               settling_time, window_mean, final_value)

PERIOD = 100e-9


def pulse_train(phase, duty=0.4, high=0.3, low=0.1, periods=12, step=0.1e-9):
    time = np.arange(0, periods * PERIOD, step)
    position = ((time - phase) % PERIOD) / PERIOD
    return time, np.where(position < duty, high, low)


@pytest.mark.parametrize("phase", np.linspace(0, PERIOD, 11))
def test_period_mean_of_pulse_train_at_every_phase(phase):
    time, value = pulse_train(phase)
    means = period_means(time, value, 2 * PERIOD + 0.37 * PERIOD, PERIOD, 6)
    assert np.allclose(means, 0.4 * 0.3 + 0.6 * 0.1, atol=2e-4)


def test_period_mean_catches_half_period():
    time, value = pulse_train(0.0)
    half = period_means(time, value, 2 * PERIOD, PERIOD / 2, 1)[0]
    assert abs(half - 0.18) > 0.05


def test_window_outside_waveform_fails():
    time, value = pulse_train(0.0, periods=3)
    with pytest.raises(MeasureError):
        period_means(time, value, 2 * PERIOD, PERIOD, 2)


def test_window_mean_of_ramp():
    time = np.linspace(0, 1, 101)
    assert window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_edges_rise_and_fall_are_not_swapped():
    time = np.linspace(0, 10, 1001)
    value = np.where((time > 2) & (time < 5), 1.0, 0.0)
    assert rising_edges(time, value, 0.5) == pytest.approx([2.005], abs=0.01)
    assert falling_edges(time, value, 0.5) == pytest.approx([5.005], abs=0.01)
    assert on_phases(time, value, 0.5, 0, 10) == [pytest.approx((2.005, 5.005), abs=0.01)]


def test_peak_in_phases_takes_magnitude():
    time = np.linspace(0, 1, 1001)
    value = np.where(time < 0.5, 0.2, -0.7) * np.sin(2 * np.pi * 40 * time)
    peaks = peak_in_phases(time, value, [(0.0, 0.45), (0.55, 1.0)])
    assert peaks == pytest.approx([0.2, 0.7], abs=0.01)
    with pytest.raises(MeasureError):
        peak_in_phases(time, value, [])


def test_log_slope_sign_and_scale():
    assert log_slope(1.00, 1.02, -60, -40) == pytest.approx(1e-3)
    assert log_slope(1.02, 1.00, -60, -40) == pytest.approx(-1e-3)
    with pytest.raises(MeasureError):
        log_slope(1.0, 1.1, -50, -50)


def exponential_output(tau=494e-9, start=0.36e-6, step=0.5e-9, ripple=0.09):
    """Filtered output that rises from 0.2 V by 60 mV from start, with quench ripple."""
    time = np.arange(0, 3.3e-6, step)
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    value = 0.2 + 0.06 * rise * (1 + ripple * np.sin(2 * np.pi * time / PERIOD))
    return time, value


def test_settling_time_of_slow_exponential():
    time, value = exponential_output()
    starts = np.arange(0.3e-6, 3.2e-6, PERIOD)
    means = period_means(time, value, starts[0], PERIOD, len(starts))
    settled = settling_time(means, starts + PERIOD / 2, final_value(means), 0.2)
    expected = 0.36e-6 + math.log(20) * 494e-9
    assert settled == pytest.approx(expected, abs=10e-9)


def test_settling_time_falls_with_faster_exponential():
    time, value = exponential_output(tau=200e-9)
    starts = np.arange(0.3e-6, 3.2e-6, PERIOD)
    means = period_means(time, value, starts[0], PERIOD, len(starts))
    settled = settling_time(means, starts + PERIOD / 2, final_value(means), 0.2)
    assert settled == pytest.approx(0.36e-6 + math.log(20) * 200e-9, abs=10e-9)


def test_settling_time_of_falling_output():
    centres = np.arange(10) * 1.0
    means = 1.0 + np.exp(-centres)
    assert settling_time(means, centres, 1.0, 2.0) == pytest.approx(2.9, abs=0.1)


def test_settling_time_unsettled_or_flat_fails():
    centres = np.arange(5) * 1.0
    with pytest.raises(MeasureError):
        settling_time([0, 0.2, 0.4, 0.6, 0.8], centres, 1.0, 0.0)
    with pytest.raises(MeasureError):
        settling_time([1, 1, 1, 1, 1], centres, 1.0, 1.0)


def test_emf_of_minus_60_dbm():
    assert emf_volts(-60) == pytest.approx(0.632e-3, rel=1e-3)
    assert emf_volts(-40) == pytest.approx(10 * emf_volts(-60))


def write(path, text):
    path.write_text(text)
    return path


def test_load_wrdata(tmp_path):
    path = write(tmp_path / "wave.txt", "time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    wave = load_wrdata(path, ["v(a)", "v(b)"])
    assert wave["v(b)"] == pytest.approx([2, 4])


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n",
    "v(a) time\n1 2\n",
    "time v(a)\n0 1\n1 x\n",
    "time v(a)\n0 1\n1\n",
    "time v(a)\n1 1\n0 2\n",
    "time v(a)\n0 nan\n",
])
def test_load_wrdata_garbled_fails(tmp_path, text):
    path = write(tmp_path / "wave.txt", text)
    with pytest.raises(MeasureError):
        load_wrdata(path, ["v(a)"])


def test_load_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "none.txt", ["v(a)"])
    path = write(tmp_path / "wave.txt", "time v(a)\n0 1\n")
    with pytest.raises(MeasureError):
        load_wrdata(path, ["v(b)"])


def test_final_value_extrapolates_short_run():
    centres = np.arange(32) * 1.0
    means = 1.0 - np.exp(-centres / 6.0)
    assert final_value(means) == pytest.approx(1.0, abs=1e-6)
    assert final_value(2.0 - means) == pytest.approx(1.0, abs=1e-6)


def test_final_value_of_settled_or_ringing_output():
    assert final_value(np.full(8, 0.4)) == pytest.approx(0.4)
    ringing = 0.4 + 0.01 * (-1.0) ** np.arange(8)
    assert final_value(ringing) == pytest.approx(ringing[-1])
    with pytest.raises(MeasureError):
        final_value([0.1, 0.2, 0.3])


@pytest.mark.parametrize("start, stop, expected", [
    (2.0, 5.01, 1),     # phase wholly inside, touching the start
    (2.01, 10.0, 0),    # phase rises before the window starts
    (0.0, 4.99, 0),     # phase falls after the window stops
    (0.0, 10.0, 1),
])
def test_on_phases_keeps_only_whole_phases(start, stop, expected):
    time = np.linspace(0, 10, 1001)
    value = np.where((time > 2) & (time < 5), 1.0, 0.0)
    assert len(on_phases(time, value, 0.5, start, stop)) == expected
