#!/usr/bin/env python3
"""Write the loops bench copy of ossiq_core with break probes at every amplifier output.

Each opamp output is split from its loads (CMFB sensing, feedback network, wiring) by a
0 V source, and a current source is placed on the opamp side, so the bench can inject
voltage and current in turn. The copy is for the loops bench only.
"""

import argparse
import re
import sys
from pathlib import Path

AMP_FILE = "ossiq_amp.spice"
# wrapper and the opamp inside it
WRAPPERS = {"ossiq_amp": "ossiq_opamp", "ossiq_amp_bq": "ossiq_opamp_bq"}
AMPLIFIERS = 6

PROBES = """* loop break probes, idle until the bench sets an ac magnitude
vloopp loopp outp dc 0 ac 0
vloopn loopn outn dc 0 ac 0
iloopp 0 loopp dc 0 ac 0
iloopn 0 loopn dc 0 ac 0
"""


class LoopsError(Exception):
    pass


def logical_lines(text):
    """Join SPICE continuation lines, keeping comments and blank lines as they are."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_of(tokens):
    """Subcircuit name of an instance line, before any parameter assignments."""
    names = [token for token in tokens[1:] if "=" not in token]
    return names[-1] if names else None


def probed_name(amp):
    return f"{amp}_loops"


def probed_amp(amp_text, amp, opamp):
    """Return one amplifier subcircuit renamed, with its opamp outputs behind probes."""
    lines = logical_lines(amp_text)
    start = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{amp}\s", line, re.I)]
    if len(start) != 1:
        raise LoopsError(f"expected one .subckt {amp}, found {len(start)}")
    end = next((i for i in range(start[0], len(lines))
                if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise LoopsError(f"{amp} has no .ends")
    body = lines[start[0]:end + 1]

    header = body[0].split()
    if header[4:6] != ["outp", "outn"]:
        raise LoopsError(f"{amp} ports 3 and 4 are {header[4:6]}, not outp outn")
    header[1] = probed_name(amp)
    body[0] = " ".join(header)
    body[-1] = f".ends {probed_name(amp)}"

    opamps = [i for i, line in enumerate(body)
              if line.lower().startswith("x") and cell_of(line.split()) == opamp]
    if len(opamps) != 1:
        raise LoopsError(f"expected one {opamp} in {amp}, found {len(opamps)}")
    tokens = body[opamps[0]].split()
    if tokens[3:5] != ["outp", "outn"]:
        raise LoopsError(f"{opamp} outputs are {tokens[3:5]}, not outp outn")
    tokens[3:5] = ["loopp", "loopn"]
    body[opamps[0]] = " ".join(tokens)

    body.insert(len(body) - 1, PROBES.rstrip("\n"))
    return "\n".join(body) + "\n"


def loops_core(core_text, amp_text, spice_dir):
    """Return the core text with probed amplifiers and includes pointing at spice_dir."""
    amp = "\n".join(probed_amp(amp_text, name, opamp) for name, opamp in WRAPPERS.items())
    out = []
    included = False
    instances = 0
    for line in logical_lines(core_text):
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            name = match.group(1).strip("\"'")
            if Path(name).name == AMP_FILE:
                out.append(amp.rstrip("\n"))
                included = True
            else:
                out.append(f".include {spice_dir}/{Path(name).name}")
            continue
        tokens = line.split()
        cell = cell_of(tokens)
        if line.lower().startswith("x") and cell in WRAPPERS:
            tokens[tokens.index(cell, 1)] = probed_name(cell)
            line = " ".join(tokens)
            instances += 1
        out.append(line)
    if not included:
        raise LoopsError(f"the core does not include {AMP_FILE}")
    if instances != AMPLIFIERS:
        raise LoopsError(f"expected {AMPLIFIERS} amplifier instances in the core, found {instances}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--core", default="spice/ossiq_core.spice")
    parser.add_argument("--amp", default="spice/ossiq_amp.spice")
    parser.add_argument("--spice-dir", default="../spice",
                        help="include path of the other blocks, as seen from the output")
    parser.add_argument("--out", default="build/ossiq_core_loops.spice")
    args = parser.parse_args(argv)
    try:
        text = loops_core(Path(args.core).read_text(), Path(args.amp).read_text(), args.spice_dir)
    except (OSError, LoopsError) as error:
        print(f"loops_core: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
