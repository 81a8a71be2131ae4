"""Input noise source for transient benches."""

import math
import os
import re
import sys
from pathlib import Path

CARRIER_HZ = 2.44e9
STEP_S = 0.2e-9
FIGURE = "vn_in_nv"


def hold_gain(step_s, freq_hz):
    """Amplitude response of a zero-order hold of one step at freq_hz."""
    phase = math.pi * freq_hz * step_s
    return math.sin(phase) / phase


def trrandom_sigma(density_v, step_s=STEP_S, freq_hz=CARRIER_HZ):
    """Sigma in volts of held Gaussian steps whose one-sided density at freq_hz is density_v per root hertz."""
    for name, value in (("density", density_v), ("step", step_s), ("frequency", freq_hz)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")

    # Keep the carrier below the hold's Nyquist frequency, where the sinc is still well away from its null.
    if freq_hz * step_s >= 0.5:
        raise ValueError(f"a step of {step_s:g} s is too long for {freq_hz:g} Hz")

    # Undo the sinc loss at the carrier, because held steps have a one-sided density of 2 sigma^2 T sinc^2.
    return density_v / (math.sqrt(2 * step_s) * hold_gain(step_s, freq_hz))


def trrandom_spec(sigma_v, step_s=STEP_S):
    """Source value in ngspice's trrandom form, Gaussian, no delay, zero mean."""
    return f"trrandom(2 {step_s * 1e9:g}n 0 {sigma_v * 1e6:.4g}u 0)"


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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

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
