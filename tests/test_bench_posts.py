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


def detect_wave(tmp_path, amplitude1, amplitude2, first=0.3e-6, stop=1.98e-6, weak_phase=None):
    time = np.arange(0, stop, STEP)
    gate = quench_gate(time, first)
    raw = np.where(time < 0.97e-6, 1.00, np.where(time < 1.47e-6, 1.01, 1.03))
    carrier = np.sin(2 * np.pi * 2.44e9 * time) * (gate > 0)
    if weak_phase is not None:
        # one -60 dBm on-phase at a fifth of the amplitude
        start = first + weak_phase * 100e-9
        carrier = np.where((time >= start) & (time < start + 40e-9), 0.2 * carrier, carrier)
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


def test_detect_short_run_gives_contrast_without_slope(tmp_path):
    result = detect_post.figures(detect_wave(tmp_path, 0.5, 0.7, stop=1.48e-6), VDD, short=True)
    assert result["contrast_mv"] == pytest.approx(10.0, abs=0.01)
    assert "slope_mv_db" not in result


def test_detect_full_figures_need_the_minus_40_section(tmp_path):
    with pytest.raises(MeasureError):
        detect_post.figures(detect_wave(tmp_path, 0.5, 0.7, stop=1.48e-6), VDD)


def slope_wave(tmp_path, low, high, stop=1.48e-6, first=0.3e-6):
    time = np.arange(0, stop, STEP)
    gate = quench_gate(time, first)
    raw = np.where(time < 0.97e-6, low, high)
    carrier = np.sin(2 * np.pi * 2.44e9 * time) * (gate > 0)
    return write_wave(tmp_path / "detect.txt", {
        "time": time,
        detect_post.RAW: raw,
        detect_post.STAGE1: 0.6 * carrier,
        detect_post.STAGE2: 0.8 * carrier,
        detect_post.GATE: gate,
    })


@pytest.mark.parametrize("low, high, slope", [(1.00, 1.02, 1.0), (1.02, 1.00, -1.0)])
def test_slope_run_takes_minus_60_then_minus_40(tmp_path, low, high, slope):
    # 20 mV over 20 dB is 1 mV/dB, and a falling level gives a negative slope
    result = detect_post.slope_figures(slope_wave(tmp_path, low, high), VDD)
    assert result["slope_mv_db"] == pytest.approx(slope, abs=0.001)
    assert result["level_60_v"] == pytest.approx(low, abs=1e-6)
    assert result["swing_mv"] == pytest.approx(600, abs=2)


def test_slope_run_needs_its_minus_40_section(tmp_path):
    with pytest.raises(MeasureError):
        detect_post.slope_figures(slope_wave(tmp_path, 1.00, 1.02, stop=0.98e-6), VDD)


def test_slope_run_refuses_a_late_first_quench(tmp_path):
    with pytest.raises(MeasureError):
        detect_post.slope_figures(slope_wave(tmp_path, 1.00, 1.02, first=0.5e-6), VDD)


@pytest.mark.parametrize("phase", [7, 11])
def test_detect_swing_sees_one_weak_minus_60_phase(tmp_path, phase):
    # On-phases 7 to 11 after the first quench lie in the -60 dBm section
    result = detect_post.figures(detect_wave(tmp_path, 0.5, 0.7, weak_phase=phase), VDD)
    assert result["swing_mv"] == pytest.approx(100, abs=2)


@pytest.mark.parametrize("phase", [5, 12])
def test_detect_swing_ignores_phases_outside_minus_60(tmp_path, phase):
    result = detect_post.figures(detect_wave(tmp_path, 0.5, 0.7, weak_phase=phase), VDD)
    assert result["swing_mv"] == pytest.approx(500, abs=2)


def test_detect_schedule_mismatch_fails(tmp_path):
    with pytest.raises(MeasureError):
        detect_post.figures(detect_wave(tmp_path, 0.5, 0.7, first=0.5e-6), VDD)


def rx_wave(tmp_path, tau=400e-9, first=0.3e-6, periods=32, enable=5e-9, fall=0.0,
            early_current=-2e-3):
    time = np.arange(0, enable + periods * 100e-9, 0.1e-9)
    gate = quench_gate(time, first)
    rise = np.where(time > first, 1 - np.exp(-(time - first) / tau), 0.0)
    # settle from the power-down level, fast, before the first quench
    settle = np.where(time > enable, np.exp(-(time - enable) / 30e-9), 1.0)
    out = 1.15 + 0.05 * rise + fall * settle
    # a larger supply current in all but the last ten periods
    stop = time[-1]
    supply = np.where(time < stop - 10.5 * 100e-9, early_current, -2e-3)
    return write_wave(tmp_path / "rx.txt", {
        "time": time,
        rx_post.ENABLE: np.where(time > enable, VDD, 0.0),
        rx_post.OUT: out,
        rx_post.GATE: gate,
        rx_post.SUPPLY: supply,
    })


def test_rx_wakeup_and_power(tmp_path):
    result = rx_post.figures(rx_wave(tmp_path), VDD)
    expected = 0.3 + math.log(20) * 0.4 - 0.005
    assert result["wakeup_us"] == pytest.approx(expected, abs=0.01)
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-6)
    assert result["det_rise_mv"] == pytest.approx(50, abs=0.5)


def test_rx_reference_follows_the_fall_before_the_first_quench(tmp_path):
    # det_out falls 0.25 V from its power-down level before the first quench
    result = rx_post.figures(rx_wave(tmp_path, fall=0.25), VDD)
    expected = 0.3 + math.log(20) * 0.4 - 0.005
    assert result["det_rise_mv"] == pytest.approx(50, abs=0.5)
    assert result["wakeup_us"] == pytest.approx(expected, abs=0.01)


def test_rx_power_takes_the_last_periods_only(tmp_path):
    result = rx_post.figures(rx_wave(tmp_path, early_current=-5e-3), VDD)
    assert result["idd_ma"] == pytest.approx(2.0, rel=1e-3)
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-3)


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
