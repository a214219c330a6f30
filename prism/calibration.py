"""Two-point trim calibration, shared by the circuit's convert bench and the model."""

import dataclasses
import math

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


def predicted_errors(trims, means, moved):
    """Errors in LSB at the calibration inputs at the trims moved, from their mean codes at trims: vrefm moves every
    code by -1 LSB a step, rcal turns the transfer about the pivot by RCAL_STEP a step."""
    low, high = means
    slope = (high - low) / (CAL_INPUTS_V[1] - CAL_INPUTS_V[0])
    pivot_code = low + slope * (PIVOT_V - CAL_INPUTS_V[0])
    new_slope = slope / (1.0 + (moved.rcal - trims.rcal) * RCAL_STEP)
    shift = (moved.vrefm - trims.vrefm) * VREFM_STEP_LSB
    return [pivot_code + new_slope * (volt - PIVOT_V) - shift - ideal_code(volt) for volt in CAL_INPUTS_V]


def solve(trims, codes):
    """Trims that put both calibration inputs nearest the ideal transfer (not clamped).

    The exact gain and offset fall between trim steps. Of the steps on either side of each, the pair whose larger
    error at the two inputs is smallest is taken, and of equals the one nearest the trims given. Rounding the gain
    on its own would flip rcal to and fro where the gain lies near half a step, and then vrefm with it."""
    means = mean_codes(codes)
    low, high = means
    slope = (high - low) / (CAL_INPUTS_V[1] - CAL_INPUTS_V[0])
    if slope <= 0:
        raise MeasurementError(f"the calibration codes do not rise with the input ({low:.2f}, {high:.2f})")
    steps_rcal = (slope * LSB_V - 1.0) / RCAL_STEP
    candidates = []
    for rcal in {trims.rcal + math.floor(steps_rcal), trims.rcal + math.ceil(steps_rcal)}:
        offset = sum(predicted_errors(trims, means, Trims(trims.vrefm, rcal))) / len(CAL_INPUTS_V)
        for vrefm in {trims.vrefm + math.floor(offset), trims.vrefm + math.ceil(offset)}:
            moved = Trims(vrefm, rcal)
            worst = max(abs(error) for error in predicted_errors(trims, means, moved))
            candidates.append((round(worst, 9), abs(vrefm - trims.vrefm) + abs(rcal - trims.rcal), vrefm, rcal))
    _, _, vrefm, rcal = min(candidates)
    return Trims(vrefm, rcal)


def one_step(current, wanted):
    """Move each trim at most one step toward the wanted one."""
    def toward(now, goal):
        return now + (goal > now) - (goal < now)
    return Trims(toward(current.vrefm, wanted.vrefm), toward(current.rcal, wanted.rcal))


def calibrate(convert, start=None, correct=None):
    """convert(inputs, trims) -> codes. Returns (trims, record) after one solve and one correction step, whose pass
    runs on correct(inputs, trims) where it is given and on convert otherwise.

    record holds the codes of each pass and the raw errors at the starting trims."""
    start = start or Trims()
    inputs = dithered_inputs()
    first = list(convert(inputs, start))
    raw = cal_errors(first)
    trims = solve(start, first).clamped()
    second = list((correct or convert)(inputs, trims))
    final = one_step(trims, solve(trims, second)).clamped()
    record = {"start": start, "raw_errors_lsb": raw, "first_codes": first, "second_codes": second,
              "solved": trims, "second_errors_lsb": cal_errors(second)}
    return final, record
