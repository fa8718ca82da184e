"""Wake-up time against the CLK period, from the real-number model in Icarus and from the edge count.

    python3 tools/wake_period.py [--params MODEL_RUN_FOLDER --corner CORNER] [--anchor WAKE_RUN_FOLDER]
                                 [--formula-only]

Writes doc/wake_period.json and doc/plots/wake_period.png. MODEL_RUN_FOLDER is a signoff folder of the model
bench, whose log at CORNER gives the model's parameters; without it the model runs at its typical-corner
defaults. WAKE_RUN_FOLDER is a signoff folder whose spec/values.csv holds wake_time, the transistor wake bench's
figure at 70 MHz, which the model is held against.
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
MODEL = ROOT / "rtl" / "model" / "easematch_model.sv"
SEQUENCER = ROOT / "rtl" / "wake_seq.sv"
BENCH = ROOT / "benches" / "analysis" / "wake_period_tb.sv"
OUT = ROOT / "doc" / "wake_period.json"
PLOT = ROOT / "doc" / "plots" / "wake_period.png"

LIMIT_NS = 80.0
HIGH_NS = 4.0  # shortest CLK high time of the pin table, the worst WAKE phase
EDGES_TO_SEARCH = 4  # periods from the edge that takes WAKE to the first edge with READY high
# Search time at ss_cold, the worst corner, from the search bench of the CI run of f79ba0e.
SEARCH_NS = 2.45
PERIODS_NS = [10.0, 12.5, 14.286, 15.0, 16.0, 16.5, 17.0, 17.5, 20.0, 25.0, 33.3, 50.0, 100.0]
BISECTION_STEPS = 12
ANCHOR_PERIOD_NS = 1e3 / 70  # the wake bench runs CLK at 70 MHz


class WakePeriodError(RuntimeError):
    pass


def formula_ns(period, high=HIGH_NS, search=SEARCH_NS):
    """WAKE just after a falling edge waits the low time, then four periods and the search."""
    if high < 4.0 or period - high < 4.0:
        raise WakePeriodError(f"a {period} ns period cannot have a {high} ns high time and a 4 ns low time")
    return (period - high) + EDGES_TO_SEARCH * period + search


def formula_slowest_period(high=HIGH_NS, search=SEARCH_NS, limit=LIMIT_NS):
    return (limit + high - search) / (EDGES_TO_SEARCH + 1)


PARAMETERS = ("i_weak", "g_weak", "i_strong", "g_strong", "i_hold", "g_hold", "c_vddp", "i_stack", "i_keeper",
              "i_precharge", "c_ml", "v_trip", "t_clk_ev", "t_sl", "t_strobe", "t_flag_rise", "t_flag_fall")
UNITS = {"ua": 1e-6, "ms": 1e-3, "ff": 1e-15, "ns": 1e-9, "v": 1.0}


def model_parameters(folder, corner):
    """Plusargs of the model at a corner, from the figures that the model bench printed there."""
    run = Path(folder) / "spec" / "model" / corner
    log, header = run / "command.log", run / "header.spice"
    if not log.is_file() or not header.is_file():
        raise WakePeriodError(f"{run} holds no command.log and header.spice of the model bench")
    figures = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text()))
    plusargs = []
    for name in PARAMETERS:
        found = [key for key in figures if key.rsplit("_", 1)[0] == name and key.rsplit("_", 1)[1] in UNITS]
        if len(found) != 1:
            raise WakePeriodError(f"{log} gives {name} {len(found)} times; once is expected")
        value = float(figures[found[0]]) * UNITS[found[0].rsplit("_", 1)[1]]
        plusargs.append(f"+{name}={value:.6g}")
    vdd = re.findall(r"(?m)^\.param vdd=([-+0-9.eE]+)\s*$", header.read_text())
    if len(vdd) != 1:
        raise WakePeriodError(f"{header} gives the supply {len(vdd)} times")
    return [f"+vdd={float(vdd[0]):.6g}"] + plusargs


class Model:
    def __init__(self, folder, plusargs=()):
        self.plusargs = list(plusargs)
        for path in (MODEL, SEQUENCER, BENCH):
            if not path.is_file():
                raise WakePeriodError(f"{path} is missing")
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


def slowest_period(wake, low, high, steps=BISECTION_STEPS):
    """Largest period that meets the limit, by bisection between a period that meets it and one that does not."""
    if wake(low) > LIMIT_NS:
        raise WakePeriodError(f"the wake-up time misses {LIMIT_NS} ns already at {low} ns")
    if wake(high) <= LIMIT_NS:
        raise WakePeriodError(f"the wake-up time meets {LIMIT_NS} ns even at {high} ns")
    for _ in range(steps):
        middle = (low + high) / 2
        if wake(middle) <= LIMIT_NS:
            low = middle
        else:
            high = middle
    return low


def anchor_figure(folder):
    """The transistor wake bench's wake_time at each corner of the run."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise WakePeriodError(f"{path} is missing")
    figures = {}
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            if line.get("row") == "wake_time":
                try:
                    figures[line["where"].split()[0]] = float(line["value"])
                except (ValueError, KeyError, IndexError):
                    raise WakePeriodError(f"{path}: cannot read {line}") from None
    if not figures:
        raise WakePeriodError(f"{path} holds no wake_time")
    return figures


def plot(points, slowest_ns, anchor):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    periods = [point["period_ns"] for point in points]
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(periods, [point["formula_ns"] for point in points], label="edge count, 4 ns high time")
    model = [(point["period_ns"], point["model_ns"]) for point in points if point.get("model_ns") is not None]
    if model:
        axis.plot(*zip(*model), "o", markersize=4, label="model, 4 ns high time")
    half = [(point["period_ns"], point["model_half_ns"]) for point in points if point.get("model_half_ns") is not None]
    if half:
        axis.plot(*zip(*half), "x", markersize=4, label="model, 50 % duty")
    if anchor:
        corner = "tt" if "tt" in anchor else max(anchor, key=anchor.get)
        axis.plot([ANCHOR_PERIOD_NS], [anchor[corner]], "s", color="black", markersize=5,
                  label=f"transistor wake bench, {corner}")
    axis.axhline(LIMIT_NS, color="red", linewidth=0.8)
    axis.axvline(slowest_ns, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("CLK period (ns)")
    axis.set_ylabel("wake-up time (ns)")
    axis.legend(fontsize=7)
    axis.set_title(f"Wake-up time; 80 ns holds up to {slowest_ns:.2f} ns ({1e3 / slowest_ns:.1f} MHz)", fontsize=9)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--anchor", help="signoff folder with the transistor wake bench's wake_time")
    parser.add_argument("--formula-only", action="store_true", help="leave the model out")
    parser.add_argument("--params", help="signoff folder of the model bench")
    parser.add_argument("--corner", default="ss_cold", help="corner of the model's parameters")
    options = parser.parse_args()
    anchor = anchor_figure(options.anchor) if options.anchor else {}
    plusargs = model_parameters(options.params, options.corner) if options.params else []
    parameters = (f"the model bench's {options.corner} parameters ({options.params})" if options.params
                  else "its typical-corner defaults")

    points = [{"period_ns": period, "formula_ns": round(formula_ns(period), 3)} for period in PERIODS_NS]
    result = {"generated_by": "tools/wake_period.py", "limit_ns": LIMIT_NS, "high_ns": HIGH_NS,
              "search_ns": SEARCH_NS, "points": points,
              "anchor": {"period_ns": round(ANCHOR_PERIOD_NS, 3), "transistor_ns": anchor,
                         "run": options.anchor or ""}}
    if options.formula_only:
        slowest = formula_slowest_period()
        result["slowest_from"] = "the edge count (the model was left out)"
    else:
        with tempfile.TemporaryDirectory() as folder:
            model = Model(folder, plusargs)
            for point in points:
                point["model_ns"] = round(model(point["period_ns"], HIGH_NS), 3)
                point["model_half_ns"] = round(model(point["period_ns"], point["period_ns"] / 2), 3)
            slowest = slowest_period(lambda period: model(period, HIGH_NS), 10.0, 40.0)
            result["anchor"]["model_ns"] = round(model(ANCHOR_PERIOD_NS, HIGH_NS), 3)
            result["slowest_from"] = (f"the model in Icarus at {parameters}, "
                                      f"{BISECTION_STEPS} bisection steps ({model.runs} runs in all)")
            result["model_parameters"] = parameters
    result["slowest_mhz"] = round(1e3 / slowest, 2)
    result["slowest_period_ns"] = round(slowest, 3)
    result["formula_slowest_period_ns"] = round(formula_slowest_period(), 3)
    OUT.write_text(json.dumps(result, indent=1) + "\n")
    plot(points, slowest, anchor)
    print(f"slowest CLK meeting {LIMIT_NS} ns: {1e3 / slowest:.2f} MHz ({result['slowest_from']})")


if __name__ == "__main__":
    try:
        main()
    except (WakePeriodError, subprocess.TimeoutExpired) as error:
        print(f"wake_period: {error}")
        sys.exit(1)
