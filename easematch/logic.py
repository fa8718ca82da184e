"""Sequencer logic bench around the real-number model, and the reset test on the RTL and the gate netlist.

Run as a command bench: python3 -m easematch.logic [--out FOLDER] [--rtl FILE]. It works in $SIGNOFF_DIR unless
--out is given.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from . import icarus as simulator

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wake_seq.sv"
MODEL = ROOT / "rtl" / "model" / "easematch_model.sv"
BENCH = ROOT / "benches" / "logic" / "wake_seq_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "wake_seq_reset_tb.sv"
TIMING = ROOT / "benches" / "logic" / "model_timing.txt"
GATES = ROOT / "build" / "sequencer" / "wake_seq.v"


class LogicError(ValueError):
    pass


# PARSING
def count(output, name):
    """The one value printed as 'name = N', a whole number of at least 0."""
    found = re.findall(rf"(?m)^{name} = (.*)$", output)
    if len(found) != 1:
        raise LogicError(f"the bench printed {name} {len(found)} times")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise LogicError(f"{name} is not a count: {found[0]!r}")
    return int(found[0])


def bench_counts(output):
    """Failed checks of the logic bench; a time-out or a bench that checked nothing is an error."""
    if re.search(r"(?m)^failed: time-out", output):
        raise LogicError("the logic bench timed out")
    if count(output, "checks") == 0:
        raise LogicError("the logic bench made no check")
    failures = count(output, "failures")
    listed = len(re.findall(r"(?m)^failed: ", output))
    if listed != failures:
        raise LogicError(f"the logic bench counted {failures} failures and printed {listed}")
    return failures


def unknown_outputs(output):
    return count(output, "unknown_outputs")


# RUNS
def model_timing(path):
    """The model's plusargs, one '+name=value' a line; a line of any other form is an error."""
    plusargs = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        if not re.fullmatch(r"\+\w+=[-+0-9.eE]+", line.strip()):
            raise LogicError(f"{path}:{number} is not a +name=value plusarg: {line!r}")
        plusargs.append(line.strip())
    if not plusargs:
        raise LogicError(f"{path} gives the model no parameter")
    return plusargs


def icarus(sources, folder, name, defines=(), plusargs=()):
    try:
        return simulator.run(sources, folder, name, defines, plusargs)
    except simulator.IcarusError as error:
        raise LogicError(str(error)) from None


def cell_models():
    if not os.environ.get("PDK_ROOT"):
        raise LogicError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise LogicError(f"the kit's cell model is missing: {model}")
    return models


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="run folder, in place of $SIGNOFF_DIR")
    parser.add_argument("--rtl", default=str(RTL), help="sequencer RTL, for a patched copy")
    parser.add_argument("--gates", default=str(GATES), help="sequencer gate netlist")
    arguments = parser.parse_args(argv)
    folder = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder (--out or SIGNOFF_DIR)")
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        for source in (arguments.rtl, MODEL, BENCH, RESET_BENCH, TIMING):
            if not Path(source).is_file():
                raise LogicError(f"missing source {source}")
        if not Path(arguments.gates).is_file():
            raise LogicError(f"missing gate netlist {arguments.gates} (make sequencer)")

        output = icarus([arguments.rtl, MODEL, BENCH], folder, "bench", plusargs=model_timing(TIMING))
        for line in output.splitlines():
            if line.startswith("failed: "):
                print(line)
        failures = bench_counts(output)

        rtl = unknown_outputs(icarus([arguments.rtl, RESET_BENCH], folder, "reset_rtl"))
        gates = unknown_outputs(icarus([*cell_models(), arguments.gates, RESET_BENCH], folder, "reset_gates",
                                       ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]))
    except LogicError as error:
        print(f"error: {error}")
        return 1

    print(f"checks = {count(output, 'checks')}")
    print(f"failures = {failures}")
    print(f"unknown_outputs_rtl = {rtl}")
    print(f"unknown_outputs_gates = {gates}")
    print(f"unknown_outputs = {rtl + gates}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
