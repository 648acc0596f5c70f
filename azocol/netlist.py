"""Netlists of a block's cells along the committed path."""

import subprocess
import tomllib
from pathlib import Path

from azocol import kit, plain

SETTINGS = kit.ROOT / "azocol.toml"
BLOCKS = {"col_disc": ["col_disc_amp", "col_disc_cin", "col_disc_ctl", "col_disc_out", "col_disc", "col_disc_x3",
                        "col_disc_x3m"],
          "hitbuf_8t": ["hitbuf_8t", "hitbuf_8t_x3"]}
SIZING = kit.ROOT / "build" / "sizing" / "col_disc.json"
OUT = kit.ROOT / "build" / "netlist"
HDL21_PYTHON = kit.ROOT / ".venv-hdl21" / "bin" / "python"


def netlist_path(settings: Path = SETTINGS) -> str:
    if not settings.is_file():
        raise kit.KitError(f"no settings file {settings}")
    try:
        with open(settings, "rb") as handle:
            path = tomllib.load(handle).get("netlist", {}).get("path")
    except tomllib.TOMLDecodeError as error:
        raise kit.KitError(f"{settings} is not valid TOML: {error}") from error
    if path not in ("hdl21", "plain"):
        raise kit.KitError(f"{settings}: netlist path must be hdl21 or plain, not {path!r}")
    return path


def check_hdl21(python: Path = HDL21_PYTHON) -> None:
    if not python.is_file():
        raise kit.KitError(f"the committed netlist path is hdl21, but {python} is missing; "
                           "build .venv-hdl21 as the README says, the build never falls back by itself")
    probe = subprocess.run([str(python), "-c", "import hdl21, sky130_hdl21"], capture_output=True, text=True)
    if probe.returncode != 0:
        raise kit.KitError(f"the committed netlist path is hdl21, but {python} cannot import it: "
                           f"{probe.stderr.strip().splitlines()[-1] if probe.stderr.strip() else 'no message'}")


def write(cell: str, sizing: Path = SIZING, out: Path = OUT, python: Path = HDL21_PYTHON,
          settings: Path = SETTINGS) -> Path:
    if netlist_path(settings) == "plain":
        return plain.write(cell, out / f"{cell}.spice", sizing)
    check_hdl21(python)
    if not sizing.is_file():
        raise kit.KitError(f"no sizing result {sizing}; run azocol size with its block")
    target = out / f"{cell}.spice"
    result = subprocess.run([str(python), "netlist.py", cell, str(sizing), str(target)],
                            cwd=kit.ROOT / "generators", capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise kit.KitError(f"generator for {cell} failed: {result.stderr.strip() or result.stdout.strip()}")
    return target


def main(name: str) -> int:
    cells = BLOCKS.get(name, [name])
    block = next((block_name for block_name, block in BLOCKS.items() if name in block or name == block_name), None)
    if block is None:
        raise kit.KitError(f"no generator for {name!r}")
    sizing = SIZING.parent / f"{block}.json"
    for cell in cells:
        print(f"wrote {write(cell, sizing).relative_to(kit.ROOT)}")
    return 0
