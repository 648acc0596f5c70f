"""The SKY130 process kit and the locked corners."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130"
LIMITS = ROOT / "signoff" / "col_disc.limits.toml"
CONFIG = ROOT / "signoff" / "col_disc.toml"
HITBUF_LIMITS = ROOT / "signoff" / "hitbuf.limits.toml"
HITBUF_CONFIG = ROOT / "signoff" / "hitbuf.toml"

# Length bin edges of the kit's models over the range we tabulate, in um
DEVICES = {
    "nfet_01v8_lvt": {"polarity": "n", "bins": [0.15, 0.18, 0.25, 0.5, 1.0, 2.0]},
    "pfet_01v8_lvt": {"polarity": "p", "bins": [0.35, 0.5, 1.0, 1.5, 2.0]},
}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"

    @property
    def temp_tag(self) -> str:
        # File names carry the temperature with m for minus
        return f"{self.temp:g}".replace("-", "m")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def model_library(kit: str = KIT) -> Path:
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported, only {KIT}")
    library = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise KitError(f"model library missing: {library}")
    return library


def corners_of(entries: list) -> list[Corner]:
    return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                   entry.get("res", "nom"), entry.get("cap", "nom")) for entry in entries]


def load_corners(limits: Path = LIMITS) -> list[Corner]:
    if not limits.is_file():
        raise KitError(f"limits file missing: {limits}")
    with open(limits, "rb") as handle:
        spec = tomllib.load(handle)
    model_library(spec.get("kit", ""))
    corners = corners_of(spec.get("corner", []))
    if not corners:
        raise KitError(f"no corner in {limits}")
    return corners


def own_corners(config: Path = CONFIG) -> list[Corner]:
    """Corners that the sign-off configuration adds to the locked ones."""
    if not config.is_file():
        raise KitError(f"sign-off configuration missing: {config}")
    with open(config, "rb") as handle:
        return corners_of(tomllib.load(handle).get("corner", []))


def signoff_corners(limits: Path = LIMITS, config: Path = CONFIG) -> list[Corner]:
    """Every corner that signoff runs: the locked ones, then the configuration's own."""
    return load_corners(limits) + own_corners(config)


# Crossings of the specification's ranges that no locked corner holds, checked by the sizing as well
CROSSINGS = [
    Corner("fast_hot", "ff", 1.14, 85.0, "low", "low"),
    Corner("slow_cold_low_rc", "ss", 1.14, -40.0, "low", "low"),
    Corner("fast_cold_high_rc", "ff", 1.26, -40.0, "high", "high"),
]


def design_corners(limits: Path = LIMITS, config: Path = CONFIG) -> list[Corner]:
    """The corners that signoff runs followed by the crossings."""
    return signoff_corners(limits, config) + CROSSINGS


def corner_by_name(name: str, limits: Path = LIMITS, config: Path = CONFIG) -> Corner:
    for corner in design_corners(limits, config):
        if corner.name == name:
            return corner
    raise KitError(f"no corner named {name!r} in {limits}")


def grid() -> list[Corner]:
    """tt and every combination of the specification's extremes of devices, supply, temperature and passives."""
    points = [corner_by_name("tt")]
    for process in ("ss", "ff"):
        for vdd in (1.14, 1.26):
            for temp in (-40.0, 85.0):
                for passives in ("low", "high"):
                    tag = f"{temp:g}".replace("-", "m")
                    points.append(Corner(f"{process}_{tag}c_{vdd:g}v_{passives}", process, vdd, temp,
                                         passives, passives))
    return points


def model_lines(corner: Corner, kit: str = KIT) -> str:
    library = model_library(kit)
    lines = [f".lib {library} {corner.process}"]
    # The process sections load nominal passives, so the corner's own parameter sets are read after them
    continuous = library.parent / "continuous"
    if corner.res != "nom":
        lines.append(f".include {continuous}/parameters_res_{corner.res}.spice")
    if corner.cap != "nom":
        lines.append(f".include {continuous}/parameters_cap_{corner.cap}.spice")
    lines.append(f".temp {corner.temp:g}")
    return "\n".join(lines) + "\n"
