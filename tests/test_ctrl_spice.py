import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tools"))
import ctrl_spice  # noqa: E402
import system_bench  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / ctrl_spice.KIT_SPICE
needs_kit = pytest.mark.skipif(not KIT.exists(), reason="sky130A cell netlist not installed")

SMALL = """\
.subckt small clk rst_n d0 d1 q0 q1 dbg vdd vss
x_1_ vss vss vdd vdd nc__1__hi lo sky130_fd_sc_hd__conb_1
x_2_ clk d0 rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
x_3_ clk _0_ rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfstp_1
x_4_ d1 vdd vss vss vdd vdd _0_ sky130_fd_sc_hd__nand2_1
x_5_ lo q0 vss vss vdd vdd dbg sky130_fd_sc_hd__and2_1
.ends small
"""


@pytest.fixture(scope="module")
def kit():
    if not KIT.exists():
        pytest.skip("sky130A cell netlist not installed")
    return ctrl_spice.read_kit(KIT)


def small_netlist():
    return json.loads((CASES / "ctrl_small.json").read_text())


def test_small_netlist_known_answer(kit):
    text = ctrl_spice.convert(small_netlist(), *kit)
    assert text.startswith(SMALL)
    for cell in ("conb_1", "dfrtp_1", "dfstp_1", "nand2_1", "and2_1"):
        assert text.count(f".subckt sky130_fd_sc_hd__{cell} ") == 1
    assert ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q" in text


def test_cli_writes_the_netlist(tmp_path):
    out = tmp_path / "small.spice"
    done = subprocess.run([sys.executable, str(ROOT / "tools/ctrl_spice.py"), str(CASES / "ctrl_small.json"),
                           str(out), "--kit", str(KIT)], capture_output=True, text=True)
    if not KIT.exists():
        assert done.returncode != 0
        return
    assert done.returncode == 0, done.stderr
    assert SMALL in out.read_text()


def test_garbled_input_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "ctrl_small.json").read_text()[:500])
    out = tmp_path / "garbled.spice"
    done = subprocess.run([sys.executable, str(ROOT / "tools/ctrl_spice.py"), str(garbled), str(out),
                           "--kit", str(KIT)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "ctrl_spice:" in done.stderr
    assert not out.exists()


def test_verilog_instead_of_json_fails(tmp_path):
    out = tmp_path / "small.spice"
    done = subprocess.run([sys.executable, str(ROOT / "tools/ctrl_spice.py"), str(CASES / "ctrl_small.v"), str(out),
                           "--kit", str(KIT)], capture_output=True, text=True)
    assert done.returncode != 0 and not out.exists()


def test_constant_output_fails(kit):
    netlist = json.loads((CASES / "ctrl_tied.json").read_text())
    with pytest.raises(ctrl_spice.ConvertError, match="flags0 is tied to constant 0"):
        ctrl_spice.convert(netlist, *kit)


def test_unknown_cell_and_open_input_fail(kit):
    netlist = small_netlist()
    netlist["modules"]["small"]["cells"]["_4_"]["type"] = "nokit_nand2_1"
    with pytest.raises(ctrl_spice.ConvertError, match="not in the kit"):
        ctrl_spice.convert(netlist, *kit)
    netlist = small_netlist()
    del netlist["modules"]["small"]["cells"]["_2_"]["connections"]["D"]
    with pytest.raises(ctrl_spice.ConvertError, match="input D of _2_ is unconnected"):
        ctrl_spice.convert(netlist, *kit)
    with pytest.raises(ctrl_spice.ConvertError, match="not a Yosys JSON netlist"):
        ctrl_spice.convert([1, 2], *kit)


def test_truncated_kit_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet\n")
    with pytest.raises(ctrl_spice.ConvertError, match="unterminated"):
        ctrl_spice.read_kit(kit)


# gate-level netlist in ngspice at tt

MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
          "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
          "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice"]


@needs_kit
def test_controller_netlist_shifts_and_loads_at_tt(tmp_path):
    subprocess.run(["make", "-s", "ctrl"], cwd=ROOT, check=True, capture_output=True)
    vdd = 1.8
    words = [system_bench.word_bits(9, 1, 10), system_bench.word_bits(5, 0, 3)]
    sources, reads = system_bench.serial_sources(words, vdd)
    pins = system_bench.PINS + system_bench.COMPLEMENTS + ["sdo"]
    combined = PDK_ROOT / "sky130A/libs.tech/combined"
    lines = ["ossiq_ctrl gate level at tt", ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {combined / model}" for model in MODELS]
    lines += [f".include {ROOT / 'build/ossiq_ctrl.spice'}", "vsup vdd 0 1.8", "vgnd vss 0 0"]
    lines += [f"v{name} {name} 0 {pwl}" for name, pwl in sources.items()]
    lines += [f"c{pin} {pin} 0 50f" for pin in pins]
    # refclk stopped, pd low and the replica silent, so the loop stays idle on its reset code
    lines += ["vrefclk refclk 0 0", "vpd pd 0 0", "vrclk rclk 0 0"]
    lines += ["xctrl rst_n sclk sdi sload sdo refclk pd rclk ren trial0 trial1 trial2 trial3 "
              "trialb0 trialb1 trialb2 trialb3 code0 code1 code2 code3 codeb0 codeb1 codeb2 codeb3 short "
              "sel0 sel1 sel2 sel3 vdd vss ossiq_ctrl",
              ".option klu", ".control", "set num_threads=1", "save " + " ".join(pins),
              f"tran 0.1n {reads[-1] + 10:g}n 0 1n",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=6",
              "wrdata ctrl.dat " + " ".join(f"v({pin})" for pin in pins), ".endc", ".end", ""]
    (tmp_path / "ctrl.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "ctrl.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    times, columns = system_bench.read_table(tmp_path / "ctrl.dat", [f"v({pin})" for pin in pins])

    def levels(time_ns):
        return {pin: float(np.interp(time_ns * 1e-9, times, columns[f"v({pin})"])) for pin in pins}

    reset = system_bench.pin_levels(system_bench.word_bits(6, 0, 0))
    assert system_bench.compare_bits(levels(5), reset, vdd) == []
    before_load = levels(reads[0] - system_bench.SETTLE_NS - system_bench.SCLK_NS / 2)
    assert system_bench.compare_bits(before_load, reset, vdd) == []
    for bits, read in zip(words, reads):
        now = levels(read)
        assert system_bench.compare_bits(now, system_bench.pin_levels(bits), vdd) == []
        assert (now["sdo"] > vdd / 2) == bool(bits[0])
