"""The convert bench: the circuit's raw error at nominal trims and its eight test inputs, at one corner."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import sys

import numpy as np

from . import blocks as block_runs
from . import circuit
from .calibration import Trims, cal_errors, calibrate, dithered_inputs, solve
from .model import Converter
from .transfer import TEST_INPUTS_V, MeasurementError, code_span, errors_lsb, transfer_error_lsb

CAL_SPAN_CODES = 900          # 0.2 V to 3.8 V


class Passes:
    """Whole-circuit passes at this corner, each a deck of its own in a folder of its own."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = pathlib.Path(folder), header, netlist, vdd
        self.count = 0

    def convert(self, levels, trims, name=None):
        self.count += 1
        name = name or f"pass{self.count}"
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        vvp = circuit.build_logic(folder)
        text = circuit.deck(self.header, self.netlist, list(levels), trims.vrefm, trims.rcal, vvp, title=f"convert {name}")
        circuit.run(folder, text, name, self.netlist)
        codes = circuit.read_codes(folder / "codes.txt", len(levels), self.vdd)
        print(f"{name}: vrefm {trims.vrefm} rcal {trims.rcal} codes {codes}", flush=True)
        return codes


def model_convert(blocks):
    """convert(levels, trims) on the model with its noise off, for calibrate()."""
    def convert(levels, trims):
        return [int(code) for code in Converter(blocks, trims.vrefm, trims.rcal).convert(np.array(levels))]
    return convert


def converted(codes, trims):
    """convert(levels, trims) for calibrate() that gives the codes of the calibration pass already run at trims."""
    def convert(levels, asked):
        if asked != trims or list(levels) != dithered_inputs():
            raise MeasurementError(f"the pass at vrefm {trims.vrefm} rcal {trims.rcal} was run, not at {asked}")
        return list(codes)
    return convert


def model_moved(blocks, codes, trims):
    """convert(levels, trims) for calibrate()'s correction step: the circuit's codes of its calibration pass at
    trims, each moved by as much as the model's code (noise off) moves from those trims to the ones asked."""
    model = model_convert(blocks)
    base = model(dithered_inputs(), trims)

    def convert(levels, asked):
        if list(levels) != dithered_inputs():
            raise MeasurementError("the correction step converts the calibration inputs")
        return [code + after - before for code, after, before in zip(codes, model(levels, asked), base)]
    return convert


def raw_figures(errors):
    """Offset, gain and the larger |error| at the two calibration inputs, from their mean errors in LSB."""
    if len(errors) != 2 or not all(isinstance(e, (int, float)) and math.isfinite(e) for e in errors):
        raise MeasurementError(f"expected the mean errors at the two calibration inputs, got {errors!r}")
    low, high = errors
    return (low + high) / 2, (high - low) / CAL_SPAN_CODES * 100, max(abs(low), abs(high))


def report_raw(codes):
    offset, gain_pct, worst = raw_figures(cal_errors(codes))
    print(f"raw_offset_lsb = {offset:.3f}")
    print(f"raw_gain_pct = {gain_pct:.3f}")
    print(f"raw_error_lsb = {worst:.3f}")
    first = solve(Trims(), codes).clamped()
    print(f"circuit's first solve at nominal trims: vrefm {first.vrefm} rcal {first.rcal}")
    return first


def report_test(codes):
    for volt, code, error in zip(TEST_INPUTS_V, codes, errors_lsb(TEST_INPUTS_V, codes)):
        print(f"input {volt:.3f} V: code {code}, error {error:+.2f} LSB")
        print(f"code = {code}")
        print(f"error_lsb = {error:.3f}")
    print(f"code_span = {code_span(TEST_INPUTS_V, codes):.2f}")
    print(f"transfer_error_lsb = {transfer_error_lsb(TEST_INPUTS_V, codes):.3f}")


def report_model(blocks, trims, codes):
    """The model at the circuit's trims against the transistors' codes of the test pass."""
    model_codes = [int(code) for code in Converter(blocks, trims.vrefm, trims.rcal).convert(np.array(TEST_INPUTS_V))]
    for volt, code, model_code in zip(TEST_INPUTS_V, codes, model_codes):
        print(f"input {volt:.3f} V: transistors {code}, model {model_code}")
    nominal = model_convert(blocks)(dithered_inputs(), Trims())
    print(f"model raw errors at nominal trims: {', '.join(f'{e:+.2f}' for e in cal_errors(nominal))} LSB")
    print(f"model_error_lsb = {max(abs(m - c) for m, c in zip(model_codes, codes)):.1f}")


def both(first, second, side_by_side):
    """first() and second(), side by side on two cores or in turn on one."""
    if not side_by_side:
        return first(), second()
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        started = pool.submit(first)
        other = second()
        return started.result(), other


def on_model_trims(passes, measure, side_by_side):
    """Sign-off: the pass at nominal trims beside the block runs, the first solve from that pass and its correction
    step on the model, then the test pass at the final trims.

    The correction step is free on the model, and it is there to catch trims that do not act as the solve assumes,
    which the model carries from the block runs (every trim code's references, the pads' droop at the new codes).
    The model's own offset can lie a quarter LSB from the circuit's, enough to tip vrefm, so the step takes only
    the model's change between the two trims, added to the circuit's own codes."""
    def nominal():
        return passes.convert(dithered_inputs(), Trims(), "nominal")

    nominal_codes, blocks = both(nominal, measure, side_by_side)
    start = Trims()
    trims, record = calibrate(converted(nominal_codes, start), start, model_moved(blocks, nominal_codes, start))
    first = report_raw(nominal_codes)
    second = ", ".join(f"{error:+.2f}" for error in record["second_errors_lsb"])
    print(f"correction step on the model's change from nominal trims: errors {second} LSB at vrefm {first.vrefm} "
          f"rcal {first.rcal}, trims vrefm {trims.vrefm} rcal {trims.rcal}", flush=True)
    print(f"vrefm_trim = {trims.vrefm}")
    print(f"rcal_trim = {trims.rcal}")

    # The model's own calibration, beside the circuit's, watches the model's agreement
    own, own_record = calibrate(model_convert(blocks), start)
    solved = own_record["solved"]
    same = "the same" if first == solved else "different"
    print(f"first solve at nominal trims: model vrefm {solved.vrefm} rcal {solved.rcal}, circuit vrefm {first.vrefm} "
          f"rcal {first.rcal} ({same}); the model's own calibration: raw errors "
          f"{', '.join(f'{e:+.2f}' for e in own_record['raw_errors_lsb'])} LSB, trims vrefm {own.vrefm} rcal {own.rcal}")

    codes = passes.convert(TEST_INPUTS_V, trims, "test")
    report_test(codes)
    report_model(blocks, trims, codes)


def on_circuit_trims(passes, measure, side_by_side):
    """The circuit's own calibration, three passes in turn, with the block runs beside them for the model's agreement."""
    def calibrated():
        trims, record = calibrate(passes.convert, Trims())
        return trims, record, passes.convert(TEST_INPUTS_V, trims, "test")

    (trims, record, codes), blocks = both(calibrated, measure, side_by_side)
    report_raw(record["first_codes"])
    print(f"vrefm_trim = {trims.vrefm}")
    print(f"rcal_trim = {trims.rcal}")
    report_test(codes)
    report_model(blocks, trims, codes)


def main():
    parser = argparse.ArgumentParser(description="Without an option the first solve comes from the circuit's pass at "
                                     "nominal trims and its correction step from the model on this corner's block runs.")
    parser.add_argument("--circuit", action="store_true", help="calibrate on the circuit alone, three passes in turn")
    args = parser.parse_args()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    passes = Passes(folder, header, netlist, float(os.environ["SIGNOFF_VDD"]))

    def measure():
        return block_runs.measure(folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]), workers=1)

    # Two cores let a pass run beside the block runs; PRISM_BENCH_CORES=1 runs everything in turn
    side_by_side = (block_runs.bench_cores() or 2) >= 2
    if args.circuit:
        on_circuit_trims(passes, measure, side_by_side)
    else:
        on_model_trims(passes, measure, side_by_side)
    return 0


if __name__ == "__main__":
    sys.exit(main())
