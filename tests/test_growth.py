"""Tests of the stage growth figures."""

import math
from pathlib import Path

import numpy as np
import pytest

from pirquench.growth import (CARRIER_HZ, CODES, Growth, coupled_figures, envelope, growth_figures,
                              growth_rate, read_coupled, solo_figures, tail_delay, window_codes)
from pirquench.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
STEP = 20e-12
STOP = 280e-9
RISES = (20e-9, 120e-9, 220e-9)
ON = 40e-9
LAST = RISES[-1]


def gate(time, delay=0.0, edge=0.2e-9):
    """Quench gate high from each rise plus delay to the end of the on-phase."""
    value = np.zeros_like(time)
    for rise in RISES:
        up = np.clip((time - rise - delay) / edge, 0, 1)
        down = np.clip((time - rise - ON) / edge, 0, 1)
        value = np.maximum(value, VDD * (up - down))
    return value


def growing(time, tau, start=3e-3, final=0.8, flat=0.0, rate_after=None, handover=None):
    """Envelope that sits at start, grows as exp(t/tau) after flat, and is clipped at final."""
    level = np.full_like(time, start)
    for rise in RISES:
        inside = (time >= rise) & (time < rise + ON)
        elapsed = np.maximum(time[inside] - rise - flat, 0)
        level[inside] = start * np.exp(elapsed / tau)
        if rate_after is not None:
            late = elapsed > handover
            level[inside] = np.where(late, start * np.exp(handover / tau)
                                     * np.exp((elapsed - handover) * rate_after), level[inside])
    return np.minimum(level, final)


def carrier(time, level, phase=0.3):
    return level * np.sin(2 * np.pi * CARRIER_HZ * time + phase)


def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    return path


def growth_wave(tau=4e-9, flat=0.0, delays=None):
    time = np.arange(0, STOP, STEP)
    if delays is None:
        delays = [5e-9 + 1e-9 * code for code in CODES]
    columns = {"time": time, "stage1": carrier(time, growing(time, tau, flat=flat)),
               "v(q1)": gate(time), "v(q2trim)": gate(time, 12e-9)}
    for code, delay in zip(CODES, delays):
        columns[f"v(q2_{code})"] = gate(time, delay)
    return columns


# stage 1 growth time constant

@pytest.mark.parametrize("tau", [2e-9, 4e-9, 6e-9])
def test_tau_of_exact_exponential(tau):
    print(f"growth from the rise, tau {tau * 1e9:.1f} ns")
    time = np.arange(0, STOP, STEP)
    stage = Growth(time, gate(time), carrier(time, growing(time, tau)), VDD)
    assert stage.rise == pytest.approx(LAST + 0.1e-9, abs=0.02e-9)
    assert stage.start == pytest.approx(3e-3, rel=0.01)
    assert stage.final == pytest.approx(0.8, rel=0.01)
    assert stage.tau() == pytest.approx(tau, rel=0.03)


def test_tau_with_flat_start():
    print("flat for 6 ns, then tau 4 ns")
    time = np.arange(0, STOP, STEP)
    stage = Growth(time, gate(time), carrier(time, growing(time, 4e-9, flat=6e-9)), VDD)
    assert stage.tau() == pytest.approx(4e-9, rel=0.03)
    assert stage.gain_db(4e-9) == pytest.approx(0.0, abs=0.2)


def test_envelope_never_grows_fails():
    print("stage 1 never grows")
    time = np.arange(0, STOP, STEP)
    level = np.full_like(time, 3e-3)
    stage = Growth(time, gate(time), carrier(time, level), VDD)
    with pytest.raises(MeasureError, match="does not grow"):
        stage.tau()


def test_envelope_grows_too_little_fails():
    print("stage 1 grows to 4x only")
    time = np.arange(0, STOP, STEP)
    level = growing(time, 4e-9, final=12e-3)
    stage = Growth(time, gate(time), carrier(time, level), VDD)
    with pytest.raises(MeasureError):
        stage.tau()


def test_envelope_reads_peak_at_any_phase():
    print("envelope of a steady sine at several phases")
    time = np.arange(0, 20e-9, STEP)
    for phase in np.linspace(0, np.pi, 7):
        _, peaks = envelope(time, 0.25 * np.sin(2 * np.pi * CARRIER_HZ * time + phase), 2e-9, 18e-9)
        assert peaks.min() > 0.245
        assert peaks.max() <= 0.25


def test_growth_rate_needs_a_span():
    times = np.linspace(0, 10e-9, 50)
    env = 1e-3 * np.exp(times / 2e-9)
    assert growth_rate(times, env, 0, 2e-3, 50e-3) == pytest.approx(0.5e9, rel=1e-6)
    with pytest.raises(MeasureError):
        growth_rate(times, env, 0, 50e-3, 2e-3)
    with pytest.raises(MeasureError):
        growth_rate(times, env, 0, 2e-3, 1.0)


# gain at a delay

def test_gain_at_known_time():
    print("gain 8 ns after the rise with tau 4 ns")
    time = np.arange(0, STOP, STEP)
    stage = Growth(time, gate(time), carrier(time, growing(time, 4e-9)), VDD)
    expected = 20 * math.log10(math.exp((8e-9 + 0.1e-9) / 4e-9))
    assert stage.gain_db(8e-9) == pytest.approx(expected, abs=0.3)
    assert stage.level(8e-9) == pytest.approx(3e-3 * 10 ** (expected / 20), rel=0.04)
    with pytest.raises(MeasureError):
        stage.gain_db(-1e-9)
    with pytest.raises(MeasureError):
        stage.gain_db(45e-9)


def test_tail_delay_and_order():
    time = np.arange(0, STOP, STEP)
    q1 = gate(time)
    rise, fall = LAST + 0.1e-9, LAST + ON + 0.1e-9
    assert tail_delay(time, gate(time, 7e-9), VDD, rise, fall) == pytest.approx(7e-9, abs=0.02e-9)
    with pytest.raises(MeasureError):
        tail_delay(time, np.zeros_like(q1), VDD, rise, fall)


def test_window_codes_in_both_orders():
    gains = [10.0, 13.9, 14.0, 20.0, 29.5, 29.6, 35.0]
    assert window_codes(gains) == (2, 4)
    assert window_codes(gains[::-1]) == (2, 4)
    assert window_codes([12.0, 20.0, 25.0, 31.0]) == (1, 2)
    assert window_codes([31.0, 25.0, 20.0, 12.0]) == (1, 2)
    assert window_codes([5.0, 10.0, 40.0]) is None


# whole bench file

def test_growth_figures_from_file(tmp_path):
    print("growth bench file with tau 4 ns and delays from 5 ns in 1 ns steps")
    path = write_wave(tmp_path / "growth.txt", growth_wave())
    figures, problems = growth_figures(path, VDD)
    assert problems == []
    assert figures["tau1_ns"] == pytest.approx(4.0, rel=0.03)
    assert figures["start1_mv"] == pytest.approx(3.0, rel=0.02)
    assert figures["td_code0_ns"] == pytest.approx(5.0, abs=0.02)
    assert figures["td_code15_ns"] == pytest.approx(20.0, abs=0.02)
    assert figures["td_trim_ns"] == pytest.approx(12.0, abs=0.02)
    for code in CODES:
        delay = 5e-9 + 1e-9 * code
        expected = min(20 * math.log10(math.exp((delay + 0.1e-9) / 4e-9)), 20 * math.log10(0.8 / 3e-3))
        assert figures[f"gain_code{code}_db"] == pytest.approx(expected, abs=0.35)
    gains = [figures[f"gain_code{code}_db"] for code in CODES]
    assert window_codes(gains) == (2, 8)
    assert (figures["window_first_code"], figures["window_last_code"]) == (2, 8)
    assert figures["window_codes"] == 7


def test_growth_file_that_never_grows_is_reported(tmp_path):
    print("growth bench file with a flat stage 1")
    columns = growth_wave()
    columns["stage1"] = carrier(columns["time"], np.full_like(columns["time"], 3e-3))
    path = write_wave(tmp_path / "growth.txt", columns)
    figures, problems = growth_figures(path, VDD)
    assert "tau1_ns" not in figures
    assert "window_first_code" not in figures
    assert figures["window_codes"] == 0
    assert any("does not grow" in problem for problem in problems)
    assert figures["gain_code15_db"] == pytest.approx(0.0, abs=0.1)


def test_swapped_columns_fail(tmp_path):
    print("q1 and stage 1 columns swapped")
    columns = growth_wave()
    columns["stage1"], columns["v(q1)"] = columns["v(q1)"], columns["stage1"]
    path = write_wave(tmp_path / "growth.txt", columns)
    with pytest.raises(MeasureError):
        growth_figures(path, VDD)


def test_tail_that_never_rises_fails(tmp_path):
    print("code 3 tail never rises")
    columns = growth_wave()
    columns["v(q2_3)"] = np.zeros_like(columns["time"])
    path = write_wave(tmp_path / "growth.txt", columns)
    with pytest.raises(MeasureError, match="tail gate"):
        growth_figures(path, VDD)


@pytest.mark.parametrize("name, message", [("growth_garbled.txt", "could not convert"),
                                           ("growth_missing_column.txt", "no column v\\(q2_7\\)")])
def test_bad_growth_file_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(MeasureError, match=message):
        growth_figures(CASES / name, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        growth_figures(tmp_path / "absent.txt", VDD)


# coupled stages

def coupled_wave(beat=None):
    """Stage 1 with tau 4 ns, stage 2 at a tenth of it until 12 ns, then growing at 0.5/ns."""
    time = np.arange(0, STOP, STEP)
    level1 = growing(time, 4e-9)
    handover = 12e-9
    level2 = np.minimum(0.1 * growing(time, 4e-9, final=10.0, rate_after=0.5e9, handover=handover), 1.1)
    if beat is not None:
        elapsed = ((time - RISES[0]) % 100e-9) - handover
        dip = np.where(elapsed > 0, np.abs(np.cos(np.pi * elapsed / beat)), 1.0)
        level2 = level2 * dip
    return {"time": time, "stage1": carrier(time, level1), "stage2": carrier(time, level2, 1.1),
            "solo1": carrier(time, growing(time, 4e-9)), "v(q1)": gate(time),
            "v(q2)": gate(time, handover), "v(q1solo)": gate(time)}


def test_coupled_rates_without_null(tmp_path):
    print("coupled stages, g1 0.25/ns, g2 0.5/ns, no beat")
    path = write_wave(tmp_path / "coupled.txt", coupled_wave())
    wave = read_coupled(path)
    figures = coupled_figures(wave, VDD)
    assert figures["td_ns"] == pytest.approx(12.0, abs=0.02)
    assert figures["g1_per_ns"] == pytest.approx(0.25, rel=0.04)
    assert figures["g2_per_ns"] == pytest.approx(0.5, rel=0.04)
    assert figures["null_ratio"] >= 0.97
    figures = solo_figures(wave, VDD)
    expected = 4.0 * math.log(0.4 / 3e-3) + 0.1
    assert figures["stage1_400mv_ns"] == pytest.approx(expected, abs=0.25)


def test_coupled_null_is_found(tmp_path):
    print("coupled stages beating with a 4 ns period")
    path = write_wave(tmp_path / "coupled.txt", coupled_wave(beat=4e-9))
    figures = coupled_figures(read_coupled(path), VDD)
    assert figures["null_ratio"] < 0.5


def test_stage1_short_of_400mv_fails(tmp_path):
    print("stage 1 alone peaks at 300 mV")
    columns = coupled_wave()
    columns["solo1"] = carrier(columns["time"], growing(columns["time"], 4e-9, final=0.3))
    path = write_wave(tmp_path / "coupled.txt", columns)
    wave = read_coupled(path)
    assert coupled_figures(wave, VDD)["g2_per_ns"] == pytest.approx(0.5, rel=0.04)
    with pytest.raises(MeasureError, match="never reaches 400"):
        solo_figures(wave, VDD)
