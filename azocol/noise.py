"""Noise of the col_disc double sampling: the trnoise scaling of the decision bench and the noise study."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from azocol import benches, kit, ngspice
from azocol.benches import BENCHES, NETLIST

# Largest trnoise step times noise bandwidth that still looks white to the circuit
WHITE_LIMIT = 0.1

ROW_NS = 160.0
FIRST_ROW_NS = 120.0
# Stimulus corners sit 0.1 ns after their nominal times, clear of the trnoise breakpoints
EDGE_SHIFT_NS = 0.1
EDGE_NS = 0.5
THRESHOLD_MV = 5.0
STEP_NS = 0.1
# Overdrive of the clear miss or hit that sets the state before a test row
RESET_MV = 10.0


class NoiseError(Exception):
    pass


def _positive(name: str, value) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name} {value!r} is not a number") from error
    if not math.isfinite(number) or number <= 0:
        raise NoiseError(f"{name} {value!r} is not a positive finite number")
    return number


def sample_amplitude(rms_mv, step_s, bandwidth_hz) -> float:
    """trnoise amplitude in mV that gives one sample an rms of rms_mv through a noise band of bandwidth_hz."""
    rms_mv = _positive("rms", rms_mv)
    step_s = _positive("trnoise step", step_s)
    bandwidth_hz = _positive("bandwidth", bandwidth_hz)
    if step_s * bandwidth_hz > WHITE_LIMIT:
        raise NoiseError(f"a trnoise step of {step_s:g} s is too long for a band of {bandwidth_hz:g} Hz "
                         f"(step times band {step_s * bandwidth_hz:.3g}, at most {WHITE_LIMIT})")
    # Linear interpolation every step gives a one-sided density of 2 A^2 step below 1 / step
    return rms_mv / math.sqrt(2.0 * step_s * bandwidth_hz)


def trnoise_amplitude(vn_in_mv, step_s, bandwidth_hz) -> float:
    """Amplitude of the decision bench's trnoise source, which is seen by two independent samples."""
    return sample_amplitude(_positive("vn_in_mv", vn_in_mv) / math.sqrt(2.0), step_s, bandwidth_hz)


# ngspice output

@dataclass(frozen=True)
class Scaling:
    vn_in_mv: float
    step_s: float
    bandwidth_hz: float
    amplitude_mv: float


@dataclass(frozen=True)
class Parts:
    sampled_mv: float
    alpha: float
    sampled_band_hz: float
    compare_mv: float
    gain: float
    compare_band_hz: float


def read_table(output: str, name: str, length: int) -> list[float]:
    """Values of a vector that ngspice printed as a table; anything short of a clean table raises."""
    try:
        values = [row[0] for row in ngspice.table(output, [name])]
    except ngspice.SimulationError as error:
        raise NoiseError(f"the table of {name}: {error}") from error
    if len(values) != length:
        raise NoiseError(f"expected {length} values of {name}, read {len(values)}")
    return values


def read_scaling(output: str) -> Scaling:
    vn_in_v, step_s, bandwidth_hz, amplitude_v = read_table(output, "trnoise", 4)
    return Scaling(vn_in_v * 1e3, step_s, bandwidth_hz, amplitude_v * 1e3)


NUMBER = r"([-+0-9.eE]+)"
SAMPLED = re.compile(rf"^sampled on cin {NUMBER} mV rms, alpha {NUMBER}, band {NUMBER} Hz$")
COMPARE = re.compile(rf"^compare phase {NUMBER} mV rms, gain to l1 - l2 {NUMBER}, band {NUMBER} Hz$")


def _one_match(output: str, pattern: re.Pattern) -> tuple[float, ...]:
    found = [pattern.match(line.strip()) for line in output.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise NoiseError(f"expected one line like {pattern.pattern!r}, found {len(found)}")
    try:
        values = tuple(float(group) for group in found[0].groups())
    except ValueError as error:
        raise NoiseError(f"garbled line {found[0].group(0)!r}") from error
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise NoiseError(f"line {found[0].group(0)!r} holds a value that is not positive")
    return values


def read_parts(output: str) -> Parts:
    return Parts(*_one_match(output, SAMPLED), *_one_match(output, COMPARE))


# decks

# A printed figure such as "errors = 0" is not an ngspice error
def _shifted(time_ns: float) -> str:
    return f"{time_ns + EDGE_SHIFT_NS:g}n"


def _common(corner: kit.Corner, netlist: Path, title: str) -> list[str]:
    return [title, kit.model_lines(corner).rstrip("\n"), f".include {netlist}", f".include {BENCHES / 'setup.sp'}",
            f".param vdd={corner.vdd:g} vcol=0.5", ""]


def compare_deck(corner: kit.Corner, amplitude_mv: float, step_s: float, duration_ns: float, data: str,
                 netlist: Path = NETLIST) -> str:
    """Compare configuration held static, with white trnoise on vin and no other signal."""
    lines = _common(corner, netlist, f"* col_disc compare phase with trnoise on vin at {corner.name}")
    lines += [
        "vvin column 0 {vcol}",
        f"vnoise vin column dc 0 trnoise({amplitude_mv:.9g}m {step_s:.6g} 0 0)",
        "vvref1 vref1 0 {vref}",
        "vvref2 vref2 0 {vref}",
        "vrd rd 0 {vdd}",
        "vcal calib 0 0",
        "vlat latch 0 0",
        "vpd pd 0 0",
        "",
        "* top plates held at their auto-zero level, as in the noise bench",
        "vhold_p hold_p 0 {vref}",
        "vhold_n hold_n 0 {vref}",
        "rhold_p xdut.tp hold_p 1g noisy=0",
        "rhold_n xdut.tn hold_n 1g noisy=0",
        "",
        ".control",
        "op",
        "let level = v(vdd)",
        'set supply = "$&level"',
        "let level = v(xdut.tp)",
        'set plate_p = "$&level"',
        "let level = v(xdut.tn)",
        'set plate_n = "$&level"',
        "alter vrd dc = 0",
        "alter vcal dc = $supply",
        "alter vhold_p dc = $plate_p",
        "alter vhold_n dc = $plate_n",
        "save v(xdut.l1) v(xdut.l2)",
        f"tran {STEP_NS:g}n {duration_ns:g}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} v(xdut.l1) v(xdut.l2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rows_deck(corner: kit.Corner, amplitude_mv: float, step_s: float, overdrives_mv: list[float], data: str,
              netlist: Path = NETLIST) -> str:
    """Rows after one wake-up row, each at its own overdrive on a 5 mV threshold, with trnoise on vin.

    An amplitude of zero leaves the trnoise source out.
    """
    count = len(overdrives_mv)
    if count < 1:
        raise NoiseError("a rows deck needs at least one row")
    vin = ["0 {vcol}"]
    for index, overdrive in enumerate(overdrives_mv, start=1):
        start = FIRST_ROW_NS + ROW_NS * index
        level = f"{{vcol+{(THRESHOLD_MV + overdrive) * 1e-3:.9g}}}"
        vin += [f"{_shifted(start + 62.5)} {{vcol}}", f"{_shifted(start + 62.5 + EDGE_NS)} {level}",
                f"{_shifted(start + 157.5)} {level}", f"{_shifted(start + 157.5 + EDGE_NS)} {{vcol}}"]
    noise = (f"vnoise vin column dc 0 trnoise({amplitude_mv:.9g}m {step_s:.6g} 0 0)" if amplitude_mv > 0
             else "vnoise vin column 0")
    stop = FIRST_ROW_NS + ROW_NS * count + 156.0
    lines = _common(corner, netlist, f"* col_disc rows with trnoise on vin at {corner.name}")
    lines += [
        "vvin column 0 pwl(",
        *[f"+ {point}" for point in vin],
        "+ )",
        noise,
        "vvref1 vref1 0 {vref}",
        f"vvref2 vref2 0 {{vref+{THRESHOLD_MV * 1e-3:g}}}",
        f"vrd rd 0 pulse(0 {{vdd}} {_shifted(FIRST_ROW_NS)} {EDGE_NS:g}n {EDGE_NS:g}n 59.5n {ROW_NS:g}n)",
        f"vcal calib 0 pulse(0 {{vdd}} {_shifted(FIRST_ROW_NS + 65)} {EDGE_NS:g}n {EDGE_NS:g}n 89.5n {ROW_NS:g}n)",
        f"vlat latch 0 pulse(0 {{vdd}} {_shifted(FIRST_ROW_NS + 140)} {EDGE_NS:g}n {EDGE_NS:g}n 14.5n {ROW_NS:g}n)",
        f"vpd pd 0 pwl(0 {{vdd}} {_shifted(20)} {{vdd}} {_shifted(20 + EDGE_NS)} 0)",
        "",
        ".control",
        "save v(xdut.l1) v(xdut.l2) v(out)",
        f"tran {STEP_NS:g}n {stop:g}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} v(xdut.l1) v(xdut.l2) v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_data(path: Path, columns: int) -> np.ndarray:
    """Columns written by wrdata with one time scale; a missing, short or garbled file raises."""
    if not Path(path).is_file():
        raise NoiseError(f"no data from ngspice: {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"garbled data in {path}: {error}") from error
    if data.shape[1] != columns + 1 or data.shape[0] < 3:
        raise NoiseError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, "
                         f"expected {columns + 1} columns")
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) >= 0):
        raise NoiseError(f"{path} holds values that are not finite or a time that runs backwards")
    return data


def time_rms(time: np.ndarray, value: np.ndarray, start: float) -> tuple[float, float]:
    """Time-weighted mean and rms deviation of value after start, for the uneven steps of a transient."""
    keep = time >= start
    if np.count_nonzero(keep) < 3:
        raise NoiseError(f"fewer than three points after {start:g} s")
    t, v = time[keep], value[keep]
    span = t[-1] - t[0]
    mean = np.trapezoid(v, t) / span
    variance = np.trapezoid((v - mean) ** 2, t) / span
    return float(mean), float(math.sqrt(variance))


def row_samples(data: np.ndarray, count: int, gain: float, supply: float) -> tuple[np.ndarray, np.ndarray]:
    """Input-referred l1 - l2 at each strobe's 50 percent point, and the decision read 15 ns later."""
    time, difference, out = data[:, 0], data[:, 1] - data[:, 2], data[:, 3]
    starts = FIRST_ROW_NS + ROW_NS * np.arange(1, count + 1)
    strobes = (starts + 140.0 + EDGE_SHIFT_NS + EDGE_NS / 2) * 1e-9
    reads = (starts + 155.0) * 1e-9
    if reads[-1] > time[-1]:
        raise NoiseError(f"the transient ends at {time[-1]:g} s, before the last decision")
    levels = np.interp(strobes, time, difference) / gain
    decisions = (np.interp(reads, time, out) > supply / 2).astype(int)
    return levels, decisions


def normal_cdf(x: float) -> float:
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


# study

def flip_point(corner: kit.Corner, folder: Path, previous_mv: float, netlist: Path = NETLIST, low_mv: float = -3.0,
               high_mv: float = 3.0, steps: int = 9) -> float:
    """Overdrive in mV at which the noiseless decision flips, by bisection over one row that follows a row at
    previous_mv, after the wake-up row."""
    folder = Path(folder)
    for step in range(steps):
        middle = (low_mv + high_mv) / 2
        ngspice.run(rows_deck(corner, 0.0, 1e-9, [previous_mv, middle], "flip.txt", netlist), folder, "flip")
        _, decisions = row_samples(read_data(folder / "flip.txt", 3), 2, 1.0, corner.vdd)
        if decisions[1]:
            high_mv = middle
        else:
            low_mv = middle
    return (low_mv + high_mv) / 2


def study_corner(corner: kit.Corner, folder: Path, rows: int = 100, compare_ns: float = 4000.0,
                 netlist: Path = NETLIST) -> dict:
    """.noise figures of one corner next to a noise-only transient of the compare phase and to rows of decisions.

    The decision depends on the one before it, so every test row follows a clear miss. Half the test rows
    sit at the noiseless flip point after a miss (zero overdrive), the others one vn_in above it.
    """
    if rows < 2 or rows % 2:
        raise NoiseError(f"rows must be an even count of at least 2, not {rows}")
    folder = Path(folder)
    output = ngspice.run(benches.deck("decision", corner, {"vcol": 0.5}, netlist=netlist), folder, "decision")
    scaling, parts = read_scaling(output), read_parts(output)

    # compare phase alone
    amplitude = sample_amplitude(parts.compare_mv, scaling.step_s, parts.compare_band_hz)
    ngspice.run(compare_deck(corner, amplitude, scaling.step_s, compare_ns, "compare.txt", netlist), folder, "compare")
    data = read_data(folder / "compare.txt", 2)
    _, compare_rms = time_rms(data[:, 0], data[:, 1] - data[:, 2], 200e-9)
    compare_tran_mv = compare_rms / parts.gain * 1e3

    # flip points after a miss and after a hit
    after_miss_mv = flip_point(corner, folder / "after_miss", -RESET_MV, netlist)
    after_hit_mv = flip_point(corner, folder / "after_hit", RESET_MV, netlist)

    # test rows at zero overdrive and at one vn_in, each after a clear miss
    tests = [after_miss_mv, after_miss_mv + scaling.vn_in_mv] * (rows // 2)
    overdrives = [value for test in tests for value in (-RESET_MV, test)]
    ngspice.run(rows_deck(corner, scaling.amplitude_mv, scaling.step_s, overdrives, "rows.txt", netlist), folder, "rows")
    levels, decisions = row_samples(read_data(folder / "rows.txt", 3), len(overdrives), parts.gain, corner.vdd)
    levels, decisions = levels[1::2], decisions[1::2]
    spread_mv = float(np.std(levels * 1e3 - np.array(tests), ddof=1))
    zero = np.arange(rows) % 2 == 0
    return {
        "corner": corner.name,
        "vn_in_mv": scaling.vn_in_mv,
        "sampled_mv": parts.sampled_mv,
        "compare_mv": parts.compare_mv,
        "compare_tran_mv": compare_tran_mv,
        "rows_spread_mv": spread_mv,
        "after_miss_mv": after_miss_mv,
        "after_hit_mv": after_hit_mv,
        "rows": rows,
        "hits_zero": int(np.sum(decisions[zero])),
        "hits_one": int(np.sum(decisions[~zero])),
        "predicted_one": normal_cdf(1.0),
        "amplitude_mv": scaling.amplitude_mv,
        "bandwidth_mhz": scaling.bandwidth_hz / 1e6,
    }


def study(corner_names=("tt", "slow_cold"), folder: Path = kit.ROOT / "build" / "sim" / "noise", rows: int = 100,
          compare_ns: float = 4000.0, netlist: Path = NETLIST) -> list[dict]:
    corners = [kit.corner_by_name(name) for name in corner_names]

    def one(corner):
        return study_corner(corner, Path(folder) / corner.name, rows, compare_ns, netlist)

    return ngspice.run_all(corners, one)


def study_table(results: list[dict]) -> str:
    lines = ["| Corner | vn_in (mV) | sampled (mV) | compare (mV) | compare, transient (mV) | rows, spread (mV) | "
             "flip after a miss (mV) | flip after a hit (mV) | hits at zero overdrive | hits at vn_in | "
             "trnoise (mV) | band (MHz) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in results:
        half = row["rows"] // 2
        lines.append(
            f"| {row['corner']} | {row['vn_in_mv']:.3f} | {row['sampled_mv']:.3f} | {row['compare_mv']:.3f} | "
            f"{row['compare_tran_mv']:.3f} | {row['rows_spread_mv']:.3f} | {row['after_miss_mv']:+.2f} | "
            f"{row['after_hit_mv']:+.2f} | {row['hits_zero']} of {half} (0.50) | "
            f"{row['hits_one']} of {half} ({row['predicted_one']:.2f}) | {row['amplitude_mv']:.3f} | "
            f"{row['bandwidth_mhz']:.1f} |")
    return "\n".join(lines) + "\n"
