"""Processor time per simulated nanosecond of the extracted cells, against their devices and capacitors."""

import re
from pathlib import Path

from azocol import benches, kit, ngspice

CELLS = ["col_disc_ctl", "col_disc_out", "col_disc"]
# (reltol, largest step in ns): the settings before, those of the benches now, and a looser pair for logic
SETTINGS = [(1e-5, 0.1), (1e-4, 0.5), (1e-3, 1.0)]
STOP_NS = 1400
CORNER = "tt"

# row phases from 120 ns as in the benches, pd released at 20 ns
PHASES = """vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vrd rd 0 pulse(0 {vdd} 120n 0.5n 0.5n 59.5n 160n)
vcalib calib 0 pulse(0 {vdd} 185n 0.5n 0.5n 89.5n 160n)
vlatch latch 0 pulse(0 {vdd} 260n 0.5n 0.5n 14.5n 160n)
"""

# Each cell alone, driven at its ports. The output stage gets latch nodes that split one way in
# one row and the other way in the next, and the strobe that the phase logic would give it.
STIMULUS = {
    "col_disc_ctl": PHASES + "xcell vdd 0 rd calib latch pd az s1 s2 cmr lat lat_b pdb col_disc_ctl\n",
    "col_disc_out": """vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vpdb pdb 0 pwl(0 0 20n 0 20.5n {vdd})
vlat lat 0 pulse(0 {vdd} 260n 0.5n 0.5n 14.5n 160n)
vl1 l1 0 pulse(0.25 0.8 260n 2n 2n 13n 320n)
vl2 l2 0 pulse(0.25 0.8 420n 2n 2n 13n 320n)
xcell vdd 0 l1 l2 lat pd pdb out col_disc_out
""",
}


class CostError(Exception):
    pass


def count(netlist: str, cell: str) -> dict:
    """Devices (kit subcircuit calls) and parasitic capacitors inside the cell's .subckt."""
    lines = netlist.splitlines()
    starts = [number for number, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)]
    if len(starts) != 1:
        raise CostError(f"expected one .subckt {cell}, found {len(starts)}")
    devices = capacitors = 0
    for line in lines[starts[0] + 1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".ends":
            return {"devices": devices, "capacitors": capacitors}
        if word.startswith("x"):
            devices += 1
        elif word.startswith("c"):
            capacitors += 1
    raise CostError(f".subckt {cell} has no .ends")


def extracted(cell: str) -> Path:
    netlist = benches.EXTRACTED.parent / f"{cell}.spice"
    if not netlist.is_file():
        raise CostError(f"missing: {netlist}")
    return netlist


def deck(cell: str, reltol: float, step_ns: float) -> str:
    corner = kit.corner_by_name(CORNER)
    netlist = extracted(cell)
    if cell == "col_disc":
        # the whole block runs the power bench's rows
        text = benches.deck("power", corner, extracted=True)
        old = "tran 0.1n 1400n 0 0.5n"
        if text.count(old) != 1:
            raise CostError(f"the power bench has no line {old!r}")
        text = text.replace(old, f"tran 0.1n {STOP_NS}n 0 {step_ns:g}n\nrusage everything")
        return text.replace(".control", f".options reltol={reltol:g}\n.control", 1)
    return "\n".join([
        f"* {cell} alone, transient cost", kit.model_lines(corner).rstrip(), f".include {netlist}",
        f".param vdd={corner.vdd:g}", "vdd vdd 0 {vdd}", STIMULUS[cell].rstrip(), f".options reltol={reltol:g}",
        ".control", f"tran 0.1n {STOP_NS}n 0 {step_ns:g}n", "rusage everything", ".endc", ".end"]) + "\n"


def seconds(output: str) -> float:
    """The transient analysis time that rusage prints."""
    found = [line for line in output.splitlines() if line.strip().startswith("Transient analysis time")]
    if len(found) != 1:
        raise CostError(f"expected one transient analysis time in the output, found {len(found)}")
    try:
        return float(found[0].split("=")[1])
    except (IndexError, ValueError) as error:
        raise CostError(f"garbled line: {found[0].strip()!r}") from error


def study(folder: Path) -> list[dict]:
    jobs = [(cell, reltol, step) for cell in CELLS for reltol, step in SETTINGS]

    def one(job):
        cell, reltol, step = job
        output = ngspice.run(deck(cell, reltol, step), Path(folder) / f"{cell}_{reltol:g}_{step:g}", cell)
        return {"cell": cell, "reltol": reltol, "step_ns": step, **count(extracted(cell).read_text(), cell),
                "ms_per_ns": 1e3 * seconds(output) / STOP_NS}

    return ngspice.run_all(jobs, one)


def study_table(rows: list[dict]) -> str:
    lines = ["| Cell | Devices | Parasitic capacitors | reltol | Largest step (ns) | Processor time per simulated ns (ms) |",
             "| --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['devices']} | {row['capacitors']} | {row['reltol']:g} "
                     f"| {row['step_ns']:g} | {row['ms_per_ns']:.2f} |")
    return "\n".join(lines) + "\n"
