"""Input capacitors of the column discriminator, top plates towards the preamplifier."""

import hdl21 as h
from sky130_hdl21.pdk_data import Sky130MimParams
from sky130_hdl21.primitives import primitives

from device import Cap


@h.paramclass
class CinParams:
    cin = h.Param(dtype=Cap, desc="each input capacitor")


@h.generator
def col_disc_cin(params: CinParams) -> h.Module:
    @h.module
    class col_disc_cin:
        vin, vr, tp, tn = h.Inouts(4)

    mim = Sky130MimParams(w=params.cin.w, l=params.cin.l)
    col_disc_cin.cp = primitives.MIM_M3(mim)(p=col_disc_cin.tp, n=col_disc_cin.vin)
    col_disc_cin.cn = primitives.MIM_M3(mim)(p=col_disc_cin.tn, n=col_disc_cin.vr)
    return col_disc_cin
