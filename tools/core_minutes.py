"""Simulation core-minutes of a sign-off run, bench by bench, from the run folders that signoff leaves.

Every run is one ngspice thread (or one command running its decks one after another), so the time from its command
file to the last file it wrote is its core time, or more where the machine was oversubscribed.
"""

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


def seconds_of_command(command):
    """A command fault writes its log beside other files of the fault; only its own log ends its time."""
    log = command.with_suffix("")
    if not log.is_file():
        raise CostError(f"{command} has no log beside it")
    return log.stat().st_mtime - command.stat().st_mtime


def seconds(folder, command):
    """From the command file to the newest file of the run folder."""
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(stamps) - command.stat().st_mtime


def minutes_by_bench(reports):
    totals = defaultdict(float)
    count = 0
    for report in reports:
        for bench, folder, command in runs(report):
            spent = seconds_of_command(command) if bench.startswith("faults/") else seconds(folder, command)
            totals[f"{Path(report).name}:{bench}"] += spent / 60
            count += 1
    if not count:
        raise CostError("no simulation run was found in " + ", ".join(str(report) for report in reports))
    return dict(totals)


def main(reports):
    totals = minutes_by_bench(reports)
    width = max(len(name) for name in totals)
    for name in sorted(totals):
        print(f"{name:<{width}}  {totals[name]:7.1f} core-minutes")
    print(f"{'total':<{width}}  {sum(totals.values()):7.1f} core-minutes")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CostError as error:
        print(f"core_minutes: {error}")
        sys.exit(1)
