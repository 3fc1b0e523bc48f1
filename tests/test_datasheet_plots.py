import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_plots as plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# the cases hold the ideal filter (third-order Butterworth, 1.5 MHz cutoff, shifted to +2.5 MHz,
# gain 2), a flat 100 nV/rtHz noise density and centres of 2.5 MHz * 22.4 / (16 + code)
IDEAL_REJECTION_DB = 20 * math.log10(math.sqrt(1 + (5 / 1.5) ** 6))
FLAT_NOISE_UV = 100e-9 * math.sqrt(3e6) * 1e6


def make_runs(root, response_code=6, noise_total=None):
    """A tree of run folders as signoff sim leaves them, every corner holding the cases."""
    for bench in ("plot_response", "plot_centre", "plot_noise"):
        netlists = root / f"plots.sim.{bench}" / "netlists"
        netlists.mkdir(parents=True)
        (netlists / "ossiq_caparray.spice").write_text("* ossiq_caparray, extracted by Magic\n")
    for corner in plots.CORNERS:
        folder = root / "plots.sim.plot_response" / "spec" / "plot_response" / corner
        folder.mkdir(parents=True)
        for name in ("plot_wanted.dat", "plot_image.dat"):
            text = (CASES / name).read_text()
            if response_code != 6:
                text = text.replace(" 6.0000000e+00 ", f" {response_code:.7e} ")
            (folder / name).write_text(text)
        folder = root / "plots.sim.plot_centre" / "spec" / "plot_centre" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "plot_centre.dat", folder)
    folder = root / "plots.sim.plot_noise" / "spec" / "plot_noise" / "ss_hot"
    folder.mkdir(parents=True)
    text = (CASES / "plot_noise.dat").read_text()
    if noise_total is not None:
        text = text.replace("1.7320508e+02", f"{noise_total:.7e}")
    (folder / "plot_noise.dat").write_text(text)
    return root


# passband, rejection and noise of known curves

def test_passband_of_the_ideal_filter():
    table = plots.read_table(CASES / "plot_wanted.dat", ["wanted_i_db"])
    low, high, centre = plots.passband(table["frequency"], table["wanted_i_db"])
    assert low == pytest.approx(1e6, rel=2e-3)
    assert high == pytest.approx(4e6, rel=2e-3)
    assert centre == pytest.approx(2.5e6, rel=2e-3)


def test_passband_of_a_shifted_filter():
    table = plots.read_table(CASES / "plot_wanted.dat", ["wanted_i_db"])
    low, high, centre = plots.passband(table["frequency"] * 1.2, table["wanted_i_db"])
    assert (low, high, centre) == pytest.approx((1.2e6, 4.8e6, 3.0e6), rel=2e-3)


def test_passband_without_edge_fails():
    frequency = np.geomspace(0.3e6, 10e6, 77)
    with pytest.raises(plots.DataError):
        plots.passband(frequency, np.full(77, 6.0))


def test_image_rejection_of_the_ideal_filter():
    wanted = plots.read_table(CASES / "plot_wanted.dat", ["wanted_i_db"])
    image = plots.read_table(CASES / "plot_image.dat", ["image_i_db"])
    gain = plots.value_at(wanted["frequency"], wanted["wanted_i_db"], 2.5e6)
    rejection = gain - plots.value_at(image["frequency"], image["image_i_db"], 2.5e6)
    assert gain == pytest.approx(20 * math.log10(2), abs=0.01)
    assert rejection == pytest.approx(IDEAL_REJECTION_DB, abs=0.05)


def test_flat_noise_integrates_over_three_megahertz():
    table = plots.read_table(CASES / "plot_noise.dat", ["density"])
    assert plots.band_noise_uv(table["frequency"], table["density"]) == pytest.approx(FLAT_NOISE_UV, rel=1e-4)


def test_noise_falling_as_one_over_f():
    frequency = np.geomspace(0.3e6, 10e6, 77)
    density = np.sqrt(1e-8 / frequency)
    expected = math.sqrt(1e-8 * math.log(4)) * 1e6
    assert plots.band_noise_uv(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_noise_band_outside_the_sweep_fails():
    frequency = np.geomspace(1.5e6, 10e6, 50)
    with pytest.raises(plots.DataError):
        plots.band_noise_uv(frequency, np.full(50, 1e-7))


# tuned code, closest centre

def centres_around(below_code, above_hz, below_hz):
    centres = 3.5e6 * 16 / (16 + np.arange(16))
    centres[below_code - 1] = above_hz
    centres[below_code] = below_hz
    return centres


def test_tuned_code_closer_above():
    assert plots.tuned_code(centres_around(6, 2.52e6, 2.45e6)) == 5


def test_tuned_code_closer_below():
    assert plots.tuned_code(centres_around(6, 2.56e6, 2.49e6)) == 6


def test_tuned_code_tie_goes_to_the_lower_code():
    assert plots.tuned_code(centres_around(6, 2.55e6, 2.45e6)) == 5


def test_tuned_code_of_the_case():
    table = plots.read_table(CASES / "plot_centre.dat", ["centre"])
    assert plots.tuned_code(table["centre"]) == 6


def test_centre_rising_with_the_code_fails():
    centres = centres_around(6, 2.52e6, 2.45e6)
    centres[10] = centres[8]
    with pytest.raises(plots.DataError):
        plots.tuned_code(centres)


def test_fifteen_codes_fail():
    with pytest.raises(plots.DataError):
        plots.tuned_code(np.linspace(3.4e6, 1.7e6, 15))


# the whole tree of runs

def test_load_reads_every_corner(tmp_path):
    curves, source = plots.load(make_runs(tmp_path), "plots")
    assert source.startswith("extracted array, signoff sim, ")
    for corner in plots.CORNERS:
        assert curves["response"][corner]["code"] == 6
        assert curves["centre"][corner]["tuned"] == 6
    assert curves["noise"]["total"] == pytest.approx(FLAT_NOISE_UV, rel=1e-6)
    lines = plots.summary(curves)
    assert "centre 2.50" in lines[0]
    assert "image rejection at 2.5 MHz 31.3" in lines[0]


def test_load_names_the_schematic_array(tmp_path):
    runs = make_runs(tmp_path)
    for bench in ("plot_response", "plot_centre", "plot_noise"):
        netlists = runs / f"plots.sim.{bench}" / "netlists"
        (netlists / "ossiq_caparray.spice").unlink()
        (netlists / "ossiq_caparray.schematic.spice").write_text("* ossiq_caparray\n")
    assert plots.load(runs, "plots")[1].startswith("schematic array, ")


def test_load_refuses_a_code_other_than_the_closest(tmp_path):
    with pytest.raises(plots.DataError, match="code search gave 7"):
        plots.load(make_runs(tmp_path, response_code=7), "plots")


def test_load_refuses_a_total_the_density_does_not_give(tmp_path):
    with pytest.raises(plots.DataError, match="integrates"):
        plots.load(make_runs(tmp_path, noise_total=2 * FLAT_NOISE_UV), "plots")


def test_load_without_array_netlist_fails(tmp_path):
    runs = make_runs(tmp_path)
    (runs / "plots.sim.plot_noise" / "netlists" / "ossiq_caparray.spice").unlink()
    with pytest.raises(plots.DataError):
        plots.load(runs, "plots")


def test_missing_data_file_fails(tmp_path, capsys):
    runs = make_runs(tmp_path)
    (runs / "plots.sim.plot_response" / "spec" / "plot_response" / "ff_cold" / "plot_image.dat").unlink()
    with pytest.raises(plots.DataError, match="no such data file"):
        plots.load(runs, "plots")
    assert plots.main(["--runs", str(runs), "--out", str(tmp_path / "out")]) == 1
    assert "plot_image.dat" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# garbled data files

@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.split("\n", 1)[0] + "\n",
    lambda text: text.replace("wanted_i_db", "wanted_x_db"),
    lambda text: text.replace(" 6.0000000e+00 \n", " \n", 1),
    lambda text: text.replace("-4.2226514e+00", "-4.22265l4e+00", 1),
    lambda text: text.replace("-4.2226514e+00", "nan", 1),
    lambda text: text.replace("3.1413856e+05", "2.9000000e+05", 1),
])
def test_garbled_data_file_fails(tmp_path, garble):
    path = tmp_path / "plot_wanted.dat"
    path.write_text(garble((CASES / "plot_wanted.dat").read_text()))
    with pytest.raises(plots.DataError):
        plots.read_table(path, ["wanted_i_db", "code"])


def test_mixed_codes_fail(tmp_path):
    path = tmp_path / "plot_wanted.dat"
    path.write_text((CASES / "plot_wanted.dat").read_text().replace(" 6.0000000e+00 \n", " 5.0000000e+00 \n", 1))
    table = plots.read_table(path, ["code"])
    with pytest.raises(plots.DataError):
        plots.single_code(path, table)
