"""Input noise source sizing."""

import math
from pathlib import Path

import numpy as np
import pytest

from pirquench import noise_source

CASES = Path(__file__).parent / "cases"


def test_known_sigma_at_carrier():
    # Expect 76.71 uV for 1 nV/rtHz, since sinc(pi 2.44 GHz 0.2 ns) is 0.65181
    sigma = noise_source.trrandom_sigma(1e-9, 0.2e-9, 2.44e9)
    print(f"sigma for 1 nV/rtHz: {sigma * 1e6:.3f} uV")
    assert sigma == pytest.approx(76.709e-6, rel=1e-4)


def test_low_frequency_limit_is_one_sided():
    sigma = noise_source.trrandom_sigma(1e-9, 0.2e-9, 1e3)
    assert sigma == pytest.approx(1e-9 / math.sqrt(2 * 0.2e-9), rel=1e-6)


def test_shorter_step_needs_less_correction():
    long_step = noise_source.trrandom_sigma(1e-9, 0.2e-9) * math.sqrt(0.2e-9)
    short_step = noise_source.trrandom_sigma(1e-9, 0.1e-9) * math.sqrt(0.1e-9)
    assert short_step < long_step
    assert long_step / short_step == pytest.approx(0.90470 / 0.65181, rel=1e-3)


def carrier_density(make_wave, step, seed, oversample=16, segment=4096, segments=64):
    """One-sided density within 150 MHz of the carrier of waves drawn by make_wave(rng, count, dt)."""
    rng = np.random.default_rng(seed)
    dt = step / oversample
    freqs = np.fft.rfftfreq(segment, dt)
    band = np.abs(freqs - 2.44e9) < 0.15e9
    window = np.hanning(segment)
    power = np.zeros(band.sum())
    for _ in range(segments):
        wave = make_wave(rng, segment, dt)
        spectrum = np.fft.rfft(wave * window)
        power += 2 * dt * np.abs(spectrum[band]) ** 2 / np.sum(window**2)
    return math.sqrt(power.mean() / segments)


def test_held_steps_meet_the_density():
    # Build held Gaussian steps and estimate their density at the carrier
    step = 0.2e-9
    density = 3e-9
    sigma = noise_source.trrandom_sigma(density, step)

    def held(rng, count, dt):
        steps = rng.normal(0, sigma, count // 16 + 1)
        return np.repeat(steps, 16)[:count]

    measured = carrier_density(held, step, seed=7)
    print(f"held steps give {measured * 1e9:.3f} nV/rtHz against {density * 1e9:.3f}")
    assert measured == pytest.approx(density, rel=0.06)


def test_interpolated_samples_meet_the_density():
    # A long step, where the interpolation's sinc^2 differs most from a hold's sinc
    step = 0.1937e-9
    density = 3e-9
    sigma = noise_source.interpolated_sigma(density, step)

    def interpolated(rng, count, dt):
        samples = rng.normal(0, sigma, count // 16 + 2)
        return np.interp(np.arange(count) * dt, np.arange(len(samples)) * step, samples)

    measured = carrier_density(interpolated, step, seed=11)
    print(f"interpolated samples give {measured * 1e9:.3f} nV/rtHz against {density * 1e9:.3f}")
    assert measured == pytest.approx(density, rel=0.06)


@pytest.mark.parametrize("density, step, freq", [
    (0.0, 0.2e-9, 2.44e9),
    (-1e-9, 0.2e-9, 2.44e9),
    (float("nan"), 0.2e-9, 2.44e9),
    (1e-9, 0.0, 2.44e9),
    (1e-9, 0.25e-9, 2.44e9),
    (1e-9, 0.2e-9, float("inf")),
])
def test_bad_inputs_raise(density, step, freq):
    with pytest.raises(ValueError):
        noise_source.trrandom_sigma(density, step, freq)


def test_spec_line():
    assert noise_source.trrandom_spec(214.38e-6) == "trrandom(2 0.2n 0 214.4u 0)"


def test_reads_the_last_value():
    text = "vn_in_nv = 1.5\nvn_in_nv = 2.79473\n"
    assert noise_source.read_figure(text) == pytest.approx(2.79473)
    text = "vn_in_nv = 2.79473\nvn_in_nv = 1.5\n"
    assert noise_source.read_figure(text) == pytest.approx(1.5)
    assert noise_source.read_figure("vn_in_nv = 6.52143E-06") == pytest.approx(6.52143e-6)


def test_case_log_gives_sigma(capsys):
    assert noise_source.main([str(CASES / "inject_noise_tt.log")]) == 0
    out = capsys.readouterr().out
    assert "trrandom_sigma_uv = 214.4" in out
    assert "trrandom(2 0.2n 0 214.4u 0)" in out


@pytest.mark.parametrize("name", ["inject_noise_garbled.log", "inject_noise_missing.log", "no_such.log"])
def test_bad_logs_fail(name):
    assert noise_source.main([str(CASES / name)]) == 1
    with pytest.raises((ValueError, OSError)):
        noise_source.read_figure((CASES / name).read_text())


def test_critical_density_known_answer():
    # Expect sqrt(9 + 16/2) for 3 off, 5 on and a margin of 2
    assert noise_source.critical_density(3.0, 5.0, 2.0) == pytest.approx(math.sqrt(17))


def test_critical_density_falls_with_margin():
    weak = noise_source.critical_density(3.0, 5.0, 1.25)
    strong = noise_source.critical_density(3.0, 5.0, 2.5)
    assert strong < weak
    assert weak == pytest.approx(math.sqrt(9 + 16 / 1.25))


def test_critical_density_keeps_the_tank_noise_without_a_pair():
    assert noise_source.critical_density(4.0, 4.0, 3.0) == pytest.approx(4.0)


@pytest.mark.parametrize("off, on, margin", [
    (3.0, 5.0, 1.0),
    (3.0, 5.0, 0.8),
    (5.0, 3.0, 2.0),
    (0.0, 5.0, 2.0),
    (3.0, float("nan"), 2.0),
])
def test_critical_density_refuses_bad_input(off, on, margin):
    with pytest.raises(ValueError):
        noise_source.critical_density(off, on, margin)


def test_start_sources_from_a_noise_log():
    sizes = noise_source.start_sources((CASES / "noise_start_tt.log").read_text())
    print({name: f"{value:.4g}" for name, value in sizes.items()})
    assert sizes["input_density"] == pytest.approx(
        math.sqrt(2.9663**2 + (3.7227**2 - 2.9663**2) / 1.9911) * 1e-9, rel=1e-3)
    assert sizes["tank2_density"] == pytest.approx(
        math.sqrt(4.449**2 + (9.7367**2 - 4.449**2) / 2.7026) * 1e-12, rel=1e-3)
    assert sizes["input_sigma"] == pytest.approx(
        noise_source.interpolated_sigma(sizes["input_density"], 0.1e-9))
    assert sizes["tank2_sigma"] == pytest.approx(
        noise_source.interpolated_sigma(sizes["tank2_density"], 0.1e-9) * 1e3)


@pytest.mark.parametrize("name", ["noise_start_missing.log", "noise_start_garbled.log"])
def test_start_sources_refuses_a_broken_log(name):
    with pytest.raises(ValueError):
        noise_source.start_sources((CASES / name).read_text())


def test_start_main_fails_on_a_missing_log(tmp_path):
    assert noise_source.main(["start", str(tmp_path / "run.log")]) == 1
