"""col_disc's offset and decisions with its input driven through a model of the pixel's column driver."""

import datetime
import hashlib
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from azocol import benches, history, kit, ngspice, offset

COLUMN = benches.BENCHES / "column.sp"
NETLIST = history.NETLIST
CORNERS = ("tt", "slow_cold")
LEVELS = history.LEVELS
HISTORIES = ("rise", "fall")
RESISTANCES = (1e3, 5e3, 20e3)
PIXEL = "pixel"

OFFSET_MAX_MV = 1.0
SETTLE_MAX_NS = 15.0
SETTLE_TOLERANCE = 1e-3
# The largest source resistance is bracketed to this ratio, within a number of steps
RATIO = 1.1
STEPS_MAX = 12

# pixel node swept at DC, and the settling transient's steps
SWEEP = (0.8, 1.8, 0.002)
STEP_AT = 20e-9
WINDOW = 300e-9

EXPRESSION = re.compile(r"\{\s*(\w+)\s*(?:([+-])\s*([^{}]+?))?\s*\}")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ColumnError(Exception):
    pass


@dataclass(frozen=True)
class Driver:
    kind: str
    ohms: float = 0.0

    @property
    def name(self) -> str:
        if self.kind == "resistor":
            return f"{self.ohms / 1e3:g} kOhm"
        return {"ideal": "ideal source", "follower": "source follower"}[self.kind]

    @property
    def tag(self) -> str:
        return f"r{self.ohms:.0f}" if self.kind == "resistor" else self.kind

    def instance(self, column: str = "vin") -> str:
        if self.kind == "follower":
            return f"xcolumn {PIXEL} {column} vdd column_follower"
        if self.kind == "resistor":
            return f"xcolumn {PIXEL} {column} column_resistor r={self.ohms:g}"
        raise ColumnError(f"the {self.name} has no driver to place")


IDEAL = Driver("ideal")
FOLLOWER = Driver("follower")


def resistor(ohms: float) -> Driver:
    if not (math.isfinite(ohms) and ohms > 0):
        raise ColumnError(f"source resistance {ohms!r} is not positive")
    return Driver("resistor", float(ohms))


DRIVERS = (IDEAL, FOLLOWER, *(resistor(ohms) for ohms in RESISTANCES))


# Level mapping

class Transfer:
    """The column level against the pixel level of one driver at one corner."""

    def __init__(self, pixel, column, current=None):
        self.pixel = np.asarray(pixel, dtype=float)
        self.column = np.asarray(column, dtype=float)
        if self.pixel.ndim != 1 or len(self.pixel) < 3 or self.pixel.shape != self.column.shape:
            raise ColumnError("a transfer needs at least three points of pixel and column level")
        if not (np.all(np.isfinite(self.pixel)) and np.all(np.isfinite(self.column))):
            raise ColumnError("a transfer holds levels that are not finite")
        if np.any(np.diff(self.pixel) <= 0) or np.any(np.diff(self.column) <= 0):
            raise ColumnError("the column level does not rise with the pixel level over the whole sweep")
        self.slope = np.gradient(self.column, self.pixel)
        self.current = None if current is None else np.asarray(current, dtype=float)

    def _reach(self, level: float) -> None:
        if not self.column[0] <= level <= self.column[-1]:
            raise ColumnError(f"column level {level:g} V lies outside the driver's reach, "
                              f"{self.column[0]:.3f} to {self.column[-1]:.3f} V")

    def pixel_at(self, level: float) -> float:
        self._reach(level)
        return float(np.interp(level, self.column, self.pixel))

    def gain_at(self, level: float) -> float:
        self._reach(level)
        return float(np.interp(level, self.column, self.slope))

    def current_at(self, level: float) -> float:
        if self.current is None:
            raise ColumnError("this transfer holds no column current")
        self._reach(level)
        return float(np.interp(level, self.column, self.current))


def identity() -> Transfer:
    """A resistor carries no DC current into the block's capacitive input, so the column follows the pixel."""
    levels = np.linspace(0.0, 1.8, 3)
    return Transfer(levels, levels)


def sweep_deck(corner: kit.Corner, driver: Driver) -> str:
    start, stop, step = SWEEP
    return "\n".join([
        f"* {driver.name} at DC, {corner.name}", kit.model_lines(corner).rstrip("\n"), f".include {COLUMN}",
        f"vdd vdd 0 {corner.vdd:g}", f"vpixel {PIXEL} 0 {start:g}", driver.instance("column"),
        ".control", "set nobreak", f"dc vpixel {start:g} {stop:g} {step:g}", "print v(column) i(vdd)", ".endc",
        ".end"]) + "\n"


def parse_sweep(output: str) -> Transfer:
    rows = ngspice.table(output, ["v-sweep", "v(column)", "i(vdd)"])
    start, stop, step = SWEEP
    count = round((stop - start) / step) + 1
    if len(rows) != count:
        raise ColumnError(f"the sweep holds {len(rows)} points, not {count}")
    values = np.array(rows)
    # the drain current of the follower is the column current, since the bias current comes from ground
    return Transfer(values[:, 0], values[:, 1], -values[:, 2])


def transfer(corner: kit.Corner, driver: Driver, folder: Path) -> Transfer:
    if driver.kind != "follower":
        return identity()
    return parse_sweep(ngspice.run(sweep_deck(corner, driver), Path(folder), "sweep"))


# Settling

def settling_deck(corner: kit.Corner, driver: Driver, mapping: Transfer, window: float = WINDOW) -> str:
    low, high = (mapping.pixel_at(level) for level in LEVELS)
    up, down = STEP_AT, STEP_AT + window
    # The run goes 1 ns past the last window, whose end ngspice can miss by a rounding step
    return "\n".join([
        f"* {driver.name} stepped across the column range, {corner.name}", kit.model_lines(corner).rstrip("\n"),
        f".include {COLUMN}", f"vdd vdd 0 {corner.vdd:g}",
        f"vpixel {PIXEL} 0 pwl(0 {low:.9g} {up:g} {low:.9g} {up + 0.5e-9:g} {high:.9g} "
        f"{down:g} {high:.9g} {down + 0.5e-9:g} {low:.9g})",
        driver.instance("column"), ".options reltol=1e-4",
        ".control", "set nobreak", f"tran 0.05n {down + window + 1e-9:g} 0 0.05n", "print v(column)", ".endc",
        ".end"]) + "\n"


def settling_time(times, values, start: float, stop: float, tolerance: float = SETTLE_TOLERANCE) -> float:
    """Time from start until the column stays within tolerance of its level at stop, in s."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ColumnError("times and levels differ in length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ColumnError("a time or level is not finite")
    if np.any(np.diff(times) <= 0):
        raise ColumnError("time does not rise")
    if not times[0] <= start < stop <= times[-1]:
        raise ColumnError(f"the window {start:g} to {stop:g} s lies outside the run")
    inside = (times > start) & (times < stop)
    if inside.sum() < 2:
        raise ColumnError(f"fewer than two points between {start:g} and {stop:g} s")
    grid = np.concatenate([[start], times[inside], [stop]])
    levels = np.interp(grid, times, values)
    final = levels[-1]
    away = np.nonzero(np.abs(levels - final) > tolerance)[0]
    if len(away) == 0:
        return 0.0
    last = away[-1]
    # crossing of the tolerance band's edge between the last point outside and the next
    edge = final + math.copysign(tolerance, levels[last] - final)
    fraction = (edge - levels[last]) / (levels[last + 1] - levels[last])
    return float(grid[last] + fraction * (grid[last + 1] - grid[last]) - start)


def settling(corner: kit.Corner, driver: Driver, mapping: Transfer, folder: Path, window: float = WINDOW) -> dict:
    """Settling of the column after the rise from the bottom of its range to the top and after the fall."""
    output = ngspice.run(settling_deck(corner, driver, mapping, window), Path(folder), "settling")
    rows = np.array(ngspice.table(output, ["time", "v(column)"]))
    if len(rows) < 3:
        raise ColumnError("the settling run holds fewer than three points")
    times, values = rows[:, 0], rows[:, 1]
    found = {"corner": corner.name, "driver": driver.name}
    for name, start, level in (("rise", STEP_AT, LEVELS[1]), ("fall", STEP_AT + window, LEVELS[0])):
        stop = start + window
        final = float(np.interp(stop, times, values))
        if abs(final - level) > SETTLE_TOLERANCE:
            raise ColumnError(f"{driver.name} at {corner.name}: the column ends the {name} at {final:.4f} V, "
                              f"not within 1 mV of {level:g} V after {window * 1e9:g} ns")
        found[f"{name}_ns"] = 1e9 * settling_time(times, values, start, stop)
    return found


def slow(rows: list[dict], limit: float = SETTLE_MAX_NS) -> list[str]:
    """Every step of the source follower that settles later than the limit."""
    found = []
    for row in rows:
        if row["driver"] != FOLLOWER.name:
            continue
        for name in ("rise", "fall"):
            try:
                value = float(row[f"{name}_ns"])
            except (KeyError, TypeError, ValueError) as error:
                raise ColumnError(f"garbled settling run: {row!r}") from error
            if not math.isfinite(value) or value < 0:
                raise ColumnError(f"garbled settling run: {row!r}")
            if value > limit:
                found.append(f"{row['corner']}: the {name} settles in {value:.2f} ns, over {limit:g} ns")
    return found


# Deck rewrite

def statements(lines: list[str]) -> list[tuple[int, int]]:
    """First and past-the-end line of each element line with its continuation lines."""
    spans = []
    for number, line in enumerate(lines):
        if line.startswith("+") and spans:
            spans[-1] = (spans[-1][0], number + 1)
        elif line.strip() and not line.lstrip().startswith("*"):
            spans.append((number, number + 1))
    return spans


def number(text: str) -> float | None:
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parameters(lines: list[str]) -> dict:
    """Every .param value of the deck that is a plain number, the last definition of a name winning."""
    values = {}
    for line in lines:
        if line.strip().lower().startswith(".param"):
            for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                values[name.lower()] = number(text)
    return values


def rewrite(text: str, driver: Driver, mapping: Transfer) -> str:
    """The deck with its source vvin moved from vin to the pixel node and the driver between the two.

    Every level of the source is the pixel level of that column level, and a step on a level is divided
    by the driver's gain there, so the deck's steps stay referred to the column line. In the decision
    bench the trnoise source between vvin and vin moves with it to the pixel node, where its .noise
    analysis refers the noise.
    """
    lines = text.splitlines()
    spans = statements(lines)
    sources = [span for span in spans if lines[span[0]].split()[0].lower() == "vvin"]
    if len(sources) != 1:
        raise ColumnError(f"expected the source vvin once in the deck, found it {len(sources)} times")
    if any(re.search(rf"\b{PIXEL}\b", lines[start], re.IGNORECASE) for start, _ in spans):
        raise ColumnError(f"the deck already has a net named {PIXEL}")
    start, end = sources[0]
    words = lines[start].split()
    if len(words) < 4 or words[2] != "0":
        raise ColumnError(f"the source vvin does not drive a net against ground: {lines[start].strip()!r}")

    # net that the source drives
    if words[1].lower() == "vin":
        words[1] = PIXEL
        lines[start] = " ".join(words)
    else:
        series = [span for span in spans if lines[span[0]].split()[1:3] == ["vin", words[1]]]
        if len(series) != 1:
            raise ColumnError(f"expected one element from vin to {words[1]}, found {len(series)}")
        other = lines[series[0][0]].split()
        other[1] = PIXEL
        lines[series[0][0]] = " ".join(other)

    # levels of the source, as pixel levels
    values = parameters(lines)
    used = {}

    def pixel_level(match) -> str:
        name, sign, step = match.group(1).lower(), match.group(2), match.group(3)
        if values.get(name) is None:
            raise ColumnError(f"the source's level {match.group(0)} is not a column level with a value")
        used.setdefault(name, False)
        if sign is None:
            return f"{{pixel_{name}}}"
        used[name] = True
        return f"{{pixel_{name}{sign}({step})/gain_{name}}}"

    for index in range(start, end):
        for found in re.findall(r"\{[^{}]*\}", lines[index]):
            if not EXPRESSION.fullmatch(found):
                raise ColumnError(f"the source's level {found} is neither a level nor a level and a step")
        lines[index] = EXPRESSION.sub(pixel_level, lines[index])
    if not used:
        raise ColumnError("the source vvin has no level to map")

    driver_lines = [f"* {driver.name} from the pixel node to vin", f".include {COLUMN}", driver.instance()]
    settings = []
    for name, stepped in used.items():
        settings.append(f"pixel_{name}={mapping.pixel_at(values[name]):.9g}")
        if stepped:
            settings.append(f"gain_{name}={mapping.gain_at(values[name]):.9g}")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends or ends[-1] < end:
        raise ColumnError("the deck has no .end line after its source")
    lines = lines[:end] + driver_lines + lines[end:ends[-1]] + [".param " + " ".join(settings)] + lines[ends[-1]:]
    return "\n".join(lines) + "\n"


# Runs

def offset_deck(corner: kit.Corner, driver: Driver, mapping: Transfer, vcol: float, history_name: str,
                netlist: Path = NETLIST) -> str:
    first_rd, first_calib = history.levels(history_name, vcol)
    text = benches.deck("offset", corner, {"vcol": vcol, "first_rd": first_rd, "first_calib": first_calib}, None,
                        netlist=netlist, extracted=True)
    return text if driver.kind == "ideal" else rewrite(text, driver, mapping)


def decision_deck(corner: kit.Corner, driver: Driver, mapping: Transfer, vcol: float,
                  netlist: Path = NETLIST) -> str:
    text = benches.deck("decision", corner, {"vcol": vcol}, None, netlist=netlist, extracted=True)
    return text if driver.kind == "ideal" else rewrite(text, driver, mapping)


def decision_figures(output: str) -> dict:
    """errors and t_decide_ns, where the bench printed no decision time only if a row had no edge."""
    if "no decision edge on" in output:
        return {"errors": ngspice.printed(output, ["errors"])["errors"], "t_decide_ns": None}
    return ngspice.printed(output, ["errors", "t_decide_ns"])


def cases(corners) -> list[tuple]:
    return [(name, vcol, history_name) for name in corners for vcol in LEVELS for history_name in HISTORIES]


def mapping_of(driver: Driver, mappings: dict, corner_name: str) -> Transfer:
    return mappings[corner_name] if driver.kind == "follower" else identity()


def run_offset(driver: Driver, case: tuple, mappings: dict, folder: Path, netlist: Path) -> dict:
    name, vcol, history_name = case
    text = offset_deck(kit.corner_by_name(name), driver, mapping_of(driver, mappings, name), vcol, history_name,
                       netlist)
    residual = offset.measure(text, Path(folder) / f"{name}_{driver.tag}_offset_{vcol:g}_{history_name}")
    return {"bench": "offset", "corner": name, "driver": driver.name, "ohms": driver.ohms, "vcol": vcol,
            "history": history_name, "residual_mv": residual}


def run_decision(driver: Driver, name: str, vcol: float, mappings: dict, folder: Path, netlist: Path) -> dict:
    text = decision_deck(kit.corner_by_name(name), driver, mapping_of(driver, mappings, name), vcol, netlist)
    output = ngspice.run(text, Path(folder) / f"{name}_{driver.tag}_decision_{vcol:g}", "decision")
    return {"bench": "decision", "corner": name, "driver": driver.name, "ohms": driver.ohms, "vcol": vcol,
            **decision_figures(output)}


# Largest source resistance

def bracket(rows: list[dict], required: list[tuple]) -> tuple[float, float]:
    """The largest resistance whose offset stayed within OFFSET_MAX_MV at every case and the smallest that did not."""
    if not rows:
        raise ColumnError("no run to judge")
    by_ohms = {}
    for row in rows:
        try:
            ohms = float(row["ohms"])
            key = (row["corner"], float(row["vcol"]), row["history"])
            value = float(row["residual_mv"])
        except (KeyError, TypeError, ValueError) as error:
            raise ColumnError(f"garbled run: {row!r}") from error
        if not (math.isfinite(ohms) and ohms >= 0 and math.isfinite(value)):
            raise ColumnError(f"garbled run: {row!r}")
        if key in by_ohms.setdefault(ohms, {}):
            raise ColumnError(f"two runs of {key!r} at {ohms:g} Ohm")
        by_ohms[ohms][key] = value
    for ohms, found in by_ohms.items():
        missing = [case for case in required if (case[0], float(case[1]), case[2]) not in found]
        if missing:
            raise ColumnError(f"{ohms:g} Ohm has no run at {missing[0]!r}")
    passed = [ohms for ohms, found in by_ohms.items() if all(abs(value) <= OFFSET_MAX_MV for value in found.values())]
    failed = [ohms for ohms in by_ohms if ohms not in passed]
    if not passed:
        raise ColumnError(f"no source resistance kept the offset within {OFFSET_MAX_MV:g} mV")
    if not failed:
        raise ColumnError(f"every source resistance kept the offset within {OFFSET_MAX_MV:g} mV, so there is no "
                          "upper end to search from")
    low, high = max(passed), min(failed)
    if low > high:
        raise ColumnError(f"the offset is not monotonic in the resistance: {low:g} Ohm kept it within "
                          f"{OFFSET_MAX_MV:g} mV and {high:g} Ohm did not")
    return low, high


def middle(low: float, high: float) -> float:
    """Next resistance to try, halfway on a log scale, rounded to three digits."""
    value = high / 2 if low <= 0 else math.sqrt(low * high)
    return float(f"{value:.3g}")


def closed(low: float, high: float) -> bool:
    return low > 0 and high <= RATIO * low


def search(rows: list[dict], corners, mappings: dict, folder: Path, netlist: Path) -> tuple[list[dict], float, float]:
    """Bisect the source resistance from the bracket of the runs so far; the runs of every step are returned."""
    required = cases(corners)
    found = list(rows)
    low, high = bracket(found, required)
    steps = 0
    while not closed(low, high):
        if steps == STEPS_MAX:
            raise ColumnError(f"the bracket {low:g} to {high:g} Ohm is still open after {STEPS_MAX} steps")
        driver = resistor(middle(low, high))
        found += ngspice.run_all(required, lambda case: run_offset(driver, case, mappings, folder, netlist))
        low, high = bracket(found, required)
        steps += 1
    return found, low, high


# Study

def uncommitted(paths) -> list[str]:
    try:
        found = subprocess.run(["git", "-C", str(kit.ROOT), "status", "--porcelain", "--", *paths],
                               capture_output=True, text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ColumnError(f"git cannot list the changed files: {error}") from error
    return [line[3:] for line in found]


def provenance(netlist: Path, origin: str | None) -> dict:
    """Commit, uncommitted inputs and date of the run, and the netlist by its hash."""
    try:
        commit = subprocess.run(["git", "-C", str(kit.ROOT), "log", "-1", "--format=%h"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ColumnError(f"git cannot name the commit: {error}") from error
    if not commit:
        raise ColumnError("git named no commit")
    # A netlist from this tree depends on its layout and sizing, one from elsewhere only on the benches here
    inputs = ["benches/col_disc"]
    if origin is None:
        inputs += ["layout", "generators", "design", "azocol/sizing.py", "azocol/col_disc", "azocol/netlist.py", "azocol.toml",
                   "signoff/col_disc.toml"]
    return {"origin": origin or "make extract in this tree",
            "hash": hashlib.sha256(netlist.read_bytes()).hexdigest()[:12], "commit": commit,
            "changed": uncommitted(inputs), "date": datetime.date.today().isoformat()}


def follower_sizes(path: Path = COLUMN) -> dict:
    """Devices and settings of the source follower as column.sp holds them."""
    if not path.is_file():
        raise ColumnError(f"missing: {path}")
    lines = path.read_text().splitlines()
    heads = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", "column_follower"]]
    if len(heads) != 1:
        raise ColumnError(f"{path} does not hold column_follower exactly once")
    settings = {name: number(text) for name, text in re.findall(r"(\w+)=(\S+)", lines[heads[0]])}
    devices = []
    for line in lines[heads[0] + 1:]:
        if line.strip().lower() == ".ends":
            break
        words = line.split()
        if len(words) > 5 and words[5].startswith("sky130_fd_pr__"):
            size = dict(re.findall(r"(\w+)=(\S+)", line))
            devices.append({"name": words[0], "device": words[5].removeprefix("sky130_fd_pr__"),
                            "w": float(size["w"]), "l": float(size["l"]), "m": int(size.get("m", 1))})
    if not devices:
        raise ColumnError(f"{path}: column_follower holds no device")
    return {"devices": devices, "settings": settings}


def study(folder: Path, corners=CORNERS, netlist: Path = NETLIST, origin: str | None = None) -> dict:
    """Offsets and decisions through every driver, and the largest source resistance that holds 1 mV.

    origin says where the netlist was extracted, when not by make extract in this tree.
    """
    corners = [kit.corner_by_name(name).name for name in corners]
    folder = Path(folder)
    try:
        netlist = history.copied(netlist, folder)
    except history.HistoryError as error:
        raise ColumnError(str(error)) from error
    mappings = dict(zip(corners, ngspice.run_all(
        corners, lambda name: transfer(kit.corner_by_name(name), FOLLOWER, folder / f"{name}_follower_sweep"))))
    currents = [{"corner": name, "vcol": level, "ua": 1e6 * mappings[name].current_at(level),
                 "pixel": mappings[name].pixel_at(level), "gain": mappings[name].gain_at(level)}
                for name in corners for level in LEVELS]

    placed = [driver for driver in DRIVERS if driver.kind != "ideal"]
    settled = ngspice.run_all([(name, driver) for name in corners for driver in placed], lambda job: settling(
        kit.corner_by_name(job[0]), job[1], mapping_of(job[1], mappings, job[0]),
        folder / f"{job[0]}_{job[1].tag}_settling"))

    # every offset and decision run of the drivers at once
    jobs = [("offset", driver, case) for driver in DRIVERS for case in cases(corners)]
    jobs += [("decision", driver, (name, vcol)) for driver in DRIVERS for name in corners for vcol in LEVELS]

    def one(job):
        bench, driver, case = job
        if bench == "offset":
            return run_offset(driver, case, mappings, folder, netlist)
        return run_decision(driver, *case, mappings, folder, netlist)

    runs = ngspice.run_all(jobs, one)
    offset_rows = [row for row in runs if row["bench"] == "offset"]
    decisions = [row for row in runs if row["bench"] == "decision"]

    series = [row for row in offset_rows if row["driver"] != FOLLOWER.name]
    searched, low, high = search(series, corners, mappings, folder, netlist)
    return {**provenance(netlist, origin), "corners": corners, "sizes": follower_sizes(), "currents": currents,
            "settling": settled, "offsets": offset_rows, "decisions": decisions,
            "searched": searched[len(series):], "largest_ohms": low,
            "smallest_failing_ohms": high}


def worst_by_resistance(rows: list[dict]) -> list[dict]:
    """The run of greatest offset magnitude at each source resistance, in order of resistance."""
    worst = {}
    for row in rows:
        ohms = float(row["ohms"])
        if ohms not in worst or abs(row["residual_mv"]) > abs(worst[ohms]["residual_mv"]):
            worst[ohms] = row
    return [worst[ohms] for ohms in sorted(worst)]


def study_table(result: dict) -> str:
    changed = ", ".join(result["changed"])
    lines = [f"Extracted netlist from {result['origin']} (sha256 {result['hash']}), benches of commit "
             f"{result['commit']}" + (f" with uncommitted changes in {changed}" if changed else "")
             + f", run on {result['date']}.", ""]

    sizes = result["sizes"]
    lines += ["| Device | Kit device | W (um) | L (um) | Multiplier |", "| --- | --- | --- | --- | --- |"]
    lines += [f"| {device['name']} | {device['device']} | {device['w']:g} | {device['l']:g} | {device['m']} |"
              for device in sizes["devices"]]
    settings = sizes["settings"]
    lines += ["", f"Bias current {1e6 * settings['icol']:g} uA into the mirror diode, row-select gate at "
              f"{settings['vselect']:g} V, column line {1e12 * settings['cline']:g} pF.", ""]

    lines += ["| Corner | vcol (V) | Pixel node (V) | Follower gain | Column current (uA) |",
              "| --- | --- | --- | --- | --- |"]
    lines += [f"| {row['corner']} | {row['vcol']:g} | {row['pixel']:.4f} | {row['gain']:.4f} | {row['ua']:.1f} |"
              for row in result["currents"]]

    lines += ["", "| Corner | Driver | Rise 0.35 V to 0.65 V, to 1 mV (ns) | Fall 0.65 V to 0.35 V, to 1 mV (ns) |",
              "| --- | --- | --- | --- |"]
    lines += [f"| {row['corner']} | {row['driver']} | {row['rise_ns']:.2f} | {row['fall_ns']:.2f} |"
              for row in result["settling"]]
    found = slow(result["settling"])
    lines += [""] + ([f"slow: {text}" for text in found] or
                     [f"The source follower settles within {SETTLE_MAX_NS:g} ns at every corner."])

    offsets_by = {(row["corner"], row["driver"], row["vcol"], row["history"]): row["residual_mv"]
                  for row in result["offsets"]}
    decisions_by = {(row["corner"], row["driver"], row["vcol"]): row for row in result["decisions"]}
    lines += ["", "| Corner | Driver | vcol (V) | Offset after a rise (mV) | Offset after a fall (mV) | "
              "Decision errors | Decision time (ns) |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for name in result["corners"]:
        for driver in DRIVERS:
            for vcol in LEVELS:
                decision = decisions_by[(name, driver.name, vcol)]
                time = "no edge" if decision["t_decide_ns"] is None else f"{decision['t_decide_ns']:.2f}"
                cells = " | ".join(f"{offsets_by[(name, driver.name, vcol, history_name)]:+.3f}"
                                   for history_name in HISTORIES)
                lines.append(f"| {name} | {driver.name} | {vcol:g} | {cells} | {decision['errors']:g} | {time} |")

    lines += ["", "The offset is referred to the column line. The decision bench runs its own rows, among them a "
              "300 mV hit from 0.35 V to 0.65 V, and takes no history."]

    series = [row for row in result["offsets"] if row["driver"] != FOLLOWER.name] + result["searched"]
    lines += ["", "| Source resistance (kOhm) | Worst offset (mV) | Where | Within 1 mV |", "| --- | --- | --- | --- |"]
    for row in worst_by_resistance(series):
        within = "yes" if all(abs(other["residual_mv"]) <= OFFSET_MAX_MV for other in series
                              if float(other["ohms"]) == float(row["ohms"])) else "no"
        ohms = "0 (ideal source)" if row["ohms"] == 0 else f"{row['ohms'] / 1e3:g}"
        lines.append(f"| {ohms} | {row['residual_mv']:+.3f} | {row['corner']}, vcol {row['vcol']:g} V, "
                     f"after a {row['history']} | {within} |")
    lines += ["", f"Largest source resistance with the offset within {OFFSET_MAX_MV:g} mV at every corner, history "
              f"and level: {result['largest_ohms'] / 1e3:g} kOhm ({result['smallest_failing_ohms'] / 1e3:g} kOhm "
              f"did not hold)."]
    return "\n".join(lines) + "\n"
