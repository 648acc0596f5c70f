"""Batch ngspice runs, one thread each, in their own folders."""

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


def run_all(jobs: list, function) -> list:
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        return list(pool.map(function, jobs))
