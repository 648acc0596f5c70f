"""Decision time against overdrive and the wake-up waveform of col_disc on the extracted netlist, for the datasheet."""

import json
import math
import re
from pathlib import Path

import numpy as np

from azocol import benches, column, history, kit, ngspice

OUTPUT = kit.ROOT / "design" / "col_disc_curves.json"
NETLIST = benches.EXTRACTED
CORNERS = ("tt", "slow_cold")
OVERDRIVES_MV = (0.5, 1, 2, 5, 10, 20, 50, 100)
VCOL = 0.5
# A hit in the second row of the offset bench follows a miss in its first, and a miss follows a hit,
# so out has an edge at the second strobe either way.
POLARITIES = {"hit": (1, "miss"), "miss": (-1, "hit")}

# The offset bench's second strobe rises at 420 ns and falls 15 ns later. An edge of out after the
# strobe has fallen is no decision of that strobe.
STROBE_AFTER = 400e-9
WINDOW = 15e-9
STOP = 440e-9

WAKE_CORNER = "tt"
WAKE_PARAMS = {"shift": 0.15, "polarity": 1}
WAKE_RELEASE = 100e-9
# the release, the local bias node's settling and the first three strobes (340, 500 and 660 ns)
WAKE_STOP = 700e-9
WAKE_SIGNALS = {"pd": "v(pd)", "vbp": "v(xdut.vbp)", "latch": "v(latch)", "out": "v(out)"}

# Points that a straight line between the kept ones passes within this are dropped
TOLERANCE = 0.005


class CurveError(Exception):
    pass


# Measurement

def series(times, values) -> tuple[np.ndarray, np.ndarray]:
    """A waveform as two arrays, refused unless time rises and every point is finite."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise CurveError("times and values differ in length or hold fewer than two points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise CurveError("a time or value is not finite")
    if np.any(np.diff(times) <= 0):
        raise CurveError("time does not rise")
    return times, values


def crossing(times, values, level: float, start: float, window: float, rising: bool) -> float:
    """Time after start at which values first cross level in the given direction, within the window, in s.

    The signal must sit on the far side of level at start, and an edge past the window or none raises.
    """
    times, values = series(times, values)
    if not times[0] <= start < times[-1]:
        raise CurveError(f"{start:g} s lies outside the run, {times[0]:g} to {times[-1]:g} s")
    sign = 1.0 if rising else -1.0
    past = sign * (values - level) >= 0
    if sign * (np.interp(start, times, values) - level) >= 0:
        raise CurveError(f"the signal is already {'above' if rising else 'below'} {level:g} V at {start:g} s")
    later = np.nonzero(past & (times > start))[0]
    if len(later) == 0:
        raise CurveError(f"no {'rising' if rising else 'falling'} edge through {level:g} V after {start:g} s")
    index = later[0]
    if times[index - 1] < start:
        before_time, before_value = start, float(np.interp(start, times, values))
    else:
        before_time, before_value = times[index - 1], values[index - 1]
    fraction = (level - before_value) / (values[index] - before_value)
    found = before_time + fraction * (times[index] - before_time) - start
    if found > window:
        raise CurveError(f"the edge comes {found * 1e9:.3f} ns after {start:g} s, past the window of "
                         f"{window * 1e9:g} ns")
    return float(found)


def decision_time(names: list[str], rows: list[list[float]], vdd: float, rising: bool) -> float:
    """Strobe to out at half supply at the offset bench's second strobe, in ns."""
    for name in ("v(latch)", "v(out)"):
        if name not in names:
            raise CurveError(f"the run holds no {name}")
    values = np.array(rows)
    times = values[:, 0]
    latch = values[:, names.index("v(latch)")]
    out = values[:, names.index("v(out)")]
    half = vdd / 2
    # the strobe rises 20 ns after STROBE_AFTER, so a 40 ns window finds it and no other
    strobe = STROBE_AFTER + crossing(times, latch, half, STROBE_AFTER, 40e-9, True)
    return 1e9 * crossing(times, out, half, strobe, WINDOW, rising)


def decimate(times, values, tolerance: float = TOLERANCE) -> list[int]:
    """Indices of the points to keep, so that straight lines between them stay within tolerance of every point."""
    times, values = series(times, values)
    if not tolerance > 0:
        raise CurveError(f"tolerance {tolerance!r} is not positive")
    kept = {0, len(times) - 1}
    spans = [(0, len(times) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = values[first] + (values[last] - values[first]) * (times[inner] - times[first]) / (
            times[last] - times[first])
        errors = np.abs(values[inner] - line)
        worst = int(np.argmax(errors))
        if errors[worst] > tolerance:
            middle = int(inner[worst])
            kept.add(middle)
            spans += [(first, middle), (middle, last)]
    return sorted(kept)


# Decks

def replace_control(text: str, control: str) -> str:
    try:
        return history.replace_control(text, control)
    except history.HistoryError as error:
        raise CurveError(str(error)) from error


def overdrive_deck(corner: kit.Corner, polarity: str, overdrive_mv: float, netlist: Path, vcol: float = VCOL) -> str:
    sign, first = POLARITIES[polarity]
    first_rd, first_calib = history.levels(first, vcol)
    text = benches.deck("offset", corner, {"vcol": vcol, "vdiff": sign * overdrive_mv / 1e3, "first_rd": first_rd,
                                           "first_calib": first_calib}, None, netlist=netlist, extracted=True)
    return replace_control(text, ".control\nset noaskquit\nset filetype=ascii\n"
                                 f"tran 0.1n {STOP * 1e9:g}n 0 0.5n\nwrite edges.raw v(latch) v(out)\n")


def wake_deck(corner: kit.Corner, netlist: Path) -> str:
    text = benches.deck("wake", corner, WAKE_PARAMS, None, netlist=netlist, extracted=True)
    return replace_control(text, ".control\nset noaskquit\nset filetype=ascii\n"
                                 f"tran 0.1n {WAKE_STOP * 1e9:g}n 0 0.5n\n"
                                 f"write wake.raw {' '.join(WAKE_SIGNALS.values())}\n")


def read_run(path: Path) -> tuple[list[str], list[list[float]]]:
    try:
        return history.read_raw(path)
    except history.HistoryError as error:
        raise CurveError(str(error)) from error


# Study

def study(folder: Path, netlist: Path = NETLIST, corners=CORNERS, overdrives=OVERDRIVES_MV,
          origin: str = "signoff run") -> dict:
    folder = Path(folder)
    source = Path(netlist).resolve()
    try:
        netlist = history.copied(source, folder)
        made = column.provenance(netlist, origin)
    except (history.HistoryError, column.ColumnError) as error:
        raise CurveError(str(error)) from error

    jobs = [(name, polarity, overdrive) for name in corners for polarity in POLARITIES for overdrive in overdrives]

    def one(job):
        name, polarity, overdrive = job
        corner = kit.corner_by_name(name)
        run_folder = folder / f"{name}_{polarity}_{overdrive:g}mv"
        ngspice.run(overdrive_deck(corner, polarity, overdrive, netlist), run_folder, "edges")
        names, rows = read_run(run_folder / "edges.raw")
        try:
            return decision_time(names, rows, corner.vdd, polarity == "hit")
        except CurveError as error:
            raise CurveError(f"{name}, {polarity} at {overdrive:g} mV: {error}") from error

    def wake():
        corner = kit.corner_by_name(WAKE_CORNER)
        ngspice.run(wake_deck(corner, netlist), folder / "wake", "wake")
        return read_run(folder / "wake" / "wake.raw")

    found = ngspice.run_all([*jobs, "wake"], lambda job: wake() if job == "wake" else one(job))
    times = iter(found[:-1])
    decision = {name: {polarity: [] for polarity in POLARITIES} for name in corners}
    for name, polarity, _ in jobs:
        decision[name][polarity].append(round(next(times), 4))

    names, rows = found[-1]
    values = np.array(rows)
    signals = {}
    for signal, vector in WAKE_SIGNALS.items():
        if vector not in names:
            raise CurveError(f"the wake run holds no {vector}")
        trace = values[:, names.index(vector)]
        kept = decimate(values[:, 0], trace)
        signals[signal] = {"time_ns": [round(1e9 * values[index, 0], 3) for index in kept],
                           "volts": [round(float(trace[index]), 4) for index in kept]}
    named = source.relative_to(kit.ROOT) if source.is_relative_to(kit.ROOT) else source
    return {**made, "netlist": str(named), "vcol": VCOL,
            "overdrive_mv": list(overdrives), "window_ns": round(WINDOW * 1e9, 3), "decision_ns": decision,
            "wake": {"corner": WAKE_CORNER, "release_ns": WAKE_RELEASE * 1e9, **WAKE_PARAMS,
                     "tolerance_v": TOLERANCE, "signals": signals}}


def write(result: dict, path: Path = OUTPUT) -> Path:
    """The result as JSON with every list of numbers on one line, so a new run reads as a short diff."""
    text = re.sub(r"\[\s*([-+0-9.eE,\s]+?)\s*\]",
                  lambda match: "[" + ", ".join(item.strip() for item in match.group(1).split(",")) + "]",
                  json.dumps(result, indent=1))
    Path(path).write_text(text + "\n")
    return Path(path)


def finite_list(value, length: int | None, where: str) -> list[float]:
    if not isinstance(value, list) or (length is not None and len(value) != length):
        raise CurveError(f"{where} is not a list of {length if length is not None else 'some'} numbers")
    try:
        numbers = [float(item) for item in value]
    except (TypeError, ValueError) as error:
        raise CurveError(f"{where} holds a value that is not a number") from error
    if not all(math.isfinite(number) for number in numbers):
        raise CurveError(f"{where} holds a value that is not finite")
    return numbers


def load(path: Path = OUTPUT, corners=CORNERS) -> dict:
    """The curves as written by study, refused if the file is missing, garbled or lacks a corner or signal."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"missing: {path} (azocol sim curves)")
    try:
        result = json.loads(path.read_text())
        for key in ("commit", "date", "hash", "netlist"):
            if not isinstance(result[key], str) or not result[key]:
                raise CurveError(f"{path}: {key} is empty")
        overdrives = finite_list(result["overdrive_mv"], None, f"{path}: overdrive_mv")
        for name in corners:
            for polarity in POLARITIES:
                finite_list(result["decision_ns"][name][polarity], len(overdrives),
                            f"{path}: {name}, {polarity}")
        for signal in WAKE_SIGNALS:
            trace = result["wake"]["signals"][signal]
            times = finite_list(trace["time_ns"], None, f"{path}: {signal} time")
            finite_list(trace["volts"], len(times), f"{path}: {signal} levels")
            if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
                raise CurveError(f"{path}: the time of {signal} does not rise")
    except json.JSONDecodeError as error:
        raise CurveError(f"{path} is not JSON: {error}") from error
    except (KeyError, TypeError) as error:
        raise CurveError(f"{path} lacks {error}") from error
    return result


def study_table(result: dict) -> str:
    changed = ", ".join(result["changed"])
    lines = [f"Extracted netlist {result['netlist']} of a {result['origin']} (sha256 {result['hash']}), benches of "
             f"commit {result['commit']}" + (f" with uncommitted changes in {changed}" if changed else "")
             + f", run on {result['date']}.", ""]
    corners = list(result["decision_ns"])
    header = " | ".join(f"{name}, {polarity} (ns)" for name in corners for polarity in POLARITIES)
    lines += [f"| Overdrive (mV) | {header} |", "| --- |" + " --- |" * (len(corners) * len(POLARITIES))]
    for index, overdrive in enumerate(result["overdrive_mv"]):
        cells = " | ".join(f"{result['decision_ns'][name][polarity][index]:.3f}"
                           for name in corners for polarity in POLARITIES)
        lines.append(f"| {overdrive:g} | {cells} |")
    kept = sum(len(trace["time_ns"]) for trace in result["wake"]["signals"].values())
    lines += ["", f"Wake-up waveform at {result['wake']['corner']}: {kept} points kept over "
              f"{len(result['wake']['signals'])} signals."]
    return "\n".join(lines) + "\n"
