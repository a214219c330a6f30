import math

import pytest

from prism.calibration import (RCAL_STEP, Trims, cal_errors, calibrate, dithered_inputs, mean_codes, one_step,
                               predicted_errors, solve)
from prism.transfer import LSB_V, MeasurementError, ideal_code


def synthetic(offset_lsb, gain, bow_lsb=0.0):
    """A converter whose trims act as the circuit's do: vrefm moves codes by -1 LSB a step, rcal turns the
    gain about 0.9 V by -0.25 % a step; bow_lsb is a parabola that is zero at 0 and 4 V."""
    def convert(volts, trims):
        codes = []
        for volt in volts:
            slope = gain / LSB_V / (1 + (trims.rcal - 16) * RCAL_STEP)
            code = ideal_code(0.9) + slope * (volt - 0.9) + offset_lsb - (trims.vrefm - 16)
            code += bow_lsb * 4 * (volt / 4.0) * (1 - volt / 4.0)
            codes.append(math.floor(code + 0.5))
        return codes
    return convert


def residual(convert, trims):
    low, high = mean_codes(convert(dithered_inputs(), trims))
    gain = (high - low) / 900.0 - 1
    offset = (low - 62 + high - 962) / 2
    return offset, gain


@pytest.mark.parametrize("offset, gain", [(0.49, 1.0011), (-0.49, 0.9989), (7.3, 1.021), (-11.6, 0.968), (0.0, 1.0)])
def test_calibration_meets_its_residual(offset, gain):
    convert = synthetic(offset, gain)
    trims, record = calibrate(convert)
    off, err = residual(convert, trims)
    assert abs(off) <= 0.6
    assert abs(err) <= 0.0015
    assert record["raw_errors_lsb"][0] == pytest.approx(offset + (gain - 1) * (0.2 - 0.9) / LSB_V, abs=0.6)


@pytest.mark.parametrize("bow", [1.0, -1.0])
def test_calibration_with_a_bow_balances_the_two_inputs(bow):
    convert = synthetic(2.2, 1.006, bow)
    trims, _ = calibrate(convert)
    errors = cal_errors(convert(dithered_inputs(), trims))
    assert abs(errors[0] + errors[1]) / 2 <= 0.6


def test_trims_move_the_right_way():
    start = Trims()
    high_codes = synthetic(5.0, 1.0)(dithered_inputs(), start)
    assert solve(start, high_codes).vrefm == 21
    steep = synthetic(0.0, 1.01)(dithered_inputs(), start)
    assert solve(start, steep).rcal == 20
    shallow = synthetic(0.0, 0.99)(dithered_inputs(), start)
    assert solve(start, shallow).rcal == 12


def test_one_step_moves_at_most_one_code_each_way():
    assert one_step(Trims(10, 20), Trims(14, 17)) == Trims(11, 19)
    assert one_step(Trims(10, 20), Trims(10, 20)) == Trims(10, 20)


def test_trims_stay_in_reach():
    trims, _ = calibrate(synthetic(40.0, 1.06))
    assert 0 <= trims.vrefm <= 31 and 0 <= trims.rcal <= 31


def test_the_two_inputs_alternate_and_their_means_are_read_apart():
    inputs = dithered_inputs()
    assert inputs[0::2] == pytest.approx([0.2 + step * LSB_V for step in (-0.375, -0.125, 0.125, 0.375)])
    assert inputs[1::2] == pytest.approx([3.8 + step * LSB_V for step in (-0.375, -0.125, 0.125, 0.375)])
    assert mean_codes([61, 962, 62, 962, 62, 963, 62, 963]) == [61.75, 962.5]


def test_garbled_calibration_codes_fail():
    with pytest.raises(MeasurementError):
        mean_codes([62, 62, 62])
    with pytest.raises(MeasurementError):
        solve(Trims(), [962, 62] * 4)


def codes_of(low, high):
    """Eight calibration codes, alternating, whose means are those of low and high (lists of four codes)."""
    return [code for pair in zip(low, high) for code in pair]


# The model at ff_85 (block runs of commit ce2b93d): nominal trims read -4.00 and -2.75 LSB, a gain of +0.56 rcal
# steps; at vrefm 12 rcal 17 it read +0.50 and -0.75 LSB, -0.56 steps; at vrefm 13 rcal 16, -1.00 and 0.00 LSB.
FF_85 = {(16, 16): codes_of([58, 58, 58, 58], [959, 959, 959, 960]),
         (12, 17): codes_of([62, 62, 63, 63], [961, 961, 961, 962]),
         (13, 16): codes_of([61, 61, 61, 61], [962, 962, 962, 962])}


def test_predicted_errors_of_a_move_of_both_trims():
    errors = predicted_errors(Trims(), mean_codes(FF_85[(16, 16)]), Trims(12, 17))
    assert errors == pytest.approx([0.437, -0.560], abs=0.001)


def test_predicted_errors_at_the_same_trims_are_the_measured_ones():
    codes = FF_85[(12, 17)]
    assert predicted_errors(Trims(12, 17), mean_codes(codes), Trims(12, 17)) == pytest.approx(cal_errors(codes))


def test_solve_keeps_trims_whose_errors_no_neighbour_beats():
    # Rounding the gain alone took rcal back to 16 and vrefm to 13, where the larger error is 0.94 LSB, not 0.75
    assert cal_errors(FF_85[(12, 17)]) == pytest.approx([0.5, -0.75])
    assert solve(Trims(12, 17), FF_85[(12, 17)]) == Trims(12, 17)


def test_a_gain_near_half_a_step_does_not_flip_rcal_in_the_correction_step():
    trims, record = calibrate(lambda volts, trims: FF_85[(trims.vrefm, trims.rcal)])
    assert record["solved"] == Trims(12, 17)
    assert trims == Trims(12, 17)


def test_of_two_equal_pairs_the_trims_given_are_kept():
    # half an LSB high at both inputs: vrefm one up would leave half an LSB low
    codes = codes_of([62, 62, 63, 63], [962, 962, 963, 963])
    assert solve(Trims(12, 17), codes) == Trims(12, 17)


def test_the_correction_step_runs_on_the_converter_given_for_it():
    seen = []

    def correct(volts, trims):
        seen.append(trims)
        return FF_85[(12, 17)]

    trims, record = calibrate(lambda volts, trims: FF_85[(16, 16)], Trims(), correct)
    assert seen == [Trims(12, 17)]
    assert record["second_codes"] == FF_85[(12, 17)]
    assert trims == Trims(12, 17)
