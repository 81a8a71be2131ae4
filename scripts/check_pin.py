#!/usr/bin/env python3
"""Check the input power given to make sim."""

import math
import sys

LARGEST_DBM = -10.0


def main(argv):
    if len(argv) != 2:
        print("usage: check_pin.py DBM", file=sys.stderr)
        return 2
    try:
        power = float(argv[1])
    except ValueError:
        power = math.nan
    if not math.isfinite(power):
        print(f"error: PIN must be a number in dBm, got '{argv[1]}'", file=sys.stderr)
        return 2
    if power > LARGEST_DBM:
        print(f"error: PIN {power:g} dBm is above the largest input, {LARGEST_DBM:g} dBm",
              file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
