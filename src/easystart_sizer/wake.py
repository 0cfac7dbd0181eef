"""Wake time and stuck cycles of the wake bench, read from its two recorded runs."""

import os
import sys
from pathlib import Path

import numpy as np

from . import recorded

COLUMNS = ("i_vdd", "out_cm", "en", "vdd", "nbias", "pbias", "pcas", "nref", "nstart")
LINES = ("nbias", "pbias", "pcas", "nref", "nstart")
REFERENCE = "wake_reference.txt"
CYCLED = "wake_cycled.txt"
PARTIAL = "wake_partial_{}.txt"

# averages over the last 0.2 us of a run or an on time, because i(vdd) ripples from step to step
FINAL_SPAN = 0.2e-6
STUCK_FRACTION = 0.1
SUPPLY_SETTLED = 0.999
# An on time must outlast the 2 us wake limit, or an unsettled cycle would read as a pass.
SHORTEST_ON = 2.1e-6
# a line error of wake_band * n * kT/q moves a weak-inversion device's current by wake_band
SLOPE_FACTOR = 1.3
BOLTZMANN_OVER_CHARGE = 8.617333e-5


class WakeError(ValueError):
    pass


def read_run(path):
    return recorded.read_run(path, COLUMNS, WakeError)


def average(run, name, start, end):
    return recorded.average(run, name, start, end, WakeError)


def final_values(run):
    end = run["time"][-1]
    return {name: average(run, name, end - FINAL_SPAN, end) for name in ("i_vdd", "out_cm", "vdd") + LINES}


def on_windows(run, supply):
    """(start, end) of each span with en and vdd both settled at the supply's final value."""
    on = (run["en"] >= SUPPLY_SETTLED * supply) & (run["vdd"] >= SUPPLY_SETTLED * supply)
    time = run["time"]
    windows = []
    start = None
    for index, state in enumerate(on):
        if state and start is None:
            start = time[index]
        if not state and start is not None:
            windows.append((start, time[index - 1]))
            start = None
    if start is not None:
        windows.append((start, time[-1]))
    return windows


def line_band(wake_band, temperature):
    return wake_band * SLOPE_FACTOR * BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def settle_time(run, window, reference, band, line_tolerance):
    """Time from the window's start until every figure stays in band, and whether it got there."""
    start, end = window
    time = run["time"]
    inside = (time >= start) & (time <= end)
    times = time[inside]
    bad = np.abs(run["i_vdd"][inside] - reference["i_vdd"]) > band * abs(reference["i_vdd"])
    bad |= np.abs(run["out_cm"][inside] - reference["out_cm"]) > band * abs(reference["out_cm"])
    for line in LINES:
        bad |= np.abs(run[line][inside] - reference[line]) > line_tolerance
    if not bad.any():
        return 0.0, True
    last = int(np.nonzero(bad)[0][-1])
    if last == len(times) - 1:
        return end - start, False
    return times[last + 1] - start, True


def cycles_of(run, reference, wake_band, tolerance, name):
    windows = on_windows(run, reference["vdd"])
    if not windows:
        raise WakeError(f"{name}: no span with en high and vdd settled")
    cycles = []
    for window in windows:
        if window[1] - window[0] < SHORTEST_ON:
            raise WakeError(
                f"{name}: on time from {window[0] * 1e6:.3f} us lasts {(window[1] - window[0]) * 1e6:.3f} us, "
                f"under {SHORTEST_ON * 1e6:.1f} us"
            )
        wake, settled = settle_time(run, window, reference, wake_band, tolerance)
        end_current = average(run, "i_vdd", max(window[0], window[1] - FINAL_SPAN), window[1])
        cycles.append({
            "start": window[0], "wake": wake, "settled": settled,
            "stuck": end_current < STUCK_FRACTION * reference["i_vdd"],
        })
    return cycles


def figures(reference_run, cycled_run, partial_runs, wake_band, temperature):
    reference = final_values(reference_run)
    if reference["i_vdd"] <= 0:
        raise WakeError(f"reference run ends with a vdd current of {reference['i_vdd']:.3g} A")
    if not partial_runs:
        raise WakeError("no partial runs")
    tolerance = line_band(wake_band, temperature)
    cycles = cycles_of(cycled_run, reference, wake_band, tolerance, "cycled run")
    partials = [
        cycles_of(run, reference, wake_band, tolerance, f"partial run {index}")[0]
        for index, run in enumerate(partial_runs, start=1)
    ]
    worst = max(cycles, key=lambda cycle: cycle["wake"])
    worst_partial = max(partials, key=lambda cycle: cycle["wake"])
    return {
        "t_wake_us": worst["wake"] * 1e6,
        "worst_cycle": cycles.index(worst) + 1,
        "stuck_cycles": sum(cycle["stuck"] for cycle in cycles),
        "unsettled_cycles": sum(not cycle["settled"] for cycle in cycles),
        "cycles": len(cycles),
        "t_wake_first_us": cycles[0]["wake"] * 1e6,
        "t_wake_partial_us": worst_partial["wake"] * 1e6,
        "worst_partial": partials.index(worst_partial) + 1,
        "stuck_partials": sum(cycle["stuck"] for cycle in partials),
        "i_reference_ua": reference["i_vdd"] * 1e6,
        "out_cm_reference_v": reference["out_cm"],
        "line_band_mv": tolerance * 1e3,
    }


def partial_files(folder):
    return recorded.numbered_files(folder, PARTIAL)


def environment_number(name):
    return recorded.environment_number(name, WakeError)


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        results = figures(
            read_run(folder / REFERENCE), read_run(folder / CYCLED),
            [read_run(path) for path in partial_files(folder)],
            environment_number("SIGNOFF_WAKE_BAND"), environment_number("SIGNOFF_TEMP"),
        )
    except WakeError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    recorded.print_figures(results, (
        "t_wake_us", "stuck_cycles", "worst_cycle", "unsettled_cycles", "cycles", "t_wake_first_us",
        "t_wake_partial_us", "worst_partial", "stuck_partials", "i_reference_ua", "out_cm_reference_v", "line_band_mv",
    ))
    return 0


if __name__ == "__main__":
    sys.exit(main())
