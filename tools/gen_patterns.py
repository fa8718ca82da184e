"""Types out the stored-pattern, replica-hold and cell-save includes of the whole-macro benches."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from easematch import patterns  # noqa: E402

CELLS_FILE = "wake_cells.txt"


def includes():
    """The text of every generated include, keyed by its path under benches/."""
    files = {
        "pattern_wake.sp": (["* The high node of every cell of the wake pattern, at the operating point or the reset start."]
                            + patterns.ic_lines(patterns.WAKE)),
        "pattern_energy.sp": (["* The high node of every cell of the energy pattern, at the operating point or the reset start."]
                              + patterns.ic_lines(patterns.ENERGY)),
        "replica_hold.sp": (["* Replica word latches, in the state that its tied bit lines write."]
                            + patterns.replica_lines()),
        "wake_cells.sp": patterns.cell_saves(CELLS_FILE),
    }
    return {name: patterns.header(name) + "\n".join(lines) + "\n" for name, lines in files.items()}


if __name__ == "__main__":
    for name, text in includes().items():
        (ROOT / "benches" / name).write_text(text)
