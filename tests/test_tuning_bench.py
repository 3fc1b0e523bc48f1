import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import tuning_bench as bench  # noqa: E402
from bench_support import BenchError  # noqa: E402

VDD = 1.8


def square_wave(period, stop, start=200e-9, step=1e-9, rise=1e-9):
    times = np.arange(0, stop, step)
    phase = np.mod(times - start, period)
    high = (times > start) & (phase < period / 2)
    values = np.where(high, VDD, 0.0)
    # finite edges, so the crossing is interpolated
    return times, np.convolve(values, np.ones(int(rise / step) + 1) / (int(rise / step) + 1), mode="same")


# counts

def test_count_of_known_period():
    # 1 us over 16 periods is 256 cycles of 62.5 ns exactly
    assert bench.count_of(1e-6) == 256
    assert bench.count_of(1.0039e-6) == 256
    assert bench.count_of(1.004e-6) == 257
    assert bench.count_of(0.5e-6) == 128


def test_count_of_refuses_no_period():
    for bad in (0.0, -1e-6, float("nan"), float("inf")):
        with pytest.raises(BenchError):
            bench.count_of(bad)


def test_search_finds_largest_code_under_target():
    # period grows with the code; count(code) = 200 + 8 * code
    def period_of(code):
        return (200 + 8 * code + 0.5) * 62.5e-9 / 16

    for target, expected in ((200, 0), (247, 5), (248, 6), (400, 15), (199, 0)):
        code, visited = bench.search(period_of, target)
        assert code == expected
        assert len(visited) == 4 and visited[0] == 8


def test_search_visits_the_successive_approximation_path():
    def period_of(code):
        return (200 + 8 * code + 0.5) * 62.5e-9 / 16

    code, visited = bench.search(period_of, 247)
    assert visited == [8, 4, 6, 5]


# closest centre and ties

def test_closest_code_plain():
    centres = {4: 2.69e6, 5: 2.55e6, 6: 2.43e6}
    best, right = bench.closest_code(centres)
    assert best == 5 and right == {5}


def test_closest_code_tie_in_both_orders():
    # 2.56 and 2.45 MHz: 60 and 50 kHz away, 10 kHz apart, within 12.5 kHz
    below_closer = {1: 2.56e6, 2: 2.45e6}
    best, right = bench.closest_code(below_closer)
    assert best == 2 and right == {1, 2}
    above_closer = {1: 2.55e6, 2: 2.44e6}
    best, right = bench.closest_code(above_closer)
    assert best == 1 and right == {1, 2}
    assert bench.code_error(1, *bench.closest_code(below_closer)) == 0
    assert bench.code_error(2, *bench.closest_code(above_closer)) == 0


def test_no_tie_beyond_half_a_percent():
    # 70 and 50 kHz away, 20 kHz apart
    best, right = bench.closest_code({1: 2.57e6, 2: 2.45e6})
    assert best == 2 and right == {2}
    assert bench.code_error(1, best, right) == -1
    assert bench.code_error(3, best, right) == 1


def test_closest_code_refuses_bad_centres():
    with pytest.raises(BenchError):
        bench.closest_code({})
    with pytest.raises(BenchError):
        bench.closest_code({1: 2.5e6, 2: float("nan")})
    with pytest.raises(BenchError):
        bench.closest_code({1: 2.4e6, 2: 2.6e6})


# period from rclk

def test_read_replica_known_period():
    times, rclk = square_wave(1.0123e-6, 12e-6)
    period, startup = bench.read_replica(times, rclk, VDD, 200e-9)
    assert period == pytest.approx(1.0123e-6, rel=1e-4)
    assert startup < 10e-9


def test_read_replica_start_up_from_slow_first_periods():
    times = np.arange(0, 14e-6, 1e-9)
    edges = [0.5e-6, 2.5e-6] + [2.5e-6 + k * 1e-6 for k in range(1, 12)]
    rclk = np.zeros_like(times)
    for edge in edges:
        rclk[(times >= edge) & (times < edge + 0.3e-6)] = VDD
    period, startup = bench.read_replica(times, rclk, VDD, 0.2e-6)
    assert period == pytest.approx(1e-6, rel=1e-3)
    assert startup == pytest.approx(2.3e-6, abs=5e-9)


def test_read_replica_refuses_unsettled_or_missing():
    times = np.arange(0, 12e-6, 1e-9)
    rclk = np.zeros_like(times)
    edge, period = 0.5e-6, 0.6e-6
    while edge < 11.5e-6:
        rclk[(times >= edge) & (times < edge + 0.2e-6)] = VDD
        edge += period
        period *= 1.05
    with pytest.raises(BenchError):
        bench.read_replica(times, rclk, VDD, 0.2e-6)
    with pytest.raises(BenchError):
        bench.read_replica(times, np.zeros_like(times), VDD, 0.2e-6)
    with pytest.raises(BenchError):
        bench.read_replica(times, np.full_like(times, np.nan), VDD, 0.2e-6)


def test_lock_time_adds_every_trial():
    lock = bench.lock_time(2e-6, [1e-6, 1e-6, 1e-6, 1e-6])
    assert lock == pytest.approx(2e-6 + 4 * 18e-6 + 3 * 62.5e-9)


# ngspice figures

def test_read_centres_from_log():
    log = "tune: code 7 centre 2.32705E+06\nnoise\ntune: code 5 centre 2.54753e6\n"
    assert bench.read_centres(log) == {7: 2.32705e6, 5: 2.54753e6}


def test_read_centres_refuses_missing_or_garbled():
    with pytest.raises(BenchError):
        bench.read_centres("tune: search did not end, run void\n")
    with pytest.raises(BenchError):
        bench.read_centres("tune: code 5 centre 2.5x6\n")
    with pytest.raises(BenchError):
        bench.read_centres("tune: code 19 centre 2.5e6\n")


def test_replica_current_must_be_printed(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run_ngspice", lambda deck, folder, name: "replica_ua = nan\n")
    with pytest.raises(BenchError):
        bench.run_replica("h", "n", tmp_path, VDD, 8, 10e-6)
    monkeypatch.setattr(bench, "run_ngspice", lambda deck, folder, name: "supply measure failed\n")
    with pytest.raises(BenchError):
        bench.run_replica("h", "n", tmp_path, VDD, 8, 10e-6)
