"""Column sweeps outside the sign-off: channel 15's hold with its pixel stepped, and crosstalk between neighbours."""

import argparse
import concurrent.futures
import os
import pathlib
import sys

from . import circuit
from .convert import HOLD_NODE, HOLD_US, hold_times, row_levels
from .transfer import MeasurementError, ideal_code

STEP_V = 4.0
HOLD_LEVELS_V = (0.05, 3.95)
MID_V = 2.000
NEIGHBOURS_V = (0.05, 3.95)
TOP_LSB_MV = 0.60             # one LSB at the comparator with Cp at its budget


def row_run(folder, name, levels, steps=None, probes=()):
    """One row at nominal trims; the codes of channels 0 .. 15 and the probes' file."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    vvp = circuit.build_logic(folder)
    text = circuit.deck(header, netlist, [], 16, 16, vvp, title=f"column {name}", row=levels, steps=steps,
                        probes=probes)
    circuit.run(folder, text, name, netlist)
    channels = list(range(circuit.CHANNELS))
    codes = circuit.read_codes(folder / "codes.txt", circuit.CHANNELS + 1, float(os.environ["SIGNOFF_VDD"]),
                               [0] + channels)[1:]
    return codes, folder / "probes.txt"


def sample_time():
    """Thirty nanoseconds after edge 1 of row frame 0: S_SAMP is open and the pixel has not moved yet."""
    return circuit.FIRST_EDGE + circuit.FRAME + circuit.T_CLK + 30e-9


def hold(folder):
    """Channel 15 at each of HOLD_LEVELS_V, its pixel stepped by STEP_V toward the other end after the sample;
    the two rows side by side."""
    def one(level):
        stepped = level + STEP_V if level < 2.0 else level - STEP_V
        levels = row_levels()
        levels[15] = level
        codes, probes = row_run(folder, f"hold_{level:.2f}", levels, {15: stepped}, [HOLD_NODE])
        return stepped, codes, circuit.probe_at(probes, [sample_time(), *hold_times()])

    with concurrent.futures.ThreadPoolExecutor(len(HOLD_LEVELS_V)) as pool:
        results = list(pool.map(one, HOLD_LEVELS_V))
    for level, (stepped, codes, (early, start, end)) in zip(HOLD_LEVELS_V, results):
        whole = (end - early) * 1e3
        leak = (end - start) * 1e3 * HOLD_US * 1e-6 / (hold_times()[1] - hold_times()[0])
        side = "low" if level < 2.0 else "high"
        print(f"codes {codes}")
        print(f"channel 15 at {level:.2f} V, PIX stepped to {stepped:.2f} V: code {codes[15]} "
              f"(ideal {ideal_code(level):.1f}), CS node moved {whole:+.4f} mV from 30 ns after its sample to edge 1 "
              f"of frame 15, leakage {leak:+.4f} mV over {HOLD_US} us")
        print(f"hold_move_{side}_mv = {abs(whole):.4f}")
        print(f"hold_leak_{side}_mv = {abs(leak):.4f}")


def crosstalk(folder):
    """Odd channels at mid-scale between even ones at the two ends in turn, so that half of them follow a
    conversion of 0.05 V and half one of 3.95 V.

    TOP is read against VREFM just before edge 1 of every frame, when the reset has opened and the preset is in:
    what it keeps there from the frame before passes into the conversion."""
    pattern = [NEIGHBOURS_V[(k // 2) % 2] if k % 2 == 0 else MID_V for k in range(circuit.CHANNELS)]
    times = [circuit.FIRST_EDGE + frame * circuit.FRAME + circuit.T_CLK - 0.5e-9 for frame in range(1, circuit.CHANNELS + 1)]
    codes, probes = row_run(folder, "crosstalk", pattern, probes=["xa.top", "xa.vrefmc"])
    residue = [(top - vrefm) * 1e3 for top, vrefm in zip(circuit.probe_at(probes, times),
                                                         circuit.probe_at(probes, times, probe=1))]
    print(f"inputs {', '.join(f'{v:.2f}' for v in pattern)} V")
    print(f"codes {codes}")
    print(f"TOP - VREFM before edge 1 of row frames 0 .. 15, mV: {', '.join(f'{r:+.4f}' for r in residue)}")

    after_low = [k for k in range(1, circuit.CHANNELS) if pattern[k] == MID_V and pattern[k - 1] == NEIGHBOURS_V[0]]
    after_high = [k for k in range(1, circuit.CHANNELS) if pattern[k] == MID_V and pattern[k - 1] == NEIGHBOURS_V[1]]
    if not after_low or not after_high:
        raise MeasurementError("the row has no mid-scale channel after one of the two neighbours")
    spread = max(codes[k] for k in after_low + after_high) - min(codes[k] for k in after_low + after_high)
    low = sum(residue[k] for k in after_low) / len(after_low)
    high = sum(residue[k] for k in after_high) / len(after_high)
    print(f"mid-scale channels after {NEIGHBOURS_V[0]} V: {after_low}, codes {[codes[k] for k in after_low]}, "
          f"TOP - VREFM {low:+.4f} mV on average")
    print(f"mid-scale channels after {NEIGHBOURS_V[1]} V: {after_high}, codes {[codes[k] for k in after_high]}, "
          f"TOP - VREFM {high:+.4f} mV on average")
    print(f"crosstalk_code_spread = {spread}")
    print(f"crosstalk_residue_mv = {abs(high - low):.4f}")
    print(f"crosstalk_residue_lsb = {abs(high - low) / TOP_LSB_MV:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", choices=["hold", "crosstalk"])
    args = parser.parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    {"hold": hold, "crosstalk": crosstalk}[args.sweep](folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
