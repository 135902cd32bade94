"""Waveforms written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file is missing, garbled or lacks a signal."""


@dataclass
class Waveform:
    time: np.ndarray
    signals: dict

    def __getitem__(self, name):
        try:
            return self.signals[name.lower()]
        except KeyError:
            raise WaveformError(f"no signal {name} in the waveform (it has {', '.join(sorted(self.signals))})") from None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"{path}: the first line must name time and then each signal once")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: a value is not a number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: expected rows of {len(names)} numbers, and at least two of them")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time goes backwards")
    return Waveform(time, {name: data[:, column] for column, name in enumerate(names) if column})
