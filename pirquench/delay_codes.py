"""Delay line code span"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

CODES = 16
SUPPLY_COLUMNS = ("delay_1v62_ns", "delay_1v98_ns")


class DelayTableError(ValueError):
    pass


@dataclass(frozen=True)
class Span:
    code: int
    delay_ns: float
    spare_codes: int
    outside: bool


@dataclass(frozen=True)
class Pull:
    half_steps: float
    half_steps_code: int
    pull_ns: float
    pull_code: int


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


def read_delay_columns(path, columns):
    rows = _rows(path, ["code", *columns])

    # take one row per code
    table = {column: {} for column in columns}
    seen = set()
    for number, row in enumerate(rows, start=2):
        where = f"{path}:{number}"
        try:
            code = int(row["code"])
        except ValueError:
            raise DelayTableError(f"{where}: code {row['code']!r} is not a number") from None
        if not 0 <= code < CODES or code in seen:
            raise DelayTableError(f"{where}: code {code} out of range or repeated")
        seen.add(code)
        for column in columns:
            table[column][code] = _delay(row[column], f"{where} {column}")

    # demand every code
    missing = [code for code in range(CODES) if code not in seen]
    if missing:
        raise DelayTableError(f"{path}: no delay for codes {missing}")
    return {column: [table[column][code] for code in range(CODES)] for column in columns}


def read_delays(path):
    return read_delay_columns(path, ["delay_ns"])["delay_ns"]


def read_best_delay(path, corner):
    if not corner:
        raise DelayTableError("no corner name given")
    rows = [row for row in _rows(path, ["corner", "best_delay_ns"]) if row["corner"] == corner]
    if len(rows) != 1:
        raise DelayTableError(f"{path}: {len(rows)} rows for corner {corner}, expected 1")
    return _delay(rows[0]["best_delay_ns"], f"{path}: best delay of {corner}")


def _check_rising(delays):
    if len(delays) != CODES:
        raise DelayTableError(f"{len(delays)} delays, expected {CODES}")
    for code in range(1, CODES):
        if not delays[code] > delays[code - 1]:
            raise DelayTableError(
                f"delay falls or stalls from code {code - 1} ({delays[code - 1]:.3f} ns) "
                f"to code {code} ({delays[code]:.3f} ns)"
            )


def code_span(delays, target_ns):
    _check_rising(delays)
    if not math.isfinite(target_ns) or target_ns <= 0:
        raise DelayTableError(f"target {target_ns} is not a delay")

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


def code_steps(delays):
    """The smaller of each code's steps to its neighbours, one step at the ends."""
    _check_rising(delays)
    gaps = [delays[code + 1] - delays[code] for code in range(CODES - 1)]
    return [min(gaps[max(code - 1, 0)], gaps[min(code, CODES - 2)]) for code in range(CODES)]


def supply_pull(delays, low, high):
    """Pull of every code from the low to the high supply, against half the step at its own supply."""
    steps = code_steps(delays)
    for name, column in (("low", low), ("high", high)):
        if len(column) != CODES:
            raise DelayTableError(f"{len(column)} delays at the {name} supply, expected {CODES}")
    pulls = [high[code] - low[code] for code in range(CODES)]

    # take the worst code by each measure
    ratios = [abs(pulls[code]) / (steps[code] / 2) for code in range(CODES)]
    ratio_code = max(range(CODES), key=lambda code: ratios[code])
    pull_code = max(range(CODES), key=lambda code: abs(pulls[code]))
    return Pull(ratios[ratio_code], ratio_code, abs(pulls[pull_code]), pull_code)


def pull_for_run(delays_path):
    table = read_delay_columns(delays_path, ["delay_ns", *SUPPLY_COLUMNS])
    low, high = (table[column] for column in SUPPLY_COLUMNS)
    return table, supply_pull(table["delay_ns"], low, high)
