"""Waveforms that ngspice writes with wrdata (wr_singlescale and wr_vecnames set)."""

import math
import os
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or not in the expected form."""


class Waves:
    def __init__(self, time, columns):
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise WaveError(f"no vector {name}; the file has {', '.join(sorted(self.columns))}")
        return self.columns[key]

    def __contains__(self, name):
        return name.lower() in self.columns

    def at(self, name, time):
        if not self.time[0] <= time <= self.time[-1]:
            raise WaveError(f"{time:.4g} s lies outside the run ({self.time[0]:.4g} to {self.time[-1]:.4g} s)")
        return float(np.interp(time, self.time, self[name]))

    def crossings(self, name, level, rising):
        """Times at which the vector crosses level in the given direction, interpolated."""
        over = self[name] - level if rising else level - self[name]
        index = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
        fraction = over[index] / (over[index] - over[index + 1])
        return self.time[index] + fraction * (self.time[index + 1] - self.time[index])


def read(path, scale="time"):
    """Vectors of a wrdata file against its scale: time for a transient, v-sweep for a DC sweep."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = [word.lower() for word in lines[0].split()]
    if len(names) < 2 or names[0] != scale:
        raise WaveError(f"{path}: the first line must name {scale} and the vectors")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from None
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise WaveError(f"{path}: fewer than two rows, or rows of the wrong length")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: {scale} runs backwards")
    return Waves(time, {name: data[:, at] for at, name in enumerate(names) if at})


def read_ramp(path, source):
    """A transient in which one source ramps slowly, read as a DC sweep: the other vectors against that source's
    voltage, which must not fall."""
    wave = read(path)
    volts = wave[source]
    if np.any(np.diff(volts) < 0) or not volts[-1] > volts[0]:
        raise WaveError(f"{path}: {source} does not rise through the run")
    return Waves(volts, {name: values for name, values in wave.columns.items() if name != source.lower()})


def run_folder():
    """The folder of the current bench run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(folder)


def report(name, value, digits=6):
    """Print a figure as signoff reads it."""
    if value is None or not math.isfinite(value):
        raise WaveError(f"{name} has no finite value")
    print(f"{name} = {value:.{digits}g}")
