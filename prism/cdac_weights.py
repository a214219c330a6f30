import math
import os
import pathlib
import re

GROUPS = range(8, 0, -1)  # split bits 256 .. 2, MSB first
NETS = [f"b{k}{half}" for k in GROUPS for half in "ab"] + ["b0", "bd"]
UNITS = {**{f"b{k}{half}": 2 ** (k - 1) for k in GROUPS for half in "ab"}, "b0": 1, "bd": 1}
CODES = 1024


def steps(weights):
    """Charge taken from TOP by a high decision and given by a low one, MSB first, in units of C times R. Every group
    starts in the middle state (half A at VREFT, half B at VREFB). A high decision (TOP above VREFM) sets DN, which
    moves half A to VREFB (-2 C_kA); a low one sets UP, which moves half B to VREFT (+2 C_kB). Bit 1 moves from
    VREFM to VREFB or VREFT (-+C_0)."""
    return [(2 * weights[f"b{k}a"], 2 * weights[f"b{k}b"]) for k in GROUPS] + [(weights["b0"], weights["b0"])]


def convert(charge, moves):
    """The SAR's code for an input charge: ten decisions, the last with no move after it."""
    level, code = 0.0, 0
    for taken, given in moves:
        decision = charge > level
        level += taken if decision else -given
        code = 2 * code + decision
    return 2 * code + (charge > level)


def transitions(weights):
    """Input charge at which each code 1 .. 1023 begins. The SAR's transfer is monotonic, so bisection finds each edge."""
    span, moves = 2 * sum(weights[net] for net in NETS[:-1]), steps(weights)
    edges = []
    for code in range(1, CODES):
        low, high = -span, span
        for _ in range(64):
            middle = (low + high) / 2
            if convert(middle, moves) >= code:
                high = middle
            else:
                low = middle
        edges.append(high)
    return edges


def dnl(weights):
    """DNL of codes 1 .. 1022 in LSB, against the mean width of those codes."""
    edges = transitions(weights)
    widths = [after - before for before, after in zip(edges, edges[1:])]
    mean = (edges[-1] - edges[0]) / len(widths)
    return [width / mean - 1 for width in widths]


def read(text):
    """Capacitances in fF from the bench's log: c_NET_ff onto TOP for every bottom plate, and c_top_ff in all."""
    found = {name.lower(): float(value) for name, value in re.findall(r"(?m)^(c_\w+_ff)\s*=\s*(\S+)\s*$", text)}
    wanted = [f"c_{net}_ff" for net in NETS] + ["c_top_ff"]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"the log has no {', '.join(missing)}")
    bad = [name for name in wanted if not math.isfinite(found[name]) or found[name] <= 0]
    if bad:
        raise ValueError(f"the log gives no positive capacitance for {', '.join(bad)}")
    return {net: found[f"c_{net}_ff"] for net in NETS}, found["c_top_ff"]


def report(text):
    weights, top = read(text)
    unit = sum(weights.values()) / sum(UNITS.values())
    lines = [f"dnl_lsb = {max(abs(value) for value in dnl(weights)):.5f}"]
    lines += [f"w_{net} = {weights[net] / unit:.5f}" for net in NETS]
    # TOP's parasitic counts the terminating unit, as the gain sees it; the stray part leaves it out
    parasitic = top - sum(weights[net] for net in NETS[:-1])
    lines += [f"unit_ff = {unit:.4f}", f"top_parasitic_ff = {parasitic:.3f}", f"top_stray_ff = {parasitic - weights['bd']:.3f}"]
    return "\n".join(lines)


if __name__ == "__main__":
    print(report((pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()))
