"""Types out the search bench's stimulus (benches/search_stimulus.sp) and its program (benches/search_program.json)."""

import json
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from easematch import patterns, reference  # noqa: E402

PERIOD_NS = 10.0
HIGH_NS = 5.0  # CLK at 50% duty
SHORT_LOW_HIGH_NS = 6.0  # CLK low for 4 ns, the shortest that the pins allow and the whole precharge window
FIRST_EDGE_NS = 10.0
EDGE_NS = 0.1
RESET_END_NS = 4.0
WAKE_RISE_NS = 5.0
WAKE_CYCLES = 4  # READY rises just after the edge at 40 ns at every corner, so the first write is taken at 50 ns
SEED = 20261224
LEVEL = {0: "0", 1: "{vdd}"}
LINEAR_STEP_NS = 0.5


def cell_path(drawn):
    """Storage node d of one cell of the array, by word, digit and side."""
    inner = "xd{digit}_x{side}_d" if drawn else "xd{digit}.x{side}.d"
    return "xdut.xcore.xarray.xw{word}." + inner


# PROGRAM
def cared(words, row, digit):
    return (words[row][1] >> digit) & 1


def miss_key(draw, word, digit):
    """A key that the word matches in every digit but one, with random bits where the word stores X."""
    value, care = word
    key = (value & care) | (draw.getrandbits(8) & ~care & 0xFF)
    return key ^ (1 << digit)


def cycle(op, high=HIGH_NS, addr=0, wdata=0, wcare=0, key=0):
    return {"op": op, "high_ns": high, "addr": addr, "wdata": wdata, "wcare": wcare, "key": key}


def program(seed=SEED):
    """Wake-up, a write to every row, then 16 searches with writes and idle cycles among them.

    The searches cover a one-digit miss in every digit position, back-to-back searches, a key that matches no
    word, writes followed on the next edge by a search whose flag depends on them, a write and a search on the
    same edge, and a CLK low time of 4 ns.
    """
    draw = random.Random(seed)
    words = []
    for row in range(reference.WORDS):
        care = 0 if row == reference.WORDS - 1 else draw.getrandbits(8) | draw.getrandbits(8)
        words.append((draw.getrandbits(8), care))
    cycles = [cycle("idle") for _ in range(WAKE_CYCLES)]
    cycles += [cycle("write", addr=row, wdata=value, wcare=care, key=draw.getrandbits(8))
               for row, (value, care) in enumerate(words)]
    stored = list(words)
    used = set()

    def noise():
        return {"addr": draw.getrandbits(4), "wdata": draw.getrandbits(8), "wcare": draw.getrandbits(8)}

    def target(digit):
        rows = [row for row in range(reference.WORDS) if row not in used and cared(stored, row, digit)]
        row = draw.choice(rows)
        used.add(row)
        return row

    def miss(digit, high):
        return cycle("search", high, key=miss_key(draw, stored[target(digit)], digit), **noise())

    def write(row, value, care, high, op="write"):
        stored[row] = (value, care)
        return cycle(op, high, addr=row, wdata=value, wcare=care, key=draw.getrandbits(8))

    def dependent(key, high):
        """A write of a row that the key misses, to a value that it matches, then that search."""
        rows = [row for row in range(reference.WORDS) if not reference.matches(*stored[row], key)]
        row = draw.choice(rows)
        return [write(row, key, 0xFF, high), cycle("search", high, key=key, **noise())]

    # CLK AT 50% DUTY
    cycles += [miss(0, HIGH_NS), miss(1, HIGH_NS), cycle("idle", **noise()), miss(2, HIGH_NS)]
    cycles += dependent(miss_key(draw, stored[target(3)], 3), HIGH_NS)
    cycles.append(write(reference.WORDS - 1, draw.getrandbits(8), 0xFF, HIGH_NS, op="search+write"))
    for attempt in range(1000):
        row = target(4)
        key = miss_key(draw, stored[row], 4)
        if not any(reference.flags(stored, key)):
            break
        used.discard(row)
    else:
        raise ValueError("no one-digit miss in digit 4 matches no word; draw another seed")
    cycles.append(cycle("search", key=key, **noise()))

    # CLK LOW FOR 4 NS
    short = SHORT_LOW_HIGH_NS
    cycles += [miss(5, short), miss(6, short), miss(7, short)]
    exact = stored[draw.randrange(reference.WORDS)][0]
    cycles += [cycle("search", short, key=exact, **noise()), cycle("search", short, key=~exact & 0xFF, **noise())]
    cycles += dependent(draw.getrandbits(8), short)
    for number in range(5):
        value, care = stored[draw.randrange(reference.WORDS)]
        cycles.append(cycle("search", short, key=(value & care) | (draw.getrandbits(8) & ~care & 0xFF), **noise()))
        if number == 1:
            cycles.append(cycle("idle", short, **noise()))
    return cycles


def power_up(seed=SEED + 1):
    """Seeded power-up state of the array: per word, bit 2k is cell A and bit 2k + 1 cell B of digit k."""
    draw = random.Random(seed)
    return [draw.getrandbits(2 * reference.DIGITS) for _ in range(reference.WORDS)]


def cell_bits(value, care):
    return sum((a << 2 * digit) | (b << 2 * digit + 1) for digit, (a, b) in enumerate(reference.encode(value, care)))


def flags_of(cells, key):
    return [int(reference.cell_matches([((row >> 2 * digit) & 1, (row >> 2 * digit + 1) & 1)
                                        for digit in range(reference.DIGITS)], key)) for row in cells]


def expected(cycles, start=None):
    """Per cycle: the cell bits of every row after it, and the flags after it (None before the first search)."""
    cells = list(power_up() if start is None else start)
    flags, out = None, []
    for item in cycles:
        if item["op"] in ("write", "search+write"):
            cells[item["addr"]] = cell_bits(item["wdata"], item["wcare"])
        elif item["op"] == "search":
            flags = flags_of(cells, item["key"])
        out.append({"cells": list(cells), "flags": flags})
    return out


# STIMULUS
def pins(item):
    """Pin levels for one cycle."""
    levels = {"SE": int(item["op"] in ("search", "search+write")), "WE": int(item["op"] in ("write", "search+write"))}
    for bit in range(8):
        levels[f"KEY{bit}"] = (item["key"] >> bit) & 1
        levels[f"WDATA{bit}"] = (item["wdata"] >> bit) & 1
        levels[f"WCARE{bit}"] = (item["wcare"] >> bit) & 1
    for bit in range(4):
        levels[f"ADDR{bit}"] = (item["addr"] >> bit) & 1
    return levels


def pwl(points):
    return " ".join(f"{time:.6g}n {level}" for time, level in points)


def rise(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def stimulus(cycles, drawn=False):
    """Each input changes at the falling CLK edge before its cycle's rising edge."""
    names = list(pins(cycles[0]))
    lines = ["* Generated by tools/gen_search.py; edit the script, not this file.", "", "* INPUT SOURCES"]
    for name in names:
        points, level = [(0, 0)], 0
        for index, item in enumerate(cycles):
            new = pins(item)[name]
            change = rise(index) - PERIOD_NS / 2 if index == 0 else rise(index - 1) + cycles[index - 1]["high_ns"]
            if new != level:
                points += [(change, LEVEL[level]), (change + EDGE_NS, LEVEL[new])]
                level = new
        lines.append(f"vsrc_{name.lower()} src_{name.lower()} 0 pwl({pwl(points)})")
    end = rise(len(cycles))
    clock = [(0, 0)]
    for index in range(len(cycles) + 1):
        high = cycles[min(index, len(cycles) - 1)]["high_ns"]
        clock += [(rise(index) - EDGE_NS / 2, 0), (rise(index) + EDGE_NS / 2, "{vdd}"),
                  (rise(index) + high - EDGE_NS / 2, "{vdd}"), (rise(index) + high + EDGE_NS / 2, 0)]
    lines.append(f"vsrc_clk src_clk 0 pwl({pwl(clock)})")
    lines.append(f"vsrc_rst_n src_rst_n 0 pwl(0n 0 {RESET_END_NS}n 0 {RESET_END_NS + EDGE_NS}n {{vdd}})")
    lines.append(f"vsrc_wake src_wake 0 pwl(0n 0 {WAKE_RISE_NS}n 0 {WAKE_RISE_NS + EDGE_NS}n {{vdd}})")

    path = cell_path(drawn)
    pins_saved = ["v(CLK)", "v(READY)"] + [f"v(MATCH{word})" for word in range(reference.WORDS)]
    cells = [f"v({path.format(word=word, digit=digit, side=side)})"
             for word in range(reference.WORDS) for digit in range(reference.DIGITS) for side in "ab"]
    lines += ["", "* RESET STATE",
              "* The run starts without an operating point, from the reset state: RST_N low, VDDP and VSSA at 0 V,",
              "* and the array in a seeded power-up state, as silicon would power up. The high node of every latch is",
              "* set by .ic and every other node starts at 0 V. WAKE rises after RST_N, and the macro wakes up during",
              "* the idle cycles before the first write."]
    held = []
    for word, row in enumerate(power_up()):
        for digit in range(reference.DIGITS):
            for side in "ab":
                bit = (row >> (2 * digit + (side == "b"))) & 1
                node = path.format(word=word, digit=digit, side=side)
                held.append(f"v({node})={{vdd}}" if bit else f"v({node}b)={{vdd}}")
    lines += [f".ic {' '.join(group)}" for group in chunks(held, 4)]
    lines += ["", f".param tstop={end + 2:.4g}n", f".tran {LINEAR_STEP_NS}n {{tstop}} 0 {{tmax}} uic",
              "", "* SAVED NODES"]
    lines += [f".save {' '.join(group)}" for group in chunks(pins_saved + cells, 8)]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata search_pins.txt {' '.join(pins_saved)}",
              "* Cells are written on the linear grid of the .tran step to keep the file small.",
              f"linearize {' '.join(cells)}", f"wrdata search_cells.txt {' '.join(cells)}", ".endc", ""]
    return "\n".join(lines)


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def book_text(cycles, drawn=False):
    """The program as JSON, one cycle a line."""
    head = {"generated_by": "tools/gen_search.py; edit the script, not this file", "period_ns": PERIOD_NS, "first_edge_ns": FIRST_EDGE_NS, "seed": SEED, "cell_path": cell_path(drawn)}
    lines = ["{"] + [f" {json.dumps(key)}: {json.dumps(value)}," for key, value in head.items()]
    for key, items in (("cycles", cycles), ("expected", expected(cycles))):
        lines.append(f' "{key}": [')
        lines += [f"  {json.dumps(item)}," for item in items]
        lines[-1] = lines[-1].rstrip(",")
        lines.append(" ],")
    lines[-1] = " ]"
    return "\n".join(lines + ["}", ""])


def main():
    cycles = program()
    drawn = patterns.word_is_drawn()
    (ROOT / "benches/search_stimulus.sp").write_text(stimulus(cycles, drawn))
    (ROOT / "benches/search_program.json").write_text(book_text(cycles, drawn))


if __name__ == "__main__":
    main()
