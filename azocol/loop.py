"""Loop gain of the col_disc auto-zero loop by Middlebrook's double injection."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from azocol import kit, ngspice

SWITCH = "sky130_fd_pr__nfet_01v8_lvt"
START_HZ, STOP_HZ, PER_DECADE = 1e3, 1e10, 20
BOTTOM_PLATE_V = 0.5
COLUMNS = ["frequency", "real(tv)", "imag(tv)", "real(ti)", "imag(ti)"]


class LoopError(Exception):
    pass


@dataclass(frozen=True)
class LoopGain:
    t_dc: float
    f_unity_hz: float
    phase_margin_deg: float


def points() -> int:
    return round(math.log10(STOP_HZ / START_HZ) * PER_DECADE) + 1


def switch_fingers(name: str, drain: str, source: str, switch: dict, gate: str = "vdd") -> list[str]:
    """One nfet line per finger of a switch, bulk at ground."""
    count = int(switch["nf"])
    if count < 1 or count != switch["nf"]:
        raise LoopError(f"auto-zero switch finger count {switch['nf']} is not a whole number")
    finger, length = round(switch["w"] / count, 4), switch["l"]
    # Diffusion as the generator writes it for a one-finger device
    area, perimeter, squares = finger * 0.29, 2 * (finger + 0.29), 0.29 / finger
    return [f"x{name}_{index} {drain} {gate} {source} 0 {SWITCH} w={finger:g} l={length:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} nrd={squares:g} nrs={squares:g}"
            for index in range(count)]


def deck(corner: kit.Corner, ibias: float, amp: Path, cin: Path, switch: dict, common_mode: float,
         crossed: bool = False) -> str:
    if not (math.isfinite(ibias) and ibias > 0):
        raise LoopError(f"ibias {ibias} A is not a positive current")
    # crossed feeds tp from l1 and tn from l2, the wrong polarity, for the sign check
    returns = {"p": "l1", "n": "l2"} if crossed else {"p": "l2", "n": "l1"}
    sweep = f"ac dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    lines = [
        f"* col_disc auto-zero loop gain at {corner.name}, ibias {ibias * 1e6:.4f} uA",
        kit.model_lines(corner).rstrip("\n"),
        f".include {amp}",
        f".include {cin}",
        "",
        "* The cell's own switches are held off (az and cmr at 0 V), so the loop can be broken outside the cell",
        "* without editing its netlist. Their off-state junction and overlap capacitance stays on tp, tn,",
        "* l1 and l2 next to the copies below, which the real loop does not carry, so f_unity comes out",
        "* a little low. T at DC is not affected.",
        "xamp vdd 0 ibias tp tn 0 vdd 0 0 l1 l2 col_disc_amp",
        "xcin vin vr tp tn col_disc_cin",
        "",
        "* supply, bias and bottom plates",
        f"vdd vdd 0 {corner.vdd:g}",
        f"iref ibias 0 {ibias:.6e}",
        f"vin vin 0 {BOTTOM_PLATE_V:g}",
        f"vr vr 0 {BOTTOM_PLATE_V:g}",
        "",
        "* The operating point is steered to the balanced state, which Newton's method can miss from zero",
        f".nodeset v(tp)={common_mode:g} v(tn)={common_mode:g} v(l1)={common_mode:g} v(l2)={common_mode:g}",
        "",
        "* auto-zero switch copies, closed",
        *switch_fingers("msp", "sp", returns["p"], switch),
        *switch_fingers("msn", "sn", returns["n"], switch),
        "",
        "* injection, return current sensed into bp and bn, forward current out of fp and fn",
        "vretp sp bp 0",
        "vretn sn bn 0",
        "iinjp 0 bp dc 0 ac 0",
        "iinjn 0 bn dc 0 ac 0 180",
        "vinjp fp bp dc 0 ac 1",
        "vinjn fn bn dc 0 ac 1 180",
        "vfwdp fp tp 0",
        "vfwdn fn tn 0",
        "",
        ".control",
        "set width=200",
        "set nobreak",
        sweep,
        "let tv = -(v(bp)-v(bn))/(v(fp)-v(fn))",
        "alter @vinjp[acmag] = 0",
        "alter @vinjn[acmag] = 0",
        "alter @iinjp[acmag] = 1",
        "alter @iinjn[acmag] = 1",
        sweep,
        "let ti = -(i(vretp)-i(vretn))/(i(vfwdp)-i(vfwdn))",
        "let tv = ac1.tv",
        "print " + " ".join(COLUMNS[1:]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def combine(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def parse(output: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency, Tv and Ti from the printed table; anything short of a clean table raises."""
    try:
        rows = ngspice.table(output, COLUMNS)
    except ngspice.SimulationError as error:
        raise LoopError(str(error)) from error
    if len(rows) != points():
        raise LoopError(f"expected {points()} frequencies, read {len(rows)}")

    data = np.array(rows)
    frequency = data[:, 0]
    if not (np.all(np.diff(frequency) > 0) and math.isclose(frequency[0], START_HZ, rel_tol=1e-4)
            and math.isclose(frequency[-1], STOP_HZ, rel_tol=1e-4)):
        raise LoopError(f"the sweep does not run from {START_HZ:g} to {STOP_HZ:g} Hz")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def analyse(frequency: np.ndarray, t: np.ndarray) -> LoopGain:
    """|T| at the lowest frequency, the unity-gain frequency and the phase margin.

    T here is the return ratio with the loop's inversion already counted, so a negative feedback loop
    has T near +|T| (0 degrees) at low frequency and its phase falls with each pole. The phase margin is
    180 degrees plus that unwrapped phase where |T| falls through 1.
    """
    magnitude = np.abs(t)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise LoopError("T is not finite or is zero somewhere in the sweep")
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > 90.0:
        raise LoopError(f"T has a phase of {phase[0]:.1f} degrees at {frequency[0]:g} Hz, "
                        "so the loop is positive feedback")
    if magnitude[0] <= 1.0:
        raise LoopError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below 1")

    falls = np.flatnonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))
    if len(falls) == 0:
        raise LoopError(f"|T| does not fall through 1 below {frequency[-1]:g} Hz")
    k = falls[0]

    # log |T| against log f between the two points that bracket 1
    x, y = np.log10(frequency[k:k + 2]), np.log10(magnitude[k:k + 2])
    share = -y[0] / (y[1] - y[0])
    f_unity = 10 ** (x[0] + share * (x[1] - x[0]))
    phase_unity = phase[k] + share * (phase[k + 1] - phase[k])
    return LoopGain(float(magnitude[0]), float(f_unity), float(180.0 + phase_unity))


def read(output: str) -> LoopGain:
    frequency, tv, ti = parse(output)
    return analyse(frequency, combine(tv, ti))


def measure(corner: kit.Corner, ibias: float, folder: Path, amp: Path, cin: Path, switch: dict,
            common_mode: float, crossed: bool = False) -> LoopGain:
    for path in (amp, cin):
        if not Path(path).is_file():
            raise LoopError(f"netlist missing: {path}")
    output = ngspice.run(deck(corner, ibias, amp, cin, switch, common_mode, crossed), Path(folder), "loop")
    return read(output)


def study(result: dict, folder: Path, amp: Path, cin: Path) -> list[dict]:
    """Simulated loop gain next to the budget's, at every corner and crossing of a sizing result."""
    switch = result["cells"]["col_disc_amp"]["az_switch"]
    jobs = [(kit.corner_by_name(entry["corner"]), entry) for entry in result["budget"]]

    def one(job):
        corner, entry = job
        gain = measure(corner, entry["ibias_ua"] * 1e-6, folder / corner.name, amp, cin, switch, entry["latch_cm_v"])
        return {"corner": corner.name, "budget": entry["loop_gain"], "t_dc": gain.t_dc,
                "f_unity_mhz": gain.f_unity_hz / 1e6, "phase_margin_deg": gain.phase_margin_deg}

    return ngspice.run_all(jobs, one)


def study_table(rows: list[dict]) -> str:
    lines = ["| Corner | T from the budget | T simulated | Unity-gain frequency (MHz) | Phase margin (degrees) |",
             "| --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['budget']:.2f} | {row['t_dc']:.2f} | {row['f_unity_mhz']:.1f} | "
                     f"{row['phase_margin_deg']:.1f} |")
    return "\n".join(lines) + "\n"
