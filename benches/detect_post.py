#!/usr/bin/env python3
"""Detect bench figures from detect.txt."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from pirquench.measure import (MeasureError, post_main, load_wrdata, log_slope, on_phases,  # noqa: E402
                               peak_in_phases, period_means, rising_edges)

# Carrier schedule of benches/detect.spi
PERIOD = 100e-9
OFF_START, LOW_START, HIGH_START = 0.47e-6, 0.97e-6, 1.47e-6
SLOPE_LOW_START, SLOPE_HIGH_START = 0.47e-6, 0.97e-6
PERIODS = 5
LOW_DBM, HIGH_DBM = -60.0, -40.0
FIRST_QUENCH = (0.2e-6, 0.32e-6)

RAW = "v(xdut.xanalog.det_raw)"
STAGE1 = "v(xdut.xanalog.out1p)-v(xdut.xanalog.out1n)"
STAGE2 = "v(xdut.xanalog.out2p)-v(xdut.xanalog.out2n)"
GATE = "v(xdut.q1)"


def slope_figures(path, vdd):
    """Slope and swing of a run that starts at -60 dBm, with no carrier-off section."""
    wave = load_wrdata(path, [RAW, STAGE1, STAGE2, GATE])
    time = wave["time"]
    edges = rising_edges(time, wave[GATE], vdd / 2)
    if len(edges) == 0 or not FIRST_QUENCH[0] <= edges[0] <= FIRST_QUENCH[1]:
        raise MeasureError("first quench outside the bench schedule")
    low, high = [float(period_means(time, wave[RAW], start, PERIOD, PERIODS).mean())
                 for start in (SLOPE_LOW_START, SLOPE_HIGH_START)]
    phases = on_phases(time, wave[GATE], vdd / 2, SLOPE_LOW_START, SLOPE_HIGH_START)
    swing = min(peak_in_phases(time, wave[STAGE1], phases).min(),
                peak_in_phases(time, wave[STAGE2], phases).min())
    return {
        "level_60_v": low,
        "level_40_v": high,
        "slope_mv_db": 1e3 * log_slope(low, high, LOW_DBM, HIGH_DBM),
        "swing_mv": 1e3 * swing,
    }


def figures(path, vdd, short=False):
    """Contrast, slope and swing; short runs end after the -60 dBm section."""
    wave = load_wrdata(path, [RAW, STAGE1, STAGE2, GATE])
    time = wave["time"]

    # check the schedule against the first quench
    edges = rising_edges(time, wave[GATE], vdd / 2)
    if len(edges) == 0 or not FIRST_QUENCH[0] <= edges[0] <= FIRST_QUENCH[1]:
        raise MeasureError("first quench outside the bench schedule")

    # average det_raw over whole periods of each section
    starts = (OFF_START, LOW_START) if short else (OFF_START, LOW_START, HIGH_START)
    levels = [float(period_means(time, wave[RAW], start, PERIOD, PERIODS).mean())
              for start in starts]

    # peak of each stage in every -60 dBm on-phase
    phases = on_phases(time, wave[GATE], vdd / 2, LOW_START, HIGH_START)
    swing1 = peak_in_phases(time, wave[STAGE1], phases).min()
    swing2 = peak_in_phases(time, wave[STAGE2], phases).min()

    result = {
        "level_off_v": levels[0],
        "level_60_v": levels[1],
        "contrast_mv": 1e3 * (levels[1] - levels[0]),
        "swing1_mv": 1e3 * swing1,
        "swing2_mv": 1e3 * swing2,
        "swing_mv": 1e3 * min(swing1, swing2),
    }
    if not short:
        result["level_40_v"] = levels[2]
        result["slope_mv_db"] = 1e3 * log_slope(levels[1], levels[2], LOW_DBM, HIGH_DBM)
    return result


if __name__ == "__main__":
    short = "--short" in sys.argv[1:]
    if "--slope" in sys.argv[1:]:
        measure = slope_figures
    else:
        def measure(path, vdd):
            return figures(path, vdd, short)
    sys.exit(post_main("detect", "detect.txt", measure,
                       "device noise absent in transient, input and tank-2 noise sources "
                       "sized by .noise"))
