"""Delay line code span"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

CODES = 16


class DelayTableError(ValueError):
    pass


@dataclass(frozen=True)
class Span:
    code: int
    delay_ns: float
    spare_codes: int
    outside: bool


def _rows(path, required):
    path = Path(path)
    if not path.is_file():
        raise DelayTableError(f"{path}: file not found")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in required):
            raise DelayTableError(f"{path}: needs columns {', '.join(required)}")
        rows = list(reader)
    for number, row in enumerate(rows, start=2):
        if None in row or any(row[name] is None for name in reader.fieldnames):
            raise DelayTableError(f"{path}:{number}: wrong number of fields")
    return rows


def _delay(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DelayTableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise DelayTableError(f"{where}: {text!r} is not a measured delay")
    return value


def read_delays(path):
    rows = _rows(path, ["code", "delay_ns"])

    # take one delay per code
    delays = {}
    for number, row in enumerate(rows, start=2):
        where = f"{path}:{number}"
        try:
            code = int(row["code"])
        except ValueError:
            raise DelayTableError(f"{where}: code {row['code']!r} is not a number") from None
        if not 0 <= code < CODES or code in delays:
            raise DelayTableError(f"{where}: code {code} out of range or repeated")
        delays[code] = _delay(row["delay_ns"], where)

    # demand every code
    missing = [code for code in range(CODES) if code not in delays]
    if missing:
        raise DelayTableError(f"{path}: no delay for codes {missing}")
    return [delays[code] for code in range(CODES)]


def read_best_delay(path, corner):
    if not corner:
        raise DelayTableError("no corner name given")
    rows = [row for row in _rows(path, ["corner", "best_delay_ns"]) if row["corner"] == corner]
    if len(rows) != 1:
        raise DelayTableError(f"{path}: {len(rows)} rows for corner {corner}, expected 1")
    return _delay(rows[0]["best_delay_ns"], f"{path}: best delay of {corner}")


def code_span(delays, target_ns):
    if len(delays) != CODES:
        raise DelayTableError(f"{len(delays)} delays, expected {CODES}")
    if not math.isfinite(target_ns) or target_ns <= 0:
        raise DelayTableError(f"target {target_ns} is not a delay")

    # refuse a line that does not rise with code
    for code in range(1, CODES):
        if not delays[code] > delays[code - 1]:
            raise DelayTableError(
                f"delay falls or stalls from code {code - 1} ({delays[code - 1]:.3f} ns) "
                f"to code {code} ({delays[code]:.3f} ns)"
            )

    # pick the nearest code, and on a tie the one with fewer codes to spare
    # Distances are rounded to 1 fs so that a target exactly between two codes
    # ties in spite of floating-point error.
    def spare(code):
        return min(code, CODES - 1 - code)

    code = min(range(CODES), key=lambda code: (round(abs(delays[code] - target_ns), 6), spare(code)))

    # flag a target beyond half an end step
    low_edge = delays[0] - (delays[1] - delays[0]) / 2
    high_edge = delays[-1] + (delays[-1] - delays[-2]) / 2
    outside = not low_edge <= target_ns <= high_edge
    return Span(code, delays[code], spare(code), outside)


def span_for_run(delays_path, codes_path, corner):
    delays = read_delays(delays_path)
    best = read_best_delay(codes_path, corner)
    return delays, best, code_span(delays, best)
