import math
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def read_figures(text):
    """Every "name = number" line of a simulator log; a repeated name keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def need(figures, name):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"simulation printed no {name}")
    return figures[name]


def subcircuits(path, skip, seen=None):
    """Subcircuit blocks of a file and its includes, leaving out those named in skip."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    blocks, current = [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if current is None:
            if keyword == ".include" and len(words) > 1:
                blocks += subcircuits(path.parent / words[1].strip("\"'"), skip, seen)
            elif keyword == ".subckt":
                current = [line]
                name = words[1].lower()
        else:
            current.append(line)
            if keyword.startswith(".ends"):
                if name not in skip:
                    blocks.append("\n".join(current))
                current = None
    if current is not None:
        raise BenchError(f"{path}: subcircuit {name} has no .ends")
    return blocks


def listed_cells(netlist, seen=None):
    """Names of the subcircuits that a netlist and its includes define."""
    seen = set() if seen is None else seen
    path = Path(netlist).resolve()
    if path in seen:
        return set()
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    names = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    for include in re.findall(r"(?im)^\s*\.include\s+(\S+)", text):
        names |= listed_cells(path.parent / include.strip("\"'"), seen)
    return names


def levels_file(top, netlist, folder):
    """The levels of top above the cells that the netlist defines, as one file in folder."""
    out = Path(folder) / f"{Path(top).stem}_levels.spice"
    out.write_text("\n\n".join(subcircuits(top, listed_cells(netlist))) + "\n")
    return out


def run_ngspice(deck, folder, name):
    """Write the deck as NAME.sp in folder, run ngspice there in batch, keep NAME.log, return the log."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if done.returncode != 0 or problems:
        tail = "\n".join((problems or log.splitlines())[-5:])
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}):\n{tail}")
    return log
