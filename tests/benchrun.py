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
