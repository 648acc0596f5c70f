"""The bitcell's benches outside signoff: the crossings, the whole grid of the ranges and mismatch samples
at every sign-off corner, on the extracted netlist of make extract."""

import statistics
from pathlib import Path

from azocol import benches, history, kit, ngspice
from azocol.hitbuf import snm

NETLIST = kit.ROOT / "build" / "extracted" / "hitbuf_8t.spice"
BLOCK = (kit.HITBUF_LIMITS, kit.HITBUF_CONFIG)
FIGURES = {"hold": "snm_mv", "read": "iread_ua", "write": "trip_mv"}
LIMITS = {"hold": 150.0, "read": 20.0, "write": 300.0}


class StudyError(Exception):
    pass


def run_one(corner: kit.Corner, bench: str, folder: Path, netlist: Path, seed: int | None = None) -> float:
    output = ngspice.run(benches.deck(bench, corner, seed=seed, netlist=netlist, extracted=True, block="hitbuf"),
                         folder, bench)
    if bench == "hold":
        return snm.snm(snm.read_sweep(folder / "hold_forward.txt", "forward"),
                       snm.read_sweep(folder / "hold_backward.txt", "backward")) * 1e3
    return ngspice.printed(output, [FIGURES[bench]])[FIGURES[bench]]


def points(corners: list[kit.Corner], folder: Path, netlist: Path = NETLIST) -> list[dict]:
    """Every bench once at each corner, without mismatch."""
    netlist = history.copied(netlist, folder, "hitbuf_8t.spice")
    jobs = [(corner, bench) for corner in corners for bench in FIGURES]

    def one(job):
        corner, bench = job
        return {"corner": corner.name, "bench": bench,
                "value": run_one(corner, bench, folder / corner.name / bench, netlist)}

    return ngspice.run_all(jobs, one)


def samples(corners: list[kit.Corner], count: int, folder: Path, netlist: Path = NETLIST,
            benches_run=("hold", "write")) -> list[dict]:
    """Mismatch samples drawn with seeds 1 to count, which are not signoff's samples of those numbers."""
    if count < 2:
        raise StudyError("a spread needs at least two samples")
    netlist = history.copied(netlist, folder, "hitbuf_8t.spice")
    jobs = [(corner, bench, seed) for corner in corners for bench in benches_run for seed in range(1, count + 1)]

    def one(job):
        corner, bench, seed = job
        value = run_one(corner, bench, folder / corner.name / f"{bench}_{seed}", netlist, seed)
        return {"corner": corner.name, "bench": bench, "seed": seed, "value": value}

    return ngspice.run_all(jobs, one)


def points_table(rows: list[dict]) -> str:
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    lines = ["| Point | Hold SNM (mV) | Read current (uA) | Write trip (mV) |", "| --- | --- | --- | --- |"]
    for name in corners:
        values = {row["bench"]: row["value"] for row in rows if row["corner"] == name}
        lines.append(f"| {name} | {values['hold']:.1f} | {values['read']:.2f} | {values['write']:.1f} |")
    misses = [f"{row['bench']} at {row['corner']}: {row['value']:.2f}" for row in rows
              if row["value"] < LIMITS[row["bench"]]]
    lines.append("")
    lines.append("Under its row's limit: " + (", ".join(misses) if misses else "none") + ".")
    return "\n".join(lines) + "\n"


def samples_table(rows: list[dict]) -> str:
    lines = ["| Corner | Bench | Samples | Least | Mean | Sigma | Under the limit |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    groups = list(dict.fromkeys((row["corner"], row["bench"]) for row in rows))
    for name, bench in groups:
        values = [row["value"] for row in rows if (row["corner"], row["bench"]) == (name, bench)]
        under = sum(value < LIMITS[bench] for value in values)
        lines.append(f"| {name} | {bench} | {len(values)} | {min(values):.1f} | {statistics.mean(values):.1f} "
                     f"| {statistics.stdev(values):.1f} | {under} |")
    return "\n".join(lines) + "\n"


def run(folder: Path, grid: bool = False, count: int = 0) -> str:
    if count:
        corners = kit.signoff_corners(*BLOCK)
        return samples_table(samples(corners, count, folder / "samples"))
    if grid:
        return points_table(points(kit.grid(), folder / "grid"))
    return points_table(points(kit.signoff_corners(*BLOCK) + kit.CROSSINGS, folder / "points"))
