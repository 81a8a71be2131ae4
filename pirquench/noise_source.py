"""Noise sources for transient benches."""

import math
import os
import re
import sys
from pathlib import Path

from pirquench.noise_wave import STEP_S as STEP_S_WAVE

CARRIER_HZ = 2.44e9
STEP_S = 0.2e-9
FIGURE = "vn_in_nv"

# Sample step of the receiver benches' noise waveforms
BENCH_STEP_S = STEP_S_WAVE

# Transconductance of the G element that turns the tank-2 source into a current
TANK2_SIEMENS = 1e-3


def hold_gain(step_s, freq_hz):
    """Amplitude response of a zero-order hold of one step at freq_hz."""
    phase = math.pi * freq_hz * step_s
    return math.sin(phase) / phase


def check_sizing(density_v, step_s, freq_hz):
    """Refuse a density, step or frequency that no source can be sized for."""
    for name, value in (("density", density_v), ("step", step_s), ("frequency", freq_hz)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")

    # Keep the carrier below the samples' Nyquist frequency, where the sinc is still well away from its null.
    if freq_hz * step_s >= 0.5:
        raise ValueError(f"a step of {step_s:g} s is too long for {freq_hz:g} Hz")


def trrandom_sigma(density_v, step_s=STEP_S, freq_hz=CARRIER_HZ):
    """Sigma in volts of held Gaussian steps whose one-sided density at freq_hz is density_v per root hertz."""
    check_sizing(density_v, step_s, freq_hz)

    # Undo the sinc loss at the carrier, because held steps have a one-sided density of 2 sigma^2 T sinc^2.
    return density_v / (math.sqrt(2 * step_s) * hold_gain(step_s, freq_hz))


def interpolated_sigma(density_v, step_s=BENCH_STEP_S, freq_hz=CARRIER_HZ):
    """Sigma in volts of linearly interpolated Gaussian samples whose one-sided density at freq_hz is density_v."""
    check_sizing(density_v, step_s, freq_hz)

    # Undo the triangle's sinc^2 at the carrier, because its density is 2 sigma^2 T sinc^4
    return density_v / (math.sqrt(2 * step_s) * hold_gain(step_s, freq_hz) ** 2)


def trrandom_spec(sigma_v, step_s=STEP_S):
    """Source value in ngspice's trrandom form, Gaussian, no delay, zero mean."""
    return f"trrandom(2 {step_s * 1e9:g}n 0 {sigma_v * 1e6:.4g}u 0)"


def critical_density(off, on, margin):
    """Noise density with the pair at its critical tail current.

    off and on are densities with the tail off and fully on, margin the pair's
    negative conductance over the tank's at full tail. The pair's noise power
    follows its gm, which is 1/margin of the full-tail value at critical.
    """
    for name, value in (("off", off), ("on", on), ("margin", margin)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    if margin <= 1:
        raise ValueError(f"margin {margin:g} is not above 1, so the pair never regenerates")
    if on < off:
        raise ValueError(f"the tail-on density {on:g} is below the tail-off {off:g}")
    return math.sqrt(off**2 + (on**2 - off**2) / margin)


def start_sources(text):
    """Sigmas of the input and tank-2 sources from a noise bench log."""
    figures = {name: read_figure(text, name) for name in
               ("input_off_nv", "input_on_nv", "margin1", "tank2_off_pa", "tank2_on_pa", "margin2")}
    input_density = critical_density(figures["input_off_nv"] * 1e-9, figures["input_on_nv"] * 1e-9,
                                     figures["margin1"])
    tank2_density = critical_density(figures["tank2_off_pa"] * 1e-12, figures["tank2_on_pa"] * 1e-12,
                                     figures["margin2"])
    return {
        "input_density": input_density,
        "tank2_density": tank2_density,
        "input_sigma": interpolated_sigma(input_density),
        "tank2_sigma": interpolated_sigma(tank2_density) / TANK2_SIEMENS,
    }


def read_figure(text, name=FIGURE):
    """Last value printed as 'name = number' in an ngspice log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", re.MULTILINE)
    matches = pattern.findall(text)
    if not matches:
        raise ValueError(f"{name} is missing from the log")
    try:
        value = float(matches[-1])
    except ValueError:
        raise ValueError(f"{name} reads {matches[-1]!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} reads {matches[-1]!r}")
    return value


def main_start(log):
    """Print both sources' sizes from the noise bench."""
    print(f"noise_source: reading the noise bench from {log}")
    try:
        sizes = start_sources(Path(log).read_text())
    except (OSError, ValueError) as error:
        print(f"noise_source: {error}", file=sys.stderr)
        return 1
    print(f"input_density_nv = {sizes['input_density'] * 1e9:.4g}")
    print(f"tank2_density_pa = {sizes['tank2_density'] * 1e12:.4g}")
    print(f"input_sigma_uv = {sizes['input_sigma'] * 1e6:.4g}")
    print(f"tank2_sigma_uv = {sizes['tank2_sigma'] * 1e6:.4g}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    # Size both sources at regeneration start
    if argv and argv[0] == "start":
        if len(argv) > 1:
            return main_start(argv[1])
        if "SIGNOFF_DIR" not in os.environ:
            print("noise_source: give a run.log or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        return main_start(Path(os.environ["SIGNOFF_DIR"]) / "run.log")

    # Find the noise run's log
    if argv:
        log = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("noise_source: give a run.log or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # Size the source
    print(f"noise_source: reading {FIGURE} from {log}")
    try:
        density = read_figure(log.read_text()) * 1e-9
        sigma = trrandom_sigma(density)
    except (OSError, ValueError) as error:
        print(f"noise_source: {error}", file=sys.stderr)
        return 1
    print(f"noise_source: in series with the 50 ohm source use {trrandom_spec(sigma)}")
    print(f"trrandom_sigma_uv = {sigma * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
