"""Committed views: netlists, layout scripts and benches of each cell, written from the design file."""

from pathlib import Path

from . import layout, render

CELLS = {"ota1": ["ota1_core"]}
BENCHES = {"ota1_core": ["core_ac", "core_op", "core_power", "core_off", "core_swing", "core_fold"]}


class OutputError(OSError):
    pass


def write_views(design_path, root="."):
    root = Path(root)
    design = render.load_design(design_path)
    source = f"design/{Path(design_path).name}"
    block = Path(design_path).stem
    if block not in CELLS:
        raise render.DesignError(f"{design_path}: no block named {block}")
    written = []
    for cell in CELLS[block]:
        text = render.render_cell(design, cell, source)
        written.append(write(root, Path("netlist") / f"{cell}.spice", text))
        tcl = layout.emit_cell(
            cell, render.netlist_devices(text), render.subckt_ports(text, cell), render.header(source),
            design.get("layout", {}).get(cell),
        )
        written.append(write(root, Path("layout") / f"{cell}.tcl", tcl))
        for bench in BENCHES.get(cell, []):
            deck = render.render_bench(bench, design, cell, source)
            written.append(write(root, Path("benches") / f"{bench}.sp", deck))
    return written


def write(root, relative, text):
    path = root / relative
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as error:
        raise OutputError(f"{root}: cannot write {relative} there ({error.strerror})") from None
    return path
