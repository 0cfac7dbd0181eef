"""The easystart-sizer command."""

import argparse
import sys

from . import layout, render, views


def main(argv=None):
    parser = argparse.ArgumentParser(prog="easystart-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    views_command = commands.add_parser("views", help="write netlists, layout scripts and benches from a design file")
    views_command.add_argument("design", nargs="?", default="design/ota1.toml")
    views_command.add_argument(
        "--out", default=".", help="folder that receives netlist/, layout/ and benches/ (default: the project's root)"
    )
    arguments = parser.parse_args(argv)

    try:
        for path in views.write_views(arguments.design, arguments.out):
            print(f"wrote {path}")
    except (render.DesignError, layout.LayoutError, views.OutputError) as error:
        print(f"easystart-sizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
