"""Central cell of the column discriminator: bias mirrors, preamplifier, static latch and auto-zero switches."""

import hdl21 as h
from sky130_hdl21.pdk_data import Sky130PrecResParams
from sky130_hdl21.primitives.prim_dicts import ress

from device import Fet, Res
from gates import NFET, PFET, fingers


@h.paramclass
class AmpParams:
    bias = h.Param(dtype=Fet, desc="diode fed by ibias")
    pre_tail = h.Param(dtype=Fet, desc="preamplifier tail")
    pre_pair = h.Param(dtype=Fet, desc="preamplifier input device, each side")
    pre_load = h.Param(dtype=Res, desc="preamplifier load, each side")
    latch_tail = h.Param(dtype=Fet, desc="latch tail")
    latch_boost = h.Param(dtype=Fet, desc="extra latch tail units, switched in during the strobe")
    boost_switch = h.Param(dtype=Fet, desc="switch between the extra units and the latch's common source")
    latch_pair = h.Param(dtype=Fet, desc="latch input device, each side")
    latch_load = h.Param(dtype=Res, desc="latch track-mode load, each side")
    load_switch = h.Param(dtype=Fet, desc="switch in series with each latch load")
    cross = h.Param(dtype=Fet, desc="cross-coupled device, each side")
    cross_switch = h.Param(dtype=Fet, desc="source switch of the cross-coupled pair")
    az_switch = h.Param(dtype=Fet, desc="auto-zero switch, each side")
    pre_reset = h.Param(dtype=Fet, desc="switch between the preamplifier outputs, closed during the reset pulse")


XHIGH = ress["PM_PREC_0p35"]


def segments(module, name: str, res: Res, top, bottom, body):
    # Straight pieces in series, since bent xhigh_po bodies extract with a different length
    nodes = [top]
    for index in range(1, res.segments):
        nodes.append(module.add(h.Signal(name=f"{name}_n{index}")))
    nodes.append(bottom)
    for index in range(res.segments):
        params = Sky130PrecResParams(l=round(res.l / res.segments, 4))
        module.add(XHIGH(params)(p=nodes[index], n=nodes[index + 1], b=body), name=f"{name}_{index}")


@h.generator
def col_disc_amp(params: AmpParams) -> h.Module:
    @h.module
    class col_disc_amp:
        vdd, vss = h.Inouts(2)
        ibias, tp, tn, latch, latch_b, az, cmr = h.Inouts(7)
        l1, l2 = h.Inouts(2)
        sp, o1, o2, sl, x1, x2, xs, sb = h.Signals(8)

    m = col_disc_amp

    # bias mirror, ibias is the diode node
    fingers(m, "mb", params.bias, PFET, d=m.ibias, g=m.ibias, s=m.vdd, b=m.vdd)
    fingers(m, "mtp", params.pre_tail, PFET, d=m.sp, g=m.ibias, s=m.vdd, b=m.vdd)
    fingers(m, "mtl", params.latch_tail, PFET, d=m.sl, g=m.ibias, s=m.vdd, b=m.vdd)

    # The latch nodes charge to the cross pair's threshold on the tail current, so more of it flows
    # while the strobe is high. The extra units stay biased and only their drains are switched.
    fingers(m, "mtb", params.latch_boost, PFET, d=m.sb, g=m.ibias, s=m.vdd, b=m.vdd)
    fingers(m, "msb", params.boost_switch, PFET, d=m.sl, g=m.latch_b, s=m.sb, b=m.vdd)

    # preamplifier, n-well at the common source
    fingers(m, "mp1", params.pre_pair, PFET, d=m.o1, g=m.tp, s=m.sp, b=m.sp)
    fingers(m, "mp2", params.pre_pair, PFET, d=m.o2, g=m.tn, s=m.sp, b=m.sp)
    segments(m, "rp1", params.pre_load, m.o1, m.vss, m.vss)
    segments(m, "rp2", params.pre_load, m.o2, m.vss, m.vss)

    # static latch
    fingers(m, "ml1", params.latch_pair, PFET, d=m.l1, g=m.o1, s=m.sl, b=m.sl)
    fingers(m, "ml2", params.latch_pair, PFET, d=m.l2, g=m.o2, s=m.sl, b=m.sl)
    segments(m, "rl1", params.latch_load, m.l1, m.x1, m.vss)
    segments(m, "rl2", params.latch_load, m.l2, m.x2, m.vss)
    fingers(m, "ms1", params.load_switch, NFET, d=m.x1, g=m.latch_b, s=m.vss, b=m.vss)
    fingers(m, "ms2", params.load_switch, NFET, d=m.x2, g=m.latch_b, s=m.vss, b=m.vss)
    fingers(m, "mx1", params.cross, NFET, d=m.l1, g=m.l2, s=m.xs, b=m.vss)
    fingers(m, "mx2", params.cross, NFET, d=m.l2, g=m.l1, s=m.xs, b=m.vss)
    fingers(m, "mxs", params.cross_switch, NFET, d=m.xs, g=m.latch, s=m.vss, b=m.vss)

    # auto-zero, each top plate to the opposite latch node
    fingers(m, "ma1", params.az_switch, NFET, d=m.tp, g=m.az, s=m.l2, b=m.vss)
    fingers(m, "ma2", params.az_switch, NFET, d=m.tn, g=m.az, s=m.l1, b=m.vss)

    # The last decision drives the preamplifier outputs apart when az closes, and their pole is too slow
    # for the loop to forget it by the end of rd. The reset pulse shorts them, so every auto-zero starts
    # from the same state.
    fingers(m, "meq", params.pre_reset, NFET, d=m.o1, g=m.cmr, s=m.o2, b=m.vss)
    return m
