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
from .transfer import TEST_INPUTS_V, MeasurementError, code_span, errors_lsb, ideal_code, transfer_error_lsb

CAL_SPAN_CODES = 900          # 0.2 V to 3.8 V

# ROW PASS
# Test input i sits on channel i, near the DAC, and on channel 15 - i, toward the line's far end, which is held
# longer. The row's first frame converts channel 0's reset sample and is not read.
NEAR = tuple(range(len(TEST_INPUTS_V)))
FAR = tuple(circuit.CHANNELS - 1 - i for i in NEAR)
HOLD_CHANNEL = 15
HOLD_NODE = "xa.xch15.cs"
HOLD_US = 7.5                 # channel 15 holds from edge 1 of row frame 0 to edge 1 of frame 15


class Passes:
    """Whole-circuit passes at this corner, each a deck of its own in a folder of its own."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = pathlib.Path(folder), header, netlist, vdd
        self.count = 0
        self.pads = None          # the pads' capacitor voltages at the end of the last pass

    def convert(self, levels, trims, name=None):
        self.count += 1
        name = name or f"pass{self.count}"
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        vvp = circuit.build_logic(folder)
        text = circuit.deck(self.header, self.netlist, list(levels), trims.vrefm, trims.rcal, vvp, title=f"convert {name}")
        circuit.run(folder, text, name, self.netlist)
        codes = circuit.read_codes(folder / "codes.txt", len(levels), self.vdd, [0] * len(levels))
        print(f"{name}: vrefm {trims.vrefm} rcal {trims.rcal} codes {codes}", flush=True)
        self.pads = circuit.read_pads(folder / "pads.txt")
        return codes

    def row(self, trims, pads, name="row"):
        """One row in row scan from the pads' state given: the codes of channels 0 .. 15 and channel 15's hold droop."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        vvp = circuit.build_logic(folder)
        text = circuit.deck(self.header, self.netlist, [], trims.vrefm, trims.rcal, vvp, title=f"convert {name}",
                            row=row_levels(), pads=pads, probes=[HOLD_NODE])
        circuit.run(folder, text, name, self.netlist)
        channels = list(range(circuit.CHANNELS))
        codes = circuit.read_codes(folder / "codes.txt", circuit.CHANNELS + 1, self.vdd, [0] + channels)[1:]
        print(f"{name}: vrefm {trims.vrefm} rcal {trims.rcal} codes of channels 0 .. 15 {codes}", flush=True)
        return codes, hold_droop_mv(circuit.probe_at(folder / "probes.txt", hold_times()))


def row_levels():
    levels = [None] * circuit.CHANNELS
    for volt, near, far in zip(TEST_INPUTS_V, NEAR, FAR):
        levels[near] = levels[far] = volt
    return levels


def hold_times():
    """Just before edge 1 of row frames 1 and 15 (frames 2 and 16 of the pass), when the line and TOP sit at VREFM
    with the preset in, so that S_CH's coupling to the line is the same at both reads."""
    edge = [circuit.FIRST_EDGE + frame * circuit.FRAME + circuit.T_CLK - 0.5e-9 for frame in (2, 16)]
    return edge


def hold_droop_mv(values):
    """The CS node's move between the two reads of hold_times(), stretched linearly to the whole hold."""
    if len(values) != 2 or not all(isinstance(v, float) and math.isfinite(v) for v in values):
        raise MeasurementError(f"expected the CS node at two times, got {values!r}")
    start, end = hold_times()
    return abs(values[1] - values[0]) * 1e3 * HOLD_US * 1e-6 / (end - start)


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


def channel_match(codes):
    """Largest code difference between the near and the far channel of each test input."""
    if len(codes) != circuit.CHANNELS:
        raise MeasurementError(f"expected the codes of {circuit.CHANNELS} channels, got {len(codes)}")
    return max(abs(codes[near] - codes[far]) for near, far in zip(NEAR, FAR))


def report_row(codes, droop_mv):
    volts = list(TEST_INPUTS_V) * 2
    taken = [codes[k] for k in NEAR] + [codes[k] for k in FAR]
    for channel in sorted(NEAR + FAR):
        volt = TEST_INPUTS_V[NEAR.index(channel) if channel in NEAR else FAR.index(channel)]
        print(f"channel {channel:2d}, input {volt:.3f} V: code {codes[channel]}, "
              f"error {codes[channel] - ideal_code(volt):+.2f} LSB")
    for code, error in zip(taken, errors_lsb(volts, taken)):
        print(f"code = {code}")
        print(f"error_lsb = {error:.3f}")
    print(f"code_span = {code_span(volts, taken):.2f}")
    print(f"transfer_error_lsb = {transfer_error_lsb(volts, taken):.3f}")
    print(f"channel_match_codes = {channel_match(codes)}")
    print(f"hold droop of channel {HOLD_CHANNEL}, from {HOLD_NODE}: {droop_mv:.4f} mV over {HOLD_US} us")
    print(f"hold_droop_mv = {droop_mv:.4f}")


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

    # The row starts from the pads' state at the end of the nominal pass: the converter runs a frame every
    # 500 ns whether its codes are read or not, so the rails' load never stops while CLK runs
    print("pads at the row's start: " + ", ".join(f"{name} {volts:.5f} V" for name, volts in
                                                    zip(("VREFT", "VREFM", "VREFB"), passes.pads)))
    codes, droop = passes.row(trims, passes.pads)
    report_row(codes, droop)
    report_model(blocks, trims, [codes[k] for k in NEAR])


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
