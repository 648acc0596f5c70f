"""gm/ID lookup tables of the LVT devices, and the passives, per corner and temperature."""

import json
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from azocol import kit, ngspice

BUILD = kit.ROOT / "build" / "lut"
# Finger widths: the kit's models are binned in W, so current density is not one number per L
WIDTHS = np.array([0.5, 1.0, 2.0, 4.0])


def steps(start: float, stop: float, step: float) -> np.ndarray:
    return np.round(np.arange(start, stop + 1e-6, step), 4)


VGS = steps(0.0, 1.275, 0.025)
# Finer drain steps below 0.2 V, where the triode knee bends gds sharply
VDS_SWEEPS = [(0.0, 0.175, 0.025), (0.2, 1.25, 0.05)]
VDS = np.concatenate([steps(*sweep) for sweep in VDS_SWEEPS])
VSB = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
QUANTITIES = ["id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cdd"]
# Interpolated on a log scale, since they span decades in weak inversion
LOGARITHMIC = {"id", "gm", "gds", "gmbs"}
# Drain noise current densities in A^2/Hz per um of width, sth the white part and sfl the flicker part at
# 1 Hz, which falls as 1/f^flicker_exponent. A .noise run at one frequency takes 9 to 12 ms per bias for the
# 96 or 120 devices of a table, so the full grid would cost some 80 s per table. We tabulate noise on every
# other VGS point, VDS = 0 and every other drain step from 0.2 V, and VSB of 0, 0.2 and 0.4 V (1053 biases,
# about 12 s per table). Lookups between these points stay within 1.5 percent of a direct .noise, except for
# the white part of a device that is off (below 1 nA, or an open switch), which can be 25 percent off between
# VSB points.
NOISE = ["sth", "sfl"]
NOISE_VGS = np.append(VGS[:-1:2], VGS[-1])
NOISE_VDS = np.concatenate([[0.0], VDS[VDS > 0.19][::2], VDS[-1:]])
NOISE_VSB = VSB[::2]
# A second frequency doubles the run time, so the flicker exponent and the flatness of the white part are
# taken at one VGS only, over every noise VDS above 0 and VSB
SLOPE_VGS = 0.6
SLOPE_FREQUENCIES = (1.0, 10.0)
# ngspice keeps a length up to about 1 nm above a bin edge in the shorter bin
BIN_GUARD = 0.002
COLUMNS_PER_BIN = 6
RES_LENGTHS = (5.0, 20.0)
MIM_SIDES = (10.0, 20.0)


class TableError(Exception):
    pass


def table_path(device: str, corner: kit.Corner, folder: Path = BUILD) -> Path:
    return folder / f"{device}_{corner.process}_{corner.temp_tag}.npz"


def passives_path(corner: kit.Corner, folder: Path = BUILD) -> Path:
    return folder / f"passives_{corner.name}.json"


def length_columns(device: str) -> list[tuple[int, float]]:
    """Bin index and length of every table column, the same number in each model bin."""
    edges = kit.DEVICES[device]["bins"]
    columns = []
    for index, (low, high) in enumerate(zip(edges[:-1], edges[1:])):
        start = low if index == 0 else low + BIN_GUARD
        # Even steps in 1/L put more columns at the short end, where id bends most
        points = 1.0 / np.linspace(1.0 / start, 1.0 / high, COLUMNS_PER_BIN)
        points[1:-1] = np.round(points[1:-1] / 0.005) * 0.005
        columns += [(index, round(float(point), 4)) for point in points]
    return columns


def fet_deck(device: str, corner: kit.Corner, lengths: list[float]) -> str:
    sign = 1 if kit.DEVICES[device]["polarity"] == "n" else -1
    # KLU runs these sweeps a third faster than the default solver and writes the same digits. The noise deck
    # keeps the default, since ngspice 45 refuses .noise under KLU.
    lines = [f"* {device} lookup table at {corner.process} {corner.temp:g} C", kit.model_lines(corner),
             ".option klu", "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    index = 0
    for width in WIDTHS:
        for length in lengths:
            lines.append(f"x{index} d g 0 b sky130_fd_pr__{device} w={width:g} l={length:g} nf=1")
            index += 1
    lines.append(".control")
    vectors = []
    # One save line per device. A single line of 1080 vectors was dropped by ngspice without a message
    # (900 had worked), and every row then repeated the last operating point.
    for index in range(len(WIDTHS) * len(lengths)):
        names = [f"@m.x{index}.msky130_fd_pr__{device}[{quantity}]" for quantity in QUANTITIES]
        lines.append("save " + " ".join(names))
        vectors += names
    lines.append("set wr_singlescale")
    step_vgs = VGS[1] - VGS[0]
    for number, vsb in enumerate(VSB):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for part, (start, stop, step) in enumerate(VDS_SWEEPS):
            lines.append(f"dc vd {sign * start:g} {sign * stop:g} {sign * step:g} "
                         f"vg 0 {sign * VGS[-1]:g} {sign * step_vgs:g}")
            lines.append(f"wrdata table_{number}_{part}.txt " + " ".join(vectors))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path: Path, columns: int) -> np.ndarray:
    if not path.is_file():
        raise TableError(f"ngspice wrote no table {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != columns + 1:
        raise TableError(f"{path}: expected {columns + 1} columns, found shape {data.shape}")
    return data[:, 1:]


def check_sweeps(current: np.ndarray, name: str) -> None:
    """Refuse sweeps whose drain current hardly rises from the lowest to the highest VGS at the top VDS."""
    rise = current[..., -1, -1] / np.maximum(current[..., 0, -1], 1e-30)
    if np.any(rise < 100.0):
        raise TableError(f"{name}: id hardly rises from VGS {VGS[0]:g} to {VGS[-1]:g} V in "
                         f"{np.count_nonzero(rise < 100.0)} sweeps, so ngspice did not record them")


def noise_deck(device: str, corner: kit.Corner, lengths: list[float]) -> str:
    """One .noise per bias point. Each drain current is copied by a noiseless unity CCCS into a common 1 Ohm
    load, so every device's own contribution there is its drain noise current density."""
    sign = 1 if kit.DEVICES[device]["polarity"] == "n" else -1
    lines = [f"* {device} noise densities at {corner.process} {corner.temp:g} C", kit.model_lines(corner),
             "vg g 0 0", "vd d 0 0", "vb b 0 0", "vin in 0 dc 0 ac 1", "rsum sum 0 1 noisy=0"]
    index = 0
    for width in WIDTHS:
        for length in lengths:
            lines += [f"vm{index} d d{index} 0",
                      f"x{index} d{index} g 0 b sky130_fd_pr__{device} w={width:g} l={length:g} nf=1",
                      f"f{index} 0 sum vm{index} 1"]
            index += 1
    # Naming 240 vectors in wrdata costs 80 ms per point, writing the whole plot a few ms. Only the first
    # write to each file carries the names, which are 70 kB.
    lines += [".control", "set wr_singlescale", "set appendwrite"]
    named = set()

    def point(vgs: float, frequencies: tuple, output: str) -> list[str]:
        header = ["set wr_vecnames"] if output not in named else []
        named.add(output)
        return [f"alter vg dc = {sign * vgs:g}", f"noise v(sum) vin dec 1 {frequencies[0]:g} {frequencies[-1]:g} 1",
                "setplot noise1"] + header + [f"wrdata {output} all", "unset wr_vecnames", "destroy all"]

    for vsb in NOISE_VSB:
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for vds in NOISE_VDS:
            lines.append(f"alter vd dc = {sign * vds:g}")
            for vgs in NOISE_VGS:
                lines += point(vgs, SLOPE_FREQUENCIES[:1], "noise.txt")
            if vds > 0.0:
                lines += point(SLOPE_VGS, SLOPE_FREQUENCIES, "slope.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_noise(path: Path, device: str, instances: int, points: int, frequencies: int) -> tuple[np.ndarray, np.ndarray]:
    """White and flicker drain noise (A^2/Hz) of every device, over (point, frequency, device)."""
    if not path.is_file():
        raise TableError(f"ngspice wrote no noise table {path}")
    header, _, body = path.read_text().partition("\n")
    names = header.split()
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError as error:
        raise TableError(f"{path}: {error}") from error
    if values.size != points * frequencies * len(names):
        raise TableError(f"{path}: {values.size} values, expected {points} points of {len(names)} vectors")
    values = values.reshape(points, frequencies, len(names)) ** 2
    white, flicker = [], []
    for index in range(instances):
        prefix = f"onoise.m.x{index}.msky130_fd_pr__{device}."
        parts = {name[len(prefix):]: position for position, name in enumerate(names) if name.startswith(prefix)}
        if "id" not in parts or "1overf" not in parts:
            raise TableError(f"{path}: no channel noise of x{index}")
        # Every source but 1overf is white: channel, gate current, terminal and body resistors
        white.append(values[:, :, [position for name, position in parts.items() if name != "1overf"]].sum(axis=2))
        flicker.append(values[:, :, parts["1overf"]])
    return np.stack(white, axis=-1), np.stack(flicker, axis=-1)


def flicker_exponent(white: np.ndarray, flicker: np.ndarray, name: str) -> float:
    """The exponent of f in the flicker noise, from read_noise at the two slope frequencies."""
    # Differences below a thousandth of a gigaohm's thermal noise are left alone. A device that is off at
    # -40 C has some 1e-42 A^2/Hz, which moves in its fourth digit between the two frequencies.
    if not np.all(np.isfinite(white)) or np.any(np.abs(white[:, 1] - white[:, 0]) > 1e-3 * white[:, 0] + 1e-32):
        raise TableError(f"{name}: the white noise differs between {SLOPE_FREQUENCIES[0]:g} and "
                         f"{SLOPE_FREQUENCIES[1]:g} Hz")
    if not np.all(np.isfinite(flicker)) or not np.all(flicker > 0.0):
        raise TableError(f"{name}: flicker noise that is not positive and finite at VGS {SLOPE_VGS:g} V")
    exponents = np.log(flicker[:, 0] / flicker[:, 1]) / np.log(SLOPE_FREQUENCIES[1] / SLOPE_FREQUENCIES[0])
    if exponents.max() - exponents.min() > 0.01:
        raise TableError(f"{name}: the flicker exponent spans {exponents.min():.3f} to {exponents.max():.3f}")
    return float(np.median(exponents))


def noise_tables(white: np.ndarray, flicker: np.ndarray, name: str) -> dict:
    """sth and sfl over (device, VSB, VGS, VDS) from read_noise at 1 Hz."""
    shape = (len(NOISE_VSB), len(NOISE_VDS), len(NOISE_VGS), -1)
    if not np.all(np.isfinite(white)) or not np.all(white > 0.0):
        raise TableError(f"{name}: white noise that is not positive and finite")
    # The model's flicker noise scales with the drain current, so it is stored as zero at VDS = 0, where
    # ngspice gives zero or, at -40 C and VGS = 0, NaN
    flicker = flicker.reshape(shape).copy()
    if not np.all(np.isfinite(flicker[:, 1:])) or not np.all(flicker[:, 1:] > 0.0):
        raise TableError(f"{name}: flicker noise that is not positive and finite at VDS > 0")
    flicker[:, 0] = 0.0
    return {"sth": white.reshape(shape).transpose(3, 0, 2, 1), "sfl": flicker.transpose(3, 0, 2, 1)}


def build_fet(device: str, corner: kit.Corner, folder: Path = BUILD) -> Path:
    run_folder = folder / "run" / f"{device}_{corner.name}"
    columns = length_columns(device)
    lengths = [length for _, length in columns]
    ngspice.run(fet_deck(device, corner, lengths), run_folder, "table")
    # The noise deck appends to its output
    for output in ("noise.txt", "slope.txt"):
        (run_folder / output).unlink(missing_ok=True)
    ngspice.run(noise_deck(device, corner, lengths), run_folder, "noise")
    shape = (len(WIDTHS), len(lengths), len(VSB), len(VGS), len(VDS))
    tables = {quantity: np.zeros(shape) for quantity in QUANTITIES}
    instances = len(WIDTHS) * len(lengths)
    for number in range(len(VSB)):
        parts = []
        for part, (start, stop, step) in enumerate(VDS_SWEEPS):
            data = read_columns(run_folder / f"table_{number}_{part}.txt", instances * len(QUANTITIES))
            points = len(steps(start, stop, step))
            if data.shape[0] != len(VGS) * points:
                raise TableError(f"{device} {corner.name}: {data.shape[0]} points, expected {len(VGS) * points}")
            # The drain sweep is the inner loop
            parts.append(data.reshape(len(VGS), points, -1))
        data = np.concatenate(parts, axis=1)
        for index in range(instances):
            width, length = divmod(index, len(lengths))
            for position, quantity in enumerate(QUANTITIES):
                tables[quantity][width, length, number] = data[:, :, index * len(QUANTITIES) + position]
    # Magnitudes, per um of width; transcapacitances come as -dQ/dV
    for quantity in QUANTITIES:
        tables[quantity] = np.abs(tables[quantity])
    check_sweeps(tables["id"], f"{device} {corner.name}")
    for quantity in QUANTITIES:
        if quantity != "vth":
            tables[quantity] /= WIDTHS[:, None, None, None, None]
        tables[quantity] = tables[quantity].astype(np.float32)

    name = f"{device} {corner.name}"
    points = len(NOISE_VSB) * len(NOISE_VDS) * len(NOISE_VGS)
    white, flicker = read_noise(run_folder / "noise.txt", device, instances, points, 1)
    noise = noise_tables(white[:, 0], flicker[:, 0], name)
    points = len(NOISE_VSB) * (len(NOISE_VDS) - 1)
    white, flicker = read_noise(run_folder / "slope.txt", device, instances, points, len(SLOPE_FREQUENCIES))
    exponent = flicker_exponent(white, flicker, name)
    for quantity, values in noise.items():
        # Kept in float64, since an off device's noise lies below the float32 range
        values = values.reshape((len(WIDTHS), len(lengths)) + values.shape[1:])
        tables[quantity] = values / WIDTHS[:, None, None, None, None]
    path = table_path(device, corner, folder)
    np.savez_compressed(path, device=device, corner=corner.name, process=corner.process, temp=corner.temp,
                        w=WIDTHS, l=np.array(lengths), l_bin=np.array([index for index, _ in columns]),
                        bins=np.array(kit.DEVICES[device]["bins"]), vsb=VSB, vgs=VGS, vds=VDS,
                        noise_vsb=NOISE_VSB, noise_vgs=NOISE_VGS, noise_vds=NOISE_VDS,
                        flicker_exponent=exponent, **tables)
    return path


def passive_deck(corner: kit.Corner) -> str:
    lines = [f"* xhigh_po and MIM at {corner.name}", kit.model_lines(corner)]
    for index, length in enumerate(RES_LENGTHS):
        lines += [f"vr{index} r{index} 0 0.1", f"xr{index} r{index} 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={length}"]
    for index, side in enumerate(MIM_SIDES):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1", f"xc{index} c{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"]
    lines += [".control", "op"]
    for index in range(len(RES_LENGTHS)):
        lines.append(f"print -0.1/i(vr{index})")
    lines.append("ac lin 1 1e6 1e6")
    for index in range(len(MIM_SIDES)):
        lines.append(f"print -imag(i(vc{index}))/(2*pi*1e6)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def build_passives(corner: kit.Corner, folder: Path = BUILD) -> Path:
    output = ngspice.run(passive_deck(corner), folder / "run" / f"passives_{corner.name}", "passives")
    values = [float(line.split("=")[1]) for line in output.splitlines()
              if line.strip().startswith(("-0.1/i(", "-imag(")) and "=" in line]
    if len(values) != len(RES_LENGTHS) + len(MIM_SIDES):
        raise TableError(f"passives at {corner.name}: read {len(values)} values")
    resistance, capacitance = values[:2], values[2:]
    # R = rsq * l / 0.35 + 2 heads, C = ca * side^2 + cp * 4 side
    squares = [length / 0.35 for length in RES_LENGTHS]
    rsq = (resistance[1] - resistance[0]) / (squares[1] - squares[0])
    heads = resistance[0] - rsq * squares[0]
    sides = MIM_SIDES
    matrix = np.array([[side * side, 4 * side] for side in sides])
    area, perimeter = np.linalg.solve(matrix, np.array(capacitance))
    record = {"corner": corner.name, "process": corner.process, "temp": corner.temp, "res": corner.res,
              "cap": corner.cap, "xhigh_po_0p35_ohm_per_square": rsq, "xhigh_po_0p35_heads_ohm": heads,
              "mim_f_per_um2": area, "mim_f_per_um": perimeter}
    path = passives_path(corner, folder)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def table_corners(corners: list[kit.Corner]) -> list[kit.Corner]:
    """One corner for each process and temperature, since corners that differ only in supply or passives share
    their device tables."""
    shared = {}
    for corner in corners:
        shared.setdefault((corner.process, corner.temp), corner)
    return list(shared.values())


def build(corners: list[kit.Corner], folder: Path = BUILD) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [("fet", device, corner) for corner in table_corners(corners) for device in kit.DEVICES]
    jobs += [("passives", None, corner) for corner in corners]

    def one(job):
        kind, device, corner = job
        if kind == "fet":
            return build_fet(device, corner, folder)
        return build_passives(corner, folder)

    return ngspice.run_all(jobs, one)


@dataclass
class Passives:
    rsq: float
    heads: float
    c_area: float
    c_perimeter: float

    def resistance(self, length: float) -> float:
        return self.rsq * length / 0.35 + self.heads

    def length_for(self, resistance: float) -> float:
        return (resistance - self.heads) / self.rsq * 0.35

    def capacitance(self, side: float) -> float:
        return self.c_area * side * side + self.c_perimeter * 4 * side

    def side_for(self, capacitance: float) -> float:
        a, b, c = self.c_area, 4 * self.c_perimeter, -capacitance
        return (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)


def load_passives(corner: kit.Corner, folder: Path = BUILD) -> Passives:
    path = passives_path(corner, folder)
    if not path.is_file():
        raise TableError(f"no passives table {path}; run azocol lut")
    try:
        record = json.loads(path.read_text())
        return Passives(float(record["xhigh_po_0p35_ohm_per_square"]), float(record["xhigh_po_0p35_heads_ohm"]),
                        float(record["mim_f_per_um2"]), float(record["mim_f_per_um"]))
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path} is not a passives table: {error}") from error


class Values(dict):
    """What Table.at returns. A missing key raises TableError, with the reason when it is a noise density."""

    gap = ""

    def __missing__(self, key):
        if key in NOISE and self.gap:
            raise TableError(self.gap)
        raise TableError(f"no quantity {key}")


def spline_weights(axis: np.ndarray, value: float) -> np.ndarray:
    """Weights of the axis points in a not-a-knot cubic spline through them, at one value."""
    return CubicSpline(axis, np.eye(len(axis)))(value)


class Table:
    """One device at one process and temperature, per um of width of a finger of width w."""

    def __init__(self, path: Path):
        self._currents = {}
        if not path.is_file():
            raise TableError(f"no table {path}; run azocol lut")
        try:
            with np.load(path) as data:
                self.device = str(data["device"])
                self.widths = data["w"]
                self.lengths = data["l"]
                self.length_bins = data["l_bin"]
                self.bins = data["bins"]
                self.vsb = data["vsb"]
                self.vgs = data["vgs"]
                self.vds = data["vds"]
                arrays = {quantity: data[quantity] for quantity in QUANTITIES}
                if "sth" not in data.files:
                    raise TableError(f"{path} holds no noise densities (sth, sfl), it predates them; "
                                     f"run azocol lut")
                self.noise_vsb = data["noise_vsb"]
                self.noise_vgs = data["noise_vgs"]
                self.noise_vds = data["noise_vds"]
                self.flicker_exponent = float(data["flicker_exponent"])
                noise = {quantity: data[quantity] for quantity in NOISE}
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path} is not a lookup table: {error}") from error
        expected = tuple(len(axis) for axis in (self.widths, self.lengths, self.vsb, self.vgs, self.vds))
        if len(self.length_bins) != len(self.lengths) or set(self.length_bins) != set(range(len(self.bins) - 1)):
            raise TableError(f"{path}: the length columns do not match the bin edges {list(self.bins)}")
        self.values = {}
        for quantity, values in arrays.items():
            if values.shape != expected or not np.all(np.isfinite(values)):
                raise TableError(f"{path}: {quantity} has shape {values.shape} or values that are not finite")
            if quantity in LOGARITHMIC:
                values = np.log(np.maximum(values, 1e-30))
            self.values[quantity] = values.astype(np.float32)
        self._check_noise(path, noise)

    def at(self, length: float, vgs, vds: float, vsb: float = 0.0, width: float = 2.0) -> dict:
        vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
        self._check(length, vgs, vds, vsb, width)
        row, columns, along_length = self._place(length, width)
        along_vsb = spline_weights(self.vsb, vsb)
        result = Values()
        for quantity in QUANTITIES:
            spline = self._spline(quantity, row, columns, along_length, along_vsb, vds)
            if spline is None:
                result[quantity] = np.zeros_like(vgs)
            else:
                result[quantity] = np.exp(spline(vgs)) if quantity in LOGARITHMIC else spline(vgs)
        self._noise_at(result, row, columns, along_length, vgs, vds, vsb)
        return result

    def current(self, length: float, vgs, vds: float, vsb: float = 0.0, width: float = 2.0) -> np.ndarray:
        """Drain current per um alone, as at() gives it, for searches that need many points. The current
        along VGS is kept for each length, width and bias, since such searches come back to the same ones."""
        vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
        self._check(length, vgs, vds, vsb, width)
        key = (length, width, vds, vsb)
        if key not in self._currents:
            row, columns, along_length = self._place(length, width)
            self._currents[key] = self._spline("id", row, columns, along_length, spline_weights(self.vsb, vsb), vds)
        spline = self._currents[key]
        return np.zeros_like(vgs) if spline is None else np.exp(spline(vgs))

    def _place(self, length: float, width: float) -> tuple[int, np.ndarray, np.ndarray]:
        """The width's row, the length's columns and their weights."""
        row = int(np.argmin(np.abs(self.widths - width)))
        columns = self._columns(length)
        # Cubic in 1/L within one model bin, never across a bin edge
        inverse = 1.0 / self.lengths[columns]
        return row, columns, spline_weights(inverse[::-1], 1.0 / length)[::-1]

    def _spline(self, quantity: str, row: int, columns: np.ndarray, along_length: np.ndarray,
                along_vsb: np.ndarray, vds: float):
        """The quantity along VGS at one bias, in logarithms where it is logarithmic, or None where it is 0."""
        block = self.values[quantity][row, columns]
        plane = np.tensordot(along_vsb, np.tensordot(along_length, block, axes=1), axes=1)
        start = 0
        if quantity in LOGARITHMIC and quantity != "gds":
            # id, gm and gmbs vanish at VDS = 0, so their log spline starts at the first step
            if vds == 0.0:
                return None
            start = 1
        return CubicSpline(self.vgs, plane[:, start:] @ spline_weights(self.vds[start:], vds))

    def vgs_for(self, gm_id: float, length: float, vds: float, vsb: float = 0.0, width: float = 2.0) -> float:
        grid = np.linspace(self.vgs[1], self.vgs[-1], 2001)
        values = self.at(length, grid, vds, vsb, width)
        ratio = values["gm"] / values["id"]
        # Above the weak-inversion plateau gm/ID falls with VGS
        peak = int(np.argmax(ratio))
        falling, volts = ratio[peak:][::-1], grid[peak:][::-1]
        if not falling[0] <= gm_id <= falling[-1]:
            raise TableError(f"gm/ID {gm_id} out of reach for {self.device} at L {length} "
                             f"(from {falling[0]:.1f} to {falling[-1]:.1f})")
        return float(np.interp(gm_id, falling, volts))

    def vgs_for_current(self, id_per_um: float, length: float, vds: float, vsb: float = 0.0,
                        width: float = 2.0) -> float:
        grid = np.linspace(self.vgs[1], self.vgs[-1], 2001)
        values = self.at(length, grid, vds, vsb, width)["id"]
        if not values[0] <= id_per_um <= values[-1]:
            raise TableError(f"{id_per_um:.3g} A/um out of reach for {self.device} at L {length}")
        return float(np.interp(np.log(id_per_um), np.log(values), grid))

    def lookup(self, quantity: str, gm_id: float, length: float, vds: float, vsb: float = 0.0,
               width: float = 2.0) -> float:
        """A quantity per um of width at a given gm/ID, as in the gm/ID starter kit's lookup."""
        vgs = self.vgs_for(gm_id, length, vds, vsb, width)
        if quantity == "vgs":
            return vgs
        return float(self.at(length, vgs, vds, vsb, width)[quantity][0])

    def _noise_at(self, result: Values, row: int, columns: np.ndarray, along_length: np.ndarray, vgs: np.ndarray,
                  vds: float, vsb: float) -> None:
        if 0.0 < vds < self.noise_vds[1]:
            result.gap = (f"VDS {vds} lies between 0 and the first drain step {self.noise_vds[1]:g} V of the noise "
                          f"grid of {self.device}, where sth and sfl are not tabulated")
            return
        along_vsb = spline_weights(self.noise_vsb, vsb)
        for quantity in NOISE:
            # The model has no flicker noise without drain current. The white noise at VDS = 0 is simulated
            # like every other point. Note that the model puts it below 4kT gds, at 0.4 to 0.9 of it.
            if quantity == "sfl" and vds == 0.0:
                result[quantity] = np.zeros_like(vgs)
                continue
            block = self.noise[quantity][row, columns]
            plane = np.tensordot(along_vsb, np.tensordot(along_length, block, axes=1), axes=1)
            if vds == 0.0:
                line = plane[:, 0]
            else:
                line = plane[:, 1:] @ spline_weights(self.noise_vds[1:], vds)
            result[quantity] = np.exp(CubicSpline(self.noise_vgs, line)(vgs))

    def _check_noise(self, path: Path, noise: dict) -> None:
        axes = ((self.noise_vsb, self.vsb), (self.noise_vgs, self.vgs), (self.noise_vds, self.vds))
        for part, whole in axes:
            if len(part) < 3 or not np.all(np.isin(part, whole)) or part[0] != whole[0] or part[-1] != whole[-1]:
                raise TableError(f"{path}: a noise axis {list(part)} is not a span of the table's own points")
        if not self.flicker_exponent > 0.0:
            raise TableError(f"{path}: flicker exponent {self.flicker_exponent}")
        expected = (len(self.widths), len(self.lengths), len(self.noise_vsb), len(self.noise_vgs),
                    len(self.noise_vds))
        self.noise = {}
        for quantity, values in noise.items():
            served = values if quantity == "sth" else values[..., 1:]
            if values.shape != expected or not np.all(np.isfinite(served)) or not np.all(served > 0.0):
                raise TableError(f"{path}: {quantity} has shape {values.shape} or values that are not "
                                 f"positive and finite")
            self.noise[quantity] = np.log(np.maximum(values, 1e-300))

    def _columns(self, length: float) -> np.ndarray:
        edges = self.bins
        index = int(np.searchsorted(edges, length - 1e-9)) - 1
        index = min(max(index, 0), len(edges) - 2)
        if index > 0 and length < edges[index] + BIN_GUARD - 1e-9:
            raise TableError(f"L {length} lies within {BIN_GUARD * 1e3:g} nm above the model bin edge at "
                             f"{edges[index]:g} um of {self.device}, where the table has no column; "
                             f"use {edges[index]:g} or from {edges[index] + BIN_GUARD:g}")
        return np.flatnonzero(self.length_bins == index)

    def _check(self, length, vgs, vds, vsb, width):
        for name, value, low, high in (("L", length, self.lengths[0], self.lengths[-1]),
                                       ("VGS", vgs.min(), self.vgs[0], self.vgs[-1]),
                                       ("VGS", vgs.max(), self.vgs[0], self.vgs[-1]),
                                       ("VDS", vds, self.vds[0], self.vds[-1]),
                                       ("VSB", vsb, self.vsb[0], self.vsb[-1])):
            if not low - 1e-9 <= value <= high + 1e-9:
                raise TableError(f"{name} {value} outside the table ({low:g} to {high:g}) of {self.device}")
        if 0.0 < vds < self.vds[1]:
            raise TableError(f"VDS {vds} lies between 0 and the first drain step {self.vds[1]:g} V of "
                             f"{self.device}, where the table only serves 0 V")
        if not np.any(np.abs(self.widths - width) < 1e-6):
            raise TableError(f"finger width {width} is not in the table of {self.device} "
                             f"({', '.join(f'{value:g}' for value in self.widths)} um); the models are binned in W")


def load(device: str, corner: kit.Corner, folder: Path = BUILD) -> Table:
    if device not in kit.DEVICES:
        raise TableError(f"no device {device}")
    return Table(table_path(device, corner, folder))


def operating_points(device: str, corner: kit.Corner, points: list, folder: Path) -> list[dict]:
    """id, gm and gds of a direct operating point for each (width, length, VGS, VDS, VSB), per device."""
    sign = 1 if kit.DEVICES[device]["polarity"] == "n" else -1
    lines = [f"* {device} operating points", kit.model_lines(corner)]
    for index, (width, length, vgs, vds, vsb) in enumerate(points):
        lines += [f"vg{index} g{index} 0 {sign * vgs}", f"vd{index} d{index} 0 {sign * vds}",
                  f"vb{index} b{index} 0 {-sign * vsb}",
                  f"x{index} d{index} g{index} 0 b{index} sky130_fd_pr__{device} w={width} l={length} nf=1"]
    lines += [".control", "op"]
    names = []
    for index in range(len(points)):
        for quantity in ("id", "gm", "gds"):
            names.append(f"{quantity}{index}")
            lines.append(f"let {names[-1]}=abs(@m.x{index}.msky130_fd_pr__{device}[{quantity}])")
    lines += [f"print {name}" for name in names] + [".endc", ".end", ""]
    values = ngspice.printed(ngspice.run("\n".join(lines), folder, "op"), names)
    return [{quantity: values[f"{quantity}{index}"] for quantity in ("id", "gm", "gds")}
            for index in range(len(points))]


def lookup_errors(table: Table, points: list, simulated: list[dict]) -> list[dict]:
    """Relative error of each lookup against its operating point; at VDS = 0 only gds is compared."""
    rows = []
    for (width, length, vgs, vds, vsb), direct in zip(points, simulated):
        expected = table.at(length, vgs, vds, vsb, width)
        for quantity in ("gds",) if vds == 0.0 else ("id", "gm", "gds"):
            rows.append({"device": table.device, "w": width, "l": length, "vgs": vgs, "vds": vds, "vsb": vsb,
                         "quantity": quantity, "error": float(expected[quantity][0] * width / direct[quantity] - 1)})
    return rows


def score(corners: list[kit.Corner], count: int, seed: int, folder: Path) -> list[dict]:
    """Lookups at random lengths and biases against direct operating points, per device and table."""
    rng = np.random.default_rng(seed)
    jobs = []
    for corner in table_corners(corners):
        for device in kit.DEVICES:
            table = load(device, corner)
            points = []
            while len(points) < count:
                length = round(float(rng.uniform(table.lengths[0], table.lengths[-1])), 4)
                try:
                    table._columns(length)
                except TableError:
                    continue
                points.append((float(rng.choice(table.widths)), length, round(float(rng.uniform(0.0, 1.2)), 4),
                               round(float(rng.uniform(table.vds[1], 1.2)), 4), round(float(rng.uniform(0.0, 0.4)), 4)))
            jobs.append((device, corner, table, points))

    def one(job):
        device, corner, table, points = job
        simulated = operating_points(device, corner, points, folder / f"{device}_{corner.name}")
        return [dict(row, corner=corner.name) for row in lookup_errors(table, points, simulated)]

    return [row for rows in ngspice.run_all(jobs, one) for row in rows]


def score_table(rows: list[dict]) -> str:
    lines = ["| Quantity | Points | Median error (%) | 90th percentile (%) | Largest error (%) | Where |",
             "| --- | --- | --- | --- | --- | --- |"]
    for quantity in ("id", "gm", "gds"):
        chosen = [row for row in rows if row["quantity"] == quantity]
        if not chosen:
            raise TableError(f"no {quantity} in the score")
        errors = np.abs([row["error"] for row in chosen])
        worst = chosen[int(np.argmax(errors))]
        where = (f"{worst['device']} {worst['corner']} W {worst['w']:g} L {worst['l']:g} VGS {worst['vgs']:g} "
                 f"VDS {worst['vds']:g} VSB {worst['vsb']:g}")
        lines.append(f"| {quantity} | {len(chosen)} | {np.median(errors) * 100:.2f} | "
                     f"{np.percentile(errors, 90) * 100:.2f} | {errors.max() * 100:.2f} | {where} |")
    return "\n".join(lines) + "\n"
