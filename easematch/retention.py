"""Retention bench: VSSA of the powered-down core, then the hold butterfly of one cell at that VSSA."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import butterfly, waves

ROOT = Path(__file__).resolve().parent.parent
CORE_DECK = ROOT / "benches" / "retention_core.sp"
BUTTERFLY_DECK = ROOT / "benches" / "retention_butterfly.sp"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
INCLUDE = re.compile(r"(?im)^(\.include\s+)(\S+)\s*$")


class RetentionError(RuntimeError):
    pass


def deck_text(deck, header, netlist, params=()):
    """The deck with the run's models and cells, our own levels by full path, and params that override its own."""
    title, body = deck.read_text().split("\n", 1)
    body = INCLUDE.sub(lambda match: match[1] + str((deck.parent / match[2]).resolve()), body)
    if not re.search(r"(?m)^\.end\s*$", body):
        raise RetentionError(f"{deck} has no .end line")
    extra = "".join(f".param {key}={value}\n" for key, value in params)
    body = re.sub(r"(?m)^\.end\s*$", lambda match: extra + ".end", body)
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body])


def run_deck(deck, folder, header, netlist, name, params=()):
    """Run the deck in folder and return its log."""
    path = folder / f"{name}.sp"
    path.write_text(deck_text(deck, header, netlist, params))
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise RetentionError(f"ngspice failed on {path.name} (exit {done.returncode}); see {log}")
    return text


def solved_vssa(log):
    """VSSA that the core's operating point printed, once."""
    found = re.findall(rf"(?m)^vssa_solved\s*=\s*({NUMBER})\s*$", log)
    if len(found) != 1:
        raise RetentionError(f"the core run printed vssa_solved {len(found)} times; once is expected")
    return float(found[0])


def main():
    folder = waves.run_folder()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RetentionError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    supply = [("vdd", os.environ.get("SIGNOFF_VDD", ""))]
    if not supply[0][1]:
        raise RetentionError("SIGNOFF_VDD must be set")

    vssa = solved_vssa(run_deck(CORE_DECK, folder, header, netlist, "core", supply))
    waves.report("vssa_v", vssa)
    # The decks' own .param lines come first, and the last definition wins.
    run_deck(BUTTERFLY_DECK, folder, header, netlist, "butterfly", [*supply, ("vssa", f"{vssa:.6g}")])
    margin = butterfly.snm(butterfly.read_curve(folder / butterfly.FORCED_D, butterfly.CELL),
                           butterfly.read_curve(folder / butterfly.FORCED_DB, butterfly.CELL))
    waves.report("snm_mv", margin * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (RetentionError, butterfly.ButterflyError, waves.WaveError) as error:
        print(f"retention: {error}")
        sys.exit(1)
