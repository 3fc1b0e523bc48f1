#!/usr/bin/env python3
"""Merge the parallel transistor fingers of an extracted cell into one instance each.

Magic writes every finger of a drawn transistor as its own instance. Six extracted opamps
then hold about 2,900 kit MOS instances, and ngspice's load time grows faster than their
count. Fingers with the same model, terminals, width and length become one instance with
m=N mult=N, so the kit scales the mismatch by the total area as it does for the schematic.
Junction areas and perimeters are averaged per finger. Dummies with every terminal on one
net are dropped, as LVS drops them. Capacitors and every other line are kept as written.
"""

import argparse
import re
import sys
from pathlib import Path

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def parse_mos(line):
    """Return (drain, gate, source, body, model, params) of a kit MOS line, or None."""
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0].lower().startswith("x") or tokens[5] not in MOS:
        return None
    params = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals:
            raise MergeError(f"unparsed parameter {token!r} in: {line}")
        try:
            params[key.lower()] = float(value)
        except ValueError as error:
            raise MergeError(f"non-numeric {key} in: {line}") from error
    for key in ("w", "l") + JUNCTIONS:
        if key not in params:
            raise MergeError(f"no {key} in: {line}")
    if "m" in params or "mult" in params:
        raise MergeError(f"already multiplied: {line}")
    return tokens[1], tokens[2], tokens[3], tokens[4], tokens[5], params


def merge(text):
    """Return the netlist with parallel fingers merged, and the counts before and after."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not expected in an extracted netlist")
    subckts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(subckts) != 1 or len(ends) != 1 or ends[0] < subckts[0]:
        raise MergeError("expected exactly one .subckt and one .ends")

    groups = {}
    kept = []
    fingers = 0
    for line in lines[subckts[0] + 1:ends[0]]:
        device = parse_mos(line)
        if device is None:
            kept.append(line)
            continue
        fingers += 1
        drain, gate, source, body, model, params = device
        if drain == gate == source == body:
            continue
        ends_sorted = tuple(sorted((drain, source)))
        key = (model, gate, body, ends_sorted, round(params["w"], 6), round(params["l"], 6))
        group = groups.setdefault(key, {"drain": drain, "source": source, "count": 0,
                                         "sums": dict.fromkeys(JUNCTIONS, 0.0)})
        flipped = (drain, source) != (group["drain"], group["source"])
        for name in JUNCTIONS:
            group["sums"][SWAPPED[name] if flipped else name] += params[name]
        group["count"] += 1

    merged = []
    for index, (key, group) in enumerate(groups.items()):
        model, gate, body, _, width, length = key
        count = group["count"]
        junctions = " ".join(f"{name}={group['sums'][name] / count:.6g}" for name in JUNCTIONS)
        merged.append(f"Xf{index} {group['drain']} {gate} {group['source']} {body} {model} "
                      f"{junctions} w={width:g} l={length:g} m={count} mult={count}")
    out = lines[:subckts[0] + 1] + merged + kept + lines[ends[0]:]
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        text, fingers, devices = merge(Path(args.netlist).read_text())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"merge_fingers: no kit MOS in {args.netlist}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{args.netlist}: {fingers} fingers as {devices} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
