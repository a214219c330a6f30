import re

import pytest

from prism import blocks, circuit
from prism.circuit import SimulationError


@pytest.fixture
def files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_m20\n.include /kit/models.spice\n.temp -20\n.param vdd=1.62\n.param vddh=4.5\n")
    source = tmp_path / "bench.sp"
    source.write_text("title line\n.param vddh=5.0\n.include board.inc\n"
                      ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
                      ".include $ROOT/spice/prism_line.spice\nV1 a 0 {vddh}\n.end\n")
    return header, source


def test_deck_puts_the_corner_last_so_it_wins(files):
    header, source = files
    text = blocks.deck(source, header, "/cells.spice")
    lines = text.strip().split("\n")
    assert lines[0] == "title line"
    assert lines[-1] == ".end"
    assert lines.index(".param vddh=5.0") < lines.index(".param vddh=4.5")
    assert lines[-3:-1] == [".param vdd=1.62", ".param vddh=4.5"]


def test_deck_resolves_paths_and_drops_the_kit_cells(files):
    header, source = files
    text = blocks.deck(source, header, "/cells.spice")
    assert f".include {blocks.BENCHES}/board.inc" in text
    assert f".include {blocks.ROOT}/spice/prism_line.spice" in text
    assert "sky130_fd_sc_hd.spice" not in text
    assert '.include "kit_cells.spice"' in text


def test_deck_refuses_a_replacement_it_cannot_make_and_a_missing_end(files, tmp_path):
    header, source = files
    with pytest.raises(SimulationError):
        blocks.deck(source, header, "/cells.spice", replace=[("no such text", "x")])
    cut = tmp_path / "cut.sp"
    cut.write_text("title\nV1 a 0 1\n")
    with pytest.raises(SimulationError):
        blocks.deck(cut, header, "/cells.spice")


def test_one_figure_must_be_there_once_and_finite():
    assert blocks.one({"a": [1.5]}, "a", "bench") == 1.5
    for figures in ({}, {"a": []}, {"a": [1.0, 2.0]}, {"a": [float("nan")]}):
        with pytest.raises(SimulationError):
            blocks.one(figures, "a", "bench")


def test_interpolate_between_and_outside_the_codes():
    assert blocks.interpolate(8, (0, 16, 31), (1.0, 3.0, 0.0)) == pytest.approx(2.0)
    assert blocks.interpolate(31, (0, 16, 31), (1.0, 3.0, 0.0)) == pytest.approx(0.0)
    assert blocks.interpolate(20, (0, 16, 31), (1.0, 3.0, 0.0)) == pytest.approx(3.0 - 3.0 * 4 / 15)
    with pytest.raises(ValueError):
        blocks.interpolate(32, (0, 16, 31), (1.0, 3.0, 0.0))


def test_offset_ramp_of_the_model_run_fits_the_offset_bench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    text = blocks.deck(blocks.BENCHES / "cmp_offset.sp", header, "/cells.spice", blocks.OFFSET_RAMP)
    assert "PWL(0 0.897 93.333n 0.897 1343.333n 0.903 2593.333n 0.897)" in text
    assert "tran 0.5n 2606.667n" in text and "from=1353.333n" in text


GOOD_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
top_reset_v = -0.0053843
Note: Simulation executed from .control section
"""


def test_a_clean_log_passes():
    assert blocks.log_faults(GOOD_LOG) == []


@pytest.mark.parametrize("stepping", [
    "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    "Note: Starting source stepping\nNote: Source stepping completed\n",
    "Note: Starting source stepping\nWarning: source stepping failed\n"
    "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n",
])
def test_a_stepping_failure_that_the_other_method_recovers_passes(stepping):
    assert blocks.log_faults(stepping + GOOD_LOG.split("\n", 2)[2]) == []


def test_the_transient_operating_point_fails():
    log = ("Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
           "Note: Transient op finished successfully\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "top_reset_v = -0.0051\n")
    assert blocks.log_faults(log)


def test_a_last_stepping_method_that_failed_fails():
    log = "Note: Starting source stepping\nWarning: source stepping failed\n" + GOOD_LOG.split("\n", 2)[2]
    assert blocks.log_faults(log)


@pytest.mark.parametrize("log", ["", "\x00\x17garbled\nno figures here\n", "top_reset_v = -0.0053843\n"])
def test_an_empty_or_garbled_log_fails(log):
    assert blocks.log_faults(log)


def test_errors_failed_measures_and_an_exit_status_fail():
    assert blocks.log_faults(GOOD_LOG + "Error: measure  top_held  when(WHEN) : out of interval\n")
    assert blocks.log_faults(GOOD_LOG + " meas tran top_held find v(xa.top) at=145n failed!\n")
    assert blocks.log_faults(GOOD_LOG, returncode=1)


def test_whole_circuit_deck_fills_every_pin_of_the_analog_top():
    text = circuit.deck("/header.spice", "/cells.spice", [0.2, 3.8], 16, 16, "prism_sar.vvp", process="tt")
    joined = re.sub(r"\n\+", " ", (circuit.ROOT / "spice" / "prism_analog.spice").read_text())
    pins = re.search(r"(?im)^\.subckt\s+prism_analog\s+(.*)$", joined)[1].split()
    instance = re.search(r"(?m)^XA\s+(.*)\s+prism_analog$", text)[1].split()
    assert len(instance) == len(pins)
    assert all(instance[pins.index(f"PIX{k}")] == f"pix{k}" for k in range(16))
    assert [instance[pins.index(name)] for name in ("A0", "A1", "A2", "A3", "ALL")] == ["l_a0", "l_a1", "l_a2", "l_a3", "l_all"]
    assert all(f"RPIX{k} pixsrc{k} pix{k} 500" in text for k in range(16))


def test_row_deck_scans_and_holds_every_pixel():
    levels = [0.05 * (k + 1) for k in range(16)]
    text = circuit.deck("/header.spice", "/cells.spice", [], 16, 16, "prism_sar.vvp", row=levels, process="ss",
                        pads=[1.2999, 0.8999, 0.5001])
    assert "VSCAN scan 0 {vdd}" in text
    assert all(f"VPIX{k} pixsrc{k} 0 {levels[k]:.6f}" in text for k in range(16))
    assert ".ic v(capt)=1.299900 v(capm)=0.899900 v(capb)=0.500100" in text
    assert ".model tco_up d_buffer(rise_delay=2.335n fall_delay=2.335n input_load=1f)" in text
    assert "ADLY_up8 d_up8 d_up8_late tco_up" in text
    with pytest.raises(circuit.SimulationError):
        circuit.deck("/header.spice", "/cells.spice", [], 16, 16, "prism_sar.vvp", row=levels[:15], process="tt")
