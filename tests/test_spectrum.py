import math

import numpy as np
import pytest

from prism.spectrum import RECORD, analyse, harmonic_bin
from prism.transfer import MeasurementError

CYCLES = 199
SAMPLES = np.arange(RECORD)
IDEAL_SNDR_DB = 6.02 * 10 + 1.76


def phase(cycles=CYCLES):
    return 2 * np.pi * cycles * SAMPLES / RECORD


def quantised(levels):
    return np.clip(np.round(levels), 0, 1023).astype(int)


def sine(amplitude=500.0, cycles=CYCLES):
    return 511.5 + amplitude * np.sin(phase(cycles))


# IDEAL 10-BIT QUANTISER
def test_a_full_scale_sine_gives_the_ideal_sndr():
    codes = np.clip(np.floor(512 + 512 * np.sin(phase())), 0, 1023).astype(int)
    found = analyse(codes, CYCLES)
    assert found.sndr_db == pytest.approx(IDEAL_SNDR_DB, abs=0.3)
    assert found.snr_db >= found.sndr_db
    assert found.signal_lsb == pytest.approx(512, abs=0.05)
    assert found.noise_lsb_rms == pytest.approx(1 / math.sqrt(12), rel=0.02)
    assert found.thd_dbc < -80


def test_the_bins_add_up_to_the_variance_of_the_codes():
    codes = quantised(sine() + np.random.default_rng(3).normal(0, 2.0, RECORD))
    found = analyse(codes, CYCLES)
    signal_power = found.signal_lsb ** 2 / 2
    total = signal_power * (1 + 10 ** (found.thd_dbc / 10)) + found.noise_lsb_rms ** 2
    assert total == pytest.approx(np.var(codes), rel=1e-9)


def test_a_list_gives_the_same_figures_as_an_array():
    codes = quantised(sine())
    assert analyse(list(codes), CYCLES) == analyse(codes, CYCLES)


# HARMONICS
def test_a_second_harmonic_at_minus_50_dbc():
    second = 500 * 10 ** (-50 / 20)
    found = analyse(quantised(sine() + second * np.sin(2 * phase() + 0.3)), CYCLES)
    assert found.hd2_dbc == pytest.approx(-50, abs=0.1)
    assert found.hd3_dbc < -75
    assert found.thd_dbc == pytest.approx(-50, abs=0.1)
    assert found.snr_db == pytest.approx(61.7, abs=0.3)
    assert found.sndr_db == pytest.approx(-10 * math.log10(1e-5 + 10 ** (-61.7 / 10)), abs=0.1)
    assert 10 ** (-found.sndr_db / 10) == pytest.approx(10 ** (-found.snr_db / 10) + 10 ** (found.thd_dbc / 10))


def test_a_third_harmonic_is_folded_into_the_first_nyquist_zone():
    cycles = 1501  # the third harmonic lands at 4503 - 4096 = 407
    assert harmonic_bin(3, cycles, RECORD) == 407
    assert harmonic_bin(2, cycles, RECORD) == RECORD - 3002
    third = 500 * 10 ** (-40 / 20)
    found = analyse(quantised(sine(cycles=cycles) + third * np.sin(3 * phase(cycles) + 1.0)), cycles)
    assert found.hd3_dbc == pytest.approx(-40, abs=0.1)
    assert found.hd2_dbc < -75
    assert found.snr_db == pytest.approx(61.7, abs=0.3)
    assert found.sndr_db == pytest.approx(40, abs=0.1)


def test_the_fifth_harmonic_is_distortion_and_the_sixth_is_noise():
    level = 500 * 10 ** (-50 / 20)
    fifth = analyse(quantised(sine() + level * np.sin(5 * phase())), CYCLES)
    assert fifth.thd_dbc == pytest.approx(-50, abs=0.1)
    assert fifth.snr_db == pytest.approx(61.7, abs=0.3)
    sixth = analyse(quantised(sine() + level * np.sin(6 * phase())), CYCLES)
    assert sixth.thd_dbc < -75
    assert sixth.snr_db == pytest.approx(sixth.sndr_db, abs=0.05)
    assert sixth.sndr_db == pytest.approx(fifth.sndr_db, abs=0.1)


def test_unfolded_harmonic_bins():
    assert [harmonic_bin(order, CYCLES, RECORD) for order in range(2, 6)] == [398, 597, 796, 995]


# NOISE
@pytest.mark.parametrize("sigma", [1.0, 2.0])
def test_gaussian_noise_of_known_rms(sigma):
    codes = quantised(sine() + np.random.default_rng(7).normal(0, sigma, RECORD))
    found = analyse(codes, CYCLES)
    noise_power = sigma ** 2 + 1 / 12
    assert found.snr_db == pytest.approx(10 * math.log10(500 ** 2 / 2 / noise_power), abs=0.3)
    assert found.noise_lsb_rms == pytest.approx(math.sqrt(noise_power), rel=0.03)
    assert found.sndr_db == pytest.approx(found.snr_db, abs=0.05)


# GARBLED RECORDS
def garbled():
    good = quantised(sine())
    cases = {
        "short": (good[:RECORD - 1], CYCLES, RECORD),
        "half": (good[:2048], CYCLES, RECORD),
        "long": (np.append(good, 512), CYCLES, RECORD),
        "empty": ([], CYCLES, RECORD),
        "not a power of two": (good[:3000], CYCLES, 3000),
        "even cycles": (good, 200, RECORD),
        "cycles sharing a factor": (good, 198, RECORD),
        "no cycles": (good, 0, RECORD),
        "cycles at Nyquist": (good, RECORD // 2, RECORD),
        "fractional cycles": (good, 199.0, RECORD),
        "constant": (np.full(RECORD, 512), CYCLES, RECORD),
        "two rows": (np.stack([good, good]), CYCLES, RECORD),
        "text": (" ".join(str(code) for code in good), CYCLES, RECORD),
    }
    for name, value in [("nan", math.nan), ("inf", math.inf), ("above", 1024), ("below", -1),
                        ("fraction", 511.5), ("string", "512"), ("none", None)]:
        codes = good.tolist()
        codes[1000] = value
        cases[name] = (codes, CYCLES, RECORD)
    return cases


@pytest.mark.parametrize("name", list(garbled()))
def test_a_garbled_record_fails(name):
    codes, cycles, length = garbled()[name]
    with pytest.raises(MeasurementError):
        analyse(codes, cycles, length)
