"""Checks of the bias loop bench on an ideal stand-in for ossiq_bias."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import bias_loop  # noqa: E402
from bench_support import BenchError, read_figures  # noqa: E402

CASE = ROOT / "tests/cases/ideal_bias.spice"

# stand-in values in SI units, written over the defaults of the case file
STANDIN = dict(g1=1e-3, r1=100e3, c1=159.155e-12, g2=1e-3, r2=3e3, c2=17.45e-12, rin=30e3, cin=2e-12,
               rs=1e-3, ls=1e-15, rz=1e3, lz=1e-3, cz=1e-9,
               g3=1e-3, r3=1e3, c3=1e-12, g4=0.5e-3, r4=1e3, c4=1e-12)
# the gate of xmgm in the stand-in
GATE_R, GATE_C = 1e12, 1e-15


def notch(f0, impedance, rz, rs):
    """Divider values for a notch at f0: rz-lz-cz to ground behind rs."""
    w0 = 2 * math.pi * f0
    return dict(rs=rs, ls=1e-15, rz=rz, lz=impedance / w0, cz=1 / (impedance * w0))


def resonance(f0, impedance, q):
    """Divider values for a second-order lowpass: ls and rs in series, cz to ground."""
    w0 = 2 * math.pi * f0
    return dict(rs=impedance / q, ls=impedance / w0, rz=1e-3, lz=1e-15, cz=1 / (impedance * w0))


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def rc(f, r, c):
    return 1 / (1 / r + 2j * math.pi * f * c)


def vgsr_gain(p, f):
    """Loop gain at the gate of xmvgs: xmvgs into sense, the divider, gfeed into vgs and the gate."""
    s = 2j * math.pi * f
    series = p["rs"] + s * p["ls"]
    shunt = p["rz"] + s * p["lz"] + 1 / (s * p["cz"])
    divider = shunt / (series + shunt)
    vgs = parallel(rc(f, p["r2"], p["c2"]), rc(f, p["rin"], p["cin"]))
    return p["g1"] * rc(f, p["r1"], p["c1"]) * divider * p["g2"] * vgs


def cgm_gain(p, f):
    """Loop gain at the gate of xmpref, negative for the positive feedback of the core."""
    gate = parallel(rc(f, p["r3"], p["c3"]), rc(f, GATE_R, GATE_C))
    pgate = parallel(rc(f, p["r4"], p["c4"]), rc(f, p["rin"], p["cin"]))
    return -p["g3"] * gate * p["g4"] * pgate


def crossings(gain, p, low=10.0, high=1e10):
    """(margin in degrees, unity in MHz) at every unity crossing, by bisection on a fine grid."""
    points = 20000
    grid = [low * (high / low) ** (k / points) for k in range(points + 1)]
    above = [abs(gain(p, f)) >= 1 for f in grid]
    found = []
    for k in range(points):
        if above[k] == above[k + 1]:
            continue
        a, b = grid[k], grid[k + 1]
        for _ in range(100):
            middle = math.sqrt(a * b)
            if (abs(gain(p, middle)) >= 1) == above[k]:
                a = middle
            else:
                b = middle
        phase = math.degrees(cmath.phase(gain(p, a)))
        found.append(((180 + phase + 180) % 360 - 180, a / 1e6))
    return found


def standin(values):
    """The case file with values written over the defaults of ossiq_bias."""
    text = CASE.read_text()
    start = text.index(".subckt ossiq_bias ")
    end = text.index("\n\n", start)
    header = text[start:end]
    for name, value in values.items():
        header, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value:.6g}", header, count=1)
        assert count == 1, name
    return text[:start] + header + text[end:]


def run_bench(tmp_path, changes=None, netlist_text=None, environment=None):
    """Run tools/bias_loop.py as signoff does, return (exit code, figures, output)."""
    values = dict(STANDIN, **(changes or {}))
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text if netlist_text is not None else standin(values))
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path))
    if environment is not None:
        env = environment
    done = subprocess.run([sys.executable, str(ROOT / "tools/bias_loop.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    return done.returncode, read_figures(done.stdout), done.stdout + done.stderr


def margin_lines(output, loop):
    return [(float(m), float(f)) for m, f in
            re.findall(rf"^margin: {loop} (\S+) deg at (\S+) MHz$", output, flags=re.M)]


def test_model_reference():
    # 272.7 over poles at 10 kHz and 3.0 MHz crosses at 2.2 MHz with 180 - 89.7 - 36.2 degrees
    (margin, unity), = crossings(vgsr_gain, STANDIN)
    assert margin == pytest.approx(54.0, abs=0.1)
    assert unity == pytest.approx(2.2, abs=0.01)
    # 1 mS into 1 kohm, then 0.5 mS into 1 kohm against the 30 kohm gate
    assert abs(cgm_gain(STANDIN, 10)) == pytest.approx(0.5 * 30 / 31, rel=1e-4)


def test_known_margin(tmp_path):
    code, figures, output = run_bench(tmp_path)
    assert code == 0, output
    (margin, unity), = crossings(vgsr_gain, STANDIN)
    assert figures["bias_pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["bias_unity_mhz"] == pytest.approx(unity, rel=0.01)
    assert figures["bias_vgsr_db"] == pytest.approx(20 * math.log10(abs(vgsr_gain(STANDIN, 10))), abs=0.05)
    peak = 20 * math.log10(abs(cgm_gain(STANDIN, 10)))
    assert figures["bias_cgm_peak_db"] == pytest.approx(peak, abs=0.05)
    assert len(margin_lines(output, "vgsr")) == 1
    assert re.search(r"^margin: cgm no unity crossing", output, flags=re.M)
    assert re.search(r"^worst loop: vgsr$", output, flags=re.M)


def test_first_pole_moves_unity(tmp_path):
    changes = {"c1": STANDIN["c1"] / 2}
    code, figures, output = run_bench(tmp_path, changes)
    assert code == 0, output
    (margin, unity), = crossings(vgsr_gain, dict(STANDIN, **changes))
    assert figures["bias_unity_mhz"] == pytest.approx(unity, rel=0.01)
    assert figures["bias_pm_deg"] == pytest.approx(margin, abs=0.3)


@pytest.mark.parametrize("divider, worst", [
    # the crossing into a notch at 300 kHz has the least margin
    (notch(300e3, 1000, 100, 2900), 0),
    # with a resonance at 8 MHz, above the main crossing, the crossing past its peak has the least
    (resonance(8e6, 1000, 4), 2),
], ids=["first", "last"])
def test_worst_of_several_crossings(tmp_path, divider, worst):
    changes = dict(divider)
    if worst == 2:
        changes["c2"] = 1e-12
    values = dict(STANDIN, **changes)
    expected = crossings(vgsr_gain, values)
    assert len(expected) == 3
    assert min(range(3), key=lambda k: expected[k][0]) == worst
    code, figures, output = run_bench(tmp_path, changes)
    assert code == 0, output
    found = margin_lines(output, "vgsr")
    assert len(found) == 3
    for (margin, unity), (want_margin, want_unity) in zip(found, expected):
        assert margin == pytest.approx(want_margin, abs=2)
        assert unity == pytest.approx(want_unity, rel=0.02)
    assert figures["bias_pm_deg"] == pytest.approx(expected[worst][0], abs=2)
    assert figures["bias_unity_mhz"] == pytest.approx(expected[worst][1], rel=0.02)


@pytest.mark.parametrize("c3, worst", [(100e-12, "vgsr"), (10e-12, "cgm")])
def test_worst_loop_both_orders(tmp_path, c3, worst):
    # g4 negative turns the core stand-in into a negative feedback loop with a crossing of its own
    changes = {"g4": -20e-3, "c3": c3}
    values = dict(STANDIN, **changes)
    (vgsr_margin, vgsr_unity), = crossings(vgsr_gain, values)
    (cgm_margin, cgm_unity), = crossings(cgm_gain, values)
    assert (vgsr_margin < cgm_margin) == (worst == "vgsr")
    assert abs(vgsr_margin - cgm_margin) > 5
    code, figures, output = run_bench(tmp_path, changes)
    assert code == 0, output
    expected = {"vgsr": (vgsr_margin, vgsr_unity), "cgm": (cgm_margin, cgm_unity)}[worst]
    assert figures["bias_pm_deg"] == pytest.approx(expected[0], abs=0.5)
    assert figures["bias_unity_mhz"] == pytest.approx(expected[1], rel=0.01)
    assert re.search(rf"^worst loop: {worst}$", output, flags=re.M)


def test_latching_core_gives_negative_margin(tmp_path):
    # with positive feedback above unity at DC the margin is the lag at the crossing, so negative
    changes = {"g4": 2e-3, "c3": 100e-12}
    values = dict(STANDIN, **changes)
    (margin, unity), = crossings(cgm_gain, values)
    assert margin < -5
    code, figures, output = run_bench(tmp_path, changes)
    assert code == 0, output
    assert figures["bias_pm_deg"] == pytest.approx(margin, abs=0.5)
    assert re.search(r"^worst loop: cgm$", output, flags=re.M)


def test_no_unity_crossing_is_void(tmp_path):
    code, figures, output = run_bench(tmp_path, {"g1": 2e-6})
    assert code != 0
    assert "no unity crossing" in output
    assert "bias_pm_deg" not in figures


def test_gain_at_sweep_end_is_void(tmp_path):
    code, figures, output = run_bench(tmp_path, {"c1": 1e-18, "c2": 1e-18, "cin": 1e-18})
    assert code != 0
    assert "above unity at the end of the sweep" in output
    assert "bias_pm_deg" not in figures


def test_missing_cell_fails(tmp_path):
    text = standin(STANDIN).replace("ossiq_bias", "other_bias")
    code, figures, output = run_bench(tmp_path, netlist_text=text)
    assert code != 0
    assert not figures


def test_missing_netlist_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "missing.spice"), SIGNOFF_DIR=str(tmp_path))
    code, figures, output = run_bench(tmp_path, environment=env)
    assert code != 0
    assert not figures


def test_outside_signoff_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    code, figures, output = run_bench(tmp_path, environment=env)
    assert code != 0
    assert not figures


def test_probed_cell_of_the_product():
    netlist = ROOT / "spice/ossiq_bias.spice"
    product = netlist.read_text()
    text = bias_loop.probed_cell(netlist)
    assert text.startswith(".subckt ossiq_bias_loop vdd vss ig1a ")
    assert text.rstrip().endswith(".ends ossiq_bias_loop")
    assert re.search(r"^xmvgs sense vgsgate vss vss sky130_fd_pr__nfet_01v8 ", text, flags=re.M)
    assert re.search(r"^xmpref gate prefgate vdd vdd sky130_fd_pr__pfet_01v8 ", text, flags=re.M)
    for line in ["vprobevgs vgs vgsgate dc 0 ac 0", "iprobevgs 0 vgs dc 0 ac 0",
                 "vprobegm pgate prefgate dc 0 ac 0", "iprobegm 0 pgate dc 0 ac 0"]:
        assert re.search(rf"^{line}$", text, flags=re.M), line
    # every other device is carried over as it is
    devices = [line for line in product.splitlines() if re.match(r"x", line)]
    kept = [line for line in text.splitlines() if re.match(r"x", line)]
    assert len(kept) == len(devices)
    assert len(set(devices) - set(kept)) == 2
    assert "probe" not in product


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("xmvgs sense vgs ", "xmvgs sense cgate "),
    lambda text: text.replace("xmpref gate pgate ", "xmpref gate gate "),
    lambda text: re.sub(r"^xmvgs .*$", "", text, flags=re.M),
    lambda text: text.replace(".ends ossiq_bias", ""),
    lambda text: text + text,
    lambda text: text.replace("rvgs vgs vss", "rvgs vgs vgsgate"),
], ids=["vgs_gate", "pref_gate", "no_mvgs", "no_ends", "twice", "net_taken"])
def test_probed_cell_rejects_wrong_inputs(tmp_path, edit):
    text = (ROOT / "spice/ossiq_bias.spice").read_text()
    changed = edit(text)
    assert changed != text
    netlist = tmp_path / "cells.spice"
    netlist.write_text(changed)
    with pytest.raises(BenchError):
        bias_loop.probed_cell(netlist)
