"""gm/ID tables of one finger from batch ngspice sweeps over the kit's corner libraries."""

import json
import logging
import os
import shutil
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit as kits
from .render import environment

GRID_FILE = Path(__file__).parent / "tables.toml"
TEMPLATE = "tables/sweep.sp.j2"

# stored quantities of one finger, magnitudes for either device but gm, which keeps its sign
QUANTITIES = {
    "id": "A",
    "gm": "S",
    "gds": "S",
    "gmb": "S",
    "vth": "V",
    "vdsat": "V",
    "sth": "A^2/Hz",
    "sfl": "A^2/Hz at 1 Hz",
}
# gate, drain and source rows of the capacitance matrix with the bulk as reference, cij = -dQi/dVj off
# the diagonal, overlaps and junctions included
MATRIX = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css", "cjd", "cjs")
QUANTITIES.update({name: "F" for name in MATRIX})
QUANTITIES.update({f"{name}_array": "F" for name in MATRIX})
CAPACITANCES = MATRIX + ("cgsol", "cgdol")
SAVED = ("ids", "gm", "gds", "gmb", "vth", "vdss", "sid", "sfl") + CAPACITANCES

# The model puts part of the overlap and junction capacitance at a device's ends, so each deck
# also sweeps a device of ARRAY_FINGERS fingers, whose capacitance a finger is that of a finger
# inside a wide device.
ARRAY_FINGERS = 10


class TableError(RuntimeError):
    pass


class BelowPeakError(TableError):
    """A gate voltage under the table's gm/ID peak, where leakage sets the current: the device is off."""


@dataclass(frozen=True)
class Grid:
    path: Path
    kit: str
    devices: tuple
    finger_um: float
    lengths_um: tuple
    vsb: tuple
    vgs: np.ndarray
    vds: np.ndarray
    corners: dict
    sets: dict


@dataclass(frozen=True)
class Deck:
    device: str
    corner: str
    length_um: float
    vsb: float

    @property
    def name(self):
        length = f"{self.length_um:.2f}".replace(".", "u")
        vsb = f"{self.vsb:.2f}".replace(".", "v")
        return f"{self.device}_{self.corner}_l{length}_vsb{vsb}"


def steps(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def load_grid(path=GRID_FILE):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    try:
        vgs = steps(data["vgs"]["start"], data["vgs"]["stop"], data["vgs"]["step"])
        vds = np.concatenate([steps(part["start"], part["stop"], part["step"]) for part in data["vds"]])
        corners = {name: (entry["section"], float(entry["temp"])) for name, entry in data["corners"].items()}
        grid = Grid(
            path=path,
            kit=data["kit"],
            devices=tuple(data["devices"]),
            finger_um=float(data["finger_um"]),
            lengths_um=tuple(float(value) for value in data["lengths_um"]),
            vsb=tuple(float(value) for value in data["vsb"]),
            vgs=vgs,
            vds=vds,
            corners=corners,
            sets={name: list(members) for name, members in data.get("sets", {}).items()},
        )
    except (KeyError, TypeError) as error:
        raise TableError(f"{path}: missing or malformed entry {error}") from None
    for name, axis in (("vgs", grid.vgs), ("vds", grid.vds), ("vsb", grid.vsb), ("lengths_um", grid.lengths_um)):
        if len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise TableError(f"{path}: {name} must hold at least two rising values")
    return grid


def select_corners(grid, names):
    chosen = []
    for name in names:
        members = grid.sets.get(name, [name])
        for corner in members:
            if corner not in grid.corners:
                known = ", ".join(list(grid.sets) + list(grid.corners))
                raise TableError(f"{grid.path}: no corner or set named {corner} (known: {known})")
            if corner not in chosen:
                chosen.append(corner)
    return chosen


def table_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}.npz"


def deck_text(grid, deck, library):
    section, temp = grid.corners[deck.corner]
    sign = -1 if deck.device.endswith("pmos") else 1
    return environment().get_template(TEMPLATE).render(
        deck=deck,
        grid=grid,
        section=section,
        temp=temp,
        sign=sign,
        library=library,
        preamble=kits.ngspice_preamble(grid.kit),
        saved=SAVED,
        capacitances=CAPACITANCES,
        array_fingers=ARRAY_FINGERS,
    )


def trace(raw, names, key, deck, instance="xm"):
    for name in names:
        bare = name[2:-1] if name.startswith(("v(", "i(")) else name
        if bare == key or bare.startswith(f"@n.{instance}.") and bare.endswith(f"[{key}]"):
            return np.asarray(raw.get_trace(name).get_wave(), dtype=float)
    raise TableError(f"deck {deck.name}: raw file holds no {key} of {instance}")


def capacitances(values, scale=1.0):
    """The capacitance matrix with the model's overlap and junction terms added."""
    overlap_source, overlap_drain = values["cgsol"], values["cgdol"]
    return {
        "cgg": (values["cgg"] + overlap_source + overlap_drain) / scale,
        "cgd": (values["cgd"] + overlap_drain) / scale,
        "cgs": (values["cgs"] + overlap_source) / scale,
        "cdg": (values["cdg"] + overlap_drain) / scale,
        "cdd": (values["cdd"] + overlap_drain + values["cjd"]) / scale,
        "cds": values["cds"] / scale,
        "csg": (values["csg"] + overlap_source) / scale,
        "csd": values["csd"] / scale,
        "css": (values["css"] + overlap_source + values["cjs"]) / scale,
        "cjd": values["cjd"] / scale,
        "cjs": values["cjs"] / scale,
    }


def read_deck(raw_path, grid, deck):
    """One deck's raw file as arrays over (vds, vgs), checked against the grid."""
    from spicelib import RawRead

    try:
        raw = RawRead(str(raw_path), verbose=False)
        names = raw.get_trace_names()
        values = {key: trace(raw, names, key, deck) for key in SAVED + ("g", "d")}
        array = {key: trace(raw, names, key, deck, "xarray") for key in CAPACITANCES}
    except TableError:
        raise
    except Exception as error:
        # spicelib raises several kinds of error on a cut or garbled file
        raise TableError(f"deck {deck.name}: cannot read {raw_path} ({error})") from None
    shape = (len(grid.vds), len(grid.vgs))
    sign = -1 if deck.device.endswith("pmos") else 1
    for group in (values, array):
        for key, wave in group.items():
            if wave.size != shape[0] * shape[1]:
                raise TableError(f"deck {deck.name}: {key} has {wave.size} points, the grid {shape[0] * shape[1]}")
            if not np.all(np.isfinite(wave)):
                raise TableError(f"deck {deck.name}: {key} holds values that are not finite")
            group[key] = wave.reshape(shape)
    if not np.allclose(sign * values["g"], grid.vgs[None, :], atol=1e-6) or not np.allclose(
        sign * values["d"], grid.vds[:, None], atol=1e-6
    ):
        raise TableError(f"deck {deck.name}: swept voltages in {raw_path} differ from the grid")
    result = {
        "id": np.abs(values["ids"]),
        # gm keeps its sign, since gate leakage turns it negative deep below threshold
        "gm": values["gm"],
        "gds": np.abs(values["gds"]),
        "gmb": np.abs(values["gmb"]),
        "vth": np.abs(values["vth"]),
        "vdsat": np.abs(values["vdss"]),
        "sth": values["sid"],
        "sfl": values["sfl"],
    }
    result.update(capacitances(values))
    result.update({f"{name}_array": value for name, value in capacitances(array, ARRAY_FINGERS).items()})
    return result


def ngspice_class():
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    # the kit's decks are plain ngspice, so no compatibility mode
    class BatchNgspice(NGspiceSimulator):
        _compatibility_mode = None

    executable = shutil.which("ngspice")
    if executable is None:
        raise TableError("ngspice is not on PATH")
    BatchNgspice.spice_exe = [executable]
    BatchNgspice.process_name = "ngspice"
    return BatchNgspice


def metadata(grid, device, corner, version):
    section, temp = grid.corners[corner]
    return {
        "generator": "easystart-sizer tables",
        "kit": grid.kit,
        "kit_version": version,
        "library": kits.MOS_LIBRARY,
        "section": section,
        "temp": temp,
        "device": device,
        "corner": corner,
        "finger_um": grid.finger_um,
        "lengths_um": list(grid.lengths_um),
        "vsb": list(grid.vsb),
        "vds": grid.vds.tolist(),
        "vgs": grid.vgs.tolist(),
        "units": QUANTITIES,
        "axes": ["lengths_um", "vsb", "vds", "vgs"],
    }


def write_table(path, meta, arrays):
    part = path.with_name(path.stem + ".part.npz")
    np.savez_compressed(
        part,
        meta=np.array(json.dumps(meta)),
        lengths_um=np.array(meta["lengths_um"]),
        vsb=np.array(meta["vsb"]),
        vds=np.array(meta["vds"]),
        vgs=np.array(meta["vgs"]),
        **{name: array.astype(np.float32) for name, array in arrays.items()},
    )
    os.replace(part, path)


def run_decks(decks, jobs, finish, failure, progress=None):
    """Run (folder, name, text) decks through spicelib's SimRunner, each in its own folder.

    finish(index, task) reads a finished run and raises failure when it cannot. After the first failure no
    new run starts; the started ones end and are read too, and the earliest failure in deck order is raised.
    """
    from spicelib import SimRunner

    if jobs < 1:
        raise failure(f"jobs must be at least 1, not {jobs}")
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    try:
        simulator = ngspice_class()
    except TableError as error:
        raise failure(str(error)) from None
    runner = SimRunner(simulator=simulator, parallel_sims=jobs, output_folder=None, verbose=False)
    submitted = {}
    failures = []
    done = 0

    def collect():
        nonlocal done
        runner.update_completed()
        for task in list(runner.completed_tasks):
            runner.completed_tasks.remove(task)
            index = submitted.pop(task)
            # every finished run is read, so that an earlier deck that fails after a later one is still the one
            # reported
            try:
                finish(index, task)
            except failure as error:
                failures.append((index, error))
            done += 1
            if progress:
                progress(done, len(decks))

    if progress:
        progress(0, len(decks))
    for index, (folder, name, text) in enumerate(decks):
        while runner.active_threads() >= jobs:
            time.sleep(0.02)
            collect()
        collect()
        if failures:
            break
        folder.mkdir(parents=True, exist_ok=True)
        source = folder / f"{name}.cir"
        source.write_text(text)
        # SimRunner hands its cwd to each new task, so files that a deck writes itself stay in its own folder
        runner.cwd = folder
        task = runner.run(source, wait_resource=False, switches=["--no-spiceinit"], run_filename=f"{name}.sp", exe_log=True)
        submitted[task] = index
    while submitted:
        time.sleep(0.02)
        collect()
    if failures:
        raise min(failures, key=lambda item: item[0])[1]


def build(grid, corners, out, jobs=2, progress=None):
    """Sweep every deck of the chosen corners and write one table a device and corner."""
    if jobs < 1:
        raise TableError(f"jobs must be at least 1, not {jobs}")
    out = Path(out)
    runs = out / "runs"
    version = kits.kit_version(grid.kit)
    library = kits.kit_file(kits.MOS_LIBRARY, grid.kit)
    targets = [(device, corner) for device in grid.devices for corner in corners]
    for device, corner in targets:
        table_path(out, device, corner).unlink(missing_ok=True)
    shutil.rmtree(runs, ignore_errors=True)
    runs.mkdir(parents=True)

    decks = [
        Deck(device, corner, length, vsb)
        for device, corner in targets
        for length in grid.lengths_um
        for vsb in grid.vsb
    ]
    shape = (len(grid.lengths_um), len(grid.vsb), len(grid.vds), len(grid.vgs))
    arrays = {}
    left = {target: len(grid.lengths_um) * len(grid.vsb) for target in targets}
    written = []

    def finish(index, task):
        deck = decks[index]
        raw_path = task.netlist_file.with_suffix(".raw")
        if task.retcode != 0 or not raw_path.exists():
            raise TableError(f"deck {deck.name} failed (ngspice exit {task.retcode}), see {task.netlist_file.parent}")
        values = read_deck(raw_path, grid, deck)
        raw_path.unlink()
        target = (deck.device, deck.corner)
        place = (grid.lengths_um.index(deck.length_um), grid.vsb.index(deck.vsb))
        if target not in arrays:
            arrays[target] = {name: np.zeros(shape, dtype=np.float32) for name in QUANTITIES}
        for name, value in values.items():
            arrays[target][name][place] = value
        left[target] -= 1
        if left[target] == 0:
            path = table_path(out, *target)
            write_table(path, metadata(grid, *target, version), arrays.pop(target))
            written.append(path)

    texts = [(runs / deck.name, deck.name, deck_text(grid, deck, library)) for deck in decks]
    try:
        run_decks(texts, jobs, finish, TableError, progress)
    except TableError:
        # a table finished after the first failure must not stay behind
        for path in written:
            path.unlink(missing_ok=True)
        raise
    return written
