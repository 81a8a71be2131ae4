"""Delay bench figures"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pirquench.delay_codes import DelayTableError, span_for_run


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not run_dir:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # read the run's delays and the recorded best delay
    try:
        delays, best, span = span_for_run(Path(run_dir) / "delays.csv", ROOT / "trim" / "codes.csv", corner)
    except DelayTableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"codes 0 to 15 run from {delays[0]:.3f} to {delays[-1]:.3f} ns; best delay at {corner} is {best:.3f} ns", file=sys.stderr)
    if span.outside:
        print(f"warning: best delay {best:.3f} ns lies outside the range of the codes", file=sys.stderr)

    # print the figures
    print(f"spare_codes = {span.spare_codes}")
    print(f"delay_ns = {span.delay_ns:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
