import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from prism.cdac_weights import UNITS, dnl, read, report, transitions

CASES = pathlib.Path(__file__).parent / "cases"
CU = 19.5
WIDER = 3 * 1022 / 1024 - 1  # a code three units wide, against a mean width of 1024 / 1022 units


def ideal(**units):
    weights = {net: CU * count for net, count in UNITS.items()}
    weights.update({net: CU * count for net, count in units.items()})
    return weights


def test_ideal_weights_give_unit_steps():
    edges = transitions(ideal())
    assert edges[0] == pytest.approx(-511 * CU)
    assert edges[511] == pytest.approx(0, abs=1e-9)
    assert edges[-1] == pytest.approx(511 * CU)
    assert max(abs(value) for value in dnl(ideal())) < 1e-9


# A high decision moves half A (DN), as prism_sar and prism_cdac_sw do, so half A sets the codes above mid-scale
def test_a_heavy_half_a_widens_the_code_above_mid_scale():
    found = dnl(ideal(b8a=129))
    assert found[511] == pytest.approx(WIDER)  # code 512
    assert found[510] == pytest.approx(1022 / 1024 - 1)
    assert max(found) == pytest.approx(WIDER)


def test_a_heavy_half_b_widens_the_code_below_mid_scale():
    found = dnl(ideal(b8b=129))
    assert found[510] == pytest.approx(WIDER)  # code 511
    assert found[511] == pytest.approx(1022 / 1024 - 1)


def test_a_light_half_a_loses_the_code_above_mid_scale():
    found = dnl(ideal(b8a=127.5))
    assert found[511] == pytest.approx(-1)
    assert found[510] == pytest.approx(1022 / 1024 - 1, abs=0.01)


def test_bit_one_twice_its_size_loses_every_fourth_code():
    found = dnl(ideal(b0=2))
    assert found[2] == pytest.approx(-1)  # code 3
    assert found[1] == pytest.approx(2 * 1022 / 1024 - 1)
    assert max(abs(value) for value in found) == pytest.approx(1)


@pytest.mark.parametrize("units, worst", [({"b8b": 129}, WIDER), ({"b0": 2}, 1.0)])
def test_the_report_takes_the_larger_side(units, worst):
    text = (CASES / "cdac_weights_ideal.log").read_text()
    for net, count in units.items():
        text = text.replace(f"c_{net}_ff = {20.0 * UNITS[net]:.10e}", f"c_{net}_ff = {20.0 * count:.10e}")
    assert f"dnl_lsb = {worst:.5f}" in report(text)


def test_report_of_an_ideal_log():
    lines = report((CASES / "cdac_weights_ideal.log").read_text()).splitlines()
    assert "dnl_lsb = 0.00000" in lines
    assert "w_b8a = 128.00000" in lines and "w_b0 = 1.00000" in lines and "w_bd = 1.00000" in lines
    assert "unit_ff = 20.0000" in lines
    assert "top_parasitic_ff = 120.000" in lines and "top_stray_ff = 100.000" in lines


def test_a_missing_figure_fails():
    text = (CASES / "cdac_weights_ideal.log").read_text()
    with pytest.raises(ValueError, match="c_b3b_ff"):
        read("\n".join(line for line in text.splitlines() if not line.startswith("c_b3b_ff")))


@pytest.mark.parametrize("value", ["nan", "0.0", "-20.0"])
def test_a_capacitance_that_is_not_positive_fails(value):
    text = (CASES / "cdac_weights_ideal.log").read_text().replace("c_b1a_ff = 2.0000000000e+01", f"c_b1a_ff = {value}")
    with pytest.raises(ValueError, match="c_b1a_ff"):
        read(text)


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        read((CASES / "cdac_weights_garbled.log").read_text())


@pytest.mark.parametrize("log", [None, "cdac_weights_garbled.log"])
def test_the_post_script_exits_non_zero(tmp_path, log):
    if log:
        shutil.copy(CASES / log, tmp_path / "run.log")
    done = subprocess.run([sys.executable, "-m", "prism.cdac_weights"], env=os.environ | {"SIGNOFF_DIR": str(tmp_path)},
                          cwd=pathlib.Path(__file__).parent.parent, capture_output=True, text=True)
    assert done.returncode != 0
    assert "dnl_lsb" not in done.stdout
