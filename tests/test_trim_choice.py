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
    assert trim.best_code(sweep) == 1


def test_choice_does_not_depend_on_order():
    sweep = points([(12.0, 0.6), (23.2, 0.35), (18.8, 0.64), (9.0, 0.9)])
    assert trim.best_code(sweep) == 2


def test_contrast_alone_when_no_slope_suffices():
    sweep = points([(9.0, 0.2), (23.2, 0.35), (18.8, 0.3)])
    assert trim.best_code(sweep) == 1


def test_empty_sweep_fails():
    with pytest.raises(ValueError):
        trim.best_code({})
