"""Residual offset of col_disc from the offset bench's step log, and runs of that bench outside signoff."""

import math
from pathlib import Path

from azocol import benches, kit, ngspice

WINDOW_MV = 100.0
RESOLUTION_MV = 0.1
# Rounding slack on the width, far below the 1 uV grid of the search steps
SLACK_MV = 1e-9


class OffsetError(Exception):
    pass


def steps(output: str) -> list[tuple[float, int]]:
    """The (input step in mV, decision) pairs of every offset_step line, in the order printed."""
    found = []
    for line in output.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "offset_undecided":
            raise OffsetError(f"the bench saw an undecided output: {line.strip()!r}")
        if fields[0] != "offset_step":
            continue
        if len(fields) != 3 or fields[2] not in ("0", "1"):
            raise OffsetError(f"garbled step line: {line.strip()!r}")
        try:
            step_mv = float(fields[1])
        except ValueError as error:
            raise OffsetError(f"garbled step line: {line.strip()!r}") from error
        if not math.isfinite(step_mv):
            raise OffsetError(f"step that is not finite: {line.strip()!r}")
        found.append((step_mv, int(fields[2])))
    if not found:
        raise OffsetError("the log holds no offset_step line")
    return found


def flip_point(found: list[tuple[float, int]], resolution: float = RESOLUTION_MV) -> float:
    """Middle of the window between the greatest miss and the least hit, in mV.

    The search window ends at plus and minus WINDOW_MV, which count as a miss and a hit that were
    never simulated. A window that still touches either end is unbracketed and gives no figure.
    """
    if not found:
        raise OffsetError("no step to judge")
    misses = [step for step, decision in found if decision == 0]
    hits = [step for step, decision in found if decision == 1]
    low = max(misses, default=-WINDOW_MV)
    high = min(hits, default=WINDOW_MV)
    if misses and hits and low >= high:
        raise OffsetError(f"not monotonic: a miss at {low:g} mV and a hit at {high:g} mV")
    if low <= -WINDOW_MV or high >= WINDOW_MV:
        raise OffsetError(f"the flip is not bracketed inside plus and minus {WINDOW_MV:g} mV "
                          f"(window {low:g} to {high:g} mV)")
    if high - low > resolution + SLACK_MV:
        raise OffsetError(f"the window {low:g} to {high:g} mV is wider than {resolution:g} mV")
    return (low + high) / 2


def read(output: str, resolution: float = RESOLUTION_MV) -> float:
    return flip_point(steps(output), resolution)


def run(corner_name: str, seed: int | None, vcol: float, folder: Path, first: tuple[float, float] | None = None,
        extracted: bool = False, netlist: Path | None = None, resolution: float = RESOLUTION_MV) -> float:
    """Residual offset in mV from one run of the offset bench, recomputed from its step log.

    first is the column line's level during the first row's rd and during its calib in V, in place of
    the deck's own first row. A resolution other than the deck's narrows or widens its final bracket.
    """
    corner = kit.corner_by_name(corner_name)
    params = {"vcol": vcol}
    if first is not None:
        params.update(first_rd=first[0], first_calib=first[1])
    text = benches.deck("offset", corner, params, seed, netlist=netlist, extracted=extracted)
    if resolution != RESOLUTION_MV:
        line = f"let resolution = {RESOLUTION_MV:g}"
        if text.count(line) != 1:
            raise OffsetError(f"the offset bench holds {text.count(line)} lines {line!r}, not one")
        text = text.replace(line, f"let resolution = {resolution:g}")
    return measure(text, folder, resolution)


def measure(text: str, folder: Path, resolution: float = RESOLUTION_MV) -> float:
    """Residual offset in mV from one run of an offset deck, its printed figure checked against its step log."""
    output = ngspice.run(text, Path(folder), "offset")
    residual = read(output, resolution)
    printed = ngspice.printed(output, ["residual_mv"])["residual_mv"]
    if abs(printed - residual) > 1e-6:
        raise OffsetError(f"the bench printed {printed:g} mV, its step log gives {residual:g} mV")
    return residual


def study(corner_names: list[str], seed: int | None, folder: Path, levels=(0.35, 0.5, 0.65),
          extracted: bool = False) -> list[dict]:
    jobs = [(name, level) for name in corner_names for level in levels]

    def one(job):
        name, level = job
        return {"corner": name, "vcol": level, "seed": seed,
                "residual_mv": run(name, seed, level, Path(folder) / f"{name}_{level:g}", extracted=extracted)}

    return ngspice.run_all(jobs, one)


def study_table(rows: list[dict]) -> str:
    lines = ["| Corner | vcol (V) | Sample | Residual offset (mV) |", "| --- | --- | --- | --- |"]
    for row in rows:
        sample = "nominal" if row["seed"] is None else f"seed {row['seed']}"
        lines.append(f"| {row['corner']} | {row['vcol']:g} | {sample} | {row['residual_mv']:.3f} |")
    return "\n".join(lines) + "\n"
