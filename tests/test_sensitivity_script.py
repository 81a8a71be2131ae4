"""Tests of the make sensitivity script."""

import importlib.util
import math
import os

import numpy as np
import pytest

from test_snr import sensitivity_wave, unit_sequence

from pirquench.snr import filter_factor

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("sensitivity",
                                              os.path.join(HERE, "..", "scripts", "sensitivity.py"))
sensitivity = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sensitivity)


def test_pin_from_argument_wins_over_file(tmp_path):
    path = tmp_path / "pin.txt"
    path.write_text("-75\n")
    assert sensitivity.resolve_pin("-72", str(path)) == -72
    assert sensitivity.resolve_pin("", str(path)) == -75


def test_pin_file_with_comment(tmp_path):
    path = tmp_path / "pin.txt"
    path.write_text("# sensitivity for 10 dB SNR, dBm\n-71.4  # tt_1v80_25\n")
    assert sensitivity.resolve_pin("", str(path)) == pytest.approx(-71.4)


@pytest.mark.parametrize("pin, text", [
    ("", None),
    ("abc", None),
    ("nan", None),
    ("-5", None),
    ("", "-72 -73\n"),
    ("", "minus 72\n"),
    ("", ""),
])
def test_missing_or_bad_pin_fails(tmp_path, pin, text):
    path = tmp_path / "pin.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sensitivity.UsageError):
        sensitivity.resolve_pin(pin, str(path))


@pytest.mark.parametrize("text", ["3", "x", "6.5", ""])
def test_bad_periods_fail(text):
    with pytest.raises(sensitivity.UsageError):
        sensitivity.resolve_periods(text)


def test_bad_arguments_run_nothing(monkeypatch, capsys):
    def forbidden(*arguments):
        raise AssertionError("simulate called")

    monkeypatch.setattr(sensitivity, "simulate", forbidden)
    assert sensitivity.main(["sensitivity.py", "--pin", "abc"]) == 2
    assert sensitivity.main(["sensitivity.py", "--pin", "-72", "--periods", "2"]) == 2
    assert "error:" in capsys.readouterr().err
    assert sensitivity.main(["sensitivity.py", "--pin", "-72", "--check"]) == 0


def pair(tmp_path, off, on):
    for carrier, means in ((0, off), (1, on)):
        point = tmp_path / f"carrier{carrier}" / "spec" / "sensitivity" / "tt_1v80_25_point"
        point.mkdir(parents=True)
        sensitivity_wave(point / "sensitivity.txt", means)
    return tmp_path


def figure(text, name):
    for line in text.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1].split()[0])
    raise AssertionError(f"no {name} in the report")


def test_report_of_a_known_pair(tmp_path):
    sigma = 2e-3
    off = 1.2 + sigma * unit_sequence(10)
    change = sigma * math.sqrt(10 / filter_factor())
    folder = pair(tmp_path, off, off + change)
    (folder / "cost.txt").write_text("cpu_minutes = 12.0\nwall_minutes = 6.5\n")
    text = sensitivity.report(folder, -72, 10)
    assert figure(text, "snr_db") == pytest.approx(10.0, abs=0.05)
    assert figure(text, "periods") == 10
    assert ".noise estimate" in text.splitlines()[0]
    assert "lag1 = " in text and "lag2 = " in text
    assert figure(text, "cpu_minutes") == 12.0
    assert "within 1 dB" not in text.replace("not within 1 dB", "")


def test_report_of_exchanged_pair_fails(tmp_path):
    off = 1.2 + 2e-3 * unit_sequence(10)
    with pytest.raises(ValueError, match="rise"):
        sensitivity.report(pair(tmp_path, off + 1e-3, off), -72, 10)


def test_report_of_wrong_length_or_missing_run_fails(tmp_path):
    folder = pair(tmp_path, np.full(10, 1.2) + 1e-3 * unit_sequence(10),
                  np.full(10, 1.21) + 1e-3 * unit_sequence(10))
    with pytest.raises(ValueError, match="periods"):
        sensitivity.report(folder, -72, 12)
    with pytest.raises(ValueError, match="sensitivity.txt"):
        sensitivity.report(tmp_path / "elsewhere", -72, 10)
