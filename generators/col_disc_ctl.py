"""Phase logic of the column discriminator: auto-zero, reference switches, common-mode reset, strobe and power-down."""

import hdl21 as h

from device import Fet
from gates import inverter, nor, nor3, signal


@h.paramclass
class CtlParams:
    logic_n = h.Param(dtype=Fet, desc="nfet of the plain gates")
    logic_p = h.Param(dtype=Fet, desc="pfet of the plain gates")
    delay_n = h.Param(dtype=Fet, desc="nfet of the rd delay chain")
    delay_p = h.Param(dtype=Fet, desc="pfet of the rd delay chain")
    switch_n = h.Param(dtype=Fet, desc="nfet of the switch drivers")
    switch_p = h.Param(dtype=Fet, desc="pfet of the switch drivers")
    driver_n = h.Param(dtype=Fet, desc="nfet of the strobe drivers")
    driver_p = h.Param(dtype=Fet, desc="pfet of the strobe drivers")
    delay_stages = h.Param(dtype=int, desc="inverters in the rd delay chain, even", default=4)


@h.generator
def col_disc_ctl(params: CtlParams) -> h.Module:
    @h.module
    class col_disc_ctl:
        vdd, vss = h.Inouts(2)
        rd, calib, latch, pd = h.Inouts(4)
        az, s1, s2, cmr, lat, lat_b, pdb = h.Inouts(7)

    m = col_disc_ctl
    n, p = params.logic_n, params.logic_p
    sn, sp = params.switch_n, params.switch_p
    dn, dp = params.driver_n, params.driver_p

    # auto-zero follows rd through two inverters
    rdb = signal(m, "rdb")
    inverter(m, "irdb", m.rd, rdb, n, p)
    inverter(m, "iaz", rdb, m.az, sn, sp)

    # rd delayed, for the bottom-plate order and the reset pulse
    chain = [m.rd]
    for stage in range(params.delay_stages):
        node = signal(m, f"rdd{stage}") if stage < params.delay_stages - 1 else signal(m, "rdd")
        inverter(m, f"idl{stage}", chain[-1], node, params.delay_n, params.delay_p)
        chain.append(node)
    rdd = chain[-1]

    # The top plates are held at vref1 while powered down, so no node of the block floats then.
    # vref1 switch stays on until the delayed rd falls, after az has opened
    s1b = signal(m, "s1b")
    nor3(m, "os1", m.rd, rdd, m.pd, s1b, n, p)
    inverter(m, "is1", s1b, m.s1, sn, sp)

    # reset pulse from the rise of rd until the delayed rd follows
    pulse, cmrb = signal(m, "pulse"), signal(m, "cmrb")
    nor(m, "ocmr", rdb, rdd, pulse, n, p)
    nor(m, "ocmrb", pulse, m.pd, cmrb, n, p)
    inverter(m, "icmr", cmrb, m.cmr, sn, sp)

    # vref2 switch with calib, only once the vref1 switch is open, so the two references never meet
    calb = signal(m, "calb")
    inverter(m, "ical", m.calib, calb, n, p)
    nor(m, "os2", calb, m.s1, m.s2, sn, sp)

    # strobe for the cross-coupled pair, and its complement for the loads
    latn = signal(m, "latn")
    inverter(m, "ilat0", m.latch, latn, n, p)
    inverter(m, "ilat", latn, m.lat, dn, dp)
    inverter(m, "ilatb", m.latch, m.lat_b, dn, dp)

    # power-down
    inverter(m, "ipd", m.pd, m.pdb, sn, sp)
    return m
