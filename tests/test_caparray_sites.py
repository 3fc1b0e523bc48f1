import subprocess
import sys
from pathlib import Path

from test_caparray import sites

ROOT = Path(__file__).resolve().parents[1]
BANKS = ["i1p", "i1n", "q1p", "q1n", "i2p", "i2n", "q2p", "q2n"]


def site_table(tmp_path):
    table = tmp_path / "array.sites"
    netlist = tmp_path / "array.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/caparray_gen.py"), str(netlist), "--sites", str(table)],
                   check=True)
    rows = [line.split() for line in table.read_text().splitlines() if not line.startswith(("#", "track"))]
    return rows, netlist.read_text()


def test_table_follows_netlist(tmp_path):
    rows, netlist = site_table(tmp_path)
    assert netlist == (ROOT / "spice/ossiq_caparray.spice").read_text()
    assert len(rows) == 18 * 18
    # the netlist's first MIM terminal is the kit's top plate
    table = {(int(row), int(col)): (top, bottom) for row, col, bottom, top in rows}
    for row, col, first, second in sites():
        assert table[(row, col)] == (first, second)


def test_table_gives_every_track_order(tmp_path):
    table = tmp_path / "array.sites"
    subprocess.run([sys.executable, str(ROOT / "tools/caparray_gen.py"), "--sites", str(table)], check=True)
    orders = {}
    for line in table.read_text().splitlines():
        if line.startswith("track"):
            _, row, block, *banks = line.split()
            orders[(int(row), block)] = banks
    assert set(orders) == {(row, block) for row in range(1, 17) for block in ("left", "right", "bottom")}
    for banks in orders.values():
        assert sorted(banks) == sorted(BANKS)
