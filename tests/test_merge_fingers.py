import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import merge_fingers  # noqa: E402

SCHEMATIC = """.subckt blk a b g vdd vss
XSW a g b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=4 ad=1 as=1 pd=1 ps=1
XU1 a g vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=2 ad=1 as=1 pd=1 ps=1
XU2 a g vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=1 as=1 pd=1 ps=1
.ends blk
"""

EXTRACTED = """* blk, extracted by Magic
.subckt blk a b g vdd vss
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.15
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=5 pd=6 as=7 ps=8 w=10 l=0.15
X2 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.15
X3 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2.5k as=3 ps=4 w=10 l=0.15
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=8
X5 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=1 w=1 l=8
X6 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=1 w=1 l=8
X7 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=1 w=1 l=8
X8 a vss vss sky130_fd_pr__res_high_po_0p69 l=10
C0 a vss 1.5f
.ends blk"""


def devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("X") and "fet" in line]


def test_fingers_join_into_the_schematics_devices():
    counts = merge_fingers.finger_counts([SCHEMATIC])
    merged = merge_fingers.merge(EXTRACTED, counts)
    mos = devices(merged)
    # four switch fingers (one drawn the other way round) are one device; three units are a pair and one
    assert [m[0] for m in mos] == ["X0", "X5", "X7"]
    switch = dict(word.split("=") for word in mos[0][6:])
    assert switch["nf"] == "4" and float(switch["w"]) == 40
    # X1's drain is the joined device's source: its as and ps count as drain area
    assert float(switch["ad"]) == pytest.approx(1 + 7 + 1 + 1)
    assert float(switch["pd"]) == pytest.approx(2 + 8 + 2 + 2500)
    assert [dict(word.split("=") for word in m[6:])["nf"] for m in mos[1:]] == ["2", "1"]


def test_dummies_go_and_everything_else_stays():
    merged = merge_fingers.merge(EXTRACTED, merge_fingers.finger_counts([SCHEMATIC]))
    assert "vdd vdd vdd vdd" not in merged
    assert "X8 a vss vss sky130_fd_pr__res_high_po_0p69 l=10" in merged
    assert "C0 a vss 1.5f" in merged
    assert merged.count(".subckt blk") == 1 and merged.rstrip().endswith(".ends blk")


def test_a_size_the_schematic_lacks_stays_finger_by_finger():
    merged = merge_fingers.merge(EXTRACTED, {})
    assert len(devices(merged)) == 7


def test_a_garbled_value_or_line_is_an_error():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(EXTRACTED.replace("w=10", "w=ten", 1), {})
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("X9 a g sky130_fd_pr__pfet_01v8 w=1", {})


def test_numbers_take_their_scale():
    assert merge_fingers.number("2.5k") == 2500
    assert merge_fingers.number("1.5meg") == 1.5e6
    assert merge_fingers.number("3f") == pytest.approx(3e-15)
