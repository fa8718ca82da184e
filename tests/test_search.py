import numpy as np
import pytest

from easematch import reference, search, waves

VDD = 1.8
NS = 1e-9


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def book_of(flag_sets):
    """idle, then a search per flag set, each followed by an idle cycle."""
    cycles, expected = [{"op": "idle"}], [{"flags": None, "words": []}]
    for flags in flag_sets:
        cycles += [{"op": "search"}, {"op": "idle"}]
        expected += [{"flags": flags, "words": []}, {"flags": flags, "words": []}]
    return {"period_ns": 10.0, "cycles": cycles, "expected": expected}


def pins_of(book, delays, glitch=None):
    """CLK with edges at 10, 20, ... ns; each flag ramps 0.2 ns to its new value after its delay."""
    time = np.linspace(0, (len(book["cycles"]) + 1) * 10 * NS, 20001)
    clock = np.zeros_like(time)
    for index in range(len(book["cycles"])):
        edge = (10 + 10 * index) * NS
        clock = np.maximum(clock, np.where((time >= edge) & (time < edge + 5 * NS), VDD, 0))
    columns = {"v(clk)": clock}
    for word in range(reference.WORDS):
        volts = np.zeros_like(time)
        level = 0
        for index, cycle in enumerate(book["cycles"]):
            want = book["expected"][index]["flags"]
            if cycle["op"] != "search" or want[word] == level:
                continue
            start = (10 + 10 * index) * NS + delays.get((index, word), 2 * NS)
            volts = np.where(time >= start, ramp(time, start, start + 0.2 * NS, level * VDD, want[word] * VDD), volts)
            level = want[word]
        columns[f"v(match{word})"] = volts
    if glitch:
        word, at = glitch
        name = f"v(match{word})"
        pulse = (time > at) & (time < at + 0.5 * NS)
        columns[name] = np.where(pulse, VDD - columns[name], columns[name])
    return waves.Waves(time, columns)


def flags(*words):
    return [int(word in words) for word in range(reference.WORDS)]


def test_settle_time_of_a_rising_ramp():
    time = np.linspace(0, 10 * NS, 10001)
    volts = ramp(time, 1 * NS, 2 * NS, 0, VDD)
    assert search.settle_time(time, volts, 0, 5 * NS, VDD) == pytest.approx(1.9 * NS, rel=1e-3)


def test_settle_time_of_a_falling_ramp():
    time = np.linspace(0, 10 * NS, 10001)
    volts = ramp(time, 3 * NS, 4 * NS, VDD, 0)
    assert search.settle_time(time, volts, 1 * NS, 8 * NS, VDD) == pytest.approx(2.9 * NS, rel=1e-3)


def test_a_flag_that_has_not_settled_fails():
    time = np.linspace(0, 10 * NS, 1001)
    volts = ramp(time, 1 * NS, 20 * NS, 0, VDD)
    with pytest.raises(search.SearchError):
        search.settle_time(time, volts, 0, 10 * NS, VDD)


def test_all_flags_right_and_the_slowest_flag_sets_the_time():
    book = book_of([flags(3), flags(5)])
    for slow in (1, 3):  # the slow flag in the first search, then in the second
        delays = {(slow, 3 if slow == 1 else 5): 3.5 * NS}
        correct, worst, glitches = search.judge_flags(pins_of(book, delays), book, VDD)
        assert correct == 32
        assert glitches == 0
        assert worst == pytest.approx(3.5 * NS + 0.2 * NS * 0.9, rel=1e-2)


def test_a_pulse_on_a_held_flag_is_counted_wrong():
    book = book_of([flags(3), flags(5)])
    correct, _, glitches = search.judge_flags(pins_of(book, {}, glitch=(7, 25 * NS)), book, VDD)
    assert glitches == 1
    assert correct == 31


def test_a_wrong_flag_is_counted():
    book = book_of([flags(3), flags(5)])
    pins = pins_of(book, {})
    book["expected"][3]["flags"] = flags(5, 6)
    correct, _, _ = search.judge_flags(pins, book, VDD)
    assert correct <= 31


def test_a_flag_high_before_the_first_search_is_counted_wrong():
    book = book_of([flags(3), flags(5)])
    pins = pins_of(book, {}, glitch=(9, 12 * NS))
    correct, _, glitches = search.judge_flags(pins, book, VDD)
    assert glitches == 1
    assert correct == 31


def test_too_few_clock_edges_fail():
    book = book_of([flags(3), flags(5)])
    pins = pins_of(book, {})
    book["cycles"] += [{"op": "idle"}] * 3
    with pytest.raises(search.SearchError):
        search.judge_flags(pins, book, VDD)


def cells_of(rows, time, path, flip=None):
    """Storage nodes holding the given row masks; flip = (word, digit, side, after) turns one over."""
    columns = {}
    for word, bits in enumerate(rows):
        for digit in range(8):
            for side, shift in (("a", 2 * digit), ("b", 2 * digit + 1)):
                level = np.full_like(time, ((bits >> shift) & 1) * VDD)
                if flip and flip[:3] == (word, digit, side):
                    level = np.where(time > flip[3], VDD - level, level)
                columns[f"v({path.format(word=word, digit=digit, side=side)})"] = level
    return waves.Waves(time, columns)


def test_cells_against_the_reference():
    path = "w{word}.d{digit}.{side}"
    before = [0b0110] + [0] * 15
    after = [0b0110, 0, 0b0100100] + [0] * 13  # row 2 written in cycle 1
    book = {"period_ns": 10.0, "cycles": [{"op": "idle"}, {"op": "write", "addr": 2}, {"op": "idle"}],
            "expected": [{"cells": before}, {"cells": after}, {"cells": after}]}
    time = np.linspace(0, 40 * NS, 81)
    edges = [10 * NS, 20 * NS, 30 * NS]
    written = np.where(time > 25 * NS, 1, 0)
    good = cells_of(after, time, path)
    good.columns["v(w2.d1.a)"] = written * VDD  # bit 2 of row 2 rises with the write
    good.columns["v(w2.d2.b)"] = written * VDD  # bit 5
    assert search.judge_cells(good, book, edges, VDD, path) == 0
    # an unwritten row that flips in the last cycle, and the same flip seen from the other side
    for side in "ab":
        bad = cells_of(after, time, path, flip=(7, 3, side, 35 * NS))
        bad.columns["v(w2.d1.a)"] = good.columns["v(w2.d1.a)"]
        bad.columns["v(w2.d2.b)"] = good.columns["v(w2.d2.b)"]
        assert search.judge_cells(bad, book, edges, VDD, path) == 1
    # a write that lands a cycle late is wrong once
    late = cells_of(after, time, path)
    late.columns["v(w2.d1.a)"] = np.where(time > 33 * NS, VDD, 0.0)
    late.columns["v(w2.d2.b)"] = written * VDD
    assert search.judge_cells(late, book, edges, VDD, path) == 1


def test_cells_with_a_row_missing_from_the_program_fail():
    book = {"period_ns": 10.0, "cycles": [{"op": "idle"}], "expected": [{"cells": [0] * 15}]}
    time = np.linspace(0, 20 * NS, 41)
    with pytest.raises(search.SearchError):
        search.judge_cells(cells_of([0] * 16, time, "w{word}.d{digit}.{side}"), book, [10 * NS], VDD,
                           "w{word}.d{digit}.{side}")


def test_reference_codes():
    assert reference.encode(0b10, 0b11)[:2] == [(1, 0), (0, 1)]
    assert reference.encode(0b10, 0b01)[1] == (0, 0)
    assert reference.flags([(0b1010, 0xFF), (0b1011, 0xFE)], 0b1010) == [1, 1]
    assert reference.flags([(0b1010, 0xFF), (0b1011, 0xFE)], 0b1011) == [0, 1]
    assert reference.matches(0b1010, 0xFF, 0b1010) and not reference.matches(0b1010, 0xFF, 0b1011)
    assert reference.matches(0b1011, 0xFE, 0b1010)
    for value, care, key in [(0x5A, 0xF0, 0x53), (0x5A, 0xFF, 0x5A), (0x5A, 0x0F, 0xA5)]:
        assert reference.cell_matches(reference.encode(value, care), key) == reference.matches(value, care, key)


def test_missing_and_garbled_wave_files_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(clk)\n 0 0\n 1e-9 nonsense\n")
    with pytest.raises(waves.WaveError):
        waves.read(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time v(clk)\n 0 0 5\n 1e-9 1\n")
    with pytest.raises(waves.WaveError):
        waves.read(short)


def test_supply_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert search.supply() == 1.62


@pytest.mark.parametrize("value", [None, "", "high"])
def test_missing_or_garbled_supply_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(search.SearchError, match="SIGNOFF_VDD"):
        search.supply()
