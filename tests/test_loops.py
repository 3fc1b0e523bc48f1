"""Checks of the loop-breaking core generator and of the loops bench on an ideal stand-in."""

import cmath
import math
import re
import shutil
import sys
from pathlib import Path

import pytest
from benchrun import run_deck, two_pole_margin

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import loops_core  # noqa: E402

CORE_LINE = ".include ../build/ossiq_core_loops.spice"
UNIT = 0.6818e-12
R = 7073.6
RX = 4244.1
# own feedback and total conductance at the virtual grounds of the stand-in
NETWORK = {"xa2": (1 / R, 1 / (R / 2 + 50) + 1 / R + 1 / RX), "xa5": (0, 1 / R + 1 / RX)}
INSTANCES = {"xi1": "xa1", "xq1": "xa2", "xi2": "xa3", "xq2": "xa4", "xi3": "xa5", "xq3": "xa6"}

# two-pole differential path and two-pole common-mode path, outputs from ideal sources
STANDIN_AMP = """
.subckt loop_amp inp inn outp outn vcm sensep sensen ad=1e4 p1=10k p2=300meg acm=1e3 q1=30k q2=300meg
gd1 0 d1 inp inn {ad/1k}
rd1 d1 0 1k
cd1 d1 0 {1/(6.283185307*p1*1k)}
ed2 d2x 0 d1 0 1
rd2 d2x d2 1k
cd2 d2 0 {1/(6.283185307*p2*1k)}
bc1 0 c1 i = {acm/1k} * ((v(sensep) + v(sensen)) / 2 - v(vcm))
rc1 c1 0 1k
cc1 c1 0 {1/(6.283185307*q1*1k)}
ec2 c2x 0 c1 0 1
rc2 c2x c2 1k
cc2 c2 0 {1/(6.283185307*q2*1k)}
bop outp 0 v = v(vcm) + v(d2) / 2 - v(c2)
bon outn 0 v = v(vcm) - v(d2) / 2 - v(c2)
.ends
"""

STANDIN_INTEGRATOR = """
.subckt ideal_integrator vgp vgn outp outn vcm c0 c1 c2 c3 vdd cu=0.6818p p2=300meg acm=1e3 q2=300meg
xbp outp vgp c0 c1 c2 c3 vdd ideal_bank cu={cu}
xbn outn vgn c0 c1 c2 c3 vdd ideal_bank cu={cu}
xamp vgn vgp loopp loopn vcm outp outn loop_amp p2={p2} acm={acm} q2={q2}
vloopp loopp outp dc 0 ac 0
vloopn loopn outn dc 0 ac 0
iloopp 0 loopp dc 0 ac 0
iloopn 0 loopn dc 0 ac 0
.ends
"""


def integrator_margin(gain, pole1, pole2, capacitance, g_own, g_total):
    """Phase margin of a two-pole amplifier fed back through its integrator network.

    The amplifier output reaches its virtual ground through the capacitor and its own
    resistor, against all conductance there; the other amplifiers are taken as quiet.
    """
    def loop(f):
        s = 2j * math.pi * f
        amplifier = gain / (1 + 1j * f / pole1) / (1 + 1j * f / pole2)
        return amplifier * (s * capacitance + g_own) / (s * capacitance + g_total)
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop(low)))


def standin_core(settings):
    """The ideal core with the stand-in amplifiers; settings maps xa1..xa6 to parameters."""
    text = (ROOT / "tests/cases/ideal_core.spice").read_text()
    text = re.sub(r"\.subckt ideal_integrator .*?\.ends\n", STANDIN_INTEGRATOR.lstrip("\n"),
                  text, count=1, flags=re.S)
    text = text.replace(".subckt ideal_amp", STANDIN_AMP + "\n.subckt ideal_amp", 1)
    for old, new in INSTANCES.items():
        pattern = rf"^{old} (.*ideal_integrator cu=\{{unit\}})$"
        extra = " ".join(f"{key}={value}" for key, value in settings.get(new, {}).items())
        text, count = re.subn(pattern, rf"{new} \1 {extra}", text, count=1, flags=re.M)
        assert count == 1, old
    return text


def miller_core(settings):
    """The ideal core with amplifiers whose miller banks switch on the code complements."""
    text = (ROOT / "tests/cases/ideal_core.spice").read_text()
    amplifier = (ROOT / "tests/cases/miller_amp.spice").read_text()
    text = text.replace(".subckt ossiq_core", amplifier + "\n.subckt ossiq_core", 1)
    for old, new in INSTANCES.items():
        pattern = rf"^{old} (.*) code0 code1 code2 code3 vdd ideal_integrator cu=\{{unit\}}$"
        extra = " ".join(f"{key}={value}" for key, value in settings.get(new, {}).items())
        replacement = (rf"{new} \1 code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 vdd "
                       rf"miller_integrator cu={{unit}} {extra}")
        text, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
        assert count == 1, old
    return text


def run_loops(tmp_path, settings, edit=None, core=standin_core):
    work = tmp_path / "benches"
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copytree(ROOT / "benches", work)
    (tmp_path / "standin_core.spice").write_text(core(settings))
    deck = (work / "loops.sp").read_text()
    assert CORE_LINE in deck
    deck = deck.replace(CORE_LINE, ".param vdd=1.8\n.include ../standin_core.spice")
    if edit:
        deck = edit(deck)
    (work / "loops.sp").write_text(deck)
    return run_deck(work, "loops.sp", 600)


def test_two_pole_margin_reference():
    assert two_pole_margin(1e4, 1e4, 1e15) == pytest.approx(90.0, abs=0.01)
    # second pole at the gain-bandwidth: crossing at 0.786 of it, 90 - 38.17 degrees
    assert two_pole_margin(1e4, 1e4, 1e8) == pytest.approx(51.83, abs=0.05)


@pytest.mark.parametrize("weak_diff, weak_cm", [("xa2", "xa5"), ("xa5", "xa2")])
def test_loops_known_margins(tmp_path, weak_diff, weak_cm):
    settings = {weak_diff: {"p2": "100meg"}, weak_cm: {"q2": "60meg"}}
    code, figures, log = run_loops(tmp_path, settings)
    assert code == 0, log
    codes = (0, 15, int(figures["code"]))
    diff_expected = min(integrator_margin(1e4, 1e4, 1e8, (16 + code) * UNIT, *NETWORK[weak_diff])
                        for code in codes)
    cm_expected = two_pole_margin(1e3, 3e4, 6e7)
    assert figures["pm_diff_deg"] == pytest.approx(diff_expected, abs=0.5)
    assert figures["pm_cm_deg"] == pytest.approx(cm_expected, abs=0.5)
    assert re.search(rf"worst differential: {weak_diff} diff code 15", log)
    assert re.search(rf"worst common mode: {weak_cm} cm code \d+", log)


def test_loops_covers_three_codes(tmp_path):
    code, figures, log = run_loops(tmp_path, {})
    assert code == 0, log
    tuned = int(figures["code"])
    codes = {int(value) for value in re.findall(r"margin: xa1 diff code (\d+)", log)}
    assert codes == {0, 15, tuned}
    assert len(re.findall(r"^margin: ", log, flags=re.M)) == 12 * len(codes)


def miller_margin(amplifier, code):
    """Margin of the miller stand-in with 100 MHz second pole, its first pole following the code."""
    return integrator_margin(1e4, 1e4 * 31 / (16 + code), 1e8, (16 + code) * UNIT, *NETWORK[amplifier])


def test_loops_steps_miller_banks(tmp_path):
    code, figures, log = run_loops(tmp_path, {"xa2": {"p2": "100meg"}}, core=miller_core)
    assert code == 0, log
    margins = re.findall(r"^margin: xa2 diff code (\d+) (\S+) deg", log, flags=re.M)
    assert {int(c) for c, _ in margins} == {0, 15, int(figures["code"])}
    for c, margin in margins:
        assert float(margin) == pytest.approx(miller_margin("xa2", int(c)), abs=0.5)
    assert figures["pm_diff_deg"] == pytest.approx(miller_margin("xa2", 0), abs=0.5)
    assert re.search(r"worst differential: xa2 diff code 0$", log, flags=re.M)


def test_loops_complement_slip_is_seen(tmp_path):
    # a bench that leaves codeb[3:0] at the tuned code holds the miller banks there
    def slip(deck):
        deck, count = re.subn(r"^\s*alter vcb\d dc = .*$", "", deck, flags=re.M)
        assert count == 4
        return deck
    code, figures, log = run_loops(tmp_path, {"xa2": {"p2": "100meg"}}, edit=slip, core=miller_core)
    assert code == 0, log
    codes = (0, 15, int(figures["code"]))
    expected = min(miller_margin("xa2", c) for c in codes)
    assert abs(figures["pm_diff_deg"] - expected) > 2


def test_loops_without_crossing_is_void(tmp_path):
    code, figures, log = run_loops(tmp_path, {"xa3": {"acm": "0.5"}})
    assert code != 0
    assert "pm_cm_deg" not in figures
    assert "pm_diff_deg" not in figures


def test_loops_missing_core_fails(tmp_path):
    code, figures, log = run_loops(
        tmp_path, {}, edit=lambda deck: deck.replace(".include ../standin_core.spice", ""))
    assert code != 0 or "pm_diff_deg" not in figures


def test_generator_probes_every_amplifier():
    core = (ROOT / "spice/ossiq_core.spice").read_text()
    amp = (ROOT / "spice/ossiq_amp.spice").read_text()
    text = loops_core.loops_core(core, amp, "../spice")
    probed = re.findall(r"^(xa\d) .* (\S+)_loops$", text, flags=re.M)
    # every amplifier keeps its own compensation
    assert probed == re.findall(r"^(xa\d) .* (ossiq_amp\S*)$", core, flags=re.M)
    assert [cell for _, cell in probed] == ["ossiq_amp"] * 2 + ["ossiq_amp_bq"] * 4
    assert not re.search(r"^x.* ossiq_amp(_bq)?( |$)", text, flags=re.M)
    assert re.search(r"^\.subckt ossiq_amp_loops ", text, flags=re.M)
    assert re.search(r"^\.subckt ossiq_amp_bq_loops ", text, flags=re.M)
    assert re.search(r"^xopamp inp inn loopp loopn .* ossiq_opamp$", text, flags=re.M)
    assert re.search(r"^xopamp inp inn loopp loopn .* ossiq_opamp_bq$", text, flags=re.M)
    assert text.count("vloopp loopp outp dc 0 ac 0") == 2
    assert text.count("iloopn 0 loopn dc 0 ac 0") == 2
    assert ".include ../spice/ossiq_capbank.spice" in text
    # the product netlist is left as it was
    assert "loopp" not in amp and "loopp" not in core


def without_subckt(text, name):
    text, count = re.subn(rf"^\.subckt {name} .*?^\.ends.*?$", "", text, flags=re.M | re.S)
    assert count == 1
    return text


def test_generator_rejects_wrong_inputs():
    core = (ROOT / "spice/ossiq_core.spice").read_text()
    amp = (ROOT / "spice/ossiq_amp.spice").read_text()
    wrong_amps = [
        amp.replace("ossiq_opamp", "other_opamp"),
        amp.replace(" ossiq_opamp_bq\n", " ossiq_opamp\n"),
        amp.replace(" ossiq_opamp\n", " ossiq_opamp_bq\n"),
        without_subckt(amp, "ossiq_amp"),
        without_subckt(amp, "ossiq_amp_bq"),
        amp.replace("ossiq_amp inp inn outp outn", "ossiq_amp inp inn outn outp", 1),
        amp.replace("ossiq_amp_bq inp inn outp outn", "ossiq_amp_bq inp inn outn outp", 1),
    ]
    for wrong in wrong_amps:
        assert wrong != amp
        with pytest.raises(loops_core.LoopsError):
            loops_core.loops_core(core, wrong, "../spice")
    with pytest.raises(loops_core.LoopsError):
        loops_core.loops_core(core.replace(".include ossiq_amp.spice", ""), amp, "../spice")
    with pytest.raises(loops_core.LoopsError):
        loops_core.loops_core(re.sub(r"^xa6 .*$", "", core, flags=re.M), amp, "../spice")


def test_generator_command(tmp_path):
    out = tmp_path / "core_loops.spice"
    assert loops_core.main(["--core", str(ROOT / "spice/ossiq_core.spice"),
                            "--amp", str(ROOT / "spice/ossiq_amp.spice"), "--out", str(out)]) == 0
    assert "ossiq_amp_loops" in out.read_text()
    assert loops_core.main(["--core", str(tmp_path / "missing.spice"), "--out", str(out)]) != 0
