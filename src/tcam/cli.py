"""The tcam command line."""

import argparse
import sys
from pathlib import Path

from tcam import build, kit, spec


def build_views(args):
    sizes = spec.load_sizes(args.sizes)
    for path in build.write_netlists(sizes, args.out / "spice"):
        print(path)
    for path in build.write_layouts(sizes, args.out / "gds"):
        print(path)
    return 0


def make_parser():
    parser = argparse.ArgumentParser(prog="tcam", description="Sizing, layout and views of the ternary CAM.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    command = commands.add_parser("build", help="write every netlist and layout from the sizes file")
    command.add_argument("--sizes", type=Path, default=Path("design/sizes.toml"), help="sizes file (%(default)s)")
    command.add_argument("--out", type=Path, default=Path("build"), help="output folder (%(default)s)")
    command.set_defaults(run=build_views)

    return parser


def main(argv=None):
    try:
        args = make_parser().parse_args(argv)
    except SystemExit as stop:
        return stop.code

    try:
        return args.run(args)
    except (spec.SizesError, kit.KitError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"tcam: error: {message}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
