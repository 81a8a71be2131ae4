"""Tests of the tank resonance and code choice."""

import numpy as np
import pytest

from pirquench.measure import MeasureError
from pirquench.tank import choose_code, largest_step, peak_frequency, read_peak


def resonance(centre, q=10.0):
    frequency = np.linspace(1.9e9, 3.0e9, 551)
    detune = frequency / centre - centre / frequency
    return frequency, 900.0 / np.sqrt(1 + (q * detune) ** 2)


@pytest.mark.parametrize("centre", [2.3e9, 2.4413e9, 2.6037e9])
def test_peak_frequency_between_grid_points(centre):
    frequency, magnitude = resonance(centre)
    assert peak_frequency(frequency, magnitude) == pytest.approx(centre, abs=0.2e6)


def test_peak_at_sweep_edge_fails():
    frequency, magnitude = resonance(1.8e9)
    with pytest.raises(MeasureError):
        peak_frequency(frequency, magnitude)


def test_choose_code_nearest_target():
    frequencies = 2.44e9 * np.array([1.09, 1.06, 1.03, 1.005, 0.98, 0.95, 0.93, 0.91])
    assert choose_code(frequencies) == 3
    assert choose_code(frequencies * 1.06) == 5
    assert choose_code(frequencies * 0.96) == 2


def test_choose_code_rejects_rising_or_short_table():
    frequencies = 2.44e9 * np.linspace(1.1, 0.9, 8)
    with pytest.raises(MeasureError):
        choose_code(frequencies[::-1])
    with pytest.raises(MeasureError):
        choose_code(frequencies[:7])


def test_largest_step_in_either_order():
    frequencies = 2.44e9 * np.array([1.10, 1.07, 1.03, 1.01, 0.99, 0.97, 0.955, 0.94])
    assert largest_step(frequencies) == pytest.approx(0.04)
    assert largest_step(frequencies[::-1]) == pytest.approx(0.04)


def test_read_peak(tmp_path):
    frequency, magnitude = resonance(2.45e9)
    path = tmp_path / "tank1_code_3"
    lines = ["frequency mag(v(a)-v(b))"] + [f"{f:.6e} {m:.6e}" for f, m in zip(frequency, magnitude)]
    path.write_text("\n".join(lines) + "\n")
    assert read_peak(path) == pytest.approx(2.45e9, abs=0.2e6)
    path.write_text("time mag(v(a))\n0 1\n")
    with pytest.raises(MeasureError):
        read_peak(path)
    with pytest.raises(MeasureError):
        read_peak(tmp_path / "missing")
