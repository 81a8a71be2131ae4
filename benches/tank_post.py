#!/usr/bin/env python3
"""Tank bench figures: resonance of every bank code and the code nearest 2.44 GHz."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from pirquench.measure import MeasureError  # noqa: E402
from pirquench.tank import CODES, choose_code, largest_step, read_peak  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        for tank in (1, 2):
            resonances = [read_peak(os.path.join(folder, f"tank{tank}_code_{code}"))
                          for code in CODES]
            for code, frequency in zip(CODES, resonances):
                print(f"tank{tank}_code{code}_ghz = {frequency / 1e9:.5f}")
            print(f"tank{tank}_step_pct = {100 * largest_step(resonances):.3f}")
            print(f"tank{tank}_code = {choose_code(resonances)}")
    except (OSError, ValueError) as error:
        print(f"tank_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
