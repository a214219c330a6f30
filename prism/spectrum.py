"""SNDR, SNR and harmonics of a coherent sine record of codes."""

import dataclasses
import math

import numpy as np

from .transfer import CODES, MeasurementError

RECORD = 4096              # 199 cycles at 2 MS/s is a 97.168 kHz input
HARMONICS = range(2, 6)    # taken out of the noise for SNR and summed for THD


@dataclasses.dataclass(frozen=True)
class Spectrum:
    sndr_db: float         # signal over every bin but DC and the signal
    snr_db: float          # signal over the noise, harmonics 2 .. 5 left out
    thd_dbc: float         # harmonics 2 .. 5
    hd2_dbc: float
    hd3_dbc: float
    signal_lsb: float      # peak amplitude
    noise_lsb_rms: float   # the noise of SNR


def harmonic_bin(order, cycles, length):
    """Bin of a harmonic after folding into 0 .. length / 2."""
    position = order * cycles % length
    return min(position, length - position)


def _checked(codes, cycles, length):
    if isinstance(length, bool) or not isinstance(length, int) or length < 8 or length & (length - 1):
        raise MeasurementError(f"the record length must be a power of two, got {length!r}")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise MeasurementError(f"the number of cycles must be a whole number, got {cycles!r}")
    cycles = int(cycles)
    if not 0 < cycles < length // 2:
        raise MeasurementError(f"{cycles} cycles is outside 1 .. {length // 2 - 1} for a record of {length}")
    if math.gcd(cycles, length) != 1:
        raise MeasurementError(f"{cycles} cycles in {length} samples repeat the same samples, so the record is not coherent")

    if isinstance(codes, (str, bytes)):
        raise MeasurementError("codes must be numbers, not text")
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.dtype.kind not in "iuf":
        raise MeasurementError(f"codes must be one list of numbers, got an array of {codes.dtype} shaped {codes.shape}")
    if len(codes) != length:
        raise MeasurementError(f"expected {length} codes, got {len(codes)}")
    codes = codes.astype(float)
    if not np.all(np.isfinite(codes)):
        raise MeasurementError("the record holds a value that is not finite")
    if np.any(codes != np.round(codes)):
        raise MeasurementError("the record holds a value that is not a whole code")
    if codes.min() < 0 or codes.max() > CODES - 1:
        raise MeasurementError(f"the record holds codes outside 0 .. {CODES - 1} ({codes.min():g} .. {codes.max():g})")
    if codes.min() == codes.max():
        raise MeasurementError("the record is constant, so it holds no signal")
    return codes, cycles


def _db(numerator, denominator):
    if numerator == 0:
        return -math.inf
    if denominator == 0:
        return math.inf
    return 10 * math.log10(numerator / denominator)


def analyse(codes, cycles, length=RECORD):
    """Figures of a coherent record with a rectangular window. Powers are in LSB squared."""
    codes, cycles = _checked(codes, cycles, length)

    # One-sided power: every bin but DC and Nyquist carries its mirror image
    power = 2 * np.abs(np.fft.rfft(codes) / length) ** 2
    power[0] = 0.0
    power[-1] /= 2

    signal = power[cycles]
    if signal == 0:
        raise MeasurementError(f"bin {cycles} holds no signal")
    harmonic_bins = {order: harmonic_bin(order, cycles, length) for order in HARMONICS}
    distortion_bins = sorted(set(harmonic_bins.values()) - {0, cycles})
    distortion = power[distortion_bins].sum()
    rest = power.copy()
    rest[cycles] = 0.0
    everything_else = rest.sum()
    rest[distortion_bins] = 0.0
    noise = rest.sum()

    return Spectrum(sndr_db=_db(signal, everything_else),
                    snr_db=_db(signal, noise),
                    thd_dbc=_db(distortion, signal),
                    hd2_dbc=_db(power[harmonic_bins[2]], signal),
                    hd3_dbc=_db(power[harmonic_bins[3]], signal),
                    signal_lsb=math.sqrt(2 * signal),
                    noise_lsb_rms=math.sqrt(noise))
