"""Runs that a bench wrote with ngspice's wrdata, read by the post scripts."""

import math
import os
from pathlib import Path

import numpy as np


def read_run(path, columns, error):
    """Columns of a wrdata file (time and value pairs) by name. Lines starting with # are notes."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such recorded run") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise error(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) != 2 * len(columns):
            raise error(f"{path}:{number}: {len(values)} values, expected {2 * len(columns)}")
        rows.append(values)
    if len(rows) < 3:
        raise error(f"{path}: {len(rows)} rows, too few for a run")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise error(f"{path}: time does not rise from row to row")
    run = {"time": time}
    for index, name in enumerate(columns):
        run[name] = data[:, 2 * index + 1]
    return run


def average(run, name, start, end, error, scale=1e6, unit="us"):
    """Time average of a column from start to end, interpolated linearly between samples."""
    time = run["time"]
    if not time[0] <= start < end <= time[-1]:
        raise error(f"{name}: no data from {start * scale:.3f} to {end * scale:.3f} {unit}")
    inside = time[(time > start) & (time < end)]
    grid = np.concatenate(([start], inside, [end]))
    values = np.interp(grid, time, run[name])
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))
    return float(area / (end - start))


def numbered_files(folder, pattern):
    """Files pattern.format(1), pattern.format(2) and on, up to the first one missing."""
    paths = []
    while (Path(folder) / pattern.format(len(paths) + 1)).exists():
        paths.append(Path(folder) / pattern.format(len(paths) + 1))
    return paths


def environment_number(name, error):
    text = os.environ.get(name)
    if text is None:
        raise error(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise error(f"{name}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{name}: not a number: {text!r}")
    return value
