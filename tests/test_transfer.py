import math

import pytest

from prism.transfer import (TEST_INPUTS_V, MeasurementError, code_span, errors_lsb, fitted_slope, ideal_code,
                            transfer_error_lsb)


def test_ideal_transfer_end_points():
    assert ideal_code(0.0) == 12
    assert ideal_code(4.0) == pytest.approx(1012)
    assert ideal_code(2.0) == pytest.approx(512)


def test_span_of_a_perfect_converter_is_1000():
    codes = [round(ideal_code(v)) for v in TEST_INPUTS_V]
    assert code_span(TEST_INPUTS_V, codes) == pytest.approx(1000, abs=0.5)


def test_span_catches_half_and_double_gain():
    half = [12 + v / 8e-3 for v in TEST_INPUTS_V]
    assert code_span(TEST_INPUTS_V, half) == pytest.approx(500)
    double = [12 + v / 4e-3 * 1.02 for v in TEST_INPUTS_V]
    assert code_span(TEST_INPUTS_V, double) == pytest.approx(1020)


def test_falling_codes_give_a_negative_slope():
    codes = [1012 - v / 4e-3 for v in TEST_INPUTS_V]
    assert fitted_slope(TEST_INPUTS_V, codes) == pytest.approx(-250)


def test_transfer_error_takes_the_largest_magnitude_in_either_order():
    volts = [0.05, 2.3, 3.95]
    codes = [ideal_code(0.05) + 2.5, ideal_code(2.3) - 2.75, ideal_code(3.95) + 1.0]
    assert transfer_error_lsb(volts, codes) == pytest.approx(2.75)
    assert transfer_error_lsb(volts[::-1], codes[::-1]) == pytest.approx(2.75)
    codes[0] = ideal_code(0.05) - 3.25
    assert transfer_error_lsb(volts, codes) == pytest.approx(3.25)


def test_a_positive_worst_error_is_taken_in_either_order():
    volts = [0.05, 2.3, 3.95]
    codes = [ideal_code(0.05) - 1.25, ideal_code(2.3) + 3.5, ideal_code(3.95) - 0.5]
    assert transfer_error_lsb(volts, codes) == pytest.approx(3.5)
    assert transfer_error_lsb(volts[::-1], codes[::-1]) == pytest.approx(3.5)


def test_error_sign_is_code_minus_ideal():
    assert errors_lsb([1.0, 3.0], [ideal_code(1.0) + 1, ideal_code(3.0) - 2]) == [pytest.approx(1), pytest.approx(-2)]


@pytest.mark.parametrize("volts, codes", [
    ([0.05, 0.6], [24]),
    ([], []),
    ([0.05, 0.6], [24, math.nan]),
    ([0.05, 0.6], [24, "162"]),
    ([0.05, 0.6], [24, 1024]),
    ([0.05, 0.6], [-1, 162]),
    ([1.0, 1.0], [262, 262]),
    ([0.05], [24]),
    ([0.05, 0.6], [24, None]),
    ([0.05, 0.6], [24, True]),
    ([0.05, 0.6], [24, math.inf]),
    ([math.nan, 0.6], [24, 162]),
    ([0.05, "0.6"], [24, 162]),
])
def test_garbled_inputs_fail(volts, codes):
    with pytest.raises(MeasurementError):
        code_span(volts, codes)
    with pytest.raises(MeasurementError):
        transfer_error_lsb(volts, codes)
    with pytest.raises(MeasurementError):
        errors_lsb(volts, codes)
    with pytest.raises(MeasurementError):
        fitted_slope(volts, codes)
