#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

# every step that ngspice takes after plain newton fails on an operating point
FALLBACK = re.compile(r"^\s*Note: (Starting (dynamic gmin|true gmin|source) stepping|Transient op started)")
ANALYSIS = re.compile(r"^\s*Doing analysis at TEMP")


def fallbacks(text):
    lines = text.splitlines()
    if not any(ANALYSIS.match(line) for line in lines):
        raise ValueError("the log holds no analysis")
    return sum(1 for line in lines if FALLBACK.match(line))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("op_log: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        count = fallbacks((Path(folder) / "run.log").read_text())
    except (OSError, ValueError) as error:
        print(f"op_log: {error}", file=sys.stderr)
        return 1
    print(f"op_fallbacks = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
