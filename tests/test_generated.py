import json
import runpy
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "spice"))

from easematch import patterns  # noqa: E402
import gen_levels  # noqa: E402
import gen_patterns  # noqa: E402
import gen_search  # noqa: E402
import input_stage  # noqa: E402
import schematic  # noqa: E402


@pytest.mark.parametrize("script", sorted((ROOT / "cells").glob("*.py")), ids=lambda path: path.stem)
def test_committed_schematic_equals_its_script(script, monkeypatch):
    written = {}
    monkeypatch.setattr(schematic.Schematic, "write", lambda self, folder=None: written.update({self.name: self.text()}))
    runpy.run_path(str(script))
    assert list(written) == [script.stem]
    assert (ROOT / "cells" / f"{script.stem}.sch").read_text() == written[script.stem]


def test_committed_levels_equal_their_script():
    assert (ROOT / "spice/tcam_array.sp").read_text() == gen_levels.array()
    assert (ROOT / "spice/tcam_core.sp").read_text() == gen_levels.core()
    assert (ROOT / "spice/input_stage.sp").read_text() == input_stage.stage()


def test_committed_search_stimulus_equals_its_script():
    cycles = gen_search.program()
    drawn = patterns.word_is_drawn()
    assert (ROOT / "benches/search_stimulus.sp").read_text() == gen_search.stimulus(cycles, drawn)
    assert (ROOT / "benches/search_program.json").read_text() == gen_search.book_text(cycles, drawn)
    book = json.loads((ROOT / "benches/search_program.json").read_text())
    assert book["cycles"] == cycles


def test_committed_pattern_includes_equal_their_script():
    for name, text in gen_patterns.includes().items():
        assert (ROOT / "benches" / name).read_text() == text


def test_a_symbol_given_the_wrong_pins_fails():
    cell = schematic.Schematic("probe", [("A", "in")])
    with pytest.raises(ValueError):
        cell.instance("sky130_fd_pr/nfet_01v8.sym", "MX", {"D": "A", "G": "A"})


def test_search_program_covers_its_cases():
    cycles = gen_search.program()
    book = gen_search.expected(cycles)
    searches = [index for index, cycle in enumerate(cycles) if cycle["op"] == "search"]
    assert len(searches) == 16

    # one-digit misses in every position: some word differs from the key in exactly that cared digit
    positions = set()
    for index in searches:
        key = cycles[index]["key"]
        for row in book[index - 1]["cells"]:
            bits = [((row >> 2 * digit) & 1, (row >> 2 * digit + 1) & 1) for digit in range(8)]
            misses = [digit for digit, (a, b) in enumerate(bits) if (a and (key >> digit) & 1) or
                      (b and not (key >> digit) & 1)]
            if len(misses) == 1:
                positions.add(misses[0])
    assert positions == set(range(8))

    assert any(not any(book[index]["flags"]) for index in searches)
    assert any(after - before == 1 for before, after in zip(searches, searches[1:]))
    assert {cycles[index]["high_ns"] for index in searches} == {5.0, 6.0}

    # a write whose row's flag in the next search differs from what the old contents give
    dependent = 0
    for index in searches:
        before = cycles[index - 1]
        if before["op"] == "write":
            row = before["addr"]
            old = gen_search.flags_of(book[index - 2]["cells"], cycles[index]["key"])[row]
            dependent += old != book[index]["flags"][row]
    assert dependent >= 1
    assert any(cycle["op"] == "search+write" for cycle in cycles)


def test_search_stimulus_names_follow_the_drawn_word():
    cycles = gen_search.program()
    assert "xw0.xd0.xa.d" in gen_search.stimulus(cycles, False)
    drawn = gen_search.stimulus(cycles, True)
    assert "xw0.xd0_xa_d" in drawn and "xw0.xd0.xa.d" not in drawn
    # the replica word is held by its own include, which follows the same names
    assert "xtiming" not in drawn
