import re
import subprocess
from pathlib import Path

import pytest

from easystart_sizer import kit as kits
from easystart_sizer import render, sizing, tables
from easystart_sizer.spec import load_spec

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
SECTIONS = {"tt_27c": ("mos_tt", 27), "ss_125c": ("mos_ss", 125), "ss_m40c": ("mos_ss", -40)}


@pytest.fixture(scope="session")
def small_tables(tmp_path_factory):
    """The unit tests' own grid, built once a session through the product's builder."""
    out = tmp_path_factory.mktemp("tables")
    grid = tables.load_grid(CASES / "grid_small.toml")
    tables.build(grid, tables.select_corners(grid, ["tests"]), out, jobs=2)
    return out


@pytest.fixture(scope="session")
def design_tables():
    """The table set that make tables builds for the design file, ahead of the unit tests."""
    folder = ROOT / "build" / "tables"
    spec = load_spec(ROOT / "signoff" / "ota1.limits.toml")
    needed = sizing.table_corners(render.load_design(ROOT / "design" / "ota1.toml"), spec)
    missing = [
        str(tables.table_path(folder, device, corner))
        for device in render.MODELS for corner in needed
        if not tables.table_path(folder, device, corner).is_file()
    ]
    if missing:
        pytest.fail(f"no gm/ID tables {', '.join(missing)}: run make tables first")
    return folder


def run_ngspice(folder, name, body):
    """One batch ngspice run on one thread; its standard output."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* {name}\n{kits.ngspice_preamble()}\n{body}\n.end\n")
    result = subprocess.run(
        ["ngspice", "-b", "--no-spiceinit", deck.name], cwd=folder, capture_output=True, text=True, check=False
    )
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def printed(output, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, flags=re.MULTILINE)
    if match is None:
        raise AssertionError(f"ngspice printed no {name}")
    return float(match.group(1))


def operating_point(folder, device, corner, length_um, vgs, vds, vsb, width_um=2.0, fingers=1):
    """Operating point of one device by ngspice, magnitudes as in the tables."""
    section, temp = SECTIONS[corner]
    sign = -1 if device.endswith("pmos") else 1
    keys = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cdd", "cjd", "vth")
    prints = "\n".join(f"print @n.xm.n{device}[{key}]" for key in keys)
    output = run_ngspice(
        folder,
        "op",
        f".lib {kits.kit_file(kits.MOS_LIBRARY)} {section}\n.temp {temp}\n"
        f"vg g 0 {sign * vgs}\nvd d 0 {sign * vds}\nvb b 0 {-sign * vsb}\n"
        f"xm d g 0 b {device} w={width_um}u l={length_um}u ng={fingers}\n"
        f".control\nop\n{prints}\n.endc",
    )
    values = {key: printed(output, f"@n.xm.n{device}[{key}]") for key in keys}
    return {
        "id": abs(values["ids"]),
        "gm": values["gm"],
        "gds": values["gds"],
        "cgg": values["cgg"] + values["cgsol"] + values["cgdol"],
        "cdd": values["cdd"] + values["cgdol"] + values["cjd"],
        "vth": abs(values["vth"]),
    }
