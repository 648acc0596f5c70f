"""Command line: azocol lut | size CELL | netlist CELL | sim STUDY | datasheet CELL | times [FOLDER]."""

import argparse
import json
import sys
from pathlib import Path

from azocol import (benches, column, cost, crossings, current, curves, datasheet, history, kit, loop, lut, mismatch,
                    noise, ngspice, offset, runtime, settings, sizing, switches)
from azocol.col_disc import wake
from azocol.hitbuf import study as hitbuf_study

SIM = kit.ROOT / "build" / "sim"


def command_lut(args) -> int:
    if args.mismatch:
        if args.corner:
            raise kit.KitError("the mismatch fit runs at tt only, so it takes no --corner")
        print(f"wrote {mismatch.build().relative_to(kit.ROOT)}")
        return 0
    corners = kit.design_corners()
    if args.corner:
        corners = [corner for corner in corners if corner.name in args.corner]
    for path in lut.build(corners):
        print(f"wrote {path.relative_to(kit.ROOT)}")
    return 0


def command_size(args) -> int:
    return sizing.main(args.cell)


def command_netlist(args) -> int:
    from azocol import netlist
    return netlist.main(args.cell)


def sizing_result() -> dict:
    path = sizing.BUILD / "col_disc.json"
    if not path.is_file():
        raise kit.KitError("no sizing result; run azocol size col_disc")
    return json.loads(path.read_text())


def command_sim(args) -> int:
    folder = SIM / (args.study + ("_extracted" if args.extracted else ""))
    if args.study == "lookup":
        table = lut.score_table(lut.score(kit.design_corners(), args.count, args.seed, folder))
    elif args.study == "ref_switch":
        table = switches.study_table(switches.study(sizing_result(), folder))
    elif args.study == "noise":
        table = noise.study_table(noise.study(args.corner or ["tt", "slow_cold"], folder))
    elif args.study == "offset" and args.history:
        # the history study and the net ranking run on the flat netlist of make extract
        table = history.study_table(history.study(args.corner or list(history.CORNERS), folder / "history"))
    elif args.study == "offset" and args.nodes:
        table = "".join(f"{name}, vcol {vcol:g} V, after a {args.nodes[0]} and after a {args.nodes[1]}\n\n"
                        + history.nodes_table(history.nodes(name, vcol, folder / "nodes", tuple(args.nodes)))
                        + "\n" for name in args.corner or ["tt"] for vcol in history.LEVELS)
    elif args.study == "offset":
        table = offset.study_table(offset.study(args.corner or ["tt"], args.sample, folder,
                                                extracted=args.extracted))
    elif args.study == "settings":
        table = settings.study_table(settings.study(folder))
    elif args.study == "cost":
        table = cost.study_table(cost.study(folder))
    elif args.study == "crossings" and args.samples:
        # Monte Carlo of the offset at the sign-off corners other than tt, whose sigma signoff judges
        names = args.corner or [corner.name for corner in kit.signoff_corners() if corner.name != "tt"]
        table = crossings.samples_table(crossings.samples(names, args.samples, folder / "samples"))
    elif args.study == "crossings" and args.grid:
        rows = crossings.study(kit.grid(), folder / "grid", crossings.CHEAP)
        table = crossings.study_table(rows, crossings.spec_rows())
    elif args.study == "crossings":
        corners = [kit.corner_by_name(name) for name in args.corner or []] or kit.CROSSINGS
        rows = crossings.study(corners, folder / "points")
        table = crossings.study_table(rows, crossings.spec_rows()) + "\n" + crossings.runs_table(rows)
    elif args.study == "wake":
        if args.line:
            folder = folder / f"line_{args.line:g}pf"
        table = wake.study_table(wake.study(args.corner or list(wake.CORNERS), folder, line_pf=args.line),
                                 wake.limit())
    elif args.study == "hitbuf":
        table = hitbuf_study.run(folder, args.grid, args.samples or 0)
    elif args.study == "curves":
        result = curves.study(folder)
        print(f"wrote {curves.write(result).relative_to(kit.ROOT)}")
        table = curves.study_table(result)
    elif args.study == "column":
        table = column.study_table(column.study(folder, args.corner or list(column.CORNERS)))
    elif args.study == "current":
        # The split needs a flat netlist, so it always runs on the extracted one
        corners = kit.grid() if args.grid else [current.point(name) for name in args.corner or ["tt"]]
        table = current.study_table(current.study(corners, folder), current.TARGET)
    else:
        # The extracted cells are the ones that signoff's pex step leaves behind
        source = benches.EXTRACTED.parent if args.extracted else kit.ROOT / "build" / "netlist"
        rows = loop.study(sizing_result(), folder, source / "col_disc_amp.spice", source / "col_disc_cin.spice")
        table = loop.study_table(rows)
    (folder / "report.md").write_text(table)
    print(table, end="")
    return 0


def command_datasheet(args) -> int:
    for path in datasheet.build(args.cell, args.run, args.out):
        print(f"wrote {path}")
    return 0


def command_times(args) -> int:
    print(runtime.report(args.folder), end="")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="azocol")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("lut", help="build the lookup tables")
    table.add_argument("--corner", action="append", help="only this corner (repeatable)")
    table.add_argument("--mismatch", action="store_true",
                       help="fit the Pelgrom coefficients into build/lut/mismatch.json instead")
    table.set_defaults(function=command_lut)
    size = commands.add_parser("size", help="size a block from the tables")
    size.add_argument("cell")
    size.set_defaults(function=command_size)
    netlist = commands.add_parser("netlist", help="write a cell's netlist")
    netlist.add_argument("cell")
    netlist.set_defaults(function=command_netlist)
    sim = commands.add_parser("sim", help="run a design study outside signoff")
    sim.add_argument("study", choices=["loop_gain", "lookup", "ref_switch", "noise", "offset", "settings", "cost",
                                       "current", "column", "crossings", "curves", "hitbuf", "wake"])
    sim.add_argument("--corner", action="append",
                     help="noise, offset, column, current and wake: this corner (repeatable); current also takes grid points")
    sim.add_argument("--grid", action="store_true",
                     help="current, crossings and hitbuf: tt and every extreme of devices, supply, temperature and passives")
    sim.add_argument("--samples", type=int, help="crossings: the offset of this many mismatch samples at each "
                                                  "sign-off corner but tt; hitbuf: the hold SNM and write trip of "
                                                  "this many at every sign-off corner")
    sim.add_argument("--sample", type=int, help="offset: a mismatch sample drawn with this seed")
    sim.add_argument("--extracted", action="store_true",
                     help="loop_gain and offset on the netlists that signoff extracted")
    sim.add_argument("--history", action="store_true",
                     help="offset: the nominal offset after each kind of previous row, at both ends of the input "
                          "range, on the flat netlist of make extract")
    sim.add_argument("--nodes", nargs=2, choices=history.HISTORIES, metavar="HISTORY",
                     help="offset: every net's difference between two histories at rd and at the strobe")
    sim.add_argument("--line", type=float, default=0.0,
                     help="wake: this many pF of the chip's ibias line on the pin, held at 0 V while pd is high")
    sim.add_argument("--count", type=int, default=120, help="lookup points per device and table")
    sim.add_argument("--seed", type=int, default=1)
    sim.set_defaults(function=command_sim)
    sheet = commands.add_parser("datasheet", help="write a block's datasheet from a sign-off run")
    sheet.add_argument("cell", choices=["col_disc"])
    sheet.add_argument("--run", type=Path, default=datasheet.RUN, help="the run folder of signoff run")
    sheet.add_argument("--out", type=Path, default=datasheet.OUTPUT, help="the datasheet, with its plots beside it")
    sheet.set_defaults(function=command_datasheet)
    times = commands.add_parser("times", help="runs, transients and run time per bench of a signoff run")
    times.add_argument("folder", nargs="?", type=Path, default=runtime.RUN_FOLDER)
    times.set_defaults(function=command_times)
    args = parser.parse_args(argv)
    try:
        return args.function(args)
    except (kit.KitError, lut.TableError, ngspice.SimulationError, sizing.SizingError, loop.LoopError,
            switches.SwitchError, noise.NoiseError, offset.OffsetError, benches.BenchError,
            mismatch.MismatchError, settings.SettingsError, runtime.TimeTableError,
            cost.CostError, crossings.CrossingError, current.CurrentError, history.HistoryError,
            column.ColumnError, curves.CurveError, datasheet.DatasheetError, hitbuf_study.StudyError,
            wake.WakeError) as error:
        print(f"azocol: {error}", file=sys.stderr)
        return 1
