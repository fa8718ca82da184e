#!/usr/bin/env python3
"""Block benches at the crossings of the specification's ranges, and the table of their results."""

import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from easematch import margin, waves  # noqa: E402

CONFIG = Path("signoff/crossings/easematch.toml")
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")
NOTES = Path("doc/crossings_notes.toml")
JOBS = 2  # runs at a time; -j sets it
SEARCH_CROSSINGS = 2


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str  # corner of the configuration that gives process, res and cap
    temp: float
    vdd: float
    why: str


@dataclass(frozen=True)
class Bench:
    name: str
    samples: int | None = None


# CROSSINGS
CROSSINGS = [
    Crossing("ss_m40c_1v62", "ss_cold", -40, 1.62, "slow and cold at the low supply"),
    Crossing("ff_85c_1v62", "ff_hot", 85, 1.62, "fast and hot at the low supply"),
    Crossing("ss_85c_1v62", "ss_cold", 85, 1.62, "slow and hot at the low supply"),
    Crossing("ff_m40c_1v98", "ff_hot", -40, 1.98, "fast and cold at the high supply"),
    Crossing("sf_85c_1v62", "sf_cold", 85, 1.62,
             "slow NMOS against fast PMOS, hot, at the low supply where the read stacks are weakest"),
    Crossing("fs_m40c_1v62", "fs_hot", -40, 1.62,
             "fast NMOS against slow PMOS, cold, at the low supply where the header and precharge are weakest"),
    Crossing("ff_cap_high", "ff_hot_cap_high", 85, 1.98, "MIM and resistors high against fast transistors"),
    Crossing("ss_cap_low", "ss_cold_cap_low", -40, 1.62, "MIM and resistors low against slow transistors"),
]

# Shortest first, so the long runs come last.
BENCHES = [Bench("sleep"), Bench("mlmargin", 30), Bench("wake"), Bench("retention", 10)]
SEARCH = Bench("search")


class CrossingError(RuntimeError):
    pass


# RUNS
def out_folder(crossing, bench):
    return OUT / crossing.name / bench.name


def command(crossing, bench):
    words = ["signoff", "sim", str(CONFIG), bench.name, "--corner", crossing.corner,
             "--at", f"temp={crossing.temp:g}", "--at", f"vdd={crossing.vdd:g}", "-j", "1",
             "--out", str(out_folder(crossing, bench))]
    if bench.samples is not None:
        words += ["--samples", str(bench.samples)]
    return words


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True, check=True)
    return head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def run_one(crossing, bench):
    folder = OUT / crossing.name
    folder.mkdir(parents=True, exist_ok=True)
    started = datetime.datetime.now(datetime.timezone.utc)
    with open(folder / f"{bench.name}.log", "w") as log:
        done = subprocess.run(command(crossing, bench), stdout=log, stderr=subprocess.STDOUT)
    finished = datetime.datetime.now(datetime.timezone.utc)
    record = {"command": " ".join(command(crossing, bench)), "exit": done.returncode,
              "started": started.isoformat(timespec="seconds"), "finished": finished.isoformat(timespec="seconds"),
              "seconds": round((finished - started).total_seconds())}
    (folder / f"{bench.name}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{crossing.name} {bench.name}: exit {done.returncode}, {record['seconds']} s", flush=True)


def run_all(jobs=JOBS):
    OUT.mkdir(parents=True, exist_ok=True)
    for old in OUT.glob("*/*.json"):
        old.unlink()
    (OUT / "revision.txt").write_text(revision() + "\n")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        queued = {(bench.name, crossing.name): pool.submit(run_one, crossing, bench)
                  for bench in BENCHES for crossing in CROSSINGS}
        for crossing in CROSSINGS:
            queued[("mlmargin", crossing.name)].result()

        # The search bench goes to the slowest crossings by the strobe of the match-line bench.
        try:
            chosen = search_crossings()
        except CrossingError as error:
            print(f"search: no crossing chosen: {error}", flush=True)
            chosen = []
        for crossing in chosen:
            queued[("search", crossing.name)] = pool.submit(run_one, crossing, SEARCH)
        for job in queued.values():
            job.result()


# SEARCH CROSSINGS
def sample_strobes(folder):
    """Strobe time of every sample of one match-line bench run, in seconds."""
    files = sorted(Path(folder).glob(f"spec/mlmargin/*/{margin.SEARCH_FILE}"))
    if not files:
        raise CrossingError(f"{folder} holds no {margin.SEARCH_FILE}")
    times = []
    for path in files:
        try:
            times.append(margin.strobe_time(waves.read(path)))
        except (margin.MarginError, waves.WaveError) as error:
            raise CrossingError(f"{path}: {error}") from None
    return np.array(times)


def slowest(strobes, count):
    """Names of the count crossings with the latest median strobe, latest first."""
    if len(strobes) < count:
        raise CrossingError(f"{count} crossings are asked for and {len(strobes)} have a strobe")
    names = list(strobes)
    medians = np.array([np.median(strobes[name]) for name in names])
    if not np.all(np.isfinite(medians)):
        raise CrossingError("a strobe time is not a number")
    order = np.argsort(-medians, kind="stable")
    return [names[index] for index in order[:count]]


def all_strobes():
    return {crossing.name: sample_strobes(out_folder(crossing, BENCHES[1])) for crossing in CROSSINGS}


def search_crossings():
    names = slowest(all_strobes(), SEARCH_CROSSINGS)
    return [crossing for crossing in CROSSINGS if crossing.name in names]


# LIMITS
def spec_rows(config):
    """The [[spec]] rows and [[goal]] entries of a configuration and everything that it includes."""
    rows, goals, seen = {}, [], set()
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise CrossingError(f"{path} is missing")
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        includes = data.get("include", [])
        pending += [Path(name) for name in ([includes] if isinstance(includes, str) else includes)]
        for row in data.get("spec", []):
            rows[row["name"]] = row
        goals += data.get("goal", [])
    return rows, goals


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        raise CrossingError(f"row {row['name']} has no bound")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


# RUN RESULTS
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf"
ROW_LINE = re.compile(r"^row (\w+), (met|missed|failed|not met|unmet)\b([^:]*): (.*)$")
FIGURE_LINE = re.compile(r"^(\w+) (\S+)((?: \w+=\S+)*)( mismatch)?: (.*)$")
PAIR = re.compile(rf"(\w+)=({NUM})(?:\.\.({NUM})\(sigma ({NUM})\))?(?:,|$)")
NUMBER = re.compile(rf"^({NUM})\b")


@dataclass
class Verdict:
    met: bool
    wording: str  # signoff's, such as "met on the schematic"
    value: float
    text: str


@dataclass
class Run:
    crossing: str
    bench: str
    state: str  # ran, failed or not run
    reason: str = ""
    rows: dict | None = None  # row name: Verdict
    figures: dict | None = None  # figure name: value, or least, greatest and sigma over the samples
    notes: list | None = None
    finished: str = ""
    seconds: int | None = None


def parse_log(text, bench):
    """Rows with signoff's verdict, the bench's figures by sample, and any other line the run printed."""
    rows, figures, notes = {}, {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Not a sign-off"):
            continue
        if line.startswith("row "):
            found = ROW_LINE.match(line)
            if not found:
                raise CrossingError(f"unread row line: {line}")
            value = NUMBER.match(found[4])
            if not value:
                raise CrossingError(f"row line without a figure: {line}")
            rows[found[1]] = Verdict(found[2] == "met", found[2] + found[3], float(value[1]), found[4])
            continue
        found = FIGURE_LINE.match(line)
        if found and found[1] == bench:
            pairs = PAIR.findall(found[5])
            if not pairs or len(pairs) != found[5].count("="):
                raise CrossingError(f"unread figure line: {line}")
            for name, value, greatest, sigma in pairs:
                if found[4] and not greatest:
                    raise CrossingError(f"a figure over samples without its range: {line}")
                figures[name] = (float(value), float(greatest), float(sigma)) if greatest else float(value)
            continue
        notes.append(line)
    return rows, figures, notes


CONDITIONS = re.compile(r"^\* run at (\w+), ([-+0-9.]+) V, ([-+0-9.]+) C(?:, res (\w+), cap (\w+))?")


HEADER_PROCESS = re.compile(r"^\.include \S*/corners/(\w+)\.spice$", re.M)
HEADER_TEMP = re.compile(r"^\.temp ([-+0-9.eE]+)$", re.M)
HEADER_VDD = re.compile(r"^\.param vdd=([-+0-9.eE]+)$", re.M)
HEADER_RESCAP = re.compile(r"^\.include \S*/rescap/res_([a-z]+)__cap_([a-z]+)\.spice$", re.M)


def header_conditions(text, path):
    """Conditions of the header that signoff writes for a command bench (header.spice): the kit's corner, res and
    cap includes, .temp and the supply parameter, each exactly once."""
    found = []
    for pattern in (HEADER_PROCESS, HEADER_VDD, HEADER_TEMP, HEADER_RESCAP):
        matches = pattern.findall(text)
        if len(matches) != 1:
            raise CrossingError(f"{path} names {len(matches)} values where one is wanted ({pattern.pattern})")
        found.append(matches[0])
    process, vdd, temp, (res, cap) = found
    return process, float(vdd), float(temp), res, cap


def run_conditions(folder):
    """Process, supply, temperature, res and cap of every simulation in a run folder, from the decks' first line,
    or for a command bench from the header that signoff wrote for it."""
    found = set()
    for deck in sorted(Path(folder).glob("spec/*/*/*.sp*")):
        text = deck.read_text(errors="replace")
        match = CONDITIONS.match(text.split("\n", 1)[0])
        if match:
            found.add((match[1], float(match[2]), float(match[3]), match[4] or "typical", match[5] or "typical"))
        elif deck.name == "header.spice":
            found.add(header_conditions(text, deck))
    if not found:
        raise CrossingError(f"no deck in {folder} says where it ran")
    return found


def check_conditions(crossing, corner, folder):
    """The run must have been made at the crossing and nowhere else."""
    wanted = (corner["process"], float(crossing.vdd), float(crossing.temp), corner.get("res", "typical"),
              corner.get("cap", "typical"))
    found = run_conditions(folder)
    if found != {wanted}:
        raise CrossingError(f"{folder} ran at {sorted(found)}, not at {wanted}")


def post_remarks(folder, bench):
    """Lines other than figures that a bench's measurement printed, such as a fault it found, once each."""
    remarks = []
    for log in sorted(Path(folder).glob("spec/*/*/post.log")):
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith(f"{bench}: ") and line not in remarks:
                remarks.append(line.strip())
    return remarks


def read_run(crossing, bench):
    folder = OUT / crossing.name
    record_path, log_path = folder / f"{bench.name}.json", folder / f"{bench.name}.log"
    if not record_path.is_file():
        if log_path.is_file():
            return Run(crossing.name, bench.name, "not run", "the run had not finished when this table was written")
        return Run(crossing.name, bench.name, "not run", "no run was made")
    record = json.loads(record_path.read_text())
    for key in ("exit", "finished", "seconds"):
        if key not in record:
            raise CrossingError(f"{record_path} has no {key}")
    if not log_path.is_file():
        raise CrossingError(f"{log_path} is missing although {record_path} records a run")
    rows, figures, notes = parse_log(log_path.read_text(errors="replace"), bench.name)
    notes += post_remarks(out_folder(crossing, bench), bench.name)
    run = Run(crossing.name, bench.name, "ran", rows=rows, figures=figures, notes=notes,
              finished=record["finished"][:10], seconds=record["seconds"])
    if record["exit"] != 0 and not rows:
        run.state = "failed"
        run.reason = f"signoff exited {record['exit']}: " + ("; ".join(notes[-3:]) or "no message")
    elif not rows:
        raise CrossingError(f"{log_path} judged no row although signoff exited 0")
    return run



# GOALS
def goal_values(rows, goals, verdicts):
    """Goals of the form spec.A - k * spec.B, from the figures that signoff gave for both rows."""
    found = []
    for goal in goals:
        match = re.fullmatch(r"\s*spec\.(\w+)\s*-\s*([0-9.]+)\s*\*\s*spec\.(\w+)\s*", goal.get("value", ""))
        if not match or match[1] not in verdicts or match[3] not in verdicts:
            continue
        value = verdicts[match[1]].value - float(match[2]) * verdicts[match[3]].value
        found.append((goal, float(value), goal_met(goal, value)))
    return found


def goal_met(goal, value):
    if "min" not in goal and "max" not in goal:
        raise CrossingError(f"goal {goal['figure']} has no bound")
    return goal.get("min", -np.inf) <= value <= goal.get("max", np.inf)


# TABLE
def same_case(first, second):
    """Rows that judge one figure by one bound, such as a row stated at two corners."""
    keys = ("figure", "statistic", "min", "max", "stretch")
    return all(first.get(key) == second.get(key) for key in keys)


def distinct_rows(names, rows):
    kept = []
    for name in names:
        if name not in rows:
            raise CrossingError(f"signoff judged row {name}, which the configuration does not hold")
        if not any(same_case(rows[name], rows[other]) for other in kept):
            kept.append(name)
    return kept


def run_line(run, rows, goals):
    """Figures against limits, and the result, of one run."""
    if run.state != "ran":
        return "", f"did not run: {run.reason}"
    parts, missed, stretch_missed = [], [], []
    for name in distinct_rows(list(run.rows), rows):
        row, verdict = rows[name], run.rows[name]
        label = name + (" (stretch)" if row.get("stretch") and "stretch" not in name else "")
        parts.append(f"{label} {verdict.value:.4g} {row.get('unit', '')} ({bound(row)})".replace("  ", " "))
        if not verdict.met:
            (stretch_missed if row.get("stretch") else missed).append(name)
    for goal, value, met in goal_values(rows, goals, run.rows):
        limit = " and ".join(f"at {word} {goal[key]:g}" for key, word in (("min", "least"), ("max", "most"))
                             if key in goal)
        parts.append(f"{goal['figure']} {value:.4g} ({limit})")
        if not met:
            missed.append(goal["figure"])
    result = "missed: " + ", ".join(missed) if missed else "met"
    if stretch_missed:
        result += "; stretch missed: " + ", ".join(stretch_missed)
    return "<br>".join(parts), result


def figure_summary(figures):
    """Each printed figure, or its range and sigma over the samples."""
    parts = []
    for name, value in figures.items():
        if isinstance(value, tuple):
            parts.append(f"{name} {value[0]:.4g} to {value[1]:.4g} (sigma {value[2]:.3g})")
        else:
            parts.append(f"{name} {value:.4g}")
    return ", ".join(parts)


def corner_table(config):
    corners, seen, pending = {}, set(), [Path(config)]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        includes = data.get("include", [])
        pending += [Path(name) for name in ([includes] if isinstance(includes, str) else includes)]
        corners.update({corner["name"]: corner for corner in data.get("corner", [])})
    return corners


def read_notes(path):
    if not Path(path).is_file():
        return []
    with open(path, "rb") as stream:
        notes = tomllib.load(stream).get("note", [])
    for note in notes:
        for key in ("crossing", "bench", "revision", "text"):
            if key not in note:
                raise CrossingError(f"a note in {path} has no {key}")
    return notes


def cell(text):
    return str(text).replace("|", "/").replace("\n", " ")


def write_doc():
    rows, goals = spec_rows(CONFIG)
    corners = corner_table(CONFIG)
    revision_file = OUT / "revision.txt"
    if not revision_file.is_file():
        raise CrossingError(f"{revision_file} is missing, so the runs have no revision; run the target again")
    simulated = revision_file.read_text().strip()
    benches = BENCHES + [SEARCH]
    runs = {(crossing.name, bench.name): read_run(crossing, bench) for crossing in CROSSINGS for bench in benches}
    for crossing in CROSSINGS:
        if crossing.corner not in corners:
            raise CrossingError(f"corner {crossing.corner} is not in {CONFIG}")
        for bench in benches:
            if runs[(crossing.name, bench.name)].state == "ran":
                check_conditions(crossing, corners[crossing.corner], out_folder(crossing, bench))
    try:
        strobes = all_strobes()
        chosen = slowest(strobes, SEARCH_CROSSINGS)
    except CrossingError as error:
        strobes, chosen = {}, []
        strobe_error = str(error)

    lines = [
        "# Crossings of the specification's ranges",
        "",
        "This file is generated by tools/crossings.py (`make crossings`) from the runs in build/crossings/. "
        "Edit the generator, or the notes in doc/crossings_notes.toml, and not this file.",
        "",
        "The corners of the sign-off configuration pair each process with one end of the temperature range and of "
        "the supply. Before the corners count as closed, we run every block's shortest bench once at the other "
        "crossings that the specification's ranges allow. The runs use `signoff sim` on signoff/crossings/easematch.toml, "
        "which includes the sign-off configuration and adds two corners for the MIM decoupling. It lies outside "
        "the configurations that CI runs, so it adds no CI time. Each limit is the row of the sign-off "
        "configuration, and each result is the verdict that signoff printed for that row. The array's words "
        "are the drawn word, extracted with its wiring capacitance; the other blocks are schematics with "
        "estimated wire loads.",
        "",
        f"Simulated revision: {simulated}.",
        "",
        "## Crossings",
        "",
        "The MIM capacitance (VDDP decoupling in power_header) and the kit resistors follow the corner's res and "
        "cap settings, which select the kit's parameters_cap_* and rescap files. The estimated wire loads and the "
        "extracted wiring capacitance are plain capacitors and do not move.",
        "",
        "| Crossing | Process | Temperature (C) | Supply (V) | Resistors and MIM | Corner | Why |",
        "|---|---|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        corner = corners[crossing.corner]
        rescap = f"{corner.get('res', 'typical')} / {corner.get('cap', 'typical')}"
        lines.append(f"| {crossing.name} | {corner['process']} | {crossing.temp:g} | {crossing.vdd:g} | {rescap} "
                     f"| {crossing.corner} | {crossing.why} |")

    lines += [
        "",
        "## Results",
        "",
        "A figure of a bench with samples is its worst sample, as signoff judged it. The retention goal is the "
        "mean less four sigma of the same samples. Run dates are UTC.",
        "",
        "| Crossing | Bench | Figures against limits | Result | Run |",
        "|---|---|---|---|---|",
    ]
    for bench in benches:
        for crossing in CROSSINGS:
            run = runs[(crossing.name, bench.name)]
            if bench is SEARCH and run.state == "not run" and crossing.name not in chosen:
                continue
            figures, result = run_line(run, rows, goals)
            when = f"{run.finished}, {run.seconds / 60:.0f} min" if run.state != "not run" else ""
            samples = f" ({bench.samples} samples)" if bench.samples else ""
            lines.append(f"| {crossing.name} | {bench.name}{samples} | {cell(figures)} | {cell(result)} | {when} |")

    lines += ["", "## Search crossings", ""]
    if strobes:
        lines += [
            "The search bench takes 15 to 25 minutes a run, so it runs at the two crossings with the latest flag "
            "strobe in the match-line bench. The strobe comes from the replica word and sets the sampling instant "
            "of every flag, and the clock edge is at the same time in every run of that bench.",
            "",
            "| Crossing | Strobe, median of the samples (ns) | Samples | Search run |",
            "|---|---|---|---|",
        ]
        for crossing in CROSSINGS:
            times = strobes[crossing.name] * 1e9
            lines.append(f"| {crossing.name} | {np.median(times):.3f} | {len(times)} "
                         f"| {'yes' if crossing.name in chosen else 'no'} |")
    else:
        lines.append(f"No search crossing could be chosen: {strobe_error}.")

    lines += ["", "## Printed figures", "",
              "Every figure that the benches printed, with its range and sigma where there are samples.", "",
              "| Crossing | Bench | Figures |", "|---|---|---|"]
    for bench in benches:
        for crossing in CROSSINGS:
            run = runs[(crossing.name, bench.name)]
            if run.state == "ran":
                lines.append(f"| {crossing.name} | {bench.name} | {cell(figure_summary(run.figures))} |")

    remarks = [(key, text) for key, run in runs.items() for text in (run.notes or [])
               if run.state == "ran" and text.split(":")[0] == key[1]]
    if remarks:
        lines += ["", "## Faults printed by the benches", "", "| Crossing | Bench | Printed |", "|---|---|---|"]
        for (crossing, bench), text in remarks:
            lines.append(f"| {crossing} | {bench} | {cell(text)} |")

    notes = read_notes(NOTES)
    if notes:
        lines += ["", "## Findings", ""]
        for note in notes:
            heading = f"**{note['crossing']}, {note['bench']}.**"
            if note["revision"] != simulated.split()[0]:
                heading += f" Written from the runs of revision {note['revision']} and not checked on these."
            lines += [f"{heading} {note['text'].strip()}", ""]
        lines.pop()

    DOC.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["run", "report"])
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="runs at a time, one thread each")
    args = parser.parse_args()
    step = args.step
    if args.jobs < 1:
        parser.error("-j needs at least one run at a time")
    os.chdir(ROOT)
    try:
        if step == "run":
            run_all(args.jobs)
        else:
            write_doc()
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
