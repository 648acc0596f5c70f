"""Batch ngspice runs, one thread each, in their own folders."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ERRORS = ("error", "could not find a valid modelname", "simulation interrupted", "doanalyses: ", "timestep too small")
# A printed figure such as "errors = 0" is not an error message
FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$")


class SimulationError(Exception):
    pass


def workers() -> int:
    return int(os.environ.get("AZOCOL_JOBS", os.cpu_count() or 1))


def run(deck: str, folder: Path, name: str = "run") -> str:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # A .spiceinit in the run folder keeps ngspice to one thread whatever the deck says
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}")
    for line in output.splitlines():
        lowered = line.lower()
        if FIGURE.match(line):
            continue
        if any(word in lowered for word in ERRORS) and "warning" not in lowered:
            raise SimulationError(f"{path}: {line.strip()}")
    return output


def printed(output: str, names) -> dict:
    """Values of print lines 'name = value' for the given names; a missing or garbled one raises."""
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition("=")
        if value and name.strip() in names:
            try:
                values[name.strip()] = float(value)
            except ValueError as error:
                raise SimulationError(f"ngspice printed {line.strip()!r}, which is not a number") from error
    missing = set(names) - set(values)
    if missing:
        raise SimulationError(f"ngspice printed no {sorted(missing)}")
    return values


def table(output: str, columns: list[str]) -> list[list[float]]:
    """Rows of a table that a print command wrote, without the index; anything short of a clean table raises."""
    lines = output.splitlines()
    header = ["Index", *columns]
    starts = [number for number, line in enumerate(lines) if line.split() == header]
    if len(starts) != 1:
        raise SimulationError(f"expected one table of {' '.join(columns)} in the ngspice output, found {len(starts)}")
    rows = []
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        if not fields or set(line.strip()) == {"-"}:
            continue
        if not fields[0].isdigit():
            break
        if len(fields) != len(header) or int(fields[0]) != len(rows):
            raise SimulationError(f"garbled table row: {line.strip()!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise SimulationError(f"garbled table row: {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"value that is not finite in row: {line.strip()!r}")
        rows.append(values)
    return rows


def run_all(jobs: list, function) -> list:
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        return list(pool.map(function, jobs))
