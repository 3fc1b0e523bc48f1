import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import ctrl_bench  # noqa: E402

BENCH_PASS = """\
model: code 6 short 0, 2.5 MHz, gain 6.02 dB
ctrl_bench: 12122 checks, 0 failures
ctrl_bench: end
"""

BENCH_FAILS = """\
FAIL load after reset, no new data, sload high, latch at 16.0 ns: 000000000000, expected 100011000000
FAIL shift, sdo at 48.0 ns: 000000000000, expected 000000000001
FAIL model gain at +2.5 MHz, code 6: 2.10 dB, expected 5.00 to 7.00 dB
ctrl_bench: 12122 checks, 3 failures
ctrl_bench: end
"""

RESET_PASS = """\
ctrl_reset: 847 samples, 0 of 23 output bits unknown
ctrl_reset: end
"""

RESET_UNKNOWN = """\
ctrl_reset: output bit 8 unknown in reset with scrambled inputs at 16.0 ns
ctrl_reset: output bit 13 unknown in release, no clock at 1215.0 ns
ctrl_reset: 847 samples, 2 of 23 output bits unknown
ctrl_reset: end
"""

# a planted slip: the shift register resets to zero and the latch to the reset word
ZERO_SHIFT_RESET = ("      shift <= RESET_WORD;", "      shift <= '0;")
# the search keeps a trial bit whose count is over TARGET
INVERTED_SEARCH = ("assign keep = count <= TARGET;", "assign keep = count > TARGET;")
# the latch forgets its reset
LATCH_NO_RESET = ("if (!rst_n)     held <= RESET_WORD;", "if (1'b0) held <= RESET_WORD;")


def test_bench_log_counts():
    assert ctrl_bench.read_bench_log(BENCH_PASS) == (12122, 0)
    assert ctrl_bench.read_bench_log(BENCH_FAILS) == (12122, 3)


@pytest.mark.parametrize("text", [
    "",
    BENCH_PASS.replace("ctrl_bench: end\n", ""),
    BENCH_PASS.replace("12122 checks", "many checks"),
    BENCH_PASS + "ctrl_bench: 10 checks, 0 failures\n",
    BENCH_FAILS.replace("3 failures", "2 failures"),
    BENCH_PASS.replace("12122 checks", "0 checks"),
])
def test_bench_log_refused(text):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.read_bench_log(text)


def test_reset_log_counts():
    assert ctrl_bench.read_reset_log(RESET_PASS) == (847, 0)
    assert ctrl_bench.read_reset_log(RESET_UNKNOWN) == (847, 2)


@pytest.mark.parametrize("text", [
    "",
    RESET_PASS.replace("ctrl_reset: end\n", ""),
    RESET_PASS.replace("0 of 23", "none of 23"),
    RESET_UNKNOWN.replace("2 of 23", "1 of 23"),
    RESET_PASS.replace("847 samples", "0 samples"),
    RESET_PASS.replace("0 of 23", "24 of 23"),
])
def test_reset_log_refused(text):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.read_reset_log(text)


def planted_copy(tmp_path, slip):
    text = (ROOT / ctrl_bench.RTL).read_text()
    assert slip[0] in text
    path = tmp_path / "ossiq_ctrl.sv"
    path.write_text(text.replace(slip[0], slip[1]))
    return str(path)


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = int(value)
    return found


def test_bench_passes_the_rtl_and_catches_a_zero_shift_reset(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl_bench.main(["bench"]) == 0
    assert figures(capsys)["failures"] == 0

    rtl = planted_copy(tmp_path, ZERO_SHIFT_RESET)
    assert ctrl_bench.main(["--rtl", rtl, "bench"]) == 0
    assert figures(capsys)["failures"] > 0


def test_bench_catches_an_inverted_search(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rtl = planted_copy(tmp_path, INVERTED_SEARCH)
    assert ctrl_bench.main(["--rtl", rtl, "bench"]) == 0
    out = capsys.readouterr().out
    assert "FAIL search, rc 0.700: code 0" in out
    assert int(out.split("failures = ")[1].split()[0]) > 0


def test_reset_catches_a_latch_without_reset(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rtl = planted_copy(tmp_path, LATCH_NO_RESET)
    summary = ctrl_bench.read_reset_log(
        ctrl_bench.simulate("ctrl_reset_rtl", "ctrl_reset", ["tb/ctrl_reset.sv", rtl], tmp_path))
    assert summary[1] == 13


def test_missing_sources_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl_bench.main(["--rtl", str(tmp_path / "none.sv"), "bench"]) == 1
    assert ctrl_bench.main(["reset", "--netlist", str(tmp_path / "none.v")]) == 1


def test_garbled_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rtl = tmp_path / "ossiq_ctrl.sv"
    rtl.write_text("module ossiq_ctrl (\n")
    assert ctrl_bench.main(["--rtl", str(rtl), "bench"]) == 1
