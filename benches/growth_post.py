#!/usr/bin/env python3
"""Growth bench figures from growth.txt"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from pirquench.growth import growth_figures  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(f"growth: reading {os.path.join(folder, 'growth.txt')}", file=sys.stderr)
        figures, problems = growth_figures(os.path.join(folder, "growth.txt"), vdd)
    except (KeyError, ValueError) as error:
        print(f"growth_post: {error}", file=sys.stderr)
        return 1

    # print what was read, then what was not
    print("growth: stage 2 held off, -60 dBm, last quench period")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"growth_post: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
