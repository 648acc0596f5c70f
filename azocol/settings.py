"""The benches at their committed settings against the settings they replaced, on the extracted netlist."""

import time
from dataclasses import dataclass
from pathlib import Path

from azocol import benches, kit, ngspice

# Each pair turns a line of the committed deck back into the setting it replaced
REFERENCE = {
    "offset": [(".options reltol=1e-4", ".options reltol=1e-5"),
               ("  tran 0.1n 440n 0 0.5n", "  tran 0.1n 440n 0 0.1n")],
    "decision": [("tran 0.1n 916n 0 0.5n", "tran 0.1n 916n")],
    "power": [("tran 0.1n 1400n 0 0.5n", "tran 0.1n 1400n 0 0.1n")],
    "wake": [(".param release=100n", ".param release=2000n"),
             ("    tran 0.1n $&stop 0 0.5n", "    tran 0.1n $&stop 0 0.1n")],
}

# Both sides of the comparison get these. The offset bracket is narrowed to 0.02 mV, because the 0.1 mV
# of the bench would let two equal flip points differ by up to 0.1 mV. The decision rows run without
# trnoise, which never repeats, so that the two decision times differ only by the settings.
COMPARED = {
    "offset": [("let resolution = 0.1", "let resolution = 0.02")],
    "decision": [("alter enoise gain = $amplitude", "alter enoise gain = 0")],
}

TOLERANCE = {"residual_mv": 0.05, "t_decide_ns": 0.1, "t_wake_ns": 1e-3}
RELATIVE = {"i_avg_ua": 0.01, "i_pd_ua": 0.01}
EXACT = {"errors"}
FIGURES = {
    "offset": ["residual_mv"],
    "decision": ["errors", "t_decide_ns"],
    "power": ["i_avg_ua", "i_pd_ua"],
    "wake": ["t_wake_ns"],
}
# Lines that carry one decision each, which must be the same on both sides
DECISIONS = {"decision": "row ", "power": "power_row ", "wake": "wake_row "}

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
SAMPLES = range(1, 9)


class SettingsError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    bench: str
    corner: str
    params: tuple = ()
    seed: int | None = None

    @property
    def point(self) -> str:
        text = " ".join(f"{key} {value:g}" for key, value in self.params)
        return text + (f" sample {self.seed}" if self.seed is not None else "")

    @property
    def tag(self) -> str:
        return "_".join([self.bench, self.corner, *(f"{key}{value:g}" for key, value in self.params),
                         *([f"seed{self.seed}"] if self.seed is not None else [])])


def cases() -> list[Case]:
    chosen = [Case("offset", corner, (("vcol", vcol),)) for corner in CORNERS for vcol in (0.35, 0.65)]
    chosen += [Case("offset", "tt", (("vcol", 0.5),), seed) for seed in SAMPLES]
    chosen += [Case("decision", corner, (("vcol", vcol),)) for corner in CORNERS for vcol in (0.35, 0.5, 0.6, 0.65)]
    chosen += [Case(bench, corner) for bench in ("power", "wake") for corner in CORNERS]
    return chosen


def substitute(text: str, pairs: list[tuple[str, str]]) -> str:
    for old, new in pairs:
        if text.count(old) != 1:
            raise SettingsError(f"the deck holds {text.count(old)} copies of {old!r}, not one")
        text = text.replace(old, new)
    return text


def decks(case: Case, extracted: bool = True) -> tuple[str, str]:
    """The reference and the committed deck of a case, each with the comparison's own changes."""
    committed = benches.deck(case.bench, kit.corner_by_name(case.corner), dict(case.params), case.seed,
                             extracted=extracted)
    committed = substitute(committed, COMPARED.get(case.bench, []))
    return substitute(committed, REFERENCE[case.bench]), committed


def decisions(output: str, prefix: str) -> list[str]:
    found = [line.strip() for line in output.splitlines() if line.startswith(prefix)]
    if not found:
        raise SettingsError(f"the output holds no {prefix.strip()} line")
    return found


def compare(bench: str, reference: str, committed: str, vdd: float = 1.2) -> list[dict]:
    """One row per figure, and one for the decisions, with the difference and whether it is within bounds."""
    names = FIGURES[bench]
    before = ngspice.printed(reference, names)
    after = ngspice.printed(committed, names)
    rows = []
    for name in names:
        difference = after[name] - before[name]
        if name in EXACT:
            bound = 0.0
        elif name in RELATIVE:
            bound = RELATIVE[name] * abs(before[name])
        else:
            bound = TOLERANCE[name]
        rows.append({"figure": name, "before": before[name], "after": after[name], "difference": difference,
                     "bound": bound, "within": abs(difference) <= bound})
    if bench in DECISIONS:
        old = decisions(reference, DECISIONS[bench])
        new = decisions(committed, DECISIONS[bench])
        if bench == "decision":
            # those rows print the level of out, so compare which side of half supply it lies on
            old, new = row_sides(old, vdd), row_sides(new, vdd)
        same = sum(first == second for first, second in zip(old, new))
        rows.append({"figure": "decisions", "before": len(old), "after": len(new), "difference": len(old) - same,
                     "bound": 0, "within": len(old) == len(new) == same})
    return rows


def row_sides(lines: list[str], vdd: float) -> list[str]:
    """Row number and decision of each line 'row K out LEVEL V after the strobe'."""
    sides = []
    for line in lines:
        fields = line.split()
        try:
            sides.append(f"{fields[1]} {float(fields[3]) > vdd / 2}")
        except (IndexError, ValueError) as error:
            raise SettingsError(f"garbled decision row: {line!r}") from error
    return sides


def worst(rows: list[dict]) -> dict:
    """The row whose difference uses the largest share of its bound, any row outside coming first."""
    if not rows:
        raise SettingsError("no comparison to judge")

    def share(row):
        if row["bound"] == 0:
            return 0.0 if row["difference"] == 0 else float("inf")
        return abs(row["difference"]) / row["bound"]

    return max(rows, key=share)


def study(folder: Path, chosen: list[Case] | None = None) -> list[dict]:
    chosen = cases() if chosen is None else chosen

    def one(case: Case):
        reference, committed = decks(case)
        outputs, seconds = [], []
        for side, text in (("before", reference), ("after", committed)):
            start = time.monotonic()
            outputs.append(ngspice.run(text, Path(folder) / f"{case.tag}_{side}", case.bench))
            seconds.append(time.monotonic() - start)
        return [{"bench": case.bench, "corner": case.corner, "point": case.point, "seconds": seconds, **row}
                for row in compare(case.bench, *outputs, kit.corner_by_name(case.corner).vdd)]

    return [row for rows in ngspice.run_all(chosen, one) for row in rows]


def study_table(rows: list[dict]) -> str:
    lines = ["| Bench | Corner | Point | Figure | Before | After | Difference | Bound | Within | Time before (s) "
             "| Time after (s) |", "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row['bench']} | {row['corner']} | {row['point']} | {row['figure']} | {row['before']:.5g} "
                     f"| {row['after']:.5g} | {row['difference']:+.4g} | {row['bound']:.3g} "
                     f"| {'yes' if row['within'] else 'no'} | {row['seconds'][0]:.0f} | {row['seconds'][1]:.0f} |")
    largest = worst(rows)
    outside = sum(not row["within"] for row in rows)
    lines.append("")
    lines.append(f"{outside} of {len(rows)} comparisons outside their bounds. The largest share of its bound is "
                 f"{largest['figure']} of {largest['bench']} at {largest['corner']} {largest['point']} "
                 f"({largest['difference']:+.4g} against {largest['bound']:.3g}).")
    return "\n".join(lines) + "\n"
