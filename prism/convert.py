"""The convert bench: calibration on the circuit, then the eight test inputs, at one corner."""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

from . import blocks as block_runs
from . import circuit
from .calibration import Trims, calibrate
from .model import Converter
from .transfer import CAL_INPUTS_V, TEST_INPUTS_V, code_span, errors_lsb, transfer_error_lsb


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vvp = circuit.build_logic(folder)
    passes = []

    # The model's block runs go beside the circuit's passes, one ngspice each
    pool = concurrent.futures.ThreadPoolExecutor(1)
    blocks_run = pool.submit(block_runs.measure, folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]), workers=2)

    def convert(levels, trims):
        name = f"pass{len(passes) + 1}"
        text = circuit.deck(header, netlist, list(levels), trims.vrefm, trims.rcal, vvp, title=f"convert {name}")
        circuit.run(folder, text, name, netlist)
        codes = circuit.read_codes(folder / "codes.txt", len(levels), vdd)
        passes.append((name, trims, list(levels), codes))
        print(f"{name}: vrefm {trims.vrefm} rcal {trims.rcal} codes {codes}", flush=True)
        return codes

    trims, record = calibrate(convert, Trims())
    low, high = record["raw_errors_lsb"]
    offset = (low + high) / 2
    gain_pct = (high - low) / 900 * 100
    print(f"raw_offset_lsb = {offset:.3f}")
    print(f"raw_gain_pct = {gain_pct:.3f}")
    print(f"raw_error_lsb = {max(abs(low), abs(high)):.3f}")
    print(f"vrefm_trim = {trims.vrefm}")
    print(f"rcal_trim = {trims.rcal}")

    codes = convert(TEST_INPUTS_V, trims)
    for volt, code, error in zip(TEST_INPUTS_V, codes, errors_lsb(TEST_INPUTS_V, codes)):
        print(f"input {volt:.3f} V: code {code}, error {error:+.2f} LSB")
        print(f"code = {code}")
        print(f"error_lsb = {error:.3f}")
    print(f"code_span = {code_span(TEST_INPUTS_V, codes):.2f}")
    print(f"transfer_error_lsb = {transfer_error_lsb(TEST_INPUTS_V, codes):.3f}")

    # THE MODEL ON THIS CORNER'S BLOCK RUNS, AT THE SAME TRIMS, NOISE OFF
    blocks = blocks_run.result()
    model = Converter(blocks, trims.vrefm, trims.rcal)
    model_codes = [int(code) for code in model.convert(np.array(TEST_INPUTS_V))]
    for volt, code, model_code in zip(TEST_INPUTS_V, codes, model_codes):
        print(f"input {volt:.3f} V: transistors {code}, model {model_code}")
    nominal = [int(code) for code in Converter(blocks).convert(np.array(CAL_INPUTS_V))]
    print(f"model raw errors at nominal trims: {', '.join(f'{e:+.2f}' for e in errors_lsb(CAL_INPUTS_V, nominal))} LSB")
    print(f"model_error_lsb = {max(abs(m - c) for m, c in zip(model_codes, codes)):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
