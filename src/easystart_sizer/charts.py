"""Design charts of the gm/ID tables for doc/gmid.rst."""

from pathlib import Path

import numpy as np

from .lookup import Lookup, peak_index
from .render import MODELS

LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 10.0)
CORNERS = ("tt_27c", "ss_125c", "ff_m40c", "ss_m40c", "ff_125c")
CORNER_LENGTH_UM = 1.0
VDS = 0.3
VSB = 0.0
PANELS = (
    ("id_w", "current density (uA/um)", True),
    ("ft", "ft (GHz)", True),
    ("gm_gds", "gm/gds", True),
)
COMMAND = "easystart-sizer charts"
GM_ID_LOW = 3.0


def falling_part(curve):
    """The curve from its gm/ID peak up in vgs, where gm/ID is a single-valued axis."""
    gm_id = curve["gm_id"]
    start = peak_index(gm_id)
    keep = np.arange(len(gm_id)) >= start
    keep &= gm_id >= GM_ID_LOW
    return {name: values[keep] for name, values in curve.items()}


def draw(figure_path, lines, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(PANELS), figsize=(13, 4.2), constrained_layout=True)
    for axis, (name, label, logarithmic) in zip(axes, PANELS):
        for line_label, curve in lines:
            values = curve[name] / 1e9 if name == "ft" else curve[name]
            axis.plot(curve["gm_id"], values, label=line_label, linewidth=1.2)
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_ylabel(label)
        if logarithmic:
            axis.set_yscale("log")
        axis.set_xlim(left=GM_ID_LOW)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle(title)
    figure.savefig(figure_path, dpi=90, metadata={"Software": COMMAND, "Title": title})
    pyplot.close(figure)


def draw_charts(tables, out):
    """One chart over lengths and one over corners for each device."""
    lookup = Lookup(tables)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in MODELS:
        short = device.split("_")[-1]
        lines = [
            (f"l = {length:g} um", falling_part(lookup.curve(device, "tt_27c", length, VDS, VSB)))
            for length in LENGTHS_UM
        ]
        path = out / f"{short}_lengths.png"
        draw(path, lines, f"{device}, tt_27c, |vds| = {VDS} V, vsb = 0, one 2 um finger")
        written.append(path)

        lines = [
            (corner, falling_part(lookup.curve(device, corner, CORNER_LENGTH_UM, VDS, VSB)))
            for corner in CORNERS
        ]
        path = out / f"{short}_corners.png"
        draw(path, lines, f"{device}, l = {CORNER_LENGTH_UM:g} um, |vds| = {VDS} V, vsb = 0, one 2 um finger")
        written.append(path)
    return written
