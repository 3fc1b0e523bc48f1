#!/usr/bin/env python3
import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_fit as fit

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SPEC_IRR_DB = 28.0
# the model's time steps against the frequency-domain solution of the same rates
REFERENCE_TOLERANCE_DB = 0.1

# unit mismatch from the kit's res_high_po and cap_mim_m3_1 models (the head, body and MIM
# area coefficients of the sky130 continuous models), for the drawn units
HEAD_SHEET = 345.8312
HEAD_MISMATCH = 6.3e-2
BODY_SHEET = 325.0
BODY_MISMATCH = 2.06e-2
UNIT_WIDTH = 2.85
UNIT_LENGTH = 4.82
MIM_MISMATCH = 4.7e-3
MIM_SIDE = 18.315 + 0.15

# units in each string; b2_damp is the amplifiers' own loss and has no string
UNITS = {"s1_in": 5, "s1_damp": 10, "s1_cross": 6, "b1_in": 10, "b1_damp": 10, "b1_back": 10,
         "b1_cross": 6, "b2_in": 10, "b2_damp": 0, "b2_cross": 6}

# ngspice's sweep and window in the code search
TUNE_POINTS = fit.log_points(0.2e6, 12e6, 40)
IMPULSE_STEPS = 12000
STEP_S = 1e-9


class RecordError(Exception):
    pass


# mismatch

def resistor_unit_sigma(width=UNIT_WIDTH, length=UNIT_LENGTH):
    """Relative sigma of one res_high_po unit: its contact head and body add in quadrature."""
    head = HEAD_SHEET / (width + 0.1558)
    body = BODY_SHEET * (length + 0.247) / width
    head_sigma = head * HEAD_MISMATCH / math.sqrt(width)
    body_sigma = body * BODY_MISMATCH / math.sqrt(width * length)
    return math.hypot(head_sigma, body_sigma) / (head + body)


def capacitor_unit_sigma(side=MIM_SIDE):
    return MIM_MISMATCH / side


def rate_sigmas(code):
    """Sigma of each rate's string and of each integrator's bank at a code.

    A differential rate is the mean of its two sides' rates, so each sigma is a side's over
    the square root of two.
    """
    unit = resistor_unit_sigma()
    strings = {}
    for rate in fit.RATES:
        units = UNITS[rate.rsplit("_", 1)[0]]
        strings[rate] = unit / math.sqrt(2 * units) if units else 0.0
    bank = capacitor_unit_sigma() / math.sqrt(2 * (fit.FIXED_UNITS + code))
    return strings, bank


def draw_rates(rates, code, draws, generator):
    """Rate sets with each string and each integrator's bank drawn once a set: {rate: array}."""
    strings, bank = rate_sigmas(code)
    banks = {target: 1 + bank * generator.standard_normal(draws) for target in fit.STATES}
    drawn = {}
    for target, terms in fit.EQUATIONS.items():
        for rate, _ in terms:
            drawn[rate] = rates[rate] * (1 + strings[rate] * generator.standard_normal(draws)) / banks[target]
    return drawn


def rejections(drawn, scale, frequency=fit.CENTRE_HZ):
    """Worse-path image rejection of each drawn set."""
    count = len(next(iter(drawn.values())))
    a = np.zeros((count, len(fit.STATES), len(fit.STATES)))
    b = np.zeros((count, len(fit.STATES), len(fit.INPUTS)))
    for row, target in enumerate(fit.STATES):
        for rate, node in fit.EQUATIONS[target]:
            if node in fit.STATES:
                a[:, row, fit.STATES.index(node)] += scale * drawn[rate]
            else:
                b[:, row, fit.INPUTS.index(node)] += scale * drawn[rate]
    h = np.linalg.solve(2j * math.pi * frequency * np.eye(len(fit.STATES)) - a, b)
    worst = np.full(count, np.inf)
    for node in ("oi", "oq"):
        wanted, image = fit.quadrature(h[:, fit.STATES.index(node), 0], h[:, fit.STATES.index(node), 1])
        worst = np.minimum(worst, 20 * np.log10(abs(wanted) / abs(image)))
    return worst


# the model in Icarus

def compile_bench(folder, bench):
    binary = Path(folder) / f"{Path(bench).stem}.vvp"
    sources = [str(ROOT / "model/ossiq_filter.sv"), str(ROOT / bench)]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return binary


def run_vvp(binary, *arguments):
    done = subprocess.run(["vvp", "-n", str(binary)] + [str(argument) for argument in arguments],
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise RecordError(f"the model failed (exit {done.returncode}): {log.strip()[-400:]}")
    return log


def tone_rejection(binary, params, code):
    log = run_vvp(binary, f"+model_params={params}", f"+code={code}")
    values = {}
    for path in ("i", "q"):
        match = re.search(rf"^irr_{path}_db = (\S+)$", log, re.M)
        if not match or not math.isfinite(float(match.group(1))):
            raise RecordError(f"the tone bench printed no irr_{path}_db")
        values[path] = float(match.group(1))
    return fit.worse_path(values)[1]


def read_impulses(path, steps=IMPULSE_STEPS):
    """Responses of out_i and out_q to the I pulse and to the Q pulse, shape (2, steps, 2)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read the impulse responses: {error}") from None
    if data.shape != (2 * steps, 2) or not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds {data.shape}, not {2 * steps} finite pairs")
    responses = data.reshape(2, steps, 2)
    peak = abs(responses).max()
    if not peak > 0 or abs(responses[:, -steps // 20:]).max() > 1e-6 * peak:
        raise RecordError(f"{path}: the response is empty or has not died away")
    return responses


def quadrature_gain(responses, frequency, output=0):
    """|out| under quadrature drive from the pulse responses.

    The pulse lasts one step and each sample lies a whole step after the previous one, so the
    pulse's centre is half a step before the first sample.
    """
    steps = responses.shape[1]
    times = (np.arange(steps) + 0.5) * STEP_S
    kernel = np.exp(-2j * math.pi * np.outer(frequency, times))
    from_i = kernel @ responses[0, :, output]
    from_q = kernel @ responses[1, :, output]
    wanted, _ = fit.quadrature(from_i, from_q)
    return abs(wanted)


# commands

def params(corner, out):
    """Run the model bench at one corner and keep its parameters and log."""
    done = subprocess.run(["signoff", "sim", "signoff/ossiq.toml", "model", "--corner", corner, "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout.strip())
    run = ROOT / "build/signoff/ossiq.sim.model/spec/model" / corner
    if done.returncode != 0 or not (run / "model_params.txt").exists():
        raise RecordError(f"the model bench failed at {corner}: {done.stderr.strip()[-400:]}")
    target = Path(out) / corner
    target.mkdir(parents=True, exist_ok=True)
    for name in ("model_params.txt", "command.log", "probe.log"):
        shutil.copy(run / name, target / name)


def measured(folder, corner):
    """Rates, measured code and the transistors' figures at a corner."""
    rates, code = fit.read_params(Path(folder) / corner / "model_params.txt")
    log = (Path(folder) / corner / "command.log").read_text()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    if int(figures.get("code", -1)) != code:
        raise RecordError(f"{corner}: the log and the parameters disagree on the code")
    centres = {int(code): float(value) for code, value in
               re.findall(r"^tune: code (\d+) centre (\S+)", (Path(folder) / corner / "probe.log").read_text(), re.M)}
    return rates, code, figures, centres


def sweep(folder, draws, seed, out):
    lines = [f"unit sigma: res_high_po {100 * resistor_unit_sigma():.3f}%, "
             f"cap_mim_m3_1 {100 * capacitor_unit_sigma():.4f}%; {draws} draws a code, seed {seed}", ""]
    generator = np.random.default_rng(seed)
    binary = compile_bench(out, "model/ossiq_tone_tb.sv")
    largest_gap = 0.0
    for corner in CORNERS:
        rates, measured_code, figures, _ = measured(folder, corner)
        lines.append(f"{corner}: parameters measured at code {measured_code}, "
                     f"transistors {figures['irr_transistor_db']:.2f} dB, model {figures['irr_model_db']:.2f} dB")
        lines.append("code  nominal  mean   sigma  worst  under_28  icarus_worst")
        for code in range(16):
            scale = fit.code_scale(code, measured_code)
            nominal = fit.worse_path(fit.model_rejection(rates, scale=scale))[1]
            drawn = draw_rates(rates, code, draws, generator)
            spread = rejections(drawn, scale)
            index = int(np.argmin(spread))

            # the worst draw again, in time
            worst_rates = {rate: float(values[index]) for rate, values in drawn.items()}
            params_file = Path(out) / f"worst_{corner}_{code}.txt"
            fit.write_params(params_file, worst_rates, measured_code)
            in_time = tone_rejection(binary, params_file, code)
            largest_gap = max(largest_gap, abs(in_time - spread[index]))

            lines.append(f"{code:4d}  {nominal:7.2f}  {spread.mean():5.2f}  {spread.std():5.2f}  {spread.min():5.2f}"
                         f"  {np.count_nonzero(spread < SPEC_IRR_DB):8d}  {in_time:12.2f}")
        lines.append("")
    lines.append(f"largest difference between a worst draw in time and its frequency-domain value: {largest_gap:.3f} dB")
    if largest_gap > REFERENCE_TOLERANCE_DB:
        raise RecordError(f"the model in time and its equations differ by {largest_gap:.3f} dB on a worst draw")
    return lines


def search(folder, out):
    lines = ["corner   transistor_code  model_code  model_centre_mhz  transistor_centre_mhz"]
    binary = compile_bench(out, "model/ossiq_impulse_tb.sv")
    disagreements = 0
    for corner in CORNERS:
        rates, measured_code, figures, transistor_centres = measured(folder, corner)
        params_file = Path(folder) / corner / "model_params.txt"
        centres = {}
        for code in range(16):
            data = Path(out) / f"impulse_{corner}_{code}.txt"
            run_vvp(binary, f"+model_params={params_file}", f"+code={code}", f"+out={data}",
                    f"+length={IMPULSE_STEPS}")
            gain = quadrature_gain(read_impulses(data), TUNE_POINTS)
            centres[code] = fit.centre(TUNE_POINTS, gain)
        chosen = fit.closest_code(centres)
        disagreements += chosen != measured_code
        shown = transistor_centres.get(chosen)
        lines.append(f"{corner:8s} {measured_code:15d}  {chosen:10d}  {centres[chosen] / 1e6:16.4f}  "
                     + (f"{shown / 1e6:21.4f}" if shown else f"{'not visited':>21s}"))
        lines.append("  model centres (MHz): " + " ".join(f"{code}:{centres[code] / 1e6:.3f}" for code in range(16)))
        lines.append("  transistor centres (MHz): " + " ".join(
            f"{code}:{value / 1e6:.3f}" for code, value in sorted(transistor_centres.items())))
    lines.append(f"corners where the model picks another code: {disagreements}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="records of the filter model outside CI")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("params")
    command.add_argument("--corner", required=True, choices=CORNERS)
    command.add_argument("--out", default="build/model")
    command = commands.add_parser("sweep")
    command.add_argument("--folder", default="build/model")
    command.add_argument("--draws", type=int, default=1000)
    command.add_argument("--seed", type=int, default=1)
    command = commands.add_parser("search")
    command.add_argument("--folder", default="build/model")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "params":
            params(arguments.corner, arguments.out)
            return 0
        work = Path(arguments.folder) / arguments.command
        work.mkdir(parents=True, exist_ok=True)
        if arguments.command == "sweep":
            lines = sweep(arguments.folder, arguments.draws, arguments.seed, work)
        else:
            lines = search(arguments.folder, work)
    except (RecordError, fit.ModelError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    (Path(arguments.folder) / f"{arguments.command}.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
