import argparse
import importlib
import sys
from pathlib import Path

from . import sizes
from .layout import tech

CELLS = {"ddcc_gm": "dogmid.layout.ddcc_gm"}


class UsageError(Exception):
    pass


def draw(args):
    if args.cell not in CELLS:
        raise UsageError(f"unknown cell '{args.cell}'; cells: {', '.join(sorted(CELLS))}")
    try:
        tech.kit_path(args.kit)
    except RuntimeError as error:
        raise UsageError(str(error)) from None
    cell = sizes.load(args.sizes or f"specs/{args.cell}.toml")
    library = importlib.import_module(CELLS[args.cell]).draw(cell)
    output = Path(args.output or f"build/gds/{args.cell}.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_suffix(".gds.part")
    library.write_gds(str(partial))
    partial.replace(output)
    print(f"dogmid: wrote {output}")


def parser():
    top = argparse.ArgumentParser(prog="dogmid", description="Sized, drawn and signed-off SKY130 blocks from a specification.")
    commands = top.add_subparsers(dest="command", required=True)
    one = commands.add_parser("draw", help="draw a cell's layout into build/gds")
    one.add_argument("cell")
    one.add_argument("--sizes", help="sizes file (default specs/CELL.toml)")
    one.add_argument("--kit", default="sky130A", help="process kit under PDK_ROOT")
    one.add_argument("-o", "--output", help="GDS path (default build/gds/CELL.gds)")
    one.set_defaults(run=draw)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (UsageError, sizes.SizeError) as error:
        print(f"dogmid: {error}", file=sys.stderr)
        return 2
    return 0
