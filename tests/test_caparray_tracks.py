import sys
from collections import Counter
from itertools import combinations
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import caparray_gen as gen  # noqa: E402

ORDERS = gen.track_orders()
CELLS = gen.placement()


def partner(bank):
    return bank[:2] + {"p": "n", "n": "p"}[bank[2]]


def counterpart(bank):
    return {"i": "q", "q": "i"}[bank[0]] + bank[1:]


def groups(row, block):
    """Group net of each bank's unit in a half row, or None for a row of spares."""
    columns = range(1, 9) if block == "left" else range(9, 17)
    held = {}
    for col in columns:
        site = CELLS.get((row, col))
        if site is not None:
            held[gen.BANKS[site[0]]] = site[1]
    return held or None


def shield_counts(kind):
    counts = Counter({bank: 0 for bank in gen.BANKS})
    for (row, block), banks in ORDERS.items():
        if kind == "a":
            if block == "bottom":
                counts.update([banks[0], banks[-1]])
            continue
        held = groups(row, block) if block != "bottom" else None
        if held:
            counts.update(bank for bank in (banks[0], banks[-1]) if held[bank] == kind)
    return counts


def test_every_block_holds_each_bank_once_beside_its_partner():
    assert set(ORDERS) == {(row, block) for row in range(1, 17) for block in ("left", "right", "bottom")}
    for banks in ORDERS.values():
        assert sorted(banks) == sorted(gen.BANKS)
        for position in range(0, 8, 2):
            assert banks[position + 1] == partner(banks[position])


@pytest.mark.parametrize("kind, visits", [("a", 4), ("f", 4), ("g1", 0), ("g4", 1), ("g8", 2)])
def test_every_bank_lies_at_the_shields_equally(kind, visits):
    assert shield_counts(kind) == Counter({bank: visits for bank in gen.BANKS})


def test_g2_shields_match_between_i_and_q():
    # the g2 units fill two half rows, so only four of eight banks can reach a shield
    counts = shield_counts("g2")
    assert sum(counts.values()) == 4
    for bank in gen.BANKS:
        assert counts[bank] == counts[counterpart(bank)]


def test_shields_always_hold_an_i_bank_and_its_q_bank():
    for banks in ORDERS.values():
        assert banks[-1] == counterpart(banks[0])


def test_every_two_pairs_meet_equally_often():
    meetings = Counter()
    for (row, block), banks in ORDERS.items():
        if block == "bottom":
            for position in (1, 3, 5):
                meetings[frozenset((banks[position][:2], banks[position + 1][:2]))] += 1
    pairs = {frozenset(pair) for pair in combinations(["i1", "q1", "i2", "q2"], 2)}
    assert meetings == Counter({pair: 8 for pair in pairs})


def test_different_groups_meet_only_inside_a_pair():
    # in the rows that mix f and g1 an off g1 carries its bank's output, so it must not lie
    # beside the f track of another integrator
    mixed = 0
    for (row, block), banks in ORDERS.items():
        held = groups(row, block) if block != "bottom" else None
        if not held:
            continue
        for upper, lower in zip(banks, banks[1:]):
            if held[upper] != held[lower]:
                mixed += 1
                assert upper[:2] == lower[:2], (row, block)
    assert mixed == 8


@pytest.mark.parametrize("turn, side, expected", [
    (0, 0, ["i1p", "i1n", "i2n", "i2p", "q2p", "q2n", "q1n", "q1p"]),
    (1, 1, ["i2n", "i2p", "q1p", "q1n", "i1n", "i1p", "q2p", "q2n"]),
])
def test_block_order_known_answer(turn, side, expected):
    assert gen.block_order(turn, side) == expected
