"""Draws the datasheet's curves from a recorded sign-off run into doc/."""

import argparse
import json
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from prism.linearity import dnl, inl  # noqa: E402
from prism.spectrum import analyse  # noqa: E402

CORNERS = ("tt", "ss_m20", "ss_85", "sf_m20", "ff_85")
ROW_LINE = re.compile(r"^channel +(\d+), input ([0-9.]+) V: code (\d+), error ([-+0-9.]+) LSB$", re.M)


def small(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


def transfer_error(spec, run, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for index, corner in enumerate(CORNERS):
        log = spec / "convert" / corner / "command.log"
        found = ROW_LINE.findall(log.read_text())
        if len(found) != 16:
            raise SystemExit(f"{log}: expected the row's 16 conversions, found {len(found)}")
        colour = f"C{index}"
        for far, style in ((False, "o-"), (True, "x--")):
            points = sorted((float(v), float(e)) for channel, v, _, e in found if (int(channel) >= 8) == far)
            axes.plot([v for v, _ in points], [e for _, e in points], style, color=colour, ms=4, lw=0.8,
                      label=corner if not far else None)
    axes.axhspan(-3, 3, color="0.92", zorder=0)
    axes.set(xlabel="input at PIX (V)", ylabel="error after calibration (LSB)", ylim=(-3.5, 3.5),
             title=f"Transfer error of the row pass, near channels solid, far dashed ({run})")
    axes.title.set_fontsize(8)
    axes.legend(fontsize=7, ncol=5, loc="lower center")
    axes.grid(alpha=0.3)
    small(figure, out / "transfer_error.png")


def linearity(spec, corner, run, out):
    record = json.loads((spec / "model" / corner / "model_curves.json").read_text())
    edges = record["transitions_v"]
    by_code_dnl, by_code_inl = dnl(edges), inl(edges)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(list(by_code_dnl), list(by_code_dnl.values()), lw=0.6)
    top.set(ylabel="DNL (LSB)", title=f"Model at {corner}, vrefm {record['vrefm']} rcal {record['rcal']}, "
            f"no mismatch ({run})")
    top.title.set_fontsize(8)
    bottom.plot(list(by_code_inl), list(by_code_inl.values()), lw=0.6)
    bottom.set(xlabel="code", ylabel="INL (LSB)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    small(figure, out / "linearity.png")


def spectrum(spec, corner, run, out):
    record = json.loads((spec / "model" / corner / "model_curves.json").read_text())
    codes = np.array(record["sine_codes"], dtype=float)
    found = analyse(record["sine_codes"], record["cycles"])
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(np.maximum(power / power.max(), 1e-20))
    frequency_khz = np.arange(len(power)) * record["rate_hz"] / len(codes) / 1e3
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(frequency_khz[1:], power_db[1:], lw=0.6)
    axes.set(xlabel="frequency (kHz)", ylabel="power against the signal (dBc)", ylim=(-130, 5),
             title=f"Model at {corner}: 97.17 kHz, 4096 samples at 2 MS/s, SNDR {found.sndr_db:.1f} dB,\n"
             f"HD2 {found.hd2_dbc:.1f} dBc, HD3 {found.hd3_dbc:.1f} dBc, no mismatch ({run})")
    axes.title.set_fontsize(8)
    axes.grid(alpha=0.3)
    small(figure, out / "spectrum.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/prism/spec"), help="the run's spec folder")
    parser.add_argument("--run", required=True, help="the run that made the figures, named in each plot")
    parser.add_argument("--corner", default="tt", help="the model's corner for DNL, INL and the spectrum")
    args = parser.parse_args()
    spec, out = pathlib.Path(args.spec), ROOT / "doc"
    transfer_error(spec, args.run, out)
    linearity(spec, args.corner, args.run, out)
    spectrum(spec, args.corner, args.run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
