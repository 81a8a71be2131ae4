"""Delay code span tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from pirquench.delay_codes import (
    DelayTableError,
    code_span,
    code_steps,
    pull_for_run,
    read_best_delay,
    read_delays,
    span_for_run,
    supply_pull,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KNOWN = [5.0 + 1.2 * code for code in range(16)]
EVEN = [5.0 + 1.0 * code for code in range(16)]


def test_reads_known_table():
    delays = read_delays(CASES / "delay_known.csv")
    print("known table", delays[0], "to", delays[-1])
    assert delays == pytest.approx(KNOWN)


def test_nearest_code_and_spares():
    # 12.0 ns lies nearest code 6 (12.2 ns), with 6 codes below and 9 above
    span = code_span(KNOWN, 12.0)
    assert (span.code, span.spare_codes, span.outside) == (6, 6, False)
    assert span.delay_ns == pytest.approx(12.2)


def test_spares_count_the_nearer_end_both_ways():
    # codes 3 and 12 leave 3 spare, toward the low and the high end
    low = code_span(KNOWN, KNOWN[3] + 0.1)
    high = code_span(KNOWN, KNOWN[12] - 0.1)
    assert (low.code, low.spare_codes) == (3, 3)
    assert (high.code, high.spare_codes) == (12, 3)


def test_reversed_table_fails():
    with pytest.raises(DelayTableError, match="falls"):
        code_span(list(reversed(KNOWN)), 12.0)
    with pytest.raises(DelayTableError, match="falls"):
        span_for_run(CASES / "delay_reversed.csv", CASES / "delay_trim.csv", "tt_1v80_25")


def test_stalled_step_fails():
    delays = list(KNOWN)
    delays[8] = delays[7]
    with pytest.raises(DelayTableError, match="stalls"):
        code_span(delays, 12.0)


def test_half_step_tie_takes_fewer_spares():
    # 12.8 ns is exactly between codes 6 (6 spare) and 7 (7 spare)
    assert code_span(KNOWN, 12.8).code == 6
    assert code_span(KNOWN, 12.79).code == 6
    assert code_span(KNOWN, 12.81).code == 7

    # the same tie in the upper half, between codes 9 (6 spare) and 8 (7 spare)
    assert code_span(KNOWN, (KNOWN[8] + KNOWN[9]) / 2).code == 9


def test_half_step_beyond_the_ends():
    top = code_span(KNOWN, KNOWN[15] + 0.6)
    bottom = code_span(KNOWN, KNOWN[0] - 0.6)
    assert (top.code, top.spare_codes, top.outside) == (15, 0, False)
    assert (bottom.code, bottom.spare_codes, bottom.outside) == (0, 0, False)


def test_target_outside_range_is_flagged():
    high = code_span(KNOWN, 30.0)
    low = code_span(KNOWN, 2.0)
    assert (high.code, high.spare_codes, high.outside) == (15, 0, True)
    assert (low.code, low.spare_codes, low.outside) == (0, 0, True)


def test_bad_target_fails():
    for target in (float("nan"), 0.0, -3.0):
        with pytest.raises(DelayTableError):
            code_span(KNOWN, target)


@pytest.mark.parametrize("name", ["delay_missing.csv", "delay_garbled.csv", "delay_short_line.csv"])
def test_bad_table_fails(name):
    print("reading", name)
    with pytest.raises(DelayTableError):
        read_delays(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DelayTableError, match="not found"):
        read_delays(tmp_path / "delays.csv")
    with pytest.raises(DelayTableError, match="not found"):
        read_best_delay(tmp_path / "codes.csv", "tt_1v80_25")


def test_recorded_best_delay():
    assert read_best_delay(CASES / "delay_trim.csv", "tt_1v80_25") == pytest.approx(12.2)
    assert read_best_delay(CASES / "delay_trim.csv", "ss_1v62_m40") == pytest.approx(12.8)
    delays, best, span = span_for_run(CASES / "delay_known.csv", CASES / "delay_trim.csv", "ss_1v62_m40")
    assert (best, span.code, span.spare_codes) == (pytest.approx(12.8), 6, 6)


@pytest.mark.parametrize("corner", ["ff_1v98_105", "nocorner", ""])
def test_bad_trim_row_fails(corner):
    # ff has a garbled and a repeated row, nocorner has none
    with pytest.raises(DelayTableError):
        read_best_delay(CASES / "delay_trim.csv", corner)


def run_post(run_dir, corner="tt_1v80_25", index=None):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_CORNER=corner)
    env.pop("SIGNOFF_CORNER_INDEX", None)
    if index is not None:
        env["SIGNOFF_CORNER_INDEX"] = index
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "delay_post.py")],
        cwd=ROOT, env=env, capture_output=True, text=True,
    )


@pytest.mark.parametrize("name", [None, "delay_garbled.csv", "delay_reversed.csv"])
def test_post_fails_without_figures(tmp_path, name):
    if name:
        (tmp_path / "delays.csv").write_text((CASES / name).read_text())
    result = run_post(tmp_path)
    print("post said", result.stderr.strip())
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_post_fails_on_unknown_corner(tmp_path):
    (tmp_path / "delays.csv").write_text((CASES / "delay_supplies.csv").read_text())
    result = run_post(tmp_path, corner="nocorner")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_post_takes_a_crossing_to_its_process_corner(tmp_path):
    (tmp_path / "delays.csv").write_text((CASES / "delay_supplies.csv").read_text())
    crossing = run_post(tmp_path, corner="ss_1v62_105", index="1")
    slow = run_post(tmp_path, corner="ss_1v62_m40")
    assert crossing.returncode == 0, crossing.stderr
    assert crossing.stdout == slow.stdout


@pytest.mark.parametrize("index", ["7", "one"])
def test_post_fails_on_a_crossing_with_no_trim_corner(tmp_path, index):
    (tmp_path / "delays.csv").write_text((CASES / "delay_supplies.csv").read_text())
    result = run_post(tmp_path, corner="ss_1v62_105", index=index)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_post_prints_every_figure(tmp_path):
    (tmp_path / "delays.csv").write_text((CASES / "delay_supplies.csv").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    print("post printed", lines)
    assert [line.split(" = ")[0] for line in lines] == ["spare_codes", "delay_ns", "pull_half_steps", "pull_ns"]
    assert float(lines[2].split(" = ")[1]) == pytest.approx(0.25 / 0.3, abs=1e-4)
    assert float(lines[3].split(" = ")[1]) == pytest.approx(0.35, abs=1e-4)


@pytest.mark.parametrize("name", ["delay_known.csv", "delay_supplies_garbled.csv", "delay_supplies_missing.csv"])
def test_post_fails_without_both_supplies(tmp_path, name):
    (tmp_path / "delays.csv").write_text((CASES / name).read_text())
    result = run_post(tmp_path)
    print("post said", result.stderr.strip())
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_steps_take_the_smaller_neighbour():
    # code 10 sits 0.6 ns above code 9 and 1.4 ns below code 11
    delays = list(EVEN)
    delays[10] = 14.6
    steps = code_steps(delays)
    assert steps[0] == pytest.approx(1.0)
    assert steps[9] == pytest.approx(0.6)
    assert steps[10] == pytest.approx(0.6)
    assert steps[11] == pytest.approx(1.0)
    assert steps[15] == pytest.approx(1.0)


def test_pull_of_known_table():
    # code 3 pulls furthest in ns (0.35), code 10 furthest in half steps (0.25 of a 0.6 ns step)
    table, pull = pull_for_run(CASES / "delay_supplies.csv")
    print("known pull", pull)
    assert table["delay_ns"][10] == pytest.approx(14.6)
    assert (pull.half_steps_code, pull.pull_code) == (10, 3)
    assert pull.half_steps == pytest.approx(0.25 / 0.3)
    assert pull.pull_ns == pytest.approx(0.35)


def pulls_at(values):
    low = list(EVEN)
    high = [delay + values.get(code, 0.1) for code, delay in enumerate(EVEN)]
    return supply_pull(EVEN, low, high)


def test_worst_pull_in_both_orders():
    # 0.4 ns at code 2 against 0.3 ns at code 12, then the other way round
    first = pulls_at({2: 0.4, 12: 0.3})
    second = pulls_at({2: 0.3, 12: 0.4})
    assert (first.pull_code, first.half_steps_code) == (2, 2)
    assert (second.pull_code, second.half_steps_code) == (12, 12)
    for pull in (first, second):
        assert pull.pull_ns == pytest.approx(0.4)
        assert pull.half_steps == pytest.approx(0.8)


def test_pull_toward_the_low_supply_counts():
    # a delay that shortens by 0.45 ns outweighs one that lengthens by 0.3 ns, in both orders
    first = pulls_at({4: -0.45, 9: 0.3})
    second = pulls_at({4: 0.3, 9: -0.45})
    assert (first.pull_code, second.pull_code) == (4, 9)
    assert first.pull_ns == pytest.approx(0.45) and second.pull_ns == pytest.approx(0.45)
    assert first.half_steps == pytest.approx(0.9) and second.half_steps == pytest.approx(0.9)


def test_pull_needs_a_rising_line():
    with pytest.raises(DelayTableError, match="falls"):
        supply_pull(list(reversed(EVEN)), EVEN, EVEN)


def test_pull_needs_every_code():
    with pytest.raises(DelayTableError, match="high supply"):
        supply_pull(EVEN, EVEN, EVEN[:15])


@pytest.mark.parametrize("name", ["delay_supplies_garbled.csv", "delay_supplies_missing.csv", "delay_known.csv"])
def test_bad_supply_table_fails(name):
    print("reading", name)
    with pytest.raises(DelayTableError):
        pull_for_run(CASES / name)
