import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import system_bench as bench  # noqa: E402

VDD = 1.8


def uneven_times(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return times * stop / times[-1]


def pwl_value(pwl, time_ns):
    words = pwl[len("pwl("):-1].split()
    times = [float(word[:-1]) for word in words[0::2]]
    values = [float(word) for word in words[1::2]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    return np.interp(time_ns, times, values)


# single-bin DFT

def test_tone_phasor_known_answer():
    frequency = 2.5e6
    times = uneven_times(4e-6, 4000)
    values = 1.0 + 0.1 * np.cos(2 * np.pi * frequency * times + 0.3) + 0.05 * np.cos(2 * np.pi * 2 * frequency * times)
    phasor = bench.tone_phasor(times, values, frequency, 0.8e-6, 8)
    assert abs(phasor) == pytest.approx(0.1, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.3, abs=1e-3)


def test_tone_phasor_sees_sign_of_quadrature():
    frequency = 2.5e6
    times = uneven_times(4e-6, 4000)
    leading = bench.tone_phasor(times, np.sin(2 * np.pi * frequency * times), frequency, 0, 8)
    lagging = bench.tone_phasor(times, -np.sin(2 * np.pi * frequency * times), frequency, 0, 8)
    assert np.angle(leading) == pytest.approx(-np.pi / 2, abs=1e-3)
    assert np.angle(lagging) == pytest.approx(np.pi / 2, abs=1e-3)


def test_tone_phasor_refuses_short_or_broken_waveforms():
    times = uneven_times(2e-6, 2000)
    values = np.cos(2 * np.pi * 2.5e6 * times)
    with pytest.raises(bench.BenchError, match="window"):
        bench.tone_phasor(times, values, 2.5e6, 0, 8)
    with pytest.raises(bench.BenchError, match="points"):
        bench.tone_phasor(times[::100], values[::100], 2.5e6, 0, 4)
    values[10] = np.nan
    with pytest.raises(bench.BenchError, match="non-number"):
        bench.tone_phasor(times, values, 2.5e6, 0, 4)
    with pytest.raises(bench.BenchError):
        bench.tone_phasor([], [], 2.5e6, 0, 4)


def test_rejection_db_orders_wanted_over_image():
    assert bench.rejection_db(1.0, 0.1) == pytest.approx(20.0)
    assert bench.rejection_db(0.1, 1.0) == pytest.approx(-20.0)
    with pytest.raises(bench.BenchError):
        bench.rejection_db(1.0, 0.0)
    with pytest.raises(bench.BenchError):
        bench.rejection_db(float("nan"), 0.1)


def test_worst_picks_lowest_in_either_order():
    assert bench.worst({"i": 30.0, "q": 29.0}) == ("q", 29.0)
    assert bench.worst({"i": 29.0, "q": 30.0}) == ("i", 29.0)
    with pytest.raises(bench.BenchError):
        bench.worst({})
    with pytest.raises(bench.BenchError):
        bench.worst({"i": float("nan"), "q": 30.0})


# control word and serial port

def test_word_bits_and_pins():
    bits = bench.word_bits(5, 1, 9)
    assert bits == [1, 0, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1]
    levels = bench.pin_levels(bits)
    assert [levels[f"code{index}"] for index in range(4)] == [1, 0, 1, 0]
    assert levels["short"] == 1
    assert [levels[f"sel{index}"] for index in range(4)] == [1, 0, 0, 1]
    assert [levels[f"codeb{index}"] for index in range(4)] == [0, 1, 0, 1]
    with pytest.raises(bench.BenchError):
        bench.word_bits(16, 0, 0)
    with pytest.raises(bench.BenchError):
        bench.word_bits(5, 0, 0, force=2)


def test_loop_code_on_the_pins_without_force():
    bits = bench.word_bits(12, 0, 3, force=0, background=1, request=1)
    assert bits[:3] == [0, 1, 1]
    levels = bench.pin_levels(bits)
    assert [levels[f"code{index}"] for index in range(4)] == [0, 1, 1, 0]
    levels = bench.pin_levels(bits, loop_code=9)
    assert [levels[f"code{index}"] for index in range(4)] == [1, 0, 0, 1]
    assert [levels[f"codeb{index}"] for index in range(4)] == [0, 1, 1, 0]
    assert [levels[f"sel{index}"] for index in range(4)] == [1, 1, 0, 0]


def test_filter_complement_keeps_the_loop_bits():
    tuned = bench.word_bits(5, 0, 0)
    complement = bench.filter_complement(tuned)
    assert complement == [1, 0, 0, 1, 0, 1, 0, 1, 1, 1, 1, 1]
    assert [bench.pin_levels(complement)[f"code{index}"] for index in range(4)] == [0, 1, 0, 1]
    with pytest.raises(bench.BenchError):
        bench.filter_complement(tuned[1:])
    with pytest.raises(bench.BenchError):
        bench.pin_levels(tuned + [0])


def test_compare_bits_finds_wrong_and_undecided_pins():
    expected = bench.pin_levels(bench.word_bits(6, 0, 0))
    volts = {pin: VDD if level else 0.0 for pin, level in expected.items()}
    assert bench.compare_bits(volts, expected, VDD) == []
    volts["code1"] = 0.0
    volts["sel3"] = 0.9
    volts["codeb2"] = VDD
    assert bench.compare_bits(volts, expected, VDD) == ["code1", "sel3", "codeb2"]
    del volts["short"]
    with pytest.raises(bench.BenchError):
        bench.compare_bits(volts, expected, VDD)


@pytest.mark.parametrize("overlap", [False, True])
def test_serial_sources_shift_msb_first_and_load_with_clock_low(overlap):
    words = [bench.word_bits(10, 1, 15), bench.word_bits(5, 0, 0)]
    sources, reads = bench.serial_sources(words, VDD, overlap=overlap)
    grid = np.arange(0, reads[-1] + 10, 0.05)
    sclk = pwl_value(sources["sclk"], grid)
    sdi = pwl_value(sources["sdi"], grid)
    sload = pwl_value(sources["sload"], grid)
    rst = pwl_value(sources["rst_n"], grid)
    assert rst[0] == 0 and rst[-1] == VDD
    assert np.all(sclk[sload > 0.1 * VDD] == 0)

    # replay the shift register and latch on the waveforms
    rises = np.flatnonzero((sclk[:-1] < VDD / 2) & (sclk[1:] >= VDD / 2))
    loads = np.flatnonzero((sload[:-1] >= VDD / 2) & (sload[1:] < VDD / 2))
    opens = np.flatnonzero((sload[:-1] < VDD / 2) & (sload[1:] >= VDD / 2))
    assert len(rises) == 24 and len(loads) == 2
    shift, latched, shifted_at_reads = [0] * 12, [], []
    for index in range(len(grid) - 1):
        if index in rises:
            assert abs(sdi[index - 20] - sdi[index + 20]) < 1e-9
            shift = shift[1:] + [int(sdi[index] > VDD / 2)]
        if index in loads:
            latched.append(list(shift))
        if any(grid[index] <= read < grid[index + 1] for read in reads):
            shifted_at_reads.append(list(shift))
    assert latched == words
    assert all(read > grid[index] for read, index in zip(reads, loads))
    assert reads[0] < grid[opens[1]]

    # with overlap the complement is read with the tuned word already in the shift register,
    # so a latch that does not hold shows the wrong word
    assert shifted_at_reads == ([words[1], words[1]] if overlap else words)


def test_top_plan_leaves_the_filter_time_to_settle():
    tuned = bench.word_bits(5, 0, 0)
    _, reads = bench.serial_sources([bench.filter_complement(tuned), tuned], VDD, overlap=True)
    plan = bench.top_plan()
    period = 1 / bench.TONE_HZ
    last_load = (reads[-1] - bench.SETTLE_NS) * 1e-9
    assert plan["plus_start"] - last_load >= 1.4e-6
    assert plan["plus_start"] + plan["cycles"] * period <= plan["switch"] * (1 + 1e-9)
    assert plan["switch"] / period == pytest.approx(round(plan["switch"] / period))
    assert plan["minus_start"] - plan["switch"] >= 5 * period * (1 - 1e-9)
    assert plan["minus_start"] + plan["cycles"] * period <= plan["stop"] * (1 + 1e-9)


# image rejection on the top-level waveforms

def top_waveforms(image_i, image_q, words, levels_at_reads=None):
    plan = bench.top_plan()
    times = uneven_times(plan["stop"], 30000)
    omega = 2 * np.pi * bench.TONE_HZ
    columns = {}
    for path, image in (("i", image_i), ("q", image_q)):
        wanted = 2 * bench.TONE_VOLTS * 2
        phase = 0.0 if path == "i" else -np.pi / 2
        amplitude = np.where(times < plan["switch"], wanted, image)
        differential = amplitude * np.cos(omega * times + phase)
        columns[f"v(out{path}p)"] = 1.0 + differential / 2
        columns[f"v(out{path}n)"] = 1.0 - differential / 2
    _, reads = bench.serial_sources(words, VDD)
    for pin in bench.PINS + bench.COMPLEMENTS:
        trace = np.zeros_like(times)
        for bits, read in zip(words, reads):
            level = (levels_at_reads or bench.pin_levels(bits))[pin]
            trace[times >= (read - 30) * 1e-9] = level * VDD
        columns[f"v(xtop.{pin})"] = trace
    return times, columns, reads


def test_judge_top_known_rejection_worst_path_either_way():
    tuned = bench.word_bits(5, 0, 0)
    words = [bench.filter_complement(tuned), tuned]
    wanted = 4 * bench.TONE_VOLTS
    for image_i, image_q, worst_path in ((wanted / 40, wanted / 30, "q"), (wanted / 30, wanted / 40, "i")):
        times, columns, reads = top_waveforms(image_i, image_q, words)
        failures, report, (path, irr) = bench.judge_top(times, columns, VDD, words, reads)
        assert failures == []
        assert path == worst_path
        assert irr == pytest.approx(20 * math.log10(30), abs=0.05)
        assert "gain_i_db = 6.021" in report


def test_judge_top_flags_a_wrong_bit_and_a_dead_filter():
    tuned = bench.word_bits(5, 0, 0)
    words = [bench.filter_complement(tuned), tuned]
    wrong = dict(bench.pin_levels(tuned), sel2=1)
    times, columns, reads = top_waveforms(0.003, 0.003, words, levels_at_reads=wrong)
    failures, _, _ = bench.judge_top(times, columns, VDD, words, reads)
    assert any("sel2" in failure for failure in failures)
    for path in ("i", "q"):
        for side in "pn":
            columns[f"v(out{path}{side})"] = 1.0 + (columns[f"v(out{path}{side})"] - 1.0) / 10
    failures, _, _ = bench.judge_top(times, columns, VDD, words, reads)
    assert any("not working" in failure for failure in failures)


# core checks

def core_figures(short_on=0.05, swap=None, open_mux=False, path=27.5e3, weaker="i"):
    stronger = "q" if weaker == "i" else "i"
    figures = {"short_off_i": 1.94, "short_off_q": 1.94, f"short_on_{weaker}": short_on,
               f"short_on_{stronger}": short_on / 2, "tap0_atest_dc": 0.001, "tap15_atest_dc": 0.001}
    rng = np.random.default_rng(3)
    dc = {tap: 1.0 + 0.002 * tap for tap in bench.TAPS}
    dc[14] = 0.62
    frequencies = [0.5e6, 1.58e6, 5e6]
    ac = {tap: rng.normal(size=3) + 1j * rng.normal(size=3) for tap in bench.TAPS if tap < 13}
    for sel in bench.TAPS:
        seen = swap.get(sel, sel) if swap else sel
        figures[f"tap{sel}_atest_dc"] = 0.001 if open_mux else dc[seen] * bench.pad_divider(0, path).real
        for tap in bench.TAPS:
            figures[f"tap{sel}_t{tap}_dc"] = dc[tap]
        if sel >= 13:
            continue
        for point, frequency in enumerate(frequencies):
            figures[f"tap{sel}_freq_f{point}"] = frequency
            atest = 0 if open_mux else bench.pad_divider(frequency, path) * ac[seen][point]
            figures[f"tap{sel}_atest_f{point}_re"] = np.real(atest)
            figures[f"tap{sel}_atest_f{point}_im"] = np.imag(atest)
            for tap in ac:
                figures[f"tap{sel}_t{tap}_f{point}_re"] = ac[tap][point].real
                figures[f"tap{sel}_t{tap}_f{point}_im"] = ac[tap][point].imag
    return figures


def test_judge_core_passes_a_working_short_and_mux():
    failures, report = bench.judge_core(core_figures())
    assert failures == []
    assert "tap_errors = 0" in report
    assert "short_db = 31.78" in report


@pytest.mark.parametrize("weaker", ["i", "q"])
def test_judge_core_takes_the_weaker_short_either_way(weaker):
    # 50 mV left of 1.94 V is 31.78 dB, and 25 mV on the other path 37.80 dB
    failures, report = bench.judge_core(core_figures(weaker=weaker))
    assert failures == []
    assert "short_db = 31.78" in report
    failures, report = bench.judge_core(core_figures(short_on=0.5, weaker=weaker))
    assert "short_db = 11.78" in report
    assert len(failures) == 1 and f"on path {weaker.upper()}," in failures[0]


def test_judge_core_flags_weak_short_open_mux_and_swapped_taps():
    failures, _ = bench.judge_core(core_figures(short_on=0.5))
    assert len(failures) == 1 and "short" in failures[0]
    failures, report = bench.judge_core(core_figures(open_mux=True))
    assert "tap_errors = 14" in report
    failures, report = bench.judge_core(core_figures(swap={1: 2, 2: 1, 7: 11, 13: 14}))
    assert "tap_errors = 4" in report
    assert any("sel 7" in failure and "outqp" in failure for failure in failures)


def test_judge_core_finds_the_path_resistance():
    for path in (20e3, 27.5e3, 60e3):
        failures, report = bench.judge_core(core_figures(path=path))
        assert failures == []
        assert f"tap_path_kohm = {path / 1e3:.4g}" in report
    # a path too slow for the pad fails, even though every tap is still told apart
    failures, report = bench.judge_core(core_figures(path=236e3))
    assert len(failures) == 1 and "236 kohm path" in failures[0]
    # one miswired tap does not move the path estimate
    failures, report = bench.judge_core(core_figures(swap={3: 4}))
    assert "tap_path_kohm = 27.5" in report


def test_judge_core_needs_every_figure():
    figures = core_figures()
    del figures["tap9_t4_f1_im"]
    with pytest.raises(bench.BenchError, match="tap9_t4_f1_im"):
        bench.judge_core(figures)


def control_reads(deck):
    """Each echoed tap or short figure with the select, short and plot that the deck reads it from."""
    control = deck.split("\n.control\n")[1].splitlines()
    select, short, shorted, solved, plot, kept, reads = 0, 0, 0, None, None, False, []
    for line in control:
        words = line.split()
        if not words:
            continue
        if line == "option keepopinfo":
            kept = True
        elif words[0] == "alterparam" and words[1].startswith("shorted="):
            shorted = int(words[1].split("=")[1])
        elif words[0] == "reset":
            select, short, solved, plot = 0, shorted, None, None
        elif words[0] == "alter" and words[1].startswith("vsel"):
            bit = int(words[1][4:])
            select = select | (1 << bit) if words[-1] == "$tune_vdd" else select & ~(1 << bit)
        elif words[0] == "alter" and words[1] == "vshort":
            short = int(words[-1] != "0")
        elif words[0] in ("op", "ac"):
            solved, plot = (select, short), words[0]
        elif words[0] == "destroy":
            solved, plot = None, None
        elif line == "setplot op1":
            assert plot == "ac" and kept
            plot = "ac_op"
        elif line == "setplot ac1":
            assert plot == "ac_op"
            plot = "ac"
        elif words[0] == "echo" and words[1].startswith(('"tap', '"short')):
            reads.append((words[1][1:], solved, plot))
    return reads


def check_core_reads(deck):
    counts = {}
    for name, solved, plot in control_reads(deck):
        counts[name] = counts.get(name, 0) + 1
        if name.startswith("short"):
            assert solved == (0, int(name.startswith("short_on"))) and plot == "ac", name
            continue
        sel = int(re.match(r"tap(\d+)_", name).group(1))
        assert solved == (sel, 0), name
        if name.endswith("_dc"):
            assert plot in ("op", "ac_op"), name
        else:
            assert plot == "ac", name
    assert all(count == 1 for count in counts.values())
    assert all(f"short_{state}_{path}" in counts for state in ("off", "on") for path in "iq")
    assert all(f"tap{sel}_atest_dc" in counts for sel in range(16))
    assert all(f"tap{sel}_t{tap}_dc" in counts for sel in bench.TAPS for tap in bench.TAPS)
    assert all(f"tap{sel}_t{tap}_f{point}_im" in counts
               for sel in range(1, 13) for tap in range(1, 13) for point in range(bench.TAP_POINTS))


def test_core_deck_reads_each_tap_at_its_own_select():
    check_core_reads(bench.core_deck("header.spice", "netlist.spice", "levels.spice"))


def test_core_deck_check_catches_a_wrong_plot_select_or_short():
    deck = bench.core_deck("header.spice", "netlist.spice", "levels.spice")
    wrong_plot = deck.replace("setplot op1\nlet tap_now = v(atest)\necho \"tap5_", "let tap_now = v(atest)\necho \"tap5_")
    wrong_select = deck.replace("alter vsel0 dc = $tune_vdd\nalter vsel1 dc = $tune_vdd\nalter vsel2 dc = 0",
                                "alter vsel0 dc = $tune_vdd\nalter vsel1 dc = 0\nalter vsel2 dc = 0", 1)
    short_left_off = deck.replace("alterparam shorted=1\n", "")
    for broken in (wrong_plot, wrong_select, short_left_off):
        assert broken != deck
        with pytest.raises(AssertionError):
            check_core_reads(broken)


# simulator output


def test_read_table(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n")
    times, columns = bench.read_table(good, ["v(b)"])
    assert list(times) == [0, 1e-9] and list(columns["v(b)"]) == [2, 2.5]
    with pytest.raises(bench.BenchError, match="no column"):
        bench.read_table(good, ["v(c)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 #oops\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(garbled, ["v(a)"])
    short = tmp_path / "short.dat"
    short.write_text(" time v(a)\n 0 1 2\n 1 1 2\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(short, ["v(a)"])
    with pytest.raises(bench.BenchError, match="no simulator output"):
        bench.read_table(tmp_path / "missing.dat", ["v(a)"])


def test_main_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() != 0
