"""Queries on the gm/ID tables, by gate voltage or by gm/ID, with nothing extrapolated."""

import json
import math
import re
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit as kits
from .render import MODELS
from .tables import ARRAY_FINGERS, QUANTITIES, BelowPeakError, TableError, table_path

BOLTZMANN = 1.380649e-23

# interpolated on a log scale, since they follow the exponential in weak inversion
LOGARITHMIC = ("id", "gm", "gds", "gmb", "sth", "sfl")
TINY = 1e-30
INDEX = {name: row for row, name in enumerate(QUANTITIES)}
LOG_ROWS = [INDEX[name] for name in LOGARITHMIC]
LINEAR_ROWS = [INDEX[name] for name in QUANTITIES if name not in LOGARITHMIC]
SPEC_CORNER = re.compile(r"^(?P<process>[a-z]+)_\d+v\d+_(?P<temp>m?\d+c)$")


@dataclass(frozen=True)
class Table:
    path: Path
    meta: dict
    lengths_um: np.ndarray
    vsb: np.ndarray
    vds: np.ndarray
    vgs: np.ndarray
    data: dict
    # every quantity in QUANTITIES order, for one weighted sum over all of them
    stack: np.ndarray

    @property
    def name(self):
        return f"{self.meta['device']} {self.meta['corner']}"


def load_table(path, device, corner, version):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no table for {device} at {corner} (run easystart-sizer tables)")
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {name: stored[name] for name in stored.files}
        meta = json.loads(str(arrays.pop("meta")))
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a readable table ({error})") from None
    missing = [key for key in ("kit_version", "device", "corner", "temp", "finger_um") if key not in meta]
    if missing:
        raise TableError(f"{path}: metadata lacks {', '.join(missing)}")
    if meta.get("kit_version") != version:
        raise TableError(
            f"{path}: built for kit version {meta.get('kit_version')}, the kit under PDK_ROOT is {version};"
            " rebuild with easystart-sizer tables"
        )
    if meta.get("device") != device or meta.get("corner") != corner:
        raise TableError(f"{path}: holds {meta.get('device')} at {meta.get('corner')}, not {device} at {corner}")
    try:
        axes = [arrays.pop(name) for name in ("lengths_um", "vsb", "vds", "vgs")]
        data = {name: arrays.pop(name).astype(float) for name in QUANTITIES}
    except KeyError as error:
        raise TableError(f"{path}: missing array {error}") from None
    shape = tuple(len(axis) for axis in axes)
    for name, array in data.items():
        if array.shape != shape:
            raise TableError(f"{path}: {name} has shape {array.shape}, the grid {shape}")
        if not np.all(np.isfinite(array)):
            raise TableError(f"{path}: {name} holds values that are not finite")
    stack = np.stack([data[name] for name in QUANTITIES])
    data = {name: stack[INDEX[name]] for name in QUANTITIES}
    return Table(path, meta, *axes, data, stack)


def bracket(axis, value, what, table):
    """Index and weight of value between two grid nodes; outside the grid is an error."""
    low, high = axis[0], axis[-1]
    if not low - 1e-9 <= value <= high + 1e-9:
        raise TableError(f"{table.path}: {what} {value:g} is outside {low:g} to {high:g} ({table.name})")
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, float(np.clip(weight, 0.0, 1.0))


def nodes(axis, value, what, table, quadratic):
    """Grid nodes and weights for a value: linear, or quadratic through three nodes."""
    index, weight = bracket(axis, value, what, table)
    if weight == 0.0:
        return [(index, 1.0)]
    if weight == 1.0:
        return [(index + 1, 1.0)]
    if not quadratic or len(axis) < 3:
        return [(index, 1 - weight), (index + 1, weight)]
    first = index if index + 2 < len(axis) else len(axis) - 3
    chosen = range(first, first + 3)
    result = []
    for node in chosen:
        factor = 1.0
        for other in chosen:
            if other != node:
                factor *= (value - axis[other]) / (axis[node] - axis[other])
        result.append((node, float(factor)))
    return result


def combine(weighted):
    """Weighted sum of stacked quantities, on a log scale where they are exponential."""
    if len(weighted) == 1:
        return np.array(weighted[0][0])
    result = np.empty_like(weighted[0][0])
    result[LINEAR_ROWS] = sum(weight * values[LINEAR_ROWS] for values, weight in weighted)
    result[LOG_ROWS] = np.exp(
        sum(weight * np.log(np.maximum(values[LOG_ROWS], TINY)) for values, weight in weighted)
    )
    return result


def named(values):
    return {name: values[row] for name, row in INDEX.items()}


def peak_index(gm_id):
    """Where gm/ID stops rising as vgs falls from the top of the grid.

    Below that, leakage and gate current set the current, and gm there is noise.
    """
    start = len(gm_id) - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    return start


def finger_capacitance(lone, array, fingers):
    """Capacitance a finger of a device of that many fingers, from a lone finger and a wide device.

    The ends of a device carry a fixed share, so a finger's part falls as 1/fingers.
    """
    end = (lone - array) / (1 - 1 / ARRAY_FINGERS)
    return lone - end + end / fingers


def drain_junction(values, fingers):
    """cjd a finger.

    An even count of fingers shares every drain between two fingers, as in the wide device,
    while an odd count leaves one unshared drain at an end.
    """
    if fingers % 2 == 0:
        return values["cjd_array"]
    return finger_capacitance(values["cjd"], values["cjd_array"], fingers)


def drain_capacitance(values, fingers):
    """cdd a finger, with the drain junction apart."""
    rest = finger_capacitance(values["cdd"] - values["cjd"], values["cdd_array"] - values["cjd_array"], fingers)
    return rest + drain_junction(values, fingers)


def figures(values, meta, fingers=1):
    """Ratios of one finger from its stored quantities."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise TableError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    id_ = values["id"]
    gm = values["gm"]
    result = dict(values)
    for name in ("cgg", "cgd", "cgs", "cdg", "cds", "csg", "csd", "css", "cjs"):
        result[name] = finger_capacitance(values[name], values[f"{name}_array"], fingers)
    result["cdd"] = drain_capacitance(values, fingers)
    result["cjd"] = drain_junction(values, fingers)
    result["gm_id"] = gm / id_
    result["id_w"] = id_ / (meta["finger_um"] * 1e-6)
    result["ft"] = gm / (2 * math.pi * result["cgg"])
    result["gm_gds"] = gm / values["gds"]
    result["gamma"] = values["sth"] / (4 * BOLTZMANN * (meta["temp"] + 273.15) * gm)
    return result


class NodeCurve:
    """Stacked quantities over vgs at one vsb node, interpolated in vds only where a query reads them.

    A query reads gm and id over the whole vgs grid and every quantity at a node or two, so it indexes
    curve[row] or curve[:, column].
    """

    def __init__(self, weighted):
        self.weighted = weighted
        self.rows = {}

    def __getitem__(self, key):
        if isinstance(key, tuple):
            rows, column = key
            return combine([(values[rows, column], weight) for values, weight in self.weighted])
        if key not in self.rows:
            log = key in LOG_ROWS
            parts = [(values[key], weight) for values, weight in self.weighted]
            if len(parts) == 1:
                self.rows[key] = np.array(parts[0][0])
            elif log:
                self.rows[key] = np.exp(sum(weight * np.log(np.maximum(row, TINY)) for row, weight in parts))
            else:
                self.rows[key] = sum(weight * row for row, weight in parts)
        return self.rows[key]

    def whole(self):
        return combine(self.weighted)


class Lookup:
    """gm/ID tables of one kit in one folder."""

    def __init__(self, folder="build/tables", kit=kits.KIT):
        try:
            self.version = kits.kit_version(kit)
        except kits.KitError as error:
            raise TableError(str(error)) from None
        self.folder = Path(folder)
        self.kit = kit
        self.tables = {}

    @staticmethod
    def corner_name(corner):
        """Table corner of a corner name, where tt_1v20_27c stands for tt_27c."""
        match = SPEC_CORNER.match(corner)
        return f"{match['process']}_{match['temp']}" if match else corner

    def table(self, device, corner):
        if device not in MODELS:
            raise TableError(f"no tables for device {device} ({' and '.join(MODELS)} only)")
        corner = self.corner_name(corner)
        key = (device, corner)
        if key not in self.tables:
            path = table_path(self.folder, device, corner)
            self.tables[key] = load_table(path, device, corner, self.version)
        return self.tables[key]

    def length_index(self, table, length_um):
        matches = np.flatnonzero(np.isclose(table.lengths_um, length_um, rtol=0, atol=1e-6))
        if matches.size == 0:
            lengths = ", ".join(f"{value:g}" for value in table.lengths_um)
            raise TableError(f"{table.path}: no length {length_um:g} um in {table.name} (lengths: {lengths} um)")
        return int(matches[0])

    def node_curve(self, table, length_index, vsb_index, vds):
        """Stored quantities over the vgs grid at one vsb node, interpolated in vds when asked for."""
        weighted = [
            (table.stack[:, length_index, vsb_index, index], weight)
            for index, weight in nodes(table.vds, vds, "vds", table, True)
        ]
        return NodeCurve(weighted)

    def node_curves(self, device, corner, length_um, vds, vsb):
        """The table and its curves at the vsb nodes that a query needs, with their weights."""
        table = self.table(device, corner)
        length_index = self.length_index(table, length_um)
        chosen = nodes(table.vsb, vsb, "vsb", table, True)
        return table, [(index, weight, self.node_curve(table, length_index, index, vds)) for index, weight in chosen]

    def curve(self, device, corner, length_um, vds, vsb, fingers=1):
        """Every figure over the vgs grid at one length, vds and vsb."""
        table, curves = self.node_curves(device, corner, length_um, vds, vsb)
        result = figures(named(combine([(curve.whole(), weight) for _, weight, curve in curves])), table.meta, fingers)
        result["vgs"] = table.vgs.copy()
        return result

    @staticmethod
    def stored_at(table, curve, vgs):
        """Stacked quantities at a gate voltage, with that voltage."""
        chosen = nodes(table.vgs, vgs, "vgs", table, False)
        return combine([(curve[:, index], weight) for index, weight in chosen]), float(vgs)

    @staticmethod
    def result(points, table, fingers):
        values = combine([(stacked, weight) for (stacked, _), weight in points])
        result = figures(named(values), table.meta, fingers)
        result["vgs"] = float(sum(weight * vgs for (_, vgs), weight in points))
        return {name: float(value) for name, value in result.items()}

    def at_vgs(self, device, corner, length_um, vds, vsb, vgs, fingers=1):
        """Figures of one finger at a gate-source voltage."""
        table, curves = self.node_curves(device, corner, length_um, vds, vsb)
        bracket(table.vgs, vgs, "vgs", table)
        for index, _, curve in curves:
            peak = table.vgs[self.branch(table, curve)[0]]
            if vgs < peak:
                raise BelowPeakError(
                    f"{table.path}: vgs {vgs:g} is below the {peak:g} V where gm/ID peaks in {table.name} at"
                    f" l {length_um:g} um, vds {vds:g} V, vsb {table.vsb[index]:g} V, where leakage sets the current"
                )
        points = [(self.stored_at(table, curve, vgs), weight) for _, weight, curve in curves]
        return self.result(points, table, fingers)

    @staticmethod
    def branch(table, curve):
        """gm/ID against vgs and where its falling part, up to the top of the grid, starts."""
        gm_id = curve[INDEX["gm"]] / curve[INDEX["id"]]
        start = peak_index(gm_id)
        if start > len(gm_id) - 2:
            raise TableError(f"{table.path}: gm/ID of {table.name} does not fall with vgs at this bias")
        return start, gm_id

    def gm_id_range(self, device, corner, length_um, vds, vsb):
        """Least and greatest gm/ID that the tables can answer at this bias."""
        table, curves = self.node_curves(device, corner, length_um, vds, vsb)
        lows, highs = [], []
        for _, _, curve in curves:
            start, gm_id = self.branch(table, curve)
            lows.append(gm_id[-1])
            highs.append(gm_id[start])
        return float(max(lows)), float(min(highs))

    def at_gm_id(self, device, corner, length_um, vds, vsb, gm_id, fingers=1):
        """Figures of one finger at a wanted gm/ID, on the side above the gm/ID peak."""
        table, curves = self.node_curves(device, corner, length_um, vds, vsb)
        points = []
        for index, weight, curve in curves:
            start, ratio = self.branch(table, curve)
            low, high = ratio[-1], ratio[start]
            if not low <= gm_id <= high:
                raise TableError(
                    f"{table.path}: gm/ID {gm_id:g} is outside the {low:.3g} to {high:.3g} that {table.name}"
                    f" reaches at l {length_um:g} um, vds {vds:g} V, vsb {table.vsb[index]:g} V"
                )
            falling = ratio[start:]
            step = int(np.clip(np.searchsorted(-falling, -gm_id, side="left") - 1, 0, len(falling) - 2))
            first, second = falling[step], falling[step + 1]
            share = math.log(first / gm_id) / math.log(first / second)
            vgs = table.vgs[start + step] + share * (table.vgs[start + step + 1] - table.vgs[start + step])
            points.append((self.stored_at(table, curve, vgs), weight))
        return self.result(points, table, fingers)

    def at_id_w(self, device, corner, length_um, vds, vsb, id_w, fingers=1):
        """Figures of one finger at a wanted current density (A/m), on the side above the gm/ID peak."""
        table, curves = self.node_curves(device, corner, length_um, vds, vsb)
        width = table.meta["finger_um"] * 1e-6
        points = []
        for index, weight, curve in curves:
            start, _ = self.branch(table, curve)
            density = curve[INDEX["id"]][start:] / width
            low, high = density[0], density[-1]
            if not low <= id_w <= high:
                raise TableError(
                    f"{table.path}: current density {id_w:.4g} A/m is outside the {low:.3g} to {high:.3g} that"
                    f" {table.name} reaches above its gm/ID peak at l {length_um:g} um, vds {vds:g} V,"
                    f" vsb {table.vsb[index]:g} V"
                )
            step = int(np.clip(np.searchsorted(density, id_w, side="right") - 1, 0, len(density) - 2))
            first, second = density[step], density[step + 1]
            share = math.log(id_w / first) / math.log(second / first)
            vgs = table.vgs[start + step] + share * (table.vgs[start + step + 1] - table.vgs[start + step])
            points.append((self.stored_at(table, curve, vgs), weight))
        return self.result(points, table, fingers)

    def vgs_for(self, device, corner, length_um, vds, vsb, gm_id):
        return self.at_gm_id(device, corner, length_um, vds, vsb, gm_id)["vgs"]

    def id_w_for(self, device, corner, length_um, vds, vsb, gm_id):
        return self.at_gm_id(device, corner, length_um, vds, vsb, gm_id)["id_w"]

    def worst(self, figure, device, corners, length_um, vds, vsb, gm_id, least=True, fingers=1):
        """The corner where a figure at a wanted gm/ID is least (or greatest), with its value."""
        if not corners:
            raise TableError("no corners to pick the worst from")
        values = [
            (corner, self.at_gm_id(device, corner, length_um, vds, vsb, gm_id, fingers)[figure]) for corner in corners
        ]
        pick = min if least else max
        return pick(values, key=lambda item: item[1])
