import math
import re
import subprocess

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")


def run_deck(work, deck, timeout):
    """Run a bench deck copied into work on a stand-in core, return (exit code, figures, log)."""
    # the stand-ins have no bias or logic nodes to guess
    harness = (work / "harness.inc").read_text()
    assert ".include opguess.inc" in harness
    (work / "harness.inc").write_text(harness.replace(".include opguess.inc", ""))
    done = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True, timeout=timeout)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return done.returncode, figures, done.stdout + done.stderr


def two_pole_margin(gain, pole1, pole2):
    """Phase margin of gain/((1+s/p1)(1+s/p2)), by bisection on the unity crossing."""
    def magnitude(f):
        return gain / math.hypot(1, f / pole1) / math.hypot(1, f / pole2)
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))
