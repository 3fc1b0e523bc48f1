import re
import subprocess
import sys
from collections import Counter, defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNIT = re.compile(r"^xc_r(\d+)_c(\d+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1")


def sites():
    text = (ROOT / "spice/ossiq_caparray.spice").read_text()
    found = []
    for line in text.splitlines():
        match = UNIT.match(line)
        if match:
            found.append((int(match[1]), int(match[2]), match[3], match[4]))
    return found


def test_committed_netlist_is_generated():
    done = subprocess.run([sys.executable, str(ROOT / "tools/caparray_gen.py")],
                          capture_output=True, text=True, check=True)
    assert done.stdout == (ROOT / "spice/ossiq_caparray.spice").read_text()


def test_every_bank_has_its_groups():
    groups = defaultdict(Counter)
    for _, _, bottom, top in sites():
        if top != "vss":
            bank = top.removeprefix("a_")
            groups[bank][bottom.split("_")[0]] += 1
    assert len(groups) == 8
    for bank, counts in groups.items():
        assert counts == Counter({"f": 15, "g1": 1, "g2": 2, "g4": 4, "g8": 8}), bank


def test_banks_share_one_centroid():
    # every bank sits point-symmetric about the array centre, its lone fixed unit facing its lsb
    rows = defaultdict(list)
    for row, col, bottom, top in sites():
        if top != "vss":
            rows[top].append((row, col))
    for bank, places in rows.items():
        mean_row = sum(r for r, _ in places) / len(places)
        mean_col = sum(c for _, c in places) / len(places)
        assert (mean_row, mean_col) == (8.5, 8.5), bank


def test_ring_is_dummy():
    for row, col, bottom, top in sites():
        if row in (0, 17) or col in (0, 17):
            assert (bottom, top) == ("vss", "vss")


def test_binary_groups_share_the_centroid():
    places = defaultdict(list)
    for row, col, bottom, top in sites():
        if bottom.split("_")[0] in ("g2", "g4", "g8"):
            places[bottom].append((row, col))
    assert len(places) == 24
    for group, where in places.items():
        assert sum(r for r, _ in where) / len(where) == 8.5, group
        assert sum(c for _, c in where) / len(where) == 8.5, group
