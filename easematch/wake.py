"""Wake benches: first search after a wake from the powered-down state, kept bits, and the power-down steps.

Run as a bench post: python3 -m easematch.wake [--wake-only]. --wake-only judges a bench that ends before
power-down (WAKE high to the end) and withholds the power-down figures.
"""

import sys

import numpy as np

from . import patterns, reference, waves
from .search import SearchError, settle_time, supply

PATTERN = patterns.WAKE
KEY = patterns.WAKE_KEY

PINS_FILE = "wake_pins.txt"
CELLS_FILE = "wake_cells.txt"  # written by the generated cell-save include
SAMPLE_AT = 0.9  # share of the period after the search edge at which a flag is read
LOW = 0.1  # share of the supply below which a control or flag counts as low


class WakeError(ValueError):
    pass


stored_bits = patterns.stored_bits
read_ic = patterns.read_ic


def cell_names(word, digit, side):
    return tuple(f"v({name})" for name in patterns.cell_nodes(word, digit, side))


def bits_read(cells, time, bits):
    """Cells whose stored value at time equals bits."""
    kept = 0
    for (word, digit, side), bit in bits.items():
        d, db = cell_names(word, digit, side)
        kept += int(cells.at(d, time) > cells.at(db, time)) == bit
    return kept


def first_crossing(wave, name, level, rising, after, before=None):
    times = [t for t in wave.crossings(name, level, rising) if t > after and (before is None or t < before)]
    return times[0] if times else None


# PEAK CURRENTS
# A peak current is the greatest mean over any 1 ns inside its step. The instant peak followed the solver's
# step: a tenth of the wake bench's maximum step moved it by 15 % at ss_cold, and the 1 ns mean does not.
PEAK_WINDOW = 1e-9


def peak_mean(time, current, start, stop, window=PEAK_WINDOW):
    """Greatest mean of current over a window-long span inside start to stop, or None if the span is shorter."""
    if stop - start < window:
        return None
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    begins = np.linspace(start, stop - window, max(2, int(round((stop - start - window) / window * 100)) + 1))
    means = (np.interp(begins + window, time, charge) - np.interp(begins, time, charge)) / window
    return float(np.max(means))


# STRONG STEP
STEP_FIGURES = ("i_strong_peak_ma", "vdd_min_strong_v", "vdd_min_strong_pct")


def judge_strong_step(pins, vdd, strong, ready):
    """Peak supply current (1 ns mean) and lowest VDD at the macro from STRONG_ON rising to READY rising."""
    if ready is None or ready <= strong:
        return {}, dict.fromkeys(STEP_FIGURES, "READY does not follow the strong step")
    inside = (pins.time >= strong) & (pins.time <= ready)
    peak = peak_mean(pins.time, -pins["i(vdd)"], strong, ready)
    if inside.sum() < 2 or peak is None:
        return {}, dict.fromkeys(STEP_FIGURES, "the strong step is shorter than the peak window or holds no sample")
    lowest = float(np.min(pins["v(vdd)"][inside]))
    return {"i_strong_peak_ma": peak * 1e3,
            "vdd_min_strong_v": lowest,
            "vdd_min_strong_pct": lowest / vdd * 100}, {}


# WAKE-UP
def judge_wake(pins, vdd, words=PATTERN, key=KEY):
    """Figures of the wake-up, the faults found, the figures withheld and why, and the first search."""
    figures, faults, withheld = {}, [], {}
    expected = reference.flags(words, key)
    if not any(expected):
        raise WakeError("the key matches no word, so no flag settles")
    wake_on = first_crossing(pins, "v(wake)", vdd / 2, True, pins.time[0])
    if wake_on is None:
        raise WakeError("WAKE never rises")
    wake_off = first_crossing(pins, "v(wake)", vdd / 2, False, wake_on)
    figures["vddp_at_wake_v"] = pins.at("v(xdut.xcore.vddp)", wake_on)
    figures["vssa_at_wake_v"] = pins.at("v(xdut.xcore.vssa)", wake_on)

    # supply steps
    full = first_crossing(pins, "v(xdut.xcore.vddp)", 0.9 * vdd, True, wake_on)
    if full is None:
        faults.append("VDDP never reaches 90% of the supply")
    else:
        figures["t_vddp90_ns"] = (full - wake_on) * 1e9
    strong = first_crossing(pins, "v(xdut.strong_on)", vdd / 2, True, wake_on)
    if strong is None:
        faults.append("STRONG_ON never rises")
    else:
        figures["t_weak_step_ns"] = (strong - wake_on) * 1e9
        figures["vddp_at_strong_v"] = pins.at("v(xdut.xcore.vddp)", strong)

    # first edge with READY already high
    search, period, strobe = None, None, None
    ready = first_crossing(pins, "v(ready)", vdd / 2, True, wake_on)
    if strong is not None:
        step, step_withheld = judge_strong_step(pins, vdd, strong, ready)
        figures.update(step)
        withheld.update(step_withheld)
    edges = []
    if ready is None:
        faults.append("READY never rises")
    else:
        edges = [t for t in pins.crossings("v(clk)", vdd / 2, True) if t > ready]
        edges = [t for t in edges if pins.at("v(ready)", t) > vdd / 2]
        if len(edges) < 2:
            faults.append("no full clock cycle with READY high follows READY")
    if len(edges) >= 2:
        search, period = edges[0], edges[1] - edges[0]
        strobe = first_crossing(pins, "v(xdut.xcore.strobe)", vdd / 2, True, search, search + period)
        if strobe is None:
            faults.append("the first search after READY gives no strobe")
    end = pins.time[-1]
    if strobe is not None:
        end = strobe
    elif search is not None:
        end = search + period
    elif wake_off is not None:
        end = wake_off
    figures["early_strobes"] = sum(1 for t in pins.crossings("v(xdut.xcore.strobe)", vdd / 2, True)
                                   if wake_on < t < (search if search is not None else end))
    if figures["early_strobes"]:
        faults.append(f"{figures['early_strobes']} strobes came before the first edge with READY high")

    # write phase with WE low
    # A write phase that never leaves ground reads a few microvolts either side of it, so it is given as 0 %.
    after = pins.time >= wake_on
    figures["wph_peak_pct"] = max(float(np.max(pins["v(xdut.xcore.wph)"][after])), 0.0) / vdd * 100
    figures["wel_peak_v"] = float(np.max(pins["v(xdut.xcore.wel)"][after & (pins.time <= end)]))
    if figures["wph_peak_pct"] > 50:
        faults.append("the write phase fired with WE low")

    # flags before the strobe
    inside = (pins.time >= wake_on) & (pins.time <= end)
    figures["match_early_flags"] = sum(int(np.max(pins[f"v(match{word})"][inside]) > vdd / 2)
                                       for word in range(len(expected)))
    if figures["match_early_flags"]:
        faults.append(f"{figures['match_early_flags']} MATCH pins rose above VDD/2 before the first search's strobe")

    # first search
    if search is None:
        withheld["t_wake_ns"] = "no search was performed"
        return figures, faults, withheld, search, period
    earlier = len(faults)
    correct, settle = 0, 0.0
    for word, want in enumerate(expected):
        name = f"v(match{word})"
        correct += int(pins.at(name, search + SAMPLE_AT * period) > vdd / 2) == want
        if want:
            try:
                settle = max(settle, settle_time(pins.time, pins[name], search, search + SAMPLE_AT * period, vdd))
            except SearchError:
                faults.append(f"MATCH{word} has not settled when the first search's flags are read")
    figures["first_search_flags_correct"] = correct
    if correct != len(expected):
        faults.append(f"{len(expected) - correct} flags of the first search are wrong")
    # Early strobes and a write phase are reported with their own figures and do not hold back t_wake_ns.
    if strobe is None or figures["match_early_flags"] or len(faults) > earlier:
        withheld["t_wake_ns"] = "the first search is not correct, or MATCH rose before it"
    else:
        figures["t_wake_ns"] = (search + settle - wake_on) * 1e9
    return figures, faults, withheld, search, period


# POWER-DOWN
STEPS = {
    "READY low": ("v(ready)", False),
    "CLAMP high": ("v(xdut.clamp)", True),
    "STRONG_ON low": ("v(xdut.strong_on)", False),
    "WEAK_ON low": ("v(xdut.weak_on)", False),
}


def judge_sleep(pins, vdd, after):
    """Figures of the power-down steps after WAKE falls, the faults found, and the figures withheld."""
    figures, faults, withheld = {}, [], {}
    wake_off = first_crossing(pins, "v(wake)", vdd / 2, False, after)
    if wake_off is None:
        raise WakeError("WAKE never falls")
    times = {}
    for label, (name, rising) in STEPS.items():
        times[label] = first_crossing(pins, name, vdd / 2, rising, wake_off)
        if times[label] is None or (pins[name][-1] < vdd / 2) == rising:
            faults.append(f"{label} is not reached after WAKE falls")
    done = pins.time[-1]
    if faults:
        withheld["t_sleep_ns"] = "a power-down step is not reached"
    else:
        done = max(times.values())
        figures["t_sleep_ns"] = (done - wake_off) * 1e9

    # flags after WAKE falls
    late = 0
    for word in range(reference.WORDS):
        name = f"v(match{word})"
        rises = first_crossing(pins, name, vdd / 2, True, wake_off)
        late += int(rises is not None or np.max(pins[name][pins.time >= done]) > LOW * vdd)
    figures["match_sleep_flags"] = late
    if late:
        faults.append(f"{late} MATCH pins rose or stayed high during power-down")

    # supply current while the clamps are on and the headers still conduct
    start, stop = times["CLAMP high"], times["STRONG_ON low"]
    if start is None or stop is None:
        withheld["i_clamp_step_ua"] = withheld["i_clamp_peak_ua"] = "the clamp step is not reached"
        return figures, faults, withheld
    inside = (pins.time >= start) & (pins.time <= stop)
    if stop <= start or inside.sum() < 2:
        faults.append("the headers turned off before the clamps came on")
        withheld["i_clamp_step_ua"] = withheld["i_clamp_peak_ua"] = "the clamp step has no length"
        return figures, faults, withheld
    current = -pins["i(vdd)"][inside]
    figures["i_clamp_step_ua"] = float(np.trapezoid(current, pins.time[inside]) / (stop - start)) * 1e6
    peak = peak_mean(pins.time, -pins["i(vdd)"], start, stop)
    if peak is None:
        withheld["i_clamp_peak_ua"] = "the clamp step is shorter than the peak window"
    else:
        figures["i_clamp_peak_ua"] = peak * 1e6
    return figures, faults, withheld


# CELLS
def judge_cells(cells, bits, times):
    """Bits that hold the pattern at every one of times."""
    kept = set(bits)
    for time in times:
        for (word, digit, side), bit in bits.items():
            d, db = cell_names(word, digit, side)
            if (int(cells.at(d, time) > cells.at(db, time))) != bit:
                kept.discard((word, digit, side))
    return len(kept)


SLEEP_FIGURES = ("t_sleep_ns", "match_sleep_flags", "i_clamp_step_ua", "i_clamp_peak_ua")
WAKE_ONLY = "--wake-only"


def judge(pins, cells, vdd, sleep=True):
    """Every figure of a run, the faults found, and the figures withheld with the reason.

    A run judged without its power-down (sleep False) must keep WAKE high to its end; its power-down figures are
    withheld, so any row that reads one fails.
    """
    bits = stored_bits(PATTERN)
    start = bits_read(cells, cells.time[0], bits)
    if start != len(bits):
        raise WakeError(f"only {start} of {len(bits)} cells hold the pattern at the start; check the .ic lines")
    figures, faults, withheld, search, period = judge_wake(pins, vdd)
    wake_on = first_crossing(pins, "v(wake)", vdd / 2, True, pins.time[0])
    wake_off = first_crossing(pins, "v(wake)", vdd / 2, False, wake_on)
    if sleep:
        sleep_figures, sleep_faults, sleep_withheld = judge_sleep(pins, vdd, wake_on)
        figures.update(sleep_figures)
        faults += sleep_faults
        withheld.update(sleep_withheld)
    elif wake_off is not None:
        raise WakeError("WAKE falls in a run that is judged for its wake-up alone")
    else:
        withheld.update(dict.fromkeys(SLEEP_FIGURES, "this bench ends before power-down"))

    # bits at wake, first search, WAKE falling and the end
    times = [wake_on, cells.time[-1]] + ([wake_off] if wake_off is not None else [])
    if search is not None:
        times.append(min(search + SAMPLE_AT * period, cells.time[-1]))
    figures["bits_kept"] = judge_cells(cells, bits, [t for t in times if t >= cells.time[0]])
    if figures["bits_kept"] != len(bits):
        faults.append(f"{len(bits) - figures['bits_kept']} stored bits changed")

    # Every fault printed below is counted here, so that a row fails on it.
    figures["faults"] = len(faults)
    return figures, faults, withheld


def main(arguments=None):
    """Judges the run folder; with --wake-only, a bench that ends before power-down."""
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if arguments not in ([], [WAKE_ONLY]):
            raise WakeError(f"unknown arguments {' '.join(arguments)}; the only option is {WAKE_ONLY}")
        folder = waves.run_folder()
        pins = waves.read(folder / PINS_FILE)
        cells = waves.read(folder / CELLS_FILE)
        figures, faults, withheld = judge(pins, cells, supply(), sleep=WAKE_ONLY not in arguments)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise WakeError(f"{name} has no finite value")
    except (WakeError, SearchError, waves.WaveError) as error:
        print(f"wake: the run can't be judged: {error}")
        sys.exit(1)
    for name, value in figures.items():
        waves.report(name, value)
    for fault in faults:
        print(f"wake: {fault}")
    for name, reason in withheld.items():
        print(f"wake: {name} is not given because {reason}")


if __name__ == "__main__":
    main()
