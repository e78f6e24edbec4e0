import argparse
import sys
from pathlib import Path

from . import cells, lut, predict, size, sizes, spice, state
from .layout import tech


class UsageError(Exception):
    pass


def _cell(args):
    if args.cell not in cells.names():
        raise UsageError(f"unknown cell '{args.cell}'; cells: {', '.join(cells.names())}")
    module = cells.module(args.cell)
    path = Path(args.sizes or f"specs/{args.cell}.toml")
    cell = module.load(path)
    if cell.cell != args.cell:
        raise UsageError(f"{path} holds cell '{cell.cell}', not '{args.cell}'")
    return module, cell, path


def _write(output, write):
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".part")
    write(partial)
    partial.replace(output)
    print(f"dogmid: wrote {output}")


def draw(args):
    try:
        tech.kit_path(args.kit)
    except RuntimeError as error:
        raise UsageError(str(error)) from None
    module, cell, _ = _cell(args)
    library = module.layout(cell)
    _write(Path(args.output or f"build/gds/{args.cell}.gds"), lambda path: library.write_gds(str(path)))


def schematic(args):
    module, cell, path = _cell(args)
    text = module.schematic(cell, path.as_posix())
    _write(Path(args.output or f"build/netlist/{args.cell}.spice"), lambda target: target.write_text(text))


def tables(args):
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    lut.sweep(args.device, corners, kit=args.kit, limits=args.limits, output=args.output, temp=args.temp,
              jobs=args.jobs, report=lambda line: print(line, flush=True))


def sizing(args):
    if args.cell != "ddcc":
        raise UsageError(f"dogmid size knows only the cell ddcc, not '{args.cell}'")
    files = size.run(args.spec, kit=args.kit, output=args.output, report=lambda line: print(line, flush=True))
    for path, text in files.items():
        _write(path, lambda target, text=text: target.write_text(text))


def settled(args):
    if args.cell != "ddcc":
        raise UsageError(f"dogmid state knows only the cell ddcc, not '{args.cell}'")
    output = Path(args.output)
    nodes = state.settle(args.netlist, args.gm_cell, output / "run", kit=args.kit)
    state.check(nodes)
    source = f"{Path(args.netlist).as_posix()} and {Path(args.gm_cell).as_posix()}"
    nodes = state.kept(nodes, Path(args.netlist).read_text())
    for name, text in (("ddcc_state.inc", state.include(nodes, source)), ("ddcc_nodes.ctl", state.node_list(nodes, source))):
        _write(output / name, lambda target, text=text: target.write_text(text))


def predictions(args):
    data = predict.load(args.record)
    measured = predict.measure(args.netlist, args.gm_cell, data, args.folder, limits=args.limits, kit=args.kit)
    rows = predict.compare(data, measured)
    print(predict.report(rows))
    for corner, figures in measured.items():
        loop = figures["loop"]
        print(f"measured at {corner}: V(X) = {loop['vx']:.4f} V, {loop['restarts']:g} restarts")
    misses = [row[0] for row in rows if not row[4]]
    if misses:
        raise UsageError(f"{len(misses)} figures disagree with their predictions: {', '.join(misses)}")


def parser():
    top = argparse.ArgumentParser(prog="dogmid", description="Sized, drawn and signed-off SKY130 blocks from a specification.")
    commands = top.add_subparsers(dest="command", required=True)
    one = commands.add_parser("cells", help="list the cells that dogmid builds")
    one.set_defaults(run=lambda args: print(" ".join(cells.names())))

    one = commands.add_parser("draw", help="draw a cell's layout into build/gds")
    one.add_argument("cell")
    one.add_argument("--sizes", help="sizes file (default specs/CELL.toml)")
    one.add_argument("--kit", default="sky130A", help="process kit under PDK_ROOT")
    one.add_argument("-o", "--output", help="GDS path (default build/gds/CELL.gds)")
    one.set_defaults(run=draw)

    one = commands.add_parser("netlist", help="write a cell's schematic into build/netlist")
    one.add_argument("cell")
    one.add_argument("--sizes", help="sizes file (default specs/CELL.toml)")
    one.add_argument("-o", "--output", help="SPICE path (default build/netlist/CELL.spice)")
    one.set_defaults(run=schematic)

    one = commands.add_parser("size", help="size a block from its specification and the device tables")
    one.add_argument("cell")
    one.add_argument("--spec", required=True, help="specification file, such as specs/ddcc.toml")
    one.add_argument("--kit", default="sky130A", help="process kit under PDK_ROOT")
    one.add_argument("-o", "--output", default="build", help="build folder (default build)")
    one.set_defaults(run=sizing)

    one = commands.add_parser("state", help="write the nodesets and node list that the benches start from")
    one.add_argument("cell")
    one.add_argument("--netlist", default="build/netlist/ddcc.spice", help="netlist of the block")
    one.add_argument("--gm-cell", default="build/netlist/ddcc_gm.spice", help="netlist of the gm cell")
    one.add_argument("--kit", default="sky130A", help="process kit under PDK_ROOT")
    one.add_argument("-o", "--output", default="build/bench", help="output folder (default build/bench)")
    one.set_defaults(run=settled)

    one = commands.add_parser("predict", help="compare the sized DDCC+ with its predictions in ngspice at tt and ss")
    one.add_argument("--record", default="build/ddcc/sizes.json", help="prediction record of dogmid size")
    one.add_argument("--netlist", default="build/netlist/ddcc.spice", help="sized netlist")
    one.add_argument("--gm-cell", default="cells/ddcc_gm.spice", help="netlist of the gm cell")
    one.add_argument("--limits", default="signoff/ddcc.limits.toml", help="locked limits that give the corners")
    one.add_argument("--kit", default="sky130A", help="process kit under PDK_ROOT")
    one.add_argument("--folder", default="build/ddcc/predict", help="run folder")
    one.set_defaults(run=predictions)

    one = commands.add_parser("lut", help="sweep devices into gm/ID tables in build/lut, one ngspice run a corner")
    one.add_argument("device", nargs="+", help=f"devices: {', '.join(lut.DEVICES)}")
    one.add_argument("--corners", default="tt,ss,ff", help="comma-separated corners (default tt,ss,ff)")
    one.add_argument("--temp", type=float, help="temperature in C for every corner (default: each locked corner's own)")
    one.add_argument("--kit", default="sky130A", help="process kit under PDK_ROOT")
    one.add_argument("--limits", default="signoff/ddcc.limits.toml", help="locked limits that give each corner's temperature")
    one.add_argument("--jobs", type=int, help="corners run at once (default: one a core)")
    one.add_argument("-o", "--output", default="build/lut", help="table folder (default build/lut)")
    one.set_defaults(run=tables)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (UsageError, size.SpecError, predict.PredictionError, spice.SpiceError, sizes.SizeError, lut.LutError,
            state.StateError) as error:
        print(f"dogmid: {error}", file=sys.stderr)
        return 2
    return 0
