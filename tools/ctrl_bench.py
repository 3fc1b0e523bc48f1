#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

RTL = "rtl/ossiq_ctrl.sv"
MODEL = "model/ossiq_filter.sv"
REPLICA = "model/ossiq_replica.sv"
NETLIST = "build/ossiq_ctrl.v"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

BENCH_SUMMARY = re.compile(r"^ctrl_bench: (\d+) checks, (\d+) failures$")
BENCH_END = "ctrl_bench: end"
RESET_SUMMARY = re.compile(r"^ctrl_reset: (\d+) samples, (\d+) of (\d+) output bits unknown$")
RESET_UNKNOWN = re.compile(r"^ctrl_reset: output bit \d+ unknown ")
RESET_END = "ctrl_reset: end"


class BenchError(Exception):
    pass


# logs

def one_summary(lines, pattern, name):
    found = [match for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} summary lines, expected one")
    return [int(group) for group in found[0].groups()]


def read_bench_log(text):
    """Checks and failures of a ctrl_bench log that reached its end."""
    lines = [line.strip() for line in text.splitlines()]
    if BENCH_END not in lines:
        raise BenchError("ctrl_bench did not reach its end")
    checks, failures = one_summary(lines, BENCH_SUMMARY, "ctrl_bench")
    listed = sum(line.startswith("FAIL ") for line in lines)
    if listed != failures:
        raise BenchError(f"ctrl_bench counts {failures} failures and lists {listed}")
    if checks == 0 or failures > checks:
        raise BenchError(f"ctrl_bench reports {failures} failures in {checks} checks")
    return checks, failures


def read_reset_log(text):
    """Samples and unknown output bits of a ctrl_reset log that reached its end."""
    lines = [line.strip() for line in text.splitlines()]
    if RESET_END not in lines:
        raise BenchError("ctrl_reset did not reach its end")
    samples, unknown, outputs = one_summary(lines, RESET_SUMMARY, "ctrl_reset")
    listed = sum(bool(RESET_UNKNOWN.match(line)) for line in lines)
    if listed != unknown:
        raise BenchError(f"ctrl_reset counts {unknown} unknown output bits and lists {listed}")
    if samples == 0 or outputs == 0 or unknown > outputs:
        raise BenchError(f"ctrl_reset reports {unknown} of {outputs} bits in {samples} samples")
    return samples, unknown


# icarus

def simulate(name, top, sources, folder, defines=(), plusargs=()):
    """Compile and run one Icarus bench, returning its log text."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{name}: no {source}")
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    compile_command += [f"-D{define}" for define in defines] + [str(source) for source in sources]
    compiled = subprocess.run(compile_command, capture_output=True, text=True, cwd=ROOT)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"{name}: iverilog failed, see {log}")

    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {ran.returncode}, see {log}")
    return ran.stdout


def work_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def cell_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set, so the cell models cannot be found")
    folder = Path(pdk_root) / CELL_MODELS
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


# commands

def run_bench(arguments):
    folder = work_folder("ctrl_bench")
    plusargs = [f"+model_params={Path(arguments.model_params).resolve()}"] if arguments.model_params else []
    text = simulate("ctrl_bench", "ctrl_bench", ["tb/ctrl_bench.sv", arguments.rtl, arguments.model, arguments.replica], folder,
                    plusargs=plusargs)
    checks, failures = read_bench_log(text)
    for line in text.splitlines():
        if line.startswith(("FAIL ", "model: ", "loop: ")):
            print(line)
    print(f"checks = {checks}")
    print(f"failures = {failures}")


def run_reset(arguments):
    folder = work_folder("ctrl_reset")
    _, rtl_unknown = read_reset_log(simulate("ctrl_reset_rtl", "ctrl_reset", ["tb/ctrl_reset.sv", arguments.rtl],
                                             folder))

    # the kit's functional cell models, one unit delay per cell
    sources = ["tb/ctrl_reset.sv", arguments.netlist, *cell_models()]
    text = simulate("ctrl_reset_netlist", "ctrl_reset", sources, folder, defines=["FUNCTIONAL", "UNIT_DELAY=#1"])
    _, netlist_unknown = read_reset_log(text)

    print(f"unknown_outputs_rtl = {rtl_unknown}")
    print(f"unknown_outputs_netlist = {netlist_unknown}")
    print(f"unknown_outputs = {rtl_unknown + netlist_unknown}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the controller's Icarus benches")
    parser.add_argument("--rtl", default=RTL)
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="self-checking bench around the filter and replica models")
    bench.add_argument("--model", default=MODEL)
    bench.add_argument("--replica", default=REPLICA)
    bench.add_argument("--model-params", help="parameter file for the model, else the plan's values")
    bench.set_defaults(run=run_bench)
    reset = commands.add_parser("reset", help="unknown outputs under reset, RTL and netlist")
    reset.add_argument("--netlist", default=NETLIST)
    reset.set_defaults(run=run_reset)
    arguments = parser.parse_args(argv)

    try:
        arguments.run(arguments)
    except (BenchError, OSError) as error:
        print(f"{arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
