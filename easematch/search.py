"""Search bench: flags against the ternary reference, search time, and the stored cells."""

import json
import os
from pathlib import Path

import numpy as np

from . import reference, waves

PROGRAM = Path(__file__).resolve().parent.parent / "benches/search_program.json"
SAMPLE_AT = 0.9  # share of the period after the edge at which a flag is read
SETTLE_BAND = 0.1  # share of the supply


class SearchError(ValueError):
    pass


def rising_edges(wave, name, vdd, count):
    edges = wave.crossings(name, vdd / 2, rising=True)
    if len(edges) < count:
        raise SearchError(f"{name} rises {len(edges)} times, fewer than the {count} cycles of the program")
    return edges[:count]


def settle_time(time, volts, start, stop, vdd):
    """Time after start at which volts last enters the band around its final rail within [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise SearchError(f"no samples between {start:.4g} and {stop:.4g} s")
    t, v = time[inside], volts[inside]
    final = vdd if v[-1] > vdd / 2 else 0.0
    outside = np.flatnonzero(np.abs(v - final) > SETTLE_BAND * vdd)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(v) - 1:
        raise SearchError(f"the flag has not settled by {stop:.4g} s")
    edge = final + (SETTLE_BAND * vdd if final == 0 else -SETTLE_BAND * vdd)
    fraction = (v[last] - edge) / (v[last] - v[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def count_crossings(time, volts, start, stop, level):
    inside = (time >= start) & (time < stop)
    above = volts[inside] > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def judge_flags(pins, book, vdd):
    """(flags correct, worst search time in s, flags that pulsed or moved outside their search).

    A flag counts as correct when it reads right, moves only if its value changes, moves at most once before the
    next search, and, for the first search, stayed at 0 from the first cycle on.
    """
    cycles, expected = book["cycles"], book["expected"]
    period = book["period_ns"] * 1e-9
    edges = rising_edges(pins, "v(clk)", vdd, len(cycles))
    searches = [index for index, cycle in enumerate(cycles) if cycle["op"] == "search"]
    if not searches:
        raise SearchError("the program holds no search")
    correct, worst, glitches = 0, None, 0
    previous = [0] * reference.WORDS
    for number, index in enumerate(searches):
        start = edges[index]
        stop = edges[searches[number + 1]] if number + 1 < len(searches) else pins.time[-1]
        for word in range(reference.WORDS):
            name = f"v(match{word})"
            volts = pins[name]
            want = expected[index]["flags"][word]
            read = int(pins.at(name, start + SAMPLE_AT * period) > vdd / 2)
            clean = count_crossings(pins.time, volts, start, stop, vdd / 2) == int(want != previous[word])
            if number == 0:
                clean = clean and not count_crossings(pins.time, volts, edges[0], start, vdd / 2)
                clean = clean and pins.at(name, start) < vdd / 2
            glitches += not clean
            correct += read == want and clean
            if want != previous[word]:
                settle = settle_time(pins.time, volts, start, start + period, vdd)
                worst = settle if worst is None else max(worst, settle)
        previous = expected[index]["flags"]
    if worst is None:
        raise SearchError("no flag changes in any search, so no search time can be taken")
    return correct, worst, glitches


def judge_cells(cells, book, edges, vdd, path):
    """Stored bits that differ from the reference, every row at the end of every cycle."""
    period = book["period_ns"] * 1e-9
    if len(edges) < len(book["cycles"]):
        raise SearchError(f"{len(edges)} edges for {len(book['cycles'])} cycles")
    wrong = 0
    for index, state in enumerate(book["expected"]):
        when = edges[index] + SAMPLE_AT * period
        rows = state["cells"]
        if len(rows) != reference.WORDS:
            raise SearchError(f"cycle {index} holds {len(rows)} rows, not {reference.WORDS}")
        for row, bits in enumerate(rows):
            for digit in range(reference.DIGITS):
                for side, shift in (("a", 2 * digit), ("b", 2 * digit + 1)):
                    stored = int(cells.at(f"v({path.format(word=row, digit=digit, side=side)})", when) > vdd / 2)
                    wrong += stored != (bits >> shift) & 1
    return wrong


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise SearchError("SIGNOFF_VDD is not set; the post runs under signoff")
    try:
        return float(text)
    except ValueError:
        raise SearchError(f"SIGNOFF_VDD is '{text}', not a number") from None


def main():
    folder = waves.run_folder()
    book = json.loads(PROGRAM.read_text())
    pins = waves.read(folder / "search_pins.txt")
    cells = waves.read(folder / "search_cells.txt")
    vdd = supply()
    correct, worst, glitches = judge_flags(pins, book, vdd)
    edges = rising_edges(pins, "v(clk)", vdd, len(book["cycles"]))
    wrong = judge_cells(cells, book, edges, vdd, book["cell_path"])
    waves.report("flags_correct", correct)
    waves.report("t_search_ns", worst * 1e9)
    waves.report("flag_glitches", glitches)
    waves.report("cells_wrong", wrong)


if __name__ == "__main__":
    main()
