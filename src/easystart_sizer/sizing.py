"""Device sizes of a cell from the designer's choices and the gm/ID tables, with predicted figures."""

import ast
import math
import operator
from pathlib import Path

from . import common_gate, folded, render
from . import kit as kits
from .lookup import Lookup
from .spec import SpecError, block_spec
from .tables import TableError

FINGER_UM = render.FINGER_UM
# exactly one of these keys says how a group is sized
KINDS = {
    "line": "mirror of a bias line",
    "mirror": "mirror of a diode group",
    "gm_id": "gm/ID at the sizing corner",
    "density_ua_um": "current density at the sizing corner",
    "drop_mv": "switch sized for its drop",
    "cap_ff": "MOS capacitor",
}
GROUP_KEYS = {"devices", "model", "l", "current_ua"} | set(KINDS)
CELL_KEYS = {
    "topology", "sizing_corner", "predict", "headroom", "margin_mv", "swing_v", "range_v", "vcmi", "lines", "groups",
    "fixed", "booster", "cmfb", "range_check",
}
LINE_KEYS = {"model", "w", "l", "current_ua"}
TOPOLOGIES = ("folded_cascode",)
BOOSTERS = ("nmos", "common_gate")
CMFBS = ("diode", "shifted_mirror", "shifted_replica")
# the booster and CMFB pairs that a model solves
MODELS = {
    ("nmos", "diode"): "folded", ("common_gate", "shifted_mirror"): "common_gate",
    ("common_gate", "shifted_replica"): "common_gate",
}
RANGE_CHECKS = ("report", "stop")
# devices that each kind needs, by group; a group may be left out where every one of its devices is fixed
CORE_GROUPS = {
    "header": ["mphdr"], "tail": ["mptail"], "pair": ["mpinp", "mpinn"], "sink": ["mnsinkn", "mnsinkp"],
    "cascode": ["mncasn", "mncasp"], "mos_cap": ["mncompn", "mncompp"], "steered": ["mpcmn", "mpcmp"],
    "pcascode": ["mpcasn", "mpcasp"],
}
NEEDS = {
    ("booster", "nmos"): {
        "booster": ["mnboostn", "mnboostp"], "booster_load": ["mpboostn", "mpboostp"], "source": ["mpsrcn", "mpsrcp"],
    },
    ("booster", "common_gate"): {
        "booster": ["mncgn", "mncgp"], "booster_diode": ["mpbdn", "mpbdp"], "booster_mirror": ["mpbmn", "mpbmp"],
        "booster_sink": ["mnbsn", "mnbsp"], "vbg_source": ["mpvbg"], "vbg_diode": ["mnvbg"],
    },
    ("cmfb", "diode"): {
        "cmfb_tail": ["mncmtaila", "mncmtailb"], "cmfb_pair": ["mncmoa", "mncmra", "mncmob", "mncmrb"],
        "cmfb_load": ["mpcmdiode", "mpcmx"],
    },
    ("cmfb", "shifted_mirror"): {
        "shift": ["mpshp", "mpshn", "mpshr"], "shift_resistor": ["rshp", "rshn", "rshr"],
        "bypass": ["cbp", "cbn", "cbr"], "cmfb_tail": ["mncmtoa", "mncmtra", "mncmtob", "mncmtrb"],
        "degeneration": ["rdega", "rdegb"], "cmfb_pair": ["mncmoa", "mncmra", "mncmob", "mncmrb"],
        "cmfb_load": ["mpcmx", "mpcmm"], "compensation": ["ccp", "ccn"],
    },
    ("cmfb", "shifted_replica"): {
        "shift": ["mpshp", "mpshn", "mpshr"], "shift_resistor": ["rshp", "rshn", "rshr"],
        "bypass": ["cbp", "cbn", "cbr"], "cmfb_tail": ["mncmtoa", "mncmtra", "mncmtob", "mncmtrb"],
        "degeneration": ["rdega", "rdegb"], "cmfb_pair": ["mncmoa", "mncmra", "mncmob", "mncmrb"],
        "cmfb_load": ["mpcmx", "mpcmm"], "cmfb_diode": ["mpcmd"], "cmfb_cascode": ["mpcmk"],
        "replica_sink": ["mnrs"], "replica_source": ["mprp"], "replica_gate": ["mnrc"],
    },
}
# the figures whose least value must fall at the sizing corner
SIZED_FIGURES = ("gain_db", "ft_mhz")
PASSES = 8
PASSIVE_MODELS = render.RESISTORS + render.CAPACITORS


class SizingError(ValueError):
    pass


def require(where, entry, field):
    if field not in entry:
        raise SizingError(f"{where}: missing field {field}")
    return entry[field]


def positive(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: not a positive number: {value!r}")
    return float(value)


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def branch_currents(cell, groups):
    """Current of one device of each group in A, where current_ua is a number or a sum over other groups."""
    currents = {}

    def evaluate(name, chain):
        if name in currents:
            return currents[name]
        if name in chain:
            raise SizingError(f"{cell}.groups.{name}.current_ua: refers back to itself through {' -> '.join(chain)}")
        where = f"{cell}.groups.{name}.current_ua"
        value = require(f"{cell}.groups.{name}", groups[name], "current_ua")
        if isinstance(value, str):
            try:
                tree = ast.parse(value, mode="eval").body
            except SyntaxError:
                raise SizingError(f"{where}: cannot read {value!r}") from None
            value = node_value(tree, where, chain + [name])
        currents[name] = positive(where, value) * 1e-6
        return currents[name]

    def node_value(node, where, chain):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in groups:
                raise SizingError(f"{where}: no group named {node.id}")
            return evaluate(node.id, chain) * 1e6
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](node_value(node.left, where, chain), node_value(node.right, where, chain))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -node_value(node.operand, where, chain)
        raise SizingError(f"{where}: only numbers, group names, + - * / and brackets are allowed")

    for name, group in groups.items():
        if "current_ua" in group:
            evaluate(name, [])
    return currents


def check_table(where, entry, keys, what="a table"):
    if not isinstance(entry, dict):
        raise SizingError(f"{where}: expected {what}")
    unknown = sorted(set(entry) - keys)
    if unknown:
        raise SizingError(f"{where}: unknown key {unknown[0]}")


def check_group(cell, name, group, lines):
    where = f"{cell}.groups.{name}"
    check_table(where, group, GROUP_KEYS, "a table of choices")
    kinds = [key for key in KINDS if key in group]
    if len(kinds) != 1:
        raise SizingError(f"{where}: needs exactly one of {', '.join(KINDS)}, not {len(kinds)}")
    devices = require(where, group, "devices")
    if not isinstance(devices, list) or not devices or not all(isinstance(item, str) for item in devices):
        raise SizingError(f"{where}.devices: expected a list of device names")
    kind = kinds[0]
    if kind == "line":
        if group["line"] not in lines:
            raise SizingError(f"{where}.line: no bias line named {group['line']!r}")
        line = lines[group["line"]]
        for field in ("model", "l"):
            if field in group and group[field] != line[field]:
                raise SizingError(f"{where}.{field}: a mirror has its line's {field}, {line[field]}")
        model, length = line["model"], line["l"]
    elif kind == "mirror":
        model, length = group.get("model"), group.get("l")
    else:
        model, length = require(where, group, "model"), positive(f"{where}.l", require(where, group, "l"))
    if kind != "cap_ff":
        require(where, group, "current_ua")
    if model is not None and model not in render.MODELS:
        raise SizingError(f"{where}.model: no tables for device {model} ({' and '.join(render.MODELS)} only)")
    return {"kind": kind, "devices": list(devices), "model": model, "l": length, "value": group[kind]}


def check_line(cell, name, line):
    where = f"{cell}.lines.{name}"
    check_table(where, line, LINE_KEYS)
    for field in sorted(LINE_KEYS):
        require(where, line, field)
    if line["model"] not in render.MODELS:
        raise SizingError(f"{where}.model: no tables for device {line['model']} ({' and '.join(render.MODELS)} only)")
    return {
        "model": line["model"], "w": positive(f"{where}.w", line["w"]), "l": positive(f"{where}.l", line["l"]),
        "current": positive(f"{where}.current_ua", line["current_ua"]) * 1e-6,
    }


class CellChoices:
    """The designer's choices for one table-sized cell."""

    def __init__(self, cell, entry):
        self.cell = cell
        check_table(cell, entry, CELL_KEYS, "a table of choices")
        topology = require(cell, entry, "topology")
        if topology not in TOPOLOGIES:
            raise SizingError(f"{cell}.topology: unknown topology {topology!r} ({', '.join(TOPOLOGIES)})")
        self.topology = topology
        self.booster = self.kind(entry, "booster", BOOSTERS)
        self.cmfb = self.kind(entry, "cmfb", CMFBS)
        if (self.booster, self.cmfb) not in MODELS:
            pairs = ", ".join(f"{booster} with {cmfb}" for booster, cmfb in MODELS)
            raise SizingError(
                f"{cell}: no model solves booster {self.booster!r} with cmfb {self.cmfb!r} (only {pairs})"
            )
        self.range_check = self.kind(entry, "range_check", RANGE_CHECKS)
        self.sizing_corner = require(cell, entry, "sizing_corner")
        self.predict = list(require(cell, entry, "predict"))
        self.headroom = list(require(cell, entry, "headroom"))
        self.margin = positive(f"{cell}.margin_mv", require(cell, entry, "margin_mv")) * 1e-3
        swing = require(cell, entry, "swing_v")
        if isinstance(swing, bool) or not isinstance(swing, (int, float)) or swing < 0:
            raise SizingError(f"{cell}.swing_v: not a number of at least 0: {swing!r}")
        self.swing = float(swing)
        self.range = None
        if "range_v" in entry:
            output_range = entry["range_v"]
            if isinstance(output_range, bool) or not isinstance(output_range, (int, float)) or output_range <= self.swing:
                raise SizingError(f"{cell}.range_v: not a number above swing_v ({self.swing:g}): {output_range!r}")
            self.range = float(output_range)
        self.vcmi = positive(f"{cell}.vcmi", require(cell, entry, "vcmi"))
        self.lines = {name: check_line(cell, name, line) for name, line in require(cell, entry, "lines").items()}
        groups = require(cell, entry, "groups")
        self.groups = {name: check_group(cell, name, group, self.lines) for name, group in groups.items()}
        # a fixed device is one drawn finger unless it says otherwise
        self.raw_fixed = {}
        for name, device in entry.get("fixed", {}).items():
            passive = isinstance(device, dict) and device.get("model") in PASSIVE_MODELS
            self.raw_fixed[name] = device if passive else dict({"nf": 1}, **device)
        try:
            self.fixed = {
                name: render.check_device(f"{cell}.fixed", name, device) for name, device in self.raw_fixed.items()
            }
        except render.DesignError as error:
            raise SizingError(str(error)) from None

        owners = {}
        for name, group in self.groups.items():
            for device in group["devices"]:
                if device in owners or device in self.fixed:
                    raise SizingError(f"{cell}.groups.{name}.devices: {device} is sized twice")
                owners[device] = name
        for name, group in self.groups.items():
            if group["kind"] == "mirror":
                target = group["value"]
                if target not in self.groups or self.groups[target]["kind"] in ("mirror", "drop_mv", "cap_ff"):
                    raise SizingError(f"{cell}.groups.{name}.mirror: no diode group named {target!r}")
                group["model"], group["l"] = self.groups[target]["model"], self.groups[target]["l"]
        self.owners = owners
        self.check_needs()
        self.currents = branch_currents(cell, groups)

    def kind(self, entry, field, known):
        value = require(self.cell, entry, field)
        if value not in known:
            raise SizingError(f"{self.cell}.{field}: unknown kind {value!r} ({', '.join(known)})")
        return value

    def check_needs(self):
        """Every group that the booster and CMFB kinds need must be sized or have all its devices fixed."""
        needs = [("topology", self.topology, CORE_GROUPS)]
        needs += [(field, getattr(self, field), NEEDS[(field, getattr(self, field))]) for field in ("booster", "cmfb")]
        for field, value, groups in needs:
            for group, devices in groups.items():
                missing = [device for device in devices if device not in self.owners and device not in self.fixed]
                if missing:
                    raise SizingError(
                        f"{self.cell}.groups: {field} {value!r} needs group {group} ({', '.join(devices)}), and"
                        f" {', '.join(missing)} is neither sized nor fixed"
                    )

    @property
    def common_gate(self):
        return MODELS[(self.booster, self.cmfb)] == "common_gate"

    def corners(self):
        return [self.sizing_corner] + self.predict + self.headroom


def table_corners(design, spec):
    """Table corners that sizing the design reads."""
    corners = []
    for cell, entry in design.items():
        if isinstance(entry, dict) and "topology" in entry:
            choices = CellChoices(cell, entry)
            for name in choices.corners():
                table = spec.corner(name).table
                if table not in corners:
                    corners.append(table)
    return corners


class Sizer:
    def __init__(self, lookup, spec, choices):
        self.lookup = lookup
        self.spec = spec
        self.choices = choices
        self.corner = self.named_corner(choices.sizing_corner, f"{choices.cell}.sizing_corner")

    def named_corner(self, name, where):
        try:
            return self.spec.corner(name)
        except SpecError as error:
            raise SizingError(f"{where}: {error}") from None

    def check_tables(self):
        """Every group's model and length must have a table at every corner that sizing reads."""
        choices = self.choices
        names = [(choices.sizing_corner, "sizing_corner")] + [(name, "predict") for name in choices.predict]
        names += [(name, "headroom") for name in choices.headroom]
        for name, field in names:
            corner = self.named_corner(name, f"{choices.cell}.{field}")
            for group_name, group in choices.groups.items():
                try:
                    table = self.lookup.table(group["model"], corner.table)
                except TableError as error:
                    raise SizingError(f"{choices.cell}.{field}: {error}") from None
                try:
                    self.lookup.length_index(table, group["l"])
                except TableError as error:
                    raise SizingError(f"{choices.cell}.groups.{group_name}.l: {error}") from None

    def finger_current(self, group_name, group, point):
        """Current of one finger of a group's device at the sizing corner."""
        choices = self.choices
        corner = self.corner
        where = f"{choices.cell}.groups.{group_name}"
        kind = group["kind"]
        device = group["devices"][0]
        try:
            if kind == "line":
                line = choices.lines[group["value"]]
                diode = line["current"] / (line["w"] / FINGER_UM)
                if group["model"] == folded.PMOS and point is not None:
                    # a PMOS mirror sits behind the header, so it sees its line's gate voltage less the drop
                    return self.behind_header(group["value"], point) * diode
                return diode
            if kind == "mirror":
                target = choices.groups[group["value"]]
                return self.choices.currents[group["value"]] / self.fingers[target["devices"][0]]
            if kind == "density_ua_um":
                return positive(f"{where}.density_ua_um", group["value"]) * 1e-6 * FINGER_UM
            if kind == "gm_id":
                vds, vsb = self.bias(device, point)
                return self.lookup.id_w_for(
                    group["model"], corner.table, group["l"], vds, vsb, positive(f"{where}.gm_id", group["value"])
                ) * FINGER_UM * 1e-6
        except TableError as error:
            raise SizingError(f"{where}.{kind}: {error}") from None
        raise SizingError(f"{where}: {kind} has no finger current")

    def behind_header(self, line_name, point):
        """Current of a finger behind the header over that of its line's diode, at the sizing corner."""
        line = self.choices.lines[line_name]
        drop = point.nodes["drop"]
        gate = point.lines[line_name]
        diode = self.lookup.at_vgs(line["model"], self.corner.table, line["l"], gate, 0.0, gate)
        shifted = self.lookup.at_vgs(line["model"], self.corner.table, line["l"], gate, drop, gate - drop)
        return shifted["id"] / diode["id"]

    def bias(self, device, point):
        if point is None:
            return self.corner.vdd / 4, 0.0
        operating = point.devices[device]
        return max(operating.vds, folded.LEAST_VDS), max(operating.vsb, 0.0)

    def header_fingers(self, group_name, group, point):
        where = f"{self.choices.cell}.groups.{group_name}"
        drop = positive(f"{where}.drop_mv", group["value"]) * 1e-3
        if drop < folded.LEAST_VDS:
            raise SizingError(f"{where}.drop_mv: {drop * 1e3:g} mV is below the table's least vds of 10 mV")
        current = self.choices.currents[group_name]
        try:
            finger = self.lookup.at_vgs(group["model"], self.corner.table, group["l"], drop, 0.0, self.corner.vdd)
        except TableError as error:
            raise SizingError(f"{where}: {error}") from None
        return math.ceil(current / finger["id"])

    def cap_fingers(self, group_name, group, point):
        where = f"{self.choices.cell}.groups.{group_name}"
        wanted = positive(f"{where}.cap_ff", group["value"]) * 1e-15
        gate = point.nodes["ncgn"] if point is not None else self.corner.vdd / 2
        fingers = 1
        try:
            while True:
                finger = self.lookup.at_vgs(
                    group["model"], self.corner.table, group["l"], folded.LEAST_VDS, 0.0, gate, fingers=fingers
                )
                if finger["cgg"] * fingers >= wanted or fingers > 200:
                    return fingers
                fingers += 1
        except TableError as error:
            raise SizingError(f"{where}: {error}") from None

    def size_groups(self, point):
        fingers = {}
        self.fingers = fingers
        order = sorted(self.choices.groups.items(), key=lambda item: item[1]["kind"] == "mirror")
        for name, group in order:
            if group["kind"] == "drop_mv":
                count = self.header_fingers(name, group, point)
            elif group["kind"] == "cap_ff":
                count = self.cap_fingers(name, group, point)
            else:
                current = self.choices.currents[name]
                count = math.ceil(current / self.finger_current(name, group, point) - 1e-9)
            for device in group["devices"]:
                fingers[device] = count
        return fingers

    def model(self, fingers):
        sizes = {
            device: (self.choices.groups[group]["model"], self.choices.groups[group]["l"], fingers[device])
            for device, group in self.choices.owners.items()
        }
        lines = {name: (line["model"], line["w"], line["l"], line["current"]) for name, line in self.choices.lines.items()}
        try:
            if not self.choices.common_gate:
                return folded.FoldedCascode(self.lookup, sizes, lines, self.choices.vcmi)
            passives = {}
            for name, device in self.choices.fixed.items():
                if device["model"] in PASSIVE_MODELS:
                    passives[name] = device
                elif name in common_gate.DEVICES or name in common_gate.OPTIONAL_DEVICES:
                    sizes[name] = (device["model"], device["l"], device["nf"], device["w"])
            return common_gate.CommonGateCascode(self.lookup, sizes, lines, self.choices.vcmi, passives)
        except folded.SolveError as error:
            raise SizingError(str(error)) from None

    def solve(self, circuit, corner, swing=0.0):
        try:
            return circuit.operating_point(corner, swing)
        except folded.SolveError as error:
            raise SizingError(str(error)) from None

    def size(self, step=None):
        """Fingers of every group, repeated until the operating point that they give no longer changes them."""
        self.check_tables()
        fingers = self.size_groups(None)
        for _ in range(PASSES):
            circuit = self.model(fingers)
            point = self.solve(circuit, self.corner)
            if step:
                step()
            again = self.size_groups(point)
            if again == fingers:
                return fingers, circuit, point
            fingers = again
        raise SizingError(f"{self.choices.cell}: the fingers do not settle after {PASSES} passes")


def check_headroom(cases, margin):
    """The least vds - vdsat over every case must reach margin; cases maps a case name to device margins."""
    worst = None
    for case, margins in cases.items():
        if isinstance(margins, Exception):
            raise SizingError(f"headroom at {case}: {margins}")
        if not margins:
            raise SizingError(f"headroom at {case}: no device margins")
        for device, value in margins.items():
            if worst is None or value < worst[2]:
                worst = (case, device, value)
    if worst is None:
        raise SizingError("headroom: no cases")
    case, device, value = worst
    if value < margin:
        raise SizingError(
            f"headroom: {device} at {case} has vds - vdsat of {value * 1e3:.1f} mV, under the {margin * 1e3:g} mV margin"
        )
    return worst


def check_sizing_corner(predictions, sizing_corner, figures=SIZED_FIGURES):
    """Each sized figure must be least at the sizing corner among the predicted corners."""
    if sizing_corner not in predictions:
        raise SizingError(f"sizing corner {sizing_corner} is not among the predicted corners")
    for figure in figures:
        values = {}
        for corner, figures_at in predictions.items():
            if figure not in figures_at:
                raise SizingError(f"prediction at {corner} has no {figure}")
            values[corner] = figures_at[figure]
        least = min(values, key=values.get)
        if values[least] < values[sizing_corner]:
            raise SizingError(
                f"{figure} is least at {least} ({values[least]:.4g}), not at the sizing corner {sizing_corner}"
                f" ({values[sizing_corner]:.4g})"
            )


# headroom cases: outputs at vcm, and outp at the top or the bottom of the range with outn opposite
SWINGS = {"vcm": 0.0, "outp_high": 1.0, "outp_low": -1.0}


def solve_cases(sizer, circuit, signs, amount, step=None):
    """Operating points by case name, corner/case, with outp at vcm + sign * amount; a failed one holds its error."""
    cases = {}
    choices = sizer.choices
    for name in choices.headroom:
        corner = sizer.named_corner(name, f"{choices.cell}.headroom")
        for case, sign in signs.items():
            if sign and not amount:
                continue
            try:
                cases[f"{name}/{case}"] = circuit.operating_point(corner, sign * amount)
            except folded.SolveError as error:
                cases[f"{name}/{case}"] = error
            if step:
                step()
    return cases


def headroom_cases(sizer, circuit, step=None):
    """Device margins by case name, corner/case; a case whose operating point fails holds the error."""
    cases = solve_cases(sizer, circuit, SWINGS, sizer.choices.swing, step)
    return {case: point if isinstance(point, Exception) else circuit.margins(point) for case, point in cases.items()}


# the ends of the output range, checked and reported without stopping the sizer
RANGE_ENDS = {"outp_high": 1.0, "outp_low": -1.0}


def range_cases(sizer, circuit, step=None):
    """Each headroom corner with the outputs at the range's ends: common mode, gain and device margins, or the error."""
    cases = solve_cases(sizer, circuit, RANGE_ENDS, sizer.choices.range, step)
    ends = {}
    for case, point in cases.items():
        if isinstance(point, Exception):
            ends[case] = point
            continue
        common_mode = (point.nodes["outp"] + point.nodes["outn"]) / 2
        try:
            figures = circuit.range_figures(point)
        except folded.SolveError as error:
            ends[case] = error
            continue
        ends[case] = {
            "out_cm_v": common_mode, "cm_shift_mv": (common_mode - point.corner.vdd / 2) * 1e3,
            "gain_db": figures["gain_db"], "margins": circuit.margins(point),
        }
    return ends


def judge_range(cases, margin, mode):
    """The range ends' shortfalls; with mode "stop" any of them is an error, with "report" they are returned."""
    if mode not in RANGE_CHECKS:
        raise SizingError(f"range_check: unknown kind {mode!r} ({', '.join(RANGE_CHECKS)})")
    if mode == "stop":
        check_range(cases, margin)
    return range_shortfalls(cases, margin)


def check_range(cases, margin):
    """With range_check = "stop": a range end that failed to solve, or the least margin under margin, is an error."""
    short = range_shortfalls(cases, margin)
    failed = sorted(case for case, result in short.items() if isinstance(result, str))
    if failed:
        case = failed[0]
        off = getattr(cases[case], "off", None)
        device = f", {off} off" if off else ""
        raise SizingError(f"range end {case}: no operating point{device} ({short[case]})")
    worst = None
    for case, under in short.items():
        for device, value in under:
            if worst is None or value < worst[2]:
                worst = (case, device, value)
    if worst is not None:
        case, device, value = worst
        raise SizingError(
            f"range end {case}: {device} has vds - vdsat of {value * 1e3:.1f} mV, under the {margin * 1e3:g} mV margin"
        )


def range_shortfalls(cases, margin):
    """Each case whose operating point fails or that leaves a device under margin, with what fell short.

    The devices of a case are listed least margin first.
    """
    if not cases:
        raise SizingError("range ends: no cases")
    short = {}
    for case, result in cases.items():
        if isinstance(result, Exception):
            short[case] = str(result)
            continue
        margins = result.get("margins") if isinstance(result, dict) else None
        if not margins:
            raise SizingError(f"range end {case}: no device margins")
        under = sorted((value, device) for device, value in margins.items() if value < margin)
        if under:
            short[case] = [(device, value) for value, device in under]
    return short


def size_cell(lookup, spec, choices, progress=None):
    """Fingers, predictions and headroom of one cell; any miss of the headroom check is an error."""
    # operating points to solve: two sizing passes as a rule, then predictions and headroom cases
    cases_count = len(choices.headroom) * ((3 if choices.swing else 1) + (2 if choices.range else 0))
    count = {"done": 0, "total": 2 + len(choices.predict) + cases_count}

    def step():
        count["done"] += 1
        count["total"] = max(count["total"], count["done"])
        if progress:
            progress(count["done"], count["total"])

    if progress:
        progress(0, count["total"])
    sizer = Sizer(lookup, spec, choices)
    fingers, circuit, point = sizer.size(step)
    count["total"] = count["done"] + len(choices.predict) + cases_count
    predictions = {}
    for name in choices.predict:
        corner = sizer.named_corner(name, f"{choices.cell}.predict")
        operating = point if name == choices.sizing_corner else sizer.solve(circuit, corner)
        try:
            predictions[name] = circuit.figures(operating)
        except folded.SolveError as error:
            raise SizingError(str(error)) from None
        step()
    check_sizing_corner(predictions, choices.sizing_corner)
    cases = headroom_cases(sizer, circuit, step)
    check_headroom(cases, choices.margin)
    ends = range_cases(sizer, circuit, step) if choices.range else {}
    if ends:
        judge_range(ends, choices.margin, choices.range_check)
    return {
        "fingers": fingers, "point": point, "predictions": predictions, "headroom": cases, "sizer": sizer,
        "range": ends,
    }


def devices_of(choices, fingers):
    """The cell's device table for the netlist: sized groups and fixed devices."""
    devices = {}
    for device, group_name in choices.owners.items():
        group = choices.groups[group_name]
        role = {"drop_mv": "switch", "cap_ff": "cap"}.get(group["kind"], "active")
        devices[device] = {
            "model": group["model"], "role": role, "group": group_name, "w": FINGER_UM, "l": group["l"],
            "nf": fingers[device],
        }
    for device, entry in choices.raw_fixed.items():
        devices[device] = dict(entry)
    return devices


def significant(value, digits=4):
    if value == 0 or not math.isfinite(value):
        return value
    return round(value, digits - 1 - int(math.floor(math.log10(abs(value)))))


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(significant(value))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise SizingError(f"cannot write {value!r} to the sizes file")


def toml_key(key):
    return key if key.replace("_", "").replace("-", "").isalnum() and key.isascii() else toml_value(key)


def toml_tables(data, prefix=()):
    """Nested dicts as TOML tables, scalars of a table ahead of its subtables."""
    lines = []
    scalars = {key: value for key, value in data.items() if not isinstance(value, dict)}
    tables = {key: value for key, value in data.items() if isinstance(value, dict)}
    if scalars:
        if prefix:
            lines.append(f"[{'.'.join(toml_key(part) for part in prefix)}]")
        lines += [f"{toml_key(key)} = {toml_value(value)}" for key, value in scalars.items()]
        lines.append("")
    for key, value in tables.items():
        lines += toml_tables(value, prefix + (key,))
    return lines


def sizes_header(source, version):
    return (
        f"# generated by easystart-sizer size from {source} and the gm/ID tables of kit version {version};"
        " edit the design file, not this file"
    )


def sizes_document(design, source, results, version):
    """Every cell's devices for the views, with the sizer's report."""
    document = {"kit": kits.KIT, "kit_version": version}
    lines, report, predicted, headroom, ranges = {}, {}, {}, {}, {}
    for cell, entry in design.items():
        if cell in ("kit", "layout"):
            continue
        if cell in results:
            result = results[cell]
            choices = result["choices"]
            document[cell] = devices_of(choices, result["fingers"])
            lines[cell] = {"vcmi": choices.vcmi}
            lines[cell].update({
                name: {"model": line["model"], "w": line["w"], "l": line["l"], "current_ua": line["current"] * 1e6}
                for name, line in choices.lines.items()
            })
            report[cell] = group_report(result)
            predicted[cell] = {corner: dict(figures) for corner, figures in result["predictions"].items()}
            headroom[cell] = {"swing_v": choices.swing}
            for case, margins in result["headroom"].items():
                corner, name = case.split("/")
                ordered = sorted(margins.items(), key=lambda item: item[1])
                headroom[cell].setdefault(corner, {})[name] = {device: margin * 1e3 for device, margin in ordered}
            if result.get("range"):
                ranges[cell] = range_table(result["range"], choices)
        else:
            document[cell] = entry
    document["bias"] = lines
    document["groups"] = report
    document["predicted"] = predicted
    document["headroom_mv"] = headroom
    if ranges:
        document["range_ends"] = ranges
    document["layout"] = design.get("layout", {})
    return document


def range_table(cases, choices):
    """The range's ends for the sizes file: each case's common mode and the devices under the margin."""
    table = {"range_v": choices.range, "margin_mv": choices.margin * 1e3}
    short = range_shortfalls(cases, choices.margin)
    for case, result in cases.items():
        corner, name = case.split("/")
        if isinstance(result, Exception):
            entry = {"error": str(result)}
            if getattr(result, "off", None):
                entry["off"] = result.off
        else:
            ordered = sorted(result["margins"].items(), key=lambda item: item[1])
            entry = {"out_cm_v": result["out_cm_v"]}
            if "gain_db" in result:
                entry.update(gain_db=result["gain_db"], cm_shift_mv=result["cm_shift_mv"])
            entry["margins_mv"] = {device: value * 1e3 for device, value in ordered}
            entry["short"] = [device for device, _ in short.get(case, [])]
        table.setdefault(corner, {})[name] = entry
    return table


def group_report(result):
    """Each group's current, fingers and operating point at the sizing corner."""
    choices = result["choices"]
    point = result["point"]
    report = {}
    for name, group in choices.groups.items():
        device = point.devices[group["devices"][0]]
        entry = {"devices": group["devices"], "fingers": result["fingers"][group["devices"][0]]}
        if name in choices.currents:
            entry["designed_ua"] = choices.currents[name] * 1e6
        if group["kind"] == "cap_ff":
            entry["cap_ff"] = device.total("cgg") * 1e15
        elif group["kind"] == "drop_mv":
            entry["drop_mv"] = point.nodes["drop"] * 1e3
        else:
            entry["current_ua"] = device.current * 1e6
            entry["gm_id"] = device.values["gm_id"]
            entry["gm_gds"] = device.values["gm_gds"]
            entry["vds_v"] = device.vds
        report[name] = entry
    return report


def write_sizes(path, document, header):
    text = header + "\n\n" + "\n".join(toml_tables(document)).rstrip() + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


SWITCH_KEYS = {"model", "l", "input_cm", "ron_share", "corners"}
# drain-source voltage at which the tables give a switch's on-resistance as vds / id
SWITCH_VDS = 0.01


def switch_resistance(lookup, model, corner, length_um, vdd, level):
    """On-resistance of one finger with its gate at vdd and both ends at level."""
    try:
        table = lookup.table(model, corner.table)
    except TableError as error:
        raise SizingError(f"integrator.model: {error}") from None
    try:
        lookup.length_index(table, length_um)
    except TableError as error:
        raise SizingError(f"integrator.l: {error}") from None
    try:
        point = lookup.at_vgs(model, corner.table, length_um, SWITCH_VDS, level, vdd - level)
    except TableError as error:
        raise SizingError(f"integrator switch at {corner.name}: {error}") from None
    return SWITCH_VDS / point["id"]


def size_switches(lookup, spec, entry, vcmi, predictions):
    """Fingers of the integrator bench's switches.

    In the integration phase a sampling capacitor reaches the summing node through two switches in series, one at
    the sampled level and one at vcmi, and the pair must stay under ron_share / gm (thesis equation 4.6). A corner
    that the sizer does not predict takes the greatest gm that it does.
    """
    check_table("integrator", entry, SWITCH_KEYS)
    for key in sorted(SWITCH_KEYS):
        require("integrator", entry, key)
    corners = entry["corners"]
    if not isinstance(corners, list) or not corners or not all(isinstance(name, str) for name in corners):
        raise SizingError("integrator.corners: expected a list of corner names")
    length = positive("integrator.l", entry["l"])
    share = positive("integrator.ron_share", entry["ron_share"])
    input_cm = positive("integrator.input_cm", entry["input_cm"])
    gms = {}
    for name, figures in predictions.items():
        gms[name] = positive(f"predicted gm_pair_us at {name}", require(f"predicted at {name}", figures, "gm_pair_us"))
    if not gms:
        raise SizingError("integrator: no predicted gm of the input pair")
    vfs = positive("vfs", require("the typical corner's parameters", spec.typical.params, "vfs"))

    # the largest step puts each sampled level vfs/2 from input_cm
    highest = input_cm + vfs / 2
    fingers, resistances = 1, {}
    for name in corners:
        try:
            corner = spec.corner(name)
        except SpecError as error:
            raise SizingError(f"integrator.corners: {error}") from None
        series = (switch_resistance(lookup, entry["model"], corner, length, corner.vdd, highest)
                  + switch_resistance(lookup, entry["model"], corner, length, corner.vdd, vcmi))
        limit = share / (gms.get(name, max(gms.values())) * 1e-6)
        resistances[name] = (series, limit)
        fingers = max(fingers, math.ceil(series / limit))
    return {
        "model": entry["model"], "w": FINGER_UM, "l": length, "nf": fingers, "input_cm": input_cm,
        "ron_share": share,
        "series_ohm": {name: series / fingers for name, (series, _) in resistances.items()},
        "limit_ohm": {name: limit for name, (_, limit) in resistances.items()},
    }


def size_design(design_path, tables="build/tables", limits=None, progress=None):
    """Every table-sized cell of a design file; returns the sizes document and its header line."""
    design = render.load_design(design_path)
    try:
        spec = block_spec(design_path, limits)
    except SpecError as error:
        raise SizingError(str(error)) from None
    kit = design.get("kit", kits.KIT)
    try:
        lookup = Lookup(tables, kit=kit)
    except TableError as error:
        raise SizingError(f"{design_path}: kit: {error}") from None
    results = {}
    for cell, entry in design.items():
        if isinstance(entry, dict) and "topology" in entry:
            choices = CellChoices(cell, entry)
            result = size_cell(lookup, spec, choices, progress)
            result["choices"] = choices
            results[cell] = result
    if not results:
        raise SizingError(f"{design_path}: no cell with a topology to size")
    source = f"design/{Path(design_path).name}"
    document = sizes_document(design, source, results, lookup.version)
    if "integrator" in design:
        cell = design["integrator"].get("cell")
        if cell not in results:
            raise SizingError(f"integrator.cell: {cell!r} is no sized cell")
        entry = {key: value for key, value in design["integrator"].items() if key != "cell"}
        document["integrator"] = {"cell": cell, **size_switches(
            lookup, spec, entry, results[cell]["choices"].vcmi, results[cell]["predictions"],
        )}
    return document, sizes_header(source, lookup.version), results


def report(cell, document, result):
    """The sizer's printout of one cell: groups, predicted figures and the tightest headroom of each case."""
    lines = [f"{cell} at {result['choices'].sizing_corner}"]
    lines.append(
        f"  {'group':13s} {'fingers':>7s} {'designed':>9s} {'actual':>8s} {'gm/ID':>6s} {'gm/gds':>7s} {'vds':>6s}"
    )
    for name, entry in document["groups"][cell].items():
        designed = f"{entry['designed_ua']:7.3g}uA" if "designed_ua" in entry else ""
        if "current_ua" in entry:
            lines.append(
                f"  {name:13s} {entry['fingers']:7d} {designed:>9s} {entry['current_ua']:6.3g}uA {entry['gm_id']:6.1f}"
                f" {entry['gm_gds']:7.1f} {entry['vds_v']:6.3f}"
            )
        elif "drop_mv" in entry:
            lines.append(f"  {name:13s} {entry['fingers']:7d} {designed:>9s}  drop {entry['drop_mv']:.1f} mV")
        else:
            lines.append(f"  {name:13s} {entry['fingers']:7d} {'':>9s}  {entry['cap_ff']:.0f} fF")
    for corner, figures in document["predicted"][cell].items():
        shown = ", ".join(
            f"{name} {figures[name]:.4g}"
            for name in ("gain_db", "ft_mhz", "pm_deg", "pm_light_deg", "f_node_n_mhz", "i_vdd_ua", "out_cm_v")
        )
        lines.append(f"  predicted at {corner}: {shown}")
    for corner, cases in document["headroom_mv"][cell].items():
        if not isinstance(cases, dict):
            continue
        for case, margins in cases.items():
            device, margin = next(iter(margins.items()))
            lines.append(f"  headroom at {corner}, {case}: least {margin:.0f} mV ({device})")
    ranges = document.get("range_ends", {}).get(cell, {})
    for corner, cases in ranges.items():
        if not isinstance(cases, dict):
            continue
        for case, entry in cases.items():
            where = f"  {case} ({ranges['range_v']:g} V) at {corner}:"
            if "error" in entry:
                lines.append(f"{where} no operating point, {entry['error']}")
                continue
            where += f" common mode {entry['out_cm_v']:.3f} V"
            if "gain_db" in entry:
                where += f" ({entry['cm_shift_mv']:+.1f} mV from vcm), gain {entry['gain_db']:.1f} dB"
            if entry["short"]:
                shown = ", ".join(f"{device} {entry['margins_mv'][device]:.0f} mV" for device in entry["short"])
                lines.append(f"{where}, under the margin: {shown}")
            else:
                lines.append(f"{where}, every device within the margin")
    return "\n".join(lines)
