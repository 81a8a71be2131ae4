#!/usr/bin/env python3
"""Rx bench figures from rx.txt."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from pirquench.measure import (MeasureError, post_main, final_value, load_wrdata, period_means,  # noqa: E402
                               rising_edges, settling_time)

PERIOD = 100e-9
POWER_PERIODS = 10

ENABLE = "v(en)"
OUT = "v(det_out)"
GATE = "v(xdut.q1)"
SUPPLY = "i(vdd)"


def figures(path, vdd):
    wave = load_wrdata(path, [ENABLE, OUT, GATE, SUPPLY])
    time = wave["time"]

    # enable edge
    enables = rising_edges(time, wave[ENABLE], vdd / 2)
    if len(enables) != 1:
        raise MeasureError(f"expected one enable edge, found {len(enables)}")
    enable = enables[0]

    # quench grid from the first q1 edge
    edges = rising_edges(time, wave[GATE], vdd / 2)
    if len(edges) < POWER_PERIODS + 1:
        raise MeasureError(f"only {len(edges)} quench periods in the run")
    first = edges[0]
    before = int((first - enable) // PERIOD)
    start = first - before * PERIOD
    count = int((time[-1] - start) // PERIOD)

    # settle against the rise over the level before the first quench
    means = period_means(time, wave[OUT], start, PERIOD, count)
    centres = start + (np.arange(count) + 0.5) * PERIOD
    reference = means[before - 1] if before >= 1 else means[0]
    final = final_value(means[before:])
    settled = settling_time(means, centres, final, reference)

    # supply power over the last whole periods
    power_start = start + (count - POWER_PERIODS) * PERIOD
    current = -period_means(time, wave[SUPPLY], power_start, PERIOD, POWER_PERIODS).mean()

    return {
        "first_quench_us": 1e6 * (first - enable),
        "det_rise_mv": 1e3 * (final - reference),
        "det_final_v": final,
        "wakeup_us": 1e6 * (settled - enable),
        "idd_ma": 1e3 * current,
        "power_mw": 1e3 * current * vdd,
    }


if __name__ == "__main__":
    sys.exit(post_main("rx", "rx.txt", figures,
                       "no input noise sources"))
