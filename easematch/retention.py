"""Retention bench: VSSA of the powered-down array, then the hold butterfly of one cell at that VSSA."""

import re
import sys
from pathlib import Path

from . import butterfly, waves
from .decks import NUMBER, DeckError, deck_text, drawn, environment, run_deck, storage

ROOT = Path(__file__).resolve().parent.parent
SUPPLY_DECK = ROOT / "benches" / "retention_supply.sp"
BUTTERFLY_DECK = ROOT / "benches" / "retention_butterfly.sp"
BUTTERFLY_CELL = ("xret", 0, "a")  # word instance, digit and cell of the butterfly latch

RetentionError = DeckError


def pattern(flat):
    """.ic lines holding the high node of every latch: digit (w + k) mod 3 of word w, then the replica word."""
    high = {0: ("d", "db"), 1: ("db", "d"), 2: ("db", "db")}  # cells A and B for digits 0, 1 and X
    held = []
    for word in range(16):
        for digit in range(8):
            for cell, node in zip("ab", high[(word + digit) % 3]):
                held.append(storage(f"xarray.xw{word}", digit, cell, node, flat))
    for digit in range(8):
        for cell, node in zip("ab", high[0 if digit == 0 else 2]):
            held.append(storage("xtiming.xw", digit, cell, node, flat))
    return [".ic " + " ".join(f"v({name})={{vdd}}" for name in held[at:at + 4]) for at in range(0, len(held), 4)]


def solved_vssa(log):
    """VSSA that the supply run printed, once."""
    found = re.findall(rf"(?m)^vssa_solved\s*=\s*({NUMBER})\s*$", log)
    if len(found) != 1:
        raise RetentionError(f"the supply run printed vssa_solved {len(found)} times; once is expected")
    return float(found[0])


def main():
    folder, header, netlist, netlist_text, vdd = environment()
    supply = [("vdd", vdd)]
    flat = drawn(netlist_text)

    # VSSA OF THE SLEEPING ARRAY
    text = deck_text(SUPPLY_DECK, header, netlist, netlist_text, supply, pattern(flat))
    vssa = solved_vssa(run_deck(text, folder, "supply"))
    waves.report("vssa_v", vssa)

    # BUTTERFLY ON A BENCH VSSA
    cell = {node: storage(*BUTTERFLY_CELL, node, flat) for node in ("d", "db")}
    rename = {storage(*BUTTERFLY_CELL, node, False): name for node, name in cell.items()}
    text = deck_text(BUTTERFLY_DECK, header, netlist, netlist_text, [*supply, ("vssa", f"{vssa:.6g}")],
                     rename=rename)
    run_deck(text, folder, "butterfly")
    curves = [butterfly.read_curve(folder / name, cell["d"], cell["db"])
              for name in (butterfly.FORCED_D, butterfly.FORCED_DB)]
    waves.report("snm_mv", butterfly.snm(*curves) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (RetentionError, butterfly.ButterflyError, waves.WaveError) as error:
        print(f"retention: {error}")
        sys.exit(1)
