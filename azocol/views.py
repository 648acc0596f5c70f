"""A block's views: the LEF outline against the column it must fill, the pins of the xschem symbol and
of the netlists, and the rows of the behavioural comparison."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

METALS = ("met1", "met2", "met3", "met4", "met5")
TOLERANCE_UM = 1e-3


class ViewError(Exception):
    pass


@dataclass
class Outline:
    width: float
    height: float
    pins: dict[str, list[tuple[str, float, float, float, float]]] = field(default_factory=dict)


def read_lef(path: Path, macro: str) -> Outline:
    """SIZE and the pin rectangles of one macro of a LEF file."""
    if not Path(path).is_file():
        raise ViewError(f"LEF view missing: {path}")
    size = None
    pins: dict[str, list] = {}
    inside = pin = layer = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.replace(";", " ").split()
        if not fields:
            continue
        key = fields[0]
        if key == "MACRO":
            inside = fields[1] == macro if len(fields) > 1 else False
            continue
        if not inside:
            continue
        try:
            if key == "SIZE":
                if len(fields) != 4 or fields[2] != "BY":
                    raise ValueError
                size = (float(fields[1]), float(fields[3]))
            elif key == "PIN":
                pin = fields[1]
                pins.setdefault(pin, [])
            elif key == "LAYER":
                layer = fields[1]
            elif key == "RECT" and pin is not None:
                if len(fields) != 5:
                    raise ValueError
                box = tuple(float(value) for value in fields[1:])
                if not all(math.isfinite(value) for value in box):
                    raise ValueError
                pins[pin].append((layer, *box))
            elif key == "END" and len(fields) > 1 and fields[1] == pin:
                pin = None
            elif key == "END" and len(fields) > 1 and fields[1] == macro:
                inside = False
        except (ValueError, IndexError) as error:
            raise ViewError(f"{path}:{number}: garbled line {line.strip()!r}") from error
    if size is None:
        raise ViewError(f"{path} has no SIZE for macro {macro}")
    return Outline(size[0], size[1], pins)


def edge_metal(outline: Outline, pin: str, side: str) -> bool:
    """Whether the pin has metal on the top or bottom edge of the outline."""
    for layer, x1, y1, x2, y2 in outline.pins.get(pin, []):
        if layer not in METALS:
            continue
        if side == "top" and abs(y2 - outline.height) < TOLERANCE_UM:
            return True
        if side == "bottom" and abs(y1) < TOLERANCE_UM:
            return True
    return False


def column_faults(outline: Outline, ports: list[str], pitch: float, top: list[str], bottom: list[str]) -> list[str]:
    """Faults of a column block: its width against the pitch, its pins against the ports, and the
    pins that must leave by the top and the bottom edge."""
    faults = []
    if abs(outline.width - pitch) > TOLERANCE_UM:
        faults.append(f"width {outline.width:g} um, the column pitch is {pitch:g} um")
    missing = sorted(set(ports) - set(outline.pins))
    extra = sorted(set(outline.pins) - set(ports))
    if missing:
        faults.append(f"no pin for {', '.join(missing)}")
    if extra:
        faults.append(f"pins that are not ports: {', '.join(extra)}")
    for side, names in (("top", top), ("bottom", bottom)):
        for name in names:
            if not edge_metal(outline, name, side):
                faults.append(f"{name} has no metal on the {side} edge")
    return faults


# Symbol and netlist pins

DIRECTIONS = ("in", "out", "inout")
NET = re.compile(r"^[A-Za-z_][\w\[\]:.#]*$")
PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$")
ATTRIBUTE = re.compile(r'(\w+)=("[^"]*"|\S+)')


def _text(path: Path, what: str) -> str:
    if not Path(path).is_file():
        raise ViewError(f"{what} missing: {path}")
    return Path(path).read_text()


def _logical_lines(text: str):
    """SPICE lines with their + continuations joined, each with the number of its first line."""
    current, start = None, 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if current is None:
                raise ViewError(f"line {number}: continuation with nothing to continue")
            current += " " + line[1:]
            continue
        if current is not None:
            yield start, current
        current, start = line, number
    if current is not None:
        yield start, current


def _names(fields: list[str], where: str) -> list[str]:
    if not fields:
        raise ViewError(f"{where}: no pins")
    for name in fields:
        if not NET.match(name):
            raise ViewError(f"{where}: garbled pin {name!r}")
    return fields


def symbol_pins(path: Path) -> list[tuple[str, str]]:
    """Pins of an xschem symbol and their directions, in the order of the file."""
    text = _text(path, "symbol")
    if not text.startswith("v {xschem version="):
        raise ViewError(f"{path} is not an xschem file")
    pins = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("B 5 "):
            continue
        match = PIN_BOX.match(line)
        try:
            if not match:
                raise ValueError
            box = [float(value) for value in match.groups()[:4]]
            if not all(math.isfinite(value) for value in box):
                raise ValueError
        except ValueError as error:
            raise ViewError(f"{path}:{number}: garbled pin {line.strip()!r}") from error
        attributes = dict(ATTRIBUTE.findall(match[5]))
        name, direction = attributes.get("name", ""), attributes.get("dir", "")
        if not NET.match(name) or direction not in DIRECTIONS:
            raise ViewError(f"{path}:{number}: pin without a name or a direction in, out or inout")
        if name in (pin for pin, _ in pins):
            raise ViewError(f"{path}:{number}: pin {name} twice")
        pins.append((name, direction))
    if not pins:
        raise ViewError(f"{path} has no pins")
    return pins


def subckt_pins(path: Path, cell: str) -> list[str]:
    """Pins of the .subckt line of one cell, continuations included."""
    text = _text(path, "netlist")
    found = []
    for number, line in _logical_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            pins = list(fields[2:])
            while pins and (pins[-1].lower() == "params:" or re.match(r"^\w+=\S+$", pins[-1])):
                pins.pop()
            found.append(_names(pins, f"{path}:{number}"))
            if len(set(pins)) != len(pins):
                raise ViewError(f"{path}:{number}: a pin of {cell} twice")
    if len(found) != 1:
        raise ViewError(f"{path} defines {cell} {len(found)} times, expected once")
    return found[0]


def instance_pins(path: Path, instance: str, cell: str) -> list[str]:
    """Nets of one instance line of a SPICE netlist, which must end with its cell."""
    text = _text(path, "netlist")
    found = [(number, line.split()) for number, line in _logical_lines(text)
             if line.split() and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise ViewError(f"{path} has {len(found)} lines of instance {instance}, expected one")
    number, fields = found[0]
    if fields[-1] != cell:
        raise ViewError(f"{path}:{number}: instance {instance} does not end with its cell {cell}")
    return _names(fields[1:-1], f"{path}:{number}")


def order_faults(expected: list[str], found: list[str]) -> list[str]:
    """Pins missing, extra or out of order against the expected list."""
    missing = [name for name in expected if name not in found]
    extra = [name for name in found if name not in expected]
    faults = []
    if missing:
        faults.append(f"no pin {', '.join(missing)}")
    if extra:
        faults.append(f"pins not expected: {', '.join(extra)}")
    if not faults and found != expected:
        places = [index for index, (want, have) in enumerate(zip(expected, found)) if want != have]
        faults.append("out of order at pins " + ", ".join(str(index + 1) for index in places) + ": "
                      + " ".join(found[index] for index in places) + " where "
                      + " ".join(expected[index] for index in places) + " are expected")
    return faults


def xschem_netlist(schematic: Path, folder: Path, libraries: list[Path]) -> Path:
    """The SPICE netlist that xschem writes in batch mode for one schematic, in its own folder.

    xschem gets a HOME of its own in the folder with a .xschem directory in it, because without one
    it can exit 1 and write nothing.
    """
    if shutil.which("xschem") is None:
        raise ViewError("xschem is not installed")
    if not Path(schematic).is_file():
        raise ViewError(f"schematic missing: {schematic}")
    home = Path(folder) / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    path = " ".join(str(Path(library).resolve()) for library in libraries)
    rcfile = Path(folder) / "xschemrc"
    rcfile.write_text(f"set XSCHEM_LIBRARY_PATH [join [list {path} $XSCHEM_SHAREDIR/xschem_library/devices] :]\n")
    command = ["xschem", "--rcfile", str(rcfile), "-n", "-s", "-q", "-x", "-o", str(folder), str(schematic)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120,
                                env={**os.environ, "HOME": str(home)})
    except subprocess.TimeoutExpired as error:
        raise ViewError(f"xschem did not finish on {schematic}") from error
    netlist = Path(folder) / (Path(schematic).stem + ".spice")
    # xschem exits non-zero on netlist errors such as an undriven net
    if result.returncode != 0 or not netlist.is_file():
        raise ViewError(f"xschem exited {result.returncode} on {schematic}: {result.stderr.strip()[-500:]}")
    return netlist


# Rows of the behavioural comparison

def _rows(text: str, count: int, source: str) -> list[str]:
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "row":
            continue
        if len(fields) != 3 or not fields[1].isdigit() or int(fields[1]) in values or int(fields[1]) >= count:
            raise ViewError(f"garbled row line from {source}: {line.strip()!r}")
        values[int(fields[1])] = fields[2]
    missing = [str(index) for index in range(count) if index not in values]
    if missing:
        raise ViewError(f"{source} printed no row {', '.join(missing)}")
    return [values[index] for index in range(count)]


def verilog_rows(text: str, count: int) -> list[int | None]:
    """out of each row as the Verilog testbench prints it, None for x or z."""
    bits = []
    for value in _rows(text, count, "the Verilog run"):
        if value not in ("0", "1", "x", "z"):
            raise ViewError(f"row value {value!r} from the Verilog run is not a bit")
        bits.append(int(value) if value in "01" else None)
    return bits


def spice_rows(text: str, count: int) -> list[int]:
    """out of each row from the ngspice deck, which prints it as a fraction of the supply."""
    bits = []
    for index, value in enumerate(_rows(text, count, "ngspice")):
        try:
            ratio = float(value)
        except ValueError as error:
            raise ViewError(f"row {index} level {value!r} from ngspice is not a number") from error
        if not math.isfinite(ratio):
            raise ViewError(f"row {index} level {value!r} from ngspice is not finite")
        if 0.2 <= ratio <= 0.8:
            raise ViewError(f"row {index} is undecided, out at {ratio:.2f} of the supply")
        bits.append(int(ratio > 0.5))
    return bits


def verilog_parameter(path: Path, name: str) -> float:
    """The default of one real parameter of a behavioural model."""
    text = _text(path, "Verilog model")
    found = re.findall(rf"\bparameter\s+real\s+{re.escape(name)}\s*=\s*([^\s,;)]+)", text)
    if len(found) != 1:
        raise ViewError(f"{path} sets parameter {name} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise ViewError(f"{path}: parameter {name} is {found[0]!r}, not a number") from error
    if not math.isfinite(value):
        raise ViewError(f"{path}: parameter {name} is not finite")
    return value
