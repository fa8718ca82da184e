"""Gather the timing bench's corners into doc/timing.json.

    python3 tools/timing_report.py [--revision REV] COMMAND RUN_FOLDER...

Each corner names the revision that it ran on; --revision names it for runs that did not record one.
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "timing.json"
ORDER = ["ss_cold", "tt", "ff_hot", "sf_cold", "fs_hot"]
NEEDED = ["corner", "date", "runs", "steps", "resolution_ns", "simulation_s", "clk_match_rise_min_ns",
          "clk_match_rise_max_ns", "clk_match_fall_min_ns", "clk_match_fall_max_ns"] + [
    f"{kind}_{bus}_ns" for kind in ("setup", "hold") for bus in ("se", "we", "key", "addr", "wdata", "wcare")]


class TimingReportError(RuntimeError):
    pass


def corners(*folders):
    found = []
    for folder in folders:
        here = sorted(Path(folder).glob("spec/timing/*/timing.json"))
        if not here:
            raise TimingReportError(f"{folder} holds no spec/timing/CORNER/timing.json")
        found += here
    result = []
    for path in found:
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise TimingReportError(f"{path}: {error}") from None
        missing = [key for key in NEEDED if key not in data]
        if missing:
            raise TimingReportError(f"{path} lacks {', '.join(missing)}")
        if any(other["corner"] == data["corner"] for other in result):
            raise TimingReportError(f"{data['corner']} is given twice")
        result.append(data)
    return sorted(result, key=lambda data: ORDER.index(data["corner"]) if data["corner"] in ORDER else len(ORDER))


def main(arguments):
    given = None
    if arguments[:1] == ["--revision"]:
        if len(arguments) < 2:
            raise TimingReportError("--revision needs a value")
        given, arguments = arguments[1], arguments[2:]
    if len(arguments) < 2:
        raise TimingReportError("usage: tools/timing_report.py [--revision REV] COMMAND RUN_FOLDER...")
    command, folders = arguments[0], arguments[1:]
    found = corners(*folders)
    for data in found:
        if "revision" not in data:
            if not given:
                raise TimingReportError(f"the {data['corner']} run names no revision; give --revision")
            data["revision"] = given
    revisions = sorted({data["revision"] for data in found})
    report = {"generated_by": "tools/timing_report.py", "command": command, "folders": folders,
              "revision": ", ".join(revisions), "corners": found}
    OUT.write_text(json.dumps(report, indent=1) + "\n")
    for data in report["corners"]:
        print(f"{data['corner']}: hold up to {max(data[key] for key in NEEDED if key.startswith('hold_')):.3f} ns, "
              f"CLK to MATCH {data['clk_match_rise_min_ns']:.3f} to {data['clk_match_fall_max_ns']:.3f} ns")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TimingReportError as error:
        print(f"timing_report: {error}")
        sys.exit(1)
