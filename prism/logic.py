import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/prism_sar.sv"
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# scripts/synth.tcl without its port split, so the netlist keeps the RTL's vector ports
SYNTH = ("read_slang {rtl}; synth -top prism_sar -flatten; dfflibmap -liberty {lib}; abc -liberty {lib}; setundef -zero; "
         "opt_clean -purge; hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; opt_clean -purge; "
         "write_verilog -noattr {out}")


class BenchError(RuntimeError):
    """A bench that did not run to its end."""


def count(text, name):
    """The count printed once as 'name = N' in a bench's output."""
    found = re.findall(rf"(?m)^{name} = (.*?)\s*$", text)
    if len(found) != 1 or not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"the output has no single line '{name} = N'")
    return int(found[0])


def run(label, command, folder):
    """Run one step in the folder and echo its output with the label, so that no bench line reads as a figure."""
    done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"TMPDIR": "/tmp"})
    for line in (done.stdout + done.stderr).splitlines():
        print(f"{label}: {line}")
    if done.returncode:
        raise BenchError(f"{label} exited with {done.returncode}")
    return done.stdout


def simulate(label, sources, folder, defines=()):
    run(f"{label} build", ["iverilog", "-g2012", *defines, "-o", f"{label}.vvp", *sources], folder)
    return run(label, ["vvp", "-n", f"{label}.vvp"], folder)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/work/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gates = folder / "prism_sar_gates.v"
    try:
        failures = count(simulate("bench", [ROOT / "tb/prism_sar_tb.sv", RTL], folder), "failures")
        reset_rtl = count(simulate("reset", [ROOT / "tb/prism_sar_reset_tb.sv", RTL], folder), "reset_x_outputs")
        run("synthesis", ["yosys", "-q", "-p", SYNTH.format(rtl=RTL, lib=LIBERTY, out=gates)], folder)
        models = [CELLS / "verilog/primitives.v", CELLS / "verilog/sky130_fd_sc_hd.v"]
        reset_gates = count(simulate("reset_gates", [ROOT / "tb/prism_sar_reset_tb.sv", gates, *models], folder,
                                     ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]), "reset_x_outputs")
    except (BenchError, OSError) as error:
        print(f"logic bench incomplete: {error}")
        return 1
    print(f"unknown outputs after reset: {reset_rtl} in the RTL, {reset_gates} in the gate netlist")
    print(f"failures = {failures}")
    print(f"reset_x_outputs = {reset_rtl + reset_gates}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
