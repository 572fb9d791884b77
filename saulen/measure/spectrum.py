"""Fundamental and THD of a periodic waveform, and the reader of ngspice's wrdata files."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, kind="waveform", rows="samples"):
    """Header names and numbers of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no {kind} file")
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0].split()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two {rows}")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: holds a value that is not finite")
        table.append(values)
    return names, np.array(table)


def read_wrdata(path):
    """Columns of a wrdata file, by name."""
    names, table = read_table(path)
    return {name: table[:, index] for index, name in enumerate(names)}


def harmonics(time, values, frequency, count=10, periods=None):
    """Amplitudes of harmonics 1 to count over a whole number of periods at the end of the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 16:
        raise MeasureError("waveform has too few samples or mismatched columns")
    if not frequency > 0:
        raise MeasureError(f"tone frequency {frequency!r} is not positive")
    period = 1.0 / frequency
    span = time[-1] - time[0]
    whole = int(math.floor(span / period + 1e-9)) if periods is None else periods
    if whole < 1 or whole * period > span + 1e-15:
        raise MeasureError(f"record of {span:.3g} s holds no whole period of {period:.3g} s")

    # resample onto a uniform grid over the last whole periods
    samples = max(64, 32 * count) * whole
    grid = time[-1] - whole * period + np.arange(samples) * (whole * period / samples)
    uniform = np.interp(grid, time, values)
    phase = 2j * math.pi * frequency * (grid - grid[0])
    return [abs(2.0 / samples * np.sum(uniform * np.exp(-order * phase))) for order in range(1, count + 1)]


def thd(amplitudes):
    """Harmonics 2 onwards over the fundamental, as a ratio."""
    if len(amplitudes) < 2 or not amplitudes[0] > 0:
        raise MeasureError("THD needs a non-zero fundamental and at least one harmonic")
    return math.sqrt(sum(value * value for value in amplitudes[1:])) / amplitudes[0]
