"""ngspice decks that run the whole converter with its logic, and what they print."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
T_CLK = 1e-9 * 1000 / 24.0       # 24 MHz
FRAME = 12 * T_CLK
CLOCK_DELAY = 20e-9
RESET_RELEASE = 90e-9
# RST_N is released through two falling-edge stages, so frame edge 0 of the first conversion is the fourth
# rising edge; that first frame converts channel 0, which sampled during the reset
FIRST_EDGE = CLOCK_DELAY + 4 * T_CLK
CHANNELS = 16
PARK_V = 2.000           # held pixels that a pass does not read
UPPER_LEVELS = ["prism_channel", "prism_line", "prism_seq", "prism_refdrv", "prism_refdrv_net", "prism_analog"]
LOGIC_SOURCES = ["rtl/prism_sar.sv", "rtl/prism_sar_cosim.sv"]

# d_cosim takes the ports in their order, inputs first, each most significant bit first
COSIM_IN = ["chsel3", "chsel2", "chsel1", "chsel0", "scan", "cmp", "rst", "clk"]
COSIM_OUT = ([f"code{k}" for k in range(9, -1, -1)] + [f"dn{k}" for k in range(8, -1, -1)]
             + [f"up{k}" for k in range(8, -1, -1)] + ["cmp_en", "rst_top", "ch", "samp"]
             + ["valid"] + [f"chid{k}" for k in range(3, -1, -1)] + ["all"] + [f"a{k}" for k in range(3, -1, -1)])
LOGIC_TO_ANALOG = (["samp", "ch", "rst_top", "cmp_en"] + [f"up{k}" for k in range(9)] + [f"dn{k}" for k in range(9)]
                   + [f"a{k}" for k in range(4)] + ["all"])
READ_BACK = [f"code{k}" for k in range(10)] + [f"chid{k}" for k in range(4)]

# ROUTED LOGIC'S CLOCK-TO-OUTPUT DELAYS (ns)
# From the flow's timing of the routed prism_sar with its 5 % derate (flow/run.sh, clock_to_output.txt),
# the latest bit of each output from the falling edge that launches it: ss at 1.60 V and -40 C for the slow
# corners, ff at 1.95 V and -40 C for ff_85, tt at 1.80 V and 25 C for tt.
CLOCK_TO_OUTPUT_NS = {
    "slow": {"samp": 3.225, "ch": 3.184, "rst_top": 3.195, "cmp_en": 2.727, "up": 3.335, "dn": 2.735, "code": 2.659,
             "addr": 3.111, "samp_all": 2.702, "ch_id": 2.620, "valid": 2.547},
    "fast": {"samp": 1.015, "ch": 1.006, "rst_top": 1.020, "cmp_en": 0.940, "up": 1.060, "dn": 0.943, "code": 0.922,
             "addr": 1.050, "samp_all": 0.931, "ch_id": 0.908, "valid": 0.885},
    "typical": {"samp": 1.505, "ch": 1.560, "rst_top": 1.486, "cmp_en": 1.347, "up": 1.568, "dn": 1.350, "code": 1.318,
                "addr": 1.512, "samp_all": 1.334, "ch_id": 1.299, "valid": 1.265},
}
COSIM_DELAY_NS = 1.0     # d_cosim's own delay on every output, its default
LIBRARY_OF_PROCESS = {"tt": "typical", "ff": "fast", "ss": "slow", "sf": "slow", "fs": "slow"}
OUTPUT_GROUP = {"samp": "samp", "ch": "ch", "rst_top": "rst_top", "cmp_en": "cmp_en", "all": "samp_all",
                **{f"up{k}": "up" for k in range(9)}, **{f"dn{k}": "dn" for k in range(9)},
                **{f"a{k}": "addr" for k in range(4)}, **{f"code{k}": "code" for k in range(10)},
                **{f"chid{k}": "ch_id" for k in range(4)}}


class SimulationError(RuntimeError):
    pass


STEPPING = re.compile(r"(?i)\b(?:gmin|source) stepping (failed|completed)\b")


def log_faults(body, returncode=0):
    """The lines of a block run's log that make its figures worthless; none for a good run.

    ngspice may fail to find an operating point by one stepping method and then find it by the other, which is a
    good run. Its last resort, a transient operating point, leaves latches and floating nodes wherever the ramp put
    them, so it is refused, as is a log in which the last stepping method failed or no analysis ran."""
    lines = body.split("\n")
    faults = [line.strip() for line in lines if line.lower().startswith(("error", "fatal")) or "aborted" in line
              or "Timestep too small" in line or "Transient op" in line
              or ("failed" in line.lower() and not STEPPING.search(line))]
    outcomes = [found[1].lower() for found in map(STEPPING.search, lines) if found]
    if outcomes and outcomes[-1] == "failed":
        faults.append("the operating point was not found: its last stepping method failed")
    if "Doing analysis at TEMP" not in body:
        faults.append("the log shows no analysis")
    if returncode:
        faults.append(f"ngspice exited with {returncode}")
    return faults


def build_logic(folder):
    """Compile the logic for the d_cosim bridge into folder; returns the file's name there."""
    target = pathlib.Path(folder) / "prism_sar.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *(str(ROOT / s) for s in LOGIC_SOURCES)],
                          capture_output=True, text=True)
    if done.returncode:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()}")
    return target.name


KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def kit_cells(folder, netlist, texts):
    """The kit's standard cells that texts use and the netlist does not define, written to one file."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", pathlib.Path(netlist).read_text()))
    wanted = sorted(set(re.findall(r"sky130_fd_sc_hd__\w+", "\n".join(texts))) - {d.lower() for d in defined} - defined)
    library = KIT_CELLS.read_text()
    parts = []
    for name in wanted:
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", library)
        if not found:
            raise SimulationError(f"{name} is not in {KIT_CELLS}")
        parts.append(found[0])
    path = pathlib.Path(folder) / "kit_cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def trim_sources(name, code):
    return [f"VT{name}{bit} trim_{name}{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(5)]


def pix_source(levels):
    """PIX for frame k settles from one clock after frame k-1 samples, so it is steady through acquisition."""
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels[1:], start=1):
        change = FIRST_EDGE + (k - 1) * FRAME + 2 * T_CLK
        points += [(change, points[-1][1]), (change + 1e-9, level)]
    return "VPIX0 pixsrc0 0 pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def read_times(count):
    return [FIRST_EDGE + (k + 1) * FRAME + 5e-9 for k in range(count)]


def logic_delays(process):
    """XSPICE buffers from d_NAME to d_NAME_late, one model a group of outputs, that bring each output of the logic
    to its routed clock-to-output time at this process corner, on top of the bridge's own delay. Where the flow's
    time is shorter than the bridge's (the fast library), the output comes at the bridge's delay, a little late."""
    library = LIBRARY_OF_PROCESS.get(process)
    if library is None:
        raise SimulationError(f"no clock-to-output delays for process {process!r}")
    lines = []
    for group, ns in CLOCK_TO_OUTPUT_NS[library].items():
        extra = max(ns - COSIM_DELAY_NS, 0.001)
        lines.append(f".model tco_{group} d_buffer(rise_delay={extra:.3f}n fall_delay={extra:.3f}n input_load=1f)")
    for name in LOGIC_TO_ANALOG + READ_BACK:
        lines.append(f"ADLY_{name} d_{name} d_{name}_late tco_{OUTPUT_GROUP[name]}")
    return lines


def row_source(channel, level, stepped=None):
    """A held pixel of the row; stepped, it moves one clock after the row's sample at edge 1 of frame 1."""
    if stepped is None:
        return f"VPIX{channel} pixsrc{channel} 0 {level:.6f}"
    step = FIRST_EDGE + FRAME + 2 * T_CLK
    return f"VPIX{channel} pixsrc{channel} 0 pwl(0 {level:.6f} {step:.6e} {level:.6f} {step + 1e-9:.6e} {stepped:.6f})"


def deck(header, netlist, levels, vrefm, rcal, vvp, title="convert", extra_save=(), row=None, pads=None, process=None,
         probes=(), steps=None):
    """levels: channel 0's input in each frame of single mode. row: the 16 inputs of one row in row scan, in which
    the first frame converts channel 0's reset sample and frames 1 .. 16 convert channels 0 .. 15. pads: the pads'
    capacitor voltages (VREFT, VREFM, VREFB) to start from. probes: nodes written to probes.txt. steps: the level
    that a row's channel moves to after its sample, by channel."""
    process = process or os.environ.get("SIGNOFF_PROCESS")
    if row is not None and len(row) != CHANNELS:
        raise SimulationError(f"a row holds {CHANNELS} inputs, not {len(row)}")
    count = CHANNELS + 1 if row is not None else len(levels)
    stop = read_times(count)[-1] + 2e-9
    pins = " ".join([f"pix{k}" for k in range(CHANNELS)] + ["clk"] + [f"l_{n}" for n in LOGIC_TO_ANALOG] + ["cmp vref14"]
                    + [f"trim_m{b}" for b in range(5)] + [f"trim_r{b}" for b in range(5)] + ["padt padm padb vdd vddh 0"])
    if row is not None:
        pixels = [row_source(k, level, (steps or {}).get(k)) for k, level in enumerate(row)]
    else:
        pixels = [pix_source(levels)] + [f"VPIX{k} pixsrc{k} 0 {PARK_V:.6f}" for k in range(1, CHANNELS)]
    initial = []
    if pads is not None:
        if len(pads) != 3:
            raise SimulationError(f"expected three pad voltages, got {pads!r}")
        initial = [".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in zip(("capt", "capm", "capb"), pads))]
    lines = [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{ROOT}/spice/{name}.spice"' for name in UPPER_LEVELS),
        '.include "kit_cells.spice"',
        "",
        f'.include "{ROOT}/benches/board.inc"',
        "",
        "* TRIMS",
        *trim_sources("m", vrefm), *trim_sources("r", rcal),
        "",
        "* PIXEL SOURCES: 500 OHM, 10 PF EACH",
        *pixels,
        *(f"RPIX{k} pixsrc{k} pix{k} 500\nCPIX{k} pix{k} 0 10p" for k in range(CHANNELS)),
        "",
        "* MODE: SCAN AND CHSEL, STATIC",
        f"VSCAN scan 0 {{{'vdd' if row is not None else 0}}}",
        "VCHSEL chsel 0 0",
        *initial,
        "",
        "* CLOCK AND RESET",
        f"VCLK clksrc 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4e} 200p 200p {T_CLK / 2 - 200e-12:.6e} {T_CLK:.6e})",
        "RCLK clksrc clkin 50",
        "XCKB clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
        f"VRST rstsrc 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 200e-12:.4e} {{vdd}})",
        "",
        "* LOGIC: prism_sar IN ICARUS",
        "AIN [chsel chsel chsel chsel scan cmp rstsrc clk] [" + " ".join("d_" + n for n in COSIM_IN) + "] tologic",
        ".model tologic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=20p fall_delay=20p)",
        f"ASAR [{' '.join('d_' + n for n in COSIM_IN)}] [{' '.join('d_' + n for n in COSIM_OUT)}] sar",
        "* d_cosim keeps its own 1 ns delay: with 10 ps the Icarus shim reported time reversals after rejected steps",
        f'.model sar d_cosim simulation="ivlng" sim_args=["./{vvp}"] delay={COSIM_DELAY_NS:g}n',
        "* the rest of the routed block's clock-to-output delays",
        *logic_delays(process),
        f"AOUT [{' '.join('d_' + n + '_late' for n in LOGIC_TO_ANALOG + READ_BACK)}] "
        f"[{' '.join('l_' + n for n in LOGIC_TO_ANALOG + READ_BACK)}] fromlogic",
        ".model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p)",
        *(f"RC{name} l_{name} 0 1meg" for name in READ_BACK),
        "",
        "* CONVERTER",
        f"XA {pins} prism_analog",
        "",
        "* trtol=1 as in the comparator's own benches, where trtol=7 flipped decisions near threshold; here the",
        "* steps near each edge follow the breakpoints, and trtol=7 moved none in a three-frame row at tt.",
        "* With KLU and a 1 ns ceiling a pass runs in half the time of SPARSE at 0.2 ns.",
        ".options klu trtol=1",
        f".tran 1n {stop:.6e}",
        ".control",
        "save " + " ".join(f"v(l_{name})" for name in READ_BACK) + " v(capt) v(capm) v(capb) "
        + " ".join([*extra_save, *(f"v({node})" for node in probes)]),
        "run",
        "rusage all",
        *([f"wrdata probes.txt {' '.join(f'v({node})' for node in probes)}"] if probes else []),
        "wrdata codes.txt " + " ".join(f"v(l_{name})" for name in READ_BACK),
        "wrdata pads.txt v(capt) v(capm) v(capb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_codes(path, count, vdd, channels=None):
    """Codes of the frames, read from the logic's outputs after each frame's last edge. With channels, each frame's
    CH_ID must name the channel given for it."""
    rows = []
    for line in pathlib.Path(path).read_text().split("\n"):
        words = line.split()
        if words:
            rows.append([float(w) for w in words])
    if not rows:
        raise SimulationError(f"{path} holds no data")
    times = [row[0] for row in rows]
    codes = []
    for when in read_times(count):
        index = next((i for i, t in enumerate(times) if t >= when), None)
        if index is None:
            raise SimulationError(f"the run ended before {when * 1e9:.1f} ns")
        bits = [rows[index][1 + 2 * k] for k in range(len(READ_BACK))]
        if any(0.2 * vdd < b < 0.8 * vdd for b in bits):
            raise SimulationError(f"a code or CH_ID bit is undecided at {when * 1e9:.1f} ns: {bits}")
        word = sum(1 << k for k, b in enumerate(bits) if b > vdd / 2)
        code, channel = word & 0x3FF, word >> 10
        if channels is not None and channel != channels[len(codes)]:
            raise SimulationError(f"frame {len(codes)} belongs to channel {channel}, not {channels[len(codes)]}")
        codes.append(code)
    return codes


def probe_at(path, times, probe=0):
    """A probe's value at each time, interpolated in the rows that probes.txt holds (time and value, a pair a probe)."""
    rows = [[float(w) for w in line.split()] for line in pathlib.Path(path).read_text().split("\n") if line.strip()]
    if len(rows) < 2 or any(len(row) < 2 * probe + 2 for row in rows):
        raise SimulationError(f"{path} holds no data of probe {probe}")
    rows = [[row[2 * probe], row[2 * probe + 1]] for row in rows]
    values = []
    for when in times:
        index = next((i for i, row in enumerate(rows) if row[0] >= when), None)
        if index is None or index == 0:
            raise SimulationError(f"{path} does not cover {when * 1e9:.1f} ns")
        (t0, v0), (t1, v1) = rows[index - 1][:2], rows[index][:2]
        values.append(v0 + (v1 - v0) * (when - t0) / (t1 - t0))
    return values


def read_pads(path):
    """The pads' capacitor voltages (VREFT, VREFM, VREFB) at the end of a pass, the state that the next starts from."""
    rows = [line.split() for line in pathlib.Path(path).read_text().split("\n") if line.strip()]
    if not rows or len(rows[-1]) != 6:
        raise SimulationError(f"{path} holds no pad voltages")
    return [float(rows[-1][k]) for k in (1, 3, 5)]


def run(folder, text, name, netlist):
    folder = pathlib.Path(folder)
    uppers = [(ROOT / "spice" / f"{n}.spice").read_text() for n in UPPER_LEVELS]
    kit_cells(folder, netlist, uppers + [text])
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    faults = log_faults(body, done.returncode)
    if faults:
        raise SimulationError(f"ngspice failed on {path}: {faults[:2]}")
    return body
