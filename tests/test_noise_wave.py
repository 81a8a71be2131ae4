"""Noise waveforms of the receiver benches."""

import math

import numpy as np
import pytest

from pirquench import noise_source, noise_wave


def test_chunks_add_up_to_the_interpolated_samples():
    values = np.random.default_rng(3).standard_normal(50)
    step = 0.1e-9
    parts = noise_wave.chunks(values, step, size=7)
    assert len(parts) == 8

    # sample inside steps and on every sample
    times = np.concatenate([np.linspace(0, 49 * step, 997), np.arange(50) * step])
    total = sum(noise_wave.pwl_value(points, times) for points in parts)
    expected = np.interp(times, np.arange(50) * step, values)
    assert np.max(np.abs(total - expected)) < 1e-12


def test_each_chunk_is_zero_outside_its_span():
    values = np.ones(20)
    parts = noise_wave.chunks(values, 1.0, size=5)
    middle = parts[1]
    assert middle[:2] == [(3.0, 0.0), (4.0, 0.0)]
    assert middle[-2:] == [(10.0, 0.0), (11.0, 0.0)]
    assert noise_wave.pwl_value(middle, np.array([-50.0, 4.0, 7.0, 10.0, 19.0, 500.0])).tolist() == \
        [0.0, 0.0, 1.0, 0.0, 0.0, 0.0]


def test_pwl_carries_its_end_segments_on():
    # ngspice carries pwl(time, 0, 1, 1e-10, -0.4) on to -27 at 2 ns
    points = [(0.0, 1.0), (1e-10, -0.4)]
    assert noise_wave.pwl_value(points, 2e-9) == pytest.approx(-27.0)
    assert noise_wave.pwl_value(points, 0.5e-10) == pytest.approx(0.3)


def test_deck_holds_both_sources_in_order():
    text = noise_wave.deck_text(5e-9, size=16)
    samples = noise_wave.unit_samples(noise_wave.sample_count(5e-9))
    sources = noise_wave.read_chunks(text)
    times = np.linspace(0, 5e-9, 401)
    grid = np.arange(samples.shape[1]) * noise_wave.STEP_S
    for row, (name, sigma) in enumerate(noise_wave.SOURCES):
        assert f"v={{{sigma}}}*pwl(time," in text
        total = sum(noise_wave.pwl_value(points, times) for points in sources[name])
        assert np.max(np.abs(total - np.interp(times, grid, samples[row]))) < 1e-5
    assert len(sources["input"]) == 4
    assert "b" + "input3 input_3 input_n " in text


def test_waveform_covers_the_stop():
    for stop in (1e-9, 2.0e-6, 15.6e-6):
        count = noise_wave.sample_count(stop)
        assert (count - 1) * noise_wave.STEP_S >= stop
    line = next(line for line in noise_wave.deck_text(2.0e-6).splitlines() if "noise_stop" in line)
    assert float(line.split("=")[1]) >= 2.0e-6


def test_same_seed_same_noise():
    first = noise_wave.unit_samples(100)
    assert np.array_equal(first, noise_wave.unit_samples(100))
    assert not np.array_equal(first, noise_wave.unit_samples(100, seed=1))
    assert abs(np.corrcoef(first)[0, 1]) < 0.3


def test_known_sigma_at_carrier():
    # Expect 86.34 uV for 1 nV/rtHz, since sinc(pi 2.44 GHz 0.1 ns) is 0.90495
    sigma = noise_source.interpolated_sigma(1e-9, 0.1e-9, 2.44e9)
    assert sigma == pytest.approx(86.34e-6, rel=1e-3)
    assert noise_source.interpolated_sigma(1e-9, 0.1e-9, 1e3) == \
        pytest.approx(1e-9 / math.sqrt(2 * 0.1e-9), rel=1e-6)


def test_interpolated_samples_meet_the_density():
    # A long step, where the interpolation's sinc^2 differs most from a hold's sinc
    step = 0.1937e-9
    oversample = 16
    density = 3e-9
    sigma = noise_source.interpolated_sigma(density, step)
    rng = np.random.default_rng(11)
    segment = 4096
    dt = step / oversample
    freqs = np.fft.rfftfreq(segment, dt)
    band = np.abs(freqs - 2.44e9) < 0.15e9
    window = np.hanning(segment)
    power = np.zeros(band.sum())
    segments = 64
    for _ in range(segments):
        samples = rng.normal(0, sigma, segment // oversample + 2)
        wave = np.interp(np.arange(segment) * dt, np.arange(len(samples)) * step, samples)
        spectrum = np.fft.rfft(wave * window)
        power += 2 * dt * np.abs(spectrum[band]) ** 2 / np.sum(window**2)
    measured = math.sqrt(power.mean() / segments)
    print(f"interpolated samples give {measured * 1e9:.3f} nV/rtHz against {density * 1e9:.3f}")
    assert measured == pytest.approx(density, rel=0.06)


@pytest.mark.parametrize("stop", [0.0, -1e-9, float("nan"), float("inf")])
def test_bad_stop_raises(stop):
    with pytest.raises(ValueError):
        noise_wave.deck_text(stop)


@pytest.mark.parametrize("density, step, freq", [
    (0.0, 0.1e-9, 2.44e9),
    (1e-9, 0.0, 2.44e9),
    (1e-9, 0.25e-9, 2.44e9),
    (1e-9, 0.1e-9, float("nan")),
])
def test_bad_sigma_inputs_raise(density, step, freq):
    with pytest.raises(ValueError):
        noise_source.interpolated_sigma(density, step, freq)


def test_too_few_samples_or_bad_chunk_raise():
    with pytest.raises(ValueError):
        noise_wave.unit_samples(1)
    with pytest.raises(ValueError):
        noise_wave.chunks(np.ones(4), size=0)


def test_garbled_deck_is_refused():
    text = noise_wave.deck_text(1e-9)
    with pytest.raises(ValueError):
        noise_wave.read_chunks(text.replace("pwl(time,", "pwl(t,", 1))
    with pytest.raises(ValueError):
        noise_wave.read_chunks(text.replace("pwl(time,", "pwl(time,1e-9,", 1))


def test_command_refuses_a_bad_stop_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "wave.spi"
    assert noise_wave.main([str(out), "--stop=-2e-6"]) == 2
    assert not out.exists()
    assert "stop must be a positive number" in capsys.readouterr().err
    assert noise_wave.main([str(out), "--stop", "1e-9"]) == 0
    assert out.read_text().startswith("* Generated by pirquench/noise_wave.py")
