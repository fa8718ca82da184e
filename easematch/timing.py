"""Setup and hold of the input pins against the rising CLK edge, and CLK to MATCH, by bisection.

Run as a command bench: python3 -m easematch.timing [--steps N]. Every bus is bisected in the same runs, each
at its own offset, and the runs of one kind (setup or hold) share one reference run with every offset wide.
"""

import argparse
import json
import os
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from . import waves
from .retention import RetentionError, deck_text, drawn, run_deck, storage

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "analysis" / "timing.sp"

NS = 1e-9
PERIOD = 10 * NS
EDGES = [10 * NS + k * PERIOD for k in range(5)]  # E0 warm-up search, then E1 to E4
RAMP = 0.1 * NS  # source edges, ahead of the bench buffers
RELEASE = 3 * NS  # CLAMP falls and READY rises, CLK low
STOP = EDGES[-1] + PERIOD
TMAX = 0.05 * NS

# Offsets of a source edge from its CLK edge, in seconds, before the edge for setup and after it for hold.
# The wide end is the reference run; the narrow end must fail for every bus.
WIDE = 2 * NS
NARROW = -1.5 * NS
STEPS = 8

LOW, HIGH = 0.1, 0.9  # shares of the supply for a settled level
PUSH_OUT = 0.1  # a phase may come this share of its reference delay late
WIDTH = 0.9  # and must stay high for this share of its reference width

BUSES = ("SE", "WE", "KEY", "ADDR", "WDATA", "WCARE")
TOGGLED = {"SE": ["SE"], "WE": ["WE"], "KEY": ["KEY0", "KEY1"], "ADDR": ["ADDR0", "ADDR1"],
           "WDATA": ["WDATA0", "WDATA1"], "WCARE": ["WCARE2", "WCARE3"]}
STATIC = {"KEY2": 0, "KEY3": 0, "KEY4": 0, "KEY5": 0, "KEY6": 0, "KEY7": 0, "ADDR2": 0, "ADDR3": 0,
          "WDATA2": 0, "WDATA3": 1, "WDATA4": 0, "WDATA5": 0, "WDATA6": 0, "WDATA7": 0,
          "WCARE0": 1, "WCARE1": 1, "WCARE4": 0, "WCARE5": 0, "WCARE6": 0, "WCARE7": 0}

# Words 0 and 1 hold digit 0 as 0 and as 1, digit 1 as X and the rest as 0. Key K0 (KEY0 0, KEY1 1) matches
# word 0 and misses word 1 by one digit; K2 (KEY0 1, KEY1 0) does the opposite, so every search moves one
# MATCH pin up and the other down, each after a single-digit miss or a match.
WORDS = {0: "0X000000", 1: "1X000000"}  # digit 0 first
DIGIT_CELLS = {"0": (1, 0), "1": (0, 1), "X": (0, 0)}  # D of cells A and B

KINDS = ("setup", "hold")


class TimingError(RuntimeError):
    pass


# STIMULUS
def events(kind, offset):
    """Pin changes of one run as {pin: (initial, [(time, value), ...])}; offset maps a bus to seconds."""
    e0, e1, e2, e3, e4 = EDGES
    at = (lambda edge, bus: edge - offset[bus]) if kind == "setup" else (lambda edge, bus: edge + offset[bus])
    pins = {}
    if kind == "setup":
        pins["SE"] = (1, [(at(e1, "SE"), 0), (at(e2, "SE"), 1), (e2 + 4 * NS, 0)])
        pins["WE"] = (0, [(at(e3, "WE"), 1), (at(e4, "WE"), 0)])
        pins["KEY0"] = (0, [(at(e2, "KEY"), 1)])
        pins["KEY1"] = (1, [(at(e2, "KEY"), 0)])
    else:
        pins["SE"] = (1, [(at(e1, "SE"), 0), (at(e2, "SE"), 1), (e2 + 7 * NS, 0)])
        pins["WE"] = (0, [(e2 + 5.5 * NS, 1), (at(e3, "WE"), 0), (at(e4, "WE"), 1)])
        pins["KEY0"] = (1, [(e0 + 5.5 * NS, 0), (at(e1, "KEY"), 1)])
        pins["KEY1"] = (0, [(e0 + 5.5 * NS, 1), (at(e1, "KEY"), 0)])
    for bus, first in (("ADDR", "ADDR"), ("WDATA", "WDATA"), ("WCARE", "WCARE")):
        low, high = TOGGLED[bus]
        pins[low] = (0, [(at(e3, first), 1)])
        pins[high] = (1, [(at(e3, first), 0)])
    for pin, value in STATIC.items():
        pins[pin] = (value, [])
    for pin, (_, changes) in pins.items():
        times = [t for t, _ in changes]
        if any(b - a < RAMP for a, b in zip(times, times[1:])) or any(t <= RELEASE or t >= STOP for t in times):
            raise TimingError(f"{pin}: changes at {[round(t / NS, 3) for t in times]} ns overlap or leave the run")
    return pins


def pwl(initial, changes):
    points = ["0", "{vdd}" if initial else "0"]
    level = initial
    for time, value in changes:
        old = "{vdd}" if level else "0"
        new = "{vdd}" if value else "0"
        points += [f"{time / NS:.4f}n", old, f"{(time + RAMP) / NS:.4f}n", new]
        level = value
    return f"pwl({' '.join(points)})"


def clock_source():
    points = ["0", "0"]
    for edge in EDGES:
        for time, old, new in ((edge, "0", "{vdd}"), (edge + PERIOD / 2, "{vdd}", "0")):
            points += [f"{(time - RAMP / 2) / NS:.4f}n", old, f"{(time + RAMP / 2) / NS:.4f}n", new]
    return f"vsrc_clk src_clk 0 pwl({' '.join(points)})"


def stimulus(kind, offset):
    lines = [clock_source(),
             f"vsrc_clamp src_clamp 0 pwl(0 {{vdd}} {RELEASE / NS}n {{vdd}} {(RELEASE + RAMP) / NS}n 0)",
             f"vsrc_ready src_ready 0 pwl(0 0 {RELEASE / NS}n 0 {(RELEASE + RAMP) / NS}n {{vdd}})"]
    for pin, (initial, changes) in sorted(events(kind, offset).items()):
        lines.append(f"vsrc_{pin.lower()} src_{pin.lower()} 0 {pwl(initial, changes)}")
    return lines


def word_ic(flat):
    lines = []
    for word, digits in WORDS.items():
        for digit, value in enumerate(digits):
            for cell, bit in zip("ab", DIGIT_CELLS[value]):
                high, low = ("d", "db") if bit else ("db", "d")
                lines.append(f".ic v({storage(f'xw{word}', digit, cell, high, flat)})={{vdd}} "
                             f"v({storage(f'xw{word}', digit, cell, low, flat)})=0")
    for digit in range(8):
        value = "0" if digit == 0 else "X"
        for cell, bit in zip("ab", DIGIT_CELLS[value]):
            high, low = ("d", "db") if bit else ("db", "d")
            lines.append(f".ic v({storage('xtiming.xw', digit, cell, high, flat)})={{vdd}} "
                         f"v({storage('xtiming.xw', digit, cell, low, flat)})=0")
    return lines


SAVED = (["CLK", "SE", "WE"] + [pin for bus in BUSES[2:] for pin in TOGGLED[bus]]
         + ["EV", "WPH", "STROBE", "MATCH0", "MATCH1"]
         + ["KEYL0", "KEYN0", "KEYL1", "KEYN1"] + [f"ROW{row}" for row in range(16)]
         + [f"D{side}{bit}" for bit in range(4) for side in "AB"])


def control():
    names = " ".join(f"v({name})" for name in SAVED)
    return [f".tran 10p {STOP / NS:.1f}n 0 {TMAX / NS:.3f}n",
            ".control", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata timing_waves.txt {names}", ".endc"]


# JUDGEMENT
def expected(kind):
    """Judged edges and what each bus must give there: phases ('op' or 'none') and levels of nodes."""
    rows_old = {f"ROW{row}": int(row == 2) for row in range(16)}
    rows_new = {f"ROW{row}": int(row == 1) for row in range(16)}
    data_old = {"DA0": 1, "DB0": 0, "DA1": 0, "DB1": 1}
    data_new = {"DA0": 0, "DB0": 1, "DA1": 1, "DB1": 0}
    care_old = {"DA2": 0, "DB2": 0, "DA3": 0, "DB3": 1}
    care_new = {"DA2": 1, "DB2": 0, "DA3": 0, "DB3": 0}
    key_k0 = {"KEYL0": 0, "KEYN0": 1, "KEYL1": 1, "KEYN1": 0}
    key_k2 = {"KEYL0": 1, "KEYN0": 0, "KEYL1": 0, "KEYN1": 1}
    if kind == "setup":
        return {"SE": [("phase", "EV", 1, "none"), ("phase", "EV", 2, "op")],
                "WE": [("phase", "WPH", 3, "op"), ("phase", "WPH", 4, "none")],
                "KEY": [("level", "EV", 2, key_k2)], "ADDR": [("level", "WPH", 3, rows_new)],
                "WDATA": [("level", "WPH", 3, data_new)], "WCARE": [("level", "WPH", 3, care_new)]}
    return {"SE": [("phase", "EV", 1, "op"), ("phase", "EV", 2, "none")],
            "WE": [("phase", "WPH", 3, "op"), ("phase", "WPH", 4, "none")],
            "KEY": [("level", "EV", 1, key_k0)], "ADDR": [("level", "WPH", 3, rows_old)],
            "WDATA": [("level", "WPH", 3, data_old)], "WCARE": [("level", "WPH", 3, care_old)]}


def clock_edge(wave, edge, vdd):
    """The CLK pin's rising half-supply crossing nearest to the source edge."""
    times = [t for t in wave.crossings("v(clk)", vdd / 2, True) if abs(t - edge) < PERIOD / 4]
    if len(times) != 1:
        raise TimingError(f"CLK crosses half supply {len(times)} times near {edge / NS:.1f} ns")
    return times[0]


def pulse(wave, name, start, stop, level):
    """First rising and the following falling crossing of level between start and stop, or None."""
    rises = [t for t in wave.crossings(name, level, True) if start < t < stop]
    if not rises:
        return None
    falls = [t for t in wave.crossings(name, level, False) if rises[0] < t < stop + PERIOD / 2]
    return rises[0], (falls[0] if falls else None)


def phase_reference(wave, name, edge, vdd):
    """Delay from CLK, width at half supply and the 10% window of a phase in the reference run."""
    clk = clock_edge(wave, edge, vdd)
    half = pulse(wave, f"v({name})", clk, clk + PERIOD, vdd / 2)
    window = pulse(wave, f"v({name})", clk, clk + PERIOD, LOW * vdd)
    if half is None or None in half or window is None or None in window:
        raise TimingError(f"the reference run has no whole {name} pulse after the edge at {edge / NS:.1f} ns")
    return {"delay": half[0] - clk, "width": half[1] - half[0], "window": window}


def span(wave, name, start, stop):
    """Least and greatest value of a vector from start to stop, ends interpolated."""
    inside = (wave.time > start) & (wave.time < stop)
    values = np.concatenate(([wave.at(name, start), wave.at(name, stop)], wave[name][inside]))
    return float(values.min()), float(values.max())


def judge_phase(wave, name, edge, want, reference, vdd):
    clk = clock_edge(wave, edge, vdd)
    if want == "none":
        return span(wave, f"v({name})", clk, clk + PERIOD * 0.9)[1] < LOW * vdd
    half = pulse(wave, f"v({name})", clk, clk + PERIOD, vdd / 2)
    if half is None or half[1] is None:
        return False
    late = half[0] - clk <= reference["delay"] * (1 + PUSH_OUT)
    return late and half[1] - half[0] >= reference["width"] * WIDTH


def judge_levels(wave, levels, window, vdd):
    for node, bit in levels.items():
        low, high = span(wave, f"v({node})", *window)
        if (bit and low < HIGH * vdd) or (not bit and high > LOW * vdd):
            return False
    return True


def judge(wave, kind, references, vdd):
    """Pass or fail of every bus in one run."""
    verdict = {}
    for bus, checks in expected(kind).items():
        good = True
        for check, phase, index, want in checks:
            reference = references.get((phase, index))
            if check == "phase":
                good &= judge_phase(wave, phase, EDGES[index], want, reference, vdd)
            else:
                good &= judge_levels(wave, want, reference["window"], vdd)
        verdict[bus] = bool(good)
    return verdict


def pin_offsets_of(wave, bus, indices, kind, vdd):
    """Worst offset of a bus: its pins' half-supply crossings against the judged CLK edges, positive when the
    data changes on the safe side (before the edge for setup, after it for hold)."""
    worst = None
    for index in indices:
        clk = clock_edge(wave, EDGES[index], vdd)
        for pin in TOGGLED[bus]:
            name = f"v({pin.lower()})"
            times = list(wave.crossings(name, vdd / 2, True)) + list(wave.crossings(name, vdd / 2, False))
            near = [t for t in times if abs(t - clk) < 0.45 * PERIOD]
            if not near:
                raise TimingError(f"{pin} does not switch near the edge at {clk / NS:.2f} ns")
            nearest = min(near, key=lambda t: abs(t - clk))
            value = clk - nearest if kind == "setup" else nearest - clk
            worst = value if worst is None else max(worst, value)
    return worst


def pin_offsets(wave, kind, vdd):
    return {bus: pin_offsets_of(wave, bus, [index for _, _, index, _ in checks], kind, vdd)
            for bus, checks in expected(kind).items()}


def match_delays(wave, kind, vdd):
    """CLK to MATCH at half supply for every flag that moves in the reference run, and its direction."""
    searches = {"setup": [(0, {0: 1, 1: 0}), (2, {0: 0, 1: 1})], "hold": [(0, {0: 0, 1: 1}), (1, {0: 1, 1: 0})]}
    delays = []
    for index, flags in searches[kind]:
        clk = clock_edge(wave, EDGES[index], vdd)
        for word, value in flags.items():
            name = f"v(match{word})"
            final = wave.at(name, clk + 0.9 * PERIOD)
            if (final > vdd / 2) != bool(value):
                raise TimingError(f"MATCH{word} reads {final:.2f} V after the search at {clk / NS:.1f} ns")
            before = wave.at(name, clk) > vdd / 2
            if before == bool(value):
                continue
            times = [t for t in wave.crossings(name, vdd / 2, bool(value)) if clk < t < clk + PERIOD]
            if len(times) != 1:
                raise TimingError(f"MATCH{word} crosses half supply {len(times)} times after {clk / NS:.1f} ns")
            delays.append((times[0] - clk, "rise" if value else "fall"))
    if not delays:
        raise TimingError("no MATCH pin moved in the reference run")
    return delays


def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "benches", "spice",
                              "cells", "easematch", "rtl"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or changed.returncode != 0:
        raise TimingError("git cannot name the revision")
    return done.stdout.strip() + (" with changed benches or circuits" if changed.stdout.strip() else "")


# BISECTION
class Runner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.netlist_text = Path(netlist).read_text(errors="replace")
        self.flat = drawn(self.netlist_text)
        self.count = 0
        self.seconds = 0.0

    def __call__(self, kind, offset):
        self.count += 1
        name = f"{kind}_{self.count:02d}"
        extra = stimulus(kind, offset) + word_ic(self.flat) + control()
        text = deck_text(DECK, self.header, self.netlist, self.netlist_text, [("vdd", self.vdd)], extra)
        started = clock.monotonic()
        run_deck(text, self.folder, name)
        self.seconds += clock.monotonic() - started
        path = self.folder / f"{name}.txt"
        (self.folder / "timing_waves.txt").replace(path)
        return waves.read(path)


def references_of(wave, kind, vdd):
    """Reference pulses of the phases that an operation or a level is judged by."""
    refs = {}
    for checks in expected(kind).values():
        for check, phase, index, want in checks:
            if check == "level" or want == "op":
                refs[(phase, index)] = phase_reference(wave, phase, EDGES[index], vdd)
    return refs


def bisect(run, kind, vdd, steps):
    """Pass and fail offsets and measured pin offsets of every bus, all buses in the same runs."""
    reference = run(kind, {bus: WIDE for bus in BUSES})
    refs = references_of(reference, kind, vdd)
    wide = judge(reference, kind, refs, vdd)
    if not all(wide.values()):
        raise TimingError(f"{kind}: the reference run fails its own checks: {wide}")
    narrow = judge(run(kind, {bus: NARROW for bus in BUSES}), kind, refs, vdd)
    passing = [bus for bus, good in narrow.items() if good]
    if passing:
        raise TimingError(f"{kind}: {', '.join(passing)} pass with the data {-NARROW / NS:.1f} ns on the wrong "
                          "side of the edge, so the bracket holds no boundary")
    good = {bus: WIDE for bus in BUSES}
    bad = {bus: NARROW for bus in BUSES}
    measured = pin_offsets(reference, kind, vdd)
    for _ in range(steps):
        middle = {bus: (good[bus] + bad[bus]) / 2 for bus in BUSES}
        wave = run(kind, middle)
        verdict = judge(wave, kind, refs, vdd)
        offsets = pin_offsets(wave, kind, vdd)
        for bus in BUSES:
            if verdict[bus]:
                good[bus] = middle[bus]
                measured[bus] = offsets[bus]
            else:
                bad[bus] = middle[bus]
    return {"pass": good, "fail": bad, "pin": measured, "delays": match_delays(reference, kind, vdd),
            "ev_delay": refs[("EV", 1 if kind == "hold" else 2)]["delay"]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--steps", type=int, default=STEPS)
    steps = parser.parse_args().steps
    if not 1 <= steps <= 20:
        raise TimingError("the bisection takes 1 to 20 steps")
    folder = waves.run_folder()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not vdd:
        raise TimingError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    if not Path(netlist).is_file():
        raise TimingError(f"{netlist} is missing")
    run = Runner(folder, header, netlist, vdd)
    volts = float(vdd)

    results = {kind: bisect(run, kind, volts, steps) for kind in KINDS}

    summary = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": volts,
               "temp": os.environ.get("SIGNOFF_TEMP", ""), "steps": steps, "runs": run.count,
               "resolution_ns": (WIDE - NARROW) / 2 ** steps / NS, "simulation_s": round(run.seconds, 1),
               "word": "extracted" if run.flat else "schematic",
               "date": clock.strftime("%Y-%m-%d", clock.gmtime()), "revision": revision()}
    for kind in KINDS:
        for bus in BUSES:
            figure = results[kind]["pin"][bus] / NS
            summary[f"{kind}_{bus.lower()}_ns"] = round(figure, 4)
            waves.report(f"{kind}_{bus.lower()}_ns", figure)
    delays = results["setup"]["delays"] + results["hold"]["delays"]
    for direction in ("rise", "fall"):
        chosen = [delay for delay, sense in delays if sense == direction]
        if not chosen:
            raise TimingError(f"no MATCH {direction} in the reference runs")
        summary[f"clk_match_{direction}_min_ns"] = round(min(chosen) / NS, 4)
        summary[f"clk_match_{direction}_max_ns"] = round(max(chosen) / NS, 4)
    for key in ("clk_match_rise_min_ns", "clk_match_rise_max_ns", "clk_match_fall_min_ns", "clk_match_fall_max_ns"):
        waves.report(key, summary[key])
    summary["clk_ev_ns"] = round(results["setup"]["ev_delay"] / NS, 4)
    waves.report("runs", run.count)
    (folder / "timing.json").write_text(json.dumps(summary, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (TimingError, RetentionError, waves.WaveError) as error:
        print(f"timing: {error}")
        sys.exit(1)
