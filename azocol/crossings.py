"""col_disc's figures where the specification's ranges cross outside the sign-off corners, on the extracted netlist."""

import math
import statistics
import tomllib
from pathlib import Path

from azocol import benches, column, datasheet, history, kit, ngspice, offset

# the runs that give every figure at one corner, with the column levels that the rows judge
OFFSET_LEVELS = (0.35, 0.65)
DECISION_LEVELS = (0.35, 0.5, 0.6, 0.65)
# the cheapest benches, run over the whole grid of the ranges
CHEAP = ("noise", "power", "wake")
FIGURES = {"offset": ["residual_mv"], "noise": ["vn_in_mv"], "decision": ["errors", "t_decide_ns"],
           "power": ["i_avg_ua", "i_pd_ua"], "wake": ["t_wake_ns"]}
NETLIST = history.NETLIST


class CrossingError(Exception):
    pass


def runs(benches_run=tuple(FIGURES)) -> list[tuple[str, float | None]]:
    """The (bench, vcol) runs of one corner, vcol None where the bench keeps its own level."""
    found = []
    for bench in benches_run:
        if bench == "offset":
            found += [(bench, level) for level in OFFSET_LEVELS]
        elif bench == "decision":
            found += [(bench, level) for level in DECISION_LEVELS]
        elif bench in FIGURES:
            found.append((bench, None))
        else:
            raise CrossingError(f"no bench named {bench!r}")
    return found


def run_one(corner: kit.Corner, bench: str, vcol: float | None, folder: Path, netlist: Path) -> dict:
    """The figures of one bench run at one corner, as the bench prints them."""
    row = {"corner": corner.name, "bench": bench, "vcol": vcol}
    if bench == "offset":
        text = benches.deck("offset", corner, {"vcol": vcol}, None, netlist=netlist, extracted=True)
        return {**row, "residual_mv": offset.measure(text, folder)}
    params = {} if vcol is None else {"vcol": vcol}
    output = ngspice.run(benches.deck(bench, corner, params, None, netlist=netlist, extracted=True), folder, bench)
    # The decision bench's trnoise never repeats, even with a seed, so its decision times move by
    # a few tenths of a ns from run to run
    if bench == "decision":
        return {**row, **column.decision_figures(output)}
    return {**row, **ngspice.printed(output, FIGURES[bench])}


def study(corners: list[kit.Corner], folder: Path, benches_run=tuple(FIGURES), netlist: Path = NETLIST) -> list[dict]:
    netlist = history.copied(netlist, folder)
    jobs = [(corner, bench, vcol) for corner in corners for bench, vcol in runs(benches_run)]

    def one(job):
        corner, bench, vcol = job
        tag = bench if vcol is None else f"{bench}_{vcol:g}"
        return run_one(corner, bench, vcol, Path(folder) / corner.name / tag, netlist)

    return ngspice.run_all(jobs, one)


# Rows of the specification

def spec_rows(limits: Path = kit.LIMITS) -> list[dict]:
    """The rows whose figure a bench prints without mismatch samples, in the order of the limits file."""
    if not Path(limits).is_file():
        raise CrossingError(f"limits file missing: {limits}")
    try:
        spec = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{limits} is not valid TOML: {error}") from error
    rows = []
    for entry in spec:
        bench, _, name = str(entry.get("figure", "")).partition(".")
        if bench not in FIGURES or "samples" in entry:
            continue
        if name not in FIGURES[bench]:
            raise CrossingError(f"row {entry.get('name')!r}: the {bench} bench prints no {name!r}")
        if "min" not in entry and "max" not in entry:
            raise CrossingError(f"row {entry.get('name')!r} has no limit")
        rows.append({"name": entry["name"], "bench": bench, "figure": name, "min": entry.get("min"),
                     "max": entry.get("max"), "levels": entry.get("at", {}).get("vcol"),
                     "stretch": bool(entry.get("stretch", False)), "unit": entry.get("unit", "")})
    if not rows:
        raise CrossingError(f"no row of {limits} is judged from these benches")
    return rows


def margin(value: float | None, low: float | None, high: float | None) -> float:
    """Distance to the nearer limit, negative past it; a missing or non-finite figure is minus infinity."""
    if value is None or not math.isfinite(value):
        return -math.inf
    try:
        return datasheet.margin(value, low, high)
    except datasheet.DatasheetError as error:
        raise CrossingError(str(error)) from error


def worst(results: list[dict], row: dict, corner: str) -> dict:
    """The run of a row at one corner with the least margin, over the row's column levels."""
    picked = [result for result in results if result["corner"] == corner and result["bench"] == row["bench"]]
    if row["levels"] is not None:
        levels = [float(level) for level in row["levels"]]
        picked = [result for result in picked if result["vcol"] is not None and float(result["vcol"]) in levels]
        missing = sorted(set(levels) - {float(result["vcol"]) for result in picked})
        if missing:
            levels_text = ", ".join(f"{level:g}" for level in missing)
            raise CrossingError(f"{row['name']} at {corner}: no run at vcol {levels_text} V")
    if not picked:
        raise CrossingError(f"{row['name']} at {corner}: no run of the {row['bench']} bench")
    for result in picked:
        if row["figure"] not in result:
            raise CrossingError(f"{row['name']} at {corner}: a run without {row['figure']}")
    return min(picked, key=lambda result: margin(result[row["figure"]], row["min"], row["max"]))


def judged(results: list[dict], rows: list[dict]) -> list[dict]:
    """Every row at every corner of the results: the worst figure, where it lies and whether it is met."""
    corners = list(dict.fromkeys(result["corner"] for result in results))
    found = []
    for row in rows:
        for corner in corners:
            if not any(result["corner"] == corner and result["bench"] == row["bench"] for result in results):
                continue
            pick = worst(results, row, corner)
            value = pick[row["figure"]]
            found.append({"row": row["name"], "corner": corner, "value": value, "vcol": pick["vcol"],
                          "met": margin(value, row["min"], row["max"]) >= 0, "stretch": row["stretch"]})
    return found


def limit_text(row: dict) -> str:
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at most {row['max']:g}" if row["max"] is not None else f"at least {row['min']:g}"


def study_table(results: list[dict], rows: list[dict]) -> str:
    """A line per row with its worst figure at each corner, then every miss."""
    marks = judged(results, rows)
    corners = list(dict.fromkeys(mark["corner"] for mark in marks))
    lines = ["| Row | Limit | " + " | ".join(corners) + " |", "| --- | --- |" + " --- |" * len(corners)]
    for row in rows:
        by_corner = {mark["corner"]: mark for mark in marks if mark["row"] == row["name"]}
        if not by_corner:
            continue
        cells = []
        for corner in corners:
            mark = by_corner.get(corner)
            if mark is None:
                cells.append("")
                continue
            value = "no figure" if mark["value"] is None else f"{mark['value']:.5g}"
            at = f" at {mark['vcol']:g} V" if row["levels"] is not None else ""
            cells.append(value + at + ("" if mark["met"] else " (missed)"))
        kind = " (stretch)" if row["stretch"] else ""
        lines.append(f"| {row['name']}{kind} | {limit_text(row)} {row['unit']} | " + " | ".join(cells) + " |")
    missed = [mark for mark in marks if not mark["met"]]
    lines.append("")
    lines += [f"missed: {mark['row']}{' (stretch)' if mark['stretch'] else ''} at {mark['corner']}"
              for mark in missed] or ["every row met at every point"]
    return "\n".join(lines) + "\n"


def runs_table(results: list[dict]) -> str:
    """Every run with the figures its bench printed."""
    lines = ["| Corner | Bench | vcol (V) | Figures |", "| --- | --- | --- | --- |"]
    for result in results:
        figures = ", ".join("no edge" if result.get(name, "absent") is None else f"{name} {result[name]:.5g}"
                            for name in FIGURES[result["bench"]] if name in result)
        level = "" if result["vcol"] is None else f"{result['vcol']:g}"
        lines.append(f"| {result['corner']} | {result['bench']} | {level} | {figures} |")
    return "\n".join(lines) + "\n"


# Mismatch at the sign-off corners

def samples(corner_names: list[str], count: int, folder: Path, vcol: float = 0.5,
            netlist: Path = NETLIST) -> list[dict]:
    """The offset of mismatch samples 1 to count at each corner, drawn by ngspice, not signoff's draws."""
    netlist = history.copied(netlist, folder)
    jobs = [(name, seed) for name in corner_names for seed in range(1, count + 1)]

    def one(job):
        name, seed = job
        residual = offset.run(name, seed, vcol, Path(folder) / name / f"seed{seed}", extracted=True, netlist=netlist)
        return {"corner": name, "seed": seed, "residual_mv": residual}

    return ngspice.run_all(jobs, one)


def spread(rows: list[dict], corner: str) -> dict:
    values = [float(row["residual_mv"]) for row in rows if row["corner"] == corner]
    if len(values) < 2:
        raise CrossingError(f"{corner}: {len(values)} samples, a sigma needs two or more")
    if not all(math.isfinite(value) for value in values):
        raise CrossingError(f"{corner}: a sample offset that is not finite")
    return {"corner": corner, "count": len(values), "mean_mv": statistics.fmean(values),
            "sigma_mv": statistics.stdev(values), "largest_mv": max(values, key=abs)}


def samples_table(rows: list[dict]) -> str:
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    lines = ["| Corner | Samples | Mean (mV) | Sigma (mV) | Largest (mV) |", "| --- | --- | --- | --- | --- |"]
    for corner in corners:
        found = spread(rows, corner)
        lines.append(f"| {corner} | {found['count']} | {found['mean_mv']:+.3f} | {found['sigma_mv']:.3f} "
                     f"| {found['largest_mv']:+.3f} |")
    return "\n".join(lines) + "\n"
