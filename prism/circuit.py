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
FIRST_EDGE = CLOCK_DELAY + 2 * T_CLK     # frame edge 0 of the first conversion
UPPER_LEVELS = ["prism_channel", "prism_line", "prism_seq", "prism_refdrv", "prism_refdrv_net", "prism_analog"]
LOGIC_SOURCES = ["rtl/prism_sar.sv", "rtl/prism_sar_cosim.sv"]

# d_cosim lists a vector most significant bit first
COSIM_OUT = ([f"code{k}" for k in range(9, -1, -1)] + [f"dn{k}" for k in range(8, -1, -1)]
             + [f"up{k}" for k in range(8, -1, -1)] + ["cmp_en", "rst_top", "ch", "samp"])
LOGIC_TO_ANALOG = ["samp", "ch", "rst_top", "cmp_en"] + [f"up{k}" for k in range(9)] + [f"dn{k}" for k in range(9)]


class SimulationError(RuntimeError):
    pass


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
    return "VPIX pixsrc 0 pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def read_times(count):
    return [FIRST_EDGE + (k + 1) * FRAME + 5e-9 for k in range(count)]


def deck(header, netlist, levels, vrefm, rcal, vvp, title="convert", extra_save=()):
    count = len(levels)
    stop = read_times(count)[-1] + 2e-9
    pins = " ".join(["pix"] + [f"pix{k}" for k in range(1, 16)] + ["clk"] + [f"l_{n}" for n in ["samp", "ch", "rst_top", "cmp_en"]]
                    + [f"l_up{k}" for k in range(9)] + [f"l_dn{k}" for k in range(9)] + ["tie_lo"] * 5 + ["cmp vref14"]
                    + [f"trim_m{b}" for b in range(5)] + [f"trim_r{b}" for b in range(5)] + ["padt padm padb vdd vddh 0"])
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
        "* PIXEL SOURCE: 500 OHM, 10 PF",
        pix_source(levels),
        "RPIX pixsrc pix 500",
        "CPIX pix 0 10p",
        "",
        "* THE OTHER 15 PIXELS, HELD: 500 OHM, 10 PF EACH",
        *(f"RPIX{k} pixhold pix{k} 500\nCPIX{k} pix{k} 0 10p" for k in range(1, 16)),
        "",
        "* CLOCK AND RESET",
        f"VCLK clksrc 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4e} 200p 200p {T_CLK / 2 - 200e-12:.6e} {T_CLK:.6e})",
        "RCLK clksrc clkin 50",
        "XCKB clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
        f"VRST rstsrc 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 200e-12:.4e} {{vdd}})",
        "",
        "* LOGIC: prism_sar IN ICARUS",
        "AIN [cmp rstsrc clk] [d_cmp d_rst d_clk] tologic",
        ".model tologic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=20p fall_delay=20p)",
        f"ASAR [d_cmp d_rst d_clk] [{' '.join('d_' + n for n in COSIM_OUT)}] sar",
        f'.model sar d_cosim simulation="ivlng" sim_args=["./{vvp}"]',
        f"AOUT [{' '.join('d_' + n for n in LOGIC_TO_ANALOG + [f'code{k}' for k in range(10)])}] "
        f"[{' '.join('l_' + n for n in LOGIC_TO_ANALOG + [f'code{k}' for k in range(10)])}] fromlogic",
        ".model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p)",
        *(f"RC{k} l_code{k} 0 1meg" for k in range(10)),
        "",
        "* CONVERTER: the logic drives no address yet, so A0 .. A3 and ALL are low and channel 0 converts",
        "XTIE 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        f"XA {pins} prism_analog",
        "",
        "* trtol=1 keeps the latch's regeneration in small steps, so decisions near threshold are resolved;",
        "* with KLU and a 1 ns ceiling it runs in half the time of SPARSE at 0.2 ns",
        ".options klu trtol=1",
        f".tran 1n {stop:.6e}",
        ".control",
        "save " + " ".join(f"v(l_code{k})" for k in range(10)) + " " + " ".join(extra_save),
        "run",
        "wrdata codes.txt " + " ".join(f"v(l_code{k})" for k in range(10)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_codes(path, count, vdd):
    """Codes of the frames, read from the logic's outputs after each frame's last edge."""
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
        bits = [rows[index][1 + 2 * k] for k in range(10)]
        if any(0.2 * vdd < b < 0.8 * vdd for b in bits):
            raise SimulationError(f"a code bit is undecided at {when * 1e9:.1f} ns: {bits}")
        codes.append(sum(1 << k for k, b in enumerate(bits) if b > vdd / 2))
    return codes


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
    bad = [line for line in body.split("\n") if line.lower().startswith(("error", "fatal")) or "aborted" in line
           or "Timestep too small" in line]
    if done.returncode or bad:
        raise SimulationError(f"ngspice failed on {path}: {bad[:2] or done.returncode}")
    return body
