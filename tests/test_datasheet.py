"""Tests of the datasheet generator."""

import importlib.util
import os
import shutil
import struct

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SPEC = importlib.util.spec_from_file_location("datasheet", os.path.join(ROOT, "scripts", "datasheet.py"))
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

CORNERS = ("tt_1v80_25", "ss_1v62_m40", "ff_1v98_105")
WRITTEN = ("doc/datasheet.md", "doc/log_response.png", "doc/model_snr.png")


def row(**entry):
    return datasheet.Row({"name": "test", "figure": "detect.contrast_mv", **entry}, False)


def copy(name, root, path):
    target = os.path.join(root, path)
    os.makedirs(os.path.dirname(target), exist_ok=True)
    shutil.copy(os.path.join(CASES, name), target)


def project(root):
    """A project tree with a whole run made of the test cases."""
    shutil.copytree(os.path.join(ROOT, "signoff"), os.path.join(root, "signoff"),
                    ignore=shutil.ignore_patterns("pirquench.toml", "core.toml"))
    copy("datasheet_pirquench.toml", root, "signoff/pirquench.toml")
    copy("datasheet_core.toml", root, "signoff/core.toml")
    shutil.copy(os.path.join(ROOT, "README.md"), os.path.join(root, "README.md"))
    spec = "build/signoff/pirquench/spec"
    copy("datasheet_values.csv", root, f"{spec}/values.csv")
    copy("datasheet_table.md", root, f"{spec}/table.md")
    copy("datasheet_report.json", root, "build/signoff/pirquench/report.json")
    copy("datasheet_core_values.csv", root, "build/signoff/core/spec/values.csv")
    copy("datasheet_core_table.md", root, "build/signoff/core/spec/table.md")
    copy("datasheet_core_report.json", root, "build/signoff/core/report.json")
    copy("trim_codes.csv", root, "trim/codes.csv")
    for corner in CORNERS:
        short = corner[:2]
        copy(f"model_response_{short}.csv", root, f"{spec}/model/{corner}/model_response.csv")
        copy(f"detect_post_{short}.log", root, f"{spec}/detect/{corner}/post.log")
        copy("model_sweep.csv", root, f"{spec}/model/{corner}/model_sweep.csv")
    for image in datasheet.IMAGES:
        os.makedirs(os.path.dirname(os.path.join(root, image)), exist_ok=True)
        with open(os.path.join(root, image), "wb") as handle:
            handle.write(b"\x89PNG\r\n\x1a\n")
    return root


def written(root):
    return [path for path in WRITTEN if os.path.exists(os.path.join(root, path))]


# Margins

def test_margin_of_a_min_row():
    limit = row(min=10, unit="mV")
    assert datasheet.margin(limit, 12.5) == pytest.approx(2.5)
    assert datasheet.margin(limit, 8.0) == pytest.approx(-2.0)


def test_margin_of_a_max_row():
    limit = row(max=6, unit="mW")
    assert datasheet.margin(limit, 3.5) == pytest.approx(2.5)
    assert datasheet.margin(limit, 7.0) == pytest.approx(-1.0)


def test_margin_of_a_negative_max_row():
    limit = row(max=-68, unit="dBm")
    assert datasheet.margin(limit, -75.2) == pytest.approx(7.2)


def test_margin_takes_the_nearer_of_two_limits():
    limit = row(min=0, max=10)
    assert datasheet.margin(limit, 9.0) == pytest.approx(1.0)
    assert datasheet.margin(limit, 2.0) == pytest.approx(2.0)


def test_margin_text_is_signed():
    assert datasheet.signed(2.5) == "+2.5"
    assert datasheet.signed(-1.0) == "-1"
    assert datasheet.signed(0.0) == "0"


# Worst over corners

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_a_min_row_in_both_orders(reverse):
    values = [("tt_1v80_25", 19.8), ("ss_1v62_m40", 12.0), ("ff_1v98_105", 21.0)]
    values = values[::-1] if reverse else values
    assert datasheet.worst(row(min=10), values) == ("ss_1v62_m40", 12.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_a_max_row_in_both_orders(reverse):
    values = [("tt_1v80_25 quench_periods=32", 1.56), ("ss_1v62_m40 quench_periods=32", 1.84)]
    values = values[::-1] if reverse else values
    assert datasheet.worst(row(max=2), values) == ("ss_1v62_m40 quench_periods=32", 1.84)


def test_worst_of_no_values_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst(row(min=10), [])


def test_summary_names_the_worst_sample():
    corners = {name: {} for name in CORNERS}
    values = [("tt_1v80_25 sample 1", 15.0), ("tt_1v80_25 sample 2", 12.5),
              ("ss_1v62_m40 sample 1", 30.0)]
    figure, margin, word = datasheet.summarise(row(min=10, unit="mV"), values, 12.5,
                                               "met on the schematic", {}, corners)
    assert figure == "tt 12.5 (worst of 2), ss 30"
    assert margin == "+2.5 (tt, sample 2)"
    assert word == "met"


def test_summary_of_a_missed_row_says_unmet():
    corners = {name: {} for name in CORNERS}
    figure, margin, word = datasheet.summarise(row(min=1.5), [("ff_1v98_105", 1.45)], 1.45,
                                               "missed on the schematic", {}, corners)
    assert (figure, margin, word) == ("1.45", "-0.05 (ff)", "unmet")


def test_summary_of_a_met_row_listed_as_an_open_item_says_unmet():
    corners = {name: {} for name in CORNERS}
    values = [("tt_1v80_25", 5.0), ("ff_1v98_105", 4.0)]
    listed = {"test": "unmet at ff, where the model's best delay is code 0"}
    figure, margin, word = datasheet.summarise(row(min=2, unit="codes"), values, 4.0,
                                               "met on the schematic", {}, corners, listed)
    assert (figure, margin) == ("tt 5, ff 4", "+2 (ff)")
    assert word == "unmet (signoff/pending, test)"
    assert datasheet.summarise(row(min=2, unit="codes"), values, 4.0, "met on the schematic",
                               {}, corners, {"other": "unmet"})[2] == "met"


def test_summary_of_an_unbuilt_row_says_not_built():
    corners = {name: {} for name in CORNERS}
    summary = datasheet.summarise(row(name="agree", max=15), [], None, "not measured",
                                  {"agree": "not built yet: the agree bench"}, corners)
    assert summary == ("none", "none", "not built, pending")


def test_summary_refuses_a_status_against_the_values():
    corners = {name: {} for name in CORNERS}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.summarise(row(min=10), [("tt_1v80_25", 8.0)], 8.0, "met", {}, corners)


# Sources

@pytest.mark.parametrize("figure, expected", [
    ("model.sensitivity_dbm", "model"),
    ("agree.error_pct", "model against transistors (extracted core)"),
    ("rx.wakeup_us", "transistors, extracted core"),
    ("detect.contrast_mv", "transistors, extracted core"),
    ("detect_short.contrast_mv", "transistors, extracted core"),
    ("powerdown.idd_ua", "transistors, extracted core"),
    ("startup.margin1", "transistors, extracted core"),
    ("delay.spare_codes", "transistors, schematic (pq_delay and kit gates)"),
    ("sequencer.failures", "RTL in Icarus"),
    ("flow.setup_slack_ns", "routed sequencer (stock OpenROAD flow)"),
])
def test_source_of_each_bench(figure, expected):
    assert datasheet.source(row(figure=figure)) == expected


def test_unknown_bench_has_no_source():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source(row(figure="sensitivity.snr_db"))


# values.csv

def rows_and_corners():
    rows = [row(name="function", min=10, unit="mV"), row(name="wakeup_time", max=2, unit="us")]
    return rows, {name: {} for name in CORNERS}


def test_values_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfunction,tt_1v80_25,19.8,mV,schematic\n"
                    "wakeup_time,ss_1v62_m40 quench_periods=32,1.84,us,schematic\n")
    values, netlists = datasheet.read_values(str(path), *rows_and_corners())
    assert values == {"function": [("tt_1v80_25", 19.8)],
                      "wakeup_time": [("ss_1v62_m40 quench_periods=32", 1.84)]}
    assert netlists == {"schematic"}


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit\nfunction,tt_1v80_25,19.8,mV\n",
    "row,where,value,unit,netlist\nfunction,tt_1v80_25,19.8 mV,mV,schematic\n",
    "row,where,value,unit,netlist\nfunction,tt_1v80_25,nan,mV,schematic\n",
    "row,where,value,unit,netlist\nfunction,tt_1v80_25,19.8,V,schematic\n",
    "row,where,value,unit,netlist\nfunction,xx_1v80_25,19.8,mV,schematic\n",
    "row,where,value,unit,netlist\nfunctions,tt_1v80_25,19.8,mV,schematic\n",
    "row,where,value,unit,netlist\nfunction,tt_1v80_25,19.8,mV\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(path), *rows_and_corners())


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path / "values.csv"), *rows_and_corners())


# Whole datasheet

def test_datasheet_from_the_cases(tmp_path):
    root = project(str(tmp_path))
    assert datasheet.main(["--root", root]) == 0
    assert written(root) == list(WRITTEN)
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert text.startswith("<!-- Generated by scripts/datasheet.py from "
                           "build/signoff/pirquench/spec/values.csv")
    assert "| Port | Direction | Level | Notes |" in text
    assert "| ss_1v62_m40 | 1.8 | at most 2 |" in text
    assert "| rx_power: average supply power while receiving, extracted core | at most 6 | 3.5 | " \
           "+2.5 (tt) | mW | transistors, extracted core | met |" in text
    assert "| -74, .noise estimate | -6 (tt) | dBm | model | unmet (stretch, gates nothing) |" in text
    assert "| none | none | % | model against transistors (extracted core) | not built, pending |" in text
    assert "| -0.05 (ff) |  | transistors, extracted core | unmet, pending |" in text
    assert "| at most 0 | 0 | 0 | checks | RTL in Icarus | met |" in text
    assert "| tt_1v80_25 | 3 | 3 | 5 | 7.70 | -75.5 | 20.0 | 0.80 |" in text
    assert "SIGNOFF OPEN pirquench" in text and "SIGNOFF PASS core" in text
    with open(tmp_path / "doc" / "log_response.png", "rb") as handle:
        width, height = struct.unpack(">II", handle.read(24)[16:24])
    assert (width, height) == (600, 350)


def test_missing_values_write_nothing(tmp_path):
    root = project(str(tmp_path))
    os.remove(os.path.join(root, "build/signoff/pirquench/spec/values.csv"))
    assert datasheet.main(["--root", root]) == 1
    assert written(root) == []


def test_garbled_values_write_nothing(tmp_path):
    root = project(str(tmp_path))
    path = os.path.join(root, "build/signoff/pirquench/spec/values.csv")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("log_slope,ss_1v62_m40,0.52", "log_slope,ss_1v62_m40,0.52.1"))
    assert datasheet.main(["--root", root]) == 1
    assert written(root) == []


@pytest.mark.parametrize("path, old, new", [
    ("build/signoff/pirquench/spec/table.md", "| 1.8 | us |", "| 1.9 | us |"),
    ("build/signoff/pirquench/spec/table.md", "| 730 | 730 | met", "| 730 | 730 | missed"),
    ("build/signoff/pirquench/report.json", '"verdict": "OPEN"', '"verdict": "PARTIAL"'),
    ("build/signoff/pirquench/report.json", '"name": "pirquench"', '"name": "core"'),
    ("build/signoff/pirquench/spec/model/ss_1v62_m40/model_response.csv", "# level_off_v=", "# level="),
    ("build/signoff/pirquench/spec/detect/ff_1v98_105/post.log", "level_40_v", "level_30_v"),
    ("trim/codes.csv", "ss_1v62_m40,1,1,11", "ss_1v62_m40,1,1,16"),
    ("build/signoff/pirquench/spec/detect/tt_1v80_25/post.log", "slope_mv_db", "slope"),
    ("README.md", "## Ports", "## Pins"),
])
def test_disagreeing_or_garbled_inputs_write_nothing(tmp_path, path, old, new):
    root = project(str(tmp_path))
    target = os.path.join(root, path)
    with open(target) as handle:
        text = handle.read()
    assert old in text
    with open(target, "w") as handle:
        handle.write(text.replace(old, new))
    assert datasheet.main(["--root", root]) == 1
    assert written(root) == []


def test_missing_run_folder_writes_nothing(tmp_path):
    root = project(str(tmp_path))
    shutil.rmtree(os.path.join(root, "build/signoff/pirquench/spec/detect/tt_1v80_25"))
    assert datasheet.main(["--root", root]) == 1
    assert written(root) == []
