import re
import shutil
import subprocess
from pathlib import Path

import pytest
from benchrun import FIGURE, two_pole_margin

ROOT = Path(__file__).resolve().parents[1]
STANDIN = "tests/cases/loop_margin_standin.sp"

# stand-in loop: 1 kohm source into 3 kohm || 20 kohm, half of the output fed back differentially
LOAD = 1 / (1 / 3e3 + 1 / 20e3)
DIVIDER = LOAD / (LOAD + 1e3)
DEFAULTS = {"ad": 2e4, "p1": 1e4, "p2": 1e8, "acm": 1e3, "q1": 3e4, "q2": 3e7}


def run_standin(tmp_path, **params):
    """Run the stand-in deck with some .param values replaced, return (exit code, figures, log)."""
    deck = (ROOT / STANDIN).read_text()
    for name, value in params.items():
        deck, count = re.subn(rf"(?<= ){name}=\S+", f"{name}={value:g}", deck, count=1)
        assert count == 1, name
    work = tmp_path / "tests/cases"
    work.mkdir(parents=True)
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches/loop_margin.inc", tmp_path / "benches")
    (work / "standin.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=work, capture_output=True, text=True,
                          timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done.returncode, figures, done.stdout + done.stderr


def expected_margins(ad, p1, p2, acm, q1, q2):
    # the stand-in doubles the differential second pole at code 15 and the common-mode one at code 0
    return {
        "pm_diff_code0_deg": two_pole_margin(ad * 0.5 * DIVIDER, p1, p2),
        "pm_diff_code15_deg": two_pole_margin(ad * 0.5 * DIVIDER, p1, 2 * p2),
        "pm_cm_code0_deg": two_pole_margin(acm * DIVIDER, q1, 2 * q2),
        "pm_cm_code15_deg": two_pole_margin(acm * DIVIDER, q1, q2),
    }


@pytest.mark.parametrize("changes, worst", [
    ({}, "diff code 0"),
    ({"p2": 2e8, "q2": 1.5e7}, "cm code 15"),
])
def test_standin_margins(tmp_path, changes, worst):
    code, figures, log = run_standin(tmp_path, **changes)
    assert code == 0, log
    expected = expected_margins(**{**DEFAULTS, **changes})
    for name, margin in expected.items():
        assert figures[name] == pytest.approx(margin, abs=0.3), name
    assert figures["pm_deg"] == pytest.approx(min(expected.values()), abs=0.3)
    assert re.search(rf"^worst: {worst}$", log, flags=re.M)


def test_reference_moves_with_gain():
    # the tolerance above is well inside what a factor of 2 in loop gain moves
    margins = expected_margins(**DEFAULTS)
    doubled = expected_margins(**{**DEFAULTS, "ad": 4e4})
    assert abs(doubled["pm_diff_code0_deg"] - margins["pm_diff_code0_deg"]) > 3


@pytest.mark.parametrize("changes", [
    {"acm": 0.5},
    {"ad": 1e9, "p2": 1e12},
])
def test_standin_without_crossing_fails(tmp_path, changes):
    code, figures, log = run_standin(tmp_path, **changes)
    assert code != 0
    assert "pm_deg" not in figures
    assert "no unity crossing" in log


def test_standin_away_from_common_mode_fails(tmp_path):
    code, figures, log = run_standin(tmp_path, offset=0.5)
    assert code != 0
    assert "pm_deg" not in figures
    assert "away from vcm" in log
