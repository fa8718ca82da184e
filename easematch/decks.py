"""Decks of a command bench: the run's models and cells, our own SPICE levels read in, and ngspice runs."""

import os
import re
import subprocess
from pathlib import Path

from . import waves

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
INCLUDE = re.compile(r"(?im)^(\.include\s+)(\S+)\s*$")
SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")


class DeckError(RuntimeError):
    pass


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in SUBCKT.findall(text)}


def inline(path, defined, done, seen=()):
    """The file with its includes read in once each, leaving out subcircuits that the run's netlist defines."""
    path = path.resolve()
    if path in seen:
        raise DeckError(f"{path} includes itself")
    if not path.is_file():
        raise DeckError(f"{path} is missing")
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
        raise DeckError(f"{path}: .subckt {skipping} has no .ends")
    return "\n".join(lines)


def deck_text(deck, header, netlist, netlist_text, params=(), extra=(), rename=None):
    """The deck with the run's models and cells, our own levels read in, and lines added before .end.

    params override the deck's own .param lines, because the last definition wins; extra lines (the stored
    pattern) follow them. rename maps node names of the deck to the names of the netlist in use.
    """
    title, body = deck.read_text().split("\n", 1)
    if not re.search(r"(?m)^\.end\s*$", body):
        raise DeckError(f"{deck} has no .end line")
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


def run_deck(text, folder, name):
    """Run the deck text in folder and return its log."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise DeckError(f"ngspice failed on {path.name} (exit {done.returncode}); see {log}")
    return text



def environment():
    """(run folder, header, netlist, netlist text, supply) that signoff gives a command bench."""
    folder = waves.run_folder()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if not Path(netlist).is_file():
        raise DeckError(f"{netlist} is missing")
    supply = os.environ.get("SIGNOFF_VDD", "")
    if not supply:
        raise DeckError("SIGNOFF_VDD must be set")
    return folder, header, netlist, Path(netlist).read_text(errors="replace"), supply
