"""Two-point trim calibration, shared by the circuit's convert bench and the model."""

import dataclasses

from .transfer import CAL_INPUTS_V, LSB_V, MeasurementError, ideal_code

TRIM_MIN, TRIM_MAX, TRIM_NOMINAL = 0, 31, 16
VREFM_STEP_LSB = 1.0           # one vrefm step moves every code by -1 LSB
RCAL_STEP = 1.0e-3 / 0.400     # one rcal step widens the reference span by 0.25 %
PIVOT_V = 0.900                # gain errors pivot at VREFM
DITHER_LSB = (-0.375, -0.125, 0.125, 0.375)


@dataclasses.dataclass
class Trims:
    vrefm: int = TRIM_NOMINAL
    rcal: int = TRIM_NOMINAL

    def clamped(self):
        return Trims(min(max(self.vrefm, TRIM_MIN), TRIM_MAX), min(max(self.rcal, TRIM_MIN), TRIM_MAX))


def dithered_inputs():
    """Each calibration input at four levels a quarter LSB apart. The two inputs alternate, so that the codes of
    both see the same history of the reference pads, which recover over about four frames."""
    return [volt + step * LSB_V for step in DITHER_LSB for volt in CAL_INPUTS_V]


def mean_codes(codes):
    """Mean code at the low and the high calibration input, from the codes of dithered_inputs()."""
    inputs = len(CAL_INPUTS_V)
    if len(codes) != len(DITHER_LSB) * inputs:
        raise MeasurementError(f"expected {len(DITHER_LSB) * inputs} calibration codes, got {len(codes)}")
    return [sum(codes[i::inputs]) / len(DITHER_LSB) for i in range(inputs)]


def cal_errors(codes):
    """Mean error in LSB at each calibration input."""
    return [mean - ideal_code(volt) for mean, volt in zip(mean_codes(codes), CAL_INPUTS_V)]


def solve(trims, codes):
    """Trims that put both calibration inputs on the ideal transfer, in closed form (not clamped)."""
    low, high = mean_codes(codes)
    slope = (high - low) / (CAL_INPUTS_V[1] - CAL_INPUTS_V[0])
    if slope <= 0:
        raise MeasurementError(f"the calibration codes do not rise with the input ({low:.2f}, {high:.2f})")
    ideal_slope = 1.0 / LSB_V
    steps_rcal = (slope / ideal_slope - 1.0) / RCAL_STEP
    rcal = trims.rcal + round(steps_rcal)

    # Predicted transfer after the gain step: it turns about the pivot
    pivot_code = low + slope * (PIVOT_V - CAL_INPUTS_V[0])
    new_slope = slope / (1.0 + (rcal - trims.rcal) * RCAL_STEP)
    predicted = [pivot_code + new_slope * (volt - PIVOT_V) for volt in CAL_INPUTS_V]
    offset = sum(code - ideal_code(volt) for code, volt in zip(predicted, CAL_INPUTS_V)) / len(CAL_INPUTS_V)
    vrefm = trims.vrefm + round(offset / VREFM_STEP_LSB)
    return Trims(vrefm, rcal)


def one_step(current, wanted):
    """Move each trim at most one step toward the wanted one."""
    def toward(now, goal):
        return now + (goal > now) - (goal < now)
    return Trims(toward(current.vrefm, wanted.vrefm), toward(current.rcal, wanted.rcal))


def calibrate(convert, start=None):
    """convert(inputs, trims) -> codes. Returns (trims, record) after one solve and one correction step.

    record holds the codes of each pass and the raw errors at the starting trims."""
    start = start or Trims()
    inputs = dithered_inputs()
    first = list(convert(inputs, start))
    raw = cal_errors(first)
    trims = solve(start, first).clamped()
    second = list(convert(inputs, trims))
    final = one_step(trims, solve(trims, second)).clamped()
    record = {"start": start, "raw_errors_lsb": raw, "first_codes": first, "second_codes": second,
              "solved": trims, "second_errors_lsb": cal_errors(second)}
    return final, record
