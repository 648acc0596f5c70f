"""Command line: azocol lut | size CELL | netlist CELL."""

import argparse
import sys

from azocol import kit, lut, ngspice


def command_lut(args) -> int:
    corners = kit.load_corners()
    if args.corner:
        corners = [corner for corner in corners if corner.name in args.corner]
    for path in lut.build(corners):
        print(f"wrote {path.relative_to(kit.ROOT)}")
    return 0


def command_size(args) -> int:
    from azocol import sizing
    return sizing.main(args.cell)


def command_netlist(args) -> int:
    from azocol import netlist
    return netlist.main(args.cell)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="azocol")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("lut", help="build the lookup tables")
    table.add_argument("--corner", action="append", help="only this corner (repeatable)")
    table.set_defaults(function=command_lut)
    size = commands.add_parser("size", help="size a block from the tables")
    size.add_argument("cell")
    size.set_defaults(function=command_size)
    netlist = commands.add_parser("netlist", help="write a cell's netlist")
    netlist.add_argument("cell")
    netlist.set_defaults(function=command_netlist)
    args = parser.parse_args(argv)
    try:
        return args.function(args)
    except (kit.KitError, lut.TableError, ngspice.SimulationError) as error:
        print(f"azocol: {error}", file=sys.stderr)
        return 1
