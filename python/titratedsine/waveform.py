# ------------------------------------------------------------------------------
# waveform.py   reader of ngspice wrdata files
# ------------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Waveform:
    path: Path
    time: np.ndarray
    signals: dict

    def __getitem__(self, name):
        try:
            return self.signals[name.lower()]
        except KeyError:
            raise WaveformError(f"{self.path}: no vector {name} (has {', '.join(self.signals)})") from None

    @property
    def end(self):
        return float(self.time[-1])


def read_wrdata(path, vectors=(), end=None):
    """Read a file that wrdata wrote with wr_singlescale and wr_vecnames set.

    vectors names the columns that must be there, and end the time that the run
    was asked to reach.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: can't be read ({error.strerror})") from None
    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")

    # header
    header_line, names = lines[0]
    names = [name.lower() for name in names]
    if names[0] != "time" or len(names) < 2:
        raise WaveformError(f"{path}: line {header_line} is no header of time and vectors")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a vector name repeats in the header")
    missing = [name for name in vectors if name.lower() not in names]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)}")

    # rows
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(words)} columns, not {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not numbers") from None
        if not all(map(math.isfinite, row)):
            raise WaveformError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    data = np.array(rows)
    time = data[:, 0]

    # time axis
    steps = np.diff(time)
    if np.any(steps <= 0):
        where = lines[1 + int(np.argmax(steps <= 0)) + 1][0]
        raise WaveformError(f"{path}: time does not increase at line {where}")
    if end is not None and time[-1] < end * (1 - 1e-6):
        raise WaveformError(f"{path}: ends at {time[-1]:.6g} s, before {end:.6g} s")

    signals = {name: data[:, column] for column, name in enumerate(names) if column}
    return Waveform(path, time, signals)
