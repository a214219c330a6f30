import math

import pytest

from prism.blocks import BlockParameters, bench_cores
from prism.calibration import Trims, dithered_inputs
from prism.circuit import SimulationError
from prism.convert import both, converted, model_convert, model_moved, raw_figures
from prism.transfer import MeasurementError


def test_raw_figures_of_known_errors():
    offset, gain_pct, worst = raw_figures([-2.0, 4.0])
    assert offset == pytest.approx(1.0)
    assert gain_pct == pytest.approx(6.0 / 900 * 100)
    assert worst == pytest.approx(4.0)


@pytest.mark.parametrize("errors, worst", [([4.0, -5.0], 5.0), ([-5.0, 4.0], 5.0), ([5.0, -4.0], 5.0), ([-4.0, 5.0], 5.0)])
def test_raw_error_is_the_larger_magnitude_in_either_order(errors, worst):
    assert raw_figures(errors)[2] == pytest.approx(worst)


def test_gain_sign_follows_the_high_input():
    assert raw_figures([0.0, 9.0])[1] == pytest.approx(1.0)
    assert raw_figures([9.0, 0.0])[1] == pytest.approx(-1.0)


@pytest.mark.parametrize("errors", [[], [1.0], [1.0, 2.0, 3.0], [1.0, math.nan], [math.inf, 0.0], ["1", 2.0], None])
def test_raw_figures_refuse_missing_or_garbled_errors(errors):
    with pytest.raises((MeasurementError, TypeError)):
        raw_figures(errors)


def test_model_convert_gives_one_code_per_level_at_the_trims_asked(monkeypatch):
    seen = []

    class Model:
        def __init__(self, blocks, vrefm, rcal):
            seen.append((blocks, vrefm, rcal))

        def convert(self, levels):
            return [int(round(v * 250)) for v in levels]

    monkeypatch.setattr("prism.convert.Converter", Model)
    blocks = object.__new__(BlockParameters)
    codes = model_convert(blocks)(dithered_inputs(), Trims(13, 20))
    assert len(codes) == len(dithered_inputs())
    assert all(isinstance(code, int) for code in codes)
    assert seen == [(blocks, 13, 20)]


@pytest.mark.parametrize("side_by_side", [True, False])
def test_both_returns_each_result_in_its_own_place(side_by_side):
    assert both(lambda: "first", lambda: 2, side_by_side) == ("first", 2)


@pytest.mark.parametrize("side_by_side", [True, False])
def test_both_passes_on_a_failure_of_either(side_by_side):
    def fails():
        raise RuntimeError("no codes")

    for first, second in ((fails, lambda: 1), (lambda: 1, fails)):
        with pytest.raises(RuntimeError):
            both(first, second, side_by_side)


@pytest.mark.parametrize("value, cores", [(None, None), ("", None), ("1", 1), ("4", 4)])
def test_bench_cores_from_the_environment(monkeypatch, value, cores):
    if value is None:
        monkeypatch.delenv("PRISM_BENCH_CORES", raising=False)
    else:
        monkeypatch.setenv("PRISM_BENCH_CORES", value)
    assert bench_cores() == cores


@pytest.mark.parametrize("value", ["0", "-1", "two", "1.5"])
def test_bench_cores_refuses_a_garbled_count(monkeypatch, value):
    monkeypatch.setenv("PRISM_BENCH_CORES", value)
    with pytest.raises(SimulationError):
        bench_cores()


def test_converted_gives_the_pass_already_run_and_refuses_any_other():
    codes = [58, 959] * 4
    convert = converted(codes, Trims())
    assert convert(dithered_inputs(), Trims()) == codes
    with pytest.raises(MeasurementError):
        convert(dithered_inputs(), Trims(12, 17))
    with pytest.raises(MeasurementError):
        convert(dithered_inputs()[::-1], Trims())


def test_model_moved_adds_the_models_change_to_the_circuits_codes(monkeypatch):
    class Model:
        """Each vrefm step down raises every code by one; each rcal step up lowers the 3.8 V codes by two."""
        def __init__(self, blocks, vrefm, rcal):
            self.vrefm, self.rcal = vrefm, rcal

        def convert(self, levels):
            return [round(v * 250) + 12 + 16 - self.vrefm - 2 * (self.rcal - 16) * (v > 2) for v in levels]

    monkeypatch.setattr("prism.convert.Converter", Model)
    circuit = [58, 959] * 4
    moved = model_moved(object.__new__(BlockParameters), circuit, Trims())
    assert moved(dithered_inputs(), Trims(12, 17)) == [62, 961] * 4
    assert moved(dithered_inputs(), Trims()) == circuit
    with pytest.raises(MeasurementError):
        moved([0.2, 3.8], Trims())
