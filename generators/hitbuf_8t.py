"""The 8T hit-buffer bitcell: a 6T core written through wbl and wblb, and a two-device read port on rbl."""

import hdl21 as h

from device import Fet
from gates import NFET, PFET, fingers, signal


@h.paramclass
class BitcellParams:
    pull_down = h.Param(dtype=Fet, desc="nfets of the core")
    access = h.Param(dtype=Fet, desc="write access nfets, gates on wwl")
    pull_up = h.Param(dtype=Fet, desc="pfets of the core, long so that the cell writes easily and leaks little")
    read_driver = h.Param(dtype=Fet, desc="read nfet with its gate on q")
    read_access = h.Param(dtype=Fet, desc="read nfet with its gate on rwl")


@h.generator
def hitbuf_8t(params: BitcellParams) -> h.Module:
    @h.module
    class hitbuf_8t:
        vdd, vss = h.Inouts(2)
        wwl, wbl, wblb, rwl, rbl = h.Inouts(5)

    m = hitbuf_8t
    q, qb, read = signal(m, "q"), signal(m, "qb"), signal(m, "rn")

    # core, q on the wbl side
    fingers(m, "pd_q", params.pull_down, NFET, d=q, g=qb, s=m.vss, b=m.vss)
    fingers(m, "pu_q", params.pull_up, PFET, d=q, g=qb, s=m.vdd, b=m.vdd)
    fingers(m, "pd_qb", params.pull_down, NFET, d=qb, g=q, s=m.vss, b=m.vss)
    fingers(m, "pu_qb", params.pull_up, PFET, d=qb, g=q, s=m.vdd, b=m.vdd)
    fingers(m, "wa_q", params.access, NFET, d=m.wbl, g=m.wwl, s=q, b=m.vss)
    fingers(m, "wa_qb", params.access, NFET, d=m.wblb, g=m.wwl, s=qb, b=m.vss)

    # The read port only loads q with a gate, so a read never disturbs the core. rbl falls when q is 1.
    fingers(m, "rd", params.read_driver, NFET, d=read, g=q, s=m.vss, b=m.vss)
    fingers(m, "ra", params.read_access, NFET, d=m.rbl, g=m.rwl, s=read, b=m.vss)
    return m
