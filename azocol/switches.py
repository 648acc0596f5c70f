"""On-resistance of the discriminator's reference and reset switches over the levels they pass."""

import math
from pathlib import Path

import numpy as np

from azocol import kit, loop, lut, ngspice

DEVICE = "nfet_01v8_lvt"
LEVELS = np.round(np.arange(0.200, 0.4001, 0.025), 3)
PROBE_V = 1e-3
SWITCHES = ("ref_switch", "reset_switch")


class SwitchError(Exception):
    pass


def fingers(switch: dict) -> tuple[int, float, float]:
    count = switch.get("nf")
    if not isinstance(count, int) or count < 1:
        raise SwitchError(f"switch finger count {count!r} is not a whole number")
    finger = round(switch["w"] / count, 4)
    if finger <= 0 or switch["l"] <= 0:
        raise SwitchError(f"switch size {switch} is not positive")
    return count, finger, switch["l"]


def deck(corner: kit.Corner, switch: dict) -> str:
    fingers(switch)
    lines = [f"* switch on-resistance at {corner.name}", kit.model_lines(corner).rstrip("\n"),
             f"vgate g 0 {corner.vdd:g}", "vlevel s 0 0.3", f"vprobe d s {PROBE_V:g}",
             *loop.switch_fingers("switch", "d", "s", switch, gate="g")]
    lines += [".control", "set width=200",
              f"dc vlevel {LEVELS[0]:g} {LEVELS[-1]:g} {LEVELS[1] - LEVELS[0]:g}",
              "print i(vprobe)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output: str) -> np.ndarray:
    """Probe currents at each level; a table of another length or a garbled row raises."""
    try:
        rows = ngspice.table(output, ["v-sweep", "i(vprobe)"])
    except ngspice.SimulationError as error:
        raise SwitchError(str(error)) from error
    if len(rows) != len(LEVELS):
        raise SwitchError(f"expected {len(LEVELS)} levels, read {len(rows)}")
    for (level, _), expected in zip(rows, LEVELS):
        if not math.isclose(level, expected, abs_tol=1e-6):
            raise SwitchError(f"level {level:g} V where {expected:g} V was expected")
    currents = np.abs(np.array([current for _, current in rows]))
    if np.any(currents == 0):
        raise SwitchError("a probe current is zero")
    return currents


def from_table(table: lut.Table, corner: kit.Corner, switch: dict) -> np.ndarray:
    """On-resistance from the lookup table, gds at VDS = 0 with the source at the level."""
    count, finger, length = fingers(switch)
    return np.array([1.0 / (table.at(length, corner.vdd - level, 0.0, level, finger)["gds"][0] * finger * count)
                     for level in LEVELS])


def study(result: dict, folder: Path, corner_name: str = "slow_cold") -> list[dict]:
    corner = kit.corner_by_name(corner_name)
    table = lut.load(DEVICE, corner)
    rows = []
    for name in SWITCHES:
        switch = result["cells"]["col_disc"][name]
        output = ngspice.run(deck(corner, switch), Path(folder) / name, "switch")
        simulated = PROBE_V / parse(output)
        looked_up = from_table(table, corner, switch)
        for level, ohms, table_ohms in zip(LEVELS, simulated, looked_up):
            rows.append({"switch": name, "corner": corner.name, "level_v": float(level), "kohm": ohms / 1e3,
                         "table_kohm": table_ohms / 1e3})
    return rows


def study_table(rows: list[dict]) -> str:
    lines = ["| Switch | Corner | Level (V) | On-resistance (kOhm) | From the table (kOhm) |",
             "| --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row['switch']} | {row['corner']} | {row['level_v']:.3f} | {row['kohm']:.2f} | "
                     f"{row['table_kohm']:.2f} |")
    return "\n".join(lines) + "\n"
