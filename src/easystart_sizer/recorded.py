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


# A run whose watched column moves by more than START_DRIFT over the START_SPAN before its stimulus starts from
# a loop that has not settled, so it gives no settling figure.
START_SPAN = 50e-9
START_DRIFT = 1e-3


def start_drift(run, name, start, error):
    """Peak-to-peak change of a column over the START_SPAN before start."""
    time = run["time"]
    if time[0] > start - START_SPAN:
        raise error(
            f"{name}: no data from {(start - START_SPAN) * 1e9:.3f} ns, {START_SPAN * 1e9:.0f} ns before the start"
        )
    span = np.concatenate(([start - START_SPAN], time[(time > start - START_SPAN) & (time < start)], [start]))
    values = np.interp(span, time, run[name])
    return float(np.max(values) - np.min(values))


def settle_time(run, name, start, end, final, band, final_span):
    """Time from start until a column stays within band of final, and whether it got there before the final span.

    A column still out of band in the span that gives its final value reads as the whole window.
    """
    time = run["time"]
    values = run[name]
    inside = np.nonzero((time >= start) & (time <= end))[0]
    out = inside[np.abs(values[inside] - final) > band]
    if not len(out):
        return 0.0, True
    last = int(out[-1])
    if time[last] >= end - final_span or last == inside[-1]:
        return end - start, False

    # The next sample is in band, so the column enters the band on the side of the last out sample.
    edge = final + math.copysign(band, values[last] - final)
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start), True


def print_figures(results, names):
    """Prints each named figure that results hold as 'name = value', the form that the sign-off runs read."""
    for name in names:
        if name in results:
            value = results[name]
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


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
