"""Transistor-level gates drawn flat into a cell, one kit device per finger."""

import hdl21 as h
from sky130_hdl21.pdk_data import MosParams
from sky130_hdl21.primitives import primitives

from device import Fet

NFET = primitives.NMOS_1p8V_LOW
PFET = primitives.PMOS_1p8V_LOW


def fingers(module, name: str, fet: Fet, device, **conns):
    # One kit device per finger, so the schematic matches the extracted layout one to one
    for index in range(fet.nf):
        params = MosParams(w=round(fet.w / fet.nf, 4), l=fet.l, nf=1)
        module.add(device(params)(**conns), name=f"{name}_{index}")


def signal(module, name: str):
    return module.add(h.Signal(name=name))


def inverter(module, name: str, a, y, n: Fet, p: Fet):
    m = module
    fingers(m, f"{name}_n", n, NFET, d=y, g=a, s=m.vss, b=m.vss)
    fingers(m, f"{name}_p", p, PFET, d=y, g=a, s=m.vdd, b=m.vdd)


def nand(module, name: str, a, b, y, n: Fet, p: Fet):
    """y = not (a and b); a drives the nfet next to ground."""
    m = module
    mid = signal(m, f"{name}_x")
    fingers(m, f"{name}_na", n, NFET, d=mid, g=a, s=m.vss, b=m.vss)
    fingers(m, f"{name}_nb", n, NFET, d=y, g=b, s=mid, b=m.vss)
    fingers(m, f"{name}_pa", p, PFET, d=y, g=a, s=m.vdd, b=m.vdd)
    fingers(m, f"{name}_pb", p, PFET, d=y, g=b, s=m.vdd, b=m.vdd)


def nor(module, name: str, a, b, y, n: Fet, p: Fet):
    """y = not (a or b); a drives the pfet next to the supply."""
    m = module
    mid = signal(m, f"{name}_x")
    fingers(m, f"{name}_na", n, NFET, d=y, g=a, s=m.vss, b=m.vss)
    fingers(m, f"{name}_nb", n, NFET, d=y, g=b, s=m.vss, b=m.vss)
    fingers(m, f"{name}_pa", p, PFET, d=mid, g=a, s=m.vdd, b=m.vdd)
    fingers(m, f"{name}_pb", p, PFET, d=y, g=b, s=mid, b=m.vdd)


def nand3(module, name: str, a, b, c, y, n: Fet, p: Fet):
    """y = not (a and b and c); a drives the nfet next to ground."""
    m = module
    low, high = signal(m, f"{name}_x"), signal(m, f"{name}_z")
    fingers(m, f"{name}_na", n, NFET, d=low, g=a, s=m.vss, b=m.vss)
    fingers(m, f"{name}_nb", n, NFET, d=high, g=b, s=low, b=m.vss)
    fingers(m, f"{name}_nc", n, NFET, d=y, g=c, s=high, b=m.vss)
    for gate, net in (("a", a), ("b", b), ("c", c)):
        fingers(m, f"{name}_p{gate}", p, PFET, d=y, g=net, s=m.vdd, b=m.vdd)


def nor3(module, name: str, a, b, c, y, n: Fet, p: Fet):
    """y = not (a or b or c); a drives the pfet next to the supply."""
    m = module
    low, high = signal(m, f"{name}_x"), signal(m, f"{name}_z")
    for gate, net in (("a", a), ("b", b), ("c", c)):
        fingers(m, f"{name}_n{gate}", n, NFET, d=y, g=net, s=m.vss, b=m.vss)
    fingers(m, f"{name}_pa", p, PFET, d=high, g=a, s=m.vdd, b=m.vdd)
    fingers(m, f"{name}_pb", p, PFET, d=low, g=b, s=high, b=m.vdd)
    fingers(m, f"{name}_pc", p, PFET, d=y, g=c, s=low, b=m.vdd)
