"""Time table of a signoff run: runs, transient analyses and run time per bench, read from its run folders."""

import json
from dataclasses import dataclass
from pathlib import Path

from azocol import kit

RUN_FOLDER = kit.ROOT / "build" / "signoff" / "col_disc"
# ngspice prints the first of these once per transient analysis, and the second when a batch run ends
TRANSIENT = "Initial Transient Solution"
FINISHED = "Note: Simulation executed from .control section"


class TimeTableError(Exception):
    pass


@dataclass
class Run:
    bench: str
    transients: int
    seconds: float


def read_run(folder: Path, bench: str) -> Run:
    """One run folder of signoff: its deck, the command line written at the start and the log."""
    command = folder / "run.log.cmd"
    log = folder / "run.log"
    for needed in (folder / "run.sp", command, log):
        if not needed.is_file():
            raise TimeTableError(f"missing: {needed}")
    text = log.read_text(errors="replace")
    if FINISHED not in text:
        raise TimeTableError(f"{log} does not end as a finished ngspice run")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimeTableError(f"{log} is older than its command line")
    return Run(bench, text.count(TRANSIENT), seconds)


def read_group(folder: Path) -> list[Run]:
    """Every run under FOLDER/BENCH/RUN, as signoff's spec step leaves them."""
    if not folder.is_dir():
        raise TimeTableError(f"missing: {folder}")
    runs = []
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            runs.append(read_run(run, bench.name))
    if not runs:
        raise TimeTableError(f"no run folder under {folder}")
    return runs


def check_seconds(report: Path) -> dict[str, float]:
    """Seconds of each check that report.json gives."""
    if not report.is_file():
        raise TimeTableError(f"missing: {report}")
    try:
        checks = json.loads(report.read_text())["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise TimeTableError(f"{report} is not a signoff report with the seconds of each check") from error


def table(runs: list[Run], title: str) -> str:
    lines = [f"| {title} | Runs | Transients | Run time (s) | Per run (s) | Per transient (s) |",
             "| --- | --- | --- | --- | --- | --- |"]
    benches = sorted({run.bench for run in runs})
    for bench in benches + ["all"]:
        chosen = [run for run in runs if bench in ("all", run.bench)]
        transients = sum(run.transients for run in chosen)
        seconds = sum(run.seconds for run in chosen)
        per_transient = f"{seconds / transients:.1f}" if transients else "-"
        lines.append(f"| {bench} | {len(chosen)} | {transients} | {seconds:.0f} | {seconds / len(chosen):.1f} "
                     f"| {per_transient} |")
    return "\n".join(lines) + "\n"


def build_seconds(fault: Path) -> float:
    """Time of a planted fault's rebuild, from its command line to the end of its log."""
    command, log = fault / "build.log.cmd", fault / "build.log"
    for needed in (command, log):
        if not needed.is_file():
            raise TimeTableError(f"missing: {needed}")
    return log.stat().st_mtime - command.stat().st_mtime


def report(folder: Path = RUN_FOLDER) -> str:
    """The spec step's table, each planted fault's rebuild and runs or check, and the checks' seconds."""
    parts = [table(read_group(folder / "spec"), "Bench")]
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            heading = f"Fault {fault.name}: rebuild {build_seconds(fault):.0f} s"
            if (fault / "run" / "spec").is_dir():
                parts.append(heading + "\n\n" + table(read_group(fault / "run" / "spec"), f"Fault {fault.name}"))
            else:
                # A layout fault runs one check on the drawn cells and no bench
                seconds = check_seconds(fault / "run" / "report.json")
                parts.append(heading + ", " + ", ".join(f"{name} {value:.0f} s" for name, value in seconds.items())
                             + "\n")
    seconds = check_seconds(folder / "report.json")
    parts.append("| Check | Time (s) |\n| --- | --- |\n"
                 + "".join(f"| {name} | {value:.0f} |\n" for name, value in seconds.items()))
    return "\n".join(parts)
