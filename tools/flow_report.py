#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")

STA_SECTIONS = ["annotation", "check_setup", "setup", "hold", "end"]
STA_MARKER = re.compile(r"^ossiq_sta: (\w+)$")
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers?\.$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
PATH_SLACK = re.compile(r"^(\S+)\s+slack \((MET|VIOLATED)\)$")

# the clock tree's two dummy loads drive no net, so the SPEF has nothing to annotate on them
KNOWN_UNANNOTATED = {"clkload0/X", "clkload1/X"}

# report_checks rounds to 4 digits
SLACK_TOLERANCE_NS = 1e-3


class ReportError(Exception):
    pass


def read_route_log(text):
    """DRC violations of the router's last iteration and antenna nets found after it."""
    lines = [line.strip() for line in text.splitlines()]
    if ROUTE_DONE not in lines:
        raise ReportError("the detailed router did not complete")
    counts = [(index, int(match.group(1))) for index, match in enumerate(map(DRC_COUNT.match, lines)) if match]
    if not counts:
        raise ReportError("the router reported no violation count")
    last, drc = counts[-1]
    antenna = [int(match.group(1)) for match in map(ANTENNA_NETS.match, lines[last:]) if match]
    if not antenna:
        raise ReportError("no antenna check after the last routing iteration")
    return drc, antenna[-1]


def sta_sections(text):
    sections = {}
    current = None
    for line in text.splitlines():
        match = STA_MARKER.match(line.strip())
        if match:
            current = match.group(1)
            if current not in STA_SECTIONS or current in sections:
                raise ReportError(f"unexpected section {current}")
            sections[current] = []
        elif current is not None and line.strip():
            sections[current].append(line.strip())
    if list(sections) != STA_SECTIONS:
        raise ReportError(f"sections {list(sections)}, expected {STA_SECTIONS}")
    return sections


def unannotated_drivers(lines):
    """Drivers without parasitics, from report_parasitic_annotation -report_unannotated."""
    found = {}
    index = 0
    while index < len(lines):
        match = UNANNOTATED.match(lines[index])
        if not match:
            raise ReportError(f"annotation: unexpected line '{lines[index]}'")
        kind, count = match.group(2), int(match.group(1))
        if kind in found:
            raise ReportError(f"annotation: {kind} drivers reported twice")
        names = lines[index + 1:index + 1 + count]
        if len(names) != count or any(UNANNOTATED.match(name) or " " in name for name in names):
            raise ReportError(f"annotation: {count} {kind} drivers announced, {len(names)} listed")
        found[kind] = names
        index += 1 + count
    if sorted(found) != ["partially unannotated", "unannotated"]:
        raise ReportError(f"annotation: counts of {sorted(found)} drivers, expected both")
    return found


def check_annotation(lines):
    found = unannotated_drivers(lines)
    unknown = [name for name in found["unannotated"] if name not in KNOWN_UNANNOTATED]
    unknown += found["partially unannotated"]
    if unknown:
        raise ReportError(f"drivers without parasitics, so the SPEF does not cover the netlist: {', '.join(unknown)}")


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"no number in '{text}'") from None
    if not math.isfinite(value):
        raise ReportError(f"slack {text}, so nothing was timed")
    return value


def worst_slack(lines, side):
    """Worst slack of one section, checked against the paths reported under it."""
    worst = [match for match in map(WORST_SLACK.match, lines) if match]
    if len(worst) != 1 or worst[0].group(1) != side:
        raise ReportError(f"expected one 'worst slack {side}' line, found {len(worst)}")
    value = number(worst[0].group(2))

    paths = []
    for match in filter(None, map(PATH_SLACK.match, lines)):
        slack = number(match.group(1))
        if (slack < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"slack {slack} marked {match.group(2)}")
        paths.append(slack)
    if not paths:
        raise ReportError(f"no {side} path reported")
    if abs(min(paths) - value) > SLACK_TOLERANCE_NS:
        raise ReportError(f"worst {side} slack {value} differs from the worst path's {min(paths)}")
    return value


def read_sta_log(text):
    """Worst setup and hold slack in ns of one OpenSTA run of flow/sta.tcl."""
    sections = sta_sections(text)
    check_annotation(sections["annotation"])
    if sections["check_setup"]:
        raise ReportError(f"check_setup: {sections['check_setup'][0]}")
    return worst_slack(sections["setup"], "max"), worst_slack(sections["hold"], "min")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the controller's flow run")
    parser.add_argument("--route", required=True, help="detailed routing log")
    parser.add_argument("--slow", required=True, help="OpenSTA log with the slow Liberty")
    parser.add_argument("--fast", required=True, help="OpenSTA log with the fast Liberty")
    arguments = parser.parse_args(argv)

    try:
        drc, antenna = read_route_log(read(arguments.route))
        slacks = {corner: read_sta_log(read(getattr(arguments, corner))) for corner in ("slow", "fast")}
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_drc_violations = {drc}")
    print(f"route_antenna_violations = {antenna}")
    print(f"route_violations = {drc + antenna}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
