"""Sequencer through the stock OpenROAD flow on sky130hd, then OpenSTA at the slow and fast Liberty corners.

Run as a command bench: python3 -m easematch.flow [--out FOLDER]. It works in $SIGNOFF_DIR unless --out is given.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "wake_seq" / "config.mk"
SDC = ROOT / "flow" / "wake_seq" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "wake_seq" / "sta.tcl"
CORES = 2

# Each corner is timed at both ends of the temperature range, one Liberty file loaded at a time.
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib"),
}


class FlowError(ValueError):
    pass


# ROUTING REPORT
# The detailed router writes one entry a violation: a type line, then its sources, an optional comment and its
# box. The report must agree with the last violation count in the router's log.
VIOLATION = re.compile(r"^violation type: \S.*$")
DETAIL = re.compile(r"^\s+(srcs: .*|comment: .*|bbox = \( [-\d.]+, [-\d.]+ \) - \( [-\d.]+, [-\d.]+ \) on Layer \S+)$")
LOG_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def route_violations(report, log):
    entries = 0
    boxed = True
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if not boxed:
                raise FlowError(f"violation without a box before line {number} of the route report")
            entries += 1
            boxed = False
        elif entries and DETAIL.match(line):
            boxed = boxed or "bbox =" in line
        else:
            raise FlowError(f"unreadable line {number} of the route report: {line!r}")
    if not boxed:
        raise FlowError("the last violation of the route report has no box")

    counts = LOG_COUNT.findall(log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"the route report lists {entries} violations and the router's log {counts[-1]}")
    return entries


# TIMING REPORT
SLACK = re.compile(r"^(setup_slack|hold_slack) = (\S+)$", re.MULTILINE)


def slacks(output):
    """Worst setup and hold slack printed by the timing script, in ns."""
    found = {}
    for name, value in SLACK.findall(output):
        if name in found:
            raise FlowError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value!r}") from None
        # OpenSTA gives an infinite slack where no path is constrained
        if not math.isfinite(found[name]):
            raise FlowError(f"{name} is {value}: no constrained path")
    for name in ("setup_slack", "hold_slack"):
        if name not in found:
            raise FlowError(f"the timing script printed no {name}")
    return found["setup_slack"], found["hold_slack"]


def corner_figures(timings):
    """Worst setup, hold and either slack over the (setup, hold) pairs of one corner's Liberty files."""
    if not timings:
        raise FlowError("a corner was not timed")
    setup = min(setup for setup, _ in timings)
    hold = min(hold for _, hold in timings)
    return {"setup": setup, "hold": hold, "worst": min(setup, hold)}


# RUNS
def need(path, what):
    if not Path(path).is_file():
        raise FlowError(f"{what} is missing: {path}")
    return Path(path)


def run_flow(work, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    cores = min(CORES, os.cpu_count() or 1)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}"]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow failed with exit {result.returncode}, see {log}")


def run_sta(results, liberty, log):
    environment = dict(os.environ, ODB=str(need(results / "6_final.odb", "the routed database")),
                       SPEF=str(need(results / "6_final.spef", "the routed parasitics")),
                       SDC=str(SDC), LIBERTY=str(need(liberty, "the Liberty file")))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA failed on {Path(liberty).name} with exit {result.returncode}, see {log}")
    return slacks(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="run folder, in place of $SIGNOFF_DIR")
    folder = parser.parse_args(argv).out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder (--out or SIGNOFF_DIR)")
        return 1
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            print(f"error: {tool} is not on PATH")
            return 1
    if not os.environ.get("PDK_ROOT"):
        print("error: PDK_ROOT is not set")
        return 1
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

    work = Path(folder).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    results = work / "results" / "sky130hd" / "wake_seq" / "base"

    try:
        began = time.monotonic()
        run_flow(work, work / "flow.log")
        print(f"flow_seconds = {time.monotonic() - began:.0f}")

        report = need(work / "reports" / "sky130hd" / "wake_seq" / "base" / "5_route_drc.rpt", "the route report")
        router_log = need(work / "logs" / "sky130hd" / "wake_seq" / "base" / "5_2_route.log", "the router's log")
        print(f"route_violations = {route_violations(report.read_text(), router_log.read_text())}")

        for corner, files in CORNERS.items():
            timings = []
            for name in files:
                setup, hold = run_sta(results, liberty / name, work / f"sta_{Path(name).stem}.log")
                print(f"# {name}: setup {setup:.4f} ns, hold {hold:.4f} ns")
                timings.append((setup, hold))
            figures = corner_figures(timings)
            print(f"setup_slack_{corner}_ns = {figures['setup']:.4f}")
            print(f"hold_slack_{corner}_ns = {figures['hold']:.4f}")
            print(f"worst_slack_{corner}_ns = {figures['worst']:.4f}")
    except FlowError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
