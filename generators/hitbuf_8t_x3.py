"""Three bitcells stacked in one bit column, the middle one mirrored, for DRC and LVS of their edges."""

import hdl21 as h

from col_disc import named
from hitbuf_8t import BitcellParams, hitbuf_8t

ROWS = 3


@h.generator
def hitbuf_8t_x3(params: BitcellParams) -> h.Module:
    @h.module
    class hitbuf_8t_x3:
        vdd, vss = h.Inouts(2)

    m = hitbuf_8t_x3
    cell = named(hitbuf_8t(params), "hitbuf_8t")

    # Bit lines run through the column, and every row has its own word lines
    write_lines = [m.add(h.Inout(name=f"wwl_{row}")) for row in range(ROWS)]
    wbl, wblb = m.add(h.Inout(name="wbl")), m.add(h.Inout(name="wblb"))
    read_lines = [m.add(h.Inout(name=f"rwl_{row}")) for row in range(ROWS)]
    rbl = m.add(h.Inout(name="rbl"))

    for row in range(ROWS):
        m.add(cell(vdd=m.vdd, vss=m.vss, wwl=write_lines[row], wbl=wbl, wblb=wblb, rwl=read_lines[row], rbl=rbl),
              name=f"xrow{row}")
    return m
