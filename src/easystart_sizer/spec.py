"""Corners and bench parameters of a block's locked specification."""

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from .render import DesignError, load_design

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "wcs", "bcs")
# a corner named by process, supply and temperature, as ss_1v08_m40c
CORNER_NAME = re.compile(r"^(?P<process>[a-z]{2})_(?P<volts>\d)v(?P<millivolts>\d{2})_(?P<minus>m?)(?P<temp>\d+)c$")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)

    @property
    def table(self):
        """The gm/ID table of this corner, which depends on process and temperature alone."""
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.process}_{temp}c"


@dataclass(frozen=True)
class Spec:
    path: Path
    corners: dict

    @property
    def typical(self):
        for corner in self.corners.values():
            if corner.process == "tt":
                return corner
        raise SpecError(f"{self.path}: no typical corner")

    def corner(self, name):
        """A corner of the specification, or one named by process, supply and temperature.

        A named corner takes typical passives and the typical corner's bench parameters.
        """
        if name in self.corners:
            return self.corners[name]
        match = CORNER_NAME.match(name)
        if match is None:
            known = ", ".join(self.corners)
            raise SpecError(
                f"{self.path}: no corner {name} (known: {known}; others are named as ss_1v08_m40c)"
            )
        if match["process"] not in PROCESSES:
            raise SpecError(f"{name}: unknown process {match['process']}")
        temp = float(match["temp"]) * (-1 if match["minus"] else 1)
        vdd = int(match["volts"]) + int(match["millivolts"]) / 100
        return replace(self.typical, name=name, process=match["process"], vdd=vdd, temp=temp, res="typ", cap="typ")


def block_spec(source, limits=None):
    """The limits of the block that a design or sizes file names, signoff/BLOCK.limits.toml unless given."""
    return load_spec(limits or Path("signoff") / f"{Path(source).stem}.limits.toml")


def load_spec(path):
    path = Path(path)
    try:
        data = load_design(path, "limits file")
    except DesignError as error:
        raise SpecError(str(error)) from None
    corners = {}
    for index, entry in enumerate(data.get("corner", [])):
        where = f"{path}: corner {entry.get('name', index + 1)}"
        try:
            corner = Corner(
                name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                res=entry.get("res", "typ"), cap=entry.get("cap", "typ"), params=dict(entry.get("params", {})),
            )
        except KeyError as error:
            raise SpecError(f"{where}: missing {error.args[0]}") from None
        except (TypeError, ValueError) as error:
            raise SpecError(f"{where}: {error}") from None
        if corner.process not in PROCESSES:
            raise SpecError(f"{where}: unknown process {corner.process}")
        for kind in ("res", "cap"):
            if getattr(corner, kind) not in PASSIVES:
                raise SpecError(f"{where}: unknown {kind} corner {getattr(corner, kind)}")
        corners[corner.name] = corner
    if not corners:
        raise SpecError(f"{path}: no corners")
    return Spec(path, corners)
