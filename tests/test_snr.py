"""Tests of the SNR from period means."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from pirquench.measure import MeasureError
from pirquench.snr import (FILTER_TAU_S, GATE, MEASURE_START_S, PERIOD_S, RAW, autocorrelation,
                           filter_factor, run_means, snr)

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8
DB = 10 / math.log(10)


def unit_sequence(count, seed=7):
    """Fixed sequence with zero mean and a sample variance of exactly one."""
    values = np.random.default_rng(seed).standard_normal(count)
    values -= values.mean()
    return values / np.std(values, ddof=1)


def test_filter_factor_of_the_400_khz_filter():
    pole = math.exp(-100 / 398)
    assert filter_factor() == pytest.approx((1 + pole) / (1 - pole))
    assert filter_factor() == pytest.approx(8.0, abs=0.01)


def test_filter_factor_matches_the_discrete_filter():
    # Filter white means with unity DC gain and compare the settled variance
    means = np.random.default_rng(3).standard_normal(400000)
    pole = math.exp(-PERIOD_S / FILTER_TAU_S)
    output = np.empty_like(means)
    state = 0.0
    for index, value in enumerate(means):
        state = pole * state + (1 - pole) * value
        output[index] = state
    ratio = np.var(means) / np.var(output[100:])
    assert ratio == pytest.approx(filter_factor(), rel=0.02)


def test_snr_of_known_sequence():
    # A change of sigma sqrt(10 / factor) gives exactly 10 dB after the filter
    sigma = 2e-3
    off = 1.1 + sigma * unit_sequence(60)
    change = sigma * math.sqrt(10 / filter_factor())
    result = snr(off, off + change)
    assert result.snr_db == pytest.approx(10.0, abs=1e-9)
    assert result.change_v == pytest.approx(change)
    assert result.sigma_off_v == pytest.approx(sigma)
    assert result.filtered_variance_v2 == pytest.approx(sigma ** 2 / filter_factor())


@pytest.mark.parametrize("scale, expected_db", [(2.0, 16.0206), (0.5, 3.9794)])
def test_snr_follows_the_squared_change(scale, expected_db):
    sigma = 2e-3
    off = 1.1 + sigma * unit_sequence(60)
    change = scale * sigma * math.sqrt(10 / filter_factor())
    assert snr(off, off + change).snr_db == pytest.approx(expected_db, abs=1e-3)


def test_snr_takes_the_variance_of_the_carrier_off_run():
    # A noisier carrier-on run leaves the SNR alone
    sigma = 2e-3
    off = 1.1 + sigma * unit_sequence(60)
    change = sigma * math.sqrt(10 / filter_factor())
    on = off + change + 3 * sigma * unit_sequence(60, seed=11)
    on += change - on.mean() + off.mean()
    assert snr(off, on).snr_db == pytest.approx(10.0, abs=1e-9)


def test_exchanged_runs_fail():
    off = 1.1 + 2e-3 * unit_sequence(60)
    with pytest.raises(MeasureError, match="rise"):
        snr(off + 1e-3, off)


def test_no_change_fails():
    off = 1.1 + 2e-3 * unit_sequence(60)
    with pytest.raises(MeasureError):
        snr(off, off.copy())


def test_uncertainty_of_a_constant_change_is_the_variance_error():
    off = 1.1 + 2e-3 * unit_sequence(51)
    result = snr(off, off + 1e-3)
    assert result.change_error_v == pytest.approx(0, abs=1e-12)
    assert result.uncertainty_db == pytest.approx(DB * math.sqrt(2 / 50))


def test_uncertainty_adds_the_change_error():
    count = 51
    off = 1.1 + 2e-3 * unit_sequence(count)
    spread = 0.5e-3 * unit_sequence(count, seed=5)
    result = snr(off, off + 1e-3 + spread)
    change_error = 0.5e-3 / math.sqrt(count)
    assert result.change_error_v == pytest.approx(change_error)
    expected = DB * math.hypot(2 * change_error / 1e-3, math.sqrt(2 / (count - 1)))
    assert result.uncertainty_db == pytest.approx(expected)


def test_uncertainty_falls_with_more_periods():
    short = snr(unit_sequence(40), unit_sequence(40) + 1.0)
    long = snr(unit_sequence(160), unit_sequence(160) + 1.0)
    assert long.uncertainty_db == pytest.approx(short.uncertainty_db * math.sqrt(39 / 159))


def test_white_means_read_as_independent():
    generator = np.random.default_rng(13)
    off = 1.1 + 2e-3 * generator.standard_normal(5000)
    result = snr(off, off + 1e-3)
    assert abs(result.lag1) < result.independence_bound
    assert abs(result.lag2) < result.independence_bound
    assert result.independent


def test_correlated_means_are_flagged():
    generator = np.random.default_rng(17)
    white = generator.standard_normal(5000)
    means = np.empty_like(white)
    means[0] = white[0]
    for index in range(1, len(white)):
        means[index] = 0.5 * means[index - 1] + white[index]
    assert autocorrelation(means, 1) == pytest.approx(0.5, abs=0.04)
    assert autocorrelation(means, 2) == pytest.approx(0.25, abs=0.04)
    assert not snr(means, means + 1.0).independent


def test_correlation_correction_follows_the_lags():
    generator = np.random.default_rng(19)
    white = generator.standard_normal(5000)
    positive = white + np.concatenate(([0.0], white[:-1]))
    negative = white - np.concatenate(([0.0], white[:-1]))
    assert snr(white, white + 1.0).correlation_db == pytest.approx(0.0, abs=0.3)

    # Positive lags raise the filtered variance and lower the SNR
    result = snr(positive, positive + 1.0)
    pole = math.exp(-PERIOD_S / FILTER_TAU_S)
    expected = -10 * math.log10(1 + 2 * (pole * result.lag1 + pole ** 2 * result.lag2))
    assert result.correlation_db == pytest.approx(expected)
    assert result.correlation_db == pytest.approx(-10 * math.log10(1 + pole), abs=0.1)
    assert snr(negative, negative + 1.0).correlation_db == pytest.approx(
        -10 * math.log10(1 - pole), abs=0.5)


def test_autocorrelation_of_alternating_sequence():
    values = (-1.0) ** np.arange(10)
    assert autocorrelation(values, 1) == pytest.approx(-0.9)
    assert autocorrelation(values, 2) == pytest.approx(0.8)


@pytest.mark.parametrize("off, on", [
    (np.arange(60.0), np.arange(59.0) + 1),
    (np.arange(3.0), np.arange(3.0) + 1),
    (np.full(60, 1.0), np.full(60, 2.0)),
    (np.append(np.arange(59.0), np.nan), np.arange(60.0) + 1),
    (np.arange(60.0).reshape(6, 10), np.arange(60.0).reshape(6, 10) + 1),
])
def test_unusable_sequences_fail(off, on):
    with pytest.raises(MeasureError):
        snr(off, on)


def sensitivity_wave(path, means, first=0.3e-6, skip=None, step=0.5e-9):
    """Waveform whose det_raw has the given means over the measured periods."""
    count = len(means)
    stop = MEASURE_START_S + count * PERIOD_S + 10e-9
    time = np.arange(0, stop + step / 2, step)
    phase = (time - first) % PERIOD_S
    gate = np.where((time >= first) & (phase < 40e-9), VDD, 0.0)
    if skip is not None:
        start = MEASURE_START_S + skip * PERIOD_S
        gate[(time >= start) & (time < start + PERIOD_S)] = 0.0

    # Give each period a triangle of zero mean on top of its level
    index = np.clip(np.floor((time - MEASURE_START_S) / PERIOD_S).astype(int), 0, count - 1)
    position = ((time - MEASURE_START_S) % PERIOD_S) / PERIOD_S
    raw = np.asarray(means)[index] + 0.05 * (np.abs(2 * position - 1) - 0.5)

    data = np.column_stack([time, raw, gate])
    np.savetxt(path, data, header=f"time {RAW} {GATE}", comments="", fmt="%.12e")
    return path


def test_run_means_reads_each_period(tmp_path):
    means = 1.1 + 1e-3 * unit_sequence(8)
    path = sensitivity_wave(tmp_path / "sensitivity.txt", means)
    assert run_means(path, VDD) == pytest.approx(means, abs=2e-5)


def test_run_means_checks_the_first_quench(tmp_path):
    path = sensitivity_wave(tmp_path / "sensitivity.txt", np.full(8, 1.1), first=0.4e-6)
    with pytest.raises(MeasureError, match="first quench"):
        run_means(path, VDD)


def test_run_means_catches_a_missing_quench(tmp_path):
    path = sensitivity_wave(tmp_path / "sensitivity.txt", np.full(8, 1.1), skip=4)
    with pytest.raises(MeasureError, match="quenches"):
        run_means(path, VDD)


def test_run_means_of_a_run_too_short_fails(tmp_path):
    path = sensitivity_wave(tmp_path / "sensitivity.txt", np.full(2, 1.1))
    with pytest.raises(MeasureError):
        run_means(path, VDD)


@pytest.mark.parametrize("name", ["sensitivity_garbled.txt", "sensitivity_missing_column.txt",
                                  "no_such_file.txt"])
def test_run_means_of_bad_input_fails(name):
    with pytest.raises(MeasureError):
        run_means(os.path.join(CASES, name), VDD)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "sensitivity_post.py")],
                          env=environment, capture_output=True, text=True)


def test_post_prints_every_period_mean(tmp_path):
    means = 1.1 + 1e-3 * unit_sequence(8)
    sensitivity_wave(tmp_path / "sensitivity.txt", means)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = [float(line.split("=")[1]) for line in result.stdout.splitlines()
               if line.startswith("period_mean_v =")]
    assert printed == pytest.approx(means, abs=2e-5)
    assert ".noise estimate" in result.stdout
    assert "periods = 8" in result.stdout


def test_post_without_waveform_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "sensitivity.txt" in result.stderr
