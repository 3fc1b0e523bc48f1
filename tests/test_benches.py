"""Known-answer checks of the bench measurements on stand-ins for ossiq_core."""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from benchrun import run_deck

ROOT = Path(__file__).resolve().parents[1]
CORE_LINE = ".include ../spice/ossiq_core.spice"


def run_bench(tmp_path, bench, params=None, edit=None, harness_edit=None, core_edit=None, stand_in="ideal_core"):
    """Run a bench deck on a stand-in core (ideal_core unless named), return (exit code, figures, log)."""
    work = tmp_path / "benches"
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copytree(ROOT / "benches", work)
    core = (ROOT / f"tests/cases/{stand_in}.spice").read_text()
    for name, value in (params or {}).items():
        core, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", core, count=1)
        assert count == 1, name
    if core_edit:
        changed = core_edit(core)
        assert changed != core
        core = changed
    (tmp_path / f"{stand_in}.spice").write_text(core)
    deck = (work / f"{bench}.sp").read_text()
    assert CORE_LINE in deck
    # the stand-ins leave out opguess.inc, which holds the tap select
    deck = deck.replace(CORE_LINE, f".param vdd=1.8 select=0\n.include ../{stand_in}.spice")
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


# the ideal stand-in solved from its own state equations

PLAN_R = 7073.6
PLAN_RX = 4244.1
PLAN_UNIT = 0.6818e-12
SOURCE_R = 50


def stand_in_outputs(frequencies, code, image=False, cross=(1, 1), damping=(1, 1)):
    """Differential I and Q outputs of ideal_core.spice under the harness's quadrature drive."""
    # each integrator holds its inputs at a virtual ground, so C dx/dt = -(G x + B u), with the
    # amplifiers' gain of 5e4 taken as infinite; the states are s1, b1 and o2, I before Q
    cross_i, cross_q = (PLAN_RX * factor for factor in cross)
    damping_i, damping_q = (PLAN_R * factor for factor in damping)
    r = PLAN_R
    conductance = np.array([
        [1 / damping_i, 1 / cross_i, 0, 0, 0, 0],
        [-1 / cross_q, 1 / damping_q, 0, 0, 0, 0],
        [1 / r, 0, 1 / damping_i, 1 / cross_i, -1 / r, 0],
        [0, 1 / r, -1 / cross_q, 1 / damping_q, 0, -1 / r],
        [0, 0, 1 / r, 0, 0, 1 / cross_i],
        [0, 0, 0, 1 / r, -1 / cross_q, 0],
    ])
    drive = np.zeros(6, dtype=complex)
    drive[0] = 1 / (r / 2 + SOURCE_R)
    drive[1] = (1j if image else -1j) / (r / 2 + SOURCE_R)
    omega = 2 * np.pi * np.atleast_1d(frequencies)
    matrices = 1j * omega[:, None, None] * (16 + code) * PLAN_UNIT * np.eye(6) + conductance
    states = np.linalg.solve(matrices, np.broadcast_to(-drive[:, None], (len(omega), 6, 1)))[..., 0]
    return states[:, 4], states[:, 5]


def band_edges(frequencies, gain):
    """Edges 3 dB under the largest gain between 0.5 and 6 MHz, first rise and last fall."""
    level = gain[(frequencies >= 0.5e6) & (frequencies <= 6e6)].max() / np.sqrt(2)
    above = np.flatnonzero(gain > level)
    first, last = above[0], above[-1]
    low = np.interp(level, gain[first - 1:first + 1], frequencies[first - 1:first + 1])
    high = np.interp(level, gain[last:last + 2][::-1], frequencies[last:last + 2][::-1])
    return low, high


def stand_in_figures(cross=(1, 1), damping=(1, 1)):
    """Tuned code and each path's response figures of the ideal stand-in."""
    frequencies = np.geomspace(0.2e6, 12e6, 4001)
    centres = [np.mean(band_edges(frequencies, np.abs(stand_in_outputs(frequencies, code, False, cross, damping)[0])))
               for code in range(16)]
    code = int(np.argmin(np.abs(np.array(centres) - 2.5e6)))
    wanted = stand_in_outputs(2.5e6, code, False, cross, damping)
    image = stand_in_outputs(2.5e6, code, True, cross, damping)
    response = stand_in_outputs(frequencies, code, False, cross, damping)
    paths = {"irr_db": {}, "gain_db": {}, "edge_low_err_pct": {}, "edge_high_err_pct": {}}
    for index, path in enumerate("iq"):
        low, high = band_edges(frequencies, np.abs(response[index]))
        paths["irr_db"][path] = 20 * np.log10(abs(wanted[index][0]) / abs(image[index][0]))
        paths["gain_db"][path] = 20 * np.log10(abs(wanted[index][0]))
        paths["edge_low_err_pct"][path] = abs(low / 1e6 - 1) * 100
        paths["edge_high_err_pct"][path] = abs(high / 4e6 - 1) * 100
    return code, paths


# the figure that response.sp keeps from the two paths
WORSE = {
    "irr_db": min,
    "edge_low_err_pct": max,
    "edge_high_err_pct": max,
    "gain_db": lambda gains: max(gains, key=lambda gain: abs(gain - 6)),
}
# the deck interpolates its edges between 100 points a decade, which moves them by up to 0.015
# percentage points in these cases
TOLERANCE = {"irr_db": 0.02, "gain_db": 0.01, "edge_low_err_pct": 0.03, "edge_high_err_pct": 0.03}


def check_worse_path(figures, paths, names):
    for name in names:
        values = list(paths[name].values())
        assert abs(values[0] - values[1]) > 3 * TOLERANCE[name], name
        assert figures[name] == pytest.approx(WORSE[name](values), abs=TOLERANCE[name]), name


def test_stand_in_equations_give_plan_values():
    code, paths = stand_in_figures()
    assert code == 6
    for path in "iq":
        assert paths["irr_db"][path] == pytest.approx(31.38, abs=0.01)
        assert paths["gain_db"][path] == pytest.approx(5.90, abs=0.01)
        assert paths["edge_low_err_pct"][path] < 0.01
        assert paths["edge_high_err_pct"][path] < 0.01


@pytest.mark.parametrize("weak", ["i", "q"])
def test_response_takes_weaker_image_rejection(tmp_path, weak):
    # cross resistors 10% short into one path's integrators: that path rejects 27.26 dB, the other
    # 32.26 dB, and the lower edge moves 8.85% on that path and 8.35% on the other
    cross = (0.9, 1) if weak == "i" else (1, 0.9)
    code, paths = stand_in_figures(cross=cross)
    other = "q" if weak == "i" else "i"
    assert paths["irr_db"][weak] < paths["irr_db"][other]
    assert paths["edge_low_err_pct"][weak] > paths["edge_low_err_pct"][other]

    exit_code, figures, log = run_bench(tmp_path, "response", {f"cross_{weak}": 0.9})
    assert exit_code == 0, log
    assert figures["code"] == code == 7
    check_worse_path(figures, paths, ["irr_db", "edge_low_err_pct", "gain_db"])


@pytest.mark.parametrize("damped", ["i", "q"])
def test_response_takes_larger_edge_errors(tmp_path, damped):
    # damping resistors 20% short on one path: the lower edge moves further on the other path
    # (6.68% against 5.70%) and the upper edge further on the damped one (1.77% against 1.64%)
    damping = (0.8, 1) if damped == "i" else (1, 0.8)
    code, paths = stand_in_figures(damping=damping)
    other = "q" if damped == "i" else "i"
    assert paths["edge_low_err_pct"][other] > paths["edge_low_err_pct"][damped]
    assert paths["edge_high_err_pct"][damped] > paths["edge_high_err_pct"][other]
    assert paths["irr_db"][damped] < paths["irr_db"][other]

    exit_code, figures, log = run_bench(tmp_path, "response", {f"damping_{damped}": 0.8})
    assert exit_code == 0, log
    assert figures["code"] == code == 6
    check_worse_path(figures, paths, WORSE)


FLIPS = {
    "irr_db": ("if irr_q < irr_i", "if irr_q > irr_i"),
    "edge_low_err_pct": ("if error_low_q > error_low_i", "if error_low_q < error_low_i"),
    "edge_high_err_pct": ("if error_high_q > error_high_i", "if error_high_q < error_high_i"),
    "gain_db": ("if abs(gain_db_q - 6) > abs(gain_db_i - 6)", "if abs(gain_db_q - 6) < abs(gain_db_i - 6)"),
}


@pytest.mark.parametrize("name", FLIPS)
def test_response_better_path_is_caught(tmp_path, name):
    # a copy of response.sp with one comparison turned round reports the better path
    old, new = FLIPS[name]

    def flip(deck):
        assert deck.count(old) == 1
        return deck.replace(old, new)

    _, paths = stand_in_figures(damping=(0.8, 1))
    exit_code, figures, log = run_bench(tmp_path, "response", {"damping_i": 0.8}, edit=flip)
    assert exit_code == 0, log
    with pytest.raises(AssertionError):
        check_worse_path(figures, paths, [name])
    check_worse_path(figures, paths, [other for other in WORSE if other != name])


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


# start-up settling on startup_core.spice, in us

THRESHOLD = 0.01
CASE_LINE = re.compile(r"^(ramp_1us|forced|tap|ramp_100us): (\S+) us$")


def case_times(log):
    cases = {}
    for line in log.splitlines():
        match = CASE_LINE.match(line.strip())
        if match:
            cases[match.group(1)] = float(match.group(2))
    assert sorted(cases) == sorted(["ramp_1us", "forced", "tap", "ramp_100us"]), log
    return cases


def kick_time(gain, tau):
    # a high-pass of the 1.8 V/us supply ramp holds gain * 1.8 * tau * (1 - exp(-1 / tau)) at its end
    return tau * math.log(gain * 1.8 * tau * (1 - math.exp(-1 / tau)) / THRESHOLD)


def slow_time(level, tau):
    # the supply of the 100 us ramp lies between 0.5 and 1.5 V from 27.78 to 83.33 us, and cgate is
    # judged against its own value at 125 us
    inside, leaves = 0.5 / 1.8 * 100, 1.5 / 1.8 * 100
    peak = level * (1 - math.exp(-(leaves - inside) / tau))
    final = peak * math.exp(-(125 - leaves) / tau)
    return leaves + tau * math.log(peak / (THRESHOLD + final)) - 100


# each case with the event that makes it the slowest, its settling time, and the deck's output step;
# the forced nodes return from 0 V to vcm (1.0 V), and the tap step of 0.2 V dies away
STARTUP_CASES = {
    "ramp_1us": ({"kick_gain": 0.2, "kick_tau": "2u"}, kick_time(0.2, 2), 0.1),
    "forced": ({"force_tau": "0.9u"}, 0.9 * math.log(1.0 / THRESHOLD), 0.1),
    "tap": ({"tap_step": 0.2, "tap_tau": "1.5u"}, 1.5 * math.log(0.2 / THRESHOLD), 0.1),
    "ramp_100us": ({"slow_level": 0.1, "slow_tau": "10u"}, slow_time(0.1, 10), 0.2),
}


@pytest.mark.parametrize("slowest", STARTUP_CASES)
def test_startup_takes_slowest_case(tmp_path, slowest):
    params, expected, step = STARTUP_CASES[slowest]
    code, figures, log = run_bench(tmp_path, "startup", params, stand_in="startup_core")
    assert code == 0, log
    assert "did not settle" not in log
    cases = case_times(log)
    assert cases[slowest] == pytest.approx(expected, abs=step)
    assert all(time < expected - 0.3 for case, time in cases.items() if case != slowest)
    assert figures["settle_us"] == cases[slowest]


def test_startup_reports_whole_window_when_unsettled(tmp_path):
    # a 2 MHz tone on cgate while the bias tap is selected never dies away
    code, figures, log = run_bench(tmp_path, "startup", {"tap_tone": 0.1}, stand_in="startup_core")
    assert code == 0, log
    assert "startup: tap did not settle within its window" in log
    cases = case_times(log)
    assert cases["tap"] == pytest.approx(80 - 55.001, abs=1e-6)
    assert figures["settle_us"] == cases["tap"]
    assert cases["forced"] < 2


def test_startup_ramp_starts_from_zero(tmp_path):
    # from 0 V the watched nodes lag vcm's 1 V/us ramp by tau * (1 - exp(-1 / tau)) at its end
    code, figures, log = run_bench(tmp_path, "startup", {"force_tau": "0.9u"}, stand_in="startup_core")
    assert code == 0, log
    expected = 0.9 * math.log(0.9 * (1 - math.exp(-1 / 0.9)) / THRESHOLD)
    assert case_times(log)["ramp_1us"] == pytest.approx(expected, abs=0.1)


def test_missing_core_fails(tmp_path):
    code, figures, log = run_bench(
        tmp_path, "response",
        edit=lambda deck: deck.replace(".include ../ideal_core.spice", ""))
    assert code != 0 or not figures.get("irr_db")
