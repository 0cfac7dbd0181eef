"""Paths into the process kit and its fingerprint."""

import hashlib
import math
import re
import os
from pathlib import Path

KIT = "ihp-sg13g2"
MOS_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"
MOS_MODEL_FILES = (
    MOS_LIBRARY,
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
)
OSDI_FILES = ("libs.tech/ngspice/osdi/psp103.osdi", "libs.tech/ngspice/osdi/psp103_nqs.osdi")


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if kit != KIT:
        raise KitError(f"kit {kit}: the tool has device models and corners for {KIT} only")
    folder = root / kit
    if not folder.is_dir():
        raise KitError(f"kit {kit}: no folder {folder} (set PDK_ROOT)")
    return folder


def kit_file(relative, kit=KIT):
    path = kit_root(kit) / relative
    if not path.is_file():
        raise KitError(f"kit {kit}: missing {path}")
    return path


def kit_version(kit=KIT):
    # The kit carries no version string, so the MOS model files themselves stand for it.
    digest = hashlib.sha256()
    for relative in MOS_MODEL_FILES:
        digest.update(relative.encode())
        digest.update(kit_file(relative, kit).read_bytes())
    return digest.hexdigest()[:16]


def ngspice_preamble(kit=KIT):
    """Control lines that load the compact models and keep ngspice on one thread."""
    lines = [".control", "pre_set num_threads=1"]
    lines += [f"pre_osdi {kit_file(relative, kit)}" for relative in OSDI_FILES]
    lines.append(".endc")
    return "\n".join(lines)


CAP_LIBRARY = "libs.tech/ngspice/models/cornerCAP.lib"
CAP_MODELS = "libs.tech/ngspice/models/capacitors_mod.lib"


def cmim_constants(section, kit=KIT):
    """Plate capacitance (F/um2) of a cap_cmim corner and its edge capacitance (F/um), read from the kit."""
    text = kit_file(CAP_LIBRARY, kit).read_text()
    match = re.search(rf"^\.LIB {re.escape(section)}\s*$(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise KitError(f"kit {kit}: no section {section} in {CAP_LIBRARY}")
    plate = re.search(r"^\.param cap_carea\s*=\s*([0-9.eE*+-]+)\s*$", match.group(1), re.MULTILINE)
    edge = re.search(r"^\.model cmim_core .*CJSW=([0-9.eE+-]+)", kit_file(CAP_MODELS, kit).read_text(), re.MULTILINE)
    if plate is None or edge is None:
        raise KitError(f"kit {kit}: cannot read the cap_cmim plate and edge capacitance of {section}")
    return math.prod(float(factor) for factor in plate.group(1).split("*")), float(edge.group(1))


def cmim_side_um(capacitance, kit=KIT):
    """Side of the square cap_cmim whose typical value is capacitance, as the benches draw it."""
    plate, edge = cmim_constants("cap_typ", kit)
    return (-4 * edge + math.sqrt(16 * edge**2 + 4 * plate * capacitance)) / (2 * plate)


def cmim_capacitance(capacitance, section, kit=KIT):
    """Value at a passive corner of the square cap_cmim drawn for a typical capacitance."""
    side = cmim_side_um(capacitance, kit)
    plate, edge = cmim_constants(section, kit)
    return plate * side**2 + 4 * edge * side
