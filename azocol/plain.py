"""Plain ngspice subcircuits of a block's cells, written from the sizing result without Hdl21."""

import json
from dataclasses import dataclass
from pathlib import Path

from azocol import kit

SIZING = kit.ROOT / "build" / "sizing" / "col_disc.json"

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# The kit's models take the junction areas and perimeters from these, so they are written exactly as the
# sky130-hdl21 primitives write them. sa, sb, sd and mult stay at the kit's defaults.
JUNCTIONS = ("ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' "
             "nrd='0.29 / w' nrs='0.29 / w'")


# sizes

@dataclass(frozen=True)
class Fet:
    w: float
    l: float
    nf: int = 1


@dataclass(frozen=True)
class Res:
    l: float
    segments: int = 1


@dataclass(frozen=True)
class Cap:
    w: float
    l: float


KINDS = {"fet": Fet, "res": Res, "cap": Cap}


class Sizes:
    """The sized devices of one cell, by the names that the generators use."""

    def __init__(self, cell: str, entries: dict):
        self.cell = cell
        self.values = {name: device(cell, name, entry) if isinstance(entry, dict) else entry
                       for name, entry in entries.items()}

    def __getattr__(self, name: str):
        if name in ("cell", "values"):
            raise AttributeError(name)
        if name not in self.values:
            raise kit.KitError(f"the sizing result has no {name} for {self.cell}")
        return self.values[name]

    def get(self, name: str, default):
        return self.values.get(name, default)


def device(cell: str, name: str, entry: dict):
    fields = dict(entry)
    kind = fields.pop("kind", None)
    if not isinstance(kind, str) or kind not in KINDS:
        raise kit.KitError(f"{cell}.{name} in the sizing result has no known kind (fet, res or cap)")
    try:
        sized = KINDS[kind](**fields)
    except TypeError as error:
        raise kit.KitError(f"{cell}.{name} in the sizing result: {error}") from error
    for field, value in vars(sized).items():
        counted = field in ("nf", "segments")
        if isinstance(value, bool) or not isinstance(value, int if counted else (int, float)) or value <= 0:
            raise kit.KitError(f"{cell}.{name}.{field} in the sizing result is {value!r}, "
                               f"not a positive {'whole number' if counted else 'number'}")
    return sized


def load(sizing: Path) -> dict:
    if not Path(sizing).is_file():
        raise kit.KitError(f"no sizing result {sizing}; run azocol size col_disc")
    try:
        cells = json.loads(Path(sizing).read_text())["cells"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise kit.KitError(f"{sizing} is not a sizing result: {error}") from error
    if not isinstance(cells, dict):
        raise kit.KitError(f"{sizing} is not a sizing result: its cells are not a table")
    return cells


def sizes_of(cells: dict, cell: str) -> Sizes:
    if not isinstance(cells.get(cell), dict):
        raise kit.KitError(f"the sizing result has no sizes for {cell}")
    return Sizes(cell, cells[cell])


# subcircuit text

def number(value: float) -> str:
    return format(value, ".10g")


class Cell:
    def __init__(self, name: str, ports, subcells=()):
        self.name = name
        self.ports = list(ports)
        self.subcells = list(subcells)
        self.lines = []

    def device(self, name: str, nets, model: str, params: str):
        self.lines.append(f"x{name} {' '.join(nets)} {model}\n+ {params}")

    def instance(self, name: str, cell: "Cell", **nets):
        if set(nets) != set(cell.ports):
            raise kit.KitError(f"{self.name}.{name}: the nets {sorted(nets)} do not fit the ports of {cell.name}")
        self.lines.append(f"x{name} {' '.join(nets[port] for port in cell.ports)} {cell.name}")

    def text(self) -> str:
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.lines, f".ends {self.name}", ""])


def deck(cell: Cell) -> str:
    """The cell after every subcell it instances, each written once."""
    order = []

    def visit(node: Cell):
        for sub in node.subcells:
            visit(sub)
        if node.name not in [done.name for done in order]:
            order.append(node)

    visit(cell)
    return "\n".join(node.text() for node in order)


# devices and gates

def fingers(cell: Cell, name: str, fet: Fet, model: str, d: str, g: str, s: str, b: str):
    # Every finger is its own kit device, as drawn and as extracted
    for index in range(fet.nf):
        width = round(fet.w / fet.nf, 4)
        cell.device(f"{name}_{index}", (d, g, s, b), model, f"w={number(width)} l={number(fet.l)} nf=1 {JUNCTIONS}")


def segments(cell: Cell, name: str, res: Res, top: str, bottom: str, body: str):
    # Straight pieces in series, because a bent xhigh_po body extracts with another length
    nodes = [top, *(f"{name}_n{index}" for index in range(1, res.segments)), bottom]
    for index in range(res.segments):
        length = round(res.l / res.segments, 4)
        cell.device(f"{name}_{index}", (nodes[index], nodes[index + 1], body), XHIGH, f"l={number(length)}")


def mim(cell: Cell, name: str, cap: Cap, top: str, bottom: str):
    cell.device(name, (top, bottom), MIM, f"w={number(cap.w)} l={number(cap.l)}")


def inverter(cell: Cell, name: str, a: str, y: str, n: Fet, p: Fet):
    fingers(cell, f"{name}_n", n, NFET, d=y, g=a, s="vss", b="vss")
    fingers(cell, f"{name}_p", p, PFET, d=y, g=a, s="vdd", b="vdd")


def nand(cell: Cell, name: str, a: str, b: str, y: str, n: Fet, p: Fet):
    """y = not (a and b); a drives the nfet next to ground."""
    mid = f"{name}_x"
    fingers(cell, f"{name}_na", n, NFET, d=mid, g=a, s="vss", b="vss")
    fingers(cell, f"{name}_nb", n, NFET, d=y, g=b, s=mid, b="vss")
    fingers(cell, f"{name}_pa", p, PFET, d=y, g=a, s="vdd", b="vdd")
    fingers(cell, f"{name}_pb", p, PFET, d=y, g=b, s="vdd", b="vdd")


def nor(cell: Cell, name: str, a: str, b: str, y: str, n: Fet, p: Fet):
    """y = not (a or b); a drives the pfet next to the supply."""
    mid = f"{name}_x"
    fingers(cell, f"{name}_na", n, NFET, d=y, g=a, s="vss", b="vss")
    fingers(cell, f"{name}_nb", n, NFET, d=y, g=b, s="vss", b="vss")
    fingers(cell, f"{name}_pa", p, PFET, d=mid, g=a, s="vdd", b="vdd")
    fingers(cell, f"{name}_pb", p, PFET, d=y, g=b, s=mid, b="vdd")


def nand3(cell: Cell, name: str, a: str, b: str, c: str, y: str, n: Fet, p: Fet):
    """y = not (a and b and c); a drives the nfet next to ground."""
    low, high = f"{name}_x", f"{name}_z"
    fingers(cell, f"{name}_na", n, NFET, d=low, g=a, s="vss", b="vss")
    fingers(cell, f"{name}_nb", n, NFET, d=high, g=b, s=low, b="vss")
    fingers(cell, f"{name}_nc", n, NFET, d=y, g=c, s=high, b="vss")
    for gate, net in (("a", a), ("b", b), ("c", c)):
        fingers(cell, f"{name}_p{gate}", p, PFET, d=y, g=net, s="vdd", b="vdd")


def nor3(cell: Cell, name: str, a: str, b: str, c: str, y: str, n: Fet, p: Fet):
    """y = not (a or b or c); a drives the pfet next to the supply."""
    low, high = f"{name}_x", f"{name}_z"
    for gate, net in (("a", a), ("b", b), ("c", c)):
        fingers(cell, f"{name}_n{gate}", n, NFET, d=y, g=net, s="vss", b="vss")
    fingers(cell, f"{name}_pa", p, PFET, d=high, g=a, s="vdd", b="vdd")
    fingers(cell, f"{name}_pb", p, PFET, d=low, g=b, s=high, b="vdd")
    fingers(cell, f"{name}_pc", p, PFET, d=y, g=c, s=low, b="vdd")


# col_disc cells, as in generators/col_disc*.py

def col_disc_amp(cells: dict) -> Cell:
    size = sizes_of(cells, "col_disc_amp")
    m = Cell("col_disc_amp", ["vdd", "vss", "ibias", "tp", "tn", "latch", "latch_b", "az", "cmr", "l1", "l2"])

    # bias mirror, ibias is the diode node
    fingers(m, "mb", size.bias, PFET, d="ibias", g="ibias", s="vdd", b="vdd")
    fingers(m, "mtp", size.pre_tail, PFET, d="sp", g="ibias", s="vdd", b="vdd")
    fingers(m, "mtl", size.latch_tail, PFET, d="sl", g="ibias", s="vdd", b="vdd")

    # strobe boost, drains switched onto sl
    fingers(m, "mtb", size.latch_boost, PFET, d="sb", g="ibias", s="vdd", b="vdd")
    fingers(m, "msb", size.boost_switch, PFET, d="sl", g="latch_b", s="sb", b="vdd")

    # preamplifier, n-well at the common source
    fingers(m, "mp1", size.pre_pair, PFET, d="o1", g="tp", s="sp", b="sp")
    fingers(m, "mp2", size.pre_pair, PFET, d="o2", g="tn", s="sp", b="sp")
    segments(m, "rp1", size.pre_load, "o1", "vss", "vss")
    segments(m, "rp2", size.pre_load, "o2", "vss", "vss")

    # static latch
    fingers(m, "ml1", size.latch_pair, PFET, d="l1", g="o1", s="sl", b="sl")
    fingers(m, "ml2", size.latch_pair, PFET, d="l2", g="o2", s="sl", b="sl")
    segments(m, "rl1", size.latch_load, "l1", "x1", "vss")
    segments(m, "rl2", size.latch_load, "l2", "x2", "vss")
    fingers(m, "ms1", size.load_switch, NFET, d="x1", g="latch_b", s="vss", b="vss")
    fingers(m, "ms2", size.load_switch, NFET, d="x2", g="latch_b", s="vss", b="vss")
    fingers(m, "mx1", size.cross, NFET, d="l1", g="l2", s="xs", b="vss")
    fingers(m, "mx2", size.cross, NFET, d="l2", g="l1", s="xs", b="vss")
    fingers(m, "mxs", size.cross_switch, NFET, d="xs", g="latch", s="vss", b="vss")

    # auto-zero, each top plate to the opposite latch node
    fingers(m, "ma1", size.az_switch, NFET, d="tp", g="az", s="l2", b="vss")
    fingers(m, "ma2", size.az_switch, NFET, d="tn", g="az", s="l1", b="vss")

    # preamplifier outputs shorted by the reset pulse
    fingers(m, "meq", size.pre_reset, NFET, d="o1", g="cmr", s="o2", b="vss")
    return m


def col_disc_cin(cells: dict) -> Cell:
    size = sizes_of(cells, "col_disc_cin")
    m = Cell("col_disc_cin", ["vin", "vr", "tp", "tn"])
    mim(m, "cp", size.cin, "tp", "vin")
    mim(m, "cn", size.cin, "tn", "vr")
    return m


def col_disc_ctl(cells: dict) -> Cell:
    size = sizes_of(cells, "col_disc_ctl")
    m = Cell("col_disc_ctl", ["vdd", "vss", "rd", "calib", "latch", "pd", "az", "s1", "s2", "cmr", "lat", "lat_b",
                              "pdb"])
    n, p = size.logic_n, size.logic_p
    sn, sp = size.switch_n, size.switch_p
    dn, dp = size.driver_n, size.driver_p
    stages = size.get("delay_stages", 4)

    # auto-zero
    inverter(m, "irdb", "rd", "rdb", n, p)
    inverter(m, "iaz", "rdb", "az", sn, sp)

    # rd delay chain
    chain = ["rd"]
    for stage in range(stages):
        node = f"rdd{stage}" if stage < stages - 1 else "rdd"
        inverter(m, f"idl{stage}", chain[-1], node, size.delay_n, size.delay_p)
        chain.append(node)

    # vref1 switch, held on while powered down
    nor3(m, "os1", "rd", "rdd", "pd", "s1b", n, p)
    inverter(m, "is1", "s1b", "s1", sn, sp)

    # reset pulse
    nor(m, "ocmr", "rdb", "rdd", "pulse", n, p)
    nor(m, "ocmrb", "pulse", "pd", "cmrb", n, p)
    inverter(m, "icmr", "cmrb", "cmr", sn, sp)

    # vref2 switch
    inverter(m, "ical", "calib", "calb", n, p)
    nor(m, "os2", "calb", "s1", "s2", sn, sp)

    # strobe and its complement
    inverter(m, "ilat0", "latch", "latn", n, p)
    inverter(m, "ilat", "latn", "lat", dn, dp)
    inverter(m, "ilatb", "latch", "lat_b", dn, dp)

    # power-down
    inverter(m, "ipd", "pd", "pdb", sn, sp)
    return m


def col_disc_out(cells: dict) -> Cell:
    size = sizes_of(cells, "col_disc_out")
    m = Cell("col_disc_out", ["vdd", "vss", "l1", "l2", "lat", "pd", "pdb", "out"])

    # sense gates, the strobe on the nfet next to ground
    nand(m, "ng1", "lat", "l1", "g1", size.sense_n, size.sense_p)
    nand(m, "ng2", "lat", "l2", "g2", size.sense_n, size.sense_p)

    # sense gates' middle nodes held at vdd between strobes
    fingers(m, "mc1", size.sense_p, PFET, d="ng1_x", g="lat", s="vdd", b="vdd")
    fingers(m, "mc2", size.sense_p, PFET, d="ng2_x", g="lat", s="vdd", b="vdd")

    # hold latch
    nand(m, "nq", "g1", "qb", "q", size.logic_n, size.logic_p)
    nand3(m, "nqb", "g2", "q", "pdb", "qb", size.logic_n, size.logic_p)

    # output gate
    nor(m, "oout", "pd", "qb", "out", size.driver_n, size.driver_p)
    return m


def col_disc(cells: dict) -> Cell:
    size = sizes_of(cells, "col_disc")
    amp, cin, ctl, out = col_disc_amp(cells), col_disc_cin(cells), col_disc_ctl(cells), col_disc_out(cells)
    m = Cell("col_disc", ["vdd", "vss", "vin", "vref1", "vref2", "ibias", "rd", "calib", "latch", "pd", "out"],
             [amp, cin, ctl, out])

    m.instance("xamp", amp, vdd="vdd", vss="vss", ibias="vbp", tp="tp", tn="tn", latch="lat", latch_b="lat_b",
               az="az", cmr="cmr", l1="l1", l2="l2")
    m.instance("xcin", cin, vin="vin", vr="vr", tp="tp", tn="tn")
    m.instance("xctl", ctl, vdd="vdd", vss="vss", rd="rd", calib="calib", latch="latch", pd="pd", az="az",
               s1="s1", s2="s2", cmr="cmr", lat="lat", lat_b="lat_b", pdb="pdb")
    m.instance("xout", out, vdd="vdd", vss="vss", l1="l1", l2="l2", lat="lat", pd="pd", pdb="pdb", out="out")

    # references onto the bottom plate of cin_n
    fingers(m, "mr1", size.ref_switch, NFET, d="vref1", g="s1", s="vr", b="vss")
    fingers(m, "mr2", size.ref_switch, NFET, d="vref2", g="s2", s="vr", b="vss")

    # common-mode reset of the top plates
    fingers(m, "mc1", size.reset_switch, NFET, d="tp", g="cmr", s="vr", b="vss")
    fingers(m, "mc2", size.reset_switch, NFET, d="tn", g="cmr", s="vr", b="vss")

    # power-down of the local bias node
    fingers(m, "mbs", size.bias_switch, NFET, d="ibias", g="pdb", s="vbp", b="vss")
    fingers(m, "mbu", size.bias_pullup, PFET, d="vbp", g="pdb", s="vdd", b="vdd")

    # wake-up kick on the ibias pin, for as long as the timer takes to discharge the sink's gate
    fingers(m, "mkp", size.kick_pullup, PFET, d="kick", g="pdb", s="vdd", b="vdd")
    fingers(m, "mkt", size.kick_timer, NFET, d="kick", g="pdb", s="vss", b="vss")
    fingers(m, "mks", size.kick_sink, NFET, d="ibias", g="kick", s="vss", b="vss")
    return m


COLUMNS = 3
SHARED = ("vref1", "vref2", "rd", "calib", "latch", "pd")


def col_disc_x3(cells: dict, name: str = "col_disc_x3") -> Cell:
    column = col_disc(cells)

    # each column's own ports together, in the order of the column's
    nets = {port: [port] * COLUMNS if port in SHARED else [f"{port}_{index}" for index in range(COLUMNS)]
            for port in column.ports[2:]}
    ports = ["vdd", "vss"]
    for names in nets.values():
        ports.extend(dict.fromkeys(names))
    m = Cell(name, ports, [column])

    for index in range(COLUMNS):
        m.instance(f"xcol{index}", column, vdd="vdd", vss="vss",
                   **{port: names[index] for port, names in nets.items()})
    return m


def hitbuf_8t(cells: dict) -> Cell:
    size = sizes_of(cells, "hitbuf_8t")
    m = Cell("hitbuf_8t", ["vdd", "vss", "wwl", "wbl", "wblb", "rwl", "rbl"])

    # core, q on the wbl side
    fingers(m, "pd_q", size.pull_down, NFET, d="q", g="qb", s="vss", b="vss")
    fingers(m, "pu_q", size.pull_up, PFET, d="q", g="qb", s="vdd", b="vdd")
    fingers(m, "pd_qb", size.pull_down, NFET, d="qb", g="q", s="vss", b="vss")
    fingers(m, "pu_qb", size.pull_up, PFET, d="qb", g="q", s="vdd", b="vdd")
    fingers(m, "wa_q", size.access, NFET, d="wbl", g="wwl", s="q", b="vss")
    fingers(m, "wa_qb", size.access, NFET, d="wblb", g="wwl", s="qb", b="vss")

    # read port
    fingers(m, "rd", size.read_driver, NFET, d="rn", g="q", s="vss", b="vss")
    fingers(m, "ra", size.read_access, NFET, d="rbl", g="rwl", s="rn", b="vss")
    return m


ROWS = 3


def hitbuf_8t_x3(cells: dict) -> Cell:
    cell = hitbuf_8t(cells)
    ports = ["vdd", "vss", *(f"wwl_{row}" for row in range(ROWS)), "wbl", "wblb",
             *(f"rwl_{row}" for row in range(ROWS)), "rbl"]
    m = Cell("hitbuf_8t_x3", ports, [cell])
    for row in range(ROWS):
        m.instance(f"xrow{row}", cell, vdd="vdd", vss="vss", wwl=f"wwl_{row}", wbl="wbl", wblb="wblb",
                   rwl=f"rwl_{row}", rbl="rbl")
    return m


# The three-column cells differ only in layout, where the middle column of x3m is mirrored.
CELLS = {
    "col_disc_amp": col_disc_amp,
    "col_disc_cin": col_disc_cin,
    "col_disc_ctl": col_disc_ctl,
    "col_disc_out": col_disc_out,
    "col_disc": col_disc,
    "col_disc_x3": col_disc_x3,
    "col_disc_x3m": lambda cells: col_disc_x3(cells, "col_disc_x3m"),
    "hitbuf_8t": hitbuf_8t,
    "hitbuf_8t_x3": hitbuf_8t_x3,
}


def shown(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(kit.ROOT)) if path.is_relative_to(kit.ROOT) else str(path)


def write(cell: str, target: Path, sizing: Path = SIZING) -> Path:
    if cell not in CELLS:
        raise kit.KitError(f"the plain netlist path has no cell {cell!r}")
    text = deck(CELLS[cell](load(sizing)))
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {cell}, written by azocol from the sizing result {shown(sizing)}\n\n{text}")
    return target
