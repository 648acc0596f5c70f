"""The residual offset of col_disc after each kind of previous row, and the nets that keep its memory.

A history is the column line's level during the previous row's rd and during its calib. The offset
bench takes it as its first row (first_rd, first_calib) and measures the flip point of the second row.
"""

import bisect
import math
import shutil
from pathlib import Path

from azocol import benches, current, kit, ngspice, offset

# ends of the input range, where the specification judges the offset without mismatch
LOW, HIGH = 0.35, 0.65
LEVELS = (LOW, HIGH)
# step of the rows whose column line stays put, a clear decision either way
SMALL = 0.010
HISTORIES = ("miss", "hit", "rise", "fall")
ABOUT = {
    "miss": "a 10 mV miss at the same level",
    "hit": "a 10 mV hit at the same level",
    "rise": "a full-range rise, 0.35 V at rd to 0.65 V at calib",
    "fall": "a full-range fall, 0.65 V at rd to 0.35 V at calib",
}
# The shift between histories and the offset after any of them, without mismatch (issue 18, and the
# offset_nominal row of the specification)
SHIFT_MAX_MV = 0.2
NOMINAL_MAX_MV = 1.0
# The bench's 0.1 mV bracket leaves each flip point 0.05 mV uncertain and a shift 0.1 mV, half the
# bound, so the study searches down to 0.02 mV.
RESOLUTION_MV = 0.02
NETLIST = current.NETLIST
# the corners that signoff runs and the crossings
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot_high_supply", "fast_hot", "slow_cold_low_rc",
           "fast_cold_high_rc")

# Times of the offset bench's second row: rd rises at 280 ns and the strobe at 420 ns
RD_START = 280e-9
STROBE = 419.5e-9
# the input step of the run that gives each net's gain from the column line
GAIN_STEP = 1e-3
# nets that follow the column line by less than this are not referred to the input
GAIN_MIN = 0.2
# the two sides of the signal path, each compared as a difference as well
PAIRS = (("tp", "tn"), ("xxamp_o1", "xxamp_o2"), ("l1", "l2"))
PREFIX = "v(xdut."


class HistoryError(Exception):
    pass


def levels(history: str, vcol: float) -> tuple[float, float]:
    """The column line during the previous row's rd and calib, in V."""
    if history == "miss":
        return vcol, vcol - SMALL
    if history == "hit":
        return vcol, vcol + SMALL
    if history == "rise":
        return LOW, HIGH
    if history == "fall":
        return HIGH, LOW
    raise HistoryError(f"no history named {history!r}")


def flat(netlist: Path) -> Path:
    """The flat netlist by its absolute path, which every run folder can include."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise HistoryError(f"missing: {netlist} (make extract)")
    return netlist


def copied(netlist: Path, folder: Path, name: str = "col_disc.spice") -> Path:
    """The flat netlist copied into the study's folder, which every run of the study then reads.

    A sign-off run or make extract can rewrite the netlist while a long study runs.
    """
    source = flat(netlist)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = (folder / name).resolve()
    if copy != source:
        shutil.copyfile(source, copy)
    return copy


def study(corner_names: list[str], folder: Path, vcols=LEVELS, histories=HISTORIES,
          netlist: Path = NETLIST) -> list[dict]:
    """The nominal residual offset after each history, at each corner and level of the second row."""
    netlist = flat(netlist)
    jobs = [(name, vcol, history) for name in corner_names for vcol in vcols for history in histories]

    def one(job):
        name, vcol, history = job
        tag = f"{name}_{vcol:g}_{history}"
        residual = offset.run(name, None, vcol, Path(folder) / tag, levels(history, vcol),
                              extracted=True, netlist=netlist, resolution=RESOLUTION_MV)
        return {"corner": name, "vcol": vcol, "history": history, "residual_mv": residual}

    return ngspice.run_all(jobs, one)


def checked(rows: list[dict]) -> list[dict]:
    """The rows, refused if one lacks a figure, is not finite or repeats a point."""
    if not rows:
        raise HistoryError("no run to judge")
    seen = set()
    for row in rows:
        try:
            key = (row["corner"], float(row["vcol"]), row["history"])
            value = float(row["residual_mv"])
        except (KeyError, TypeError, ValueError) as error:
            raise HistoryError(f"garbled run: {row!r}") from error
        if not math.isfinite(value):
            raise HistoryError(f"residual that is not finite: {row!r}")
        if key in seen:
            raise HistoryError(f"two runs of {key!r}")
        seen.add(key)
    return rows


def shifts(rows: list[dict], histories=HISTORIES) -> list[dict]:
    """Per corner and level: the least and greatest offset over the histories and their difference.

    A point that lacks a run of any history is refused, since its shift would be understated.
    """
    points = {}
    for row in checked(rows):
        points.setdefault((row["corner"], float(row["vcol"])), {})[row["history"]] = float(row["residual_mv"])
    found = []
    for (corner, vcol), by_history in points.items():
        missing = [name for name in histories if name not in by_history]
        if missing:
            raise HistoryError(f"{corner} at vcol {vcol:g} V has no run after {', '.join(missing)}")
        least = min(by_history, key=by_history.get)
        greatest = max(by_history, key=by_history.get)
        found.append({"corner": corner, "vcol": vcol, "least": least, "greatest": greatest,
                      "shift_mv": by_history[greatest] - by_history[least],
                      "worst_mv": max(by_history.values(), key=abs)})
    return found


def worst(rows: list[dict]) -> dict:
    """The run with the offset of the greatest magnitude."""
    return max(checked(rows), key=lambda row: abs(float(row["residual_mv"])))


def worst_history(rows: list[dict]) -> str:
    """The history whose offset has the greatest magnitude at most points, the larger sum breaking a tie."""
    points = {}
    for row in checked(rows):
        points.setdefault((row["corner"], float(row["vcol"])), []).append(row)
    wins, totals = {}, {}
    for group in points.values():
        top = max(group, key=lambda row: abs(float(row["residual_mv"])))
        wins[top["history"]] = wins.get(top["history"], 0) + 1
        for row in group:
            totals[row["history"]] = totals.get(row["history"], 0.0) + abs(float(row["residual_mv"]))
    return max(totals, key=lambda name: (wins.get(name, 0), totals[name]))


def misses(rows: list[dict]) -> list[str]:
    """Every point whose shift passes SHIFT_MAX_MV and every run whose offset passes NOMINAL_MAX_MV."""
    found = []
    for point in shifts(rows):
        if point["shift_mv"] > SHIFT_MAX_MV:
            found.append(f"{point['corner']} at vcol {point['vcol']:g} V: shift {point['shift_mv']:.3f} mV "
                         f"({point['least']} to {point['greatest']}) over {SHIFT_MAX_MV:g} mV")
    for row in rows:
        if abs(float(row["residual_mv"])) > NOMINAL_MAX_MV:
            found.append(f"{row['corner']} at vcol {float(row['vcol']):g} V after a {row['history']}: "
                         f"{float(row['residual_mv']):+.3f} mV outside {NOMINAL_MAX_MV:g} mV")
    return found


def study_table(rows: list[dict], histories=HISTORIES) -> str:
    """Offset after each history and the shift, a line per corner and level, then every miss."""
    by_point = {}
    for row in checked(rows):
        by_point.setdefault((row["corner"], float(row["vcol"])), {})[row["history"]] = float(row["residual_mv"])
    header = " | ".join(f"After a {name} (mV)" for name in histories)
    lines = [f"| Corner | vcol (V) | {header} | Shift (mV) |", "| --- | --- | " + "--- | " * len(histories) + "--- |"]
    for point in shifts(rows, histories):
        values = by_point[(point["corner"], point["vcol"])]
        cells = " | ".join(f"{values[name]:+.3f}" for name in histories)
        lines.append(f"| {point['corner']} | {point['vcol']:g} | {cells} | {point['shift_mv']:.3f} |")
    found = misses(rows)
    lines += ["", f"worst history: {worst_history(rows)}"]
    lines += [f"miss: {text}" for text in found] or ["every shift within 0.2 mV and every offset within 1 mV"]
    return "\n".join(lines) + "\n"


# The nets that keep the memory

def node_deck(corner: kit.Corner, vcol: float, first: tuple[float, float], vdiff: float, netlist: Path) -> str:
    """The offset bench with one transient at the step vdiff in place of its search, every net written out."""
    text = benches.deck("offset", corner, {"vcol": vcol, "vdiff": vdiff, "first_rd": first[0],
                                           "first_calib": first[1]}, None, netlist=netlist, extracted=True)
    return replace_control(text, ".control\nset noaskquit\nset filetype=ascii\ntran 0.1n 440n 0 0.5n\n"
                                 "write nets.raw all\n")


def replace_control(text: str, control: str) -> str:
    """A bench with its control section, up to .endc, replaced."""
    start, end = text.find(".control"), text.find(".endc")
    if start < 0 or end < start:
        raise HistoryError("the bench has no control section")
    return text[:start] + control + text[end:]


def read_raw(path: Path) -> tuple[list[str], list[list[float]]]:
    """Names and rows (time first) of an ascii raw file of a transient; anything short of that raises."""
    path = Path(path)
    if not path.is_file():
        raise HistoryError(f"missing: {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise HistoryError(f"{path} is not an ascii raw file") from error
    names = [line.split()[1] for line in lines[start:start + count]]
    if not names or names[0] != "time":
        raise HistoryError(f"{path} is not a transient: its first vector is not time")
    numbers = []
    for line in lines[values:]:
        fields = line.split()
        if not fields:
            continue
        # a point starts with its index and the time, and its other values follow one per line
        at_start = len(numbers) % count == 0
        try:
            if len(fields) != (2 if at_start else 1) or (at_start and int(fields[0]) != len(numbers) // count):
                raise ValueError
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise HistoryError(f"{path}: garbled line {line.strip()!r}") from error
    if len(numbers) != count * points or points < 2:
        raise HistoryError(f"{path} holds {len(numbers)} values, not {count} for each of {points} points")
    rows = [numbers[index:index + count] for index in range(0, len(numbers), count)]
    if any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise HistoryError(f"{path}: time does not rise")
    return names, rows


def values_at(names: list[str], rows: list[list[float]], when: float) -> dict:
    """Every vector at a time, interpolated between points; a time outside the run raises."""
    times = [row[0] for row in rows]
    if not times[0] <= when <= times[-1]:
        raise HistoryError(f"{when:g} s lies outside the run, {times[0]:g} to {times[-1]:g} s")
    index = max(bisect.bisect_left(times, when), 1)
    before, after = rows[index - 1], rows[index]
    span = after[0] - before[0]
    fraction = (when - before[0]) / span if span > 0 else 0.0
    return {name: before[k] + fraction * (after[k] - before[k]) for k, name in enumerate(names)}


def inner(values: dict) -> dict:
    """The block's own nets, named without the probe, with the difference of each pair of PAIRS."""
    nets = {name[len(PREFIX):-1]: value for name, value in values.items()
            if name.startswith(PREFIX) and name.endswith(")")}
    for left, right in PAIRS:
        if left not in nets or right not in nets:
            raise HistoryError(f"the run has no net {left if left not in nets else right}")
        nets[f"{left}-{right}"] = nets[left] - nets[right]
    return nets


def ranking(first: dict, second: dict, stepped: dict, step: float = GAIN_STEP) -> list[dict]:
    """Each net's difference between two histories at the start of rd and at the strobe.

    first, second and stepped map "rd" and "strobe" to the inner nets of the run after the first history,
    after the second, and after the first with the input step. The gain of a net is its change at the
    strobe per volt of input step, and the difference at the strobe is referred to the input by it where
    the net follows the input by GAIN_MIN or more. The nets come in order of that figure's magnitude, and
    those that do not follow the input after them in order of their difference at the strobe.
    """
    found = []
    for phase in ("rd", "strobe"):
        for run in (first, second, stepped):
            if phase not in run:
                raise HistoryError(f"a run has no values at the {phase}")
    names = set(first["strobe"])
    for run in (second, stepped):
        for phase in ("rd", "strobe"):
            if set(run[phase]) != names or set(first[phase]) != names:
                raise HistoryError("the runs do not hold the same nets")
    for name in sorted(names):
        gain = (stepped["strobe"][name] - first["strobe"][name]) / step
        at_rd = second["rd"][name] - first["rd"][name]
        at_strobe = second["strobe"][name] - first["strobe"][name]
        referred = at_strobe / gain if abs(gain) >= GAIN_MIN else None
        found.append({"net": name, "rd_mv": 1e3 * at_rd, "strobe_mv": 1e3 * at_strobe, "gain": gain,
                      "referred_mv": None if referred is None else 1e3 * referred})
    return sorted(found, key=lambda row: (row["referred_mv"] is None,
                                          -abs(row["referred_mv"] if row["referred_mv"] is not None
                                               else row["strobe_mv"])))


def nodes(corner_name: str, vcol: float, folder: Path, histories=("miss", "hit"),
          netlist: Path = NETLIST) -> list[dict]:
    """The ranking of every net between two histories at a corner and level, from three transients."""
    corner = kit.corner_by_name(corner_name)
    netlist = flat(netlist)
    first, second = (levels(name, vcol) for name in histories)
    jobs = [("first", first, 0.0), ("second", second, 0.0), ("stepped", first, GAIN_STEP)]

    def one(job):
        tag, levels_, vdiff = job
        run_folder = Path(folder) / f"{corner_name}_{vcol:g}_{tag}"
        ngspice.run(node_deck(corner, vcol, levels_, vdiff, netlist), run_folder, "nets")
        names, rows = read_raw(run_folder / "nets.raw")
        return {"rd": inner(values_at(names, rows, RD_START)), "strobe": inner(values_at(names, rows, STROBE))}

    runs = ngspice.run_all(jobs, one)
    return ranking(*runs)


def nodes_table(found: list[dict], count: int = 20) -> str:
    lines = ["| Net | At the start of rd (mV) | At the strobe (mV) | Gain from the input | At the strobe, "
             "referred to the input (mV) |", "| --- | --- | --- | --- | --- |"]
    for row in found[:count]:
        referred = "" if row["referred_mv"] is None else f"{row['referred_mv']:+.3f}"
        lines.append(f"| {row['net']} | {row['rd_mv']:+.3f} | {row['strobe_mv']:+.3f} | {row['gain']:+.3f} | "
                     f"{referred} |")
    return "\n".join(lines) + "\n"
