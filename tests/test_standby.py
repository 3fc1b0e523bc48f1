"""Known-answer checks of the standby bench on a stand-in for ossiq_top."""

import re
import shutil
from pathlib import Path

import pytest
from benchrun import run_deck

ROOT = Path(__file__).resolve().parents[1]
TOP_LINE = ".include ../spice/ossiq_top.spice"


def run_standby(tmp_path, params=None, edit=None):
    work = tmp_path / "benches"
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copytree(ROOT / "benches", work)
    top = (ROOT / "tests/cases/standby_top.spice").read_text()
    for name, value in (params or {}).items():
        top, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", top, count=1)
        assert count == 1, name
    if edit:
        changed = edit(top)
        assert changed != top
        top = changed
    (tmp_path / "standby_top.spice").write_text(top)
    deck = (work / "standby.sp").read_text()
    assert TOP_LINE in deck
    (work / "standby.sp").write_text(deck.replace(TOP_LINE, ".param vdd=1.8\n.include ../standby_top.spice"))
    return run_deck(work, "standby.sp", 300)


def test_standby_known(tmp_path):
    code, figures, log = run_standby(tmp_path)
    assert code == 0, log
    assert figures["standby_ua"] == pytest.approx(0.37, rel=0.01)
    # 0.1 V common-mode step into a 5 mV band: 3.0 time constants of 0.3 us
    assert figures["wake_cm_us"] == pytest.approx(0.90, abs=0.03)
    # 1% band on the tap: 4.6 time constants of 0.1 us
    assert figures["wake_bias_us"] == pytest.approx(0.46, abs=0.03)
    # 0.2 dB needs 3.8 time constants of 0.1 us, so the first cycle is the last one outside
    assert figures["wake_tone_us"] == pytest.approx(0.40, abs=0.03)
    # twice 50 mV of difference on each path, less about 1% for the 20 ns grid's chords
    assert figures["wake_tone_mv"] == pytest.approx(100, rel=0.02)
    assert figures["wake_us"] == pytest.approx(figures["wake_cm_us"])
    assert figures["standby_word_kept"] == 1


@pytest.mark.parametrize("params, slowest", [
    ({"cm_tau": "0.1u", "tone_tau": "0.4u"}, "wake_tone_us"),
    ({"cm_tau": "0.1u", "bias_tau": "0.4u"}, "wake_bias_us"),
])
def test_standby_takes_slowest(tmp_path, params, slowest):
    code, figures, log = run_standby(tmp_path, params)
    assert code == 0, log
    assert figures["wake_cm_us"] == pytest.approx(0.30, abs=0.03)
    assert figures["wake_us"] == pytest.approx(figures[slowest])
    assert figures["wake_us"] > 1.2


def test_standby_unsettled_fails(tmp_path):
    code, figures, log = run_standby(tmp_path, {"cm_tau": "2u"})
    assert code == 0, log
    assert figures["wake_us"] == 1000


def test_standby_missing_node_voids(tmp_path):
    code, figures, log = run_standby(tmp_path, edit=lambda top: top.replace(" vtap ", " vother "))
    assert code != 0 or "wake_us" not in figures


def test_standby_dead_bias_fails(tmp_path):
    code, figures, log = run_standby(tmp_path, edit=lambda top: top.replace("v = 0.73 * v(biason)", "v = 0"))
    assert code == 0, log
    assert figures["wake_us"] == 1000


def test_standby_lost_word(tmp_path):
    code, figures, log = run_standby(tmp_path, edit=lambda top: top.replace("rcode1 code1 vdd", "rcode1 code1 vss"))
    assert code == 0, log
    assert figures["standby_word_kept"] == 0
