"""Simulation core-minutes of a sign-off run, bench by bench, from the run folders that signoff leaves.

Every run is one ngspice thread (or one command running its decks one after another), so the time from its command
file to the last file it wrote is its core time, or more where the machine was oversubscribed.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

MARKERS = ("run.log.cmd", "command.log.cmd")


class CostError(ValueError):
    pass


def runs(report):
    """(bench, run folder, command file) for every simulation run below a sign-off report folder.

    A planted fault has its own folder, faults/NAME. A fault judged by benches holds signoff's run of the patched
    copy (run.log.cmd) with the simulations below it in run/spec/BENCH/RUN, which are counted there, and none
    when layout checks judge it; a fault judged by a command holds that command (command.log.cmd), counted as
    faults/NAME.
    """
    report = Path(report)
    if not report.is_dir():
        raise CostError(f"{report} is not a folder")
    found = []
    for marker in MARKERS:
        for command in report.rglob(marker):
            folder = command.parent
            parts = folder.relative_to(report).parts
            if len(parts) == 2 and parts[0] == "faults":
                if marker == "command.log.cmd":
                    found.append((f"faults/{parts[1]}", folder, command))
                continue
            if len(parts) < 3 or parts[-3] != "spec":
                raise CostError(f"{folder} is not a spec/BENCH/RUN folder")
            found.append((parts[-2], folder, command))
    return found


def span(folder, command):
    """(start, stop) of a run: its command file to the newest file of its folder."""
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return command.stat().st_mtime, max(stamps)


def span_of_command(command):
    """A command fault writes its log beside other files of the fault; only its own log ends its time."""
    log = command.with_suffix("")
    if not log.is_file():
        raise CostError(f"{command} has no log beside it")
    return command.stat().st_mtime, log.stat().st_mtime


def spans(report):
    """(bench, start, stop) of every simulation run of one report folder."""
    found = []
    for bench, folder, command in runs(report):
        start, stop = span_of_command(command) if bench.startswith("faults/") else span(folder, command)
        found.append((bench, start, stop))
    return found


def minutes_by_bench(reports):
    totals = defaultdict(float)
    count = 0
    for report in reports:
        for bench, start, stop in spans(report):
            totals[f"{Path(report).name}:{bench}"] += (stop - start) / 60
            count += 1
    if not count:
        raise CostError("no simulation run was found in " + ", ".join(str(report) for report in reports))
    return dict(totals)


# TWO-CORE PROJECTION
def covered_seconds(intervals):
    """Length of the union of (start, stop) intervals."""
    total, end = 0.0, None
    for start, stop in sorted(intervals):
        if end is None or start > end:
            total += stop - start
            end = stop
        elif stop > end:
            total += stop - end
            end = stop
    return total


def idle_seconds(report, wall):
    """Seconds of a sign-off's wall time in which none of its simulations ran (checks, copies, reports)."""
    if wall < 0:
        raise CostError(f"the wall time of {report} is negative")
    busy = covered_seconds([(start, stop) for _, start, stop in spans(report)])
    if busy > wall * 1.01 + 1:
        raise CostError(f"the simulations of {report} span {busy:.0f} s, more than its wall time of {wall:.0f} s")
    return max(0.0, wall - busy)


def projection(core_minutes, serial_seconds, idle):
    """Minutes on two cores: the simulations shared by both, then every step that runs on one."""
    if serial_seconds < 0:
        raise CostError("the serial steps take a negative time")
    return core_minutes / 2 + (serial_seconds + sum(idle.values())) / 60


def wall_argument(text):
    folder, separator, value = text.rpartition("=")
    if not separator or not folder:
        raise argparse.ArgumentTypeError(f"'{text}' is not FOLDER=SECONDS")
    try:
        return folder, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{value}' of {folder} is not a number of seconds") from None


def main(arguments):
    parser = argparse.ArgumentParser(prog="core_minutes")
    parser.add_argument("reports", nargs="+")
    parser.add_argument("--serial", type=float, help="seconds of the steps outside the sign-offs")
    parser.add_argument("--wall", type=wall_argument, action="append", default=[],
                        help="wall time of one sign-off, FOLDER=SECONDS")
    options = parser.parse_args(arguments)
    totals = minutes_by_bench(options.reports)
    width = max(len(name) for name in totals)
    for name in sorted(totals):
        print(f"{name:<{width}}  {totals[name]:7.1f} core-minutes")
    total = sum(totals.values())
    print(f"{'total':<{width}}  {total:7.1f} core-minutes")
    if options.serial is None and not options.wall:
        return
    walls = dict(options.wall)
    missing = [report for report in options.reports if report not in walls]
    if options.serial is None or missing or set(walls) - set(options.reports):
        raise CostError("a projection needs --serial and one --wall for every folder, and no other")
    idle = {report: idle_seconds(report, wall) for report, wall in walls.items()}
    minutes = projection(total, options.serial, idle)
    print(f"two cores: {total:.1f} / 2 + {options.serial / 60:.1f} outside the sign-offs + "
          f"{sum(idle.values()) / 60:.1f} in them between simulations = {minutes:.1f} minutes")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CostError as error:
        print(f"core_minutes: {error}")
        sys.exit(1)
