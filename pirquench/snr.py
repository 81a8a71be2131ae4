"""Receiver SNR from period means of det_raw."""

import math
from dataclasses import dataclass

import numpy as np

from pirquench.measure import MeasureError, load_wrdata, period_means, rising_edges

PERIOD_S = 100e-9
FILTER_TAU_S = 398e-9
MEASURE_START_S = 0.57e-6
FIRST_QUENCH_S = (0.2e-6, 0.32e-6)
SMALLEST_COUNT = 4

RAW = "v(xdut.xanalog.det_raw)"
GATE = "v(xdut.q1)"

NOTE = (".noise estimate: device noise absent in transient, input and tank-2 sources "
        "sized by .noise, one noise realisation")


@dataclass
class Snr:
    snr_db: float
    uncertainty_db: float
    change_v: float
    change_error_v: float
    sigma_off_v: float
    variance_error: float
    filtered_variance_v2: float
    filter_factor: float
    lag1: float
    lag2: float
    periods: int

    @property
    def independence_bound(self):
        """Two standard errors of a sample autocorrelation of white noise."""
        return 2.0 / math.sqrt(self.periods)

    @property
    def independent(self):
        return max(abs(self.lag1), abs(self.lag2)) <= self.independence_bound

    @property
    def correlation_db(self):
        """Change of the SNR if the measured lag-1 and lag-2 correlations are real."""
        pole = (self.filter_factor - 1) / (self.filter_factor + 1)
        return -10.0 * math.log10(1 + 2 * (pole * self.lag1 + pole ** 2 * self.lag2))


def filter_factor(period=PERIOD_S, tau=FILTER_TAU_S):
    """Variance ratio of independent period means to their first-order filtered output."""
    if not period > 0 or not tau > 0:
        raise MeasureError("period and tau must be positive")
    pole = math.exp(-period / tau)
    return (1 + pole) / (1 - pole)


def autocorrelation(values, lag):
    values = np.asarray(values, dtype=float)
    if not 0 < lag < len(values):
        raise MeasureError(f"lag {lag} needs more than {lag} values")
    deviation = values - values.mean()
    power = float(np.sum(deviation * deviation))
    if power == 0:
        raise MeasureError("the sequence does not vary, so it has no autocorrelation")
    return float(np.sum(deviation[:-lag] * deviation[lag:])) / power


def _sequence(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{name} means must be one sequence")
    if len(values) < SMALLEST_COUNT:
        raise MeasureError(f"{name}: {len(values)} period means, need at least {SMALLEST_COUNT}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: period mean not finite")
    return values


def snr(off, on, period=PERIOD_S, tau=FILTER_TAU_S):
    """SNR after the output filter from paired carrier-off and carrier-on period means.

    The off and on runs share one noise realisation, so the mean change and its
    error come from the paired differences.
    """
    off = _sequence(off, "carrier-off")
    on = _sequence(on, "carrier-on")
    if len(off) != len(on):
        raise MeasureError(f"{len(off)} carrier-off and {len(on)} carrier-on periods do not pair")
    count = len(off)

    # Fail on a falling output, because det_out rises with the carrier and a
    # fall means exchanged runs or no detection at all.
    difference = on - off
    change = float(difference.mean())
    if not change > 0:
        raise MeasureError(f"det_raw changes by {1e3 * change:.4g} mV with the carrier; "
                           "it must rise (runs exchanged, or no detection)")

    # Divide the variance by the filter's closed-form factor instead of filtering
    # the sequence, because the filtered output stays correlated over about four
    # periods and needs a dozen to settle, which would leave a quarter of the
    # degrees of freedom. The lag-1 and lag-2 autocorrelations check independence.
    variance = float(np.var(off, ddof=1))
    if variance == 0:
        raise MeasureError("carrier-off means do not vary, so the noise is missing")
    factor = filter_factor(period, tau)
    filtered = variance / factor
    ratio = change ** 2 / filtered

    # Combine the errors of the change and of the variance
    change_error = float(np.std(difference, ddof=1)) / math.sqrt(count)
    variance_error = math.sqrt(2.0 / (count - 1))
    relative = math.hypot(2.0 * change_error / change, variance_error)

    return Snr(
        snr_db=10.0 * math.log10(ratio),
        uncertainty_db=10.0 / math.log(10.0) * relative,
        change_v=change,
        change_error_v=change_error,
        sigma_off_v=math.sqrt(variance),
        variance_error=variance_error,
        filtered_variance_v2=filtered,
        filter_factor=factor,
        lag1=autocorrelation(off, 1),
        lag2=autocorrelation(off, 2),
        periods=count,
    )


def run_means(path, vdd, start=MEASURE_START_S, period=PERIOD_S):
    """det_raw means over every whole quench period of a sensitivity run from start."""
    wave = load_wrdata(path, [RAW, GATE])
    time = wave["time"]

    # Check the schedule against the first quench
    edges = rising_edges(time, wave[GATE], vdd / 2)
    if len(edges) == 0 or not FIRST_QUENCH_S[0] <= edges[0] <= FIRST_QUENCH_S[1]:
        raise MeasureError(f"{path}: first quench outside {FIRST_QUENCH_S[0] * 1e6:g} to "
                           f"{FIRST_QUENCH_S[1] * 1e6:g} us")

    # Count the measured periods and their quenches
    count = int(math.floor((time[-1] - start) / period + 1e-6))
    if count < SMALLEST_COUNT:
        raise MeasureError(f"{path}: {max(count, 0)} whole periods after {start * 1e6:g} us, "
                           f"need at least {SMALLEST_COUNT}")
    stop = start + count * period
    quenches = np.count_nonzero((edges >= start) & (edges < stop))
    if quenches != count:
        raise MeasureError(f"{path}: {quenches} quenches in {count} measured periods")

    return period_means(time, wave[RAW], start, period, count)
