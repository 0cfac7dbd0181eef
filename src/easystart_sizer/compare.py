"""The sizer's predicted figures against the schematic benches at the same corners."""

import math
from pathlib import Path

from . import render, simulate
from .spec import SpecError, block_spec

# bench that prints each compared figure; the schematic is the cell's netlist alone
BENCHES = {
    "core_ac": ("gain_db", "ft_mhz", "pm_deg", "pm_light_deg", "out_cm_v"),
    "core_fold": ("f_node_n_mhz", "f_path_n_mhz"),
    "core_op": ("i_vdd_ua", "header_drop_mv", "fold_v"),
}
# how far a prediction may lie from the simulation: an absolute difference or a fraction of the simulated value
TOLERANCES = {
    "gain_db": ("difference", 3.0),
    "ft_mhz": ("fraction", 0.20),
    "f_node_n_mhz": ("fraction", 0.20),
    "f_path_n_mhz": ("fraction", 0.20),
    "pm_deg": ("difference", 5.0),
    "pm_light_deg": ("difference", 5.0),
    "i_vdd_ua": ("fraction", 0.05),
    "header_drop_mv": ("fraction", 0.15),
    "out_cm_v": ("difference", 0.015),
    "fold_v": ("difference", 0.015),
}
MARGIN_TOLERANCE_MV = 20.0
# core_swing's sides: 1 holds outp below outn, 2 above, each at the range's ends
SWING_SIDES = {"outp_low": "1", "outp_high": "2"}
SWING_TOLERANCES = {"gain_db": ("difference", 3.0), "cm_shift_mv": ("difference", 10.0)}
# a device that the sizer finds under its table's gm/ID peak must carry under this share of its designed current
OFF_SHARE = 0.1


class CompareError(RuntimeError):
    pass


def number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{where}: not a number: {value!r}")
    return float(value)


def compare(corner, predicted, simulated, tolerances):
    """Rows of (corner, figure, predicted, simulated, error, limit, unit, met) for every figure of tolerances."""
    rows = []
    for figure, (kind, limit) in tolerances.items():
        if figure not in predicted:
            raise CompareError(f"{corner}: the sizer predicted no {figure}")
        if figure not in simulated:
            raise CompareError(f"{corner}: the bench printed no {figure}")
        guess = number(f"{corner}: predicted {figure}", predicted[figure])
        value = number(f"{corner}: simulated {figure}", simulated[figure])
        if kind == "difference":
            error, unit = guess - value, ""
        elif kind == "fraction":
            if value == 0:
                raise CompareError(f"{corner}: simulated {figure} is 0, so no fraction can be taken")
            error, unit = guess / value - 1, "%"
        else:
            raise CompareError(f"{figure}: unknown tolerance kind {kind}")
        rows.append((corner, figure, guess, value, error, limit, unit, abs(error) <= limit))
    return rows


def margin_rows(corner, predicted, simulated):
    """Rows for each device's vds - vdsat in mV, the sizer's against core_op's."""
    tolerances = {name: ("difference", MARGIN_TOLERANCE_MV) for name in predicted}
    printed = {}
    for name in predicted:
        key = f"margin_{name}_mv"
        if key not in simulated:
            raise CompareError(f"{corner}: core_op printed no {key}")
        printed[name] = simulated[key]
    return [
        (corner, f"margin {figure} (mV)", *rest)
        for _, figure, *rest in compare(corner, predicted, printed, tolerances)
    ]


def off_row(corner, device, simulated, groups):
    """Row for a device that the sizer found off at the range end: its current on the schematic against its design."""
    designed = None
    for group in (groups or {}).values():
        if device in group.get("devices", []) and "designed_ua" in group:
            designed = number(f"{corner}: designed current of {device}", group["designed_ua"])
    if designed is None:
        raise CompareError(f"{corner}: the sizes file gives no designed current for {device}")
    key = f"range_id_{device}_ua"
    if key not in simulated:
        raise CompareError(f"{corner}: core_op printed no {key}")
    value = number(f"{corner}: simulated {key}", simulated[key])
    limit = OFF_SHARE * designed
    return (corner, f"range end {device} off (uA)", 0.0, value, value, limit, "", value <= limit)


def range_rows(corner, predicted, simulated, groups=None):
    """Rows for outp at the top of the range: the common mode and each device's margin, the sizer's against core_op's.

    Where the sizer found no operating point because a device fell under its table, the row holds that device off.
    Any other case without an operating point has nothing to compare and gives no rows.
    """
    if "error" in predicted:
        if "off" in predicted:
            return [off_row(corner, predicted["off"], simulated, groups)]
        return []
    try:
        figures = {"out_cm_v": predicted["out_cm_v"]}
        margins = predicted["margins_mv"]
    except KeyError as error:
        raise CompareError(f"{corner}: the sizer's range end has no {error.args[0]}") from None
    printed = {}
    for key in ["range_out_cm_v"] + [f"range_margin_{name}_mv" for name in margins]:
        if key not in simulated:
            raise CompareError(f"{corner}: core_op printed no {key}")
    printed["out_cm_v"] = simulated["range_out_cm_v"]
    tolerances = {"out_cm_v": TOLERANCES["out_cm_v"]}
    rows = [(corner, "range end out_cm_v", *rest) for _, _, *rest in compare(corner, figures, printed, tolerances)]
    printed = {name: simulated[f"range_margin_{name}_mv"] for name in margins}
    tolerances = {name: ("difference", MARGIN_TOLERANCE_MV) for name in margins}
    return rows + [
        (corner, f"range end margin {figure} (mV)", *rest)
        for _, figure, *rest in compare(corner, margins, printed, tolerances)
    ]


def jobs(cell, views, corners, headroom):
    netlist = Path(views) / "netlist" / f"{cell}.spice"
    planned = []
    for corner in corners:
        for bench in BENCHES:
            planned.append(simulate.Job(f"{bench}_{corner.name}", Path(views) / "benches" / f"{bench}.sp", (netlist,), corner))
    for corner in headroom:
        if corner.name not in {planned_corner.name for planned_corner in corners}:
            planned.append(simulate.Job(f"core_op_{corner.name}", Path(views) / "benches" / "core_op.sp", (netlist,), corner))
    return planned


def run(sizes_path, views=".", limits=None, folder="build/compare", parallel=2, progress=None, cell="ota1_core"):
    """Simulate the benches and return every comparison row."""
    sizes = render.load_design(sizes_path, "sizes file")
    try:
        spec = block_spec(sizes_path, limits)
        predicted = sizes["predicted"][cell]
        margins = sizes["headroom_mv"][cell]
    except (SpecError, KeyError) as error:
        raise CompareError(f"{sizes_path}: {error}") from None
    try:
        corners = [spec.corner(name) for name in predicted]
        headroom = [spec.corner(corner) for corner, cases in margins.items() if isinstance(cases, dict) and "vcm" in cases]
    except SpecError as error:
        raise CompareError(str(error)) from None
    if not corners or not headroom:
        raise CompareError(f"{sizes_path}: no predicted corner or no headroom case at vcm for {cell}")

    planned = jobs(cell, views, corners, headroom)
    try:
        results = simulate.run_benches(planned, folder, parallel=parallel, progress=progress)
    except simulate.SimulationError as error:
        raise CompareError(str(error)) from None
    printed = {job.name: figures for job, figures in zip(planned, results)}

    rows = []
    for corner in corners:
        simulated = {}
        for bench in BENCHES:
            simulated.update(printed[f"{bench}_{corner.name}"])
        tolerances = {figure: TOLERANCES[figure] for figures in BENCHES.values() for figure in figures}
        rows += compare(corner.name, predicted[corner.name], simulated, tolerances)
    for corner in headroom:
        rows += margin_rows(corner.name, margins[corner.name]["vcm"], printed[f"core_op_{corner.name}"])
    ends = sizes.get("range_ends", {}).get(cell)
    if ends is not None:
        groups = sizes.get("groups", {}).get(cell)
        rows += range_end_rows(ends, [corner.name for corner in headroom], printed, sizes_path, groups)
        rows += swing_end_rows(ends, [corner.name for corner in headroom], spec, views, folder, parallel, cell)
    return rows


def swing_corner(ends, corners):
    """The first headroom corner where the sizer solved both ends of the range with their gain, or None."""
    for corner in corners:
        cases = ends.get(corner)
        if isinstance(cases, dict) and all(
            isinstance(cases.get(case), dict) and "gain_db" in cases[case] for case in SWING_SIDES
        ):
            return corner
    return None


def swing_end_rows(ends, corners, spec, views=".", folder="build/compare", parallel=2, cell="ota1_core"):
    """Gain and common mode at both ends of the range against core_swing, at one corner where both solved.

    A design whose range ends never solve has no such corner and gives no rows.
    """
    corner = swing_corner(ends, corners)
    if corner is None:
        return []
    netlist = Path(views) / "netlist" / f"{cell}.spice"
    try:
        bench = Path(views) / "benches" / "core_swing.sp"
        job = simulate.Job(f"core_swing_{corner}", bench, (netlist,), spec.corner(corner))
        printed = simulate.run_benches([job], folder, parallel=parallel)[0]
    except SpecError as error:
        raise CompareError(str(error)) from None
    except simulate.SimulationError as error:
        raise CompareError(str(error)) from None
    return swing_rows(corner, ends[corner], printed)


def swing_rows(corner, cases, simulated):
    """Rows for the sizer's gain and common mode at each range end against core_swing's side at that end."""
    rows = []
    for case, side in SWING_SIDES.items():
        predicted = cases.get(case)
        if not isinstance(predicted, dict) or "gain_db" not in predicted or "cm_shift_mv" not in predicted:
            raise CompareError(f"{corner}: the sizer's range end {case} has no gain or common mode")
        held = f"out_diff_{side}_v"
        if held not in simulated:
            raise CompareError(f"{corner}: core_swing printed no {held}")
        difference = number(f"{corner}: simulated {held}", simulated[held])
        if (difference < 0) != (case == "outp_low"):
            raise CompareError(f"{corner}: core_swing side {side} holds outp - outn at {difference:g} V, not at {case}")
        printed = {}
        for figure, name in (("gain_db", f"gain_{side}_db"), ("cm_shift_mv", f"cm_shift_{side}_mv")):
            if name not in simulated:
                raise CompareError(f"{corner}: core_swing printed no {name}")
            printed[figure] = simulated[name]
        rows += [
            (corner, f"range end {case} {figure}", *rest)
            for _, figure, *rest in compare(corner, predicted, printed, SWING_TOLERANCES)
        ]
    return rows


def range_end_rows(ends, corners, printed, source, groups=None):
    """Rows for the top of the range at every headroom corner where the sizer solved it or found a device off."""
    rows = []
    for corner in corners:
        try:
            predicted = ends[corner]["outp_high"]
        except (KeyError, TypeError):
            raise CompareError(f"{source}: no range end outp_high at {corner}") from None
        rows += range_rows(corner, predicted, printed[f"core_op_{corner}"], groups)
    if not rows:
        raise CompareError(f"{source}: the sizer solved no end of the output range, so none can be compared")
    return rows


# DR7: the ac bench's operating point must be the integrator's, and the swing bench with balanced outputs is the
# ac bench's circuit, so its gain and common mode must agree with theirs
AGREEMENT_CORNER = "tt_1v20_27c"
# A limit with a unit of % holds the ratio of the two figures, any other their difference. The recovery bench's
# push down is held against its own estimate from the common-mode loop's unity gain, since the push up rides on
# an undershoot that a loop of one pole does not have.
AGREEMENTS = (
    ("out_cm_v", "ac", "out_cm_v", "integrator", "out_cm_v", 0.010, ""),
    ("gain_db", "swing", "gain_0_db", "ac", "gain_db", 0.5, ""),
    ("out_cm_v", "swing", "out_cm_0_v", "integrator", "out_cm_v", 0.010, ""),
    ("recovery_ns", "recovery", "recovery_2_ns", "recovery", "recovery_estimate_ns", 0.3, "%"),
)


def printed_figure(path, name):
    """A figure that a sign-off run printed as 'name = value' in its log or its post script's, the same wherever it was printed."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CompareError(f"{path}: no such run log") from None
    post = path.with_name("post.log")
    if post.is_file():
        text += "\n" + post.read_text()
    values = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                values.append(float(words[2]))
            except ValueError:
                raise CompareError(f"{path}: {name} is not a number: {words[2]!r}") from None
    if not values:
        raise CompareError(f"{path}: printed no {name}")
    for value in values:
        number(f"{path}: {name}", value)
        if abs(value - values[0]) > 1e-6 * max(1.0, abs(values[0])):
            raise CompareError(f"{path}: {name} printed as both {values[0]:g} and {value:g}")
    return values[0]


def bench_agreement(folder, corner=AGREEMENT_CORNER, agreements=AGREEMENTS):
    """Rows for figures that two benches of one sign-off run must share, each within its tolerance."""
    folder = Path(folder)
    rows = []
    for figure, bench, name, other, other_name, limit, unit in agreements:
        value = printed_figure(folder / "spec" / bench / corner / "run.log", name)
        reference = printed_figure(folder / "spec" / other / corner / "run.log", other_name)
        if unit == "%":
            if reference <= 0:
                raise CompareError(f"{other} at {corner}: {other_name} of {reference:g} is not positive")
            error = value / reference - 1
        else:
            error = value - reference
        label = f"{figure}, {bench} against {other}" if bench != other else f"{bench}: {name} against {other_name}"
        rows.append((corner, label, value, reference, error, limit, unit, abs(error) <= limit))
    return rows


def table(rows, sides=("sizer", "schematic")):
    lines = [f"{'corner':14s} {'figure':36s} {sides[0]:>10s} {sides[1]:>10s} {'error':>10s} {'limit':>7s}"]
    for corner, figure, guess, value, error, limit, unit, met in rows:
        scale = 100 if unit == "%" else 1
        lines.append(
            f"{corner:14s} {figure:36s} {guess:10.4g} {value:10.4g} {error * scale:+9.3g}{unit or ' '}"
            f" {limit * scale:6.3g}{unit or ' '}{'' if met else '  MISS'}"
        )
    return "\n".join(lines)
