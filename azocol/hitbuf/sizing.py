"""Sizing of the 8T hit-buffer bitcell from the tables, with its budget at every corner and crossing."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from azocol import kit, lut, mismatch, sizing
from azocol.hitbuf import snm
from azocol.sizing import BUILD, NFET, PFET, Fet, SizingError, worst

CELL = "hitbuf_8t"
FET_KINDS = {CELL: {"pull_down": "nfet", "access": "nfet", "pull_up": "pfet", "read_driver": "nfet",
                    "read_access": "nfet"}}
CELLS_ON_BIT_LINE = 8
# Bisection steps of the write trip (0.08 mV at 1.26 V), and the lobe that still counts as holding
WRITE_STEPS = 14
HOLDS = 1e-3


class FlatCurve(SizingError):
    pass


@dataclass
class Targets:
    """Design choices. Every width is a table finger width, so the budget reads the tables directly."""

    pull_up_width: float = 0.5
    pull_up_length: float = 1.0
    access_widths: tuple = (0.5, 1.0, 2.0)
    access_length: float = 0.15
    cell_ratio: int = 1
    read_widths: tuple = (0.5, 1.0, 2.0)
    read_length: float = 0.15
    read_current_target_ua: float = 25.0
    # 300 mV and three sigma of the trip's spread from mismatch, 14 to 17 mV at slow_cold over 30 samples
    write_trip_target_mv: float = 360.0
    snm_target_mv: float = 150.0
    sigmas: float = 3.0


def current(table: lut.Table, fet: dict, vgs, vds: float, vsb: float = 0.0):
    """Drain current of a device from the tables, VDS off the gap below the first drain step."""
    vds = min(vds, 1.25)
    if 0.0 < vds < table.vds[1]:
        vds = float(table.vds[1])
    values = table.current(fet["l"], np.clip(vgs, 0.0, 1.275), vds, min(max(vsb, 0.0), 0.4), fet["w"] / fet["nf"])
    return values * fet["w"] if np.ndim(vgs) else float(values[0]) * fet["w"]


def access_current(table_n: lut.Table, access: dict, vdd: float, node: float, line: float) -> float:
    """Current that an access device with its gate at the supply drives into a node from a bit line.

    Its source is the lower of the two, and the tables stop at 0.4 V of source-bulk voltage, so above that
    the body effect is taken at 0.4 V and the device reads somewhat strong.
    """
    low, high = min(node, line), max(node, line)
    value = current(table_n, access, vdd - low, high - low, low)
    return value if line > node else -value


def vtc(table_n: lut.Table, table_p: lut.Table, cell: dict, vdd: float, line: float | None = None,
        shift_n: float = 0.0, shift_p: float = 0.0) -> snm.Curve:
    """Transfer curve of one half of the core from the tables, input rising. With line, the access device
    is on and ties the output to a bit line at that level. Shifts raise each device's threshold."""
    down, up, access = cell["pull_down"], cell["pull_up"], cell["access"]
    inputs = np.linspace(0.0, vdd, 601)
    outputs, solved = [], []
    # Output steps of 5 mV, away from the tables' gap between 0 and their first drain step
    for output in np.arange(0.025, vdd - 0.0249, 0.005):
        sink = current(table_n, down, inputs - shift_n, output)
        source = current(table_p, up, vdd - inputs - shift_p, vdd - output)
        if line is not None:
            source = source + access_current(table_n, access, vdd, output, line)
        balance = np.log(np.maximum(sink, 1e-30)) - np.log(np.maximum(source, 1e-30))
        if not (balance[0] < 0.0 < balance[-1]):
            continue
        index = int(np.argmax(balance > 0.0))
        fraction = -balance[index - 1] / (balance[index] - balance[index - 1])
        solved.append(inputs[index - 1] + fraction * (inputs[index] - inputs[index - 1]))
        outputs.append(output)
    if len(solved) < snm.MINIMUM_POINTS:
        raise FlatCurve(f"the tables give only {len(solved)} points of the inverter's transfer curve")
    # the curve from the rails, input rising and output falling
    points = sorted(zip(solved, outputs), key=lambda point: point[0])
    inputs = np.array([0.0] + [point[0] for point in points] + [vdd])
    top, bottom = (vdd, 0.0) if line is None else (points[0][1], points[-1][1])
    outputs = np.array([top] + [point[1] for point in points] + [bottom])
    keep = np.concatenate([[True], np.diff(inputs) > 1e-9])
    return snm.curve(inputs[keep], np.minimum.accumulate(outputs[keep]), "table inverter")


def hold_margin(corner: kit.Corner, cell: dict, tables: dict, avt: dict, sigmas: float) -> dict:
    """Nominal hold SNM and its spread from each core device's threshold mismatch, by finite differences.

    Both lobes move by opposite amounts, so the smaller one loses the whole spread."""
    table_n, table_p = tables[(corner.name, NFET)], tables[(corner.name, PFET)]
    nominal = vtc(table_n, table_p, cell, corner.vdd)
    low, high = snm.lobes(nominal, nominal)
    step = 0.01
    spreads = []
    devices = [(cell["pull_down"], NFET, vtc(table_n, table_p, cell, corner.vdd, None, step, 0.0)),
               (cell["pull_up"], PFET, vtc(table_n, table_p, cell, corner.vdd, None, 0.0, step))]
    for side in ("forward", "backward"):
        for fet, device, shifted in devices:
            curves = (shifted, nominal) if side == "forward" else (nominal, shifted)
            slope = (snm.lobes(*curves)[0] - low) / step
            spreads.append(slope * avt[device] / math.sqrt(fet["w"] * fet["l"]))
    sigma = math.sqrt(sum(value ** 2 for value in spreads))
    nominal_snm = min(low, high)
    core = vtc(table_n, table_p, cell, corner.vdd, corner.vdd)
    return {"snm_mv": nominal_snm * 1e3, "snm_sigma_mv": sigma * 1e3,
            "snm_low_mv": (nominal_snm - sigmas * sigma) * 1e3,
            "access_snm_mv": min(snm.lobes(core, core)) * 1e3}


def _bisect(function, low: float, high: float) -> float:
    """Root of a rising function."""
    if not function(low) < 0.0 < function(high):
        raise SizingError(f"no root between {low:g} and {high:g}")
    for _ in range(50):
        middle = 0.5 * (low + high)
        if function(middle) > 0.0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def read_current(corner: kit.Corner, cell: dict, table_n: lut.Table) -> float:
    """Read stack with rwl and rbl at the supply: the node between the two devices settles where both
    carry the same current."""
    vdd, driver, access = corner.vdd, cell["read_driver"], cell["read_access"]

    def excess(middle):
        return current(table_n, driver, vdd, middle) - current(table_n, access, vdd - middle, vdd - middle, middle)

    middle = _bisect(excess, table_n.vds[1], vdd / 2.0)
    return current(table_n, driver, vdd, middle)


def write_trip(corner: kit.Corner, cell: dict, table_n: lut.Table, table_p: lut.Table) -> float:
    """The wbl level at which the high side flips, with wwl and wblb at the supply: the highest level at
    which the butterfly of the two halves, each tied to its bit line, has lost the lobe of q high."""
    vdd = corner.vdd
    forward = vtc(table_n, table_p, cell, vdd, vdd)

    def holds(level):
        # Near ground the bit line keeps the high side from rising at all, and too few points remain for a curve
        try:
            backward = vtc(table_n, table_p, cell, vdd, level)
        except FlatCurve:
            return False
        return snm.lobes(forward, backward)[1] > HOLDS

    low, high = 0.0, vdd
    if holds(low) or not holds(high):
        raise SizingError(f"the cell is never written, or never holds, at {corner.name}")
    for _ in range(WRITE_STEPS):
        middle = 0.5 * (low + high)
        if holds(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def bit_line_leakage(corner: kit.Corner, cell: dict, table_n: lut.Table) -> float:
    """Read bit line at the supply, every unselected cell with its read driver on, so the read access
    device sees the whole supply with its gate low."""
    return CELLS_ON_BIT_LINE * current(table_n, cell["read_access"], 0.0, corner.vdd)


def size(targets: Targets, tables: dict) -> dict:
    t = targets
    slow = [corner for corner in kit.design_corners(kit.HITBUF_LIMITS, kit.HITBUF_CONFIG) if corner.process == "ss"]
    cold = kit.corner_by_name("slow_cold", kit.HITBUF_LIMITS, kit.HITBUF_CONFIG)
    pull_up = Fet(t.pull_up_width, t.pull_up_length, 1).as_dict()

    # The narrowest access device that writes the cell at the design trip at slow_cold, with the pull-down
    # at the cell ratio. The core is never read through it, so a ratio of 1 is enough for the hold.
    for width in t.access_widths:
        access = Fet(width, t.access_length, 1).as_dict()
        core = {"access": access, "pull_up": pull_up,
                "pull_down": Fet(t.cell_ratio * width, t.access_length, 1).as_dict()}
        trip = write_trip(cold, core, tables[(cold.name, NFET)], tables[(cold.name, PFET)])
        if trip * 1e3 >= t.write_trip_target_mv:
            break
    else:
        raise SizingError(f"no access device up to {t.access_widths[-1]:g} um writes at {t.write_trip_target_mv:g} mV "
                          f"at slow_cold")

    # The narrowest read stack that gives the design current at both slow corners. Its leakage is a few
    # hundred pA at the most, so the shortest length is taken.
    for width in t.read_widths:
        stack = Fet(width, t.read_length, 1).as_dict()
        cell = {"read_driver": stack, "read_access": stack}
        slowest = min(read_current(corner, cell, tables[(corner.name, NFET)]) for corner in slow)
        if slowest * 1e6 >= t.read_current_target_ua:
            break
    else:
        raise SizingError(f"no read stack up to {t.read_widths[-1]:g} um gives {t.read_current_target_ua:g} uA "
                          f"at the slow corners")
    return {CELL: {**core, "read_driver": stack, "read_access": stack}}


def budget(corner: kit.Corner, cells: dict, targets: Targets, tables: dict, avt: dict) -> dict:
    cell = cells[CELL]
    table_n, table_p = tables[(corner.name, NFET)], tables[(corner.name, PFET)]
    entry = {"corner": corner.name}
    entry.update(hold_margin(corner, cell, tables, avt, targets.sigmas))
    entry["write_trip_mv"] = write_trip(corner, cell, table_n, table_p) * 1e3
    entry["read_ua"] = read_current(corner, cell, table_n) * 1e6
    entry["leakage_na"] = bit_line_leakage(corner, cell, table_n) * 1e9
    entry["pull_up_off_na"] = current(table_p, cell["pull_up"], 0.0, corner.vdd) * 1e9
    return entry


BUDGET_ROWS = [
    ("snm_mv", "Hold SNM without mismatch (mV)", 1),
    ("snm_sigma_mv", "Hold SNM spread from mismatch, sigma (mV)", 1),
    ("snm_low_mv", "Hold SNM at 3 sigma (mV)", 1),
    ("access_snm_mv", "SNM with wwl high and both bit lines at the supply (mV)", 1),
    ("write_trip_mv", "Write trip, wbl level (mV)", 0),
    ("read_ua", "Read current (uA)", 1),
    ("leakage_na", "Read bit line leakage of 8 cells (nA)", 2),
    ("pull_up_off_na", "Pull-up off current (nA)", 2),
]


def budget_table(budgets: list[dict]) -> str:
    return sizing.budget_table(budgets, BUDGET_ROWS)


def check_budget(budgets: list[dict], targets: Targets) -> dict:
    """Worst corner of each estimate, refused where it misses its design target."""
    picks = {
        "snm_low_mv": worst({entry["corner"]: entry["snm_low_mv"] for entry in budgets}, lowest=True),
        "write_trip_mv": worst({entry["corner"]: entry["write_trip_mv"] for entry in budgets}, lowest=True),
        "read_ua": worst({entry["corner"]: entry["read_ua"] for entry in budgets}, lowest=True),
        "leakage_na": worst({entry["corner"]: entry["leakage_na"] for entry in budgets}, lowest=False),
    }
    slow_cold = [entry for entry in budgets if entry["corner"] == "slow_cold"]
    if len(slow_cold) != 1:
        raise SizingError("the budget has no slow_cold corner for the write trip")
    if slow_cold[0]["write_trip_mv"] < targets.write_trip_target_mv:
        raise SizingError(f"write trip {slow_cold[0]['write_trip_mv']:.0f} mV at slow_cold is under the design "
                          f"target of {targets.write_trip_target_mv:g} mV")
    corner, value = picks["snm_low_mv"]
    if value < targets.snm_target_mv:
        raise SizingError(f"hold SNM at {targets.sigmas:g} sigma is {value:.1f} mV at {corner}, under "
                          f"{targets.snm_target_mv:g} mV")
    return picks


def run(targets: Targets | None = None, folder: Path = BUILD) -> dict:
    targets = targets or Targets()
    corners = kit.design_corners(kit.HITBUF_LIMITS, kit.HITBUF_CONFIG)
    tables, _ = sizing.tables(corners)
    cells = size(targets, tables)
    sizing.check_sizes(cells, FET_KINDS)
    avt = mismatch.load()
    budgets = [budget(corner, cells, targets, tables, avt) for corner in corners]
    result = {
        "cell": CELL,
        "generator": "azocol size hitbuf_8t",
        "cells": cells,
        "crossings": [corner.name for corner in kit.CROSSINGS],
        "budget": budgets,
        "worst": check_budget(budgets, targets),
    }
    sizing.write(result, budget_table(budgets), folder)
    return result


def main() -> int:
    result = run()
    print(sizing.summary(result, budget_table(result["budget"])), end="")
    return 0
