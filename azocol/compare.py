"""Netgen comparison of two SPICE netlists of one cell, device sizes included."""

import json
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from azocol import kit

DEVICES = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__res_xhigh_po_0p35",
           "sky130_fd_pr__cap_mim_m3_1")
MATCH = "Circuits match uniquely."
# Lines of netgen's report that mean a difference, whatever the final result says
TROUBLE = ("do not match", "property errors", "Property errors", "failed to match", "failed pin matching",
           "Flattening non-matched", "match locally but not globally", "altered to match",
           "cannot match pins")


@dataclass
class Comparison:
    cell: str
    differences: list[str] = field(default_factory=list)
    devices: int = 0
    nets: int = 0
    report: Path | None = None

    @property
    def matched(self) -> bool:
        return not self.differences


def kit_setup() -> Path:
    setup = kit.pdk_root() / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    if not setup.is_file():
        raise kit.KitError(f"netgen setup of the kit missing: {setup}")
    return setup


def strict_setup(folder: Path) -> Path:
    # The kit's setup merges parallel fingers and series resistor pieces and allows 1 percent in w and l.
    # We compare netlists that must agree finger by finger, so we keep its classes and pin permutations
    # and then turn off merging and the tolerance for the devices that our cells use.
    lines = [f"source {{{kit_setup()}}}",
             f"foreach dev {{{' '.join(DEVICES)}}} {{",
             "    foreach circuit {1 2} {",
             "        if {[lsearch [set cells$circuit] $dev] >= 0} {",
             '            property "-circuit$circuit $dev" parallel disable',
             '            property "-circuit$circuit $dev" series disable',
             '            property "-circuit$circuit $dev" tolerance {w 0} {l 0}',
             "        }",
             "    }",
             "}",
             ""]
    path = folder / "setup.tcl"
    path.write_text("\n".join(lines))
    return path


def subcircuit_ports(path: Path) -> dict[str, list[str]]:
    """Port lists of every .subckt of a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def port_differences(first: Path, second: Path) -> list[str]:
    # netgen pairs pins by name, so an order that differs would pass it and still break every instance line
    one, two = subcircuit_ports(first), subcircuit_ports(second)
    differences = []
    for name in sorted(set(one) | set(two)):
        if name not in one or name not in two:
            differences.append(f"{name}: a subcircuit of {first.name if name in one else second.name} only")
        elif one[name] != two[name]:
            differences.append(f"{name}: ports {' '.join(one[name])} against {' '.join(two[name])}")
    return differences


def read(cell: str, report: Path, result: Path) -> Comparison:
    """netgen's text report and JSON result of one run; anything short of a whole report raises."""
    if not report.is_file() or not result.is_file():
        raise kit.KitError(f"netgen left no report in {report.parent}")
    text = report.read_text(errors="replace")
    final = re.search(r"^Final result:\s*(.+)$", text, flags=re.M)
    if final is None:
        raise kit.KitError(f"netgen's report {report} has no final result")
    try:
        entries = json.loads(result.read_text(errors="replace"))
    except json.JSONDecodeError as error:
        raise kit.KitError(f"netgen's result {result} is not JSON: {error}") from error
    if not isinstance(entries, list):
        raise kit.KitError(f"netgen's result {result} is not a list of circuits")

    comparison = Comparison(cell, report=report)
    if final.group(1).strip() != MATCH:
        comparison.differences.append(f"netgen: {final.group(1).strip()}")
    for line in text.splitlines():
        if any(phrase in line for phrase in TROUBLE):
            comparison.differences.append(f"netgen: {line.strip()}")

    circuits = [entry for entry in entries if isinstance(entry, dict) and "name" in entry]
    try:
        for entry in circuits:
            name = entry["name"][0]
            first, second = (sorted((str(kind), count) for kind, count in devices) for devices in entry["devices"])
            if first != second:
                comparison.differences.append(f"{name}: devices {first} against {second}")
            if entry["nets"][0] != entry["nets"][1]:
                comparison.differences.append(f"{name}: {entry['nets'][0]} nets against {entry['nets'][1]}")
            for kind, label in (("badnets", "nets"), ("badelements", "devices")):
                for group in entry[kind]:
                    one, two = (", ".join(str(member[0]) for member in side) or "none" for side in group)
                    comparison.differences.append(f"{name}: unmatched {label} {one} against {two}")
            for pair in entry.get("properties", []):
                one, two = (f"{device} {' '.join(f'{key}={value}' for key, value in values)}"
                            for device, values in pair)
                comparison.differences.append(f"{name}: {one} against {two}")
            if entry["name"] == [cell, cell]:
                comparison.devices = sum(count for _, count in entry["devices"][0])
                comparison.nets = entry["nets"][0]
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise kit.KitError(f"netgen's result {result} does not read as a comparison: {error!r}") from error
    if not any(entry["name"] == [cell, cell] for entry in circuits):
        raise kit.KitError(f"netgen's result {result} holds no comparison of {cell}")
    return comparison


def run(first: Path, second: Path, cell: str, folder: Path, netgen: str = "netgen") -> Comparison:
    """netgen lvs of cell in two netlists, in its own folder, with the kit's setup made exact."""
    first, second = Path(first).resolve(), Path(second).resolve()
    for path in (first, second):
        if not path.is_file():
            raise kit.KitError(f"netlist missing: {path}")
    if first == second:
        raise kit.KitError(f"netgen cannot compare {first} with itself")
    executable = shutil.which(netgen)
    if executable is None:
        raise kit.KitError(f"{netgen} is not installed, so {cell} cannot be compared")

    folder.mkdir(parents=True, exist_ok=True)
    report, result = folder / "report.txt", folder / "report.json"
    for stale in (report, result):
        stale.unlink(missing_ok=True)
    setup = strict_setup(folder)
    command = [executable, "-batch", "lvs", f"{first} {cell}", f"{second} {cell}", str(setup), report.name, "-json"]
    try:
        process = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise kit.KitError(f"netgen took more than 600 s on {cell}") from error
    (folder / "netgen.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise kit.KitError(f"netgen exited {process.returncode} on {cell}, see {folder / 'netgen.log'}")

    comparison = read(cell, report, result)
    comparison.differences = list(dict.fromkeys(comparison.differences + port_differences(first, second)))
    return comparison
