import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools/array_loads.py"
BANKS = ["i1p", "i1n", "q1p", "q1n", "i2p", "i2n", "q2p", "q2n"]
NODES = ["a", "f", "g1", "g2", "g4", "g8"]
PORTS = [f"{node}_{bank}" for bank in BANKS for node in NODES]
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")

# femtofarads to the vss net and to the substrate, by node
VSS = {"a": 100.0, "f": 50.0, "g1": 10.0, "g2": 10.0, "g4": 10.0, "g8": 10.0}
SUBSTRATE = {"a": 400.0, "f": 150.0, "g1": 50.0, "g2": 50.0, "g4": 50.0, "g8": 50.0}


def matrix_log(couplings=(), vss=None):
    """Run log of the array bench for a matrix given in femtofarads; couplings pair two ports."""
    between = {}
    for first, second, value in couplings:
        between[frozenset((first, second))] = value
    to_vss = {port: VSS[port.split("_")[0]] for port in PORTS}
    to_vss.update(vss or {})
    lines = ["array: matrix follows"]
    for driven in PORTS:
        total = to_vss[driven] + SUBSTRATE[driven.split("_")[0]]
        row = []
        for held in PORTS:
            value = between.get(frozenset((driven, held)), 0.0)
            total += value
            row.append((held, value))
        for held, value in row:
            value = -total if held == driven else value
            lines.append(f"capacitance {driven} {held} {value * 1e-15:.6e}")
        lines.append(f"capacitance {driven} vss {to_vss[driven] * 1e-15:.6e}")
    return "\n".join(lines) + "\n"


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return done, figures


def loads(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    return done.stdout, figures


def test_equal_loads_read_zero(tmp_path):
    _, figures = loads(tmp_path, matrix_log())
    for name in ("a_vss_spread_pct", "f_vss_spread_pct", "g_vss_spread_pct", "leak_ff", "coupling_ff"):
        assert figures[name] == pytest.approx(0, abs=1e-6), name
    assert figures["a_q1n_vss_ff"] == pytest.approx(500)
    assert figures["g8_i2p_vss_ff"] == pytest.approx(60)


def test_vss_net_and_other_banks_per_node(tmp_path):
    text = matrix_log([("a_i1p", "a_i1n", 300.0), ("a_i1p", "a_q1p", 30.0), ("a_i1p", "g8_i1p", 5000.0)])
    stdout, figures = loads(tmp_path, text)
    assert figures["a_i1p_vss_ff"] == pytest.approx(500)
    assert figures["a_i1p_banks_ff"] == pytest.approx(330)
    assert "a_i1p 500.00 fF to vss, 100.00 fF of it on the vss net, 330.00 fF to other banks" in stdout


@pytest.mark.parametrize("port", ["a_i1p", "a_q2n"])
def test_one_heavy_plate_in_either_place(tmp_path, port):
    _, figures = loads(tmp_path, matrix_log(vss={port: 200.0}))
    assert figures["a_vss_spread_pct"] == pytest.approx(20)
    assert figures["f_vss_spread_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("port", ["a_i1p", "a_q2n"])
def test_one_light_plate_in_either_place(tmp_path, port):
    _, figures = loads(tmp_path, matrix_log(vss={port: 0.0}))
    assert figures["a_vss_spread_pct"] == pytest.approx(25)


def test_fixed_node_spread(tmp_path):
    _, figures = loads(tmp_path, matrix_log(vss={"f_q1n": 90.0}))
    assert figures["f_vss_spread_pct"] == pytest.approx(20)
    assert figures["a_vss_spread_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("g1, g4, widest", [(13.0, 16.0, "g4"), (16.0, 13.0, "g1")])
def test_widest_group_spread_either_way(tmp_path, g1, g4, widest):
    stdout, figures = loads(tmp_path, matrix_log(vss={"g1_i2p": g1, "g4_q2n": g4}))
    assert figures["g_vss_spread_pct"] == pytest.approx(10)
    assert f"widest group spread on {widest}" in stdout


def test_output_into_other_summing_node(tmp_path):
    # one side of i1 into one side of q1 leaks half its capacitance differentially
    stdout, figures = loads(tmp_path, matrix_log([("a_i1n", "f_q1p", 10.0)]))
    assert figures["leak_ff"] == pytest.approx(5)
    assert figures["coupling_ff"] == pytest.approx(10)
    assert "worst differential coupling i1 into q1 at code 0" in stdout


@pytest.mark.parametrize("first, second, where", [(10.0, 14.0, "q2 into i2"), (14.0, 10.0, "i1 into q1")])
def test_worst_leak_either_way(tmp_path, first, second, where):
    text = matrix_log([("a_i1n", "f_q1p", first), ("a_q2p", "f_i2n", second)])
    stdout, figures = loads(tmp_path, text)
    assert figures["leak_ff"] == pytest.approx(7)
    assert f"worst differential coupling {where}" in stdout


def test_both_sides_of_a_source_cancel(tmp_path):
    text = matrix_log([("a_i1p", "f_q1p", 10.0), ("a_i1n", "f_q1p", 10.0)])
    _, figures = loads(tmp_path, text)
    assert figures["leak_ff"] == pytest.approx(0, abs=1e-6)
    assert figures["coupling_ff"] == pytest.approx(10)


def test_both_victim_sides_in_phase_add(tmp_path):
    text = matrix_log([("a_i1p", "f_q1p", 10.0), ("a_i1n", "f_q1n", 10.0)])
    _, figures = loads(tmp_path, text)
    assert figures["leak_ff"] == pytest.approx(10)


def test_off_group_leaks_only_while_off(tmp_path):
    # g8 of i1 carries its output below code 8, and g4 of q1 sums from code 4 to 7
    stdout, figures = loads(tmp_path, matrix_log([("g8_i1p", "g4_q1p", 8.0)]))
    assert figures["leak_ff"] == pytest.approx(4)
    assert "i1 into q1 at code 4" in stdout


def test_groups_of_one_weight_never_leak(tmp_path):
    _, figures = loads(tmp_path, matrix_log([("g8_i1p", "g8_q1p", 8.0), ("f_i1n", "f_q2p", 8.0)]))
    assert figures["leak_ff"] == pytest.approx(0, abs=1e-6)


def test_plates_of_one_integrator_are_left_out(tmp_path):
    _, figures = loads(tmp_path, matrix_log([("a_i1p", "a_i1n", 300.0), ("a_i1n", "a_q1p", 30.0)]))
    assert figures["plate_coupling_ff"] == pytest.approx(30)


def failed(tmp_path, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    done, figures = run(tmp_path)
    assert done.returncode != 0
    assert not figures
    return done.stderr


def test_missing_log_fails(tmp_path):
    failed(tmp_path, None)


def test_missing_entry_fails(tmp_path):
    lines = matrix_log().splitlines()
    del lines[7]
    assert "1 of 2352 matrix entries missing" in failed(tmp_path, "\n".join(lines))


@pytest.mark.parametrize("old, new", [
    ("capacitance a_i1p vss 1.000000e-13", "capacitance a_i1p vss 1.0e-1x"),
    ("capacitance a_i1p vss 1.000000e-13", "capacitance a_i1p vss nan"),
    ("capacitance a_i1p vss", "capacitance a_i1x vss"),
    ("capacitance a_i1p f_i1p", "capacitance a_i1p g1_i1p"),
])
def test_garbled_entry_fails(tmp_path, old, new):
    text = matrix_log()
    assert old in text
    failed(tmp_path, text.replace(old, new, 1))


def test_node_without_vss_fails(tmp_path):
    text = matrix_log(vss={"f_i2n": -150.0})
    assert "no capacitance to vss" in failed(tmp_path, text)
