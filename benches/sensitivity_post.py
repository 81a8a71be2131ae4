#!/usr/bin/env python3
"""Sensitivity bench period means from sensitivity.txt."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from pirquench.snr import NOTE, autocorrelation, run_means  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        means = run_means(os.path.join(folder, "sensitivity.txt"), vdd)
        lags = [autocorrelation(means, lag) for lag in (1, 2)]
    except (KeyError, ValueError) as error:
        print(f"sensitivity_post: {error}", file=sys.stderr)
        return 1

    # Print every period mean, then the run's summary
    print(f"sensitivity: {NOTE}")
    for mean in means:
        print(f"period_mean_v = {mean:.9g}")
    print(f"periods = {len(means)}")
    print(f"mean_v = {means.mean():.9g}")
    print(f"sigma_mv = {1e3 * np.std(means, ddof=1):.6g}")
    print(f"lag1 = {lags[0]:.4f}")
    print(f"lag2 = {lags[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
