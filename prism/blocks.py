"""Block simulations at one corner that give the model its parameters."""

import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import subprocess

from . import cdac_weights, circuit
from .circuit import log_faults

ROOT = circuit.ROOT
BENCHES = ROOT / "benches"
KIT_CELL_LIBRARY = re.compile(r"(?im)^\.include\s+\S*sky130_fd_sc_hd\.spice\s*$")
HOLD_V = 0.9             # TOP's level in the channel's run
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$")


@dataclasses.dataclass
class BlockParameters:
    caps_ff: dict            # each bottom plate's capacitance to TOP, as the DAC is netlisted (extracted once drawn)
    top_ff: float            # all of TOP with the CS node cut off: DAC, line, stubs, comparator, wiring
    reset_charge_fc: float   # left on TOP when its reset opens, against VREFM
    pix_v: list              # channel: charge into TOP, held at hold_v, over the share, at each Vpix
    share_charge_fc: list
    hold_v: float
    cs_ff: float             # channel: charge per volt of Vpix
    vreft_v: list            # references at trim codes 0 .. 31 (rcal for VREFT and VREFB, vrefm for VREFM)
    vrefm_v: list
    vrefb_v: list
    offset_mv: float         # comparator's systematic offset, INP - INN at the switching point
    noise_uv: float          # comparator's input noise, the estimate of the cmp_noise bench
    temp_c: float
    rail_r_ohm: list         # each pad's DC resistance to its buffer's target, VREFT, VREFM, VREFB
    rail_tau_ns: list        # and its recovery time constant


def deck(source, header, netlist, replace=()):
    """A bench deck made runnable here: the corner's models and cells after its title, the corner's parameters
    last (as signoff places them, so they win over the deck's own), and the kit's cells in kit_cells.spice."""
    lines = pathlib.Path(source).read_text().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    body = re.sub(r"(?im)^(\.include\s+)(board\.inc)\s*$", rf"\g<1>{BENCHES}/\2", body)
    body = KIT_CELL_LIBRARY.sub("", body)
    for old, new in replace:
        if old not in body:
            raise circuit.SimulationError(f"{source} holds no '{old}'")
        body = body.replace(old, new)
    corner = [line for line in pathlib.Path(header).read_text().split("\n") if line.lower().startswith(".param")]
    ending = body.rstrip().rsplit("\n", 1)
    if ending[-1].strip().lower() != ".end":
        raise circuit.SimulationError(f"{source} does not end with .end")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', '.include "kit_cells.spice"',
                      ending[0], *corner, ".end", ""])


def run(folder, name, text, netlist):
    """Runs one deck in folder and returns every figure that it printed, as lists."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    included = re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text)
    uppers = [pathlib.Path(p).read_text() for p in included if p.startswith(str(ROOT / "spice"))]
    circuit.kit_cells(folder, netlist, uppers + [text])
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        # Block runs yield to the whole-circuit passes, which are the sign-off's long path
        done = subprocess.run(["nice", "-n", "10", "ngspice", "-b", path.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    faults = log_faults(body, done.returncode)
    if faults:
        raise circuit.SimulationError(f"ngspice failed on {path}: {faults[:2]}")
    figures = {}
    for key, value in FIGURE.findall(body):
        figures.setdefault(key.lower(), []).append(float(value))
    return figures


def one(figures, name, source):
    values = figures.get(name)
    if not values or len(values) != 1 or not math.isfinite(values[0]):
        raise circuit.SimulationError(f"{source}: expected one finite {name}, got {values}")
    return values[0]


# BLOCK RUNS

def dac(folder, header, netlist):
    figures = run(folder, "dac", deck(BENCHES / "cdac_weights.sp", header, netlist), netlist)
    text = "\n".join(f"{k} = {v[0]}" for k, v in figures.items() if len(v) == 1)
    return cdac_weights.read(text)


def channel(folder, header, netlist):
    """The channel's charge table, referred to TOP held at HOLD_V, and its charge per volt of Vpix."""
    figures = run(folder, "channel", deck(BENCHES / "model" / "channel_charge.sp", header, netlist), netlist)
    pix, charge, ends = (figures.get(name, []) for name in ("pix_v", "share_charge_fc", "top_end_v"))
    if len(pix) < 5 or not len(pix) == len(charge) == len(ends) or any(b <= a for a, b in zip(pix, pix[1:])):
        raise circuit.SimulationError(f"channel: no usable charge table ({len(pix)} levels, {len(charge)} charges)")

    # TOP ended a few mV from HOLD_V; the CS node would have given C_cs times that more, so refer each charge
    # to HOLD_V, with C_cs from the table's own slope
    held = list(charge)
    for _ in range(3):
        cs = (held[-1] - held[0]) / (pix[-1] - pix[0])
        held = [q + cs * (end - HOLD_V) for q, end in zip(charge, ends)]
    return pix, held, HOLD_V, (held[-1] - held[0]) / (pix[-1] - pix[0])


def references(folder, header, netlist):
    """Each trim code's VREFT, VREFM and VREFB: its tap, plus the buffer's offset interpolated from codes 0, 16, 31."""
    figures = run(folder, "references", deck(BENCHES / "model" / "references.sp", header, netlist), netlist)
    if figures.get("trim_code") != [0.0, 16.0, 31.0]:
        raise circuit.SimulationError(f"references: expected trim codes 0, 16 and 31, got {figures.get('trim_code')}")
    taps = {}
    for ladder in "tmb":
        taps[ladder] = figures.get(f"tap{ladder}_v", [])
        if len(taps[ladder]) != 32:
            raise circuit.SimulationError(f"references: expected 32 taps on ladder {ladder}, got {len(taps[ladder])}")
    # VREFB's mux takes its taps in reverse order
    selected = {"t": taps["t"], "m": taps["m"], "b": taps["b"][::-1]}
    tables = []
    for ladder, name in (("t", "vreft_v"), ("m", "vrefm_v"), ("b", "vrefb_v")):
        outputs = figures.get(name, [])
        if len(outputs) != 3:
            raise circuit.SimulationError(f"references: expected three values of {name}, got {outputs}")
        offsets = [out - selected[ladder][code] for out, code in zip(outputs, (0, 16, 31))]
        tables.append([selected[ladder][code] + interpolate(code, (0, 16, 31), offsets) for code in range(32)])
    return tables


def interpolate(x, xs, ys):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"{x} is outside {xs[0]} .. {xs[-1]}")


def top_reset(folder, header, netlist):
    """TOP's move when its reset opens, and its move and bit 256's half B's when that half steps by its rails."""
    figures = run(folder, "top_reset", deck(BENCHES / "model" / "top_reset.sp", header, netlist), netlist)
    step, plate = one(figures, "top_step_v", "top_reset"), one(figures, "plate_step_v", "top_reset")
    if step <= 0 or plate <= 0:
        raise circuit.SimulationError(f"top_reset: TOP moved {step} V for {plate} V on bit 256's half B")
    return one(figures, "top_reset_v", "top_reset"), step, plate


def rails(folder, header, netlist):
    """Each reference pad's DC resistance and recovery time constant, VREFT, VREFM and VREFB in turn."""
    figures = run(folder, "rails", deck(BENCHES / "model" / "rails.sp", header, netlist), netlist)
    resistance, tau = figures.get("rail_r_ohm", []), figures.get("rail_tau_ns", [])
    if len(resistance) != 3 or len(tau) != 3 or not all(math.isfinite(v) and v > 0 for v in resistance + tau):
        raise circuit.SimulationError(f"rails: expected three positive resistances and time constants, got {resistance}, {tau}")
    return resistance, tau


# The model needs only the systematic offset, a fraction of a millivolt, so its run ramps over +-3 mV in
# place of the bench's +-5 mV: the same 0.2 mV a decision at the same levels, in 60 decisions instead of 100.
OFFSET_RAMP = [
    ("PWL(0 0.895 93.333n 0.895 2176.667n 0.905 4260n 0.895)", "PWL(0 0.897 93.333n 0.897 1343.333n 0.903 2593.333n 0.897)"),
    ("tran 0.5n 4273.333n", "tran 0.5n 2606.667n"),
    ("from=2186.667n", "from=1353.333n"),
]


def comparator(folder, header, netlist):
    offset = one(run(folder, "cmp_offset", deck(BENCHES / "cmp_offset.sp", header, netlist, OFFSET_RAMP), netlist),
                 "offset_mv", "cmp_offset")
    noise = one(run(folder, "cmp_noise", deck(BENCHES / "cmp_noise.sp", header, netlist), netlist),
                "cmp_noise_uv", "cmp_noise")
    return offset, noise


def bench_cores():
    """Cores that one bench run may keep busy, from PRISM_BENCH_CORES; None where it is not set."""
    value = os.environ.get("PRISM_BENCH_CORES", "").strip()
    if not value:
        return None
    if not value.isdigit() or int(value) < 1:
        raise circuit.SimulationError(f"PRISM_BENCH_CORES must be a whole number of cores, not {value!r}")
    return int(value)


def measure(folder, header, netlist, temp_c, log=print, workers=3):
    """Every block run, each in a folder of its own, up to workers at a time (no more than bench_cores())."""
    folder = pathlib.Path(folder) / "blocks"
    workers = min(workers, bench_cores() or workers)
    runs = {"dac": dac, "channel": channel, "references": references, "top_reset": top_reset, "comparator": comparator,
            "rails": rails}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        started = {name: pool.submit(block, folder / name, header, netlist) for name, block in runs.items()}
        found = {name: future.result() for name, future in started.items()}

    caps, c_top_dac = found["dac"]
    log(f"block dac: {sum(caps.values()):.1f} fF on the bottom plates, {c_top_dac:.1f} fF on TOP")
    pix, charge, hold, cs = found["channel"]
    log(f"block channel: {cs:.1f} fF of charge per volt, TOP held at {hold:.3f} V")
    vreft, vrefm, vrefb = found["references"]
    log(f"block references: VREFT {vreft[0]:.4f} .. {vreft[31]:.4f} V, VREFM {vrefm[0]:.4f} .. {vrefm[31]:.4f} V, "
        f"VREFB {vrefb[0]:.4f} .. {vrefb[31]:.4f} V")

    # TOP's capacitance from half B of bit 256 stepping by its rails
    reset_v, step_v, plate_v = found["top_reset"]
    top = caps["b8b"] * plate_v / step_v
    log(f"block top_reset: TOP {top:.1f} fF with CS cut off, reset charge {top * reset_v:+.2f} fC")
    offset, noise = found["comparator"]
    log(f"block comparator: offset {offset:+.3f} mV, noise {noise:.1f} uV rms (estimate from .noise)")
    resistance, tau = found["rails"]
    log("block rails: " + ", ".join(f"{name} {r:.1f} Ohm, {t:.0f} ns" for name, r, t in zip(("VREFT", "VREFM", "VREFB"), resistance, tau)))
    return BlockParameters(caps, top, top * reset_v, pix, charge, hold, cs, vreft, vrefm, vrefb, offset, noise, temp_c,
                           resistance, tau)
