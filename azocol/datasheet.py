"""The datasheet of col_disc, written from a sign-off run and the committed curves."""

import csv
import datetime
import hashlib
import io
import json
import math
import re
import subprocess
import tomllib
from pathlib import Path

from azocol import curves, kit
from azocol.col_disc import wake

RUN = kit.ROOT / "build" / "signoff" / "col_disc"
OUTPUT = kit.ROOT / "doc" / "col_disc_datasheet.md"
NOTE = kit.ROOT / "doc" / "col_disc.md"
POWER_BENCH = kit.ROOT / "benches" / "col_disc" / "power.sp"
WAKE_BENCH = kit.ROOT / "benches" / "col_disc" / "wake.sp"
SETUP = kit.ROOT / "benches" / "col_disc" / "setup.sp"
TYPICAL = "tt"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# signoff's table prints five significant digits
DIGITS = 5

PHASES = {
    "rd": "vref1 reaches `cin_n` and the auto-zero loop stores the column line's signal level with the offsets",
    "calib": "vref2 reaches `cin_n`, and the column line moves to its reset level",
    "latch": "the strobe, on whose rising edge the latch decides and `out` updates",
}
PULSE = re.compile(r"^v(\w+)\s+(\w+)\s+0\s+pulse\(\s*0\s+\{vdd\}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\)\s*$",
                   re.IGNORECASE)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

PLOTS = {"offset": "col_disc_offset.png", "decision": "col_disc_decision.png", "wake": "col_disc_wake.png",
         "current": "col_disc_current.png"}
CURRENT_ROW = "current"
DECISION_ROW = "decision_time"
NOMINAL_ROW = "offset_nominal"
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")
WORDS = {"n/a": "had nothing to judge", "fail": "failed", "open": "is open"}


class DatasheetError(Exception):
    pass


# Inputs of the block

def spec_rows(limits: Path = kit.LIMITS, config: Path = kit.CONFIG) -> list[dict]:
    """Every [[spec]] of the locked limits and of the sign-off configuration."""
    rows = []
    for path in (limits, config):
        if not Path(path).is_file():
            raise DatasheetError(f"missing: {path}")
        try:
            with open(path, "rb") as handle:
                rows += tomllib.load(handle).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path} is not TOML: {error}") from error
    if not rows:
        raise DatasheetError(f"no [[spec]] row in {limits} or {config}")
    return rows


def corners(limits: Path = kit.LIMITS, config: Path = kit.CONFIG) -> list[kit.Corner]:
    try:
        return kit.signoff_corners(limits, config)
    except kit.KitError as error:
        raise DatasheetError(str(error)) from error


def section(text: str, heading: str) -> str:
    """The text under a markdown heading, up to the next heading of the same or a higher level."""
    level = len(heading) - len(heading.lstrip("#"))
    lines = text.splitlines()
    if heading not in lines:
        raise DatasheetError(f"no section {heading!r}")
    start = lines.index(heading) + 1
    end = next((index for index in range(start, len(lines))
                if lines[index].startswith("#") and len(lines[index]) - len(lines[index].lstrip("#")) <= level),
               len(lines))
    return "\n".join(lines[start:end])


def first_table(text: str) -> list[str]:
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("|")), None)
    if start is None:
        raise DatasheetError("no table")
    end = next((index for index in range(start, len(lines)) if not lines[index].startswith("|")), len(lines))
    return lines[start:end]


def ports(note: Path = NOTE) -> list[str]:
    """The ports table of the design note's section on the block."""
    if not Path(note).is_file():
        raise DatasheetError(f"missing: {note}")
    try:
        table = first_table(section(Path(note).read_text(), "## The block"))
    except DatasheetError as error:
        raise DatasheetError(f"{note}: no ports table under 'The block' ({error})") from error
    if table[0].replace(" ", "") != "|Port|Direction|Description|":
        raise DatasheetError(f"{note}: the first table under 'The block' is not the ports table")
    return table


def block_section(note: Path, heading: str) -> str:
    """A subsection of the design note's section on the block."""
    if not Path(note).is_file():
        raise DatasheetError(f"missing: {note}")
    try:
        return section(section(Path(note).read_text(), "## The block"), heading)
    except DatasheetError as error:
        raise DatasheetError(f"{note}: {error}") from error


def column_limit(note: Path = NOTE) -> tuple[str, str]:
    """The largest source resistance of the column line in kOhm and the column line's capacitance in pF, as written."""
    text = block_section(note, "### Conditions of use")
    resistance = re.search(r"up to a source resistance of (\d+(?:\.\d+)?) kOhm", text)
    line = re.search(r"With (\d+(?:\.\d+)?) pF of column line", text)
    if not resistance or not line:
        raise DatasheetError(f"{note}: the conditions of use give no source resistance with its column line")
    return resistance.group(1), line.group(1)


def ibias_line(note: Path = NOTE) -> str:
    """The largest capacitance of the chip's ibias line on the pin in pF, as the conditions of use write it."""
    found = re.search(r"`ibias` line may put at most (\d+(?:\.\d+)?) pF on the pin",
                      block_section(note, "### Conditions of use"))
    if not found:
        raise DatasheetError(f"{note}: the conditions of use give no largest capacitance of the ibias line")
    return found.group(1)


def wake_leads(bench: Path = WAKE_BENCH) -> list[float]:
    """The wake bench's releases before the first rd, in ns, from its loop over leads."""
    if not Path(bench).is_file():
        raise DatasheetError(f"missing: {bench}")
    loops = [line.split()[2:] for line in Path(bench).read_text().splitlines()
             if line.split()[:2] == ["foreach", "lead"]]
    if len(loops) != 1 or not loops[0]:
        raise DatasheetError(f"{bench} has no single loop over leads")
    return [round(seconds(text) * 1e9, 3) for text in loops[0]]


def wake_study(note: Path = NOTE) -> float:
    """The longest wake-up over every release phase of the study, in ns, as the design note gives it."""
    found = re.search(r"the wake-up takes at most (\d+(?:\.\d+)?) ns", block_section(note, "### Power-down and wake-up"))
    if not found:
        raise DatasheetError(f"{note}: the wake-up section gives no longest wake-up over the release phases")
    return float(found.group(1))


def output_load(setup: Path = SETUP) -> float:
    """The capacitance that the benches put on out, in fF."""
    if not Path(setup).is_file():
        raise DatasheetError(f"missing: {setup}")
    loads = [line.split() for line in Path(setup).read_text().splitlines()
             if line[:1].lower() == "c" and line.split()[1:3] == ["out", "0"]]
    if len(loads) != 1 or len(loads[0]) != 4:
        raise DatasheetError(f"{setup} has no single capacitor from out to ground")
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([fp])", loads[0][3].lower())
    if not match:
        raise DatasheetError(f"{setup}: {loads[0][3]!r} is not a capacitance")
    return float(match.group(1)) * (1e3 if match.group(2) == "p" else 1.0)


def seconds(text: str) -> float:
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([munp]?)", text.strip().lower())
    if not match:
        raise DatasheetError(f"{text!r} is not a time")
    return float(match.group(1)) * SCALE[match.group(2)]


def phases(bench: Path = POWER_BENCH) -> dict:
    """The row period and each phase's window from the start of rd, at half supply, in ns, as the bench drives them."""
    if not Path(bench).is_file():
        raise DatasheetError(f"missing: {bench}")
    pulses = {}
    for line in Path(bench).read_text().splitlines():
        match = PULSE.match(line.strip())
        if match and match.group(2) in PHASES:
            delay, rise, fall, width, period = (seconds(text) for text in match.groups()[2:])
            pulses[match.group(2)] = (delay, rise, fall, width, period)
    missing = [name for name in PHASES if name not in pulses]
    if missing:
        raise DatasheetError(f"{bench} drives no pulse on {', '.join(missing)}")
    periods = {pulse[4] for pulse in pulses.values()}
    if len(periods) != 1:
        raise DatasheetError(f"{bench}: the phases repeat at different periods")
    start = pulses["rd"][0] + pulses["rd"][1] / 2
    windows = {}
    for name, (delay, rise, fall, width, period) in pulses.items():
        begin = delay + rise / 2 - start
        windows[name] = (round(1e9 * begin, 3), round(1e9 * (begin + rise / 2 + width + fall / 2), 3))
    edges = {round(1e9 * time, 3) for pulse in pulses.values() for time in pulse[1:3]}
    if len(edges) != 1:
        raise DatasheetError(f"{bench}: the phases' edges differ in length")
    return {"period_ns": round(1e9 * periods.pop(), 3), "edge_ns": edges.pop(), "windows": windows}


# The run

def read_report(path: Path) -> dict:
    if not Path(path).is_file():
        raise DatasheetError(f"missing: {path} (signoff run)")
    try:
        report = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from error
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} holds no report")
    for key in ("version", "verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    spec = report["checks"].get("spec") if isinstance(report["checks"], dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path} has no spec check with its items")
    return report


def read_values(path: Path) -> list[dict]:
    if not Path(path).is_file():
        raise DatasheetError(f"missing: {path} (signoff run)")
    rows = list(csv.reader(io.StringIO(Path(path).read_text())))
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    found = []
    for line, fields in enumerate(rows[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {line}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise DatasheetError(f"{path}, line {line}: {fields[2]!r} is not a number") from error
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {line}: the value is not finite")
        found.append({"row": fields[0], "where": fields[1], "value": value, "unit": fields[3]})
    if not found:
        raise DatasheetError(f"{path} holds no value")
    return found


def read_table(path: Path) -> dict:
    """signoff's table of the specification, by the row's words."""
    if not Path(path).is_file():
        raise DatasheetError(f"missing: {path} (signoff run)")
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}: {line!r} is no table line")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no table rows")
    header = cells(lines[0])
    if [name for name in TABLE_HEADER if name not in header]:
        raise DatasheetError(f"{path}: the header {header} lacks one of {TABLE_HEADER}")
    found = {}
    for line in lines[2:]:
        fields = cells(line)
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: {line!r} has not {len(header)} cells")
        row = dict(zip(header, fields))
        try:
            row["Worst"] = float(row["Worst"])
        except ValueError as error:
            raise DatasheetError(f"{path}: worst value {row['Worst']!r} is not a number") from error
        found[row["Row"]] = row
    return found


def samples(folder: Path, count: int, corner: str = TYPICAL) -> list[float]:
    """The residual offset of each mismatch sample, as its run printed it."""
    values = []
    for number in range(1, count + 1):
        path = Path(folder) / "spec" / "offset" / f"{corner}_sample_{number}" / "run.log"
        if not path.is_file():
            raise DatasheetError(f"missing: {path}")
        found = re.findall(r"^residual_mv\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise DatasheetError(f"{path} prints residual_mv {len(found)} times, not once")
        try:
            values.append(float(found[0]))
        except ValueError as error:
            raise DatasheetError(f"{path}: residual_mv {found[0]!r} is not a number") from error
    return values


def changed_inputs(inputs: dict, root: Path = kit.ROOT) -> list[str]:
    """The run's inputs under git whose file in the tree differs from the hash that signoff took."""
    try:
        tracked = set(subprocess.run(["git", "-C", str(root), "ls-files"], capture_output=True, text=True,
                                     check=True).stdout.splitlines())
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot list the files: {error}") from error
    found = []
    for name, digest in sorted(inputs.items()):
        if name not in tracked:
            continue
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            found.append(name)
    return found


def commit_of(report: dict, root: Path = kit.ROOT) -> str:
    """The commit that holds the run's committed inputs, which must be this checkout's and unchanged."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError("the report lists no inputs, so no commit can be named")
    changed = changed_inputs(inputs, root)
    if changed:
        raise DatasheetError(f"the run's inputs differ from this checkout: {', '.join(changed)}")
    try:
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--", *inputs], capture_output=True,
                               text=True, check=True).stdout.split("\n")
        commit = subprocess.run(["git", "-C", str(root), "log", "-1", "--format=%h"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit: {error}") from error
    dirty = [line[3:] for line in dirty if line.strip() and not line.startswith("??")]
    if dirty:
        raise DatasheetError(f"the run's inputs are not committed: {', '.join(dirty)}")
    return commit


# Checks and picks

def where_of(row: dict, corner_names: list[str]) -> list[str] | None:
    """The places where a row must have a value, or None for a row of the layout, which has one of its own."""
    if row["figure"].split(".")[-1] in LAYOUT_FIGURES:
        return None
    if "samples" in row:
        return [f"{TYPICAL}, {row.get('statistic', 'each')} of {row['samples']} samples"]
    names = row.get("corners", corner_names)
    combinations = [""]
    for key, levels in row.get("at", {}).items():
        levels = levels if isinstance(levels, list) else [levels]
        combinations = [f"{text} {key}={level:g}" for text in combinations for level in levels]
    return [f"{name}{text}" for name in names for text in combinations]


def margin(value: float, low: float | None, high: float | None) -> float:
    """How far a value lies inside its limits, negative outside."""
    found = [bound - value for bound in [high] if bound is not None]
    found += [value - bound for bound in [low] if bound is not None]
    if not found:
        raise DatasheetError("a row without a limit has no worst value")
    return min(found)


def worst(points: list[dict], low: float | None, high: float | None) -> dict:
    """The point nearest to or furthest past a limit, the first of equal ones."""
    if not points:
        raise DatasheetError("no value to pick from")
    return min(points, key=lambda point: margin(point["value"], low, high))


def corner_of(where: str, corner_names: list[str]) -> str | None:
    name = re.split(r"[ ,]", where, maxsplit=1)[0]
    return name if name in corner_names else None


def per_corner(points: list[dict], corner_names: list[str], low: float | None, high: float | None) -> dict:
    """The worst value of a row at each corner."""
    found = {}
    for name in corner_names:
        mine = [point for point in points if corner_of(point["where"], corner_names) == name]
        if mine:
            found[name] = worst(mine, low, high)
    return found


def sigma(values: list[float]) -> float:
    """Standard deviation of the samples with n - 1, as signoff takes it."""
    if len(values) < 2:
        raise DatasheetError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def same(value: float, printed: float) -> bool:
    return float(f"{value:.{DIGITS}g}") == printed


def judged(folder: Path, limits: Path = kit.LIMITS, config: Path = kit.CONFIG) -> dict:
    """The run's rows with their limits, values, worst points and signoff's status; any gap or disagreement raises."""
    folder = Path(folder)
    report = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")
    block_corners = corners(limits, config)
    names = [corner.name for corner in block_corners]
    specs = spec_rows(limits, config)

    items = {item.get("name"): item for item in report["checks"]["spec"]["items"] if isinstance(item, dict)}
    if "corners" not in items:
        raise DatasheetError("the report's spec check names no corners")
    ran = [name.strip() for name in str(items["corners"].get("text", "")).split(",")]
    if ran != names:
        raise DatasheetError(f"the run's corners {ran} are not the block's {names}")

    rows = []
    for spec in specs:
        name = spec["name"]
        words = spec.get("about", name)
        low, high = spec.get("min"), spec.get("max")
        points = [point for point in values if point["row"] == name]
        if not points:
            raise DatasheetError(f"the run has no values of the row {name}")
        if words not in table:
            raise DatasheetError(f"signoff's table has no row {name} ({words!r})")
        stretch = bool(spec.get("stretch", False))
        if not stretch and name not in items:
            raise DatasheetError(f"the report's spec check has no item {name}")
        expected = where_of(spec, names)
        found = [point["where"] for point in points]
        if expected is None:
            if len(found) != 1:
                raise DatasheetError(f"the row {name} has {len(found)} values, not one")
        else:
            missing = [where for where in expected if where not in found]
            if missing:
                raise DatasheetError(f"the row {name} has no value at {', '.join(missing)}")
            extra = [where for where in found if where not in expected]
            if extra:
                raise DatasheetError(f"the row {name} has values where none is expected: {', '.join(extra)}")
        pick = worst(points, low, high)
        line = table[words]
        if not same(pick["value"], line["Worst"]) or pick["where"] != line["Where"]:
            raise DatasheetError(f"the row {name}: signoff's table gives {line['Worst']:g} at {line['Where']}, "
                                 f"the values give {pick['value']:g} at {pick['where']}")
        status = line["Status"]
        if status == "met" and margin(pick["value"], low, high) < 0:
            raise DatasheetError(f"the row {name} is marked met at {pick['value']:g}, outside its limit")
        if not stretch and (items[name].get("status") == "pass") != (status == "met"):
            raise DatasheetError(f"the row {name} is {items[name].get('status')} in the report and "
                                 f"{status!r} in signoff's table")
        rows.append({"name": name, "about": words, "unit": spec.get("unit", ""), "limit": line["Limit"],
                     "stretch": stretch, "worst": line["Worst"], "where": line["Where"], "status": status,
                     "low": low, "high": high, "points": points,
                     "corners": per_corner(points, names, low, high) if expected and len(expected) > 1 else {}})

    sampled = [spec for spec in specs if "samples" in spec and spec.get("statistic") == "sigma"]
    offsets, sigma_row = [], None
    for spec in sampled:
        offsets = samples(folder, int(spec["samples"]))
        [row] = [row for row in rows if row["name"] == spec["name"]]
        sigma_row = row
        if not math.isclose(sigma(offsets), row["points"][0]["value"], rel_tol=1e-6):
            raise DatasheetError(f"the sigma of the {len(offsets)} samples' logs, {sigma(offsets):g}, is not the "
                                 f"run's {row['points'][0]['value']:g}")
    if not offsets:
        raise DatasheetError("the block has no row with the sigma of mismatch samples, so there is no histogram")
    return {"report": report, "rows": rows, "corners": block_corners, "offsets": offsets, "sigma_row": sigma_row}


# Plots

def bins(values: list[float], width: float) -> list[float]:
    """Edges of bins of the given width on multiples of it, covering every value."""
    if not values or not width > 0:
        raise DatasheetError("bins need values and a positive width")
    low = math.floor(min(values) / width)
    high = math.floor(max(values) / width) + 1
    return [width * index for index in range(low, high + 1)]


def plots(result: dict, drawn: dict, folder: Path) -> list[Path]:
    # imported here, so that the other commands do not load matplotlib
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    written = []

    def save(figure, key):
        path = Path(folder) / PLOTS[key]
        figure.tight_layout()
        figure.savefig(path, dpi=100, metadata={"Software": None})
        pyplot.close(figure)
        written.append(path)

    # offset histogram
    offsets = result["offsets"]
    spread = sigma(offsets)
    mean = sum(offsets) / len(offsets)
    figure, axes = pyplot.subplots(figsize=(5.5, 3.2))
    axes.hist(offsets, bins=bins(offsets, 0.25), color="#4c72b0", edgecolor="white")
    axes.axvline(mean, color="black", linewidth=1, label=f"mean {mean:+.3f} mV")
    for side in (-1, 1):
        axes.axvline(mean + side * spread, color="black", linestyle="--", linewidth=1,
                     label=f"mean \u00b1 sigma, sigma {spread:.3f} mV" if side > 0 else None)
    axes.set_xlabel("Residual input offset (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Offset over {len(offsets)} mismatch samples at {TYPICAL} (limit: sigma at most "
                   f"{result['sigma_row']['high']:g} {result['sigma_row']['unit']})")
    axes.legend(loc="upper left", fontsize=8)
    save(figure, "offset")

    # decision time against overdrive
    figure, axes = pyplot.subplots(figsize=(5.5, 3.4))
    styles = {"tt": "#4c72b0", "slow_cold": "#c44e52"}
    for name, by_polarity in drawn["decision_ns"].items():
        for polarity, marker, line in (("hit", "o", "-"), ("miss", "s", "--")):
            axes.plot(drawn["overdrive_mv"], by_polarity[polarity], marker=marker, linestyle=line, markersize=4,
                      color=styles.get(name), label=f"{name}, {polarity} (out rises)" if polarity == "hit"
                      else f"{name}, {polarity} (out falls)")
    limit = next(row["high"] for row in result["rows"] if row["name"] == DECISION_ROW)
    axes.axhline(limit, color="black", linewidth=1, linestyle=":", label=f"limit {limit:g} ns")
    axes.set_xscale("log")
    axes.set_xlabel("Overdrive at the input (mV)")
    axes.set_ylabel("Strobe to out at half supply (ns)")
    slowest = max(max(values) for by_polarity in drawn["decision_ns"].values() for values in by_polarity.values())
    axes.set_ylim(0, 1.1 * max(limit, slowest))
    axes.set_title(f"Decision time, vcol {drawn['vcol']:g} V, extracted netlist")
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    save(figure, "decision")

    # wake-up waveform
    wake = drawn["wake"]
    signals = wake["signals"]
    figure, panels = pyplot.subplots(len(signals), 1, figsize=(5.5, 4.6), sharex=True)
    for axes, (signal, trace) in zip(panels, signals.items()):
        axes.plot(trace["time_ns"], trace["volts"], color="#4c72b0", linewidth=1)
        axes.set_ylabel(f"{signal} (V)")
        axes.set_ylim(-0.1, 1.35)
    panels[0].set_title(f"Wake-up at {wake['corner']}, pd released at {wake['release_ns']:g} ns, "
                        f"first row a hit at +2 mV")
    panels[-1].set_xlabel("Time (ns)")
    save(figure, "wake")

    # supply current per corner
    row = next(row for row in result["rows"] if row["name"] == CURRENT_ROW)
    names = list(row["corners"])
    currents = [row["corners"][name]["value"] for name in names]
    figure, axes = pyplot.subplots(figsize=(5.5, 3.2))
    bars = axes.bar(range(len(names)), currents, color="#4c72b0")
    axes.bar_label(bars, labels=[f"{value:.2f}" for value in currents], fontsize=8)
    axes.axhline(row["high"], color="black", linewidth=1, linestyle=":", label=f"limit {row['high']:g} uA")
    axes.set_xticks(range(len(names)), [folded(name) for name in names])
    axes.set_ylabel("Average supply current (uA)")
    axes.set_ylim(0, row["high"] * 1.15)
    axes.set_title("Supply current at 6.25 MHz rows, bias included")
    axes.legend(loc="upper left", fontsize=8)
    save(figure, "current")
    return written


def folded(name: str, width: int = 12) -> str:
    """A corner's name on two lines at the underscore nearest its middle, when it is long."""
    places = [index for index, letter in enumerate(name) if letter == "_"]
    if len(name) <= width or not places:
        return name
    cut = min(places, key=lambda index: abs(2 * index - len(name)))
    return name[:cut + 1] + "\n" + name[cut + 1:]


# The document

def number(value: float) -> str:
    return f"{value:.{DIGITS}g}"


def passives(corner: kit.Corner) -> str:
    if corner.res == corner.cap:
        return "nominal" if corner.res == "nom" else corner.res
    return f"resistors {corner.res}, capacitors {corner.cap}"


def document(result: dict, drawn: dict, commit: str, date: str, timing: dict, port_table: list[str],
             column: tuple[str, str], release: tuple[list[float], float], line: str, load: float) -> str:
    report = result["report"]
    rows = result["rows"]
    names = [corner.name for corner in result["corners"]]
    checks = report["checks"]
    passed = [name for name, check in checks.items() if check.get("status") == "pass"]
    others = [f"{name} {WORDS.get(check.get('status'), check.get('status'))}" for name, check in checks.items()
              if check.get("status") != "pass"]
    lines = ["# col_disc datasheet", "",
             "This file is written by `azocol datasheet col_disc` (`azocol/datasheet.py`) from a sign-off run and "
             "from `design/col_disc_curves.json`. Change the generator or rerun it, and do not edit the file.", "",
             "`col_disc` is the column auto-zero discriminator of a monolithic pixel sensor, drawn in the SKY130 "
             "low-threshold devices for a 1.2 V supply within a 25 um column pitch. It compares the column line's "
             "signal level with its reset level and decides on the rising edge of `latch`. `out` is 1 when the "
             "column line rose between `rd` and `calib` by more than vref2 - vref1. The offsets of the "
             "preamplifier and the latch are stored on the series input capacitors during `rd`, so the residual "
             "offset is a fraction of a millivolt. The design is described in `doc/col_disc.md`.", "",
             "## Sign-off run", "",
             f"The specification, the figures per corner, the offset histogram and the supply current are from "
             f"`signoff run signoff/col_disc.toml` with signoff {report['version']} on commit {commit}, dated "
             f"{date}, on the netlist extracted from the layout. Its verdict was "
             f"SIGNOFF {report['verdict']}. The checks {', '.join(passed)} passed"
             + (f", and {', '.join(others)}." if others else "."), "",
             "| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
             "| --- | --- | --- | --- | --- |"]
    lines += [f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {passives(corner)} |"
              for corner in result["corners"]]

    lines += ["", "## Ports", "", *port_table, "",
              "## Row timing", "",
              f"A row lasts {timing['period_ns']:g} ns ({1e3 / timing['period_ns']:g} MHz). The phases swing "
              "from ground to vdd and are given here at half supply from the start of `rd`, as the benches drive "
              f"them with {timing['edge_ns']:g} ns edges.", "",
              "| Phase | From (ns) | To (ns) | What happens |", "| --- | --- | --- | --- |"]
    lines += [f"| {name} | {begin:g} | {end:g} | {PHASES[name]} |"
              for name, (begin, end) in sorted(timing["windows"].items(), key=lambda item: item[1])]
    leads, longest = release
    lines += ["", "`pd` high powers the block down and holds `out` at 0 until the first decision after a release. "
              "The wake row's figure is the worst of releases " + ", ".join(f"{lead:g}" for lead in leads[:-1])
              + f" and {leads[-1]:g} ns before the first `rd`. On the extracted netlist, `azocol sim wake` "
              f"releases `pd` at {len(wake.BEFORE_NS) + len(wake.INSIDE_NS)} phases spread over the whole row, "
              f"from {min(wake.BEFORE_NS):g} to {max(wake.BEFORE_NS):g} ns before an `rd` and from "
              f"{min(wake.INSIDE_NS):g} to {max(wake.INSIDE_NS):g} ns after one, and the wake-up takes at most "
              f"{longest:g} ns at the sign-off corners and the three crossings (`doc/col_disc.md`, Power-down and "
              "wake-up).", ""]

    lines += ["## Specification", "",
              "A binding row must hold at every corner, and a stretch row is a goal that gates nothing. The worst "
              "value is the one nearest to its limit or furthest past it, and the status is signoff's.", "",
              "| Row | Description | Limit | Kind | Worst | Where | Status |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row['name']} | {row['about']} | {row['limit']} {row['unit']} | "
                     f"{'stretch' if row['stretch'] else 'binding'} | {number(row['worst'])} {row['unit']} | "
                     f"{row['where']} | {row['status']} |")
    lines += ["", f"The {NOMINAL_ROW} row is simulated with an ideal source on the column line, and the source resistance "
              "of the column line moves it (Conditions of use). The offset rows and the 2 mV decision are "
              f"specified at a threshold of 0 mV, and {DECISION_ROW} holds for the phase edges and the load on `out` "
              "of the conditions of use."]

    lines += ["", "## Figures per corner", "",
              "Each cell holds the worst value of the row at that corner, over the column levels where the row "
              "is judged at several.", "",
              "| Row | Unit | " + " | ".join(names) + " |", "| --- | --- |" + " --- |" * len(names)]
    for row in rows:
        if row["corners"]:
            cells = " | ".join(number(row["corners"][name]["value"]) for name in names)
            lines.append(f"| {row['name']} | {row['unit']} | {cells} |")
    sampled = [row for row in rows if not row["corners"]]
    lines += ["", "The rows " + ", ".join(f"{row['name']} ({row['where']})" for row in sampled)
              + " have one value each, given above.", ""]

    resistance, capacitance = column
    supplies = [corner.vdd for corner in result["corners"]]
    temperatures = [corner.temp for corner in result["corners"]]
    lines += ["## Conditions of use", "",
              "The block is specified under these conditions.", "",
              "| Condition | Range |", "| --- | --- |",
              f"| Supply vdd | {min(supplies):g} V to {max(supplies):g} V |",
              f"| Temperature | {min(temperatures):g} C to {max(temperatures):g} C |",
              "| Column line vin | 0.35 V to 0.65 V |",
              f"| Source resistance of the column line | at most {resistance} kOhm with {capacitance} pF of "
              "column line |",
              "| References vref1 and vref2 | 0.25 V to 0.35 V, threshold vref2 - vref1 |",
              f"| Edges of `rd`, `calib` and `latch` at the pins | {timing['edge_ns']:g} ns from ground to vdd |",
              f"| Load on `out` | {load:g} fF |",
              "| ibias | 1 uA drawn out of the block by a bias DAC that tracks the xhigh_po resistor (1/R), a leg "
              "of its own for each column |",
              f"| Capacitance of the ibias line | at most {line} pF, held at 0 V by the bias DAC while `pd` is "
              "high |", "",
              f"The column line must settle the charge that `cin_p` draws during `rd`. Up to {resistance} kOhm "
              "the offset without mismatch stays within 1 mV after a full-range step of the previous row "
              "(`azocol sim column`, `doc/col_disc.md`). The bias DAC makes `ibias` across an xhigh_po resistor, "
              "so I R of the block's loads, which sets the gains of the preamplifier and the latch, is the same at "
              "every corner.", "",
              "A threshold set by vref2 - vref1 acts smaller than set at slow_cold, by 0.85 mV at 20 mV "
              "(`doc/col_disc.md`, Threshold). There a threshold of +100 mV (vref1 0.25 V, vref2 0.35 V) decides a "
              "rise of 98 mV as a hit, which is wrong at 2 mV overdrive.", "",
              "At slow_cold an inv_1 input with 50 fF on `out` takes the decision past 10 ns (`doc/col_disc.md`, "
              "Conditions of use).", ""]

    offsets = next(row for row in rows if row["name"] == NOMINAL_ROW)["corners"]
    shown = [offsets[name]["value"] for name in drawn["decision_ns"] if name in offsets]
    nominal = ", ".join(f"{offsets[name]['value']:+.2f} mV at {name}" for name in drawn["decision_ns"]
                        if name in offsets)
    if shown and all(value < 0 for value in shown):
        favoured = "gives a hit a little more overdrive than a miss"
    elif shown and all(value > 0 for value in shown):
        favoured = "gives a miss a little more overdrive than a hit"
    else:
        favoured = "moves the smallest overdrives"
    commit_curves = drawn["commit"] + (f" with uncommitted changes in {', '.join(drawn['changed'])}"
                                       if drawn.get("changed") else "")
    lines += ["## Plots", "",
              f"The offset histogram and the supply current are the sign-off run's. The offset of each of the "
              f"{len(result['offsets'])} mismatch samples is read from its run's log, and their sigma equals the "
              "run's offset_sigma.", "",
              f"![Offset over {len(result['offsets'])} mismatch samples at {TYPICAL}]({PLOTS['offset']})", "",
              f"![Supply current per corner]({PLOTS['current']})", "",
              f"The decision time and the wake-up waveform are from `azocol sim curves` on commit {commit_curves}, "
              f"dated {drawn['date']}, on the extracted netlist `{drawn['netlist']}` (sha256 {drawn['hash']}). "
              "The decision time is the offset bench run as one transient with the column line stepped by the "
              f"overdrive at vcol {drawn['vcol']:g} V and equal references, after a row with the opposite decision. "
              "It is taken from the strobe to `out` at half supply. The overdrive is applied at the input, so the "
              f"offset without mismatch ({nominal}) {favoured}.", "",
              f"![Decision time against overdrive at tt and slow_cold]({PLOTS['decision']})", "",
              "The wake-up waveform is the wake bench's first case, with the column line idle 0.15 V above vcol "
              "through the power-down. The local bias node `vbp` falls from vdd once `pd` is released. The rows "
              "alternate from a hit at +2 mV, so `out` must rise at the first strobe and change at every strobe "
              "after it.", "",
              f"![Wake-up at {drawn['wake']['corner']}]({PLOTS['wake']})", ""]
    return "\n".join(lines)


def build(cell: str = "col_disc", run: Path = RUN, out: Path = OUTPUT, curves_path: Path = curves.OUTPUT,
          commit: str | None = None, limits: Path = kit.LIMITS, config: Path = kit.CONFIG,
          note: Path = NOTE, bench: Path = POWER_BENCH, wake_bench: Path = WAKE_BENCH,
          setup: Path = SETUP) -> list[Path]:
    """Write the datasheet and its plots; the commit is the checkout's unless given."""
    if cell != "col_disc":
        raise DatasheetError(f"no datasheet for {cell!r}, only col_disc")
    run = Path(run)
    result = judged(run, limits, config)
    try:
        drawn = curves.load(curves_path)
    except curves.CurveError as error:
        raise DatasheetError(str(error)) from error
    if commit is None:
        commit = commit_of(result["report"])
    date = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    text = document(result, drawn, commit, date.date().isoformat(), phases(bench), ports(note), column_limit(note),
                    (wake_leads(wake_bench), wake_study(note)), ibias_line(note), output_load(setup))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    written = plots(result, drawn, out.parent)
    out.write_text(text)
    return [out, *written]
