import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench as bench  # noqa: E402
import model_fit as fit  # noqa: E402

# the bench's sweep: 0.9 to 4.5 MHz in 0.1 MHz steps
FREQUENCY = np.linspace(0.9e6, 4.5e6, 37)

# unequal on purpose: every rate differs from the plan and I from Q
KNOWN = {rate: value * (1 + 0.013 * ((index % 7) - 3)) for index, (rate, value) in enumerate(fit.PLAN.items())}
KNOWN["b2_damp_i"] = -0.04 * fit.W_O
KNOWN["b2_damp_q"] = -0.03 * fit.W_O


def drive_tables(rates, frequency=FREQUENCY, leak=None):
    """Node phasors of the model's equations with I driven alone and Q driven as the wanted tone.

    leak adds a path that the model lacks: (target, node, rate).
    """
    tables = []
    for ui, uq in ((1.0, 0.0), (0.0, -1j)):
        a, b = fit.state_matrices(rates)
        if leak:
            target, node, rate = leak
            a[fit.STATES.index(target), fit.STATES.index(node)] += rate
        system = 2j * math.pi * frequency[:, None, None] * np.eye(len(fit.STATES)) - a
        drive = np.broadcast_to((b @ np.array([ui, uq]))[:, None], (frequency.size, len(fit.STATES), 1))
        states = np.linalg.solve(system, drive)[:, :, 0]
        table = {"ui": np.full(frequency.size, ui, complex), "uq": np.full(frequency.size, uq, complex)}
        table.update({node: states[:, index] for index, node in enumerate(fit.STATES)})
        tables.append(table)
    return tables


def write_table(path, frequency, table, columns=fit.NODES):
    header = "frequency " + " ".join(f"{name} {name}" for name in columns)
    rows = [" ".join([f"{f:.9e}"] + [f"{table[name][k].real:.9e} {table[name][k].imag:.9e}" for name in columns])
            for k, f in enumerate(frequency)]
    Path(path).write_text(header + "\n" + "\n".join(rows) + "\n")


# fit

def test_fit_recovers_known_rates():
    tables = drive_tables(KNOWN)
    noise = np.random.default_rng(3)
    for table in tables:
        for node in fit.STATES:
            table[node] = table[node] * (1 + 1e-4 * noise.standard_normal(FREQUENCY.size))
    rates, residuals = fit.fit_rates(FREQUENCY, tables)
    for rate, value in KNOWN.items():
        assert rates[rate] == pytest.approx(value, rel=0.005, abs=0.005 * fit.W_O), rate
    assert max(residuals.values()) < 1e-3


def test_fit_keeps_a_swapped_cross_sign():
    swapped = dict(KNOWN, b1_cross_q=-KNOWN["b1_cross_q"])
    rates, _ = fit.fit_rates(FREQUENCY, drive_tables(swapped))
    assert rates["b1_cross_q"] == pytest.approx(swapped["b1_cross_q"], rel=0.005)
    assert rates["b1_cross_q"] < 0
    good = fit.worse_path(fit.model_rejection(KNOWN))[1]
    bad = fit.worse_path(fit.model_rejection(rates))[1]
    assert good > 25
    assert bad < good - 10


def test_fit_needs_both_drives_and_the_band():
    tables = drive_tables(KNOWN)
    with pytest.raises(fit.ModelError):
        fit.fit_rates(FREQUENCY, [])
    with pytest.raises(fit.ModelError, match="points"):
        fit.fit_rates(FREQUENCY, tables, band=(5e6, 6e6))


def test_residual_shows_a_path_the_model_lacks():
    # the stage 1 Q output reaching int2 I directly, at a tenth of a normal rate
    tables = drive_tables(KNOWN, leak=("oi", "sq", 0.1 * fit.W_O))
    _, residuals = fit.fit_rates(FREQUENCY, tables)
    assert residuals["oi"] > bench.RESIDUAL_MAX
    with pytest.raises(bench.BenchError, match="oi"):
        bench.judge_fit(residuals)
    _, clean = fit.fit_rates(FREQUENCY, drive_tables(KNOWN))
    assert bench.judge_fit(clean) < 1e-6


def test_judge_fit_refuses_missing_or_broken_residuals():
    with pytest.raises(bench.BenchError):
        bench.judge_fit({"si": 0.001})
    with pytest.raises(bench.BenchError):
        bench.judge_fit(dict.fromkeys(fit.STATES, float("nan")))
    with pytest.raises(bench.BenchError):
        bench.judge_fit(dict(dict.fromkeys(fit.STATES, 0.001), oq=float("nan")))


# data files

def test_ac_table_round_trip(tmp_path):
    table = drive_tables(KNOWN)[1]
    write_table(tmp_path / "drive.txt", FREQUENCY, table)
    frequency, read = fit.read_ac_table(tmp_path / "drive.txt")
    assert frequency == pytest.approx(FREQUENCY)
    for node in fit.NODES:
        assert read[node] == pytest.approx(table[node], rel=1e-8, abs=1e-12)


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "short_row", "no_column", "nan", "real_header"])
def test_ac_table_refuses_damage(tmp_path, damage):
    path = tmp_path / "drive.txt"
    write_table(path, FREQUENCY, drive_tables(KNOWN)[0])
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        lines[5] = lines[5].replace("e", "x", 3)
        path.write_text("\n".join(lines))
    elif damage == "short_row":
        lines[5] = " ".join(lines[5].split()[:-1])
        path.write_text("\n".join(lines))
    elif damage == "no_column":
        write_table(path, FREQUENCY, drive_tables(KNOWN)[0], columns=fit.NODES[:-1])
    elif damage == "nan":
        words = lines[5].split()
        words[3] = "nan"
        lines[5] = " ".join(words)
        path.write_text("\n".join(lines))
    elif damage == "real_header":
        lines[0] = "frequency " + " ".join(fit.NODES)
        path.write_text("\n".join(lines))
    with pytest.raises(fit.ModelError):
        fit.read_ac_table(path)


def test_params_round_trip(tmp_path):
    fit.write_params(tmp_path / "p.txt", KNOWN, 5)
    rates, code = fit.read_params(tmp_path / "p.txt")
    assert code == 5
    for rate, value in KNOWN.items():
        assert rates[rate] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines + [lines[3]],
    lambda lines: lines[:4] + ["s1_in_i three"] + lines[5:],
    lambda lines: lines + ["s9_in_i 1.0"],
    lambda lines: ["code_measured 6.5"] + lines[1:],
    lambda lines: lines[:2] + ["b1_in_i"] + lines[3:],
])
def test_params_refuse_damage(tmp_path, edit):
    fit.write_params(tmp_path / "p.txt", KNOWN, 5)
    lines = (tmp_path / "p.txt").read_text().splitlines()
    (tmp_path / "p.txt").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(fit.ModelError):
        fit.read_params(tmp_path / "p.txt")
    with pytest.raises(fit.ModelError):
        fit.read_params(tmp_path / "none.txt")


# image rejection

def test_plan_values_known_answer():
    rejection = fit.model_rejection(fit.PLAN)
    assert rejection["i"] == pytest.approx(31.376, abs=0.002)
    assert rejection["q"] == pytest.approx(31.376, abs=0.002)
    h = fit.response(fit.PLAN, fit.CENTRE_HZ)[0]
    wanted, image = fit.quadrature(h[fit.STATES.index("oi"), 0], h[fit.STATES.index("oi"), 1])
    assert 20 * math.log10(abs(wanted)) == pytest.approx(6.0206, abs=0.001)
    assert abs(wanted) > 30 * abs(image)


def test_factor_of_two_on_one_rate_is_seen():
    plan = fit.worse_path(fit.model_rejection(fit.PLAN))[1]
    for rate in ("s1_cross_i", "b1_in_q", "b2_cross_q"):
        doubled = dict(fit.PLAN, **{rate: 2 * fit.PLAN[rate]})
        assert fit.worse_path(fit.model_rejection(doubled))[1] < plan - 1.5, rate


def test_transistor_combination_matches_the_model():
    tables = drive_tables(KNOWN)
    transistor = fit.transistor_rejection(FREQUENCY, *tables)
    model = fit.model_rejection(KNOWN)
    for path in ("i", "q"):
        assert transistor[path] == pytest.approx(model[path], abs=1e-6)
    assert transistor["i"] != pytest.approx(transistor["q"], abs=0.05)


def test_transistor_combination_sign():
    # a Q run that carried the image's Q would turn the ratio over
    drive_i, drive_q = drive_tables(fit.PLAN)
    flipped = {node: -value for node, value in drive_q.items()}
    assert fit.transistor_rejection(FREQUENCY, drive_i, drive_q)["i"] == pytest.approx(31.376, abs=0.002)
    assert fit.transistor_rejection(FREQUENCY, drive_i, flipped)["i"] == pytest.approx(-31.376, abs=0.002)


def test_transistor_combination_needs_the_centre_point():
    tables = drive_tables(KNOWN, frequency=FREQUENCY + 0.05e6)
    with pytest.raises(fit.ModelError, match="2.5"):
        fit.transistor_rejection(FREQUENCY + 0.05e6, *tables)


@pytest.mark.parametrize("weak", ["i", "q"])
def test_worse_path_in_both_orders(weak):
    rates = dict(fit.PLAN)
    rates[f"s1_cross_{weak}"] *= 1.05
    tables = drive_tables(rates)
    transistor = fit.transistor_rejection(FREQUENCY, *tables)
    strong = "q" if weak == "i" else "i"
    assert transistor[weak] < transistor[strong] - 0.5
    assert fit.worse_path(transistor) == (weak, transistor[weak])


def test_worse_path_picks_the_lower():
    assert fit.worse_path({"i": 30.0, "q": 29.0}) == ("q", 29.0)
    assert fit.worse_path({"i": 29.0, "q": 30.0}) == ("i", 29.0)
    with pytest.raises(fit.ModelError):
        fit.worse_path({"i": 30.0})
    with pytest.raises(fit.ModelError):
        fit.worse_path({"i": float("nan"), "q": 30.0})


def test_code_scale():
    assert fit.code_scale(6, 6) == 1.0
    assert fit.code_scale(0, 6) == pytest.approx(21 / 15)
    assert fit.code_scale(15, 6) == pytest.approx(21 / 30)


# code search

def test_centre_of_the_plan():
    gain = abs(fit.quadrature(*fit.response(fit.PLAN, fit.log_points(0.2e6, 12e6, 40))[:, 4, :].T)[0])
    centre = fit.centre(fit.log_points(0.2e6, 12e6, 40), gain)
    assert centre == pytest.approx(2.5e6, rel=0.01)
    slower = abs(fit.quadrature(*fit.response(fit.PLAN, fit.log_points(0.2e6, 12e6, 40), 0.8)[:, 4, :].T)[0])
    assert fit.centre(fit.log_points(0.2e6, 12e6, 40), slower) == pytest.approx(2.0e6, rel=0.01)


def test_log_points_match_ngspice():
    points = fit.log_points(0.2e6, 12e6, 40)
    assert points[0] == 0.2e6
    assert len(points) == 72
    assert points[-1] <= 12e6
    assert points[40] == pytest.approx(2e6)


def test_centre_refuses_a_curve_without_edges():
    frequency = fit.log_points(0.2e6, 12e6, 40)
    with pytest.raises(fit.ModelError):
        fit.centre(frequency, np.ones_like(frequency))
    with pytest.raises(fit.ModelError):
        fit.centre(frequency, np.full_like(frequency, np.nan))


def test_closest_code_in_both_orders_and_ties():
    assert fit.closest_code({5: 2.6e6, 6: 2.45e6}) == 6
    assert fit.closest_code({5: 2.55e6, 6: 2.4e6}) == 5
    assert fit.closest_code({6: 2.4e6, 5: 2.6e6}) == 5
    with pytest.raises(fit.ModelError):
        fit.closest_code({})


# the bench on the ideal stand-in core

def ideal_setup(tmp_path, monkeypatch, params=None):
    benches = tmp_path / "benches"
    shutil.copytree(ROOT / "benches", benches)
    harness = (benches / "harness.inc").read_text()
    assert ".include opguess.inc" in harness
    (benches / "harness.inc").write_text(harness.replace(".include opguess.inc", ""))
    core = (ROOT / "tests/cases/ideal_core.spice").read_text()
    for name, value in (params or {}).items():
        core = core.replace(f"{name}=1 ", f"{name}={value} ", 1)
    (tmp_path / "ideal_core.spice").write_text(core)
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setattr(bench, "BENCHES", benches)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "ideal_core.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    return run


def figures_of(text):
    return bench.read_figures(text)


def test_bench_on_the_ideal_core(tmp_path, monkeypatch, capsys):
    run = ideal_setup(tmp_path, monkeypatch)
    assert bench.main() == 0
    figures = figures_of(capsys.readouterr().out)

    # the stand-in keeps 16 fixed units of 0.6818 pF and tunes to code 6, the plan's 15 pF
    assert figures["code"] == 6
    farads = 22 * 0.6818e-12
    rates, measured = fit.read_params(run / "model_params.txt")
    assert measured == 6
    assert rates["s1_in_i"] == pytest.approx(-2 / (7073.6 * farads), rel=0.005)
    assert rates["b1_back_q"] == pytest.approx(1 / (7073.6 * farads), rel=0.005)
    assert rates["b2_cross_i"] == pytest.approx(-1 / (4244.1 * farads), rel=0.005)
    assert rates["s1_cross_q"] == pytest.approx(1 / (4244.1 * farads), rel=0.005)
    assert figures["fit_residual_pct"] < 0.1

    for name in ("irr_transistor_db", "irr_fit_db", "irr_model_db"):
        assert figures[name] == pytest.approx(31.376, abs=0.02), name
    assert figures["irr_err_db"] < 0.02
    assert figures["gain_model_i_db"] == pytest.approx(6.02, abs=0.02)


def test_bench_fails_without_the_core(tmp_path, monkeypatch, capsys):
    ideal_setup(tmp_path, monkeypatch)
    (tmp_path / "ideal_core.spice").write_text("* empty\n")
    assert bench.main() == 1
    out = capsys.readouterr()
    assert "irr_err_db" not in out.out
    assert "ngspice failed" in out.err


def test_bench_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main() == 2


def test_probe_sweep_holds_the_centre():
    words = bench.SWEEP.split()
    count, start, stop = int(words[2]), float(words[3][:-3]) * 1e6, float(words[4][:-3]) * 1e6
    points = np.linspace(start, stop, count)
    assert abs(points - fit.CENTRE_HZ).min() < 1e-3
    assert start <= fit.FIT_BAND_HZ[0] and stop >= fit.FIT_BAND_HZ[1]


def test_bench_follows_a_short_cross_string(tmp_path, monkeypatch, capsys):
    ideal_setup(tmp_path, monkeypatch)
    core = (tmp_path / "ideal_core.spice").read_text()
    for line in ("rx1 s1qp s1vgip {rx*cross_i}", "rx2 s1qn s1vgin {rx*cross_i}"):
        assert line in core
        core = core.replace(line, line.replace("{rx*cross_i}", "{rx*cross_i*5/6}"))
    (tmp_path / "ideal_core.spice").write_text(core)
    assert bench.main() == 0
    figures = figures_of(capsys.readouterr().out)

    # the fault moves the centre, so the code may move too
    scale = 22 / (16 + figures["code"])
    expected = fit.model_rejection(dict(fit.PLAN, s1_cross_i=1.2 * fit.PLAN["s1_cross_i"]), scale=scale)
    assert figures["irr_transistor_i_db"] == pytest.approx(expected["i"], abs=0.05)
    assert figures["irr_transistor_q_db"] == pytest.approx(expected["q"], abs=0.05)
    assert figures["irr_transistor_db"] < 27
    assert figures["irr_err_db"] < 0.05


def test_bench_fails_when_the_model_does_not_build(tmp_path, monkeypatch, capsys):
    ideal_setup(tmp_path, monkeypatch)
    monkeypatch.setattr(bench, "MODEL_SOURCES", ["model/no_such_filter.sv", "model/ossiq_tone_tb.sv"])
    assert bench.main() == 1
    out = capsys.readouterr()
    assert "irr_err_db" not in out.out
    assert "iverilog" in out.err
