"""The model bench: block runs at this corner, then the model over 100 seeds of unit mismatch, each calibrated."""

import argparse
import dataclasses
import json
import math
import os
import pathlib
import sys

import numpy as np

from . import blocks as block_runs
from .calibration import Trims, calibrate
from .linearity import linearity, met_by
from .model import Converter
from .spectrum import analyse
from .transfer import CAL_INPUTS_V, LSB_V, TEST_INPUTS_V, transfer_error_lsb

SEEDS, MEET = 100, 99
SAMPLES, CYCLES, RATE_HZ = 4096, 199, 2e6
MIDDLE_V, AMPLITUDE_V = 2.0, 2.0                     # 0 to 4.0 V, codes 12 to 1012
BUFFER_STEP_V = 5e-3                                 # design review DR-1
BANK_NOISE_SEED = 200_000


def sine():
    k = np.arange(SAMPLES)
    return MIDDLE_V + AMPLITUDE_V * np.sin(2 * np.pi * CYCLES * k / SAMPLES)


def calibrated(blocks, mismatch_seed, noise_seed):
    """Trims from the shared calibration function, on the model with its noise on."""
    passes = []

    def convert(levels, trims):
        model = Converter(blocks, trims.vrefm, trims.rcal, mismatch_seed, noise_seed + len(passes))
        passes.append(trims)
        return [int(code) for code in model.convert(levels)]

    trims, record = calibrate(convert, Trims())
    return trims, record


def one_seed(blocks, seed):
    """Calibration, static linearity and the error at the eight inputs of one seed; its sine runs in the bank."""
    mismatch, noise = seed, 100_000 + 100 * seed
    trims, _ = calibrated(blocks, mismatch, noise)
    still = Converter(blocks, trims.vrefm, trims.rcal, mismatch)
    static = linearity(still.transitions())
    noisy = Converter(blocks, trims.vrefm, trims.rcal, mismatch, noise + 50)
    codes = [int(c) for c in noisy.convert(np.array(TEST_INPUTS_V))]
    return trims, static, transfer_error_lsb(TEST_INPUTS_V, codes)


def bank_spectra(blocks, seeds, trims):
    """The sine on every seed at its own trims, side by side, since each code depends on the frames before it."""
    bank = Converter.bank([Converter(blocks, t.vrefm, t.rcal, seed) for seed, t in zip(seeds, trims)], BANK_NOISE_SEED)
    codes = bank.convert(sine())
    return [analyse([int(c) for c in codes[:, column]], CYCLES) for column in range(len(seeds))]


def review_dnl(blocks, trims):
    """DR-1: DNL with no mismatch at vrefm 0, 16 and 31, and with 5 mV on each buffer in turn."""
    cases = [(f"vrefm {code}, rcal {trims.rcal}", code, (0, 0, 0)) for code in (0, 16, 31)]
    for index, name in enumerate(("VREFT", "VREFM", "VREFB")):
        for sign in (1, -1):
            offsets = [0, 0, 0]
            offsets[index] = sign * BUFFER_STEP_V
            cases.append((f"{name} {sign * BUFFER_STEP_V * 1e3:+.0f} mV", trims.vrefm, tuple(offsets)))
    for name, vrefm, offsets in cases:
        found = linearity(Converter(blocks, vrefm, trims.rcal, buffer_offsets_v=offsets).transitions())
        print(f"DR-1 {name}: DNL {found.dnl_lsb:.3f} LSB, INL {found.inl_lsb:.3f} LSB, missing codes {found.missing}")


def review_droop(blocks, trims):
    """Design review item 9: the pads' droop under a held input, and what it does to the calibration inputs."""
    model = Converter(blocks, trims.vrefm, trims.rcal)
    _, droop = model.held(np.array(CAL_INPUTS_V))
    still = Converter(dataclasses.replace(blocks, rail_r_ohm=[0.0, 0.0, 0.0]), trims.vrefm, trims.rcal)
    moved = np.array(model.transitions()) - np.array(still.transitions())
    for column, volt in enumerate(CAL_INPUTS_V):
        code = round(volt / LSB_V) + 12
        print(f"droop at a held {volt:.1f} V: VREFT {droop[0, column] * 1e3:+.3f} mV, VREFM {droop[1, column] * 1e3:+.3f} mV, "
              f"VREFB {droop[2, column] * 1e3:+.3f} mV below unloaded; edge of code {code} moved {moved[code - 1] / LSB_V:+.3f} LSB")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--calibrate", action="store_true", help="only calibrate the model without mismatch")
    args = parser.parse_args()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    blocks = block_runs.measure(folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]), workers=3)

    # NOMINAL MODEL: NO MISMATCH
    trims, record = calibrated(blocks, None, 1)
    low, high = record["raw_errors_lsb"]
    print(f"model raw errors at nominal trims: {low:+.2f} and {high:+.2f} LSB")
    print(f"calibrated trims: vrefm {trims.vrefm} rcal {trims.rcal}")
    if args.calibrate:
        return 0
    edges = Converter(blocks, trims.vrefm, trims.rcal).transitions()
    static = linearity(edges)
    sine_codes = [int(c) for c in Converter(blocks, trims.vrefm, trims.rcal, noise_seed=2).convert(sine())]
    spectrum = analyse(sine_codes, CYCLES)
    # the datasheet's curves are drawn from this record
    record = {"corner": os.environ["SIGNOFF_CORNER"], "vrefm": trims.vrefm, "rcal": trims.rcal,
              "transitions_v": edges, "sine_codes": sine_codes, "cycles": CYCLES, "rate_hz": RATE_HZ}
    (folder / "model_curves.json").write_text(json.dumps(record))
    print(f"nominal: DNL {static.dnl_lsb:.3f} LSB, INL {static.inl_lsb:.3f} LSB, missing codes {static.missing}")
    print(f"nominal: SNDR {spectrum.sndr_db:.2f} dB, SNR {spectrum.snr_db:.2f} dB, HD2 {spectrum.hd2_dbc:.1f} dBc, "
          f"HD3 {spectrum.hd3_dbc:.1f} dBc, noise {spectrum.noise_lsb_rms:.3f} LSB rms")
    review_dnl(blocks, trims)
    review_droop(blocks, trims)

    # SEEDS OF UNIT MISMATCH
    seeds = list(range(SEEDS))
    found = [one_seed(blocks, seed) for seed in seeds]
    spectra = bank_spectra(blocks, seeds, [trims for trims, _, _ in found])
    dnl, inl, sndr, errors = [], [], [], []
    for seed, (seed_trims, seed_static, error), seed_spectrum in zip(seeds, found, spectra):
        dnl.append(seed_static.seed_dnl_lsb)
        inl.append(seed_static.inl_lsb)
        sndr.append(seed_spectrum.sndr_db)
        errors.append(error)
        print(f"seed {seed}: vrefm {seed_trims.vrefm} rcal {seed_trims.rcal}, DNL {seed_static.dnl_lsb:.3f}, "
              f"INL {seed_static.inl_lsb:.3f}, missing {seed_static.missing}, SNDR {seed_spectrum.sndr_db:.2f} dB "
              f"(HD2 {seed_spectrum.hd2_dbc:.1f}, HD3 {seed_spectrum.hd3_dbc:.1f} dBc, "
              f"noise {seed_spectrum.noise_lsb_rms:.3f} LSB), error {error:.2f} LSB", flush=True)
    worst = int(np.argmin(sndr))
    print(f"seeds with a missing code: {sum(math.isinf(value) for value in dnl)} of {SEEDS}")
    print(f"lowest SNDR: seed {worst}, {sndr[worst]:.2f} dB")
    print(f"DR-10 error after calibration at the eight inputs, met by {MEET} of {SEEDS} seeds: "
          f"{met_by(errors, MEET):.2f} LSB (largest {max(errors):.2f} LSB)")

    # FIGURES: EACH MET BY 99 OF 100 SEEDS
    print(f"dnl_lsb = {met_by(dnl, MEET):.4f}")
    print(f"inl_lsb = {met_by(inl, MEET):.4f}")
    print(f"sndr_db = {-met_by([-value for value in sndr], MEET):.3f}")

    # The distortion and the noise floor apart, from the model without mismatch
    print(f"hd2_nominal_dbc = {spectrum.hd2_dbc:.2f}")
    print(f"hd3_nominal_dbc = {spectrum.hd3_dbc:.2f}")
    print(f"noise_nominal_lsb_rms = {spectrum.noise_lsb_rms:.4f}")
    print("cmp_noise_uv is an estimate from .noise (preamplifier) and a hand formula (latch), as in the cmp_noise bench")
    print(f"cmp_noise_uv = {blocks.noise_uv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
