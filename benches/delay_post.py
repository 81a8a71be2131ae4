"""Delay bench figures"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pirquench.codes import CORNERS
from pirquench.delay_codes import DelayTableError, pull_for_run, span_for_run


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not run_dir:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # A crossing uses the recorded codes of its process corner
    if corner not in CORNERS and "SIGNOFF_CORNER_INDEX" in os.environ:
        try:
            corner = CORNERS[int(os.environ["SIGNOFF_CORNER_INDEX"])]
        except (ValueError, IndexError):
            print(f"error: corner_index {os.environ['SIGNOFF_CORNER_INDEX']!r} names no trim corner",
                  file=sys.stderr)
            return 1

    # read the run's delays, the recorded best delay and the supply pull
    delays_path = Path(run_dir) / "delays.csv"
    try:
        delays, best, span = span_for_run(delays_path, ROOT / "trim" / "codes.csv", corner)
        table, pull = pull_for_run(delays_path)
    except DelayTableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"codes 0 to 15 run from {delays[0]:.3f} to {delays[-1]:.3f} ns; best delay at {corner} is {best:.3f} ns", file=sys.stderr)
    if span.outside:
        print(f"warning: best delay {best:.3f} ns lies outside the range of the codes", file=sys.stderr)
    low, high = table["delay_1v62_ns"], table["delay_1v98_ns"]
    print(f"supply pull: {pull.half_steps:.3f} half steps at code {pull.half_steps_code}; "
          f"largest {high[pull.pull_code] - low[pull.pull_code]:+.3f} ns from 1.62 to 1.98 V at code {pull.pull_code}", file=sys.stderr)

    # print the figures
    print(f"spare_codes = {span.spare_codes}")
    print(f"delay_ns = {span.delay_ns:.4f}")
    print(f"pull_half_steps = {pull.half_steps:.4f}")
    print(f"pull_ns = {pull.pull_ns:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
