"""Gather the timing bench's corners into doc/timing.json.

    python3 tools/timing_report.py COMMAND RUN_FOLDER...

The runs must come from the commit that is checked out, with no change to a tracked file, so that the figures
name a revision that can be checked out again.
"""

import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "timing.json"
ORDER = ["ss_cold", "tt", "ff_hot", "sf_cold", "fs_hot"]
NEEDED = ["corner", "date", "revision", "runs", "steps", "resolution_ns", "simulation_s", "clk_match_rise_min_ns",
          "clk_match_rise_max_ns", "clk_match_fall_min_ns", "clk_match_fall_max_ns"] + [
    f"{kind}_{bus}_ns" for kind in ("setup", "hold") for bus in ("se", "we", "key", "addr", "wdata", "wcare")]
ABSOLUTE = re.compile(r"(?:^|[\s(`'\"=,:;\[])(/[\w.-]+(?:/[\w.-]*)*)")


class TimingReportError(RuntimeError):
    pass


def absolute_path(text):
    """The first absolute path in the text, or None."""
    found = ABSOLUTE.search(text)
    return found[1] if found else None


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


# REVISION
def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise TimingReportError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout


def checked_out():
    """The commit checked out, refused where a tracked file other than the report itself has changed."""
    report = OUT.relative_to(ROOT).as_posix()
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if line[3:] != report]
    if changed:
        raise TimingReportError(f"the tree has uncommitted changes ({', '.join(changed[:5])}); commit them and "
                                "rerun the timing bench")
    return git("rev-parse", "HEAD").strip()


def check_revisions(found, commit):
    for data in found:
        revision = str(data["revision"])
        if not re.fullmatch(r"[0-9a-f]{7,40}", revision) or not commit.startswith(revision):
            raise TimingReportError(f"the {data['corner']} run was made on '{revision}', not on the commit "
                                    f"checked out, {commit[:7]}")


def main(arguments):
    if len(arguments) < 2:
        raise TimingReportError("usage: tools/timing_report.py COMMAND RUN_FOLDER...")
    command, folders = arguments[0], arguments[1:]
    for text in [command] + folders:
        if absolute_path(text):
            raise TimingReportError(f"'{text}' holds the absolute path {absolute_path(text)}; give paths inside "
                                    "the project, relative to its root")
    found = corners(*(ROOT / folder for folder in folders))
    commit = checked_out()
    check_revisions(found, commit)
    report = {"generated_by": "tools/timing_report.py", "command": command, "folders": folders,
              "revision": commit[:7], "corners": found}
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
