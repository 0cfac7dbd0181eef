"""Paths into the process kit and its fingerprint."""

import hashlib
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
