"""The wake bench with pd released at every phase of the row, on the flat netlist of make extract."""

import re
import tomllib
from pathlib import Path

from azocol import benches, history, kit, ngspice

# The bench's own leads, which the study replaces by one lead per run
LOOP = "foreach lead 100n 40n 15n"
# Releases this long before the first rd, with the phases starting at that rd
BEFORE_NS = (0, 5, 10, 15, 20, 30, 40, 50, 60, 70, 80, 90, 100, 110, 120, 130, 140, 150)
# Releases this long after an rd that rose while pd was high. The row of the release is then the first
# one judged, so its strobe must come after the release.
INSIDE_NS = (2, 5, 10, 20, 30, 40, 50, 60, 62, 65, 80, 100, 120, 135)
# The release late enough that the phases of a row inside it start after 0
RELEASE = 300e-9
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot_high_supply", "fast_hot", "slow_cold_low_rc",
           "fast_cold_high_rc")
CASE = re.compile(r"^wake_case lead (\S+) shift (\S+) polarity (\S+) (?:([-+0-9.eE]+) ns|never settles)$")


class WakeError(Exception):
    pass


def leads() -> list[float]:
    """Every lead of the study in ns, negative for a release inside a row."""
    return [float(value) for value in BEFORE_NS] + [-float(value) for value in INSIDE_NS]


def deck(corner: kit.Corner, lead_ns: float, netlist: Path, line_pf: float = 0.0) -> str:
    """The bench at one lead, with line_pf of the chip's ibias line on the pin, which the bias DAC holds at
    0 V while pd is high like the pin itself."""
    text = benches.deck("wake", corner, {"release": RELEASE}, None, netlist=netlist, extracted=True)
    if text.count(LOOP) != 1:
        raise WakeError(f"the wake bench has no line {LOOP!r}")
    text = text.replace(LOOP, f"foreach lead {lead_ns:g}n")
    if line_pf:
        text = text.replace("\n.control\n", f"\ncline ibias 0 {line_pf:g}p\n.control\n", 1)
    return text


def cases(output: str) -> dict:
    """Each case's time in ns by (shift, polarity), None where it never settles; a garbled line or an
    incomplete set of four cases raises."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("wake_case"):
            continue
        match = CASE.match(line.strip())
        if not match:
            raise WakeError(f"garbled case line: {line.strip()!r}")
        try:
            key = (float(match.group(2)), int(float(match.group(3))))
        except ValueError as error:
            raise WakeError(f"garbled case line: {line.strip()!r}") from error
        if key in found:
            raise WakeError(f"case {key} printed twice")
        found[key] = None if match.group(4) is None else float(match.group(4))
    expected = {(shift, polarity) for shift in (0.15, -0.15) for polarity in (1, -1)}
    if set(found) != expected:
        raise WakeError(f"expected the cases {sorted(expected)}, found {sorted(found)}")
    return found


def limit(limits: Path = kit.LIMITS) -> float:
    if not Path(limits).is_file():
        raise WakeError(f"limits file missing: {limits}")
    for entry in tomllib.loads(Path(limits).read_text()).get("spec", []):
        if entry.get("figure") == "wake.t_wake_ns" and "max" in entry:
            return float(entry["max"])
    raise WakeError(f"{limits} has no maximum for wake.t_wake_ns")


def study(corner_names: list[str], folder: Path, lead_values=None, netlist: Path = history.NETLIST,
          line_pf: float = 0.0) -> list[dict]:
    netlist = history.copied(netlist, folder)
    jobs = [(name, lead) for name in corner_names for lead in (lead_values or leads())]

    def one(job):
        name, lead = job
        output = ngspice.run(deck(kit.corner_by_name(name), lead, netlist, line_pf),
                             Path(folder) / name / f"lead{lead:g}", "wake")
        return {"corner": name, "lead_ns": lead, "cases": cases(output)}

    return ngspice.run_all(jobs, one)


def worst(row: dict) -> float | None:
    """The longest case of a run, None where any case never settles."""
    times = list(row["cases"].values())
    return None if None in times else max(times)


def phase(lead_ns: float) -> str:
    if lead_ns >= 0:
        return f"{lead_ns:g} ns before rd"
    return f"{-lead_ns:g} ns after rd"


def study_table(rows: list[dict], maximum: float) -> str:
    """The worst case at each release phase and corner, then the worst of each corner and every miss."""
    if not rows:
        raise WakeError("no run to judge")
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    by_point = {(row["corner"], row["lead_ns"]): worst(row) for row in rows}
    lines = ["| Release | " + " | ".join(corners) + " |", "| --- |" + " --- |" * len(corners)]
    for lead in dict.fromkeys(row["lead_ns"] for row in rows):
        cells = []
        for corner in corners:
            if (corner, lead) not in by_point:
                raise WakeError(f"no run at {corner}, {phase(lead)}")
            value = by_point[(corner, lead)]
            cells.append("never settles" if value is None else f"{value:.2f}")
        lines.append(f"| {phase(lead)} | " + " | ".join(cells) + " |")
    lines.append("")
    misses = []
    for corner in corners:
        points = {lead: value for (name, lead), value in by_point.items() if name == corner}
        failed = [lead for lead, value in points.items() if value is None or value > maximum]
        misses += [f"missed: {corner}, {phase(lead)}" for lead in failed]
        settled = {lead: value for lead, value in points.items() if value is not None}
        if settled:
            lead = max(settled, key=settled.get)
            lines.append(f"worst at {corner}: {settled[lead]:.2f} ns, {phase(lead)}")
    lines += [""] + (misses or [f"every release phase within {maximum:g} ns at every corner"])
    return "\n".join(lines) + "\n"
