import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench_support as support  # noqa: E402


def test_read_figures_and_need():
    figures = support.read_figures("code = 5\n  cm_err_mv = 1.9 \nrow x = y\nirr_db = nan\n")
    assert figures["code"] == 5 and figures["cm_err_mv"] == 1.9
    with pytest.raises(support.BenchError):
        support.need(figures, "irr_db")
    with pytest.raises(support.BenchError):
        support.need(figures, "short_on_i")



def test_run_ngspice_fails_on_a_broken_deck(tmp_path):
    deck = "broken\nr1 a 0 1k\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(support.BenchError, match="ngspice failed"):
        support.run_ngspice(deck, tmp_path, "broken")



def test_subcircuits_leave_out_listed_cells(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends\n")
    (tmp_path / "top.spice").write_text("* top\n.include leaf.spice\n.subckt top a\nx1 a 0 leaf\n.ends top\n")
    listed = tmp_path / "cells.spice"
    listed.write_text(f".include \"{tmp_path / 'leaf.spice'}\"\n")
    blocks = support.subcircuits(tmp_path / "top.spice", support.listed_cells(listed))
    assert len(blocks) == 1 and blocks[0].startswith(".subckt top a")
    assert len(support.subcircuits(tmp_path / "top.spice", set())) == 2
    (tmp_path / "open.spice").write_text(".subckt open a\nr1 a 0 1k\n")
    with pytest.raises(support.BenchError, match="no .ends"):
        support.subcircuits(tmp_path / "open.spice", set())

