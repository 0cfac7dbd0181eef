"""The integrator bench of a sign-off run again with ngspice's default solver, held against the run with KLU."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import integrator, recorded, simulate

BENCH = "integrator"
CORNER = "tt_1v20_27c"
LOGS = ("run.log", "post.log")
# The bench takes about a minute, so these only catch a run that hangs.
NGSPICE_TIMEOUT = 30 * 60
POST_TIMEOUT = 10 * 60

# half a unit of the last digit that the documents print each kind of figure with
TOLERANCES = {"_ns": 0.05, "_ua": 0.05, "_mv": 0.05, "_v": 5e-5, "_db": 0.05, "_mhz": 0.05, "_us": 0.0005}
# the integrator post script's counts, which must match exactly
COUNTS = ("steps", "unsettled_steps", "moving_starts")
WAVEFORM_TOLERANCE = 5e-5

# a figure line holds a name, '=' and one word; meas lines go on with from= and to=
FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S*)\s*$")
OPTION = re.compile(r"^\s*\.options?\b", re.IGNORECASE)
WRDATA = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE)


class SolverError(RuntimeError):
    pass


def read_text(path, kind):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise SolverError(f"{path}: no such {kind}") from None


def without_klu(deck, path):
    """The deck with klu taken off its .option lines; a line that held klu alone goes."""
    lines = []
    found = False
    for line in deck.splitlines():
        if OPTION.match(line):
            words = line.split()
            kept = [word for word in words if word.lower() != "klu"]
            if len(kept) < len(words):
                found = True
                if len(kept) == 1:
                    continue
                line = " ".join(kept)
        lines.append(line)
    if not found:
        raise SolverError(f"{path}: no .option line asks for klu, so the sign-off run did not use KLU")
    return "\n".join(lines) + "\n"


def deck_parameter(deck, name, path):
    """The text of a .param that the deck sets, the same wherever it sets it."""
    values = set()
    for line in deck.splitlines():
        if line.lstrip().lower().startswith(".param"):
            values.update(re.findall(rf"\b{name}\s*=\s*(\S+)", line, re.IGNORECASE))
    if len(values) != 1:
        found = ", ".join(sorted(values)) or "none"
        raise SolverError(f"{path}: needs exactly one value of .param {name}, found {found}")
    return values.pop()


def written_files(deck):
    return [match[1].strip("\"'") for match in map(WRDATA.match, deck.splitlines()) if match]


def execute(command, folder, environment, log, timeout, what):
    """Run a command in folder with its output in log; its exit code."""
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=folder, env=environment, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout, check=False)
        except subprocess.TimeoutExpired:
            raise SolverError(f"{what} did not finish in {timeout / 60:.0f} minutes, see {log}") from None
        except FileNotFoundError:
            raise SolverError(f"{what}: no {command[0]} on PATH") from None
    return result.returncode


def run_ngspice(folder, spice_folder, timeout=NGSPICE_TIMEOUT):
    """ngspice -b run.sp in folder, its output in run.log; the CPU (user) seconds that it took."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(spice_folder).resolve()))
    log = Path(folder) / "run.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    code = execute(["ngspice", "-b", "run.sp"], folder, environment, log, timeout, f"ngspice on {folder}/run.sp")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if code != 0:
        cause = simulate.first_error(read_text(log, "ngspice log")) or "no error line"
        raise SolverError(f"ngspice exited with code {code} ({cause}), see {log}")
    return seconds


def run_post(folder, settle_band, settle_fine_band, timeout=POST_TIMEOUT):
    """The bench's post script on the run in folder, its output in post.log."""
    folder = Path(folder).resolve()
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_SETTLE_BAND=settle_band,
                       SIGNOFF_SETTLE_FINE_BAND=settle_fine_band)
    log = folder / "post.log"
    command = [sys.executable, "-m", integrator.__name__]
    code = execute(command, None, environment, log, timeout, f"the post script on {folder}")
    if code != 0:
        lines = read_text(log, "post log").strip().splitlines() or ["no output"]
        raise SolverError(f"the post script exited with code {code} ({lines[-1]}), see {log}")


def read_figures(path):
    """Every 'name = number' line of a log by name."""
    figures = {}
    for number, line in enumerate(read_text(path, "log").splitlines(), start=1):
        match = FIGURE.match(line)
        if match is None:
            continue
        name = match["name"]
        value = simulate.number(match["value"])
        if value is None:
            raise SolverError(f"{path}:{number}: {name} is not a finite number ({line.strip()})")
        if figures.get(name, value) != value:
            raise SolverError(f"{path}: {name} printed as both {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def tolerance(name):
    """How far a figure may move with the solver, by the ending of its name, or None for an unknown kind."""
    if name.endswith("_step") or name in COUNTS:
        return 0.0
    for ending, limit in TOLERANCES.items():
        if name.endswith(ending):
            return limit
    return None


def row(label, klu, default, limit):
    """(label, KLU value, default solver's value, difference, tolerance, met)"""
    if klu is None or default is None:
        return (label, klu, default, None, limit, False)
    difference = default - klu
    return (label, klu, default, difference, limit, limit is not None and abs(difference) <= limit)


def figure_rows(reference, rerun):
    rows = []
    for log in LOGS:
        klu = read_figures(Path(reference) / log)
        default = read_figures(Path(rerun) / log)
        for name in list(klu) + [name for name in default if name not in klu]:
            rows.append(row(f"{log} {name}", klu.get(name), default.get(name), tolerance(name)))
    return rows


def read_waveforms(path):
    """The columns of a wrdata file, time and one value column a pair."""
    text = read_text(path, "wrdata file")
    first = next((line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")), [])
    if not first or len(first) % 2:
        raise SolverError(f"{path}: {len(first)} values in its first row, not time and value pairs")
    columns = [f"value {index}" for index in range(1, len(first) // 2 + 1)]
    return recorded.read_run(path, columns, SolverError)


# neighbouring second divided differences within this factor of each other mark a smooth bend
SMOOTH_BEND = 2.0


def interpolate(time, values, at):
    """A waveform between its samples, to third order where it bends smoothly. Each point takes the straight line
    through the interval that holds it plus a bend: the mean of the second divided differences of the interval with
    the sample before it and with the sample after it (on evenly spaced samples, the cubic through all four at the
    interval's middle), where both bend the same way and neither is over SMOOTH_BEND times the other. Elsewhere, as
    at the corners of a piecewise-linear phase, which fall on samples, and in the first and last interval, it takes
    the straight line. A settling waveform sampled 2 ns apart bends too much between samples for a straight line to
    hold it within the tolerance. time rises and holds at least three samples (recorded.read_run)."""
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    first = np.diff(values) / np.diff(time)
    second = np.concatenate(([0.0], np.diff(first) / (time[2:] - time[:-2]), [0.0]))
    before, after = second[index], second[index + 1]
    smaller, larger = np.minimum(np.abs(before), np.abs(after)), np.maximum(np.abs(before), np.abs(after))
    smooth = (before * after > 0) & (larger <= SMOOTH_BEND * smaller)
    curve = np.where(smooth, (before + after) / 2, 0.0)
    start = time[index]
    return values[index] + first[index] * (at - start) + curve * (at - start) * (at - time[index + 1])


def waveform_row(name, reference, rerun):
    """The largest difference over the rerun's samples, against the KLU run interpolated at each."""
    klu = read_waveforms(Path(reference) / name)
    default = read_waveforms(Path(rerun) / name)
    if klu.keys() != default.keys():
        raise SolverError(f"{name}: {len(klu) - 1} value columns with KLU, {len(default) - 1} without")
    time = default["time"]
    if time[0] < klu["time"][0] or time[-1] > klu["time"][-1]:
        raise SolverError(f"{name}: the rerun runs from {time[0]:g} to {time[-1]:g} s, "
                          f"the KLU run only from {klu['time'][0]:g} to {klu['time'][-1]:g} s")
    worst = None
    for column in list(klu)[1:]:
        expected = interpolate(klu["time"], klu[column], time)
        index = int(np.argmax(np.abs(default[column] - expected)))
        difference = abs(default[column][index] - expected[index])
        if worst is None or difference > worst[0]:
            worst = (difference, column, index, float(expected[index]))
    _, column, index, expected = worst
    label = f"{name} {column} at {time[index] * 1e9:.1f} ns"
    return row(label, expected, float(default[column][index]), WAVEFORM_TOLERANCE)


def waveform_rows(reference, rerun):
    """A row for each file that the deck writes with wrdata or that either run holds as a step case."""
    names = written_files(read_text(Path(reference) / "run.sp", "deck"))
    for folder in (reference, rerun):
        for path in sorted(Path(folder).glob(integrator.STEP.format("*"))):
            if path.name not in names:
                names.append(path.name)
    if not names:
        raise SolverError(f"{reference}: the deck writes no waveform and the run holds none")
    rows = []
    for name in names:
        missing = [side for side, folder in (("KLU", reference), ("default", rerun)) if not (Path(folder) / name).is_file()]
        if missing:
            rows.append((f"{name} missing ({' and '.join(missing)})", None, None, None, WAVEFORM_TOLERANCE, False))
        else:
            rows.append(waveform_row(name, reference, rerun))
    return rows


def overlaps(first, second):
    first, second = Path(first).resolve(), Path(second).resolve()
    return first == second or first in second.parents or second in first.parents


def run(folder="build/signoff/ota1", out="build/solver", corner=CORNER):
    """Rerun the bench's deck without KLU in out; the figure rows, the waveform rows and the rerun's CPU seconds."""
    folder = Path(folder)
    source = folder / "spec" / BENCH / corner
    deck_path = source / "run.sp"
    if not deck_path.is_file():
        raise SolverError(f"{folder}: no {BENCH} run at {corner} ({deck_path} is missing)")
    spice_folder = folder / "spice"
    if not (spice_folder / ".spiceinit").is_file():
        raise SolverError(f"{folder}: no spice/.spiceinit to start ngspice with")
    if overlaps(out, folder):
        raise SolverError(f"{out} overlaps the sign-off run {folder}, which it would overwrite")
    deck = read_text(deck_path, "deck")
    rerun_deck = without_klu(deck, deck_path)
    bands = [deck_parameter(deck, name, deck_path) for name in ("settle_band", "settle_fine_band")]

    # fresh copy without the KLU run's results
    out = Path(out)
    shutil.rmtree(out, ignore_errors=True)
    results = shutil.ignore_patterns(*LOGS, "*.cmd", integrator.STEP.format("*"), *written_files(deck))
    shutil.copytree(source, out, ignore=results)
    (out / "run.sp").write_text(rerun_deck)

    seconds = run_ngspice(out, spice_folder)
    log = read_text(out / "run.log", "ngspice log")
    cause = simulate.first_error(log)
    if cause:
        raise SolverError(f"ngspice reported an error ({cause}), see {out / 'run.log'}")
    if "Using KLU" in log:
        raise SolverError(f"the rerun used KLU all the same, see {out / 'run.log'}")
    run_post(out, *bands)
    return figure_rows(source, out), waveform_rows(source, out), seconds


def shown(value, form=".6g", absent="missing"):
    return absent if value is None else format(value, form)


def table(rows):
    lines = [f"{'figure':44s} {'klu':>12s} {'default':>12s} {'difference':>11s} {'tolerance':>9s}"]
    for label, klu, default, difference, limit, met in rows:
        lines.append(
            f"{label:44s} {shown(klu):>12s} {shown(default):>12s} {shown(difference, '+.3g', ''):>11s}"
            f" {shown(limit, '.3g', 'none'):>9s}{'' if met else '  MISS'}"
        )
    return "\n".join(lines)


def closing(figures, waveforms, seconds):
    """Lines after the table: the largest waveform difference and the CPU time of the rerun."""
    lines = []
    compared = [row for row in waveforms if row[3] is not None]
    if compared:
        label, _, _, difference, _, _ = max(compared, key=lambda row: abs(row[3]))
        lines.append(f"solver: largest waveform difference {abs(difference) * 1e6:.1f} uV ({label})")
    # ngspice prints no CPU time in batch mode unless the deck asks with rusage, and the bench does not
    lines.append(f"solver: default solver {seconds:.1f} s CPU (user); the KLU run's log holds no CPU time")
    return lines
