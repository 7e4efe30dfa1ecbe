"""Waveforms from ngspice wrdata files."""

import dataclasses
import math
import os
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


@dataclasses.dataclass
class Wave:
    name: str
    time: np.ndarray
    value: np.ndarray

    @property
    def start(self):
        return float(self.time[0])

    @property
    def stop(self):
        return float(self.time[-1])

    def at(self, when):
        """The value at a time, interpolated between points."""
        if not self.start <= when <= self.stop:
            raise WaveError(f"{self.name}: {when:.6g} s is outside the data, {self.start:.6g} to {self.stop:.6g} s")
        return float(np.interp(when, self.time, self.value))

    def crossings(self, level, direction="both", after=None, before=None):
        """Times at which the wave passes a level, in order; direction is rise, fall or both."""
        if direction not in ("rise", "fall", "both"):
            raise ValueError(f"direction must be rise, fall or both, not {direction!r}")
        low, high = self.value[:-1], self.value[1:]
        rising = (low < level) & (high >= level)
        falling = (low > level) & (high <= level)
        chosen = {"rise": rising, "fall": falling, "both": rising | falling}[direction]
        index = np.nonzero(chosen)[0]
        share = (level - low[index]) / (high[index] - low[index])
        times = self.time[index] + share * (self.time[index + 1] - self.time[index])
        if after is not None:
            times = times[times >= after]
        if before is not None:
            times = times[times <= before]
        return [float(time) for time in times]

    def maximum(self, after=None, before=None):
        """The largest value within a window, including the interpolated window ends."""
        after = self.start if after is None else after
        before = self.stop if before is None else before
        inside = (self.time >= after) & (self.time <= before)
        return max([self.at(after), self.at(before), *self.value[inside]])


def read_wrdata(path):
    """The vectors of a wrdata file, by name; unnamed vectors (no wr_vecnames) are named by position, 0, 1, ..."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().split("\n")]
    rows = [(number, words) for number, words in enumerate(lines, 1) if words]
    if not rows:
        raise WaveError(f"{path}: the file is empty")
    names = None
    if not _numbers(rows[0][1]):
        names, rows = rows[0][1], rows[1:]
    if not rows:
        raise WaveError(f"{path}: the file has a header and no data")

    # column layout: time, value pairs, or one time column with wr_singlescale
    width = len(rows[0][1])
    paired = names is None or len(names) % 2 == 0 and all(name == names[0] for name in names[::2])
    if names is not None and len(names) != width:
        raise WaveError(f"{path}: the header names {len(names)} columns and the data have {width}")
    if paired and width % 2:
        raise WaveError(f"{path}: {width} columns are not time and value pairs")

    data = np.empty((len(rows), width))
    for row, (number, words) in enumerate(rows):
        if len(words) != width:
            raise WaveError(f"{path}:{number}: {len(words)} columns where the file has {width}")
        values = _numbers(words)
        if values is None or not all(map(math.isfinite, values)):
            raise WaveError(f"{path}:{number}: not a line of finite numbers: {' '.join(words)[:80]}")
        data[row] = values

    waves = {}
    pairs = [(column, column + 1) for column in range(0, width, 2)] if paired else [(0, column) for column in range(1, width)]
    for position, (time_column, value_column) in enumerate(pairs):
        name = names[value_column] if names else str(position)
        if name in waves:
            raise WaveError(f"{path}: the vector {name} appears twice")
        time = data[:, time_column]
        if np.any(np.diff(time) < 0):
            raise WaveError(f"{path}: the scale of {name} goes backwards")
        waves[name] = Wave(name, time, data[:, value_column])
    return waves


def pick(waves, names, path):
    """The named vectors in order, from a file with a header, or in position from one without."""
    if all(name.isdigit() for name in waves):
        if len(waves) != len(names):
            raise WaveError(f"{path}: {len(waves)} unnamed vectors where {len(names)} are expected ({', '.join(names)})")
        return [dataclasses.replace(wave, name=name) for wave, name in zip(waves.values(), names)]
    missing = [name for name in names if name not in waves]
    if missing:
        raise WaveError(f"{path}: no vector {', '.join(missing)} (found {', '.join(waves)})")
    return [waves[name] for name in names]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set; run this as a bench's post script")
    return Path(folder)


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise WaveError("SIGNOFF_VDD is not set; the logic threshold is half the supply")
    try:
        vdd = float(text)
    except ValueError:
        raise WaveError(f"SIGNOFF_VDD is '{text}', not a number") from None
    if not 0 < vdd < 10:
        raise WaveError(f"SIGNOFF_VDD is {vdd}, not a supply voltage")
    return vdd


def _numbers(words):
    try:
        return [float(word) for word in words]
    except ValueError:
        return None
