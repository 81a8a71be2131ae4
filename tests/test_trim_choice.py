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


def test_largest_contrast_with_enough_slope():
    sweep = points([(9.0, 0.9), (18.8, 0.64), (23.2, 0.35), (12.0, 0.6)])
    assert trim.best_code(sweep, spread=0.0) == 1


def test_choice_does_not_depend_on_order():
    sweep = points([(12.0, 0.6), (23.2, 0.35), (18.8, 0.64), (9.0, 0.9)])
    assert trim.best_code(sweep, spread=0.0) == 2


def test_contrast_alone_when_no_slope_suffices():
    sweep = points([(9.0, 0.2), (23.2, 0.35), (18.8, 0.3)])
    assert trim.best_code(sweep) == 1


def test_empty_sweep_fails():
    with pytest.raises(ValueError):
        trim.best_code({})


def test_slope_is_held_over_the_delay_spread():
    # Code 1 meets 0.5 at its own delay but falls to 0.45 half a step longer
    sweep = points([(9.0, 0.9), (18.8, 0.55), (23.2, 0.35), (12.0, 0.6)])
    assert trim.held_slope(sweep, 1) == pytest.approx(0.45)
    assert trim.best_code(sweep) == 3
    assert trim.best_code(sweep, spread=0.0) == 1


def test_a_rising_slope_is_not_held_back():
    sweep = points([(9.0, 0.6), (18.8, 0.7)])
    assert trim.held_slope(sweep, 0) == pytest.approx(0.6)


def test_choice_inside_the_sweep_needs_no_more_codes():
    sweep = {code: {"contrast_mv": c, "slope_mv_db": 0.8} for code, c in zip(range(4, 9), (5, 9, 14, 11, 7))}
    assert trim.widen(sweep) is None


@pytest.mark.parametrize("contrasts, more", [((14, 11, 9, 7, 5), [2, 3]), ((5, 7, 9, 11, 14), [9, 10])])
def test_choice_on_an_edge_widens_that_way(contrasts, more):
    sweep = {code: {"contrast_mv": c, "slope_mv_db": 0.8} for code, c in zip(range(4, 9), contrasts)}
    assert trim.widen(sweep) == more


def test_slope_bar_bounds_the_choice_inside():
    # Code 8 has the most contrast but no slope, so code 7 is chosen inside the sweep
    contrasts = (5, 7, 9, 11, 14)
    slopes = (0.9, 0.8, 0.7, 0.6, 0.3)
    sweep = {code: {"contrast_mv": c, "slope_mv_db": s}
             for code, c, s in zip(range(4, 9), contrasts, slopes)}
    assert trim.best_code(sweep) == 6
    assert trim.widen(sweep) is None


@pytest.mark.parametrize("codes, contrasts", [(range(0, 3), (14, 9, 7)), (range(13, 16), (7, 9, 14))])
def test_choice_at_an_end_of_the_line_fails(codes, contrasts):
    sweep = {code: {"contrast_mv": c, "slope_mv_db": 0.8} for code, c in zip(codes, contrasts)}
    with pytest.raises(trim.TrimError):
        trim.widen(sweep)


def test_widening_stops_at_the_ends_of_the_line():
    low = {code: {"contrast_mv": c, "slope_mv_db": 0.8} for code, c in zip(range(1, 4), (14, 9, 7))}
    high = {code: {"contrast_mv": c, "slope_mv_db": 0.8} for code, c in zip(range(12, 15), (7, 9, 14))}
    assert trim.widen(low) == [0]
    assert trim.widen(high) == [15]


def test_gapped_sweep_fails():
    sweep = {code: {"contrast_mv": 10.0, "slope_mv_db": 0.8} for code in (3, 4, 6)}
    with pytest.raises(ValueError):
        trim.widen(sweep)
