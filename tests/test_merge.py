import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge  # noqa: E402

FINGERS = """* three fingers of one pair, a gate of another, a MIM
.subckt pair p n vss
X0 p g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X1 s g p vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X2 p g s vss sky130_fd_pr__nfet_01v8 ad=6 pd=20 as=0 ps=0 w=2 l=1
X3 p g s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=4 l=1
X4 p n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 p vss 1.5f
.ends
"""


def device(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return line.split()[1:5], dict(word.split("=") for word in line.split()[6:])


def test_fingers_merge_with_their_total_junction_area():
    merged = merge.merge(FINGERS)
    nets, params = device(merged, "X0")
    assert nets == ["p", "g", "s", "vss"]
    assert params["m"] == "3" and params["mult"] == "3"
    # total area 0.29+0.29 + 0.29+0.58 + 6+0 = 7.45 over six terminals
    assert float(params["ad"]) == pytest.approx(7.45 / 6, rel=1e-4)
    assert float(params["as"]) == pytest.approx(7.45 / 6, rel=1e-4)
    assert float(params["pd"]) == pytest.approx((2.29 * 3 + 4.58 + 20) / 6, rel=1e-4)
    assert "X1 " not in merged and "X2 " not in merged


def test_other_width_and_other_lines_pass():
    merged = merge.merge(FINGERS)
    nets, params = device(merged, "X3")
    assert params["w"] == "4" and params["m"] == "1"
    assert "X4 p n sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in merged
    assert "C0 p vss 1.5f" in merged


def test_source_and_drain_swapped_in_the_first_finger():
    text = FINGERS.replace("X0 p g s vss", "X0 s g p vss")
    nets, params = device(merge.merge(text), "X0")
    assert nets == ["s", "g", "p", "vss"] and params["m"] == "3"


def test_garbled_netlists_fail():
    with pytest.raises(merge.NetlistError):
        merge.merge("X0 p g s vss sky130_fd_pr__nfet_01v8 w=2 l=1\n")
    with pytest.raises(merge.NetlistError):
        merge.merge(FINGERS.replace("w=4 l=1", "w=4 l=one"))
    with pytest.raises(merge.NetlistError):
        merge.merge(FINGERS.replace("ad=6 pd=20", "ad=6 20"))


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_tied_source_and_drain_count_the_net_once():
    # Magic's booking for a varactor: the whole channel net (10 um2) on the first
    # source, each finger's own drain area (1 um2) as well.
    text = """.subckt var chan gate vdd
X0 chan gate chan vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=10 ps=30 w=5 l=0.35
X1 chan gate chan vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=0 ps=0 w=5 l=0.35
X2 chan gate chan vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=0 ps=0 w=5 l=0.35
X3 chan gate chan vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=0 ps=0 w=5 l=0.35
.ends
"""
    nets, params = device(merge.merge(text), "X0")
    assert params["m"] == "4"
    assert float(params["ad"]) * 8 == pytest.approx(10, rel=1e-4)
    assert float(params["pd"]) * 8 == pytest.approx(30, rel=1e-4)
