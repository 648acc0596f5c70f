"""Writes a cell's SPICE netlist from the sizing result: python netlist.py CELL SIZING OUT."""

import json
import sys
from pathlib import Path

import hdl21 as h

from col_disc_amp import AmpParams, col_disc_amp
from col_disc_cin import CinParams, col_disc_cin
from device import Cap, Fet, Res

GENERATORS = {
    "col_disc_amp": (col_disc_amp, AmpParams),
    "col_disc_cin": (col_disc_cin, CinParams),
}
KINDS = {"fet": Fet, "res": Res, "cap": Cap}


def params_for(cell: str, sizing: dict):
    generator, paramtype = GENERATORS[cell]
    fields = {}
    for name, entry in sizing["cells"][cell].items():
        entry = dict(entry)
        kind = KINDS[entry.pop("kind")]
        fields[name] = kind(**entry)
    return generator, paramtype(**fields)


def main(cell: str, sizing_path: str, out_path: str) -> None:
    if cell not in GENERATORS:
        sys.exit(f"netlist: no generator for cell {cell}")
    sizing = json.loads(Path(sizing_path).read_text())
    generator, params = params_for(cell, sizing)
    module = generator(params)
    module.name = cell
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    with open(out_path, "w") as out:
        out.write(f"* {cell}, written by generators/netlist.py from {sizing_path}\n")
        h.netlist(module, out, fmt="spice")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: netlist.py CELL SIZING OUT")
    main(*sys.argv[1:])
