"""Tank resonance and bank code choice."""

import numpy as np

from pirquench.measure import MeasureError, load_wrdata

TARGET_HZ = 2.44e9
CODES = range(8)


def peak_frequency(frequency, magnitude):
    """Frequency of the largest magnitude, refined by a parabola through its neighbours."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if len(frequency) < 3 or len(frequency) != len(magnitude):
        raise MeasureError("need at least three points of a response")
    index = int(np.argmax(magnitude))
    if index == 0 or index == len(magnitude) - 1:
        raise MeasureError("the peak lies at the edge of the sweep")
    left, centre, right = magnitude[index - 1:index + 2]
    step = frequency[index + 1] - frequency[index]
    curvature = left - 2 * centre + right
    shift = 0.5 * (left - right) / curvature if curvature else 0.0
    return float(frequency[index] + shift * step)


def read_peak(path):
    wave = load_wrdata(path, [], scale="frequency")
    names = [name for name in wave if name != "frequency"]
    if len(names) != 1:
        raise MeasureError(f"{path}: expected one response column")
    return peak_frequency(wave["frequency"], wave[names[0]])


def choose_code(frequencies, target=TARGET_HZ):
    """Code whose resonance lies nearest the target; codes run from high to low frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    if len(frequencies) != len(CODES):
        raise MeasureError(f"need {len(CODES)} resonances, got {len(frequencies)}")
    if np.any(np.diff(frequencies) >= 0):
        raise MeasureError("resonance does not fall with every code")
    return int(np.argmin(np.abs(frequencies - target)))


def largest_step(frequencies, target=TARGET_HZ):
    """Largest step between neighbouring codes, as a share of the target."""
    return float(np.max(np.abs(np.diff(frequencies))) / target)
