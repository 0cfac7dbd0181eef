"""Committed views: netlists, layout scripts and benches of each cell, written from the design file."""

from pathlib import Path

from . import layout, render

CELLS = {"ota1": ["ota1_core"]}
BENCHES = {"ota1_core": ["core_ac", "core_op", "core_power", "core_off", "core_swing"]}


def write_views(design_path, root="."):
    root = Path(root)
    design = render.load_design(design_path)
    source = f"design/{Path(design_path).name}"
    block = Path(design_path).stem
    written = []
    for cell in CELLS[block]:
        text = render.render_cell(design, cell, source)
        written.append(write(root / "netlist" / f"{cell}.spice", text))
        tcl = layout.emit_cell(
            cell, render.netlist_devices(text), render.subckt_ports(text, cell), render.header(source),
            design.get("layout", {}).get(cell),
        )
        written.append(write(root / "layout" / f"{cell}.tcl", tcl))
        for bench in BENCHES.get(cell, []):
            deck = render.render_bench(bench, design, cell, source)
            written.append(write(root / "benches" / f"{bench}.sp", deck))
    return written


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
