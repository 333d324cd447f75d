"""Waveform tables written by ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or garbled, or a signal that never does what is asked of it."""


class Waves:
    """Columns of one transient run on a common time axis."""

    def __init__(self, time, columns, source="waves"):
        self.source = source
        self.time = np.asarray(time, dtype=float)
        self.columns = {name: np.asarray(values, dtype=float) for name, values in columns.items()}

        # Check shape and order
        if self.time.ndim != 1 or len(self.time) < 2:
            raise WaveError(f"{source}: needs at least two time points")
        if np.any(np.diff(self.time) < 0):
            raise WaveError(f"{source}: time runs backwards")
        for name, values in self.columns.items():
            if values.shape != self.time.shape:
                raise WaveError(f"{source}: column {name} has {values.size} points against {self.time.size} times")
            if not np.all(np.isfinite(values)):
                raise WaveError(f"{source}: column {name} holds a value that is not a finite number")

    @classmethod
    def read(cls, path):
        """Read a wrdata file written with wr_singlescale and wr_vecnames."""
        path = Path(path)
        if not path.is_file():
            raise WaveError(f"{path}: no such waveform file")
        lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
        if not lines:
            raise WaveError(f"{path}: the file is empty")

        # Read the header of vector names
        names = [name.lower() for name in lines[0]]
        if not names or names[0] != "time" or len(set(names)) != len(names) - names[1:].count("time"):
            raise WaveError(f"{path}: the first line must name time and then each vector once")

        # Parse every row
        rows = []
        for number, words in enumerate(lines[1:], start=2):
            if len(words) != len(names):
                raise WaveError(f"{path}: line {number} has {len(words)} fields against {len(names)} names")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise WaveError(f"{path}: line {number} holds a field that is not a number") from None
        if not rows:
            raise WaveError(f"{path}: the file has names but no data")
        table = np.array(rows)

        # Drop the copies of time that wrdata all writes
        for k, name in enumerate(names):
            if k and name == "time" and not np.array_equal(table[:, k], table[:, 0]):
                raise WaveError(f"{path}: a second time column differs from the first")
        return cls(table[:, 0], {name: table[:, k] for k, name in enumerate(names) if name != "time"}, str(path))

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveError(f"{self.source}: there is no vector {name}; it has {', '.join(self.columns)}") from None

    def at(self, name, time):
        """The value of a column at a time, interpolated linearly."""
        if not self.time[0] <= time <= self.time[-1]:
            raise WaveError(f"{self.source}: {time:.6g} s lies outside the run")
        return float(np.interp(time, self.time, self[name]))

    def crossings(self, name, level, direction):
        """Times at which a column crosses a level, rising or falling, interpolated linearly."""
        if direction not in ("rise", "fall"):
            raise ValueError(f"direction is rise or fall, not {direction}")
        values = self[name] - level
        above = values > 0
        if direction == "rise":
            index = np.nonzero(~above[:-1] & above[1:])[0]
        else:
            index = np.nonzero(above[:-1] & ~above[1:])[0]
        start, end = values[index], values[index + 1]
        share = start / (start - end)
        return list(self.time[index] + share * (self.time[index + 1] - self.time[index]))

    def pulses(self, name, level):
        """(rise, fall) time pairs of the high pulses of a column. A pulse cut by the end of the run is left out."""
        rises, falls = self.crossings(name, level, "rise"), self.crossings(name, level, "fall")
        pairs = []
        for rise in rises:
            later = [fall for fall in falls if fall > rise]
            if later:
                pairs.append((rise, later[0]))
        return pairs


def finite(value, what):
    """A float that must be finite, or a WaveError naming what it is."""
    value = float(value)
    if not math.isfinite(value):
        raise WaveError(f"{what} is not a finite number")
    return value
