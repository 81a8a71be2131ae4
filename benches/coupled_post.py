#!/usr/bin/env python3
"""Coupled bench figures from coupled.txt"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from pirquench.growth import coupled_figures  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(f"coupled: reading {os.path.join(folder, 'coupled.txt')}", file=sys.stderr)
        figures = coupled_figures(os.path.join(folder, "coupled.txt"), vdd)
    except (KeyError, ValueError) as error:
        print(f"coupled_post: {error}", file=sys.stderr)
        return 1
    print("coupled: schematic, -60 dBm, last quench period, stage1_400mv_ns with stage 2 held off")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
