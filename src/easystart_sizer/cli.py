"""The easystart-sizer command."""

import argparse
import os
import sys
import time
from pathlib import Path

from . import layout, render, views
from .kit import KitError
from .tables import TableError


def progress_bar(label, stream=sys.stderr):
    """Decks done and left, redrawn in place on a terminal and every tenth otherwise."""
    interactive = stream.isatty()
    shown = {"tenth": -1}

    def show(done, total):
        if interactive:
            filled = 30 * done // max(total, 1)
            stream.write(f"\r{label} [{'#' * filled}{'.' * (30 - filled)}] {done}/{total} decks, {total - done} left")
            if done == total:
                stream.write("\n")
            stream.flush()
            return
        tenth = 10 * done // max(total, 1)
        if tenth != shown["tenth"]:
            shown["tenth"] = tenth
            print(f"{label}: {done}/{total} decks, {total - done} left", file=stream, flush=True)

    return show


def run_tables(arguments):
    from . import tables

    grid = tables.load_grid(arguments.grid) if arguments.grid else tables.load_grid()
    corners = tables.select_corners(grid, arguments.corners)
    start = time.monotonic()
    written = tables.build(grid, corners, arguments.out, jobs=arguments.jobs, progress=progress_bar("tables"))
    seconds = time.monotonic() - start
    decks = len(grid.devices) * len(corners) * len(grid.lengths_um) * len(grid.vsb)
    points = decks * len(grid.vgs) * len(grid.vds)
    size = sum(path.stat().st_size for path in written)
    for path in written:
        print(f"wrote {path}")
    print(
        f"tables: {len(written)} tables, {decks} decks, {points} points in {seconds:.0f} s"
        f" with {arguments.jobs} jobs ({points / seconds:.0f} points/s), {size / 1e6:.1f} MB"
    )


def run_charts(arguments):
    from . import charts

    for path in charts.draw_charts(arguments.tables, arguments.out):
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="easystart-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    views_command = commands.add_parser("views", help="write netlists, layout scripts and benches from a design file")
    views_command.add_argument("design", nargs="?", default="design/ota1.toml")
    views_command.add_argument(
        "--out", default=".", help="folder that receives netlist/, layout/ and benches/ (default: the project's root)"
    )

    tables_command = commands.add_parser("tables", help="sweep one finger of each device and store the gm/ID tables")
    tables_command.add_argument(
        "--corners", nargs="+", default=["default"], help="corner names or sets of the grid file (default: default)"
    )
    tables_command.add_argument("--grid", help="grid file (default: the one in the package)")
    tables_command.add_argument("--out", default="build/tables", type=Path)
    tables_command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")

    charts_command = commands.add_parser("charts", help="draw the design charts from the default tables")
    charts_command.add_argument("--tables", default="build/tables", type=Path)
    charts_command.add_argument("--out", default="doc/gmid", type=Path)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "tables":
            run_tables(arguments)
        elif arguments.command == "charts":
            run_charts(arguments)
        else:
            for path in views.write_views(arguments.design, arguments.out):
                print(f"wrote {path}")
    except (render.DesignError, layout.LayoutError, views.OutputError, TableError, KitError) as error:
        print(f"easystart-sizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
