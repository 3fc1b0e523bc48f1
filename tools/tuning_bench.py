#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

from bench_support import BenchError, levels_file, need, read_figures, run_ngspice
from system_bench import read_table

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# controller: counts of the 16 MHz reference over 16 replica periods after a few discarded ones,
# successive approximation from the MSB, a trial bit kept while count <= TARGET
REFCLK_NS = 62.5
COUNTED = 16
DISCARDED = 2
SYNC_CYCLES = 3
TARGET = 259

CENTRE_HZ = 2.5e6
# two centres this close to equally far from 2.5 MHz give either code a code_error of 0;
# the rule does not look at the edges, which one of the two codes can miss
TIE_FRACTION = 0.005

REN_NS = 200.0
# The period is the mean over READ_PERIODS periods, whose two halves must agree within
# SETTLED_FRACTION. A single period may stray by up to JITTER_FRACTION, because each edge moves
# by part of a time step (1 to 3 ns at 4 ns, the most at ss, cold, low RC) while the mean moves by
# that over the whole window alone, under 0.1% of a 0.8 us period.
READ_PERIODS = 6
SETTLED_FRACTION = 5e-3
JITTER_FRACTION = 1e-2
TIME_STEP_NS = 4


# counting and search

def count_of(period_s):
    """Whole refclk cycles in 16 replica periods."""
    if not math.isfinite(period_s) or period_s <= 0:
        raise BenchError(f"no replica period ({period_s})")
    return math.floor(COUNTED * period_s * 1e9 / REFCLK_NS + 1e-9)


def search(period_of, target=TARGET):
    """The controller's code and the trial codes it visited, from a function of the trial code."""
    code, visited = 0, []
    for bit in (8, 4, 2, 1):
        trial = code | bit
        visited.append(trial)
        if count_of(period_of(trial)) <= target:
            code = trial
    return code, visited


def closest_code(centres):
    """The code whose centre lies closest to 2.5 MHz and the codes whose code_error is 0.

    centres maps codes to centre frequencies. The second set holds the closest code and, where the
    two distances from 2.5 MHz differ by no more than TIE_FRACTION of 2.5 MHz, its neighbour.
    """
    if not centres:
        raise BenchError("no centre frequency")
    for code, centre in centres.items():
        if not math.isfinite(centre) or centre <= 0:
            raise BenchError(f"code {code} has centre {centre}")
    ordered = sorted(centres)
    for lower, upper in zip(ordered, ordered[1:]):
        if centres[upper] >= centres[lower]:
            raise BenchError(f"centre does not fall from code {lower} to {upper}")
    distance = {code: abs(centre - CENTRE_HZ) for code, centre in centres.items()}
    best = min(distance, key=lambda code: (distance[code], code))
    right = {best}
    for other in (best - 1, best + 1):
        if other in distance and abs(distance[other] - distance[best]) <= TIE_FRACTION * CENTRE_HZ:
            right.add(other)
    return best, right


def code_error(loop_code, best, right):
    return 0 if loop_code in right else loop_code - best


# replica transients

def rising_edges(times, values, level):
    """Interpolated times where values rise through level."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise BenchError("waveform is empty or malformed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise BenchError("waveform holds a non-number")
    if np.any(np.diff(times) <= 0):
        raise BenchError("waveform time does not increase")
    index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def read_replica(times, rclk, vdd, start_s):
    """Settled period and start-up time of one transient.

    The period is the mean over the last READ_PERIODS periods. Start-up runs from ren to the first
    edge after which no period strays from it by more than JITTER_FRACTION.
    """
    edges = rising_edges(times, rclk, vdd / 2)
    edges = edges[edges > start_s]
    if edges.size < READ_PERIODS + 2:
        raise BenchError(f"rclk rose {edges.size} times after ren, {READ_PERIODS + 2} needed")
    window = edges[-1 - READ_PERIODS:]
    period = (window[-1] - window[0]) / READ_PERIODS
    half = READ_PERIODS // 2
    early = (window[half] - window[0]) / half
    late = (window[-1] - window[half]) / (READ_PERIODS - half)
    periods = np.diff(edges)
    if abs(late / early - 1) > SETTLED_FRACTION or np.any(np.abs(periods[-READ_PERIODS:] / period - 1) > JITTER_FRACTION):
        raise BenchError("rclk has not settled: periods " +
                         " ".join(f"{value * 1e9:.2f}" for value in periods[-READ_PERIODS:]) + " ns")
    settled = np.abs(periods / period - 1) <= JITTER_FRACTION
    first = len(settled)
    while first > 0 and settled[first - 1]:
        first -= 1
    return period, edges[first] - start_s


def lock_time(startup_s, periods):
    """Time from ren to the loop's first code: start-up, each trial's periods and the synchroniser."""
    return startup_s + sum((DISCARDED + COUNTED) * period for period in periods) \
        + SYNC_CYCLES * REFCLK_NS * 1e-9


def code_levels(code):
    return [(code >> bit) & 1 for bit in range(4)]


def replica_deck(header, netlist, code, stop_s, data_file):
    levels = code_levels(code)
    lines = [f"tuning: ossiq_replica at trial code {code}",
             f".include {header}", f".include {netlist}", ".option klu", "",
             "vsup vdd 0 {vdd}", "vgnd vss 0 0", "",
             "* controller outputs, 1 kohm and 1 ns edges"]
    lines.append(f"vren drive_ren 0 pwl(0 0 {REN_NS:g}n 0 {REN_NS + 1:g}n {{vdd}})")
    lines.append("rren drive_ren ren 1k")
    for bit, level in enumerate(levels):
        lines.append(f"vtrial{bit} trial{bit} 0 {{{level}*vdd}}")
        lines.append(f"vtrialb{bit} trialb{bit} 0 {{{1 - level}*vdd}}")
    lines += ["", "* one standard-cell input and its wire", "crclk rclk 0 5f", "",
              "xdut ren trial0 trial1 trial2 trial3 trialb0 trialb1 trialb2 trialb3 rclk vdd vss ossiq_replica", "",
              ".control", "save v(rclk) i(vsup)",
              f"tran {TIME_STEP_NS}n {stop_s * 1e9:g}n",
              f"meas tran supply_a avg i(vsup) from={REN_NS + 2000:g}n to={stop_s * 1e9:g}n",
              "echo \"replica_ua = $&supply_a\"",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"wrdata {data_file} v(rclk)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def run_replica(header, netlist, folder, vdd, code, stop_s):
    name = f"replica_{code}"
    log = run_ngspice(replica_deck(header, netlist, code, stop_s, f"{name}.dat"), folder, name)
    supply = -need(read_figures(log), "replica_ua")
    times, columns = read_table(Path(folder) / f"{name}.dat", ["v(rclk)"])
    period, startup = read_replica(times, columns["v(rclk)"], vdd, REN_NS * 1e-9)
    return period, startup, supply * 1e6


# filter centres

def core_deck(header, netlist, levels):
    lines = ["tuning: closest-centre code and its neighbours on ossiq_core",
             f".include {header}", f".include {netlist}", f".include {levels}",
             f".include {BENCHES / 'harness.inc'}", ".option klu", "",
             ".control", "save outip outin vdd",
             f".include {BENCHES / 'tune.inc'}", "",
             "* neighbours the search did not visit",
             "setplot const",
             "let side = -1",
             "while side < 2",
             "  let other = tune_now + side",
             "  if other >= 0 & other <= 15",
             "    if tune_centres[other] = 0"]
    for bit in range(4):
        lines.append(f"      let level{bit} = floor(other / {1 << bit}) - 2 * floor(other / {2 << bit})")
    for bit in range(4):
        lines += [f"      let high{bit} = level{bit} * $tune_vdd", f"      let low{bit} = (1 - level{bit}) * $tune_vdd",
                  f"      alter vc{bit} dc = $&high{bit}", f"      alter vcb{bit} dc = $&low{bit}"]
    lines += ["      ac dec 40 0.2meg 12meg",
              "      let gain = mag(v(outip) - v(outin))",
              "      let tune_low = -1",
              "      let tune_high = -1",
              "      meas ac tune_peak max gain from=0.5meg to=6meg",
              "      let tune_level = tune_peak / sqrt(2)",
              "      meas ac tune_low when gain=$&tune_level rise=1",
              "      meas ac tune_high when gain=$&tune_level fall=last",
              "      if tune_low < 0 | tune_high < 0",
              "        echo \"tuning: no edge found, run void\"",
              "        quit 1",
              "      end",
              "      let centre = (tune_low + tune_high) / 2",
              "      echo \"tune: code $&other centre $&centre\"",
              "      destroy all",
              "    end",
              "  end",
              "  let side = side + 2",
              "end",
              "echo \"centres_done = 1\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_centres(log):
    """Centre of every code that the log reports."""
    centres = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 5 and words[:2] == ["tune:", "code"] and words[3] == "centre":
            try:
                code, centre = int(float(words[2])), float(words[4])
            except ValueError:
                raise BenchError(f"garbled line: {line.strip()}") from None
            if not 0 <= code <= 15:
                raise BenchError(f"no such code: {line.strip()}")
            centres[code] = centre
    if not centres:
        raise BenchError("the search printed no centre")
    return centres


def transient_stop(period_guess_s):
    """Enough simulated time for start-up and READ_PERIODS + 2 settled periods at the guess."""
    return REN_NS * 1e-9 + 3e-6 + (READ_PERIODS + 2) * period_guess_s


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"tuning: needs the signoff environment ({error})", file=sys.stderr)
        return 2

    try:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

        # every code of the replica, for choosing TARGET
        if os.environ.get("TUNING_SWEEP"):
            for code in range(16):
                period, startup, supply = run_replica(header, netlist, folder, vdd, code, transient_stop(2.2e-6))
                print(f"sweep code {code}: period {period * 1e9:.3f} ns, count {count_of(period)}, "
                      f"start-up {startup * 1e6:.3f} us, supply {supply:.2f} uA")
            return 0

        # closest-centre code on the filter
        levels = levels_file(ROOT / "spice/ossiq_core.spice", netlist, folder)
        log = run_ngspice(core_deck(header, netlist, levels), folder, "core")
        need(read_figures(log), "centres_done")
        centres = read_centres(log)
        best, right = closest_code(centres)
        for code in sorted(centres):
            print(f"tuning: code {code} centre {centres[code] / 1e6:.5f} MHz")

        # the loop, one transient per visited trial code; the first run's period sets the others' length
        results = {}
        guess = 1.6e-6

        def period_of(code):
            nonlocal guess
            results[code] = run_replica(header, netlist, folder, vdd, code, transient_stop(guess))
            guess = 1.6 * results[code][0]
            return results[code][0]

        loop_code, visited = search(period_of)
        for code in visited:
            period, startup, supply = results[code]
            print(f"tuning: trial {code} period {period * 1e9:.3f} ns count {count_of(period)} "
                  f"start-up {startup * 1e6:.3f} us")
        startup = results[visited[0]][1]
        lock = lock_time(startup, [results[code][0] for code in visited])
        supply = max(results[code][2] for code in visited)
    except BenchError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1

    print(f"loop_code = {loop_code}")
    print(f"centre_code = {best}")
    print(f"code_error = {code_error(loop_code, best, right)}")
    print(f"lock_us = {lock * 1e6:.4g}")
    print(f"replica_ua = {supply:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
