"""Three col_disc columns side by side, as the floor plan places them, for DRC and LVS of their edges."""

import hdl21 as h

from col_disc import DiscParams, col_disc, named

COLUMNS = 3


@h.generator
def col_disc_x3(params: DiscParams) -> h.Module:
    @h.module
    class col_disc_x3:
        vdd, vss = h.Inouts(2)

    m = col_disc_x3
    column = named(col_disc(params), "col_disc")

    # Ports in the order of the column's own, each column's ports together
    own = {}
    for name in ("vin", "vref1", "vref2", "ibias", "rd", "calib", "latch", "pd", "out"):
        if name in ("vref1", "vref2", "rd", "calib", "latch", "pd"):
            own[name] = [m.add(h.Inout(name=name))] * COLUMNS
        else:
            own[name] = [m.add(h.Inout(name=f"{name}_{index}")) for index in range(COLUMNS)]

    for index in range(COLUMNS):
        m.add(column(vdd=m.vdd, vss=m.vss, **{name: nets[index] for name, nets in own.items()}), name=f"xcol{index}")
    return m
