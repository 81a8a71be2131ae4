"""Tests of the trim code table."""

import pytest

from pirquench import codes
from pirquench.codes import CodeError, read_codes, spice_text, write_codes

GOOD = """corner,tank1_code,tank2_code,delay_code,best_delay_ns
tt_1v80_25,3,3,8,13.35
ss_1v62_m40,1,2,6,13.35
ff_1v98_105,6,6,7,13.35
"""


def test_round_trip(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text(GOOD)
    table = read_codes(path)
    assert table["ss_1v62_m40"]["tank2_code"] == 2
    copy = tmp_path / "copy.csv"
    write_codes(table, copy)
    assert read_codes(copy) == table


def test_spice_selects_each_corner_in_order(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text(GOOD)
    text = spice_text(read_codes(path))
    assert ".param tank1_code={corner_index == 0 ? 3 : corner_index == 1 ? 1 : 6}" in text
    assert ".param delay_code={corner_index == 0 ? 8 : corner_index == 1 ? 6 : 7}" in text


@pytest.mark.parametrize("text", [
    GOOD.replace("tt_1v80_25,3,3,8", "nokit_1v80_25,3,3,8"),
    GOOD.replace("ss_1v62_m40,1,2,6,13.35\n", ""),
    GOOD.replace("ff_1v98_105,6,6,7", "ff_1v98_105,8,6,7"),
    GOOD.replace("ff_1v98_105,6,6,7", "ff_1v98_105,6,6,16"),
    GOOD.replace("13.35\nss", "x\nss"),
    GOOD.replace("corner,", "corners,"),
    GOOD + "tt_1v80_25,3,3,8,13.35\n",
])
def test_bad_tables_fail(tmp_path, text):
    path = tmp_path / "codes.csv"
    path.write_text(text)
    with pytest.raises(CodeError):
        read_codes(path)


def test_noise_text_orders_the_corners():
    sizes = {"tt_1v80_25": {"input_sigma": 255e-6, "tank2_sigma": 522e-6},
             "ss_1v62_m40": {"input_sigma": 210e-6, "tank2_sigma": 448e-6},
             "ff_1v98_105": {"input_sigma": 321e-6, "tank2_sigma": 625e-6}}
    text = codes.noise_text(sizes)
    assert ".param input_sigma={corner_index == 0 ? 255u : corner_index == 1 ? 210u : 321u}" in text
    assert ".param tank2_sigma={corner_index == 0 ? 522u : corner_index == 1 ? 448u : 625u}" in text


def test_noise_text_needs_every_corner():
    with pytest.raises(KeyError):
        codes.noise_text({"tt_1v80_25": {"input_sigma": 1e-4, "tank2_sigma": 1e-4}})
