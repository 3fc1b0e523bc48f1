import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_fit as fit  # noqa: E402
import model_records as records  # noqa: E402

MODEL = ROOT / "model/ossiq_filter.sv"


@pytest.fixture(scope="module")
def tone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tone")
    return records.compile_bench(folder, "model/ossiq_tone_tb.sv")


@pytest.fixture(scope="module")
def impulse(tmp_path_factory):
    folder = tmp_path_factory.mktemp("impulse")
    return records.compile_bench(folder, "model/ossiq_impulse_tb.sv")


def run(binary, *arguments):
    done = subprocess.run(["vvp", "-n", str(binary)] + [str(argument) for argument in arguments],
                          capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done.returncode, figures, done.stdout + done.stderr


def test_plan_values_without_a_file(tone):
    code, figures, log = run(tone)
    assert code == 0, log
    for path in ("i", "q"):
        assert figures[f"irr_{path}_db"] == pytest.approx(31.376, abs=0.01)
        assert figures[f"gain_{path}_db"] == pytest.approx(6.021, abs=0.01)


def test_plan_values_from_a_file(tone, tmp_path):
    fit.write_params(tmp_path / "plan.txt", fit.PLAN, 6)
    code, figures, log = run(tone, f"+model_params={tmp_path / 'plan.txt'}", "+code=6")
    assert code == 0, log
    assert figures["irr_i_db"] == pytest.approx(31.376, abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(6.021, abs=0.01)


@pytest.mark.parametrize("rate", ["s1_in_q", "s1_cross_i", "b1_back_i", "b1_cross_q", "b2_in_i", "b2_cross_q"])
def test_factor_of_two_follows_the_equations(tone, tmp_path, rate):
    rates = dict(fit.PLAN, **{rate: 2 * fit.PLAN[rate]})
    fit.write_params(tmp_path / "p.txt", rates, 6)
    code, figures, log = run(tone, f"+model_params={tmp_path / 'p.txt'}", "+code=6")
    assert code == 0, log
    expected = fit.model_rejection(rates)
    for path in ("i", "q"):
        assert figures[f"irr_{path}_db"] == pytest.approx(expected[path], abs=0.05), path
    assert min(figures["irr_i_db"], figures["irr_q_db"]) < 31.376 - 1.5


def test_damping_enters_with_its_sign(tone, tmp_path):
    rates = dict(fit.PLAN, b2_damp_i=-0.1 * fit.W_O, b2_damp_q=-0.05 * fit.W_O)
    fit.write_params(tmp_path / "p.txt", rates, 6)
    code, figures, log = run(tone, f"+model_params={tmp_path / 'p.txt'}", "+code=6")
    assert code == 0, log
    expected = fit.model_rejection(rates)
    assert figures["irr_i_db"] == pytest.approx(expected["i"], abs=0.05)
    assert figures["irr_q_db"] == pytest.approx(expected["q"], abs=0.05)
    assert expected["i"] != pytest.approx(expected["q"], abs=0.2)


@pytest.mark.parametrize("code", [0, 15])
def test_rates_follow_the_code(tone, tmp_path, code):
    fit.write_params(tmp_path / "p.txt", fit.PLAN, 6)
    done, figures, log = run(tone, f"+model_params={tmp_path / 'p.txt'}", f"+code={code}")
    assert done == 0, log
    expected = fit.model_rejection(fit.PLAN, scale=fit.code_scale(code, 6))
    assert figures["irr_i_db"] == pytest.approx(expected["i"], abs=0.05)
    assert abs(figures["irr_i_db"] - 31.376) > 3


def test_short_silences_the_outputs(tone):
    code, figures, log = run(tone, "+short=1")
    assert code == 0, log
    assert figures["wanted_i"] == 0 and figures["wanted_q"] == 0


@pytest.mark.parametrize("damage", ["missing_file", "missing_name", "twice", "garbled", "unknown", "empty"])
def test_model_refuses_a_bad_parameter_file(tone, tmp_path, damage):
    path = tmp_path / "p.txt"
    fit.write_params(path, fit.PLAN, 6)
    lines = path.read_text().splitlines()
    if damage == "missing_file":
        path.unlink()
    elif damage == "missing_name":
        path.write_text("\n".join(lines[:-1]) + "\n")
    elif damage == "twice":
        path.write_text("\n".join(lines[:-1] + [lines[1]]) + "\n")
    elif damage == "garbled":
        path.write_text("\n".join(lines[:3] + ["s1_damp_i minus"] + lines[4:]) + "\n")
    elif damage == "unknown":
        path.write_text("\n".join(lines[:-1] + ["b3_in_i 1.0"]) + "\n")
    elif damage == "empty":
        path.write_text("")
    code, figures, log = run(tone, f"+model_params={path}")
    assert code != 0
    assert "FATAL" in log
    assert "irr_i_db" not in figures


def test_unknown_code_holds_the_states(tmp_path):
    bench = tmp_path / "hold_tb.sv"
    bench.write_text("""`timescale 1ns / 1ps
module hold_tb;
  real in_i = 1.0, in_q = 0.0, out_i, out_q;
  logic [3:0] code = 4'bxxxx;
  logic short = 1'b0;
  ossiq_filter dut (.*);
  initial begin
    #100.5 $display("held = %g", out_i);
    code = 4'd6;
    #1000 $display("after = %g", out_i);
    $finish;
  end
endmodule
""")
    binary = tmp_path / "hold.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(bench)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    code, figures, log = run(binary)
    assert code == 0, log
    assert figures["held"] == 0
    assert 0.01 < abs(figures["after"]) < 10


def test_impulse_responses_give_the_transfer_function(impulse, tmp_path):
    rates = dict(fit.PLAN, s1_cross_q=1.1 * fit.PLAN["s1_cross_q"])
    fit.write_params(tmp_path / "p.txt", rates, 6)
    data = tmp_path / "impulse.txt"
    code, _, log = run(impulse, f"+model_params={tmp_path / 'p.txt'}", "+code=6", f"+out={data}")
    assert code == 0, log
    responses = records.read_impulses(data)
    frequency = [1e6, 2.5e6, 4e6]
    h = fit.response(rates, frequency)
    expected = abs(fit.quadrature(h[:, fit.STATES.index("oi"), 0], h[:, fit.STATES.index("oi"), 1])[0])
    assert records.quadrature_gain(responses, frequency) == pytest.approx(expected, rel=1e-3)
    expected_q = abs(fit.quadrature(h[:, fit.STATES.index("oq"), 0], h[:, fit.STATES.index("oq"), 1])[0])
    assert records.quadrature_gain(responses, frequency, output=1) == pytest.approx(expected_q, rel=1e-3)


def test_impulse_bench_needs_an_output(impulse):
    code, _, log = run(impulse)
    assert code != 0 and "FATAL" in log


def test_search_on_the_plan(impulse, tmp_path):
    fit.write_params(tmp_path / "p.txt", fit.PLAN, 6)
    centres = {}
    for code in (5, 6, 7):
        data = tmp_path / f"impulse_{code}.txt"
        done, _, log = run(impulse, f"+model_params={tmp_path / 'p.txt'}", f"+code={code}", f"+out={data}")
        assert done == 0, log
        centres[code] = fit.centre(records.TUNE_POINTS, records.quadrature_gain(records.read_impulses(data), records.TUNE_POINTS))
    assert centres[6] == pytest.approx(2.5e6, rel=0.01)
    assert centres[5] > centres[6] > centres[7]
    assert fit.closest_code(centres) == 6
