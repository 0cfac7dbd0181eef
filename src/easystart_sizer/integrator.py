"""Step settling of the switched-capacitor integrator bench, read from its recorded step cases."""

import os
import sys
from pathlib import Path

import numpy as np

from . import recorded

COLUMNS = ("vdiff", "phi1", "phi2", "target", "cm")
STEP = "integrator_step_{}.txt"

# a held phase's final value is its average over the last 50 ns
FINAL_SPAN = 50e-9
# a case must ask for a step of at least this much, and the output must cover this share of it
SMALLEST_STEP = 1e-3
STEPPED_SHARE = 0.5
# A switch starts to turn off as soon as its clock leaves the high level, so a half period is taken to start
# there, and its kick on the outputs falls outside the window that it closes.
EDGE_LEVEL = 0.9999


class IntegratorError(ValueError):
    pass


def read_run(path):
    return recorded.read_run(path, COLUMNS, IntegratorError)


def average(run, name, start, end):
    return recorded.average(run, name, start, end, IntegratorError, scale=1e9, unit="ns")


def falling_edge(run, name, after=None):
    """First time after a given time that a clock leaves its high level."""
    time = run["time"]
    values = run[name]
    level = EDGE_LEVEL * float(np.max(values))
    if level <= 0:
        raise IntegratorError(f"{name} never rises above 0 V")
    for index in np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]:
        fraction = (values[index] - level) / (values[index] - values[index + 1])
        edge = float(time[index] + fraction * (time[index + 1] - time[index]))
        if after is None or edge > after:
            return edge
    where = "" if after is None else f" after {after * 1e9:.3f} ns"
    raise IntegratorError(f"{name} has no falling edge{where}")


def settle_time(run, start, end, final, band):
    """Time from start until vdiff stays within band of final, and whether it got there before the final span."""
    return recorded.settle_time(run, "vdiff", start, end, final, band, FINAL_SPAN)


def case_figures(run, settle_band, settle_fine_band):
    t_int = falling_edge(run, "phi1")
    t_light = falling_edge(run, "phi2", after=t_int)
    t_end = float(run["time"][-1])
    if t_light - t_int <= FINAL_SPAN:
        raise IntegratorError(f"integration half period of {(t_light - t_int) * 1e9:.3f} ns is too short")
    if t_end - t_light <= FINAL_SPAN:
        raise IntegratorError(f"run ends {(t_end - t_light) * 1e9:.3f} ns after phi2 falls, too soon")

    target = float(np.median(run["target"]))
    if abs(target) < SMALLEST_STEP:
        raise IntegratorError(f"asks for a step of {target * 1e3:.3g} mV, under {SMALLEST_STEP * 1e3:.0f} mV")
    # a step from a common mode still moving gives no settling figure
    drift = recorded.start_drift(run, "cm", t_int, IntegratorError)
    if drift > recorded.START_DRIFT:
        return {"step": None, "start_drift": drift, "moving_start": True, "settled": False}
    v_start = float(np.interp(t_int, run["time"], run["vdiff"]))
    final_int = average(run, "vdiff", t_light - FINAL_SPAN, t_light)
    step = final_int - v_start
    final_light = average(run, "vdiff", t_end - FINAL_SPAN, t_end)

    # An output that does not integrate has no settling to measure and reads as the whole window.
    if step / target < STEPPED_SHARE:
        return {
            "step": step, "settle": t_light - t_int, "settle_fine": t_light - t_int,
            "settle_light": t_end - t_light, "settled": False, "start_drift": drift, "moving_start": False,
        }
    settle, settled = settle_time(run, t_int, t_light, final_int, settle_band * abs(step))
    settle_fine, settled_fine = settle_time(run, t_int, t_light, final_int, settle_fine_band * abs(step))
    settle_light, settled_light = settle_time(run, t_light, t_end, final_light, settle_band * abs(step))
    return {
        "step": step, "settle": settle, "settle_fine": settle_fine, "settle_light": settle_light,
        "settled": settled and settled_fine and settled_light, "start_drift": drift, "moving_start": False,
    }


def figures(runs, settle_band, settle_fine_band):
    if not runs:
        raise IntegratorError(f"no step cases ({STEP.format(1)} missing)")
    for name, band in (("settle_band", settle_band), ("settle_fine_band", settle_fine_band)):
        if not 0 < band < 1:
            raise IntegratorError(f"{name} of {band:g} is not between 0 and 1")
    cases = []
    for number, run in enumerate(runs, start=1):
        try:
            cases.append(case_figures(run, settle_band, settle_fine_band))
        except IntegratorError as error:
            raise IntegratorError(f"step {number}: {error}") from None

    results = {
        "steps": len(cases), "unsettled_steps": sum(not case["settled"] for case in cases),
        "moving_starts": sum(case["moving_start"] for case in cases),
    }
    # Steps from the same start share their drift to within the solver's noise, so no worst step is named.
    results["start_drift_mv"] = max(case["start_drift"] for case in cases) * 1e3

    # A step from a moving start has no settling figure, so neither has the worst of them.
    measured = [index for index, case in enumerate(cases) if not case["moving_start"]]
    for figure, worst_name in (("settle", "settle_worst_step"), ("settle_fine", "settle_fine_worst_step"),
                               ("settle_light", "settle_light_worst_step")):
        if len(measured) == len(cases):
            worst = max(measured, key=lambda index: cases[index][figure])
            results[f"{figure}_ns"] = cases[worst][figure] * 1e9
            results[worst_name] = worst + 1
    for number, case in enumerate(cases, start=1):
        results[f"start_drift_{number}_mv"] = case["start_drift"] * 1e3
        if not case["moving_start"]:
            results[f"step_{number}_v"] = case["step"]
            results[f"settle_{number}_ns"] = case["settle"] * 1e9
    return results


def step_files(folder):
    return recorded.numbered_files(folder, STEP)


def environment_number(name):
    return recorded.environment_number(name, IntegratorError)


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        results = figures(
            [read_run(path) for path in step_files(folder)],
            environment_number("SIGNOFF_SETTLE_BAND"), environment_number("SIGNOFF_SETTLE_FINE_BAND"),
        )
    except IntegratorError as error:
        print(f"integrator: {error}", file=sys.stderr)
        return 1
    names = ["settle_ns", "settle_worst_step", "settle_fine_ns", "settle_fine_worst_step",
             "settle_light_ns", "settle_light_worst_step", "steps", "unsettled_steps",
             "start_drift_mv", "moving_starts"]
    for number in range(1, results["steps"] + 1):
        names += [f"step_{number}_v", f"settle_{number}_ns", f"start_drift_{number}_mv"]
    # a figure that a step from a moving start leaves without a value is not printed, so its row fails
    recorded.print_figures(results, names)
    return 0


if __name__ == "__main__":
    sys.exit(main())
