import math

import numpy as np
import pytest

from prism.cdac_weights import UNITS, transitions
from prism.linearity import dnl, inl, linearity, met_by
from prism.transfer import MeasurementError

LSB_V = 4e-3


def ideal_edges(lsb=1.0, start=0.0):
    return [start + lsb * (code - 1) for code in range(1, 1024)]


def bowed_edges(peak_lsb):
    """A parabola through the end points, peak_lsb high at code 512, on a 4 mV LSB with an offset."""
    edges = []
    for code in range(1, 1024):
        t = (code - 1) / 1022
        edges.append(-0.046 + LSB_V * ((code - 1) + 4 * peak_lsb * t * (1 - t)))
    return edges


# IDEAL QUANTISER
@pytest.mark.parametrize("lsb, start", [(1.0, 0.0), (LSB_V, -0.046), (1.02 * LSB_V, 0.3)])
def test_an_ideal_quantiser_has_no_dnl_or_inl_at_any_gain_or_offset(lsb, start):
    found = linearity(ideal_edges(lsb, start))
    assert found.dnl_lsb < 1e-9
    assert found.inl_lsb < 1e-9
    assert found.missing == 0
    assert list(dnl(ideal_edges(lsb, start))) == list(range(1, 1023))
    assert list(inl(ideal_edges(lsb, start))) == list(range(1, 1024))


# ONE WIDE AND ONE NARROW CODE
def test_a_late_start_of_code_501_widens_code_500_and_narrows_code_501():
    edges = ideal_edges()
    edges[500] += 0.5  # code 501 begins half an LSB late
    by_code = dnl(edges)
    assert by_code[500] == pytest.approx(0.5)
    assert by_code[501] == pytest.approx(-0.5)
    assert by_code[499] == pytest.approx(0, abs=1e-12)
    assert by_code[502] == pytest.approx(0, abs=1e-12)
    integral = inl(edges)
    assert integral[501] == pytest.approx(0.5)
    assert integral[500] == pytest.approx(0, abs=1e-12)
    assert integral[502] == pytest.approx(0, abs=1e-12)
    assert linearity(edges).missing == 0
    assert linearity(edges).dnl_lsb == pytest.approx(0.5)
    assert linearity(edges).inl_lsb == pytest.approx(0.5)


def test_an_early_start_of_code_501_narrows_code_500_and_gives_negative_inl():
    edges = ideal_edges(LSB_V, -0.046)
    edges[500] -= 0.5 * LSB_V
    by_code = dnl(edges)
    assert by_code[500] == pytest.approx(-0.5)
    assert by_code[501] == pytest.approx(0.5)
    assert inl(edges)[501] == pytest.approx(-0.5)
    assert linearity(edges).dnl_lsb == pytest.approx(0.5)


def test_dnl_is_against_the_mean_width_of_codes_1_to_1022():
    edges = ideal_edges()
    edges[-1] += 1.022  # code 1022 is 2.022 wide, and the mean width becomes 1.001
    by_code = dnl(edges)
    assert by_code[1022] == pytest.approx(2.022 / 1.001 - 1)
    assert by_code[1] == pytest.approx(1 / 1.001 - 1)
    assert inl(edges)[1023] == pytest.approx(0, abs=1e-12)
    assert inl(edges)[1022] == pytest.approx(1021 / 1.001 - 1021)


# MISSING CODES
@pytest.mark.parametrize("code", [1, 700, 1022])
def test_a_code_of_zero_width_is_missing(code):
    edges = ideal_edges()
    if code == 1022:
        edges[code - 1] = edges[code]  # code 1022 begins where code 1023 does
        wider = 1021
    else:
        edges[code] = edges[code - 1]  # code + 1 begins where code does
        wider = code + 1
    by_code = dnl(edges)
    assert by_code[code] == -1
    assert by_code[wider] == pytest.approx(1)
    found = linearity(edges)
    assert found.missing == 1
    assert found.dnl_lsb == pytest.approx(1)
    assert found.seed_dnl_lsb == math.inf


def test_a_narrow_code_is_not_missing():
    edges = ideal_edges()
    edges[700] = edges[699] + 0.05
    found = linearity(edges)
    assert found.missing == 0
    assert found.dnl_lsb == pytest.approx(0.95)
    assert found.seed_dnl_lsb == pytest.approx(0.95)


def test_two_missing_codes_are_counted():
    edges = ideal_edges()
    edges[100] = edges[99]
    edges[900] = edges[899]
    assert linearity(edges).missing == 2


@pytest.mark.parametrize("half, code", [("b8a", 512), ("b8b", 511)])
def test_the_dac_bisection_loses_the_code_of_a_light_half(half, code):
    weights = {net: 19.5 * count for net, count in UNITS.items()}
    weights[half] = 19.5 * 127.5
    edges = transitions(weights)
    assert dnl(edges)[code] == pytest.approx(-1)
    assert linearity(edges).missing == 1


# BOW
@pytest.mark.parametrize("peak", [0.75, -0.75])
def test_a_bow_gives_its_peak_as_inl_with_its_sign(peak):
    edges = bowed_edges(peak)
    assert inl(edges)[512] == pytest.approx(peak)
    assert inl(edges)[1] == 0 and inl(edges)[1023] == pytest.approx(0, abs=1e-9)
    found = linearity(edges)
    assert found.inl_lsb == pytest.approx(0.75)
    assert found.dnl_lsb == pytest.approx(3 / 1022 * 1021 / 1022)
    assert found.missing == 0


# GARBLED TRANSITIONS
def garbled():
    short, long_, swapped, flat = ideal_edges()[:-1], ideal_edges() + [1023.0], ideal_edges(), [5.0] * 1023
    swapped[10], swapped[11] = swapped[11], swapped[10]
    cases = [[], short, long_, swapped, flat, "0 1 2"]
    for bad in [math.nan, math.inf, None, "12", True]:
        edges = ideal_edges()
        edges[300] = bad
        cases.append(edges)
    return cases


@pytest.mark.parametrize("edges", garbled())
def test_garbled_transitions_fail(edges):
    for measure in (linearity, dnl, inl):
        with pytest.raises(MeasurementError):
            measure(edges)


def test_numpy_transitions_are_accepted():
    assert linearity(np.array(ideal_edges())).dnl_lsb < 1e-9


# FIGURE MET BY A COUNT OF SEEDS
def test_met_by_takes_the_count_th_smallest_in_either_order():
    values = [0.3, 0.9, 0.5, 0.7]
    assert met_by(values, 3) == 0.7
    assert met_by(values[::-1], 3) == 0.7
    assert met_by(values, 1) == 0.3
    assert met_by(values[::-1], 4) == 0.9


def test_99_of_100_seeds_meet_the_second_largest():
    values = [0.40 + 0.004 * index for index in range(100)]
    interleaved = values[1::2] + values[::2]
    for order in (values, values[::-1], interleaved):
        assert met_by(order, 99) == pytest.approx(0.792)
        assert met_by(order, 100) == pytest.approx(0.796)


def test_a_seed_with_a_missing_code_fails():
    values = [0.40 + 0.004 * index for index in range(99)] + [math.inf]
    assert met_by(values, 99) == pytest.approx(0.792)
    assert met_by(values[::-1], 99) == pytest.approx(0.792)
    assert met_by(values, 100) == math.inf
    values[0] = math.inf
    assert met_by(values, 99) == math.inf


@pytest.mark.parametrize("values, count", [
    ([], 1),
    ([0.5, 0.6], 3),
    ([0.5, math.nan, 0.6], 2),
    ([0.5, None], 1),
    ([0.5, "0.6"], 1),
    ("0.5", 1),
    ([0.5, 0.6], 0),
    ([0.5, 0.6], 1.5),
    ([0.5, 0.6], True),
])
def test_met_by_rejects_what_no_count_can_be_taken_from(values, count):
    with pytest.raises(MeasurementError):
        met_by(values, count)
