"""Tests of the delay-code choice in make trim."""

import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("trim", os.path.join(HERE, "..", "scripts", "trim.py"))
trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim)


def points(pairs):
    return {code: {"contrast_mv": contrast, "slope_mv_db": slope}
            for code, (contrast, slope) in enumerate(pairs)}


def test_slope_is_held_over_the_delay_spread():
    # Code 1 meets 0.5 at its own delay but falls to 0.45 half a step longer
    sweep = points([(9.0, 0.9), (18.8, 0.55), (23.2, 0.35), (12.0, 0.6)])
    assert trim.held_slope(sweep, 1) == pytest.approx(0.45)
    assert trim.held_slope(sweep, 1, spread=0.0) == pytest.approx(0.55)


def test_a_rising_slope_is_not_held_back():
    sweep = points([(9.0, 0.6), (18.8, 0.7)])
    assert trim.held_slope(sweep, 0) == pytest.approx(0.6)


def test_check_passes_a_choice_that_meets_both_bars():
    sweep = points([(9.0, 0.9), (18.8, 0.64), (23.2, 0.35)])
    trim.check("tt_1v80_25", 1, sweep, spread=0.0)


@pytest.mark.parametrize("pairs", [
    [(9.0, 0.9), (9.5, 0.8), (23.2, 0.7)],
    [(23.2, 0.7), (18.8, 0.55), (9.0, 0.35)],
])
def test_check_fails_a_choice_that_misses_on_transistors(pairs):
    # the first misses the contrast, the second the slope half a step later
    with pytest.raises(trim.TrimError):
        trim.check("tt_1v80_25", 1, points(pairs))


def test_check_fails_on_a_code_outside_the_sweep():
    with pytest.raises(KeyError):
        trim.check("tt_1v80_25", 5, points([(18.8, 0.7)]))


def test_sweep_choice_takes_the_largest_contrast_that_holds_the_bar():
    # code 2 has more contrast but falls under 0.6 half a step later
    sweep = points([(9.0, 1.1), (14.0, 0.9), (19.8, 0.62), (21.0, 0.4)])
    assert trim.sweep_choice(sweep) == 1
    assert trim.sweep_choice(sweep, spread=0.0) == 2


def test_sweep_choice_fails_when_no_code_holds_the_bar():
    with pytest.raises(trim.TrimError):
        trim.sweep_choice(points([(19.0, 0.55), (21.0, 0.4)]))


@pytest.mark.parametrize("pairs, more", [
    ([(9.0, 1.1), (14.0, 0.9), (19.8, 0.8)], [5, 6]),
    ([(19.8, 0.5), (21.0, 0.4), (22.0, 0.3)], [0, 1]),
    ([(9.0, 1.1), (14.0, 0.9), (19.8, 0.5)], []),
])
def test_widen_moves_towards_the_choice(pairs, more):
    # codes 2 to 4: the choice at the long end, no code over the bar, the choice inside
    sweep = {code + 2: figures for code, figures in points(pairs).items()}
    assert trim.widen(sweep) == more


def test_widen_refuses_a_sweep_with_a_gap():
    sweep = points([(9.0, 1.1), (14.0, 0.9), (19.8, 0.8)])
    del sweep[1]
    with pytest.raises(trim.TrimError):
        trim.widen(sweep)


def test_plot_from_a_run_without_detect_runs_fails(tmp_path):
    picture = os.path.join(HERE, "..", "doc", "contrast_sweep.png")
    with open(picture, "rb") as handle:
        before = handle.read()
    for corner in ("tt_1v80_25", "ss_1v62_m40", "ff_1v98_105"):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_sweep.csv").write_text(open(os.path.join(HERE, "cases", "model_sweep.csv")).read())
    assert trim.plot_from_run(str(tmp_path)) == 1
    with open(picture, "rb") as handle:
        assert handle.read() == before
