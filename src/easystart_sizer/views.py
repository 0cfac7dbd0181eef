"""Committed views: netlists, layout scripts and benches of each cell, written from the sizes file."""

from pathlib import Path

from . import layout, render

CELLS = {"ota1": ["ota1_core", "bias_gen"]}
TOPS = {"ota1": "ota1"}
BENCHES = {
    "ota1_core": ["core_ac", "core_op", "core_power", "core_off", "core_swing", "core_fold"],
    "ota1": ["wake", "off", "ramp", "ac", "swing", "integrator", "recovery"],
}


class OutputError(OSError):
    pass


def write_views(sizes_path, root="."):
    """Views of a block from the sizes file that easystart-sizer size wrote."""
    root = Path(root)
    design = render.load_design(sizes_path, "sizes file")
    source = f"sizes/{Path(sizes_path).name}"
    block = Path(sizes_path).stem
    if block not in CELLS:
        raise render.DesignError(f"{sizes_path}: no block named {block}")
    written = []
    plans = {}
    for cell in CELLS[block]:
        text = render.render_cell(design, cell, source)
        written.append(write(root, Path("netlist") / f"{cell}.spice", text))
        plans[cell] = layout.plan_cell(
            cell, render.netlist_devices(text), render.subckt_ports(text, cell),
            design.get("layout", {}).get(cell), render.netlist_passives(text),
        )
        written.append(write(root, Path("layout") / f"{cell}.tcl", layout.cell_tcl(plans[cell], render.header(source))))
        for bench in BENCHES.get(cell, []):
            deck = render.render_bench(bench, design, cell, source)
            written.append(write(root, Path("benches") / f"{bench}.sp", deck))

    top = TOPS[block]
    netlist = render.render_top(top, source)
    written.append(write(root, Path("netlist") / f"{top}.spice", netlist))
    tcl = layout.emit_top(top, netlist, plans, render.header(source))
    written.append(write(root, Path("layout") / f"{top}.tcl", tcl))
    for bench in BENCHES.get(top, []):
        written.append(write(root, Path("benches") / f"{bench}.sp", render.render_top_bench(bench, source, design)))
    return written


def write(root, relative, text):
    path = root / relative
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as error:
        raise OutputError(f"{root}: cannot write {relative} there ({error.strerror})") from None
    return path
