#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

from bench_support import BenchError, levels_file, need, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]

TONE_HZ = 2.5e6
TONE_VOLTS = 0.025
SCLK_NS = 20.0
# the code lines fan out to every bank and amplifier, a few pF on a controller output
SETTLE_NS = 300.0
EDGE_NS = 1.0

# the input short must take at least this much off the output with 50 ohm sources
SHORT_MIN_DB = 20.0
TAP_TOLERANCE = 0.10
TAP_DC_TOLERANCE = 0.01
PAD_OHMS = 1e6
PAD_FARADS = 10e-12
TAP_OHMS = 20e3
# the pad must settle within about 10 us through a tap
PATH_MAX_OHMS = 100e3
TAP_SWEEP = "ac dec 2 0.5meg 5meg"
TAP_POINTS = 3
GAIN_RANGE_DB = (3.0, 9.0)

PINS = ["code0", "code1", "code2", "code3", "short", "sel0", "sel1", "sel2", "sel3"]
COMPLEMENTS = ["codeb0", "codeb1", "codeb2", "codeb3"]
OUTPUTS = ["outip", "outin", "outqp", "outqn"]

# atest tap map, node names as seen from the core bench
TAPS = {1: "xdut.s1ip", 2: "xdut.s1in", 3: "xdut.s1qp", 4: "xdut.s1qn",
        5: "xdut.b1ip", 6: "xdut.b1in", 7: "xdut.b1qp", 8: "xdut.b1qn",
        9: "outip", 10: "outin", 11: "outqp", 12: "outqn", 13: "vcm", 14: "xdut.vtap"}


# control word: force, background, request, code[3:0], short, sel[3:0], bit 11 first
WORD_BITS = 12
FORCE_BIT = 11
FILTER_BITS = 9
# the loop's code from reset until its first search
LOOP_RESET_CODE = 6


def word_bits(code, short, sel, force=1, background=0, request=0):
    """Bits 11:0 of a control word, MSB first, by default a forced code with the loop idle."""
    if not (0 <= code < 16 and short in (0, 1) and 0 <= sel < 16):
        raise BenchError(f"no such control word: code {code} short {short} sel {sel}")
    if not (force in (0, 1) and background in (0, 1) and request in (0, 1)):
        raise BenchError(f"no such control word: force {force} background {background} request {request}")
    word = (force << 11) | (background << 10) | (request << 9) | (code << 5) | (short << 4) | sel
    return [(word >> bit) & 1 for bit in range(WORD_BITS - 1, -1, -1)]


def filter_complement(bits):
    """The word with its code, short and select inverted, and force, background and request kept."""
    if len(bits) != WORD_BITS:
        raise BenchError(f"a control word has {WORD_BITS} bits, not {len(bits)}")
    return bits[:WORD_BITS - FILTER_BITS] + [1 - bit for bit in bits[WORD_BITS - FILTER_BITS:]]


def pin_levels(bits, loop_code=LOOP_RESET_CODE):
    """Expected logic level of each controller output pin for bits 11:0; without force the code is the loop's."""
    if len(bits) != WORD_BITS:
        raise BenchError(f"a control word has {WORD_BITS} bits, not {len(bits)}")
    if bits[0]:
        code = bits[3:7][::-1]
    else:
        code = [(loop_code >> bit) & 1 for bit in range(4)]
    sel = bits[8:12][::-1]
    levels = dict(zip(PINS, code + [bits[7]] + sel))
    levels.update({name: 1 - level for name, level in zip(COMPLEMENTS, code)})
    return levels


def compare_bits(volts, expected, vdd):
    """Pins whose voltage is not the expected logic level within 20% of vdd."""
    wrong = []
    for pin in PINS + COMPLEMENTS:
        if pin not in volts or pin not in expected:
            raise BenchError(f"no level for pin {pin}")
        level = volts[pin]
        if not math.isfinite(level):
            raise BenchError(f"pin {pin} reads {level}")
        if not ((expected[pin] and level > 0.8 * vdd) or (not expected[pin] and level < 0.2 * vdd)):
            wrong.append(pin)
    return wrong


def serial_sources(words, vdd, reset_ns=10.0, overlap=False):
    """PWL strings for rst_n, sclk, sdi and sload, and the time after each load to read the pins.

    Data changes just after each falling edge, and sload is raised only with sclk held low after
    the last rising edge. With overlap, the next word is shifted in while the latch still holds
    the last one, and is loaded only after the last word has been read at the pins. Without it,
    the shift register still holds the loaded word when it is read.
    """
    rst = [(0, 0), (reset_ns, 0), (reset_ns + EDGE_NS, vdd)]
    sclk, sdi, sload, reads = [(0, 0)], [(0, 0)], [(0, 0)], []
    level = 0
    start = reset_ns + SCLK_NS
    for bits in words:
        for index, bit in enumerate(bits):
            rise = start + index * SCLK_NS
            if bit != level:
                change = rise - SCLK_NS / 2 + 2 * EDGE_NS
                sdi += [(change, level * vdd), (change + EDGE_NS, bit * vdd)]
                level = bit
            fall = rise + SCLK_NS / 2
            sclk += [(rise, 0), (rise + EDGE_NS, vdd), (fall, vdd), (fall + EDGE_NS, 0)]
        load = start + len(bits) * SCLK_NS
        if reads:
            load = max(load, reads[-1] + SCLK_NS)
        sload += [(load, 0), (load + EDGE_NS, vdd), (load + SCLK_NS, vdd), (load + SCLK_NS + EDGE_NS, 0)]
        reads.append(load + SETTLE_NS)
        start = load + 2 * SCLK_NS if overlap else load + SETTLE_NS + 2 * SCLK_NS

    def pwl(points):
        return "pwl(" + " ".join(f"{time:g}n {value:g}" for time, value in points) + ")"

    return {"rst_n": pwl(rst), "sclk": pwl(sclk), "sdi": pwl(sdi), "sload": pwl(sload)}, reads


# waveforms

def tone_phasor(times, values, frequency, start, cycles, points_per_cycle=200):
    """Complex peak amplitude of one frequency by a single-bin DFT over whole cycles from start."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise BenchError("waveform is empty or malformed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise BenchError("waveform holds a non-number")
    if np.any(np.diff(times) < 0):
        raise BenchError("waveform time runs backwards")
    stop = start + cycles / frequency
    if times[0] > start or times[-1] < stop * (1 - 1e-9):
        raise BenchError(f"waveform covers {times[0]:g} to {times[-1]:g} s, window is {start:g} to {stop:g} s")
    inside = np.count_nonzero((times >= start) & (times <= stop))
    if inside < 8 * cycles:
        raise BenchError(f"only {inside} simulated points in {cycles} cycles")
    count = int(cycles * points_per_cycle)
    grid = start + np.arange(count) / (points_per_cycle * frequency)
    samples = np.interp(grid, times, values)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def rejection_db(wanted, image):
    """Ratio of the wanted tone's output to the image tone's output, in dB."""
    wanted, image = abs(wanted), abs(image)
    if not (math.isfinite(wanted) and math.isfinite(image)) or wanted <= 0 or image <= 0:
        raise BenchError(f"no tone to compare: wanted {wanted:g}, image {image:g}")
    return 20 * math.log10(wanted / image)


def worst(values):
    """Name and value of the lowest entry."""
    if not values:
        raise BenchError("nothing to compare")
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    name = min(values, key=lambda key: (values[key], key))
    return name, values[name]


def read_table(path, columns):
    """Time and named columns of an ngspice wrdata file written with one scale and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no simulator output: {error}") from None
    if not lines:
        raise BenchError(f"{path} is empty")
    names = lines[0].split()
    for column in columns:
        if column not in names:
            raise BenchError(f"{path} has no column {column}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise BenchError(f"{path} is not a table of {len(names)} columns")
    return data[:, 0], {column: data[:, names.index(column)] for column in columns}


# core checks

def pad_divider(frequency, path_ohms=TAP_OHMS):
    """atest over the tapped node: the isolation resistor and switches into the pad load."""
    pad = 1 / (1 / PAD_OHMS + 2j * math.pi * frequency * PAD_FARADS)
    return pad / (pad + path_ohms)


def path_resistance(figures):
    """Resistance of a tap path, from the median DC divider over every tap.

    Every tap crosses the same resistor and the same number of gates, so one miswired tap
    cannot move the median. None where the mux passes nothing.
    """
    ratios = []
    for sel in TAPS:
        node = need(figures, f"tap{sel}_t{sel}_dc")
        if abs(node) < 0.1:
            continue
        ratios.append(need(figures, f"tap{sel}_atest_dc") / node)
    if not ratios:
        raise BenchError("no tap sits at a usable DC level")
    divider = float(np.median(ratios))
    if not 0 < divider < 1:
        return None
    return PAD_OHMS * (1 / divider - 1)


def check_tap(sel, figures, path_ohms=TAP_OHMS):
    """Relative error of atest against its own tap, and the tap it matches best.

    The AC error is the worst over the sweep points, because two nodes of the filter can share
    a phasor at one frequency.
    """
    def phasor(name, point):
        return complex(need(figures, f"{name}_f{point}_re"), need(figures, f"{name}_f{point}_im"))

    gain_dc = pad_divider(0, path_ohms).real
    atest_dc = need(figures, f"tap{sel}_atest_dc")
    dc_errors = {tap: abs(atest_dc - gain_dc * need(figures, f"tap{sel}_t{tap}_dc")) for tap in TAPS}

    # vcm and the bias leg carry no signal, so DC alone tells them apart
    if sel in (13, 14):
        other = 27 - sel
        best = sel if dc_errors[sel] <= dc_errors[other] else other
        return dc_errors[sel], 0.0, best if dc_errors[best] <= TAP_DC_TOLERANCE else None

    errors = {tap: 0.0 for tap in TAPS if tap < 13}
    for point in range(TAP_POINTS):
        gain = pad_divider(need(figures, f"tap{sel}_freq_f{point}"), path_ohms)
        atest = phasor(f"tap{sel}_atest", point)
        for tap in errors:
            expected = gain * phasor(f"tap{sel}_t{tap}", point)
            scale = max(abs(expected), 1e-3 * abs(gain))
            errors[tap] = max(errors[tap], abs(atest - expected) / scale)
    best = min(errors, key=errors.get)
    return dc_errors[sel], errors[sel], best if errors[best] <= TAP_TOLERANCE else None


def judge_core(figures):
    """Failures of the input short and the test taps, with lines to print."""
    failures, report = [], []
    wanted = {path: need(figures, f"short_off_{path}") for path in ("i", "q")}
    shorted = {path: need(figures, f"short_on_{path}") for path in ("i", "q")}
    attenuation = {}
    for path in ("i", "q"):
        if shorted[path] <= 0:
            attenuation[path] = math.inf
        else:
            attenuation[path] = rejection_db(wanted[path], shorted[path])
    path, short_db = min(attenuation.items(), key=lambda item: item[1])
    report.append(f"short_db = {short_db:.4g}")
    if short_db < SHORT_MIN_DB:
        failures.append(f"input short attenuates {short_db:.3g} dB on path {path.upper()}, "
                        f"at least {SHORT_MIN_DB:g} dB needed")

    path = path_resistance(figures)
    if path is None or path > 10 * PATH_MAX_OHMS:
        report.append("tap_path_kohm = 0")
        failures.append("the mux passes nothing to atest")
        path = TAP_OHMS
    else:
        report.append(f"tap_path_kohm = {path / 1e3:.4g}")
        if not TAP_OHMS * 0.7 <= path <= PATH_MAX_OHMS:
            failures.append(f"the mux gives a {path / 1e3:.3g} kohm path, "
                            f"{TAP_OHMS * 0.7 / 1e3:g} to {PATH_MAX_OHMS / 1e3:g} kohm needed")

    wrong = []
    worst_error = 0.0
    for sel in TAPS:
        dc_error, ac_error, best = check_tap(sel, figures, path)
        worst_error = max(worst_error, ac_error if sel < 13 else dc_error)
        if sel in (13, 14) and abs(need(figures, f"tap{sel}_t{sel}_dc")) < 0.1:
            wrong.append(sel)
            failures.append(f"sel {sel} taps a node at 0 V, which cannot be told from an open mux")
        elif best != sel or dc_error > TAP_DC_TOLERANCE or ac_error > TAP_TOLERANCE:
            wrong.append(sel)
            seen = "matches no tap" if best is None else f"reads {TAPS[best]}" if best != sel else "is off"
            failures.append(f"sel {sel} ({TAPS[sel]}) {seen} at atest, "
                            f"error {ac_error:.3g} AC, {dc_error * 1000:.3g} mV DC")
    report.append(f"tap_errors = {len(wrong)}")
    report.append(f"tap_worst_error = {worst_error:.4g}")
    off = max(abs(need(figures, "tap0_atest_dc")), abs(need(figures, "tap15_atest_dc")))
    report.append(f"tap_off_mv = {off * 1000:.4g}")
    if off > 0.05:
        failures.append(f"atest reads {off:.3g} V with the mux off")
    return failures, report


# decks

def deck_head(title, header, netlist, levels):
    # klu loads and factors these matrices in about 60% of the time that sparse takes, with the
    # same figures. It refuses .noise, which neither deck runs.
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {levels}",
                      ".option klu", ""])


def select_lines(sel):
    return [f"alter vsel{bit} dc = {'$tune_vdd' if (sel >> bit) & 1 else '0'}" for bit in range(4)]


def dc_reads(sel):
    """Echo lines for atest and, for a tap, every tapped node, from a DC solution."""
    names = [("atest", "atest")]
    if sel in TAPS:
        names += [(f"t{tap}", node) for tap, node in TAPS.items()]
    lines = []
    for name, node in names:
        lines += [f"let tap_now = v({node})", f"echo \"tap{sel}_{name}_dc = $&tap_now\""]
    return lines


def short_lines(state):
    return ["ac lin 1 2.5meg 2.5meg",
            "let gain_i = mag(v(outip) - v(outin))", "let gain_q = mag(v(outqp) - v(outqn))",
            f"echo \"short_{state}_i = $&gain_i\"", f"echo \"short_{state}_q = $&gain_q\""]


def core_deck(header, netlist, levels):
    lines = [deck_head("system: tuned code, input short and test taps on ossiq_core", header, netlist, levels),
             f".include {ROOT / 'benches/harness.inc'}", "", ".control",
             f".include {ROOT / 'benches/tune.inc'}",
             f".include {ROOT / 'benches/cmcheck.inc'}", ""]

    # each ac keeps its operating point as plot op1 (every plot is destroyed before it), so the
    # DC readings cost no operating point of their own
    lines += ["option keepopinfo", ""]

    lines += ["* input short off, quadrature drive at the centre, mux off"] + short_lines("off")
    lines += ["setplot op1"] + dc_reads(0) + ["destroy all", ""]

    lines += ["* signal taps, DC and AC against every tapped node"]
    for sel in (tap for tap in TAPS if tap < 13):
        lines += select_lines(sel) + [TAP_SWEEP, "setplot op1"] + dc_reads(sel) + ["setplot ac1"]
        for point in range(TAP_POINTS):
            lines += [f"let tap_now = real(frequency[{point}])", f"echo \"tap{sel}_freq_f{point} = $&tap_now\""]
            for name, node in [("atest", "atest")] + [(f"t{tap}", node) for tap, node in TAPS.items() if tap < 13]:
                lines += [f"let tap_now = real(v({node})[{point}])",
                          f"echo \"tap{sel}_{name}_f{point}_re = $&tap_now\"",
                          f"let tap_now = imag(v({node})[{point}])",
                          f"echo \"tap{sel}_{name}_f{point}_im = $&tap_now\""]
        lines.append("destroy all")
    lines.append("")

    lines += ["* vcm and bias taps and the upper off select"]
    for sel in (13, 14, 15):
        lines += select_lines(sel) + ["op"] + dc_reads(sel) + ["destroy all"]

    # reset rebuilds the circuit with the guesses of the short's drivers and wells for the new
    # state (opguess.inc) and sets every source back to the deck, so the tuned code is applied
    # again. With an alter of the short alone the guesses stay off, and the operating point
    # needs gmin stepping away from tt.
    lines += ["", "* input short on", "alterparam shorted=1", "reset", f".include {ROOT / 'benches/apply_code.inc'}"]
    lines += short_lines("on") + ["destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def top_plan():
    """Times of the transient: tone switch, the two windows and the end, in seconds."""
    # the slowest pole pair decays with about 0.21 us. The wanted window opens 1.45 us after the
    # tuned word's load, and the image window five periods after the flip, where the flip's
    # transient is more than 50 dB under the image
    period = 1 / TONE_HZ
    return {"plus_start": 5 * period, "switch": 7 * period, "minus_start": 12 * period,
            "cycles": 2, "stop": 14 * period}


def top_deck(header, netlist, levels, vdd, words, data_file):
    plan = top_plan()
    sources, reads = serial_sources(words, vdd, overlap=True)
    lines = [deck_head("system: ossiq_top loaded through the serial port, then quadrature tones",
                       header, netlist, levels)]
    lines += ["* supplies and common mode", "vsup vdd 0 {vdd}", "vgnd vss 0 0",
              "vcmref vcmsrc 0 1.0", "rvcm vcmsrc vcm 1k", ""]

    # Q follows the sign of the tone, flipped at a whole cycle where it crosses 1.0 V
    lines += ["* quadrature inputs, 50 ohm a pin, +2.5 MHz then -2.5 MHz"]
    switch = plan["switch"]
    for pin, phase, flip in (("ip", 90, 0), ("in", -90, 0), ("qp", 0, -2), ("qn", 180, 2)):
        if flip:
            lines.append(f"v{pin} s{pin} t{pin} sin(1.0 {TONE_VOLTS:g} {TONE_HZ:g} 0 0 {phase})")
            lines.append(f"v{pin}2 t{pin} 0 sin(0 {flip * TONE_VOLTS:g} {TONE_HZ:g} {switch:g} 0 0)")
        else:
            lines.append(f"v{pin} s{pin} 0 sin(1.0 {TONE_VOLTS:g} {TONE_HZ:g} 0 0 {phase})")
        lines.append(f"rs{pin} s{pin} in{pin} 50")
    lines += ["", "* output and pad loads"]
    lines += [f"clo{pin} out{pin} 0 2p" for pin in ("ip", "in", "qp", "qn")]
    lines += ["rloi outip outin 20k", "rloq outqp outqn 20k", "cpad atest 0 10p", "rpad atest 0 1meg", ""]

    lines += ["* serial port, 50 ohm tester drivers"]
    for name, pwl in sources.items():
        lines.append(f"v{name} drive_{name} 0 {pwl}")
        lines.append(f"r{name} drive_{name} {name} 50")
    lines += ["rsdo sdo 0 1meg", "csdo sdo 0 1p", ""]

    # both words force the code with the loop idle, so refclk is held low
    lines += ["* sequencer: filter on, reference clock stopped", "vpd pd 0 0", "vrefclk refclk 0 0", ""]

    lines += ["* operating point guess, as in the core benches"]
    nodes = [f"xtop.xcore.{stage}{side}" for stage in ("s1", "b1") for side in ("ip", "in", "qp", "qn")]
    nodes += OUTPUTS
    nodes += [f"xtop.xcore.{stage}vg{side}" for stage in ("s1", "b1", "b2") for side in ("ip", "in", "qp", "qn")]
    for start in range(0, len(nodes), 4):
        lines.append(".nodeset " + " ".join(f"v({node})=1.0" for node in nodes[start:start + 4]))
    lines.append(".param shorted=0")
    guesses = (ROOT / "benches/opguess.inc").read_text()
    lines.append(guesses.replace("v(xdut.", "v(xtop.xcore."))
    lines += ["", "xtop vdd vss inip inin inqp inqn outip outin outqp outqn vcm atest rst_n sclk sdi sload sdo pd refclk ossiq_top", ""]

    saved = OUTPUTS + [f"xtop.{pin}" for pin in PINS + COMPLEMENTS]
    lines += [".control", "save " + " ".join(saved),
              f"tran 4n {plan['stop']:g} 0 4n",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=9",
              f"wrdata {data_file} " + " ".join(f"v({node})" for node in saved),
              ".endc", ".end", ""]
    return "\n".join(lines), reads


def judge_top(times, columns, vdd, words, reads):
    """Bit failures at each read, and the per-path image rejection and wanted gain in dB."""
    failures, report = [], []
    for label, bits, read in zip(("complement", "tuned"), words, reads):
        if read * 1e-9 > times[-1]:
            raise BenchError(f"simulation ended before the {label} word was read")
        volts = {pin: float(np.interp(read * 1e-9, times, columns[f"v(xtop.{pin})"])) for pin in PINS + COMPLEMENTS}
        wrong = compare_bits(volts, pin_levels(bits), vdd)
        seen = "".join("1" if volts[pin] > vdd / 2 else "0" for pin in PINS[3::-1] + ["short"] + PINS[:4:-1])
        report.append(f"bits: {label} word {''.join(map(str, bits))} read {seen} at the core's pins")
        report.append(f"bit_errors_{label} = {len(wrong)}")
        failures += [f"{label} word: pin {pin} wrong" for pin in wrong]

    plan = top_plan()
    rejection, gain = {}, {}
    for path in ("i", "q"):
        output = columns[f"v(out{path}p)"] - columns[f"v(out{path}n)"]
        wanted = tone_phasor(times, output, TONE_HZ, plan["plus_start"], plan["cycles"])
        image = tone_phasor(times, output, TONE_HZ, plan["minus_start"], plan["cycles"])
        rejection[path] = rejection_db(wanted, image)
        gain[path] = 20 * math.log10(abs(wanted) / (2 * TONE_VOLTS))
        report.append(f"gain_{path}_db = {gain[path]:.4g}")
        report.append(f"irr_{path}_db = {rejection[path]:.4g}")
        if not GAIN_RANGE_DB[0] <= gain[path] <= GAIN_RANGE_DB[1]:
            failures.append(f"path {path.upper()} gain {gain[path]:.3g} dB, the filter is not working")
    return failures, report, worst(rejection)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"system: needs the signoff environment ({error})", file=sys.stderr)
        return 2

    failures = []
    try:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

        # tuned code, short and taps on ossiq_core
        levels = levels_file(ROOT / "spice/ossiq_core.spice", netlist, folder)
        log = run_ngspice(core_deck(header, netlist, levels), folder, "core")
        figures = read_figures(log)
        code = int(need(figures, "code"))
        if not 0 <= code < 16:
            raise BenchError(f"no tuned code ({code})")
        print(f"code = {code}")
        print(f"cm_err_mv = {need(figures, 'cm_err_mv'):.4g}")
        core_failures, report = judge_core(figures)
        failures += core_failures
        print("\n".join(report))

        # ossiq_top, complement then tuned word, then the tones
        tuned = word_bits(code, 0, 0)
        words = [filter_complement(tuned), tuned]
        levels = levels_file(ROOT / "spice/ossiq_top.spice", netlist, folder)
        deck, reads = top_deck(header, netlist, levels, vdd, words, "top.dat")
        run_ngspice(deck, folder, "top")
        names = [f"v({node})" for node in OUTPUTS + [f"xtop.{pin}" for pin in PINS + COMPLEMENTS]]
        times, columns = read_table(folder / "top.dat", names)
        top_failures, report, (path, irr) = judge_top(times, columns, vdd, words, reads)
        failures += top_failures
        print("\n".join(report))
    except BenchError as error:
        print(f"system: {error}", file=sys.stderr)
        return 1

    for failure in failures:
        print(f"system: {failure}", file=sys.stderr)
    if failures:
        print(f"system: {len(failures)} checks failed, no figure", file=sys.stderr)
        return 1
    print(f"irr_db = {irr:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
