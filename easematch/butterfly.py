"""Hold static noise margin of one latch from its butterfly curves."""

import math
from pathlib import Path

import numpy as np

from . import waves

CELL = "xret.xd0.xa"  # the butterfly cell of the retention bench
FORCED_D = "butterfly_d.txt"  # d swept, db follows
FORCED_DB = "butterfly_db.txt"  # db swept, d follows
POINTS = 2001


class ButterflyError(ValueError):
    pass


def read_curve(path, d_name=f"{CELL}.d", db_name=f"{CELL}.db"):
    """(d, db) node voltages of one DC sweep written by wrdata, by the nodes' names."""
    path = Path(path)
    if not path.is_file():
        raise ButterflyError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise ButterflyError(f"{path} is empty")
    names = [word.lower() for word in lines[0].split()]
    wanted = [f"v({d_name})".lower(), f"v({db_name})".lower()]
    for name in wanted:
        if name not in names:
            raise ButterflyError(f"{path} has no column {name}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ButterflyError(f"{path}: {error}") from None
    if rows.ndim != 2 or len(rows) < 3 or rows.shape[1] != len(names):
        raise ButterflyError(f"{path}: fewer than three rows, or rows of the wrong length")
    if not np.all(np.isfinite(rows)):
        raise ButterflyError(f"{path} holds a value that is not a number")
    return rows[:, names.index(wanted[0])], rows[:, names.index(wanted[1])]


def rotated(x, y):
    """The curve in axes turned by 45 degrees, sorted along u; v as a function of u."""
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    step = np.diff(u)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise ButterflyError("a transfer curve turns back on itself, so it is not an inverter's")
    order = np.argsort(u)
    return u[order], v[order]


def lobes(forced_d, forced_db):
    """Sides in volts of the largest squares in the two lobes (upper left, lower right).

    forced_d and forced_db are (d, db) pairs from the sweep of d and of db. A cell with one stable state has
    no pair of lobes and gives zero for both.
    """
    u_one, v_one = rotated(*forced_d)
    u_two, v_two = rotated(*forced_db)
    low, high = max(u_one[0], u_two[0]), min(u_one[-1], u_two[-1])
    if high <= low:
        raise ButterflyError("the two transfer curves do not overlap")
    u = np.linspace(low, high, POINTS)
    gap = np.interp(u, u_one, v_one) - np.interp(u, u_two, v_two)

    # The sweep of d gives db = f(d), which bounds the upper left lobe from above and the lower right one
    # from below, so the gap is positive in the first and negative in the second. The lobes meet at the
    # metastable point, where the gap falls through zero. Noise where the curves run together at the rails
    # can add crossings, so the one that leaves the largest smaller lobe is taken.
    falls = np.flatnonzero((gap[:-1] > 0) & (gap[1:] <= 0))
    if not len(falls):
        return 0.0, 0.0
    sides = [(np.max(gap[:at + 1]), np.max(-gap[at + 1:])) for at in falls]
    upper_left, lower_right = max(sides, key=min)
    return upper_left / math.sqrt(2), lower_right / math.sqrt(2)


def snm(forced_d, forced_db):
    """Side of the largest square in the smaller lobe, in volts."""
    return min(lobes(forced_d, forced_db))


def main():
    folder = waves.run_folder()
    margin = snm(read_curve(folder / FORCED_D), read_curve(folder / FORCED_DB))
    waves.report("snm_mv", margin * 1e3)


if __name__ == "__main__":
    main()
