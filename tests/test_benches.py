"""Known-answer checks of the bench measurements on an ideal stand-in for ossiq_core."""

import re
import shutil
from pathlib import Path

import pytest
from benchrun import run_deck

ROOT = Path(__file__).resolve().parents[1]
CORE_LINE = ".include ../spice/ossiq_core.spice"


def run_bench(tmp_path, bench, params=None, edit=None, harness_edit=None, core_edit=None):
    """Run a bench deck on the ideal core, return (exit code, figures, log)."""
    work = tmp_path / "benches"
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copytree(ROOT / "benches", work)
    core = (ROOT / "tests/cases/ideal_core.spice").read_text()
    for name, value in (params or {}).items():
        core, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", core, count=1)
        assert count == 1, name
    if core_edit:
        changed = core_edit(core)
        assert changed != core
        core = changed
    (tmp_path / "ideal_core.spice").write_text(core)
    deck = (work / f"{bench}.sp").read_text()
    assert CORE_LINE in deck
    # the stand-ins leave out opguess.inc, which holds the tap select
    deck = deck.replace(CORE_LINE, ".param vdd=1.8 select=0\n.include ../ideal_core.spice")
    if edit:
        deck = edit(deck)
    if harness_edit:
        harness = (work / "harness.inc").read_text()
        changed = harness_edit(harness)
        assert changed != harness
        (work / "harness.inc").write_text(changed)
    (work / f"{bench}.sp").write_text(deck)
    return run_deck(work, f"{bench}.sp", 300)


def test_response_plan_values(tmp_path):
    code, figures, log = run_bench(tmp_path, "response")
    assert code == 0, log
    assert figures["code"] == 6
    # 6.02 dB less 0.12 dB for the 50 ohm sources against 3.54 kohm
    assert figures["gain_db"] == pytest.approx(5.90, abs=0.03)
    assert figures["irr_db"] == pytest.approx(31.38, abs=0.1)
    assert figures["edge_low_err_pct"] < 0.1
    assert figures["edge_high_err_pct"] < 0.1


def test_response_slow_rc_moves_code(tmp_path):
    # RC 25% high needs 17.6 units: code 2 (18 units) lies closer than code 1
    code, figures, log = run_bench(tmp_path, "response", {"rc": 1.25})
    assert code == 0, log
    assert figures["code"] == 2
    # the residual tuning error of a half unit shows on both edges
    assert 1.5 < figures["edge_low_err_pct"] < 3.5
    assert 1.5 < figures["edge_high_err_pct"] < 3.5


@pytest.mark.parametrize("params", [{"out_q": 0.8}, {"out_i": 0.8}])
def test_response_takes_worse_path(tmp_path, params):
    code, figures, log = run_bench(tmp_path, "response", params)
    assert code == 0, log
    # one path's output 20% low costs 1.94 dB on that path alone
    assert figures["gain_db"] == pytest.approx(5.90 - 1.94, abs=0.03)


def test_response_image_sign(tmp_path):
    # Q leading I puts the drive on the image side: no passband, so the run is void
    def swap(harness):
        harness = harness.replace("ac 0.5 -90 sin", "ac 0.5 temp sin")
        harness = harness.replace("ac 0.5 90 sin", "ac 0.5 -90 sin")
        return harness.replace("ac 0.5 temp sin", "ac 0.5 90 sin")
    code, figures, log = run_bench(tmp_path, "response", harness_edit=swap)
    assert code != 0
    assert "irr_db" not in figures


def test_response_tune_visits_few_codes(tmp_path):
    code, figures, log = run_bench(tmp_path, "response")
    assert code == 0, log
    visits = [line for line in log.splitlines() if line.startswith("tune: code")]
    assert 3 <= len(visits) <= 6


def test_response_tune_takes_closest_centre(tmp_path):
    # RC 26.3% high needs 17.43 units, so code 1 puts the centre 2.5% high and code 2 3.2% low.
    # Damping resistors 5% long narrow the band, which gives code 1 the larger lower-edge error,
    # so a search that chose by edge error would take code 2.
    params = {"rc": 1.2626, "r": "{7427.3*scale*rc}"}
    code, figures, log = run_bench(tmp_path, "response", params)
    assert code == 0, log
    assert figures["code"] == 1
    assert figures["edge_low_err_pct"] > 6


@pytest.mark.parametrize("params,tuned", [({"rc": 0.7}, 15), ({"rc": 1.6}, 0)])
def test_response_tune_reaches_both_ends(tmp_path, params, tuned):
    code, figures, log = run_bench(tmp_path, "response", params)
    assert code == 0, log
    assert figures["code"] == tuned


def test_response_tune_voids_an_unordered_bank(tmp_path):
    # bits 1 and 2 crossed: code 5 then adds less than code 3, on the search's own path
    def cross(harness):
        harness = harness.replace("vc1 code1 ", "vc1 code_swap ")
        harness = harness.replace("vc2 code2 ", "vc2 code1 ")
        return harness.replace("vc1 code_swap ", "vc1 code2 ")
    code, figures, log = run_bench(tmp_path, "response", harness_edit=cross)
    assert code != 0
    assert "centre does not fall with the code" in log
    assert "irr_db" not in figures


def test_offset_known(tmp_path):
    for first, second in ((0.005, 0.008), (0.008, 0.005)):
        code, figures, log = run_bench(tmp_path / f"{first}", "offset",
                                       {"offset_i": first, "offset_q": second})
        assert code == 0, log
        assert figures["vos_mv"] == pytest.approx(8.0, abs=0.01)


def tap_mux(core):
    """A decoder in place of the pad load: select 9 to 12 read the outputs through 20 kohm, any other 0 V."""
    select = "((v(sel0) > 0.9) + 2 * (v(sel1) > 0.9) + 4 * (v(sel2) > 0.9) + 8 * (v(sel3) > 0.9))"
    taps = {9: "outip", 10: "outin", 11: "outqp", 12: "outqn"}
    choice = "0"
    for tap, node in taps.items():
        choice = f"(abs({select} - {tap}) < 0.5 ? v({node}) : {choice})"
    return core.replace("ratest atest vss 1meg", f"btap tapped vss v = {choice}\nratest tapped atest 20k")


def test_offset_taps_known(tmp_path):
    for first, second in ((0.005, 0.008), (0.008, 0.005)):
        code, figures, log = run_bench(tmp_path / f"{first}", "offset",
                                       {"offset_i": first, "offset_q": second}, core_edit=tap_mux)
        assert code == 0, log
        assert "Error" not in log
        # the 20 kohm into the bench's 1 Mohm pad load keeps 98% of each reading
        assert figures["vos_tap_i_mv"] == pytest.approx(first * 1000 / 1.02, abs=0.01)
        assert figures["vos_tap_q_mv"] == pytest.approx(second * 1000 / 1.02, abs=0.01)


def test_power_known(tmp_path):
    code, figures, log = run_bench(tmp_path, "power", {"supply_load": 1800})
    assert code == 0, log
    # 1 mA in the load plus 10.8 uA in the twelve switch dividers of the stand-in
    assert figures["p_mw"] == pytest.approx(1.8194, abs=0.002)


def test_noise_scale(tmp_path):
    code, plain, log = run_bench(tmp_path / "plain", "noise")
    assert code == 0, log
    # the plan's resistor budget is 89 uV at ss_hot, about 75 uV at 27 C
    assert 70 < plain["vn_uvrms"] < 83
    code, scaled, log = run_bench(tmp_path / "scaled", "noise", {"scale": 4})
    assert code == 0, log
    # four times the resistance at the same RC doubles the noise voltage
    assert scaled["vn_uvrms"] / plain["vn_uvrms"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("params", [{"cubic_i": 0.4353}, {"cubic_q": 0.4353}])
def test_im3_known(tmp_path, params):
    code, figures, log = run_bench(tmp_path, "im3", params)
    assert code == 0, log
    # k x^3 on 175 mV tones: products 3/4 k A^3 against tones grown to A + 9/4 k A^3
    assert figures["im3_dbc"] == pytest.approx(-40.26, abs=0.3)


def test_missing_core_fails(tmp_path):
    code, figures, log = run_bench(
        tmp_path, "response",
        edit=lambda deck: deck.replace(".include ../ideal_core.spice", ""))
    assert code != 0 or not figures.get("irr_db")
