"""Sampled waveforms of the benches."""

import math
from pathlib import Path

import numpy as np

from fujphasesizer.measures import MeasureError


def read_columns(path, columns):
    """Columns of an ngspice wrdata file with a vecnames header, by name, in rising time."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: waveform file not found")
    lines = path.read_text(errors="replace").splitlines()

    # Check the header
    if not lines or tuple(lines[0].split()) != tuple(columns):
        found = lines[0].strip() if lines else "nothing"
        raise MeasureError(f"{path}:1: expected the header {' '.join(columns)}, read {found!r}")

    # Read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(columns):
            raise MeasureError(f"{path}:{number}: expected {len(columns)} numbers, read {line.strip()!r}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: {line.strip()!r} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: {line.strip()!r} is not finite")
        if rows and row[0] < rows[-1][0]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return dict(zip(columns, np.array(rows).T))


def span(times, start, stop, source):
    """Indices of the samples from start to stop, with the samples that bracket them."""
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"{source}: the samples end before {stop:.4g} s or start after {start:.4g} s")
    first = max(0, int(np.searchsorted(times, start, side="right")) - 1)
    last = min(len(times) - 1, int(np.searchsorted(times, stop, side="left")))
    return first, last


def integral(times, values, start, stop, source):
    """Trapezoidal integral of a sampled waveform from start to stop."""
    first, last = span(times, start, stop, source)

    # Clip each interval of the samples to the span
    total = 0.0
    for index in range(first, last):
        t0, t1 = times[index], times[index + 1]
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        slope = (values[index + 1] - values[index]) / (t1 - t0)
        v_low = values[index] + slope * (low - t0)
        v_high = values[index] + slope * (high - t0)
        total += 0.5 * (v_low + v_high) * (high - low)
    return total
