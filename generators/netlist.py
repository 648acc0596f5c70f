"""Writes a cell's SPICE netlist from the sizing result: python netlist.py CELL SIZING OUT."""

import json
import sys
from pathlib import Path

import hdl21 as h

from col_disc import DiscParams, SwitchParams, col_disc
from col_disc_amp import AmpParams, col_disc_amp
from col_disc_cin import CinParams, col_disc_cin
from col_disc_ctl import CtlParams, col_disc_ctl
from col_disc_out import OutParams, col_disc_out
from col_disc_x3 import col_disc_x3
from device import Cap, Fet, Res
from hitbuf_8t import BitcellParams, hitbuf_8t
from hitbuf_8t_x3 import hitbuf_8t_x3

GENERATORS = {
    "col_disc_amp": (col_disc_amp, AmpParams),
    "col_disc_cin": (col_disc_cin, CinParams),
    "col_disc_ctl": (col_disc_ctl, CtlParams),
    "col_disc_out": (col_disc_out, OutParams),
    "hitbuf_8t": (hitbuf_8t, BitcellParams),
}
# The top cell's parameters hold those of its cells
PARTS = {"amp": "col_disc_amp", "cin": "col_disc_cin", "ctl": "col_disc_ctl", "out": "col_disc_out"}
TOP = {"col_disc": (col_disc, DiscParams, SwitchParams, PARTS)}
# Arrays of the top cell, sized as the top cell
ARRAYS = {"col_disc_x3": (col_disc_x3, "col_disc"), "col_disc_x3m": (col_disc_x3, "col_disc"),
          "hitbuf_8t_x3": (hitbuf_8t_x3, "hitbuf_8t")}
KINDS = {"fet": Fet, "res": Res, "cap": Cap}


def fields_of(entries: dict) -> dict:
    fields = {}
    for name, entry in entries.items():
        if isinstance(entry, dict):
            entry = dict(entry)
            fields[name] = KINDS[entry.pop("kind")](**entry)
        else:
            fields[name] = entry
    return fields


def params_for(cell: str, sizing: dict):
    if cell in ARRAYS:
        generator, top = ARRAYS[cell]
        return generator, params_for(top, sizing)[1]
    if cell in TOP:
        generator, paramtype, own, parts = TOP[cell]
        fields = {field: params_for(part, sizing)[1] for field, part in parts.items()}
        fields["switches"] = own(**fields_of(sizing["cells"][cell]))
        return generator, paramtype(**fields)
    generator, paramtype = GENERATORS[cell]
    return generator, paramtype(**fields_of(sizing["cells"][cell]))


def main(cell: str, sizing_path: str, out_path: str) -> None:
    if cell not in GENERATORS and cell not in TOP and cell not in ARRAYS:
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
