"""Tests of the detect and rx bench figures on synthetic waveforms."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import detect_post  # noqa: E402
import rx_post  # noqa: E402
from pirquench.measure import MeasureError  # noqa: E402

VDD = 1.8
STEP = 0.05e-9


def quench_gate(time, first):
    phase = (time - first) % 100e-9
    return np.where((time >= first) & (phase < 40e-9), VDD, 0.0)


def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " ".join(names)
    np.savetxt(path, data, header=header, comments="", fmt="%.9e")
    return path


def detect_wave(tmp_path, amplitude1, amplitude2, first=0.3e-6):
    time = np.arange(0, 2.4e-6, STEP)
    gate = quench_gate(time, first)
    raw = np.where(time < 1.17e-6, 1.00, np.where(time < 1.77e-6, 1.01, 1.03))
    carrier = np.sin(2 * np.pi * 2.44e9 * time) * (gate > 0)
    return write_wave(tmp_path / "detect.txt", {
        "time": time,
        detect_post.RAW: raw,
        detect_post.STAGE1: amplitude1 * carrier,
        detect_post.STAGE2: amplitude2 * carrier,
        detect_post.GATE: gate,
    })


def test_detect_levels_contrast_and_slope(tmp_path):
    result = detect_post.figures(detect_wave(tmp_path, 0.5, 0.7), VDD)
    assert result["contrast_mv"] == pytest.approx(10.0, abs=0.01)
    assert result["slope_mv_db"] == pytest.approx(1.0, abs=0.001)


@pytest.mark.parametrize("first, second", [(0.5, 0.7), (0.7, 0.5)])
def test_detect_swing_takes_the_weaker_stage(tmp_path, first, second):
    result = detect_post.figures(detect_wave(tmp_path, first, second), VDD)
    assert result["swing_mv"] == pytest.approx(500, abs=2)
    assert result["swing1_mv"] == pytest.approx(1e3 * first, abs=2)


def test_detect_schedule_mismatch_fails(tmp_path):
    with pytest.raises(MeasureError):
        detect_post.figures(detect_wave(tmp_path, 0.5, 0.7, first=0.5e-6), VDD)


def rx_wave(tmp_path, tau=400e-9, first=0.3e-6, periods=32, enable=5e-9):
    time = np.arange(0, enable + periods * 100e-9, 0.1e-9)
    gate = quench_gate(time, first)
    rise = np.where(time > first, 1 - np.exp(-(time - first) / tau), 0.0)
    out = 1.15 + 0.05 * rise
    return write_wave(tmp_path / "rx.txt", {
        "time": time,
        rx_post.ENABLE: np.where(time > enable, VDD, 0.0),
        rx_post.OUT: out,
        rx_post.GATE: gate,
        rx_post.SUPPLY: np.full_like(time, -2e-3),
    })


def test_rx_wakeup_and_power(tmp_path):
    result = rx_post.figures(rx_wave(tmp_path), VDD)
    expected = 0.3 + math.log(20) * 0.4 - 0.005
    assert result["wakeup_us"] == pytest.approx(expected, abs=0.01)
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-6)
    assert result["det_rise_mv"] == pytest.approx(50, abs=0.5)


def test_rx_wakeup_counts_from_the_enable_edge(tmp_path):
    early = rx_post.figures(rx_wave(tmp_path, first=0.3e-6, enable=5e-9), VDD)
    late = rx_post.figures(rx_wave(tmp_path, first=0.38e-6, enable=85e-9), VDD)
    assert late["first_quench_us"] == pytest.approx(0.295, abs=0.001)
    assert late["wakeup_us"] == pytest.approx(early["wakeup_us"], abs=0.005)


def test_rx_slower_output_wakes_later(tmp_path):
    fast = rx_post.figures(rx_wave(tmp_path, tau=300e-9), VDD)["wakeup_us"]
    slow = rx_post.figures(rx_wave(tmp_path, tau=450e-9), VDD)["wakeup_us"]
    assert slow - fast == pytest.approx(math.log(20) * 0.15, abs=0.01)


def test_rx_short_or_garbled_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        rx_post.figures(rx_wave(tmp_path, periods=8), VDD)
    (tmp_path / "rx.txt").write_text("time v(det_out)\n0 1\n")
    with pytest.raises(MeasureError):
        rx_post.figures(tmp_path / "rx.txt", VDD)
