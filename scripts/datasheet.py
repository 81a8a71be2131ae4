#!/usr/bin/env python3
"""pirquench datasheet"""

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "scripts/datasheet.py"
OUTPUT = "doc/datasheet.md"
RESPONSE_PLOT = "doc/log_response.png"
SNR_PLOT = "doc/model_snr.png"
IMAGES = ("doc/rx_ss_1v62_m40.png", "doc/contrast_sweep.png", "doc/pq_core_layout.png")
CONFIGS = {"pirquench": "signoff/pirquench.toml", "core": "signoff/core.toml"}

SOURCES = {
    "model": "model",
    "agree": "model against transistors (extracted core)",
    "rx": "transistors, extracted core",
    "detect": "transistors, extracted core",
    "detect_short": "transistors, extracted core",
    "detect_slope": "transistors, extracted core",
    "tail_edge": "transistors, extracted core",
    "powerdown": "transistors, extracted core",
    "startup": "transistors, extracted core",
    "core_alone": "transistors, extracted core",
    "delay": "transistors, schematic (pq_delay and kit gates)",
    "sequencer": "RTL in Icarus",
    "flow": "routed sequencer (stock OpenROAD flow)",
}

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
LEVELS = ("level_off_v", "level_60_v", "level_40_v")
DETECT_FIGURES = LEVELS + ("contrast_mv", "slope_mv_db")
RESPONSE_COLUMNS = ["power_dbm", "level_v", "snr_db"]
MODEL_COLUMNS = ["delay_code", "delay_ns", "gain1_db", "contrast_mv", "slope_mv_db", "sensitivity_dbm"]
CODE_COLUMNS = ["corner", "tank1_code", "tank2_code", "delay_code", "best_delay_ns"]
SNR_DB = 10.0


class DatasheetError(RuntimeError):
    pass


class Row:
    def __init__(self, entry, own):
        self.name = entry["name"]
        self.about = entry.get("about", "")
        self.figure = entry["figure"]
        self.bench = self.figure.rpartition(".")[0]
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        self.unit = entry.get("unit", "")
        self.stretch = entry.get("stretch", False)
        self.corners = entry.get("corners", [])
        self.own = own
        self.without_corners = False

    @property
    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {number(self.minimum)}")
        if self.maximum is not None:
            parts.append(f"at most {number(self.maximum)}")
        return ", ".join(parts) or "none"


def number(value):
    text = f"{value:.3g}"
    if "e" in text and abs(value) >= 1:
        text = f"{value:.0f}"
    return "0" if text in ("-0", "0") else text


def signed(value):
    text = number(value)
    return text if text.startswith("-") or text == "0" else "+" + text


def margin(row, value):
    """Distance from the nearest limit in the row's unit, positive when met."""
    distances = []
    if row.minimum is not None:
        distances.append(value - row.minimum)
    if row.maximum is not None:
        distances.append(row.maximum - value)
    if not distances:
        return None
    return min(distances)


def worst(row, values):
    """The (where, value) with the least margin."""
    if not values:
        raise DatasheetError(f"row {row.name} has no values")
    if margin(row, values[0][1]) is None:
        return values[0]
    return min(values, key=lambda pair: margin(row, pair[1]))


def source(row):
    if row.bench not in SOURCES:
        raise DatasheetError(f"row {row.name}: no source is known for bench {row.bench!r}; "
                             f"add it to SOURCES in {GENERATOR}")
    return SOURCES[row.bench]


def corner_of(where, corners):
    corner = where.split()[0] if where.split() else ""
    if corner not in corners:
        raise DatasheetError(f"'{where}' names no corner of the configuration")
    return corner


def short_names(corners):
    """tt, ss and ff where the process alone tells the corners apart."""
    heads = [name.split("_")[0] for name in corners]
    if len(set(heads)) == len(heads):
        return dict(zip(corners, heads))
    return {name: name for name in corners}


def read_text(root, path):
    full = os.path.join(root, path)
    if not os.path.isfile(full):
        raise DatasheetError(f"{path} is missing")
    with open(full, encoding="utf-8") as handle:
        return handle.read()


def load_config(root, path):
    """Corners and rows of a configuration, the included limits first."""
    try:
        own = tomllib.loads(read_text(root, path))
        limits = tomllib.loads(read_text(root, own["include"])) if "include" in own else {}
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    try:
        corners = {entry["name"]: entry for entry in limits.get("corner", []) + own.get("corner", [])}
        rows = [Row(entry, False) for entry in limits.get("spec", [])]
        rows += [Row(entry, bool(limits)) for entry in own.get("spec", [])]
        for entry in corners.values():
            float(entry["vdd"]), float(entry["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: a corner or row lacks {error}") from None
    if not corners or not rows:
        raise DatasheetError(f"{path} has no corners or no rows")

    # Name no corner for a bench that simulates none
    without_corners = {entry["name"] for entry in own.get("bench", []) if "no_corners" in entry}
    for row in rows:
        row.without_corners = row.bench in without_corners
    return corners, rows


def read_values(path, rows, corners):
    """{row name: [(where, value)]} and the netlist words of a run's values.csv."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing; a whole signoff run writes it")
    known = {row.name: row for row in rows}
    values, netlists = {}, set()
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: the columns must be {','.join(VALUE_COLUMNS)}")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{path}:{line}: {len(fields)} fields, not {len(VALUE_COLUMNS)}")
            name, where, text, unit, netlist = fields
            if name not in known:
                raise DatasheetError(f"{path}:{line}: row {name!r} is not in the configuration")
            if unit != known[name].unit:
                raise DatasheetError(f"{path}:{line}: unit {unit!r}, the configuration says "
                                     f"{known[name].unit!r}")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{line}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: {text} is not a finite number")
            corner_of(where, corners)
            values.setdefault(name, []).append((where, value))
            netlists.add(netlist)
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values, netlists


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path, rows):
    """{row name: (worst, status)} from a run's table.md."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing; a whole signoff run writes it")
    with open(path, encoding="utf-8") as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 2 or lines[0].strip() != TABLE_HEADER:
        raise DatasheetError(f"{path}: the table must begin with {TABLE_HEADER}")
    titles = {}
    for row in rows:
        titles.setdefault(row.about or row.name, []).append(row)
    found = {}
    for line in lines[2:]:
        cells = split_cells(line)
        if cells is None or len(cells) != 8:
            raise DatasheetError(f"{path}: garbled line {line!r}")
        title, _, text, _, _, _, _, status = cells
        if title not in titles or len(titles[title]) != 1:
            raise DatasheetError(f"{path}: row {title!r} is not one row of the configuration")
        row = titles[title][0]
        if row.name in found:
            raise DatasheetError(f"{path}: row {title!r} given twice")
        if not STATUS.fullmatch(status):
            raise DatasheetError(f"{path}: row {row.name} has an unknown status {status!r}")
        try:
            figure = float(text) if text else None
        except ValueError:
            raise DatasheetError(f"{path}: row {row.name} has a worst of {text!r}") from None
        found[row.name] = (figure, status)
    missing = [row.name for row in rows if row.name not in found]
    if missing:
        raise DatasheetError(f"{path} lacks the rows {', '.join(missing)}")
    return found


def read_report(path, expected):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing; a whole signoff run writes it")
    with open(path, "rb") as handle:
        data = handle.read()
    try:
        report = json.loads(data)
        verdict, name, checks = report["verdict"], report["name"], report["checks"]
        statuses = {check: result["status"] for check, result in checks.items()}
        items = checks.get("spec", {}).get("items", [])
        pending = {item["name"]: item["pending"] for item in items if "pending" in item}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path} is garbled: {error!r}") from None
    if name != expected:
        raise DatasheetError(f"{path} is the report of {name!r}, not of {expected!r}")
    if verdict not in ("PASS", "OPEN", "FAIL") or report.get("not_run"):
        raise DatasheetError(f"{path}: verdict {verdict} with checks left out "
                             f"({report.get('not_run')}); the datasheet needs a whole run")
    return {"verdict": verdict, "name": name, "version": report.get("version", ""),
            "checks": statuses, "pending": pending, "sha256": hashlib.sha256(data).hexdigest()}


def run_folder(spec, bench, corner):
    """The bench's run folder at a corner, with or without conditions in its name."""
    folder = os.path.join(spec, bench)
    if os.path.isdir(os.path.join(folder, corner)):
        return os.path.join(folder, corner)
    found = sorted(name for name in os.listdir(folder) if name.startswith(corner + "_")) \
        if os.path.isdir(folder) else []
    if len(found) != 1:
        raise DatasheetError(f"{folder} holds {len(found)} run folders for {corner}, not one")
    return os.path.join(folder, found[0])


def read_levels(path):
    """Detector levels, contrast and slope that the detect bench's post script printed."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    with open(path, encoding="utf-8") as handle:
        printed = re.findall(r"^(\w+) = (\S+)\s*$", handle.read(), re.M)
    levels = {}
    for name in DETECT_FIGURES:
        texts = [text for key, text in printed if key == name]
        if len(texts) != 1:
            raise DatasheetError(f"{path}: {name} printed {len(texts)} times, not once")
        try:
            levels[name] = float(texts[0])
        except ValueError:
            raise DatasheetError(f"{path}: {name} = {texts[0]} is not a number") from None
        if not math.isfinite(levels[name]):
            raise DatasheetError(f"{path}: {name} = {texts[0]} is not finite")
    return levels


def read_response(path):
    """Carrier-off level and (power, level, SNR) points of the model."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing; the model bench writes it")
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    head = re.fullmatch(r"#\s*level_off_v\s*=\s*(\S+)\s*", lines[0]) if lines else None
    if not head or len(lines) < 2 or lines[1].split(",") != RESPONSE_COLUMNS:
        raise DatasheetError(f"{path}: expected '# level_off_v=...' and then "
                             f"{','.join(RESPONSE_COLUMNS)}")
    try:
        off = float(head.group(1))
        points = [tuple(float(text) for text in line.split(",")) for line in lines[2:] if line.strip()]
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if any(len(point) != 3 for point in points):
        raise DatasheetError(f"{path}: a line without three numbers")
    if not all(math.isfinite(x) for point in points for x in (off, *point)):
        raise DatasheetError(f"{path}: a number that is not finite")
    powers = [point[0] for point in points]
    if len(points) < 2 or len(set(powers)) != len(powers):
        raise DatasheetError(f"{path}: needs two or more distinct input powers")
    return off, sorted(points)


def read_csv(path, columns):
    """{first column: {column: float}} from a table with '#' lines above its header."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="", encoding="utf-8") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != columns:
        raise DatasheetError(f"{path}: the columns must be {','.join(columns)}")
    table = {}
    for line in reader:
        try:
            key = line[columns[0]]
            entry = {name: float(line[name]) for name in columns[1:]}
            code = key if columns[0] == "corner" else int(key)
        except (TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        if code in table:
            raise DatasheetError(f"{path}: {code} given twice")
        table[code] = entry
    return table


def pending_rows(text):
    """Every row of signoff/pending, key to reason."""
    items = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"signoff/pending: {key} has no reason")
        items[key] = reason.strip()
    return items


def open_items(text):
    """Rows of signoff/pending under the project's own keys, which have no colon."""
    return {key: reason for key, reason in pending_rows(text).items() if ":" not in key}


def ports_table(readme):
    """The Ports section's table of the README."""
    section = re.search(r"^## Ports\n(.*?)(?=^## |\Z)", readme, re.M | re.S)
    lines = [line for line in section.group(1).splitlines() if line.startswith("|")] if section else []
    if len(lines) < 3 or split_cells(lines[0]) != ["Port", "Direction", "Level", "Notes"]:
        raise DatasheetError("README.md has no Ports table with Port, Direction, Level and Notes")
    return lines


def core_size(readme):
    found = re.search(r"The core is ([\d.]+) um by ([\d.]+) um \(([\d,]+) um2\)", readme)
    if not found:
        raise DatasheetError("README.md's Layout section gives no core size "
                             "('The core is W um by H um (A um2)')")
    return found.groups()


def summarise(row, values, worst_text, status, pending, corners, listed=()):
    """Figure, margin and status of one row for the results table.

    A row that the run meets but that signoff/pending lists under its own name,
    as an open item of the design, is written as unmet there.
    """
    labels = short_names(list(corners))
    if values:
        pick = worst(row, values)
        distance = margin(row, pick[1])
        if worst_text is None or (distance is not None and
                                  abs(margin(row, worst_text) - distance) > 1e-4 * max(1, abs(worst_text))):
            raise DatasheetError(f"row {row.name}: values.csv and table.md disagree on the worst "
                                 f"({pick[1]:.5g} against {worst_text}); are they from one run?")
        if distance is not None and (distance >= 0) != status.startswith("met"):
            raise DatasheetError(f"row {row.name}: table.md says '{status}' but values.csv gives "
                                 f"a margin of {distance:.5g}; are they from one run?")
        parts = []
        for corner in corners:
            here = [pair for pair in values if corner_of(pair[0], corners) == corner]
            if here:
                text = number(worst(row, here)[1])
                text += f" (worst of {len(here)})" * (len(here) > 1)
                parts.append((labels[corner], text))
        figure = ", ".join(f"{label} {text}" if len(parts) > 1 else text for label, text in parts)
        where = pick[0].split()
        sample = re.search(r"sample \d+", pick[0])
        place = labels[where[0]] + (f", {sample.group(0)}" if sample else "")
        margin_text = "none" if distance is None else signed(distance)
        if distance is not None and not row.without_corners:
            margin_text += f" ({place})"
    else:
        if worst_text is not None or not status.startswith("not measured"):
            raise DatasheetError(f"row {row.name}: table.md says '{status}' but values.csv has no value")
        figure, margin_text = "none", "none"
    if row.figure.rpartition(".")[2].startswith("sensitivity") and values:
        figure += ", .noise estimate"
    if status.startswith("met") and row.name in listed:
        word = f"unmet (signoff/pending, {row.name})"
    elif status.startswith("met"):
        word = "met"
    elif status.startswith("missed"):
        word = "unmet"
    elif status.startswith("measured"):
        word = "measured, no limit"
    else:
        word = "not built" if "not built" in pending.get(row.name, "") else "unmet, not measured"
    if row.stretch:
        word += " (stretch, gates nothing)"
    if row.name in pending:
        word += ", pending"
    return figure, margin_text, word


def results_table(rows, values, table, pending, corners, listed=()):
    lines = ["| Row | Limit | Figure | Margin | Unit | Source | Status |", "|---" * 7 + "|"]
    for row in rows:
        worst_text, status = table[row.name]
        figure, margin_text, word = summarise(row, values.get(row.name, []), worst_text, status,
                                              pending, corners, listed)
        title = f"{row.name}: {row.about}" if row.about else row.name
        lines.append(f"| {title} | {row.limit} | {figure} | {margin_text} | {row.unit} | "
                     f"{source(row)} | {word} |")
    return lines


def render_png(draw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.5))
    draw(axis)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    return buffer.getvalue()


def response_plot(corners, responses, levels):
    off_at = min(point[0] for _, points in responses.values() for point in points) - 6
    colours = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")

    def draw(axis):
        for corner, colour in zip(corners, colours):
            off, points = responses[corner]
            axis.plot([p[0] for p in points], [p[1] for p in points], "-", color=colour,
                      linewidth=1.2, label=f"{corner}, model")
            axis.plot([off_at], [off], "_", color=colour, markersize=14, markeredgewidth=1.5)
            level = levels[corner]
            axis.plot([off_at, -60, -40], [level["level_off_v"], level["level_60_v"], level["level_40_v"]],
                      "o", color=colour, markersize=5, label=f"{corner}, detect bench")
        ticks = [tick for tick in axis.get_xticks() if tick > off_at + 3]
        axis.set_xticks([off_at, *ticks], ["off", *(f"{tick:g}" for tick in ticks)])
        axis.set_xlim(off_at - 3, max(p[0] for _, points in responses.values() for p in points) + 2)
        axis.set_xlabel("input power (dBm)")
        axis.set_ylabel("detector level (V)")
        axis.set_title("Log response: model (lines, dash at carrier off), transistors (points)",
                       fontsize=8)
        axis.legend(fontsize=6, ncol=2)
        axis.grid(linewidth=0.3)

    return render_png(draw)


def snr_plot(corners, responses, limit):
    colours = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")

    def draw(axis):
        for corner, colour in zip(corners, colours):
            points = responses[corner][1]
            axis.plot([p[0] for p in points], [p[2] for p in points], "-", color=colour,
                      linewidth=1.2, label=corner)
        axis.axhline(SNR_DB, color="grey", linestyle=":", linewidth=0.8)
        if limit is not None:
            axis.axvline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.set_xlabel("input power (dBm)")
        axis.set_ylabel("SNR after the 400 kHz filter (dB)")
        axis.set_title("Model SNR, .noise estimate", fontsize=8)
        axis.legend(fontsize=7)
        axis.grid(linewidth=0.3)

    return render_png(draw)


def gather(root):
    """Read and check every input; nothing is written here."""
    spec = os.path.join(root, "build/signoff/pirquench/spec")
    corners, rows = load_config(root, CONFIGS["pirquench"])
    core_corners, core_rows = load_config(root, CONFIGS["core"])
    known = {row.name: row for row in rows}
    for name in ("wakeup_time", "sensitivity", "log_slope"):
        if name not in known:
            raise DatasheetError(f"{CONFIGS['pirquench']} has no row {name}")
    for row in rows + core_rows:
        source(row)

    # Read both runs
    print("datasheet: reading the pirquench and core runs under build/signoff", flush=True)
    data = {"corners": corners, "rows": rows, "core_corners": core_corners, "core_rows": core_rows}
    data["values"], data["netlists"] = read_values(os.path.join(spec, "values.csv"), rows, corners)
    data["table"] = read_table(os.path.join(spec, "table.md"), rows)
    data["report"] = read_report(os.path.join(root, "build/signoff/pirquench/report.json"), "pirquench")
    core_spec = os.path.join(root, "build/signoff/core/spec")
    data["core_values"], _ = read_values(os.path.join(core_spec, "values.csv"), core_rows, core_corners)
    data["core_table"] = read_table(os.path.join(core_spec, "table.md"), core_rows)
    data["core_report"] = read_report(os.path.join(root, "build/signoff/core/report.json"), "core")

    # Check every row before anything is drawn
    for row in rows:
        summarise(row, data["values"].get(row.name, []), *data["table"][row.name],
                  data["report"]["pending"], corners)
    for row in core_rows:
        summarise(row, data["core_values"].get(row.name, []), *data["core_table"][row.name],
                  data["core_report"]["pending"], core_corners)

    # Read the model and detect runs at each corner
    print("datasheet: reading the model and detect runs at each corner", flush=True)
    data["responses"], data["levels"] = {}, {}
    for corner in corners:
        folder = run_folder(spec, "model", corner)
        data["responses"][corner] = read_response(os.path.join(folder, "model_response.csv"))
        folder = run_folder(spec, "detect", corner)
        data["levels"][corner] = read_levels(os.path.join(folder, "post.log"))

    # Read the trim
    print("datasheet: reading trim/codes.csv and the model's sweeps", flush=True)
    codes = read_csv(os.path.join(root, "trim/codes.csv"), CODE_COLUMNS)
    if set(codes) != set(corners):
        raise DatasheetError(f"trim/codes.csv covers {sorted(codes)}, the run {sorted(corners)}")
    for corner, entry in codes.items():
        if any(entry[key] != int(entry[key]) for key in ("tank1_code", "tank2_code", "delay_code")):
            raise DatasheetError(f"trim/codes.csv: a code at {corner} is not an integer")
    data["codes"] = codes
    data["trim"] = {}
    for corner in corners:
        code = codes[corner]["delay_code"]
        folder = run_folder(spec, "model", corner)
        model = read_csv(os.path.join(folder, "model_sweep.csv"), MODEL_COLUMNS)
        if int(code) not in model:
            raise DatasheetError(f"delay code {int(code)} at {corner} is missing from the run's "
                                 "model_sweep.csv")
        data["trim"][corner] = (model[int(code)], data["levels"][corner])

    # Read the design's own open items
    data["pending_rows"] = pending_rows(read_text(root, "signoff/pending"))
    data["open_items"] = open_items(read_text(root, "signoff/pending"))

    # Read the README and check the pictures
    readme = read_text(root, "README.md")
    data["ports"] = ports_table(readme)
    data["size"] = core_size(readme)
    for image in IMAGES:
        if not os.path.isfile(os.path.join(root, image)):
            raise DatasheetError(f"{image} is missing")
    return data


def render(data):
    corners, rows, report = data["corners"], data["rows"], data["report"]
    known = {row.name: row for row in rows}
    vdds = [corner["vdd"] for corner in corners.values()]
    temps = [corner["temp"] for corner in corners.values()]
    wake = known["wakeup_time"]
    out = [
        f"<!-- Generated by {GENERATOR} from build/signoff/pirquench/spec/values.csv of the run "
        f"that ended SIGNOFF {report['verdict']}; do not edit. -->",
        "",
        "# pirquench datasheet",
        "",
        "pirquench is a SKY130 hard macro that wakes a sensor-node chip on a 2.44 GHz on-off-keyed "
        "signal at 100 kb/s. It is a two-stage super-regenerative receiver. A common-gate stage "
        "injects the antenna signal into stage 1, an LC oscillator whose tail turns on slowly in "
        "each 100 ns quench period. Stage 2, a matching oscillator weakly coupled to stage 1 through "
        "the tank transformer, is switched on while stage 1 is still growing, so it starts from an "
        "envelope that still carries the input. The time stage 2 needs to saturate falls with the "
        "logarithm of the input power, and a source-follower detector with a 400 kHz RC filter turns "
        "that time into a voltage on det_out.",
        "",
        f"The macro runs from {min(vdds):.2f} to {max(vdds):.2f} V and from {min(temps)} to "
        f"{max(temps)} C. The drawn core (pq_core) contains both oscillators with their tails, "
        "3-bit MIM tuning banks and cap_mim_m3_1 tank capacitors. The tank inductors, the "
        "inter-stage transformer and the input choke are lumped inductors outside the drawn core "
        "(3 nH a side for each tank with a Q of 10, coupled with k = 0.013, and a 12 nH choke). "
        "The figures below hold only with inductors that match them.",
        "",
        "## Ports",
        "",
        *data["ports"],
        "",
        "## Wake-up",
        "",
        "The macro is powered down while en is low. It then opens the ibias pin, so no current "
        "enters it, and your chip must hold clk_q low. When en rises, bias_en follows at once and "
        "the bias mirrors settle within 92 ns. en is synchronised to clk_q in two flops on its rising edges, and run "
        "rises on the next falling edge, so the first quench comes 0.2 to 0.3 us after en and q1 "
        "never carries a runt pulse. settle is high from en until the first quench and shorts the "
        "detector's filter resistor, so det_out moves from its power-down level to its idle level "
        "before quenching starts. rx_ready goes high once quenching runs. en going low clears the "
        "sequencer asynchronously.",
        "",
        "The wakeup_time row takes the time from en until det_out at -50 dBm stays within 5 % of its "
        "step from the power-down level to its final level, with every level a mean over whole "
        "quench periods and en 5 ns after a rising edge of clk_q, the worst phase.",
        "",
        "| Corner | Wake-up time (us) | Limit (us) |",
        "|---|---|---|",
    ]
    for where, value in data["values"].get(wake.name, []):
        out.append(f"| {corner_of(where, corners)} | {number(value)} | {wake.limit} |")
    if wake.name not in data["values"]:
        out.append(f"| none | not measured in this run | {wake.limit} |")
    out += [
        "",
        "![det_out and both tank envelopes from en](rx_ss_1v62_m40.png)",
        "",
        "The plot shows det_out and the differential peak of both tanks from en at ss_1v62_m40 and "
        "-50 dBm with 32 quench periods, on the extracted core. It was drawn by scripts/plot_rx.py "
        "from an rx bench run with these settings, the script that make sim also uses; this generator "
        "does not redraw it.",
        "",
        "## Trim",
        "",
        "Three static codes set each part. tank1_code[2:0] and tank2_code[2:0] tune the two MIM "
        "banks to 2.44 GHz, and delay_code[3:0] sets t_d, the delay from stage 1's tail to stage 2's. "
        "`make trim` sets them at each corner on the extracted core in these steps:",
        "",
        "1. The tank bench runs an .ac analysis of each tank at all eight bank codes, with the other "
        "tank present and its own pair at the critical tail current, and takes the code whose "
        "resonance lies nearest 2.44 GHz. The trim fails when a tank needs code 0 or 7.",
        "2. The noise bench sizes the detect bench's two noise sources, one at the input and one into "
        "tank 2, from .noise runs at the bias where each stage starts to regenerate.",
        "3. The model bench computes every delay code. The chosen code has the best model "
        "sensitivity among the codes whose model log slope still reaches 0.5 mV/dB half a step later, "
        "which covers the delay's mismatch spread. The detect bench then runs that code and two "
        "codes on each side on transistors, and the trim fails when the chosen code misses 10 mV of "
        "-60 dBm contrast or the 0.5 mV/dB slope there.",
        "",
        "The trim writes trim/codes.csv and the generated trim/codes.spice, with the sweeps in "
        "trim/model_CORNER.csv and trim/sweep_CORNER.csv. Every row of the sign-off run is taken at "
        "these codes. The recorded codes are those of an earlier transistor trim, whose detect sweep "
        "ran at a time step that had not converged and overstated the log response, so its figures "
        "are not given. Contrast, slope and model sensitivity below are the sign-off run's, at the "
        "recorded codes.",
        "",
        "| Corner | Tank 1 code | Tank 2 code | Delay code | t_d (ns) | Model sensitivity (dBm, "
        ".noise estimate) | -60 dBm contrast (mV) | Log slope (mV/dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        codes = data["codes"][corner]
        model, detect = data["trim"][corner]
        out.append(f"| {corner} | {codes['tank1_code']:.0f} | {codes['tank2_code']:.0f} | "
                   f"{codes['delay_code']:.0f} | {codes['best_delay_ns']:.2f} | "
                   f"{model['sensitivity_dbm']:.1f} | {detect['contrast_mv']:.1f} | "
                   f"{detect['slope_mv_db']:.2f} |")
    out += [
        "",
        "![Delay-code sweep](contrast_sweep.png)",
        "",
        "The sweep plot was drawn by `scripts/trim.py --plot` from the sign-off run's model bench "
        "(lines) and its detect bench at the recorded code (points).",
        "",
        "## Results",
        "",
        "Every row below comes from the sign-off run named at the end, at the recorded codes. The "
        "margin is the figure's distance from its limit in the row's unit, positive when the row is "
        "met, and is the worst over corners and mismatch samples (its corner in parentheses). "
        "Where a row holds mismatch samples, each corner shows its worst sample.",
        "",
    ]
    out += results_table([row for row in rows if not row.own], data["values"], data["table"],
                         report["pending"], corners, data["open_items"])
    own = [row for row in rows if row.own]
    if own:
        out += ["", "The project adds rows of its own, beyond the specification's.", ""]
        out += results_table(own, data["values"], data["table"], report["pending"], corners,
                             data["open_items"])
    out += ["", "The drawn core's own configuration holds pq_core alone to its row.", ""]
    out += results_table(data["core_rows"], data["core_values"], data["core_table"],
                         data["core_report"]["pending"], data["core_corners"])
    notes = []
    if any(row.stretch for row in rows):
        notes.append("Stretch rows are printed and gate nothing.")
    notes.append("The sensitivity, and every contrast and slope of the detect benches, is a .noise "
                 "estimate. Device noise is absent in ngspice transients, so the carrier-off level "
                 "of the detect benches rests on two seeded noise sources sized from .noise, which "
                 "are one noise realisation.")
    if "schematic" in data["netlists"]:
        notes.append("The sign-off tool's table marks these figures as taken on the schematic, "
                     "because every block but pq_core is a schematic. pq_core is extracted wherever "
                     "the Source column says so.")
    out += ["", " ".join(notes)]
    pending = {**report["pending"], **data["core_report"]["pending"]}
    if pending:
        written = data["pending_rows"]
        prefix = report["name"] + ":spec:"
        out += ["", "These rows stand in signoff/pending, with the reason that it gives:", ""]
        out += [f"- {name}: {written.get(prefix + name, reason)}" for name, reason in pending.items()]
    if data["open_items"]:
        out += ["", "signoff/pending also lists these open items of the design:", ""]
        out += [f"- {name}: {reason}" for name, reason in data["open_items"].items()]
    out += [
        "",
        "## Log response",
        "",
        "The detector's level rises with the logarithm of the input power. The plot shows the "
        "model's level against input power at each corner, and the detect bench's transistor "
        "levels at -60 and -40 dBm and with the carrier off, all from the sign-off run. The log_slope "
        "row takes the slope between the two transistor points.",
        "",
        "| Corner | Carrier off, transistors (V) | -60 dBm (V) | -40 dBm (V) | Carrier off, model (V) |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        level = data["levels"][corner]
        out.append(f"| {corner} | {level['level_off_v']:.4f} | {level['level_60_v']:.4f} | "
                   f"{level['level_40_v']:.4f} | {data['responses'][corner][0]:.4f} |")
    out += [
        "",
        "![Detector level against input power](log_response.png)",
        "",
        f"Both plots were drawn by {GENERATOR} from the model and detect benches of the sign-off run. "
        "The second shows the model's SNR after the 400 kHz filter, where each line crosses "
        f"{SNR_DB:g} dB at that corner's sensitivity (a .noise estimate) and the dashed line marks "
        "the specification's limit.",
        "",
        "![Model SNR against input power](model_snr.png)",
        "",
        "## Layout",
        "",
        f"pq_core is {data['size'][0]} um by {data['size'][1]} um ({data['size'][2]} um2), without the "
        "lumped inductors. The two stages are mirrored about the centre line, each with a "
        "common-centroid pair between dummies, and the tank ports sit on top metal at the core's "
        "edge. The picture was rendered by layout/render.py from the GDS of `make layout`.",
        "",
        "![pq_core layout](pq_core_layout.png)",
        "",
        "## Sign-off run",
        "",
    ]
    for key, config in CONFIGS.items():
        run = data["core_report"] if key == "core" else report
        failing = [f"{check} ({status})" for check, status in run["checks"].items()
                   if status in ("fail", "error", "open")]
        skipped = [check for check, status in run["checks"].items() if status == "n/a"]
        out += [
            f"`signoff run {config}` (signoff {run['version']}) ended with the verdict below. "
            f"The run records no date, and its report.json has the SHA-256 {run['sha256'][:16]}.",
            "",
            "```",
            f"SIGNOFF {run['verdict']} {run['name']}",
            "```",
            "",
            ("Checks that did not pass: " + ", ".join(failing) + ".") if failing else
            "Every check passed.",
        ]
        if skipped:
            out.append("Checks with nothing to judge (N/A in the run): " + ", ".join(skipped) + ".")
        out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from the last whole signoff run.")
    parser.add_argument("--root", default=ROOT, help="project root (default: this repository)")
    arguments = parser.parse_args(argv)
    root = arguments.root
    try:
        data = gather(root)
        text = render(data)
        print("datasheet: drawing the log response and the model SNR", flush=True)
        limit = next(row.maximum for row in data["rows"] if row.name == "sensitivity")
        pictures = {RESPONSE_PLOT: response_plot(list(data["corners"]), data["responses"], data["levels"]),
                    SNR_PLOT: snr_plot(list(data["corners"]), data["responses"], limit)}
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        print("datasheet: nothing written", file=sys.stderr)
        return 1

    # Write the pictures before the text that shows them
    for path, image in pictures.items():
        with open(os.path.join(root, path), "wb") as handle:
            handle.write(image)
        print(f"datasheet: wrote {path}")
    with open(os.path.join(root, OUTPUT), "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"datasheet: wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
