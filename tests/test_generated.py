import json
import runpy
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "spice"))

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
    assert (ROOT / "benches/search_stimulus.sp").read_text() == gen_search.stimulus(cycles)
    book = json.loads((ROOT / "benches/search_program.json").read_text())
    assert book["cycles"] == cycles
    assert book["expected"] == json.loads(json.dumps(gen_search.expected(cycles)))


def test_committed_pattern_includes_equal_their_script():
    for name, text in gen_patterns.includes().items():
        assert (ROOT / "benches" / name).read_text() == text


def test_a_symbol_given_the_wrong_pins_fails():
    cell = schematic.Schematic("probe", [("A", "in")])
    with pytest.raises(ValueError):
        cell.instance("sky130_fd_pr/nfet_01v8.sym", "MX", {"D": "A", "G": "A"})
