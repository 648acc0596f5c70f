"""gm/ID sizing helpers that every block shares, and the azocol size command."""

import importlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from azocol import kit, lut

BUILD = kit.ROOT / "build" / "sizing"
NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
BLOCKS = {"col_disc": "azocol.col_disc.sizing", "hitbuf_8t": "azocol.hitbuf.sizing"}

MINIMUM_LENGTH = {"nfet": 0.15, "pfet": 0.35}
MINIMUM_FINGER = 0.42

# Zero-bias junction capacitance of the LVT devices' drains (F/m2, F/m of field edge, F/m of gate edge),
# from the kit's models; the tables hold no junctions
JUNCTION = {"nfet": (1.21e-3, 3.23e-11, 1.80e-10), "pfet": (7.68e-4, 9.16e-11, 2.39e-10)}
DIFFUSION = 0.29


class SizingError(ValueError):
    pass


@dataclass
class Fet:
    w: float
    l: float
    nf: int

    @property
    def finger(self) -> float:
        return self.w / self.nf

    def as_dict(self) -> dict:
        return {"kind": "fet", "w": round(self.w, 4), "l": self.l, "nf": self.nf}


def worst(values: dict, lowest: bool = True):
    """Name and value of the least (or greatest) entry."""
    if not values:
        raise SizingError("no values to pick from")
    for name, value in values.items():
        if value is None or math.isnan(value):
            raise SizingError(f"no value for {name}")
    pick = min if lowest else max
    name = pick(values, key=values.get)
    return name, values[name]


def round_up(value: float, grid: float = 0.01) -> float:
    return math.ceil(value / grid - 1e-9) * grid


def by_current(table, current: float, gm_id: float, length: float, finger: float, vds: float) -> Fet:
    per_finger = table.lookup("id", gm_id, length, vds, width=finger) * finger
    count = max(1, round(current / per_finger))
    return Fet(count * finger, length, count)


def by_conductance(conductance: float, per_um: float, length: float, finger: float) -> Fet:
    count = max(1, math.ceil(conductance / (per_um * finger)))
    return Fet(count * finger, length, count)


def check_sizes(cells: dict, kinds: dict) -> None:
    """Refuse sizes that the kit's models or the layout generators cannot take."""
    for cell, devices in kinds.items():
        for name, polarity in devices.items():
            fet = cells[cell][name]
            finger = fet["w"] / fet["nf"]
            if fet["l"] < MINIMUM_LENGTH[polarity] - 1e-9:
                raise SizingError(f"{name}: L {fet['l']} is under the {polarity} minimum of {MINIMUM_LENGTH[polarity]}")
            if finger < MINIMUM_FINGER - 1e-9:
                raise SizingError(f"{name}: finger width {finger:.3f} is under {MINIMUM_FINGER}")
            if abs(finger * 100 - round(finger * 100)) > 1e-6:
                raise SizingError(f"{name}: finger width {finger} is off the 10 nm grid")


def finger_of(table: lut.Table, fet: dict) -> float:
    """The tabulated finger width nearest to the device's, for capacitances only.

    Capacitance per um hardly depends on the kit's width bins, unlike current, so a 3 um finger may borrow
    the 4 um column here.
    """
    finger = fet["w"] / fet["nf"]
    return float(table.widths[int(np.argmin(np.abs(table.widths - finger)))])


def cap(table: lut.Table, fet: dict, quantity: str, vgs: float, vds: float, vsb: float = 0.0) -> float:
    point = table.at(fet["l"], max(vgs, 0.0), min(max(vds, 0.0), 1.25), vsb, finger_of(table, fet))
    return float(point[quantity][0]) * fet["w"]


def junction(fet: dict, polarity: str) -> float:
    """Drain junction of every finger, with the diffusion the generators write (0.29 um long)."""
    area, field, edge = JUNCTION[polarity]
    finger = fet["w"] / fet["nf"] * 1e-6
    length = DIFFUSION * 1e-6
    return fet["nf"] * (area * finger * length + field * (finger + 2 * length) + edge * finger)


def tables(corners: list) -> tuple[dict, dict]:
    """Device tables by (corner, device) and passives by corner."""
    # Corners that differ only in supply or passives share one table object
    shared = {(corner.process, corner.temp, device): lut.load(device, corner)
              for corner in lut.table_corners(corners) for device in (NFET, PFET)}
    devices = {(corner.name, device): shared[(corner.process, corner.temp, device)]
               for corner in corners for device in (NFET, PFET)}
    return devices, {corner.name: lut.load_passives(corner) for corner in corners}


def budget_table(budgets: list[dict], rows: list) -> str:
    names = [entry["corner"] for entry in budgets]
    lines = ["| Quantity | " + " | ".join(names) + " |", "| --- |" + " --- |" * len(names)]
    for key, label, digits, *scale in rows:
        factor = scale[0] if scale else 1.0
        lines.append(f"| {label} | " + " | ".join(f"{entry[key] * factor:.{digits}f}" for entry in budgets) + " |")
    return "\n".join(lines) + "\n"


def sizes_tcl(cells: dict, block: str) -> str:
    lines = [f"# {block} sizes in um, written by azocol size"]
    for cell, entries in cells.items():
        for name, entry in entries.items():
            for key, value in entry.items():
                if key != "kind":
                    lines.append(f"set size({cell}.{name}.{key}) {value}")
    return "\n".join(lines) + "\n"


def write(result: dict, table: str, folder: Path) -> None:
    """The sizing result, the sizes for the layout and the budget table of a block."""
    block = result["cell"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{block}.json").write_text(json.dumps(result, indent=1) + "\n")
    (folder / f"{block}_sizes.tcl").write_text(sizes_tcl(result["cells"], block))
    (folder / f"{block}_budget.md").write_text(table)


def summary(result: dict, table: str) -> str:
    lines = [table.rstrip("\n"), f"crossings, which no locked corner holds: {', '.join(result['crossings'])}"]
    lines += [f"worst {name}: {corner} ({value:.3f})" for name, (corner, value) in result["worst"].items()]
    return "\n".join(lines) + "\n"


def main(cell: str) -> int:
    if cell not in BLOCKS:
        raise kit.KitError(f"no sizing for cell {cell!r}")
    return importlib.import_module(BLOCKS[cell]).main()
