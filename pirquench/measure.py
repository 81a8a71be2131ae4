"""Receiver figures from bench waveforms."""

import math
import os
import sys

import numpy as np


class MeasureError(ValueError):
    pass


def load_wrdata(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: no '{scale}' header")
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, header has {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    columns = {scale: time}
    for index, name in enumerate(header[1:], start=1):
        columns[name] = data[:, index]
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return columns


def _integral(time, value, start, stop):
    """Trapezoidal integral of a sampled waveform between two times."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside],
                             [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def window_mean(time, value, start, stop):
    if not stop > start:
        raise MeasureError("empty window")
    return _integral(time, value, start, stop) / (stop - start)


def period_means(time, value, start, period, count):
    """Means of a waveform over count whole periods from start."""
    if period <= 0 or count < 1:
        raise MeasureError("need a positive period and at least one period")
    return np.array([window_mean(time, value, start + k * period, start + (k + 1) * period)
                     for k in range(count)])


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, linearly interpolated."""
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, value, threshold):
    return rising_edges(time, -value, -threshold)


def on_phases(time, gate, threshold, start, stop):
    """Intervals in which gate is above threshold, wholly inside start to stop."""
    rises = rising_edges(time, gate, threshold)
    falls = falling_edges(time, gate, threshold)
    phases = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) and rise >= start and later[0] <= stop:
            phases.append((float(rise), float(later[0])))
    return phases


def peak_in_phases(time, value, phases):
    """Largest magnitude of value in each phase."""
    if not phases:
        raise MeasureError("no on-phase in the window")
    peaks = []
    for start, stop in phases:
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasureError(f"no sample in the phase {start:.4g} to {stop:.4g} s")
        peaks.append(float(np.max(np.abs(value[inside]))))
    return np.array(peaks)


def log_slope(level_low, level_high, power_low_dbm, power_high_dbm):
    """Detector slope in units of level per dB."""
    if power_high_dbm == power_low_dbm:
        raise MeasureError("the two powers are equal")
    return (level_high - level_low) / (power_high_dbm - power_low_dbm)


def settling_time(means, centres, final, reference, fraction=0.05):
    """Last time the per-period means lie outside the band around final.

    The band is fraction times the rise from reference to final.  Each mean
    stands at the centre of its period, and the crossing into the band is
    interpolated between the last mean outside it and the next one.
    """
    means = np.asarray(means, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if len(means) != len(centres) or len(means) < 2:
        raise MeasureError("need at least two period means with their times")
    band = fraction * abs(final - reference)
    if band == 0:
        raise MeasureError("the output does not move, so no settling can be read")
    error = np.abs(means - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return float(centres[0])
    last = outside[-1]
    if last == len(means) - 1:
        raise MeasureError("the output has not settled by the last period")
    e0, e1 = error[last], error[last + 1]
    t0, t1 = centres[last], centres[last + 1]
    return float(t0 + (e0 - band) * (t1 - t0) / (e0 - e1))


def final_value(means):
    """Settled value of an exponential approach from its per-period means.

    Aitken's extrapolation on three means a quarter of the run apart, so a
    run that ends slightly short of settled does not read settling early.
    The last mean stands where the three do not describe one exponential.
    """
    means = np.asarray(means, dtype=float)
    if len(means) < 5:
        raise MeasureError("need at least five period means to find the final value")
    spacing = len(means) // 4
    first, middle, last = means[-1 - 2 * spacing], means[-1 - spacing], means[-1]
    curvature = first + last - 2 * middle
    step_early, step_late = middle - first, last - middle
    if curvature == 0 or step_early == 0 or step_late / step_early <= 0 or step_late / step_early >= 1:
        return float(last)
    return float(last - step_late ** 2 / curvature)


def emf_volts(power_dbm, resistance=50.0):
    """Open-circuit amplitude of a source that gives power_dbm into a matched load."""
    if not math.isfinite(power_dbm):
        raise MeasureError("power is not a number")
    return 2.0 * math.sqrt(2.0 * resistance * 10.0 ** ((power_dbm - 30.0) / 10.0))


def post_main(bench, filename, figures, note):
    """Print a bench's figures from the run folder that signoff names."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = figures(os.path.join(folder, filename), vdd)
    except (KeyError, ValueError) as error:
        print(f"{bench}_post: {error}", file=sys.stderr)
        return 1
    print(f"{bench}: {note}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
