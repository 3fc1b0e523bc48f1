#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

BANKS = ["i1p", "i1n", "q1p", "q1n", "i2p", "i2n", "q2p", "q2n"]
NODES = ["a", "f", "g1", "g2", "g4", "g8"]
SWITCHED = ["g1", "g2", "g4", "g8"]
INTEGRATORS = ["i1", "q1", "i2", "q2"]
PORTS = [f"{node}_{bank}" for bank in BANKS for node in NODES]
COLUMNS = PORTS + ["vss"]
LINE = re.compile(r"^capacitance (\S+) (\S+) (\S+)$")


def read_matrix(text):
    """Capacitance in farads between each driven port and each held port or vss."""
    matrix = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        driven, held, value = match.groups()
        if driven not in PORTS or held not in COLUMNS:
            raise ValueError(f"unknown port: {line.strip()}")
        if (driven, held) in matrix:
            raise ValueError(f"entry given twice: {line.strip()}")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"not a number: {line.strip()}")
        matrix[(driven, held)] = number
    missing = len(PORTS) * len(COLUMNS) - len(matrix)
    if missing:
        raise ValueError(f"{missing} of {len(PORTS) * len(COLUMNS)} matrix entries missing")
    return matrix


def bank_of(port):
    return port.split("_")[1]


def to_vss(matrix, port):
    # the driven port's own entry is minus its total; what no other port takes goes to vss
    # or straight to the substrate, which is vss in the macro
    return -matrix[(port, port)] - sum(matrix[(port, held)] for held in PORTS if held != port)


def to_banks(matrix, port):
    return sum(matrix[(port, held)] for held in PORTS if bank_of(held) != bank_of(port))


def spread_pct(values):
    low = min(values)
    if low <= 0:
        raise ValueError("a node has no capacitance to vss")
    return 100 * (max(values) - low) / low


def coupling(matrix, source, victim, code):
    """Capacitance from a source bank's output side into a victim bank's summing side at a code."""
    # an off group follows its own bank's output through its units, and an on group sits
    # at the summing node with f
    on = [group for bit, group in enumerate(SWITCHED) if code >> bit & 1]
    outputs = ["a"] + [group for group in SWITCHED if group not in on]
    summing = ["f"] + on
    return sum(matrix[(f"{output}_{source}", f"{node}_{victim}")] for output in outputs for node in summing)


def leak(matrix):
    """Worst differential coupling from one integrator's outputs into another's summing nodes."""
    worst = (-1.0, "")
    for code in range(16):
        for source in INTEGRATORS:
            for victim in INTEGRATORS:
                if source == victim:
                    continue
                into_p = coupling(matrix, source + "p", victim + "p", code) - coupling(matrix, source + "n", victim + "p", code)
                into_n = coupling(matrix, source + "p", victim + "n", code) - coupling(matrix, source + "n", victim + "n", code)
                value = abs(into_p - into_n) / 2
                if value > worst[0]:
                    worst = (value, f"{source} into {victim} at code {code}")
    return worst


def single_ended(matrix):
    """Worst coupling of one bank into a bank of another integrator, and of two such bottom plates."""
    worst = (-1.0, "")
    plates = (-1.0, "")
    for source in BANKS:
        for victim in BANKS:
            if source[:2] == victim[:2]:
                continue
            for code in range(16):
                value = coupling(matrix, source, victim, code)
                if value > worst[0]:
                    worst = (value, f"{source} into {victim} at code {code}")
            value = matrix[(f"a_{source}", f"a_{victim}")]
            if value > plates[0]:
                plates = (value, f"a_{source} and a_{victim}")
    return worst, plates


def report(matrix):
    lines = []
    for port in PORTS:
        lines.append(f"array_loads: {port} {to_vss(matrix, port) * 1e15:.2f} fF to vss, "
                     f"{matrix[(port, 'vss')] * 1e15:.2f} fF of it on the vss net, "
                     f"{to_banks(matrix, port) * 1e15:.2f} fF to other banks")
    for port in PORTS:
        lines.append(f"{port}_vss_ff = {to_vss(matrix, port) * 1e15:.4g}")
        lines.append(f"{port}_banks_ff = {to_banks(matrix, port) * 1e15:.4g}")

    for node in ["a", "f"]:
        lines.append(f"{node}_vss_spread_pct = "
                     f"{spread_pct([to_vss(matrix, f'{node}_{bank}') for bank in BANKS]):.4g}")
    groups = {group: spread_pct([to_vss(matrix, f"{group}_{bank}") for bank in BANKS]) for group in SWITCHED}
    widest = max(groups, key=groups.get)
    lines.append(f"array_loads: widest group spread on {widest}")
    lines.append(f"g_vss_spread_pct = {groups[widest]:.4g}")

    value, where = leak(matrix)
    lines.append(f"array_loads: worst differential coupling {where}")
    lines.append(f"leak_ff = {value * 1e15:.4g}")
    (value, where), (plate, pair) = single_ended(matrix)
    lines.append(f"array_loads: worst single coupling {where}, worst plates {pair}")
    lines.append(f"coupling_ff = {value * 1e15:.4g}")
    lines.append(f"plate_coupling_ff = {plate * 1e15:.4g}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("array_loads: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = report(read_matrix((Path(folder) / "run.log").read_text()))
    except (OSError, ValueError) as error:
        print(f"array_loads: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
