"""Draw the datasheet plots from signoff run folders: python3 tools/plots.py SEARCH_RUN RETENTION_RUN."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from easematch import butterfly, retention, waves  # noqa: E402

OUT = Path(__file__).resolve().parent.parent / "doc" / "plots"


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


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: tools/plots.py SEARCH_RUN SEARCH_LABEL RETENTION_RUN RETENTION_LABEL")
    OUT.mkdir(parents=True, exist_ok=True)
    search_plot(sys.argv[1], sys.argv[2])
    butterfly_plot(sys.argv[3], sys.argv[4])


if __name__ == "__main__":
    main()
