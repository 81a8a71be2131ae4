#!/usr/bin/env python3
"""Plot det_out and both tank envelopes of an rx run."""

import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pirquench.measure import MeasureError, load_wrdata  # noqa: E402

OUT = "v(det_out)"
STAGE1 = "v(xdut.xanalog.out1p)-v(xdut.xanalog.out1n)"
STAGE2 = "v(xdut.xanalog.out2p)-v(xdut.xanalog.out2n)"
CYCLE = 1 / 2.44e9


def envelope(time, value, window=2 * CYCLE):
    """Largest magnitude in each window of two carrier cycles."""
    edges = np.arange(time[0], time[-1], window)
    index = np.searchsorted(time, edges)
    peaks = np.maximum.reduceat(np.abs(value), index[index < len(value)])
    return edges[:len(peaks)] + window / 2, peaks


def main(argv):
    if len(argv) != 3:
        print("usage: plot_rx.py RUN_FOLDER PNG", file=sys.stderr)
        return 2
    found = sorted(glob.glob(os.path.join(argv[1], "spec", "rx", "*", "rx.txt")))
    if len(found) != 1:
        print(f"error: expected one rx.txt under {argv[1]}, found {len(found)}", file=sys.stderr)
        return 1
    try:
        wave = load_wrdata(found[0], [OUT, STAGE1, STAGE2])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    time = wave["time"]

    # draw the filtered output over both envelopes
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    top.plot(1e6 * time, wave[OUT], color="black")
    top.set_ylabel("det_out (V)")
    for name, label in ((STAGE1, "stage 1"), (STAGE2, "stage 2")):
        centres, peaks = envelope(time, wave[name])
        bottom.plot(1e6 * centres, peaks, label=label, linewidth=0.6)
    bottom.set_ylabel("differential peak (V)")
    bottom.set_xlabel("time after start (us)")
    bottom.legend(loc="upper right")
    top.set_title(os.path.basename(os.path.dirname(found[0])))
    figure.tight_layout()
    figure.savefig(argv[2], dpi=100)
    print(f"plot_rx: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
