"""Retention bench: VSSA of the powered-down array, then the hold butterfly of one cell at that VSSA."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import butterfly, waves

ROOT = Path(__file__).resolve().parent.parent
SUPPLY_DECK = ROOT / "benches" / "retention_supply.sp"
BUTTERFLY_DECK = ROOT / "benches" / "retention_butterfly.sp"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
INCLUDE = re.compile(r"(?im)^(\.include\s+)(\S+)\s*$")
SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")
BUTTERFLY_CELL = ("xret", 0, "a")  # word instance, digit and cell of the butterfly latch


class RetentionError(RuntimeError):
    pass


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in SUBCKT.findall(text)}


def inline(path, defined, done, seen=()):
    """The file with its includes read in once each, leaving out subcircuits that the run's netlist defines."""
    path = path.resolve()
    if path in seen:
        raise RetentionError(f"{path} includes itself")
    if not path.is_file():
        raise RetentionError(f"{path} is missing")
    if path in done:
        return ""
    done.add(path)
    lines, skipping = [], None
    for line in path.read_text().split("\n"):
        include = INCLUDE.match(line)
        opened = SUBCKT.match(line)
        if skipping:
            if re.match(r"(?i)^\s*\.ends\b", line):
                skipping = None
        elif opened and opened[1].lower() in defined:
            skipping = opened[1]
        elif include:
            lines.append(inline(path.parent / include[2], defined, done, (*seen, path)))
        else:
            lines.append(line)
    if skipping:
        raise RetentionError(f"{path}: .subckt {skipping} has no .ends")
    return "\n".join(lines)


def deck_text(deck, header, netlist, netlist_text, params=(), extra=(), rename=None):
    """The deck with the run's models and cells, our own levels read in, and lines added before .end.

    params override the deck's own .param lines, because the last definition wins; extra lines (the stored
    pattern) follow them. rename maps node names of the deck to the names of the netlist in use.
    """
    title, body = deck.read_text().split("\n", 1)
    if not re.search(r"(?m)^\.end\s*$", body):
        raise RetentionError(f"{deck} has no .end line")
    for old, new in (rename or {}).items():
        body = re.sub(rf"{re.escape(old)}(?![\w.])", new, body)
    defined, done = subcircuits(netlist_text), set()
    body = INCLUDE.sub(lambda match: inline(deck.parent / match[2], defined, done), body)
    added = "".join(f".param {key}={value}\n" for key, value in params) + "".join(f"{line}\n" for line in extra)
    body = re.sub(r"(?m)^\.end\s*$", lambda match: added + ".end", body)
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body])


def drawn(netlist_text):
    """True where the run's netlist holds the extracted word, whose inner nets are flat."""
    return "tcam_word" in subcircuits(netlist_text)


def storage(word, digit, cell, node, flat):
    """A storage node below a tcam_word instance: word.xd0.xa.d, or word.xd0_xa_d once the word is drawn."""
    inner = ("_" if flat else ".").join([f"xd{digit}", f"x{cell}", node])
    return f"{word}.{inner}"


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


def run_deck(text, folder, name):
    """Run the deck text in folder and return its log."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise RetentionError(f"ngspice failed on {path.name} (exit {done.returncode}); see {log}")
    return text


def solved_vssa(log):
    """VSSA that the supply run printed, once."""
    found = re.findall(rf"(?m)^vssa_solved\s*=\s*({NUMBER})\s*$", log)
    if len(found) != 1:
        raise RetentionError(f"the supply run printed vssa_solved {len(found)} times; once is expected")
    return float(found[0])


def main():
    folder = waves.run_folder()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RetentionError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if not Path(netlist).is_file():
        raise RetentionError(f"{netlist} is missing")
    netlist_text = Path(netlist).read_text(errors="replace")
    supply = [("vdd", os.environ.get("SIGNOFF_VDD", ""))]
    if not supply[0][1]:
        raise RetentionError("SIGNOFF_VDD must be set")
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
