"""Known-answer checks of the array bench on an ideal stand-in for ossiq_caparray."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from benchrun import FIGURE, run_deck

ROOT = Path(__file__).resolve().parents[1]
ARRAY_LINE = ".include ../spice/ossiq_caparray.spice"
BANKS = ["i1p", "i1n", "q1p", "q1n", "i2p", "i2n", "q2p", "q2n"]
UNITS = {"f": 15, "g1": 1, "g2": 2, "g4": 4, "g8": 8}


def stand_in(changes=None, missing=(), loads=None):
    """Ideal array of 1 pF units, every node with 100 fF to vss and 200 fF to the substrate.

    changes maps (node, bank) to picofarads of units, and loads to femtofarads to vss.
    """
    ports = []
    lines = []
    for bank in BANKS:
        ports += [f"{node}_{bank}" for node in ("a", *UNITS)]
        for node, units in UNITS.items():
            if (node, bank) in missing:
                continue
            value = (changes or {}).get((node, bank), units)
            lines.append(f"c{node}_{bank} {node}_{bank} a_{bank} {value}p")
        # coupling to the next bank's fixed node must not count in the match
        lines.append(f"cx_{bank} a_{bank} f_{BANKS[(BANKS.index(bank) + 1) % 8]} 50f")
        for node in ("a", *UNITS):
            lines.append(f"cv{node}_{bank} {node}_{bank} vss {(loads or {}).get((node, bank), 100)}f")
            lines.append(f"cs{node}_{bank} {node}_{bank} 0 200f")
    lines.append("cvss vss 0 1p")
    return "\n".join([f".subckt ossiq_caparray {' '.join(ports)} vss", *lines, ".ends", ""])


def run_array(tmp_path, text):
    work = tmp_path / "benches"
    work.mkdir(parents=True)
    shutil.copy(ROOT / "benches/array_iq.sp", work)
    shutil.copy(ROOT / "benches/harness.inc", work)
    (tmp_path / "stand_in.spice").write_text(text)
    deck = (work / "array_iq.sp").read_text()
    assert ARRAY_LINE in deck
    (work / "array_iq.sp").write_text(deck.replace(ARRAY_LINE, ".include ../stand_in.spice"))
    return run_deck(work, "array_iq.sp", 120)


def test_equal_banks_read_zero(tmp_path):
    code, figures, log = run_array(tmp_path, stand_in())
    assert code == 0, log
    assert figures["iq_error_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("bank", ["q1p", "i1p"])
def test_one_extra_msb_unit(tmp_path, bank):
    # code 8 joins 15 and 8 units against 15 and 9: 1 pF in a mean of 23.5 pF
    code, figures, log = run_array(tmp_path, stand_in({("g8", bank): 9}))
    assert code == 0, log
    assert figures["iq_error_pct"] == pytest.approx(100 / 23.5, rel=1e-4)


@pytest.mark.parametrize("lsb, fixed, expected", [
    (16.5, 15.0, 100 * 0.5 / 16.25),
    (16.2, 15.3, 100 * 0.3 / 15.15),
])
def test_worst_pair_and_code(tmp_path, lsb, fixed, expected):
    # q1p's lsb counts at code 1 and later, i2n's fixed units at every code
    changes = {("g1", "q1p"): lsb - 15, ("f", "i2n"): fixed}
    code, figures, log = run_array(tmp_path, stand_in(changes))
    assert code == 0, log
    assert figures["iq_error_pct"] == pytest.approx(expected, rel=1e-4)


def test_open_group_voids_run(tmp_path):
    code, figures, log = run_array(tmp_path, stand_in(missing={("g4", "q2n")}))
    assert code != 0, log
    assert "iq_error_pct" not in figures


def test_missing_array_voids_run(tmp_path):
    code, figures, log = run_array(tmp_path, "* no array here\n")
    assert code != 0, log
    assert "iq_error_pct" not in figures


def run_loads(tmp_path, text):
    code, _, log = run_array(tmp_path, text)
    assert code == 0, log
    (tmp_path / "run.log").write_text(log)
    done = subprocess.run([sys.executable, str(ROOT / "tools/array_loads.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    return {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}


def test_loads_of_the_stand_in(tmp_path):
    # each bank's output reaches the next bank's f, which leaks half of 50 fF between integrators
    figures = run_loads(tmp_path, stand_in())
    assert figures["a_i2n_vss_ff"] == pytest.approx(300, rel=1e-4)
    assert figures["a_i2n_banks_ff"] == pytest.approx(50, rel=1e-4)
    assert figures["f_q1p_banks_ff"] == pytest.approx(50, rel=1e-4)
    assert figures["a_vss_spread_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["leak_ff"] == pytest.approx(25, rel=1e-4)
    assert figures["coupling_ff"] == pytest.approx(50, rel=1e-4)


@pytest.mark.parametrize("node, bank, figure", [("a", "q2n", "a_vss_spread_pct"), ("f", "i1p", "f_vss_spread_pct")])
def test_one_heavy_node_of_the_stand_in(tmp_path, node, bank, figure):
    figures = run_loads(tmp_path, stand_in(loads={(node, bank): 160}))
    assert figures[figure] == pytest.approx(20, rel=1e-4)
