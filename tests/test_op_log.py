import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools/op_log.py"


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def with_log(tmp_path, case):
    shutil.copy(ROOT / "tests/cases" / case, tmp_path / "run.log")
    return run(tmp_path)


def test_clean_log_counts_zero(tmp_path):
    done = with_log(tmp_path, "op_clean.log")
    assert done.returncode == 0
    assert done.stdout.strip() == "op_fallbacks = 0"


def test_every_fallback_step_counts(tmp_path):
    # first op: dynamic and true gmin; second: dynamic gmin, true gmin, source stepping, transient op
    done = with_log(tmp_path, "op_fallback.log")
    assert done.returncode == 0
    assert done.stdout.strip() == "op_fallbacks = 6"


def test_missing_log_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "op_fallbacks" not in done.stdout


def test_log_without_analysis_fails(tmp_path):
    (tmp_path / "run.log").write_text("Error: no such subcircuit\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "op_fallbacks" not in done.stdout
