#!/usr/bin/env python3
"""Growth bench figures from growth.txt"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from pirquench.growth import WINDOW_DB, growth_figures  # noqa: E402
from pirquench.measure import MeasureError  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(f"growth: reading {os.path.join(folder, 'growth.txt')}", file=sys.stderr)
        figures, window = growth_figures(os.path.join(folder, "growth.txt"), vdd)
    except (KeyError, ValueError) as error:
        print(f"growth_post: {error}", file=sys.stderr)
        return 1

    # print the figures
    print("growth: schematic, stage 2 held off, -60 dBm, last quench period")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # report the phase window
    if window is None:
        print(f"growth_post: no code has a stage-1 gain within {WINDOW_DB[0]} to {WINDOW_DB[1]} dB",
              file=sys.stderr)
        return 1
    print(f"window_first_code = {window[0]}")
    print(f"window_last_code = {window[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
