"""Draw the datasheet plots from signoff run folders.

    python3 tools/plots.py search=FOLDER:LABEL retention=FOLDER:LABEL margin=FOLDER:LABEL wake=FOLDER:LABEL

Each FOLDER is one run of that bench (the folder that holds its waveform files), inside the project and given
relative to its root. LABEL names the corner and the run with its revision (for example "tt, CI run of abc1234").
Any subset may be given.
"""

import json
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from easematch import butterfly, margin, retention, waves  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"
SOURCES = OUT / "sources.json"  # the run folder, label and date of each plot, read by tools/datasheet.py
REVISION = re.compile(r"\b[0-9a-f]{7,40}\b")
FILES = {"search": "search.png", "retention": "butterfly.png", "margin": "margin.png", "wake": "wake.png"}


def search_plot(folder, label):
    pins = waves.read(Path(folder) / "search_pins.txt")
    ns = pins.time * 1e9
    figure, axes = plt.subplots(5, 1, sharex=True, figsize=(8, 5.5))
    axes[0].plot(ns, pins["v(clk)"], color="black", linewidth=0.8)
    axes[0].set_ylabel("CLK")
    for axis, word in zip(axes[1:], (0, 5, 10, 15)):
        axis.plot(ns, pins[f"v(match{word})"], linewidth=0.8)
        axis.set_ylabel(f"MATCH{word}")
    for axis in axes:
        axis.set_ylim(-0.2, 2.1)
        axis.set_yticks([0, 1.8])
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(f"Search bench, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "search.png", dpi=80)


def butterfly_curve(path):
    """The curve by the storage-node names of the drawn word if the file has them, else by the schematic's."""
    names = [retention.storage(*retention.BUTTERFLY_CELL, node, True) for node in ("d", "db")]
    header = Path(path).read_text().split("\n", 1)[0].lower() if Path(path).is_file() else ""
    if f"v({names[0]})".lower() in header:
        return butterfly.read_curve(path, *names)
    return butterfly.read_curve(path)


def butterfly_plot(folder, label):
    forced_d = butterfly_curve(Path(folder) / butterfly.FORCED_D)
    forced_db = butterfly_curve(Path(folder) / butterfly.FORCED_DB)
    margin = butterfly.snm(forced_d, forced_db)
    figure, axis = plt.subplots(figsize=(4.5, 4.5))
    axis.plot(forced_d[0], forced_d[1], label="d forced")
    axis.plot(forced_db[0], forced_db[1], label="db forced")
    axis.set_xlabel("d (V)")
    axis.set_ylabel("db (V)")
    axis.set_aspect("equal")
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title(f"Hold butterfly, {label}\nSNM {margin * 1e3:.0f} mV", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "butterfly.png", dpi=80)


def margin_plot(folder, label):
    search = waves.read(Path(folder) / margin.SEARCH_FILE)
    vddp = margin.supply(search)
    strobe = margin.strobe_time(search)
    ns = search.time * 1e9
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(ns, search["v(ml_match)"], label="ML, all digits matching")
    axis.plot(ns, search["v(ml_miss)"], label="ML, one digit mismatched")
    axis.plot(ns, search["v(strobe)"], color="grey", linewidth=0.8, label="STROBE")
    axis.axvline(strobe * 1e9, color="black", linestyle=":", linewidth=0.8)
    axis.set_ylim(-0.4, vddp + 0.3)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(loc="center right", fontsize=7)
    axis.set_title(f"Match lines at the strobe, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "margin.png", dpi=80)


WAKE_TRACES = [("v(wake)", "WAKE"), ("v(xdut.xcore.vddp)", "VDDP"), ("v(ready)", "READY")]


def wake_plot(folder, label):
    pins = waves.read(Path(folder) / "wake_pins.txt")
    ns = pins.time * 1e9
    flags = [f"v(match{word})" for word in range(16) if f"v(match{word})" in pins]
    if not flags:
        raise waves.WaveError(f"{folder}: no MATCH pin in wake_pins.txt")
    figure, axes = plt.subplots(len(WAKE_TRACES) + 2, 1, sharex=True, figsize=(8, 5.5))
    axes[0].plot(ns, pins["v(clk)"], color="black", linewidth=0.6)
    axes[0].set_ylabel("CLK")
    for axis, (name, title) in zip(axes[1:], WAKE_TRACES):
        axis.plot(ns, pins[name], linewidth=0.8)
        axis.set_ylabel(title)
    for name in flags:
        axes[-1].plot(ns, pins[name], linewidth=0.6)
    axes[-1].set_ylabel("MATCH")
    for axis in axes:
        axis.set_ylim(-0.2, 2.2)
        axis.set_yticks([0, 1.8])
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(f"Wake bench, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "wake.png", dpi=80)


PLOTS = {"search": search_plot, "retention": butterfly_plot, "margin": margin_plot, "wake": wake_plot}


def parse(arguments):
    chosen = {}
    for argument in arguments:
        kind, _, rest = argument.partition("=")
        folder, _, label = rest.partition(":")
        if kind not in PLOTS or not folder or not label:
            raise SystemExit(f"plots: cannot read '{argument}'; give KIND=FOLDER:LABEL with KIND one of "
                             f"{', '.join(PLOTS)}")
        if Path(folder).is_absolute() or ".." in Path(folder).parts:
            raise SystemExit(f"plots: {folder} is not a path inside the project; give it relative to its root")
        if not REVISION.search(label):
            raise SystemExit(f"plots: the label '{label}' names no revision of the run")
        chosen[kind] = (folder, label)
    if not chosen:
        raise SystemExit("usage: tools/plots.py KIND=FOLDER:LABEL ...")
    return chosen


def written(folder):
    """Date of the newest file in a run folder."""
    files = [path for path in Path(folder).iterdir() if path.is_file()] if Path(folder).is_dir() else []
    if not files:
        raise waves.WaveError(f"{folder} holds no file")
    newest = max(path.stat().st_mtime for path in files)
    return datetime.fromtimestamp(newest, timezone.utc).strftime("%Y-%m-%d")


def main():
    chosen = parse(sys.argv[1:])
    OUT.mkdir(parents=True, exist_ok=True)
    sources = json.loads(SOURCES.read_text()) if SOURCES.is_file() else {}
    for kind, (folder, label) in chosen.items():
        PLOTS[kind](ROOT / folder, label)
        sources[FILES[kind]] = {"folder": folder, "label": label, "date": written(ROOT / folder)}
    SOURCES.write_text(json.dumps(sources, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (waves.WaveError, margin.MarginError, butterfly.ButterflyError) as error:
        print(f"plots: {error}")
        sys.exit(1)
