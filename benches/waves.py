"""Waveforms from ngspice's wrdata, and the edge times that the loop bench reads from them."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by the names asked for."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise WaveError(f"{path}: the first line names no time column")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise WaveError(f"{path}: {table.shape} values under {len(header)} names")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path}: no column {missing}")
    return columns["time"], {name: columns[name.lower()] for name in names}


def crossings(time, value, level=0.0, rising=True):
    """Times at which value passes level, rising or falling, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveError("crossings need two matching one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) < 0):
        raise WaveError("crossings need finite values and ordered times")
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(reference, feedback, period):
    """fb edge minus ref edge, in seconds, for each ref edge that has an fb edge within half a period."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size == 0 or feedback.size == 0:
        raise WaveError("no edges to pair")
    pairs = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < period / 2:
            pairs.append((edge, nearest - edge))
    if not pairs:
        raise WaveError("no ref edge has an fb edge within half a period")
    return np.array(pairs)
