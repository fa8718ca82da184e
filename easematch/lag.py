"""Replica lag on the drawn array: the replica's MISS against the latest array MISS, and the search-line loads."""

import numpy as np

from . import waves

LINES_FILE = "lag_lines.txt"
MISS_FILE = "lag_miss.txt"
CELLS_FILE = "lag_cells{word}.txt"
WORDS = 16
ARRAY_LINES = [f"{name}{digit}" for digit in range(8) for name in ("sl", "slb")]
RUN_ON = ARRAY_LINES[2:]          # digits 1 to 7 run on into the replica row


class LagError(ValueError):
    pass


def supply(lines):
    volts = lines["v(vddp)"]
    level = float(np.median(volts))
    if level <= 0 or np.ptp(volts) > 0.01 * level:
        raise LagError(f"VDDP is not a steady supply ({volts.min():.4g} to {volts.max():.4g} V)")
    return level


def first_rise(wave, name, level, after):
    edges = [t for t in wave.crossings(name, level, rising=True) if t >= after]
    if not edges:
        raise LagError(f"{name} never rises through {level:.4g} V after {after:.4g} s")
    return float(edges[0])


def evaluate_start(lines, vddp):
    edges = lines.crossings("v(ev)", vddp / 2, rising=True)
    if len(edges) != 1:
        raise LagError(f"EV rises {len(edges)} times; one search is expected")
    return float(edges[0])


def charge(lines, name, start, vddp):
    """Charge into a line through its foot source, from EV at half VDDP to the line at 90% of VDDP."""
    stop = first_rise(lines, f"v({name})", 0.9 * vddp, start)
    inside = (lines.time > start) & (lines.time < stop)
    time = np.concatenate(([start], lines.time[inside], [stop]))
    current = np.interp(time, lines.time, lines[f"i(vq_{name})"])
    return float(np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2))


def rising_lines(lines, start, vddp):
    """Array lines that reach 90% of VDDP in the search; the others must stay below 10%."""
    rising = []
    for name in ARRAY_LINES:
        after = lines[f"v({name})"][lines.time >= start]
        if after.max() >= 0.9 * vddp:
            rising.append(name)
        elif after.max() > 0.1 * vddp:
            raise LagError(f"{name} stops at {after.max():.4g} V, neither low nor high")
    if not set(rising) & set(RUN_ON):
        raise LagError("no rising line runs on into the replica row")
    return rising


def check_cells(cells, start, vddp, word):
    """The cells on the rising lines hold the data that makes the word a one-digit miss on digit 7."""
    wrong = []
    for name in cells.columns:
        level = cells.at(name, start)
        high = "xd7_xb_d" in name
        if (level < 0.9 * vddp) if high else (level > 0.1 * vddp):
            wrong.append(f"{name} at {level:.3g} V")
    if len(cells.columns) != 8:
        raise LagError(f"word {word}: {len(cells.columns)} cells saved, 8 expected")
    if wrong:
        raise LagError(f"word {word} was not written: {', '.join(wrong)}")


def measure(lines, miss, cells):
    """Figures of one run from its waveforms: lines, MISS outputs and {word: cells}."""
    vddp = supply(lines)
    start = evaluate_start(lines, vddp)
    for word in range(WORDS):
        if word not in cells:
            raise LagError(f"no cells of word {word}")
        check_cells(cells[word], start, vddp, word)

    loads = {name: charge(lines, name, start, vddp) for name in rising_lines(lines, start, vddp)}
    dummy = charge(lines, "sld", start, vddp)
    heaviest = max((name for name in loads if name in RUN_ON), key=loads.get)

    array_miss = [first_rise(miss, f"v(miss{word})", vddp / 2, start) for word in range(WORDS)]
    latest = int(np.argmax(array_miss))
    replica = first_rise(miss, "v(missr)", vddp / 2, start)
    figures = {"lag_ps": (replica - array_miss[latest]) * 1e12, "latest_word": latest,
               "q_sld_fc": dummy * 1e15, "q_heaviest_fc": loads[heaviest] * 1e15,
               "dummy_over_heaviest_pct": 100 * (dummy / loads[heaviest] - 1)}
    for name, value in loads.items():
        figures[f"q_{name}_fc"] = value * 1e15
    return figures, heaviest


def main():
    folder = waves.run_folder()
    lines = waves.read(folder / LINES_FILE)
    miss = waves.read(folder / MISS_FILE)
    cells = {word: waves.read(folder / CELLS_FILE.format(word=word)) for word in range(WORDS)}
    figures, heaviest = measure(lines, miss, cells)
    print(f"heaviest run-on line: {heaviest}")
    for name, value in figures.items():
        waves.report(name, value)


if __name__ == "__main__":
    main()
