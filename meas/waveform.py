"""Reading ngspice wrdata files into sampled waveforms."""

import dataclasses
import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform that can't give the figure asked of it."""


@dataclasses.dataclass
class Waveform:
    time: np.ndarray
    value: np.ndarray
    name: str = ""

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.value = np.asarray(self.value, dtype=float)
        if self.time.ndim != 1 or self.time.shape != self.value.shape or len(self.time) < 2:
            raise MeasurementError(f"{self.name or 'waveform'}: time and value must be two equal 1-D arrays of 2 or more points")
        if not (np.all(np.isfinite(self.time)) and np.all(np.isfinite(self.value))):
            raise MeasurementError(f"{self.name or 'waveform'}: holds a value that is not finite")
        if np.any(np.diff(self.time) < 0):
            raise MeasurementError(f"{self.name or 'waveform'}: time runs backwards")

    def covers(self, start, stop):
        return self.time[0] <= start and stop <= self.time[-1]

    def window(self, start, stop):
        if not self.covers(start, stop):
            raise MeasurementError(f"{self.name or 'waveform'}: the window {start:.4g} to {stop:.4g} s lies outside the record "
                                   f"{self.time[0]:.4g} to {self.time[-1]:.4g} s")
        inside = (self.time > start) & (self.time < stop)
        time = np.concatenate([[start], self.time[inside], [stop]])
        return Waveform(time, np.interp(time, self.time, self.value), self.name)

    def resample(self, step, start=None, stop=None):
        start = self.time[0] if start is None else start
        stop = self.time[-1] if stop is None else stop
        if not self.covers(start, stop):
            raise MeasurementError(f"{self.name or 'waveform'}: can't resample outside the record")
        count = int(math.floor((stop - start) / step + 1e-9)) + 1
        time = start + step * np.arange(count)
        return Waveform(time, np.interp(time, self.time, self.value), self.name)


def read_wrdata(path):
    """{name: Waveform} from a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: too short to hold a header and two samples")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: a line is not numbers ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the {len(names)} columns of the header")
    # one time column first with wr_singlescale
    return {name.lower(): Waveform(rows[:, 0], rows[:, column], name.lower()) for column, name in enumerate(names) if column}
