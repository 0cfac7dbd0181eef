"""The easystart-sizer command."""

import argparse
import os
import sys
import time
from pathlib import Path

from . import layout, render, views
from .kit import KitError
from .tables import TableError


def progress_bar(label, stream=sys.stderr, unit="decks"):
    """Steps done and left, redrawn in place on a terminal and every tenth otherwise."""
    interactive = stream.isatty()
    shown = {"tenth": -1}

    def show(done, total):
        if interactive:
            filled = 30 * done // max(total, 1)
            stream.write(f"\r{label} [{'#' * filled}{'.' * (30 - filled)}] {done}/{total} {unit}, {total - done} left")
            if done == total:
                stream.write("\n")
            stream.flush()
            return
        tenth = 10 * done // max(total, 1)
        if tenth != shown["tenth"]:
            shown["tenth"] = tenth
            print(f"{label}: {done}/{total} {unit}, {total - done} left", file=stream, flush=True)

    return show


def run_tables(arguments):
    from . import tables

    grid = tables.load_grid(arguments.grid) if arguments.grid else tables.load_grid()
    names = list(arguments.corners or ([] if arguments.design else ["default"]))
    if arguments.design:
        names += design_corners(arguments.design, arguments.limits)
    corners = tables.select_corners(grid, names)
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


def design_corners(design_path, limits):
    from . import sizing
    from .spec import SpecError, block_spec

    try:
        spec = block_spec(design_path, limits)
    except SpecError as error:
        raise sizing.SizingError(str(error)) from None
    return sizing.table_corners(render.load_design(design_path), spec)


def run_size(arguments):
    from . import sizing

    start = time.monotonic()
    document, header, results = sizing.size_design(
        arguments.design, arguments.tables, arguments.limits, progress=progress_bar("sizing", unit="operating points")
    )
    path = sizing.write_sizes(Path(arguments.out) / "sizes" / f"{Path(arguments.design).stem}.toml", document, header)
    for cell, result in results.items():
        print(sizing.report(cell, document, result))
    print(f"wrote {path}")
    print(f"size: {time.monotonic() - start:.0f} s")


def run_compare(arguments):
    from . import compare

    rows = compare.run(
        arguments.sizes, arguments.views, arguments.limits, arguments.folder, arguments.jobs,
        progress=progress_bar("compare", unit="runs"),
    )
    print(compare.table(rows))
    missed = [row for row in rows if not row[-1]]
    if missed:
        print(f"compare: {len(missed)} of {len(rows)} figures outside their tolerance", file=sys.stderr)
        return 1
    print(f"compare: all {len(rows)} figures within their tolerance")
    return 0


def run_agreement(arguments):
    from . import compare

    rows = compare.bench_agreement(arguments.folder, arguments.corner or compare.AGREEMENT_CORNER)
    print(compare.table(rows, sides=("bench", "against")))
    missed = [row for row in rows if not row[-1]]
    if missed:
        print(f"agreement: {len(missed)} of {len(rows)} figures differ by more than their tolerance", file=sys.stderr)
        return 1
    print("agreement: the ac and swing benches share the integrator bench's operating point, and the common mode"
          " recovers as its loop's unity gain predicts")
    return 0


def run_solver(arguments):
    from . import solver

    try:
        figures, waveforms, seconds = solver.run(arguments.folder, arguments.out, arguments.corner or solver.CORNER)
    except solver.SolverError as error:
        print(f"solver: {error}", file=sys.stderr)
        return 1
    rows = figures + waveforms
    print(solver.table(rows))
    for line in solver.closing(figures, waveforms, seconds):
        print(line)
    missed = [row for row in rows if not row[-1]]
    if missed:
        print(f"solver: {len(missed)} of {len(rows)} figures and waveforms differ from the KLU run's by more than"
              " their tolerance", file=sys.stderr)
        return 1
    print(f"solver: all {len(figures)} figures and {len(waveforms)} waveforms agree with the KLU run's")
    return 0


def run_charts(arguments):
    from . import charts

    for path in charts.draw_charts(arguments.tables, arguments.out):
        print(f"wrote {path}")


def run_modulator(arguments):
    from . import modulator

    model = modulator.load_model(arguments.model)
    loop = modulator.load_loop(model, arguments.limits)
    print(modulator.report(model, loop, arguments.limits))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="easystart-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    size_command = commands.add_parser("size", help="size the table-sized cells of a design file from the gm/ID tables")
    size_command.add_argument("design", nargs="?", default="design/ota1.toml")
    size_command.add_argument("--tables", default="build/tables", type=Path)
    size_command.add_argument("--limits", help="locked limits file (default: signoff/BLOCK.limits.toml)")
    size_command.add_argument(
        "--out", default=".", help="folder that receives sizes/BLOCK.toml (default: the project's root)"
    )

    views_command = commands.add_parser("views", help="write netlists, layout scripts and benches from a sizes file")
    views_command.add_argument("sizes", nargs="?", help="sizes file (default: OUT/sizes/ota1.toml)")
    views_command.add_argument(
        "--out", default=".", help="folder that receives netlist/, layout/ and benches/ (default: the project's root)"
    )

    compare_command = commands.add_parser(
        "compare", help="simulate the schematic benches and hold the sizer's predictions against them"
    )
    compare_command.add_argument("sizes", nargs="?", default="sizes/ota1.toml")
    compare_command.add_argument("--views", default=".", help="folder with the netlist/ and benches/ to simulate")
    compare_command.add_argument("--limits", help="locked limits file (default: signoff/BLOCK.limits.toml)")
    compare_command.add_argument("--folder", default="build/compare", type=Path, help="run folders")
    compare_command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")

    agreement_command = commands.add_parser(
        "agreement", help="hold the ac and swing benches' common mode and gain against each other and the integrator's in a sign-off run"
    )
    agreement_command.add_argument("folder", nargs="?", default="build/signoff/ota1", type=Path)
    agreement_command.add_argument("--corner", help="corner whose runs are compared (default: the typical one)")

    solver_command = commands.add_parser(
        "solver", help="rerun the integrator bench of a sign-off run with ngspice's default solver and hold it against KLU"
    )
    solver_command.add_argument("folder", nargs="?", default="build/signoff/ota1", type=Path)
    solver_command.add_argument("--out", default="build/solver", type=Path, help="rerun folder, emptied first")
    solver_command.add_argument("--corner", help="corner whose run is repeated (default: the typical one)")

    tables_command = commands.add_parser("tables", help="sweep one finger of each device and store the gm/ID tables")
    tables_command.add_argument(
        "--corners", nargs="+", help="corner names or sets of the grid file (default: default, unless --design is given)"
    )
    tables_command.add_argument("--grid", help="grid file (default: the one in the package)")
    tables_command.add_argument("--design", help="also the corners that sizing this design file reads")
    tables_command.add_argument("--limits", help="locked limits file of that design (default: signoff/BLOCK.limits.toml)")
    tables_command.add_argument("--out", default="build/tables", type=Path)
    tables_command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")

    charts_command = commands.add_parser("charts", help="draw the design charts from the default tables")
    charts_command.add_argument("--tables", default="build/tables", type=Path)
    charts_command.add_argument("--out", default="doc/gmid", type=Path)

    modulator_command = commands.add_parser(
        "modulator", help="stable input range and first-integrator swing of the modulator's behavioural model"
    )
    modulator_command.add_argument("model", nargs="?", default="design/modulator.toml")
    modulator_command.add_argument("--limits", default="signoff/ota1.limits.toml", help="locked limits file (default: %(default)s)")
    arguments = parser.parse_args(argv)

    from .compare import CompareError
    from .modulator import ModulatorError
    from .sizing import SizingError

    try:
        if arguments.command == "tables":
            run_tables(arguments)
        elif arguments.command == "charts":
            run_charts(arguments)
        elif arguments.command == "size":
            run_size(arguments)
        elif arguments.command == "compare":
            return run_compare(arguments)
        elif arguments.command == "agreement":
            return run_agreement(arguments)
        elif arguments.command == "solver":
            return run_solver(arguments)
        elif arguments.command == "modulator":
            run_modulator(arguments)
        else:
            sizes = arguments.sizes or Path(arguments.out) / "sizes" / "ota1.toml"
            for path in views.write_views(sizes, arguments.out):
                print(f"wrote {path}")
    except (
        render.DesignError, layout.LayoutError, views.OutputError, TableError, KitError, SizingError, CompareError,
        ModulatorError,
    ) as error:
        print(f"easystart-sizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
