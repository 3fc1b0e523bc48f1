#!/usr/bin/env python3
"""Loop gain of the bias reference, run as a command bench.

Both loops of ossiq_bias close inside the cell, so a plain deck cannot break them. The bench
copies the cell that signoff serves, splits the two gates below behind a 0 V source and a
current source, and runs benches/bias_loop.sp on the copy.
"""

import os
import re
import sys
from pathlib import Path

from bench_support import BenchError, need, read_figures, run_ngspice, subcircuits
from loops_core import logical_lines

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/bias_loop.sp"
CELL = "ossiq_bias"
PROBED = "ossiq_bias_loop"
FIGURES = ["bias_pm_deg", "bias_unity_mhz", "bias_vgsr_db", "bias_cgm_peak_db"]

# instance, its gate net (the driving side), the new gate net and the probe suffix. Every path
# of the V_GS/R loop passes mvgs, and every path of the core and its start-up passes mpref, while
# the local loop of mcfeed and ccomp stays closed, as the Miller loop of an opamp does.
BREAKS = [("xmvgs", "vgs", "vgsgate", "vgs"), ("xmpref", "pgate", "prefgate", "gm")]


def probed_cell(netlist):
    """The ossiq_bias subcircuit of a netlist file, renamed, with both loops behind probes."""
    blocks = [block for block in subcircuits(netlist, set())
              if block.split()[1].lower() == CELL]
    if len(blocks) != 1:
        raise BenchError(f"{netlist}: expected one .subckt {CELL}, found {len(blocks)}")
    lines = logical_lines(blocks[0])
    nets = {token.lower() for line in lines if not line.startswith("*") for token in line.split()}

    header = lines[0].split()
    header[1] = PROBED
    lines[0] = " ".join(header)
    for instance, driver, gate, suffix in BREAKS:
        found = [i for i, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(found) != 1:
            raise BenchError(f"{CELL}: expected one {instance}, found {len(found)}")
        tokens = lines[found[0]].split()
        if len(tokens) < 5 or tokens[2] != driver:
            raise BenchError(f"{CELL}: the gate of {instance} is not on {driver}")
        if gate in nets:
            raise BenchError(f"{CELL}: net {gate} exists already")
        tokens[2] = gate
        lines[found[0]] = " ".join(tokens)
        lines.insert(len(lines) - 1, f"vprobe{suffix} {driver} {gate} dc 0 ac 0")
        lines.insert(len(lines) - 1, f"iprobe{suffix} 0 {driver} dc 0 ac 0")
    lines[-1] = f".ends {PROBED}"
    return "\n".join(lines) + "\n"


def bench_deck(header, netlist, deck_text):
    """The bench deck with the run's header and cells after its title line."""
    title, _, body = deck_text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"bias_loop: needs the signoff environment ({error})", file=sys.stderr)
        return 2

    try:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        (folder / f"{PROBED}.spice").write_text(probed_cell(netlist))
        log = run_ngspice(bench_deck(header, netlist, DECK.read_text()), folder, "bias_loop")
        figures = read_figures(log)
        values = [need(figures, name) for name in FIGURES]
    except (OSError, BenchError) as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if re.match(r"(margin|worst loop): ", line):
            print(line)
    for name, value in zip(FIGURES, values):
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
