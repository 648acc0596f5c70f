"""gm/ID lookup tables of the LVT devices, and the passives, per corner and temperature."""

import json
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from azocol import kit, ngspice

BUILD = kit.ROOT / "build" / "lut"
# Finger widths: the kit's models are binned in W, so current density is not one number per L
WIDTHS = np.array([0.5, 1.0, 2.0, 4.0])
VGS = np.round(np.arange(0.0, 1.2751, 0.025), 4)
VDS = np.round(np.arange(0.0, 1.2501, 0.05), 4)
VSB = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
QUANTITIES = ["id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cdd"]
# Interpolated on a log scale, since they span decades in weak inversion
LOGARITHMIC = {"id", "gm", "gds", "gmbs"}
RES_LENGTHS = (5.0, 20.0)
MIM_SIDES = (10.0, 20.0)


class TableError(Exception):
    pass


def table_path(device: str, corner: kit.Corner, folder: Path = BUILD) -> Path:
    return folder / f"{device}_{corner.process}_{corner.temp_tag}.npz"


def passives_path(corner: kit.Corner, folder: Path = BUILD) -> Path:
    return folder / f"passives_{corner.name}.json"


def fet_deck(device: str, corner: kit.Corner) -> str:
    polarity = kit.DEVICES[device]["polarity"]
    sign = 1 if polarity == "n" else -1
    lengths = kit.DEVICES[device]["lengths"]
    lines = [f"* {device} lookup table at {corner.process} {corner.temp:g} C", kit.model_lines(corner),
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    index = 0
    for width in WIDTHS:
        for length in lengths:
            lines.append(f"x{index} d g 0 b sky130_fd_pr__{device} w={width:g} l={length:g} nf=1")
            index += 1
    lines.append(".control")
    vectors = []
    for index in range(len(WIDTHS) * len(lengths)):
        for quantity in QUANTITIES:
            vectors.append(f"@m.x{index}.msky130_fd_pr__{device}[{quantity}]")
    lines.append("save " + " ".join(vectors))
    lines.append("set wr_singlescale")
    step_vds, step_vgs = VDS[1] - VDS[0], VGS[1] - VGS[0]
    for number, vsb in enumerate(VSB):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        lines.append(f"dc vd 0 {sign * VDS[-1]:g} {sign * step_vds:g} vg 0 {sign * VGS[-1]:g} {sign * step_vgs:g}")
        lines.append(f"wrdata table_{number}.txt " + " ".join(vectors))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path: Path, columns: int) -> np.ndarray:
    if not path.is_file():
        raise TableError(f"ngspice wrote no table {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != columns + 1:
        raise TableError(f"{path}: expected {columns + 1} columns, found shape {data.shape}")
    return data[:, 1:]


def build_fet(device: str, corner: kit.Corner, folder: Path = BUILD) -> Path:
    run_folder = folder / "run" / f"{device}_{corner.name}"
    ngspice.run(fet_deck(device, corner), run_folder, "table")
    lengths = kit.DEVICES[device]["lengths"]
    shape = (len(WIDTHS), len(lengths), len(VSB), len(VGS), len(VDS))
    tables = {quantity: np.zeros(shape) for quantity in QUANTITIES}
    for number in range(len(VSB)):
        data = read_columns(run_folder / f"table_{number}.txt", len(WIDTHS) * len(lengths) * len(QUANTITIES))
        if data.shape[0] != len(VGS) * len(VDS):
            raise TableError(f"{device} {corner.name}: {data.shape[0]} points, expected {len(VGS) * len(VDS)}")
        for index in range(len(WIDTHS) * len(lengths)):
            width, length = divmod(index, len(lengths))
            for position, quantity in enumerate(QUANTITIES):
                column = data[:, index * len(QUANTITIES) + position]
                # The drain sweep is the inner loop
                tables[quantity][width, length, number] = column.reshape(len(VGS), len(VDS))
    # Magnitudes, per um of width; transcapacitances come as -dQ/dV
    for quantity in QUANTITIES:
        tables[quantity] = np.abs(tables[quantity])
        if quantity != "vth":
            tables[quantity] /= WIDTHS[:, None, None, None, None]
    path = table_path(device, corner, folder)
    np.savez_compressed(path, device=device, corner=corner.name, process=corner.process, temp=corner.temp,
                        w=WIDTHS, l=np.array(lengths), vsb=VSB, vgs=VGS, vds=VDS, **tables)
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


def build(corners: list[kit.Corner], folder: Path = BUILD) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [("fet", device, corner) for corner in corners for device in kit.DEVICES]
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


class Table:
    """One device at one process and temperature, per um of width of a finger of width w."""

    def __init__(self, path: Path):
        if not path.is_file():
            raise TableError(f"no table {path}; run azocol lut")
        try:
            with np.load(path) as data:
                self.device = str(data["device"])
                self.widths = data["w"]
                self.lengths = data["l"]
                self.vsb = data["vsb"]
                self.vgs = data["vgs"]
                self.vds = data["vds"]
                arrays = {quantity: data[quantity] for quantity in QUANTITIES}
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path} is not a lookup table: {error}") from error
        axes = (self.widths, self.lengths, self.vsb, self.vgs, self.vds)
        expected = tuple(len(axis) for axis in axes)
        self.interpolators = {}
        for quantity, values in arrays.items():
            if values.shape != expected or not np.all(np.isfinite(values)):
                raise TableError(f"{path}: {quantity} has shape {values.shape} or values that are not finite")
            if quantity in LOGARITHMIC:
                values = np.log(np.maximum(values, 1e-30))
            self.interpolators[quantity] = RegularGridInterpolator(axes, values)

    def at(self, length: float, vgs, vds: float, vsb: float = 0.0, width: float = 2.0) -> dict:
        self._check(length, vds, vsb, width)
        vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
        points = np.column_stack([np.full_like(vgs, width), np.full_like(vgs, length), np.full_like(vgs, vsb), vgs,
                                  np.full_like(vgs, vds)])
        result = {}
        for quantity, interpolator in self.interpolators.items():
            values = interpolator(points)
            result[quantity] = np.exp(values) if quantity in LOGARITHMIC else values
        return result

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
        values = self.at(length, self.vgs, vds, vsb, width)["id"]
        if not values[1] <= id_per_um <= values[-1]:
            raise TableError(f"{id_per_um:.3g} A/um out of reach for {self.device} at L {length}")
        return float(np.interp(np.log(id_per_um), np.log(values[1:]), self.vgs[1:]))

    def lookup(self, quantity: str, gm_id: float, length: float, vds: float, vsb: float = 0.0,
               width: float = 2.0) -> float:
        """A quantity per um of width at a given gm/ID, as in the gm/ID starter kit's lookup."""
        vgs = self.vgs_for(gm_id, length, vds, vsb, width)
        if quantity == "vgs":
            return vgs
        values = self.at(length, vgs, vds, vsb, width)
        if quantity not in values:
            raise TableError(f"no quantity {quantity}")
        return float(values[quantity][0])

    def _check(self, length, vds, vsb, width):
        for name, value, axis in (("L", length, self.lengths), ("VDS", vds, self.vds), ("VSB", vsb, self.vsb),
                                  ("W", width, self.widths)):
            if not axis[0] <= value <= axis[-1]:
                raise TableError(f"{name} {value} outside the table ({axis[0]} to {axis[-1]}) of {self.device}")


def load(device: str, corner: kit.Corner, folder: Path = BUILD) -> Table:
    if device not in kit.DEVICES:
        raise TableError(f"no device {device}")
    return Table(table_path(device, corner, folder))
