"""Behavioural model of the second-order incremental modulator whose first integrator ota1 drives."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import equations
from .render import DesignError, load_design
from .spec import SpecError, load_spec

LOOP_KEYS = ("a1", "b1", "a2", "b2", "snr_db", "temp_k", "state_limit")
STUDY_KEYS = ("dc_step", "sine_amplitudes", "sine_periods", "sine_conversions")
LIMIT_PARAMS = ("cs", "ci", "vfs")
RELATIVE_TOLERANCE = 1e-9
# every input past full scale fails the mean test, so the scan always ends below this
SCAN_CEILING = 1.5


class ModulatorError(ValueError):
    pass


@dataclass(frozen=True)
class Model:
    path: Path
    a1: float
    b1: float
    a2: float
    b2: float
    snr_db: float
    temp_k: float
    state_limit: float
    dc_step: float
    sine_amplitudes: tuple
    sine_periods: tuple
    sine_conversions: int


@dataclass(frozen=True)
class Loop:
    a1: float
    b1: float
    a2: float
    b2: float
    length: int
    state_limit: float
    vfs: float
    corner: str

    def update(self, x1, x2, u, v):
        """The states one cycle on, from the states, the input and the bit of this cycle."""
        return x1 + self.b1 * u - self.a1 * v, x2 + x1 + self.b2 * u - self.a2 * v


@dataclass(frozen=True)
class Runs:
    """Whole conversions from reset, each array indexed by run, conversion and cycle."""

    labels: tuple
    inputs: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    bits: np.ndarray


@dataclass(frozen=True)
class End:
    """The greatest or least first-integrator state of run sets, in full-scale units.

    The conversion is counted from 1, and is None when its run set has a single conversion.
    """

    value: float
    label: str
    conversion: int | None
    cycle: int
    step: float


# model file

def positive_number(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModulatorError(f"{where}: {key}: not a number: {value!r}")
    if value <= 0:
        raise ModulatorError(f"{where}: {key}: must be positive, not {value}")
    return float(value)


def positive_list(where, key, value):
    if not isinstance(value, list) or not value:
        raise ModulatorError(f"{where}: {key}: expected a list of numbers, not {value!r}")
    return tuple(positive_number(where, key, item) for item in value)


def check_keys(where, prefix, table, keys):
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise ModulatorError(f"{where}: unknown key {prefix}{unknown[0]}")
    missing = [key for key in keys if key not in table]
    if missing:
        raise ModulatorError(f"{where}: missing key {prefix}{missing[0]}")


def load_model(path):
    path = Path(path)
    try:
        data = load_design(path, "modulator file")
    except DesignError as error:
        raise ModulatorError(str(error)) from None
    check_keys(path, "", data, LOOP_KEYS + ("study",))
    study = data["study"]
    if not isinstance(study, dict):
        raise ModulatorError(f"{path}: study: expected a table")
    check_keys(path, "study.", study, STUDY_KEYS)

    values = {key: positive_number(path, key, data[key]) for key in LOOP_KEYS}
    values["dc_step"] = positive_number(path, "study.dc_step", study["dc_step"])
    for key in ("sine_amplitudes", "sine_periods"):
        values[key] = positive_list(path, f"study.{key}", study[key])
    conversions = study["sine_conversions"]
    if isinstance(conversions, bool) or not isinstance(conversions, int) or conversions < 1:
        raise ModulatorError(f"{path}: study.sine_conversions: not a positive whole number: {conversions!r}")
    return Model(path=path, sine_conversions=conversions, **values)


def load_loop(model, limits):
    """The loop of a model at the typical corner of a locked limits file."""
    try:
        corner = load_spec(limits).typical
    except SpecError as error:
        raise ModulatorError(str(error)) from None
    where = f"{limits}: corner {corner.name}"
    params = {}
    for key in LIMIT_PARAMS:
        if key not in corner.params:
            raise ModulatorError(f"{where}: missing params.{key}")
        params[key] = positive_number(where, f"params.{key}", corner.params[key])

    ratio = params["cs"] / params["ci"]
    if not math.isclose(ratio, model.b1, rel_tol=RELATIVE_TOLERANCE, abs_tol=0.0):
        raise ModulatorError(
            f"{where}: cs/ci is {ratio:.6g} but b1 is {model.b1:g} in {model.path}, "
            "and the first integrator's gain must equal b1"
        )
    osr = equations.oversampling_ratio(params["cs"], params["vfs"], model.snr_db, model.temp_k)
    return Loop(
        a1=model.a1, b1=model.b1, a2=model.a2, b2=model.b2, length=math.ceil(osr),
        state_limit=model.state_limit, vfs=params["vfs"], corner=corner.name,
    )


# simulation

def integrate(loop, inputs):
    """States and bits from reset, one row of inputs per run; states have one cycle more than bits."""
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    runs, cycles = inputs.shape
    x1 = np.zeros((cycles + 1, runs))
    x2 = np.zeros((cycles + 1, runs))
    bits = np.empty((cycles, runs))
    for n in range(cycles):
        bits[n] = np.where(x2[n] >= 0, 1.0, -1.0)
        x1[n + 1], x2[n + 1] = loop.update(x1[n], x2[n], inputs[:, n], bits[n])
    return x1.T, x2.T, bits.T


def simulate(loop, labels, inputs):
    """Runs of consecutive conversions with a reset at the start of each."""
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    runs, cycles = inputs.shape
    if len(labels) != runs or cycles == 0 or cycles % loop.length:
        raise ModulatorError(f"{runs} runs of {cycles} cycles are no whole conversions of {loop.length} cycles")
    conversions = cycles // loop.length
    x1, x2, bits = integrate(loop, inputs.reshape(runs * conversions, loop.length))
    shape = (runs, conversions, -1)
    return Runs(tuple(labels), inputs.reshape(shape), x1.reshape(shape), x2.reshape(shape), bits.reshape(shape))


def dc_runs(loop, values):
    values = np.asarray(values, dtype=float)
    labels = [f"dc {value:+.3f}" for value in values]
    return simulate(loop, labels, np.repeat(values[:, None], loop.length, axis=1))


def sine_runs(loop, model, limit):
    cycles = np.arange(model.sine_conversions * loop.length)
    labels, inputs = [], []
    for fraction in model.sine_amplitudes:
        for period in model.sine_periods:
            amplitude = fraction * limit
            labels.append(f"sine {amplitude:.3f}, period {period:g} conversions")
            inputs.append(amplitude * np.sin(2 * np.pi * cycles / (period * loop.length)))
    return simulate(loop, labels, np.array(inputs))


def stable(loop, runs):
    """Per run: quantizer input within the state limit on every cycle, and the bits' mean on the input's."""
    bounded = np.all(np.abs(runs.x2[..., :-1]) <= loop.state_limit, axis=(1, 2))
    error = np.abs(runs.bits.mean(axis=2) - runs.inputs.mean(axis=2))
    # a mean exactly 2/N off counts as within, whichever way the last bit rounds
    tracking = np.all(error <= 2 / loop.length * (1 + RELATIVE_TOLERANCE), axis=1)
    return bounded & tracking


def grid(step, top):
    return np.round(np.arange(round(top / step) + 1) * step, 12)


def stable_range(loop, step):
    """The largest grid input up to which every input of either sign is stable."""
    values = grid(step, math.ceil(SCAN_CEILING / step) * step)
    flags = stable(loop, dc_runs(loop, np.concatenate([values, -values])))
    good = flags[: len(values)] & flags[len(values):]
    failed = np.flatnonzero(~good)
    if failed.size == 0:
        raise ModulatorError(f"every DC input up to {values[-1]:g} of full scale is stable, which the loop cannot be")
    if failed[0] == 0:
        raise ModulatorError("the loop is unstable at zero input")
    return float(values[failed[0] - 1])


# range of the first integrator

def range_end(sets, sign):
    """The greatest (sign +1) or least (sign -1) state over run sets and where it is first reached.

    Its step is the largest in magnitude out of every cycle at that state, in any run.
    """
    extreme = max(float((sign * runs.x1).max()) for runs in sets)
    where = None
    steps = []
    for runs in sets:
        at_end = sign * runs.x1 == extreme
        if where is None and at_end.any():
            run, conversion, cycle = np.unravel_index(np.argmax(at_end), at_end.shape)
            number = int(conversion) + 1 if runs.x1.shape[1] > 1 else None
            where = (runs.labels[run], number, int(cycle))
        steps.append(np.diff(runs.x1, axis=2)[at_end[..., :-1]])
    steps = np.concatenate(steps)
    if steps.size == 0:
        raise ModulatorError(f"the state {sign * extreme:g} is reached only at the end of a conversion, with no step out")
    return End(sign * extreme, *where, float(steps[np.argmax(np.abs(steps))]))


def output_range(loop, sets):
    """Least and greatest state of run sets, which must all be stable because an unstable run has no range."""
    for runs in sets:
        unstable = [label for label, flag in zip(runs.labels, stable(loop, runs)) if not flag]
        if unstable:
            raise ModulatorError(f"unstable input {unstable[0]}: no output range")
    return range_end(sets, -1), range_end(sets, +1)


# report

def table(header, rows):
    rows = [header] + rows
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def place(end):
    if end.conversion is None:
        return f"{end.label}, cycle {end.cycle}"
    return f"{end.label}, conversion {end.conversion} cycle {end.cycle}"


def study(model, loop):
    """The stable range, and the range's ends over DC inputs, over sine inputs and over both."""
    limit = stable_range(loop, model.dc_step)
    values = grid(model.dc_step, limit)
    dc = dc_runs(loop, np.concatenate([-values[:0:-1], values]))
    sine = sine_runs(loop, model, limit)
    groups = {
        f"dc, {len(dc.labels)} inputs": [dc],
        f"sine, {len(sine.labels)} inputs x {model.sine_conversions} conversions": [sine],
        "all": [dc, sine],
    }
    return limit, {name: output_range(loop, sets) for name, sets in groups.items()}


def side_range(model, loop):
    """The largest excursion of either output from the output common mode, in V."""
    _, ends = study(model, loop)
    least, greatest = ends["all"]
    return max(-least.value, greatest.value) * loop.vfs / 2


def report(model, loop, limits):
    limit, ends = study(model, loop)
    vfs = loop.vfs

    loop_rows = [
        ["a1, b1", f"{loop.a1:g}, {loop.b1:g}", ""],
        ["a2, b2", f"{loop.a2:g}, {loop.b2:g}", ""],
        ["conversion length N", f"{loop.length}", "cycles"],
        ["state limit", f"{loop.state_limit:g}", "full scale"],
        ["stable input range", f"+-{limit:.3f}", "full scale"],
        ["", f"+-{limit * vfs:.4f}", "V differential"],
    ]
    swing_rows, side_rows = [], []
    for name, (least, greatest) in ends.items():
        for label, kind, end in ((name, "least", least), ("", "greatest", greatest)):
            swing_rows.append([label, kind, f"{end.value * vfs:+.4f}", f"{end.step * vfs:+.4f}", place(end)])
        side_rows.append([
            name, f"{max(greatest.value, 0) * vfs / 2:+.4f}", f"{min(least.value, 0) * vfs / 2:+.4f}",
            f"{max(-least.value, 0) * vfs / 2:+.4f}", f"{min(-greatest.value, 0) * vfs / 2:+.4f}",
        ])

    return "\n\n".join([
        f"modulator {model.path}, corner {loop.corner} of {limits}, vfs {vfs:g} V",
        table(["loop", "value", "unit"], loop_rows),
        "first integrator, differential output x1*vfs at each end of its range and the largest step out of it\n"
        + table(["inputs", "end", "x1*vfs (V)", "step (V)", "reached at"], swing_rows),
        "first integrator, each output from the output common mode (V)\n" + table(
            ["inputs", "outp up", "outp down", "outn up", "outn down"], side_rows
        ),
    ])
