import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"

CELL = f"""* amp, extracted by Magic
.subckt amp a b out vdd vss
X0 out a mid vss {NFET} ad=0.3 pd=2.0 as=0.5 ps=4.0 w=2 l=1
X1 mid a out vss {NFET} ad=0.1 pd=1.0 as=0.2 ps=3.0 w=2 l=1
X2 out a mid vss {NFET} ad=0.2 pd=3.0 as=0.8 ps=5.0 w=2 l=1
X3 out a mid vss {NFET} ad=0.2 pd=3.0 as=0.8 ps=5.0 w=4 l=1
X4 out b mid vss {NFET} ad=0.2 pd=3.0 as=0.8 ps=5.0 w=2 l=1
X5 vss vss vss vss {NFET} ad=9 pd=9 as=9 ps=9 w=2 l=1
X6 top out sky130_fd_pr__cap_mim_m3_1 l=7.7 w=7.7
Cw0 a out 1.5e-16
.ends amp
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xf")]


def params(tokens):
    return dict(token.split("=") for token in tokens[6:])


def test_parallel_fingers_become_one_instance():
    text, fingers, count = merge_fingers.merge(CELL)
    assert (fingers, count) == (6, 3)
    merged = [tokens for tokens in devices(text) if params(tokens)["w"] == "2" and tokens[2] == "a"]
    assert len(merged) == 1
    tokens = merged[0]
    assert tokens[1:5] == ["out", "a", "mid", "vss"]
    values = params(tokens)
    assert values["m"] == "3" and values["mult"] == "3"
    # X1 is drawn source first, so its ad and as change places before the average
    assert float(values["ad"]) == pytest.approx((0.3 + 0.2 + 0.2) / 3, rel=1e-5)
    assert float(values["as"]) == pytest.approx((0.5 + 0.1 + 0.8) / 3, rel=1e-5)
    assert float(values["pd"]) == pytest.approx((2.0 + 3.0 + 3.0) / 3, rel=1e-5)
    assert float(values["ps"]) == pytest.approx((4.0 + 1.0 + 5.0) / 3, rel=1e-5)


def test_other_width_and_gate_stay_apart():
    text, _, _ = merge_fingers.merge(CELL)
    single = [params(tokens) for tokens in devices(text) if params(tokens)["m"] == "1"]
    assert sorted(values["w"] for values in single) == ["2", "4"]


def test_shorted_dummy_dropped_and_other_lines_kept():
    text, _, _ = merge_fingers.merge(CELL)
    assert not any(tokens[1:5] == ["vss"] * 4 for tokens in devices(text))
    assert "X6 top out sky130_fd_pr__cap_mim_m3_1 l=7.7 w=7.7" in text
    assert "Cw0 a out 1.5e-16" in text
    assert text.splitlines()[1].startswith(".subckt amp ")
    assert text.splitlines()[-1] == ".ends amp"


@pytest.mark.parametrize("broken", [
    CELL.replace("w=4 l=1", "w=4 l1"),
    CELL.replace("w=4 l=1", "w=x l=1"),
    CELL.replace("ps=5.0 w=4", "w=4"),
    CELL.replace(".ends amp\n", ""),
    CELL.replace("X0 out a mid vss", "X0 out a mid vss").replace("w=2 l=1\nX1", "w=2 l=1 m=2\nX1"),
    CELL + "+ extra\n",
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(broken)


def test_command_line(tmp_path):
    source = tmp_path / "amp.spice"
    source.write_text(CELL)
    out = tmp_path / "merged" / "amp.spice"
    assert merge_fingers.main([str(source), str(out)]) == 0
    assert len(devices(out.read_text())) == 3

    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty a\nC1 a 0 1f\n.ends\n")
    assert merge_fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
