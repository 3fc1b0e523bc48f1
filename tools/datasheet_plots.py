#!/usr/bin/env python3
"""Datasheet plots from the data files that the plot decks write under signoff sim."""

import argparse
import datetime
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
NOISE_CORNER = "ss_hot"
CENTRE_HZ = 2.5e6
BAND_HZ = (1e6, 4e6)
PEAK_SEARCH_HZ = (0.5e6, 6e6)
FREQUENCY_TICKS_MHZ = (0.3, 0.5, 1, 2, 2.5, 3, 4, 5, 10)
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


class DataError(Exception):
    pass


def read_table(path, columns):
    """Named columns of an ngspice wrdata file written with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty")
    names = lines[0]
    missing = [column for column in columns if column not in names]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}: line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}: line {number} is not numeric") from None
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: value not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: {names[0]} does not rise")
    table = {column: data[:, names.index(column)] for column in columns}
    table[names[0]] = data[:, 0]
    return table


def single_code(path, table):
    codes = np.unique(table["code"])
    if len(codes) != 1 or codes[0] != round(codes[0]) or not 0 <= codes[0] <= 15:
        raise DataError(f"{path}: code column is not one code from 0 to 15")
    return int(codes[0])


def crossing(frequency, gain, level, index):
    # linear in frequency and in gain, as ngspice's meas when interpolates
    share = (level - gain[index]) / (gain[index + 1] - gain[index])
    return frequency[index] + share * (frequency[index + 1] - frequency[index])


def passband(frequency, gain_db):
    """Lower and upper -3 dB edges and their mean, the centre, as the code search takes them."""
    gain = 10 ** (np.asarray(gain_db) / 20)
    inside = (frequency >= PEAK_SEARCH_HZ[0]) & (frequency <= PEAK_SEARCH_HZ[1])
    if not np.any(inside):
        raise DataError("no point between 0.5 and 6 MHz")
    level = gain[inside].max() / np.sqrt(2)
    above = gain >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if len(rises) == 0 or len(falls) == 0:
        raise DataError("no -3 dB edge in the sweep")
    low = crossing(frequency, gain, level, rises[0])
    high = crossing(frequency, gain, level, falls[-1])
    if high <= low:
        raise DataError("upper edge below the lower edge")
    return low, high, (low + high) / 2


def value_at(frequency, values, at_hz):
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise DataError(f"{at_hz:g} Hz outside the sweep")
    return float(np.interp(np.log(at_hz), np.log(frequency), values))


def band_noise_uv(frequency, density, band=BAND_HZ):
    """Integrated noise in µV rms over band from a density in V/rtHz, log-log between points."""
    low, high = band
    if not frequency[0] <= low < high <= frequency[-1]:
        raise DataError("noise band outside the sweep")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    log_density = np.interp(np.log(grid), np.log(frequency), np.log(density))
    power = np.exp(2 * log_density)
    area = np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))
    return float(np.sqrt(area) * 1e6)


def tuned_code(centres):
    """The code whose centre lies closest to 2.5 MHz, the lower code on a tie."""
    centres = np.asarray(centres, dtype=float)
    if len(centres) != 16:
        raise DataError(f"{len(centres)} codes, not 16")
    if np.any(centres <= 0) or np.any(np.diff(centres) >= 0):
        raise DataError("centre does not fall with the code")
    return int(np.argmin(np.abs(centres - CENTRE_HZ)))


def run_folder(runs, config, bench):
    return Path(runs) / f"{config}.sim.{bench}"


def data_path(runs, config, bench, corner, name):
    return run_folder(runs, config, bench) / "spec" / bench / corner / name


def array_source(folder):
    # signoff sim copies the array it simulated into the run's netlists folder
    netlists = Path(folder) / "netlists"
    if (netlists / "ossiq_caparray.schematic.spice").is_file():
        return "schematic array"
    extracted = netlists / "ossiq_caparray.spice"
    if extracted.is_file() and "extracted" in extracted.read_text().split("\n", 1)[0]:
        return "extracted array"
    raise DataError(f"{netlists}: no capacitor array netlist")


def run_date(path):
    stamp = Path(path).stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")


def load(runs, config):
    """Every curve of the three plots, checked against each other, and the source line."""
    curves = {"response": {}, "centre": {}}
    sources = set()
    dates = set()

    for corner in CORNERS:
        path = data_path(runs, config, "plot_centre", corner, "plot_centre.dat")
        table = read_table(path, ["centre", "edge_low", "edge_high"])
        if not np.array_equal(table["code"], np.arange(16)):
            raise DataError(f"{path}: codes are not 0 to 15")
        table["tuned"] = tuned_code(table["centre"])
        curves["centre"][corner] = table
        dates.add(run_date(path))

        wanted_path = data_path(runs, config, "plot_response", corner, "plot_wanted.dat")
        image_path = data_path(runs, config, "plot_response", corner, "plot_image.dat")
        wanted = read_table(wanted_path, ["wanted_i_db", "code"])
        image = read_table(image_path, ["image_i_db", "code"])
        if not np.array_equal(wanted["frequency"], image["frequency"]):
            raise DataError(f"{image_path}: frequencies differ from {wanted_path.name}")
        code = single_code(wanted_path, wanted)
        if single_code(image_path, image) != code:
            raise DataError(f"{image_path}: code differs from {wanted_path.name}")
        if code != table["tuned"]:
            raise DataError(f"{corner}: code search gave {code}, the sweep {table['tuned']}")
        curves["response"][corner] = {"frequency": wanted["frequency"], "wanted": wanted["wanted_i_db"],
                                      "image": image["image_i_db"], "code": code}
        dates.add(run_date(wanted_path))

    path = data_path(runs, config, "plot_noise", NOISE_CORNER, "plot_noise.dat")
    table = read_table(path, ["density", "total_uvrms", "code"])
    code = single_code(path, table)
    if code != curves["centre"][NOISE_CORNER]["tuned"]:
        raise DataError(f"{path}: code {code} is not the tuned code")
    totals = np.unique(table["total_uvrms"])
    if len(totals) != 1 or totals[0] <= 0:
        raise DataError(f"{path}: total_uvrms is not one positive value")
    integrated = band_noise_uv(table["frequency"], table["density"])
    if abs(integrated / totals[0] - 1) > 0.02:
        raise DataError(f"{path}: density integrates to {integrated:.2f} uV, ngspice gives {totals[0]:.2f} uV")
    curves["noise"] = {"frequency": table["frequency"], "density": table["density"],
                       "total": float(totals[0]), "code": code}
    dates.add(run_date(path))

    for bench in ("plot_response", "plot_centre", "plot_noise"):
        sources.add(array_source(run_folder(runs, config, bench)))
    if len(sources) != 1:
        raise DataError(f"runs mix arrays: {', '.join(sorted(sources))}")
    source = f"{sources.pop()}, signoff sim, {', '.join(sorted(dates))}"
    return curves, source


def summary(curves):
    lines = []
    for corner in CORNERS:
        response = curves["response"][corner]
        low, high, centre = passband(response["frequency"], response["wanted"])
        rejection = (value_at(response["frequency"], response["wanted"], CENTRE_HZ)
                     - value_at(response["frequency"], response["image"], CENTRE_HZ))
        lines.append(f"{corner}: code {response['code']}, edges {low / 1e6:.3f} and {high / 1e6:.3f} MHz, "
                     f"centre {centre / 1e6:.3f} MHz, image rejection at 2.5 MHz {rejection:.2f} dB")
    noise = curves["noise"]
    lines.append(f"{NOISE_CORNER} noise: code {noise['code']}, {noise['total']:.2f} uV rms from 1 to 4 MHz")
    return lines


def draw(curves, source, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib import lines, ticker
    from PIL import Image

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []

    def megahertz_axis(axes):
        axes.set_xscale("log")
        axes.set_xticks(FREQUENCY_TICKS_MHZ)
        axes.xaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
        axes.xaxis.set_minor_formatter(ticker.NullFormatter())

    def save(figure, axes, heading, name, handles=None):
        axes.set_title(f"{heading}\n{source}", fontsize=10)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(handles=handles, fontsize=8)
        figure.tight_layout()
        path = out / name
        figure.savefig(path, dpi=100)
        plt.close(figure)
        # a 64-colour palette keeps each plot near 30 kB
        Image.open(path).convert("RGB").quantize(colors=64).save(path, optimize=True)
        written.append(path)

    # wanted and image response
    figure, axes = plt.subplots(figsize=(8, 5))
    handles = []
    for corner in CORNERS:
        response = curves["response"][corner]
        megahertz = response["frequency"] / 1e6
        handles += axes.plot(megahertz, response["wanted"], color=COLOURS[corner],
                             label=f"{corner}, code {response['code']}")
        axes.plot(megahertz, response["image"], color=COLOURS[corner], linestyle="--")
    handles.append(lines.Line2D([], [], color="black", label="wanted (+f)"))
    handles.append(lines.Line2D([], [], color="black", linestyle="--", label="image (-f)"))
    megahertz_axis(axes)
    axes.set_xlabel("frequency |f| (MHz)")
    axes.set_ylabel("gain, I output (dB)")
    save(figure, axes, "Quadrature response at the tuned code", "ossiq_response.png", handles)

    # input-referred noise
    noise = curves["noise"]
    figure, axes = plt.subplots(figsize=(8, 5))
    axes.axvspan(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6, color="0.9", label="1 to 4 MHz")
    axes.plot(noise["frequency"] / 1e6, noise["density"] * 1e9, color=COLOURS[NOISE_CORNER],
              label=f"{NOISE_CORNER}, code {noise['code']}, {noise['total']:.1f} µV rms in 1 to 4 MHz")
    megahertz_axis(axes)
    axes.set_yscale("log")
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("noise referred to the I input (nV/√Hz)")
    save(figure, axes, "Input-referred noise density at the tuned code", "ossiq_noise.png")

    # centre against code
    figure, axes = plt.subplots(figsize=(8, 5))
    axes.axhline(CENTRE_HZ / 1e6, color="black", linewidth=0.8, label="2.5 MHz")
    for corner in CORNERS:
        table = curves["centre"][corner]
        tuned = table["tuned"]
        axes.plot(table["code"], table["centre"] / 1e6, marker="o", markersize=3, color=COLOURS[corner],
                  label=f"{corner}, tuned code {tuned}")
        axes.plot(tuned, table["centre"][tuned] / 1e6, marker="o", markersize=9, fillstyle="none",
                  color=COLOURS[corner])
    axes.set_xlabel("bank code")
    axes.set_ylabel("centre frequency (MHz)")
    axes.set_xticks(range(16))
    save(figure, axes, "Centre frequency against the bank code", "ossiq_centre.png")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff", help="folder that holds CONFIG.sim.BENCH")
    parser.add_argument("--config", default="plots", help="name of the configuration that ran the decks")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        curves, source = load(args.runs, args.config)
        for line in summary(curves):
            print(line)
        for path in draw(curves, source, args.out):
            print(f"wrote {path}")
    except DataError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
