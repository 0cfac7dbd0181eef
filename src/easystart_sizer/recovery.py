"""Common-mode recovery of the recovery bench, read from its recorded pushes."""

import os
import sys
from pathlib import Path

import numpy as np

from . import recorded

COLUMNS = ("cm", "push", "vdiff")
PUSH = "recovery_{}.txt"

# the common mode has recovered once it stays within this share of the push from its final value
BAND = 0.01
FINAL_SPAN = 50e-9
# the push has started once its recorded copy passes this share of its peak
PUSH_LEVEL = 0.01
# a push that moves the common mode by less than this has nothing to recover from
SMALLEST_PUSH = 10e-3


class RecoveryError(ValueError):
    pass


def read_run(path):
    return recorded.read_run(path, COLUMNS, RecoveryError)


def average(run, name, start, end):
    return recorded.average(run, name, start, end, RecoveryError, scale=1e9, unit="ns")


def push_start(run):
    """Last time that the recorded push is at zero before it first rises, and its sign."""
    time = run["time"]
    push = run["push"]
    peak = int(np.argmax(np.abs(push)))
    if abs(push[peak]) < 0.5:
        raise RecoveryError("the push column never reaches 0.5 in either direction")
    sign = float(np.sign(push[peak]))
    rising = int(np.nonzero(sign * push > PUSH_LEVEL * abs(push[peak]))[0][0])
    resting = np.nonzero(sign * push[:rising] <= 1e-6 * abs(push[peak]))[0]
    if not len(resting):
        raise RecoveryError("the push is on from the first sample")
    return float(time[resting[-1]]), sign


def case_figures(run):
    t_push, sign = push_start(run)
    time = run["time"]
    t_end = float(time[-1])
    if t_end - t_push <= 2 * FINAL_SPAN:
        raise RecoveryError(f"run ends {(t_end - t_push) * 1e9:.3f} ns after the push, too soon")
    drift = recorded.start_drift(run, "cm", t_push, RecoveryError)

    initial = average(run, "cm", t_push - recorded.START_SPAN, t_push)
    final = average(run, "cm", t_end - FINAL_SPAN, t_end)
    after = time >= t_push
    push = sign * float(np.max(sign * (run["cm"][after] - initial)))
    if sign * push < SMALLEST_PUSH:
        raise RecoveryError(
            f"the push moves the common mode by {push * 1e3:+.3g} mV, under {SMALLEST_PUSH * 1e3:.0f} mV"
        )
    beyond = float(np.max(-sign * (run["cm"][after] - final)))
    case = {
        "push": push, "start_drift": drift, "overshoot": max(beyond, 0.0) / abs(push),
        "moving_start": drift > recorded.START_DRIFT, "recovery": None,
    }

    # A common mode still out of band in the span that gives its final value never recovered.
    recovery, recovered = recorded.settle_time(run, "cm", t_push, t_end, final, BAND * abs(push), FINAL_SPAN)
    if recovered and not case["moving_start"]:
        case["recovery"] = recovery
    return case


def figures(runs):
    if not runs:
        raise RecoveryError(f"no pushes ({PUSH.format(1)} missing)")
    cases = []
    for number, run in enumerate(runs, start=1):
        try:
            cases.append(case_figures(run))
        except RecoveryError as error:
            raise RecoveryError(f"push {number}: {error}") from None

    results = {
        "pushes": len(cases), "moving_starts": sum(case["moving_start"] for case in cases),
        "unrecovered_pushes": sum(case["recovery"] is None and not case["moving_start"] for case in cases),
    }
    results["start_drift_mv"] = max(case["start_drift"] for case in cases) * 1e3

    # A push from a moving start or one that never recovers has no figure, so neither has the worst of them.
    if all(case["recovery"] is not None for case in cases):
        worst = max(range(len(cases)), key=lambda index: cases[index]["recovery"])
        results["recovery_ns"] = cases[worst]["recovery"] * 1e9
        results["recovery_worst_push"] = worst + 1
        results["overshoot_pct"] = max(case["overshoot"] for case in cases) * 100
    for number, case in enumerate(cases, start=1):
        results[f"push_{number}_mv"] = case["push"] * 1e3
        if case["recovery"] is not None:
            results[f"recovery_{number}_ns"] = case["recovery"] * 1e9
            results[f"overshoot_{number}_pct"] = case["overshoot"] * 100
    return results


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        results = figures([read_run(path) for path in recorded.numbered_files(folder, PUSH)])
    except RecoveryError as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1
    names = ["recovery_ns", "recovery_worst_push", "overshoot_pct", "pushes", "unrecovered_pushes",
             "moving_starts", "start_drift_mv"]
    for number in range(1, results["pushes"] + 1):
        names += [f"push_{number}_mv", f"recovery_{number}_ns", f"overshoot_{number}_pct"]
    recorded.print_figures(results, names)
    return 0


if __name__ == "__main__":
    sys.exit(main())
