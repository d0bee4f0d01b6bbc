"""Sequencer bench around the real-number model, and reset test on the RTL and the netlist, in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from waveform import MeasureError, report

ROOT = Path(__file__).resolve().parents[1]
RTL = "rtl/raife_seq.sv"
NETLIST = "build/raife_seq.v"
MODEL = ["model/raife_amp.sv", "model/raife_afe_model.sv"]
BENCH = "tb/raife_seq_tb.sv"
RESET_TEST = "tb/raife_seq_reset_tb.sv"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FIGURE = re.compile(r"(\w+)\s*=\s*(.*)")


def run(command, what):
    """Run a tool from the project root, pass its messages to stderr and return its stdout."""
    try:
        result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"{what}: cannot run {command[0]} ({error})") from None
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout)
        raise MeasureError(f"{what}: {command[0]} exited with status {result.returncode}")
    return result.stdout


def count(output, name, what):
    """The count that a run prints as its last line, 'name = N', exactly once."""
    lines = [line.rstrip() for line in output.splitlines() if line.strip()]
    for line in lines:
        if line.lower().startswith(("fatal", "error")):
            raise MeasureError(f"{what}: {line}")

    named = [line for line in lines if (match := FIGURE.fullmatch(line)) and match.group(1) == name]
    if not named:
        raise MeasureError(f"{what}: no '{name} = N' line")
    if len(named) > 1:
        raise MeasureError(f"{what}: {len(named)} '{name}' lines")
    if lines[-1] != named[0]:
        raise MeasureError(f"{what}: '{named[0]}' is not the last line")
    value = FIGURE.fullmatch(named[0]).group(2)
    if not re.fullmatch(r"\d+", value):
        raise MeasureError(f"{what}: not a count: {named[0]!r}")
    return int(value)


def simulate(compiled, plusargs, name, what, log):
    output = run(["vvp", "-N", compiled, *(f"+{argument}" for argument in plusargs)], what)
    log.write_text(output)
    for line in output.splitlines():
        if not FIGURE.fullmatch(line) or FIGURE.fullmatch(line).group(1) != name:
            print(f"{what}: {line}", file=sys.stderr)
    return count(output, name, what)


def measure(arguments):
    work = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq")
    work.mkdir(parents=True, exist_ok=True)
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELLS
    rtl = ROOT / arguments.rtl
    netlist = ROOT / arguments.netlist

    for path in [rtl, netlist, ROOT / BENCH, ROOT / RESET_TEST, *(ROOT / model for model in MODEL),
                 cells / "primitives.v", cells / "sky130_fd_sc_hd.v"]:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file (make seq writes the netlist)")
    if arguments.netlist == NETLIST and netlist.stat().st_mtime < (ROOT / RTL).stat().st_mtime:
        raise MeasureError(f"{NETLIST} is older than {RTL}; run make seq")

    # Bench around the model
    run(["iverilog", "-g2012", "-o", work / "bench.vvp", BENCH, *MODEL, rtl], "bench compile")
    failures = simulate(work / "bench.vvp", arguments.plusarg, "failures", "bench", work / "bench.log")

    # Reset test on the RTL and on the cells' functional models
    run(["iverilog", "-g2012", "-o", work / "reset_rtl.vvp", RESET_TEST, rtl], "reset test compile, RTL")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", work / "reset_gates.vvp", RESET_TEST,
         netlist, cells / "primitives.v", cells / "sky130_fd_sc_hd.v"], "reset test compile, netlist")
    unknowns = simulate(work / "reset_rtl.vvp", [], "unknowns", "reset test, RTL", work / "reset_rtl.log")
    unknowns += simulate(work / "reset_gates.vvp", [], "unknowns", "reset test, netlist", work / "reset_gates.log")

    return [("failures", failures), ("unknowns", unknowns)]


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=RTL, help=f"sequencer RTL (default {RTL})")
    parser.add_argument("--netlist", default=NETLIST, help=f"synthesised sequencer (default {NETLIST})")
    parser.add_argument("--work", help="folder for the compiled runs and logs (default $SIGNOFF_DIR or build/seq)")
    parser.add_argument("--plusarg", action="append", default=[],
                        help="plusarg for the bench, without the +, such as step_ns=50 (repeatable)")
    options = parser.parse_args()
    report(lambda: measure(options))
