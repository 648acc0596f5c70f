"""Output stage of the column discriminator: matched sense gates, the hold latch and the power-down gate."""

import hdl21 as h

from device import Fet
from gates import PFET, fingers, nand, nand3, nor, signal


@h.paramclass
class OutParams:
    sense_n = h.Param(dtype=Fet, desc="nfets of the sense gates on l1 and l2")
    sense_p = h.Param(dtype=Fet, desc="pfets of the sense gates, weak for a low threshold")
    logic_n = h.Param(dtype=Fet, desc="nfet of the hold latch")
    logic_p = h.Param(dtype=Fet, desc="pfet of the hold latch")
    driver_n = h.Param(dtype=Fet, desc="nfet of the output gate")
    driver_p = h.Param(dtype=Fet, desc="pfet of the output gate")


@h.generator
def col_disc_out(params: OutParams) -> h.Module:
    @h.module
    class col_disc_out:
        vdd, vss = h.Inouts(2)
        l1, l2, lat, pd, pdb, out = h.Inouts(6)

    m = col_disc_out

    # The winning latch node only rises to about the latch's common source, so the sense gates have
    # strong nfets and weak pfets. Both sides are the same gate, to load l1 and l2 alike. The strobe
    # drives the nfet next to ground, so the node between the two nfets is discharged on both sides
    # during every strobe; with the latch node next to ground that node kept the last decision and
    # kicked the next one by about 7 mV at the latch nodes.
    g1, g2 = signal(m, "g1"), signal(m, "g2")
    nand(m, "ng1", m.lat, m.l1, g1, params.sense_n, params.sense_p)
    nand(m, "ng2", m.lat, m.l2, g2, params.sense_n, params.sense_p)

    # The node between the nfets is held at vdd while the strobe is low. Left floating, the winner's
    # side charged while its latch node was still high after the strobe and the loser's did not, and
    # the next strobe's discharge kicked the latch nodes apart by the last decision.
    fingers(m, "mc1", params.sense_p, PFET, d=m.ng1_x, g=m.lat, s=m.vdd, b=m.vdd)
    fingers(m, "mc2", params.sense_p, PFET, d=m.ng2_x, g=m.lat, s=m.vdd, b=m.vdd)

    # hold latch, q high for a hit, cleared while powered down
    q, qb = signal(m, "q"), signal(m, "qb")
    nand(m, "nq", g1, qb, q, params.logic_n, params.logic_p)
    nand3(m, "nqb", g2, q, m.pdb, qb, params.logic_n, params.logic_p)

    # out low while powered down
    nor(m, "oout", m.pd, qb, m.out, params.driver_n, params.driver_p)
    return m
