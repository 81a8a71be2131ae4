"""Merging parallel MOS fingers of an extracted netlist."""

import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("merge_fingers",
                                              os.path.join(HERE, "..", "scripts", "merge_fingers.py"))
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

NETLIST = [
    ".subckt cell a b g s vss",
    "X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.5",
    "X1 s g a vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=1.4 ps=10.6 w=5 l=0.5",
    "X2 a g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15",
    "X3 b g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.5",
    "X4 a vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5",
    "C0 a vss 1e-15",
    ".ends cell",
]


def devices(lines):
    return [line.split() for line in lines if line.startswith("X") and "fet" in line]


def test_parallel_fingers_sum_in_either_orientation():
    merged = merge_fingers.merge(NETLIST)
    fets = devices(merged)
    assert len(fets) == 3
    first = dict(word.split("=") for word in fets[0][6:])
    assert float(first["w"]) == pytest.approx(10)
    assert float(first["nf"]) == 2
    assert float(first["as"]) == pytest.approx(2.1)
    assert float(first["pd"]) == pytest.approx(10.6)


def test_other_lengths_and_nodes_stay_apart():
    fets = devices(merge_fingers.merge(NETLIST))
    assert [fet[0] for fet in fets] == ["X0", "X2", "X3"]
    assert "X4 a vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in merge_fingers.merge(NETLIST)
    assert "C0 a vss 1e-15" in merge_fingers.merge(NETLIST)


@pytest.mark.parametrize("line", [
    "X9 a g s vss sky130_fd_pr__nfet_01v8 w=5",
    "X9 a g s vss sky130_fd_pr__nfet_01v8 w=five l=0.5",
    "X9 a g sky130_fd_pr__nfet_01v8",
    "X9 a g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 stray",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([line])


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"),
                               str(tmp_path / "out.spice")]) == 1
