#!/usr/bin/env python3
import math
import os
import subprocess
import sys
from pathlib import Path

import model_fit as fit
from bench_support import BenchError, levels_file, need, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# 0.1 MHz steps over the fit band, so 2.5 MHz is a point of its own
SWEEP = "ac lin 37 0.9meg 4.5meg"
# a misfit above this means the integrators are not what the model's equations say
RESIDUAL_MAX = 0.02
# the frequency-domain solution of the fitted rates and the model's time steps must agree
REFERENCE_TOLERANCE_DB = 0.1

DRIVES = {"i": "drive_i.txt", "q": "drive_q.txt"}
PROBES = {
    "ui": ("inip", "inin"), "uq": ("inqp", "inqn"),
    "si": ("xdut.s1ip", "xdut.s1in"), "sq": ("xdut.s1qp", "xdut.s1qn"),
    "bi": ("xdut.b1ip", "xdut.b1in"), "bq": ("xdut.b1qp", "xdut.b1qn"),
    "oi": ("outip", "outin"), "oq": ("outqp", "outqn"),
}
MODEL_SOURCES = ["model/ossiq_filter.sv", "model/ossiq_tone_tb.sv"]


# probe deck

def probe_deck(header, netlist, levels):
    saved = ["vdd", "vcm"] + [node for pair in PROBES.values() for node in pair]
    lines = ["model: in-place ac of every integrator at the tuned code",
             f".include {header}", f".include {netlist}", f".include {levels}",
             f".include {BENCHES / 'harness.inc'}",
             "* klu loads and factors this matrix in about 70% of the time, same figures",
             ".option klu", "",
             ".control", "save " + " ".join(saved),
             f".include {BENCHES / 'tune.inc'}",
             f".include {BENCHES / 'cmcheck.inc'}",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=10", ""]

    # the Q run keeps the harness's phases, so it carries the wanted tone's Q
    for drive, (on, off) in {"i": (("vip", "vin"), ("vqp", "vqn")),
                             "q": (("vqp", "vqn"), ("vip", "vin"))}.items():
        lines.append(f"* {drive.upper()} inputs alone")
        lines += [f"alter {source} acmag = 0.5" for source in on]
        lines += [f"alter {source} acmag = 0" for source in off]
        lines.append(SWEEP)
        lines += [f"let {name} = v({plus}) - v({minus})" for name, (plus, minus) in PROBES.items()]
        lines += [f"wrdata {DRIVES[drive]} " + " ".join(PROBES), "destroy all", ""]
    lines += ["echo \"probe_done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines)


def judge_fit(residuals):
    """The worst residual, which must stay under RESIDUAL_MAX."""
    if set(residuals) != set(fit.STATES):
        raise BenchError(f"residuals for {sorted(residuals)}, not for every integrator")
    broken = [target for target, residual in residuals.items() if not math.isfinite(residual)]
    if broken:
        raise BenchError(f"no fit residual at {broken[0]}")
    target = max(residuals, key=residuals.get)
    worst = residuals[target]
    if worst > RESIDUAL_MAX:
        raise BenchError(f"fit residual {100 * worst:.3g}% at {target}, over {100 * RESIDUAL_MAX:g}%")
    return worst


# the model in Icarus

def compile_model(folder):
    binary = Path(folder) / "model_tone.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, capture_output=True, text=True)
    if done.returncode != 0 or not binary.exists():
        raise BenchError(f"iverilog failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-400:]}")
    return binary


def run_model(binary, params, code):
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", f"+code={code}"],
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise BenchError(f"the model failed (exit {done.returncode}): {log.strip()[-400:]}")
    figures = read_figures(log)
    return {path: need(figures, f"irr_{path}_db") for path in ("i", "q")}, \
        {path: need(figures, f"gain_{path}_db") for path in ("i", "q")}


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"model: needs the signoff environment ({error})", file=sys.stderr)
        return 2

    try:
        # transistors: tuned code, then I and Q driven alone
        levels = levels_file(ROOT / "spice/ossiq_core.spice", netlist, folder)
        figures = read_figures(run_ngspice(probe_deck(header, netlist, levels), folder, "probe"))
        need(figures, "probe_done")
        code = need(figures, "code")
        if code != int(code) or not 0 <= code <= 15:
            raise BenchError(f"no tuned code ({code:g})")
        code = int(code)
        print(f"code = {code}")
        print(f"cm_err_mv = {need(figures, 'cm_err_mv'):.4g}")

        frequency, drive_i = fit.read_ac_table(folder / DRIVES["i"])
        frequency_q, drive_q = fit.read_ac_table(folder / DRIVES["q"])
        if frequency.shape != frequency_q.shape or abs(frequency - frequency_q).max() > 1e-3:
            raise BenchError("the two ac runs have different frequencies")
        transistor = fit.transistor_rejection(frequency, drive_i, drive_q)
        for path in ("i", "q"):
            print(f"irr_transistor_{path}_db = {transistor[path]:.4f}")

        # rates, and how well the equations hold
        rates, residuals = fit.fit_rates(frequency, [drive_i, drive_q])
        for target, residual in residuals.items():
            print(f"residual_{target}_pct = {100 * residual:.3f}")
        for rate in fit.RATES:
            print(f"{rate}: {rates[rate]:+.5e} rad/s")
        print(f"fit_residual_pct = {100 * judge_fit(residuals):.3f}")
        params = folder / "model_params.txt"
        fit.write_params(params, rates, code)
        reference = fit.model_rejection(rates)

        # the model in time, quadrature tones at +2.5 and -2.5 MHz
        model, gain = run_model(compile_model(folder), params, code)
        for path in ("i", "q"):
            print(f"irr_model_{path}_db = {model[path]:.4f}")
            print(f"gain_model_{path}_db = {gain[path]:.4f}")
            if abs(model[path] - reference[path]) > REFERENCE_TOLERANCE_DB:
                raise BenchError(f"path {path.upper()}: the model gives {model[path]:.3f} dB in time and "
                                 f"{reference[path]:.3f} dB from its equations")
        _, irr_fit = fit.worse_path(reference)
        _, irr_model = fit.worse_path(model)
        _, irr_transistor = fit.worse_path(transistor)
    except (BenchError, fit.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"irr_fit_db = {irr_fit:.4f}")
    print(f"irr_model_db = {irr_model:.4f}")
    print(f"irr_transistor_db = {irr_transistor:.4f}")
    print(f"irr_err_db = {abs(irr_model - irr_transistor):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
