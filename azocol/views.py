"""Outline and pins of a block's LEF view, against the column it must fill."""

import math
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
