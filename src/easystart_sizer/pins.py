"""Exact package versions that CI installs, held against the installed ones."""

import re
from importlib import metadata
from pathlib import Path

PIN = re.compile(r"^([A-Za-z0-9][A-Za-z0-9._-]*)==([A-Za-z0-9][A-Za-z0-9.+!-]*)$")


class PinError(ValueError):
    pass


def canonical(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def read_pins(path):
    """Package name to version, one name==version a line, # starts a note."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PinError(f"{path}: no such constraints file") from None
    pins = {}
    for number, line in enumerate(text.splitlines(), start=1):
        entry = line.split("#", 1)[0].strip()
        if not entry:
            continue
        match = PIN.match(entry)
        if match is None:
            raise PinError(f"{path}:{number}: not an exact pin name==version: {entry!r}")
        name = canonical(match.group(1))
        if name in pins:
            raise PinError(f"{path}:{number}: {name} is pinned twice")
        pins[name] = match.group(2)
    if not pins:
        raise PinError(f"{path}: pins nothing")
    return pins


def installed_versions():
    return {canonical(found.metadata["Name"]): found.version for found in metadata.distributions()}


def mismatches(pins, installed):
    """(name, pinned, installed or None) for every pin that the installed set does not hold exactly."""
    return [
        (name, version, installed.get(name))
        for name, version in sorted(pins.items())
        if installed.get(name) != version
    ]


def unpinned(requirements, pins):
    """Requirements, by their package name, that have no pin."""
    names = []
    for requirement in requirements:
        match = re.match(r"[A-Za-z0-9][A-Za-z0-9._-]*", requirement)
        if match is None:
            raise PinError(f"not a requirement: {requirement!r}")
        names.append(canonical(match.group(0)))
    return sorted(name for name in names if name not in pins)
