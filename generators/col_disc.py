"""Column auto-zero discriminator: central cells, phase logic, output stage, reference switches and power-down."""

import hdl21 as h

from col_disc_amp import AmpParams, col_disc_amp
from col_disc_cin import CinParams, col_disc_cin
from col_disc_ctl import CtlParams, col_disc_ctl
from col_disc_out import OutParams, col_disc_out
from device import Fet
from gates import NFET, PFET, fingers


@h.paramclass
class SwitchParams:
    ref_switch = h.Param(dtype=Fet, desc="vref1 and vref2 switches onto the bottom plate of cin_n")
    reset_switch = h.Param(dtype=Fet, desc="common-mode reset of each top plate to vr")
    bias_switch = h.Param(dtype=Fet, desc="series switch from the ibias pin to the local bias node")
    bias_pullup = h.Param(dtype=Fet, desc="pulls the local bias node to vdd while powered down")
    kick_pullup = h.Param(dtype=Fet, desc="holds the kick's gate at vdd while powered down")
    kick_timer = h.Param(dtype=Fet, desc="long nfet that discharges the kick's gate after a release")
    kick_sink = h.Param(dtype=Fet, desc="draws charge out of the ibias pin while its gate is high")


@h.paramclass
class DiscParams:
    amp = h.Param(dtype=AmpParams, desc="central cell")
    cin = h.Param(dtype=CinParams, desc="input capacitors")
    ctl = h.Param(dtype=CtlParams, desc="phase logic")
    out = h.Param(dtype=OutParams, desc="output stage")
    switches = h.Param(dtype=SwitchParams, desc="devices of the top cell")


def named(module: h.Module, name: str) -> h.Module:
    module.name = name
    return module


@h.generator
def col_disc(params: DiscParams) -> h.Module:
    @h.module
    class col_disc:
        vdd, vss = h.Inouts(2)
        vin, vref1, vref2, ibias = h.Inouts(4)
        rd, calib, latch, pd = h.Inouts(4)
        out = h.Inout()
        vbp, vr, tp, tn, l1, l2 = h.Signals(6)
        az, s1, s2, cmr, lat, lat_b, pdb = h.Signals(7)
        kick = h.Signal()

    m = col_disc
    sw = params.switches

    m.xamp = named(col_disc_amp(params.amp), "col_disc_amp")(
        vdd=m.vdd, vss=m.vss, ibias=m.vbp, tp=m.tp, tn=m.tn, latch=m.lat, latch_b=m.lat_b, az=m.az, cmr=m.cmr,
        l1=m.l1, l2=m.l2)
    m.xcin = named(col_disc_cin(params.cin), "col_disc_cin")(vin=m.vin, vr=m.vr, tp=m.tp, tn=m.tn)
    m.xctl = named(col_disc_ctl(params.ctl), "col_disc_ctl")(
        vdd=m.vdd, vss=m.vss, rd=m.rd, calib=m.calib, latch=m.latch, pd=m.pd, az=m.az, s1=m.s1, s2=m.s2,
        cmr=m.cmr, lat=m.lat, lat_b=m.lat_b, pdb=m.pdb)
    m.xout = named(col_disc_out(params.out), "col_disc_out")(
        vdd=m.vdd, vss=m.vss, l1=m.l1, l2=m.l2, lat=m.lat, pd=m.pd, pdb=m.pdb, out=m.out)

    # references onto the bottom plate of cin_n
    fingers(m, "mr1", sw.ref_switch, NFET, d=m.vref1, g=m.s1, s=m.vr, b=m.vss)
    fingers(m, "mr2", sw.ref_switch, NFET, d=m.vref2, g=m.s2, s=m.vr, b=m.vss)

    # common-mode reset of the top plates
    fingers(m, "mc1", sw.reset_switch, NFET, d=m.tp, g=m.cmr, s=m.vr, b=m.vss)
    fingers(m, "mc2", sw.reset_switch, NFET, d=m.tn, g=m.cmr, s=m.vr, b=m.vss)

    # power-down of the local bias node
    fingers(m, "mbs", sw.bias_switch, NFET, d=m.ibias, g=m.pdb, s=m.vbp, b=m.vss)
    fingers(m, "mbu", sw.bias_pullup, PFET, d=m.vbp, g=m.pdb, s=m.vdd, b=m.vdd)

    # wake-up kick on the ibias pin, for as long as the timer takes to discharge the sink's gate
    fingers(m, "mkp", sw.kick_pullup, PFET, d=m.kick, g=m.pdb, s=m.vdd, b=m.vdd)
    fingers(m, "mkt", sw.kick_timer, NFET, d=m.kick, g=m.pdb, s=m.vss, b=m.vss)
    fingers(m, "mks", sw.kick_sink, NFET, d=m.ibias, g=m.kick, s=m.vss, b=m.vss)
    return m
