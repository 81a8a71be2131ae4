#!/usr/bin/env python3
"""Coupled bench figures from coupled.txt"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from pirquench.growth import coupled_figures, read_coupled, solo_figures  # noqa: E402
from pirquench.measure import MeasureError  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        print(f"coupled: reading {os.path.join(folder, 'coupled.txt')}", file=sys.stderr)
        wave = read_coupled(os.path.join(folder, "coupled.txt"))
    except (KeyError, ValueError) as error:
        print(f"coupled_post: {error}", file=sys.stderr)
        return 1
    print("coupled: -60 dBm, last quench period")

    # print each part on its own, so one failure does not hide the other
    status = 0
    for title, part in (("both stages quenched", coupled_figures),
                        ("stage 2 held off", solo_figures)):
        print(f"coupled: {title}", file=sys.stderr)
        try:
            figures = part(wave, vdd)
        except MeasureError as error:
            print(f"coupled_post: {title}: {error}", file=sys.stderr)
            status = 1
            continue
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
