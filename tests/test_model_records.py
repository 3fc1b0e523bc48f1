import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_fit as fit  # noqa: E402
import model_records as records  # noqa: E402


def test_unit_sigmas_from_the_kit():
    # a 2.85 by 4.82 um unit: 115 ohm head at 3.73%, 578 ohm body at 0.56%
    assert records.resistor_unit_sigma() == pytest.approx(0.00774, rel=0.01)
    assert records.resistor_unit_sigma(width=1.0, length=1.7) > 2 * records.resistor_unit_sigma()
    assert records.capacitor_unit_sigma() == pytest.approx(4.7e-3 / 18.465, rel=1e-6)


def test_rate_sigmas_follow_the_strings():
    strings, bank = records.rate_sigmas(6)
    unit = records.resistor_unit_sigma()
    assert strings["s1_in_i"] == pytest.approx(unit / math.sqrt(10))
    assert strings["b1_cross_q"] == pytest.approx(unit / math.sqrt(12))
    assert strings["b2_damp_i"] == 0
    assert bank == pytest.approx(records.capacitor_unit_sigma() / math.sqrt(42))
    assert records.rate_sigmas(0)[1] > records.rate_sigmas(15)[1]


def test_draws_have_the_stated_spread():
    generator = np.random.default_rng(5)
    drawn = records.draw_rates(fit.PLAN, 6, 20000, generator)
    strings, _ = records.rate_sigmas(6)
    for rate in ("s1_in_q", "b1_cross_i", "b2_in_i"):
        spread = np.std(drawn[rate] / fit.PLAN[rate])
        assert spread == pytest.approx(strings[rate], rel=0.05), rate
    assert np.all(drawn["b2_damp_q"] == 0)
    # one bank draw scales every rate into an integrator alike
    ratio = drawn["b1_in_i"] / drawn["b1_back_i"] * fit.PLAN["b1_back_i"] / fit.PLAN["b1_in_i"]
    assert np.std(ratio) == pytest.approx(math.hypot(strings["b1_in_i"], strings["b1_back_i"]), rel=0.05)


def test_batch_rejection_matches_the_model():
    generator = np.random.default_rng(7)
    drawn = records.draw_rates(fit.PLAN, 6, 5, generator)
    batch = records.rejections(drawn, 0.9)
    for index in range(5):
        one = {rate: float(values[index]) for rate, values in drawn.items()}
        assert batch[index] == pytest.approx(fit.worse_path(fit.model_rejection(one, scale=0.9))[1], abs=1e-9)


@pytest.mark.parametrize("weak", ["i", "q"])
def test_batch_rejection_takes_the_worse_path(weak):
    rates = {rate: np.array([value]) for rate, value in fit.PLAN.items()}
    rates[f"s1_cross_{weak}"] = rates[f"s1_cross_{weak}"] * 1.05
    single = fit.model_rejection({rate: float(value[0]) for rate, value in rates.items()})
    assert records.rejections(rates, 1.0)[0] == pytest.approx(single[weak], abs=1e-9)
    assert single[weak] < min(single.values()) + 1e-9


def write_impulses(path, steps, tail=0.0, rows=None):
    decay = np.exp(-np.arange(steps) / 200)
    data = np.concatenate([np.stack([decay, 0.5 * decay], axis=1)] * 2)
    data[-1, 0] += tail
    np.savetxt(path, data[:rows] if rows else data)


def test_impulses_read_back(tmp_path):
    write_impulses(tmp_path / "a.txt", 4000)
    assert records.read_impulses(tmp_path / "a.txt", 4000).shape == (2, 4000, 2)


@pytest.mark.parametrize("damage", ["missing", "short", "not_settled", "garbled"])
def test_impulses_refuse_damage(tmp_path, damage):
    path = tmp_path / "a.txt"
    if damage == "short":
        write_impulses(path, 4000, rows=7999)
    elif damage == "not_settled":
        write_impulses(path, 4000, tail=0.01)
    elif damage == "garbled":
        write_impulses(path, 4000)
        lines = path.read_text().splitlines()
        lines[10] = "x y"
        path.write_text("\n".join(lines))
    with pytest.raises(records.RecordError):
        records.read_impulses(path, 4000)


def test_quadrature_gain_of_one_pole():
    # a complex pole at +2 MHz: h(t) = exp((-a + jw) t), sampled after a pulse of one step,
    # so each sample is the step times h; the Q pulse enters as j
    steps, a, w = 20000, 2 * math.pi * 0.5e6, 2 * math.pi * 2e6
    times = (np.arange(steps) + 0.5) * records.STEP_S
    pole = np.exp((-a + 1j * w) * times) * records.STEP_S
    responses = np.zeros((2, steps, 2))
    responses[0, :, 0], responses[0, :, 1] = pole.real, pole.imag
    responses[1, :, 0], responses[1, :, 1] = -pole.imag, pole.real
    frequency = np.array([2e6, 1e6, 3.5e6])
    expected = 1 / abs(a + 1j * (2 * math.pi * frequency - w))
    assert records.quadrature_gain(responses, frequency) == pytest.approx(expected, rel=0.002)
    assert records.quadrature_gain(responses, frequency, output=1) == pytest.approx(expected, rel=0.002)


def test_measured_refuses_a_log_of_another_code(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    fit.write_params(folder / "model_params.txt", fit.PLAN, 5)
    (folder / "probe.log").write_text("tune: code 5 centre 2.5e6\n")
    (folder / "command.log").write_text("code = 6\nirr_transistor_db = 30\n")
    with pytest.raises(records.RecordError):
        records.measured(tmp_path, "tt")
    (folder / "command.log").write_text("code = 5\nirr_transistor_db = 30\n")
    rates, code, figures, centres = records.measured(tmp_path, "tt")
    assert code == 5 and figures["irr_transistor_db"] == 30 and centres == {5: 2.5e6}
