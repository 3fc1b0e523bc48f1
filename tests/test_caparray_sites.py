import subprocess
import sys
from pathlib import Path

from test_caparray import sites

ROOT = Path(__file__).resolve().parents[1]


def site_table(tmp_path):
    table = tmp_path / "array.sites"
    netlist = tmp_path / "array.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/caparray_gen.py"), str(netlist), "--sites", str(table)],
                   check=True)
    rows = [line.split() for line in table.read_text().splitlines() if not line.startswith("#")]
    return rows, netlist.read_text()


def test_table_follows_netlist(tmp_path):
    rows, netlist = site_table(tmp_path)
    assert netlist == (ROOT / "spice/ossiq_caparray.spice").read_text()
    assert len(rows) == 18 * 18
    # the netlist's first MIM terminal is the kit's top plate
    table = {(int(row), int(col)): (top, bottom) for row, col, bottom, top in rows}
    for row, col, first, second in sites():
        assert table[(row, col)] == (first, second)
