"""Ideal transfer of prism-vth and the figures taken from measured codes."""

import math
import numbers

LSB_V = 4.000e-3          # one code at PIX
CODE_AT_ZERO = 12         # 0 V is the middle of code 12, 4.0 V the middle of code 1012
SPAN_V = 4.0
CODES = 1024

TEST_INPUTS_V = (0.050, 0.600, 1.150, 1.700, 2.300, 2.850, 3.400, 3.950)
CAL_INPUTS_V = (0.200, 3.800)


class MeasurementError(ValueError):
    """Codes or inputs that no figure can be taken from."""


def ideal_code(volts):
    return CODE_AT_ZERO + volts / LSB_V


def _checked(volts, codes):
    volts, codes = list(volts), list(codes)
    if len(volts) != len(codes) or len(volts) < 2:
        raise MeasurementError(f"need two or more inputs with a code each, got {len(volts)} inputs and {len(codes)} codes")
    for value in volts + codes:
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
            raise MeasurementError(f"not a finite number: {value!r}")
    for code in codes:
        if not 0 <= code <= CODES - 1:
            raise MeasurementError(f"code {code} is outside 0 .. {CODES - 1}")
    if len(set(volts)) < 2:
        raise MeasurementError("the inputs are all the same, so no slope can be fitted")
    return volts, codes


def errors_lsb(volts, codes):
    """Code minus the ideal transfer, at each input."""
    volts, codes = _checked(volts, codes)
    return [code - ideal_code(volt) for volt, code in zip(volts, codes)]


def transfer_error_lsb(volts, codes):
    """The largest |error| of the inputs, in LSB."""
    return max(abs(error) for error in errors_lsb(volts, codes))


def fitted_slope(volts, codes):
    """Least-squares slope in codes per volt."""
    volts, codes = _checked(volts, codes)
    mean_v = sum(volts) / len(volts)
    mean_c = sum(codes) / len(codes)
    num = sum((v - mean_v) * (c - mean_c) for v, c in zip(volts, codes))
    den = sum((v - mean_v) ** 2 for v in volts)
    return num / den


def code_span(volts, codes):
    """Codes spanned by 0 to 4.0 V on the fitted line."""
    return fitted_slope(volts, codes) * SPAN_V
