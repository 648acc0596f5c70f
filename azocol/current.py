"""Where the supply current of col_disc goes, from the power bench with an ammeter in each part's supply."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from azocol import benches, kit, lut, ngspice, sizing
from azocol.col_disc import rows

PARTS = {
    "bias": "bias diode, its power-down pull-up and the wake-up kick",
    "pre_tail": "preamplifier tail",
    "latch_tail": "latch tail",
    "boost": "latch tail units of the strobe",
    "switches": "drivers of the reference, reset and auto-zero switches",
    "logic": "phase logic",
    "output": "output stage",
}

# A device on vdd belongs to the part that owns the net on its other side
NETS = {
    "vbp": "bias", "kick": "bias", "xxamp_sp": "pre_tail", "xxamp_sl": "latch_tail", "xxamp_sb": "boost",
    "s1": "switches", "s2": "switches", "cmr": "switches", "az": "switches", "xxctl_os2_x": "switches",
    "lat": "logic", "lat_b": "logic", "pdb": "logic", "out": "output",
}
PREFIXES = {"xxctl_": "logic", "xxout_": "output"}
# Nets of the phase logic that stay put while the block is powered up
STATIC = {"pdb"}

FETS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
SUPPLY = "vdd"
# The flat netlist that signoff extract writes (make extract)
NETLIST = kit.ROOT / "build" / "extracted" / "col_disc.spice"
AMMETER = "vsplit_"
# The power bench's two windows, as its measures write them
WINDOW = {"rows": re.compile(r"meas tran irows avg i\(vdd\) from=(\S+) to=(\S+)"),
          "pd": re.compile(r"meas tran ipd avg i\(vdd\) from=(\S+) to=(\S+)")}
SUM_BOUND = 0.02
LOGIC_BOUND = 0.25
# A tenth under the specification's 20 uA
TARGET = 18.0

POINT = re.compile(r"^(ss|ff)_(m?\d+)c_(\d\.\d+)v_(low|high)$")


class CurrentError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    terminals: tuple
    model: str
    params: dict

    @property
    def fet(self) -> bool:
        return self.model in FETS

    @property
    def polarity(self) -> str:
        return "pfet" if "pfet" in self.model else "nfet"


def devices(text: str) -> list[Device]:
    """The X lines of a flat netlist; a line that is not read is an error."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            raise CurrentError(f"line {number}: continued lines are not read")
        if not line[:1] in ("X", "x"):
            continue
        fields = line.split()
        names = [index for index, field in enumerate(fields) if "=" in field]
        end = names[0] if names else len(fields)
        if end < 3:
            raise CurrentError(f"line {number}: garbled device {line.strip()!r}")
        params = {}
        for field in fields[end:]:
            key, _, value = field.partition("=")
            params[key.lower()] = value
        found.append(Device(fields[0], tuple(fields[1:end - 1]), fields[end - 1], params))
    return found


def owner(net: str) -> str | None:
    if net in NETS:
        return NETS[net]
    for prefix, part in PREFIXES.items():
        if net.startswith(prefix):
            return part
    return None


def part_of(net: str) -> str:
    part = owner(net)
    if part is None:
        raise CurrentError(f"no part owns net {net!r}")
    return part


def far_side(device: Device) -> str | None:
    """The net on the other side of a transistor whose drain or source is vdd, or None for one off vdd."""
    if SUPPLY not in device.terminals:
        return None
    if not device.fet:
        raise CurrentError(f"{device.name} ({device.model}) touches vdd, and only transistors are split")
    drain, _, source, _ = device.terminals
    if drain == SUPPLY and source == SUPPLY:
        raise CurrentError(f"{device.name} has vdd on both sides")
    if SUPPLY not in (drain, source):
        return None
    return source if drain == SUPPLY else drain


def supplied(device: Device) -> str | None:
    """The part of a device that draws from vdd, or None for one that does not."""
    net = far_side(device)
    return None if net is None else part_of(net)


def split_netlist(text: str, cell: str = "col_disc") -> str:
    """The netlist with each part's transistors on their own supply net, joined to vdd by a 0 V source."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise CurrentError(f"expected one .subckt {cell}, found {len(starts)}")
    ends = [number for number in range(starts[0], len(lines)) if lines[number].split()[:1] == [".ends"]]
    if not ends:
        raise CurrentError(f".subckt {cell} has no .ends")
    body = lines[starts[0] + 1:ends[0]]
    parts = []
    written = []
    for line in body:
        found = devices(line)
        if not found:
            written.append(line)
            continue
        device = found[0]
        part = supplied(device)
        if part is None:
            written.append(line)
            continue
        if part not in parts:
            parts.append(part)
        drain, gate, source, bulk = device.terminals
        net = f"{SUPPLY}_{part}"
        moved = [net if drain == SUPPLY else drain, gate, net if source == SUPPLY else source,
                 net if bulk == SUPPLY else bulk]
        rest = line.split()[len(device.terminals) + 1:]
        written.append(" ".join([device.name, *moved, *rest]))
    missing = [part for part in PARTS if part not in parts]
    if missing:
        raise CurrentError(f"no device of {', '.join(missing)} on vdd")
    ammeters = [f"{AMMETER}{part} {SUPPLY} {SUPPLY}_{part} 0" for part in PARTS]
    return "\n".join(lines[:starts[0] + 1] + written + ammeters + lines[ends[0]:]) + "\n"


def windows(bench: str) -> dict:
    found = {}
    for name, pattern in WINDOW.items():
        matches = pattern.findall(bench)
        if len(matches) != 1:
            raise CurrentError(f"the power bench holds {len(matches)} measures of the {name} window, not one")
        found[name] = matches[0]
    return found


def split_deck(corner: kit.Corner, netlist: Path) -> str:
    """The power bench on the split netlist, printing each part's average in both windows."""
    text = benches.deck("power", corner, netlist=netlist, extracted=True)
    spans = windows(text)
    lines = []
    for window, (start, stop) in spans.items():
        for part in PARTS:
            name = f"{window}_{part}"
            lines += [f"meas tran {name} avg i(v.xdut.{AMMETER}{part}) from={start} to={stop} > /dev/null",
                      f"let {name}_ua = {name} * 1e6", f'echo "{name}_ua = $&{name}_ua"']
    body = text.splitlines()
    closing = [number for number, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(closing) != 1:
        raise CurrentError(f"the power bench holds {len(closing)} .endc lines, not one")
    return "\n".join(body[:closing[0]] + lines + body[closing[0]:]) + "\n"


def parts(output: str) -> dict:
    """Each part's average in both windows, and the bench's own figures, from the split deck's output."""
    names = [f"{window}_{part}_ua" for window in WINDOW for part in PARTS]
    values = ngspice.printed(output, names + ["i_avg_ua", "i_pd_ua"])
    return {"rows": {part: values[f"rows_{part}_ua"] for part in PARTS},
            "pd": {part: values[f"pd_{part}_ua"] for part in PARTS},
            "total": values["i_avg_ua"], "pd_total": values["i_pd_ua"]}


def check_sum(split: dict, bench: float) -> float:
    """The relative difference of the parts' sum from the bench's total, which may be at most SUM_BOUND."""
    if bench <= 0:
        raise CurrentError(f"the power bench's total is {bench:g} uA")
    total = sum(split["rows"].values())
    difference = (total - bench) / bench
    if abs(difference) > SUM_BOUND:
        raise CurrentError(f"the parts add up to {total:.3f} uA against {bench:.3f} uA of the power bench "
                           f"({difference:+.1%}, bound {SUM_BOUND:.0%})")
    return difference


def point(name: str) -> kit.Corner:
    """A locked corner, a crossing or a point of the grid, by name."""
    if POINT.match(name):
        for corner in kit.grid():
            if corner.name == name:
                return corner
        raise CurrentError(f"{name!r} is not a point of the grid")
    return kit.corner_by_name(name)


def same_as(corner: kit.Corner) -> str:
    """The locked corner or crossing that a grid point equals, if any."""
    for named in kit.design_corners():
        if (named.process, named.vdd, named.temp, named.res, named.cap) == (
                corner.process, corner.vdd, corner.temp, corner.res, corner.cap) and named.name != corner.name:
            return named.name
    return ""


def worst(results: list[dict]) -> dict:
    if not results:
        raise CurrentError("no point to pick the worst of")
    for result in results:
        if not math.isfinite(result["bench"]):
            raise CurrentError(f"the power bench gave {result['bench']} uA at {result['corner']}")
    return max(results, key=lambda result: result["bench"])


def measure(corner: kit.Corner, netlist: Path, folder: Path) -> dict:
    """The power bench as signoff runs it, and the same bench split into parts."""
    folder = Path(folder)
    plain = ngspice.printed(ngspice.run(benches.deck("power", corner, netlist=netlist, extracted=True),
                                        folder / "bench", "power"), ["i_avg_ua", "i_pd_ua"])
    split_path = folder / "split" / "col_disc_split.spice"
    split_path.parent.mkdir(parents=True, exist_ok=True)
    split_path.write_text(split_netlist(Path(netlist).read_text()))
    split = parts(ngspice.run(split_deck(corner, split_path), folder / "split", "power"))
    return {"corner": corner.name, "same_as": same_as(corner), "bench": plain["i_avg_ua"],
            "bench_pd": plain["i_pd_ua"], **split, "difference": check_sum(split, plain["i_avg_ua"])}


def study(corners: list[kit.Corner], folder: Path, netlist: Path = NETLIST) -> list[dict]:
    if not Path(netlist).is_file():
        raise CurrentError(f"missing: {netlist} (make extract)")
    return ngspice.run_all(corners, lambda corner: measure(corner, netlist, Path(folder) / corner.name))


def split_table(result: dict) -> str:
    named = f" ({result['same_as']})" if result["same_as"] else ""
    lines = [f"### {result['corner']}{named}", "",
             "| Part | Row average (uA) | Share (%) | pd high (uA) |", "| --- | --- | --- | --- |"]
    for part, label in PARTS.items():
        value = result["rows"][part]
        lines.append(f"| {label} | {value:.3f} | {100 * value / result['bench']:.1f} | {result['pd'][part]:.4f} |")
    rest = result["total"] - sum(result["rows"].values())
    rest_pd = result["pd_total"] - sum(result["pd"].values())
    lines.append(f"| wiring capacitance on vdd and the rest | {rest:.3f} | {100 * rest / result['bench']:.1f} "
                 f"| {rest_pd:.4f} |")
    lines.append(f"| power bench | {result['bench']:.3f} | 100.0 | {result['bench_pd']:.4f} |")
    lines += ["", f"The parts add up to {sum(result['rows'].values()):.3f} uA, {result['difference']:+.2%} "
                  f"from the power bench."]
    return "\n".join(lines) + "\n"


def study_table(results: list[dict], limit: float | None = None) -> str:
    lines = ["| Point | Devices | Temperature (C) | Supply (V) | Passives | Average current (uA) | pd high (uA) |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for result in results:
        corner = point(result["corner"])
        named = f" ({result['same_as']})" if result["same_as"] else ""
        lines.append(f"| {corner.name}{named} | {corner.process} | {corner.temp:g} | {corner.vdd:g} | {corner.res} "
                     f"| {result['bench']:.2f} | {result['bench_pd']:.3f} |")
    top = worst(results)
    lines += ["", f"The worst point is {top['corner']} at {top['bench']:.2f} uA."]
    if limit is not None:
        over = [result["corner"] for result in results if result["bench"] > limit]
        lines.append(f"{len(over)} of {len(results)} points are above {limit:g} uA"
                     + (f": {', '.join(over)}." if over else "."))
    lines.append("")
    return "\n".join(lines) + "\n" + "\n".join(split_table(result) for result in results)


def logic_estimate(netlist: str, corner: kit.Corner, table_n: lut.Table, table_p: lut.Table) -> dict:
    """C V f of the phase logic: wiring from the extraction, gates from the tables and drain junctions.

    The nets are those that the logic's pfets charge from vdd, through series pfets where a gate stacks
    them. Every one but the static ones rises once per row.
    """
    found = devices(netlist)
    charged = {far_side(device) for device in found if supplied(device) == "logic"}
    pfets = [device.terminals for device in found if device.fet and device.polarity == "pfet"]
    grown = True
    while grown:
        grown = False
        for drain, _, source, _ in pfets:
            for near, far in ((source, drain), (drain, source)):
                if near in charged and far not in charged and owner(far) == "logic":
                    charged.add(far)
                    grown = True
    switching = charged - STATIC
    wiring = {net: 0.0 for net in switching}
    for line in netlist.splitlines():
        if line[:1] in ("C", "c"):
            fields = line.split()
            if len(fields) < 4:
                raise CurrentError(f"garbled capacitor {line.strip()!r}")
            try:
                value = float(fields[3])
            except ValueError as error:
                raise CurrentError(f"garbled capacitor {line.strip()!r}") from error
            for net in fields[1:3]:
                if net in wiring:
                    wiring[net] += value
    gates = {net: 0.0 for net in switching}
    junctions = {net: 0.0 for net in switching}
    for device in found:
        if not device.fet:
            continue
        drain, gate, source, _ = device.terminals
        fet = {"w": float(device.params["w"]), "l": float(device.params["l"]), "nf": 1}
        table = table_p if device.polarity == "pfet" else table_n
        if gate in gates:
            # the gate's charge over a whole swing, off at full VDS and on at none
            gates[gate] += 0.5 * (sizing.cap(table, fet, "cgg", 0.0, corner.vdd)
                                  + sizing.cap(table, fet, "cgg", corner.vdd, 0.0))
        for net in {drain, source}:
            if net in junctions:
                junctions[net] += sizing.junction(fet, device.polarity)
    capacitance = sum(wiring.values()) + sum(gates.values()) + sum(junctions.values())
    return {"nets": sorted(switching), "wiring_ff": sum(wiring.values()) * 1e15,
            "gate_ff": sum(gates.values()) * 1e15, "junction_ff": sum(junctions.values()) * 1e15,
            "current_ua": capacitance * corner.vdd * rows.ROW_RATE * 1e6}
