"""Wake-up time against the CLK period, from the real-number model in Icarus and from the edge count.

    python3 tools/wake_period.py --params NAME=MODEL_RUN --corner CORNER --search NAME=SEARCH_RUN
                                 --anchor NAME=WAKE_RUN

Writes doc/wake_period.json and doc/plots/wake_period.png. Each RUN is a signoff folder inside the project, given
by a path relative to its root, and each NAME names that run by its revision and date (for example
"CI run of 1a2b3c4, 2026-12-26"). MODEL_RUN holds the model bench at CORNER, whose figures are the model's
parameters; SEARCH_RUN holds search_time in spec/values.csv, of which the slowest corner is taken; WAKE_RUN holds
wake_time, the transistor wake bench's figure at 70 MHz, against which the model is held.
"""

import argparse
import csv
import json
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from easematch import model as model_bench  # noqa: E402

MODEL = ROOT / "rtl" / "model" / "easematch_model.sv"
SEQUENCER = ROOT / "rtl" / "wake_seq.sv"
BENCH = ROOT / "benches" / "analysis" / "wake_period_tb.sv"
OUT = ROOT / "doc" / "wake_period.json"
PLOT = ROOT / "doc" / "plots" / "wake_period.png"

LIMIT_NS = 80.0
# The wake-up time is held this far below the limit. It must cover the model's distance from the transistor wake
# bench at 70 MHz, which is checked.
MARGIN_NS = 4.0
HIGH_NS = 4.0  # shortest CLK high time of the pin table, the worst WAKE phase
WAKE_AFTER_FALL_NS = 0.5  # WAKE rises this long after a falling edge, as in the transistor wake bench
EDGES_TO_SEARCH = 4  # periods from the edge that takes WAKE to the first edge with READY high
PERIODS_NS = [10.0, 12.5, 14.286, 15.0, 15.5, 16.0, 16.5, 17.0, 20.0, 25.0, 33.3, 50.0, 100.0]
BISECTION_STEPS = 12
ANCHOR_MHZ = 70.0  # the transistor wake bench runs CLK at 70 MHz
ANCHOR_PERIOD_NS = 1e3 / ANCHOR_MHZ
REVISION = re.compile(r"\b[0-9a-f]{7,40}\b")
DATE = re.compile(r"\b\d{4}-\d{2}-\d{2}\b")


class WakePeriodError(RuntimeError):
    pass


# EDGE COUNT
def formula_ns(period, search, high=HIGH_NS):
    """WAKE just after a falling edge waits the rest of the low time, then four periods and the search."""
    if high < 4.0 or period - high < 4.0:
        raise WakePeriodError(f"a {period} ns period cannot have a {high} ns high time and a 4 ns low time")
    return (period - high - WAKE_AFTER_FALL_NS) + EDGES_TO_SEARCH * period + search


def formula_slowest_period(search, limit, high=HIGH_NS):
    return (limit + high + WAKE_AFTER_FALL_NS - search) / (EDGES_TO_SEARCH + 1)


# RUNS
def named_run(argument):
    """(name, folder relative to the project) from NAME=FOLDER; the name must give a revision and a date."""
    name, separator, folder = argument.rpartition("=")
    if not separator or not name.strip() or not folder.strip():
        raise WakePeriodError(f"{argument!r} is not NAME=FOLDER")
    if not REVISION.search(name) or not DATE.search(name):
        raise WakePeriodError(f"the run name {name!r} must give its revision and its date (YYYY-MM-DD)")
    path = Path(folder)
    if path.is_absolute():
        raise WakePeriodError(f"{folder} is an absolute path; give the run folder relative to the project")
    if not (ROOT / path).resolve().is_relative_to(ROOT):
        raise WakePeriodError(f"{folder} lies outside the project")
    if not (ROOT / path).is_dir():
        raise WakePeriodError(f"{folder} is not a folder of the project")
    return name.strip(), path


def model_parameters(folder, corner):
    """Plusargs of the model at a corner, from the figures that the model bench printed there."""
    run = ROOT / folder / "spec" / "model" / corner
    log, header = run / "command.log", run / "header.spice"
    if not log.is_file() or not header.is_file():
        raise WakePeriodError(f"{folder}/spec/model/{corner} holds no command.log and header.spice of the model bench")
    try:
        parameters = model_bench.logged_parameters(log.read_text())
    except model_bench.ModelError as error:
        raise WakePeriodError(str(error)) from None
    vdd = re.findall(r"(?m)^\.param vdd=([-+0-9.eE]+)\s*$", header.read_text())
    if len(vdd) != 1:
        raise WakePeriodError(f"the model bench's header gives the supply {len(vdd)} times")
    try:
        return model_bench.plusargs(parameters, vdd[0])
    except model_bench.ModelError as error:
        raise WakePeriodError(str(error)) from None


def row_figures(folder, row):
    """{corner: value} of one row in a signoff folder's spec/values.csv."""
    path = ROOT / folder / "spec" / "values.csv"
    if not path.is_file():
        raise WakePeriodError(f"{folder}/spec/values.csv is missing")
    figures = {}
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            if line.get("row") == row:
                try:
                    figures[line["where"].split()[0]] = float(line["value"])
                except (ValueError, KeyError, IndexError, AttributeError):
                    raise WakePeriodError(f"{folder}/spec/values.csv: cannot read {line}") from None
    if not figures:
        raise WakePeriodError(f"{folder}/spec/values.csv holds no {row}")
    return figures


def slowest_search(folder):
    """(corner, search time in ns) of the slowest corner of the search bench."""
    figures = row_figures(folder, "search_time")
    corner = max(figures, key=figures.get)
    return corner, figures[corner]


# MODEL
class Model:
    def __init__(self, folder, plusargs):
        self.plusargs = list(plusargs)
        if not self.plusargs:
            raise WakePeriodError("the model needs its parameters from a model bench run")
        for path in (MODEL, SEQUENCER, BENCH):
            if not path.is_file():
                raise WakePeriodError(f"{path.relative_to(ROOT)} is missing")
        if not shutil.which("iverilog") or not shutil.which("vvp"):
            raise WakePeriodError("iverilog and vvp are needed")
        self.binary = Path(folder) / "wake_period.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-o", str(self.binary), str(BENCH), str(MODEL), str(SEQUENCER)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise WakePeriodError(f"iverilog failed:\n{done.stdout}{done.stderr}")
        self.runs = 0

    def __call__(self, period, high):
        self.runs += 1
        done = subprocess.run(["vvp", "-n", str(self.binary), f"+period={period}", f"+high={high}", *self.plusargs],
                              capture_output=True, text=True, timeout=600)
        return parse_wake(done.stdout + done.stderr, done.returncode)


def parse_wake(text, code):
    found = re.findall(r"(?m)^wake_ns = ([-+0-9.eE]+)\s*$", text)
    if code != 0 or len(found) != 1 or "FATAL" in text.upper():
        raise WakePeriodError(f"the model bench failed (exit {code}):\n{text[-2000:]}")
    value = float(found[0])
    if not 0 < value < 1e5:
        raise WakePeriodError(f"the model bench printed an impossible wake-up time {value} ns")
    return value


def slowest_period(wake, low, high, limit, steps=BISECTION_STEPS):
    """Largest period that meets the limit, by bisection between a period that meets it and one that does not."""
    if wake(low) > limit:
        raise WakePeriodError(f"the wake-up time misses {limit} ns already at {low} ns")
    if wake(high) <= limit:
        raise WakePeriodError(f"the wake-up time meets {limit} ns even at {high} ns")
    for _ in range(steps):
        middle = (low + high) / 2
        if wake(middle) <= limit:
            low = middle
        else:
            high = middle
    return low


def check_anchor(model_ns, transistor_ns, slowest_ns):
    """The model must lie within the margin of the transistor wake bench at 70 MHz, and 70 MHz must hold with it."""
    if abs(model_ns - transistor_ns) > MARGIN_NS:
        raise WakePeriodError(f"the model gives {model_ns:.3f} ns at {ANCHOR_MHZ:g} MHz against {transistor_ns:.3f} ns "
                              f"from the transistors, more than the {MARGIN_NS} ns margin apart")
    if ANCHOR_PERIOD_NS > slowest_ns:
        raise WakePeriodError(f"{ANCHOR_MHZ:g} MHz is slower than the {1e3 / slowest_ns:.2f} MHz at which the "
                              f"wake-up time holds with margin")


def plot(points, slowest_ns, anchor_ns, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    periods = [point["period_ns"] for point in points]
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(periods, [point["formula_ns"] for point in points], label="edge count, 4 ns high time")
    axis.plot(periods, [point["model_ns"] for point in points], "o", markersize=4, label="model, 4 ns high time")
    axis.plot(periods, [point["model_half_ns"] for point in points], "x", markersize=4, label="model, 50 % duty")
    axis.plot([ANCHOR_PERIOD_NS], [anchor_ns], "s", color="black", markersize=5,
              label=f"transistor wake bench, {corner}")
    axis.axhline(LIMIT_NS, color="red", linewidth=0.8)
    axis.axhline(LIMIT_NS - MARGIN_NS, color="red", linestyle="--", linewidth=0.8)
    axis.axvline(slowest_ns, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("CLK period (ns)")
    axis.set_ylabel("wake-up time (ns)")
    axis.legend(fontsize=7)
    axis.set_title(f"Wake-up time; {LIMIT_NS - MARGIN_NS:g} ns holds up to {slowest_ns:.2f} ns "
                   f"({1e3 / slowest_ns:.1f} MHz), {corner}", fontsize=9)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=80)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True, help="NAME=FOLDER of the model bench's run")
    parser.add_argument("--corner", default="ss_cold", help="corner of the model's parameters")
    parser.add_argument("--search", required=True, help="NAME=FOLDER of a run with the search bench")
    parser.add_argument("--anchor", required=True, help="NAME=FOLDER of a run with the transistor wake bench")
    options = parser.parse_args(arguments)
    params_name, params_folder = named_run(options.params)
    search_name, search_folder = named_run(options.search)
    anchor_name, anchor_folder = named_run(options.anchor)
    plusargs = model_parameters(params_folder, options.corner)
    search_corner, search_ns = slowest_search(search_folder)
    anchor = row_figures(anchor_folder, "wake_time")
    if options.corner not in anchor:
        raise WakePeriodError(f"the wake run gives no wake_time at {options.corner}")

    points = [{"period_ns": period, "formula_ns": round(formula_ns(period, search_ns), 3)} for period in PERIODS_NS]
    with tempfile.TemporaryDirectory() as folder:
        model = Model(folder, plusargs)
        for point in points:
            point["model_ns"] = round(model(point["period_ns"], HIGH_NS), 3)
            point["model_half_ns"] = round(model(point["period_ns"], point["period_ns"] / 2), 3)
        slowest = slowest_period(lambda period: model(period, HIGH_NS), 10.0, 40.0, LIMIT_NS - MARGIN_NS)
        anchor_model = model(ANCHOR_PERIOD_NS, HIGH_NS)
        runs = model.runs
    check_anchor(anchor_model, anchor[options.corner], slowest)

    result = {
        "generated_by": "tools/wake_period.py",
        "limit_ns": LIMIT_NS, "margin_ns": MARGIN_NS, "high_ns": HIGH_NS, "wake_after_fall_ns": WAKE_AFTER_FALL_NS,
        "runs": {
            "model": {"name": params_name, "folder": params_folder.as_posix(), "corner": options.corner},
            "search": {"name": search_name, "folder": search_folder.as_posix(), "corner": search_corner,
                       "t_search_ns": search_ns},
            "wake": {"name": anchor_name, "folder": anchor_folder.as_posix()},
        },
        "points": points,
        "search_ns": search_ns,
        "anchor": {"clk_mhz": ANCHOR_MHZ, "period_ns": round(ANCHOR_PERIOD_NS, 3), "transistor_ns": anchor,
                   "model_ns": round(anchor_model, 3), "run": anchor_name},
        "slowest_from": (f"the model in Icarus at the {options.corner} parameters of the {params_name}, held "
                         f"{MARGIN_NS:g} ns under the limit, {BISECTION_STEPS} bisection steps ({runs} runs in all)"),
        "slowest_period_ns": round(slowest, 3),
        "slowest_mhz": round(1e3 / slowest, 2),
        "formula_slowest_period_ns": round(formula_slowest_period(search_ns, LIMIT_NS - MARGIN_NS), 3),
        "transistor_run_mhz": ANCHOR_MHZ,
    }
    OUT.write_text(json.dumps(result, indent=1) + "\n")
    plot(points, slowest, anchor[options.corner], options.corner)
    print(f"wake-up within {LIMIT_NS - MARGIN_NS:g} ns down to {1e3 / slowest:.2f} MHz; "
          f"the transistor wake bench ran at {ANCHOR_MHZ:g} MHz")


if __name__ == "__main__":
    try:
        main()
    except (WakePeriodError, subprocess.TimeoutExpired) as error:
        print(f"wake_period: {error}")
        sys.exit(1)
