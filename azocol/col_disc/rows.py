"""Hand estimates of the discriminator's specification rows from the sizes, the tables and the budget."""

import math

from azocol import kit, lut
from azocol.sizing import SizingError, cap, finger_of, junction

BOLTZMANN = 1.380649e-23
ROW_RATE = 6.25e6
RD_TO_STROBE = 240e-9
WAKE_TO_RD = 100e-9
ROW = 160e-9
STROBE = 15e-9
INJECTION_MISMATCH = 0.05
OVERDRIVE = 2e-3
LOGIC_STAGES = 4
SLOPE_FACTOR = 3.0
SENSE_OVERDRIVE = 0.1


def kelvin(corner: kit.Corner) -> float:
    return corner.temp + 273.15


def offset_sigma(cells: dict, entry: dict, corner: kit.Corner, table_n: lut.Table, cin: float,
                 avt: dict) -> dict:
    """One sigma of the residual offset: the stored stages, the cross-coupled pair and the az injection."""
    amp = cells["col_disc_amp"]

    def pair(fet: dict, coefficient: float) -> float:
        return math.sqrt(2.0) * coefficient / math.sqrt(fet["w"] * fet["l"])

    pre = pair(amp["pre_pair"], avt["pfet_01v8_lvt"])
    latch = pair(amp["latch_pair"], avt["pfet_01v8_lvt"])
    cross = pair(amp["cross"], avt["nfet_01v8_lvt"])
    stored = math.hypot(pre, latch / entry["a0"]) / (1.0 + entry["loop_gain"])
    regenerating = cross / (entry["a0"] * entry["a_latch"])

    # channel charge of one az switch, half to each side, 5 percent mismatch between the two
    az, level = amp["az_switch"], entry["latch_cm_v"]
    gate = cap(table_n, az, "cgg", corner.vdd - level, 0.0, level)
    vth = float(table_n.at(az["l"], corner.vdd - level, 0.0, level, finger_of(table_n, az))["vth"][0])
    charge = gate * max(corner.vdd - level - vth, 0.0)
    injection = INJECTION_MISMATCH * charge / 2.0 / cin
    total = math.sqrt(stored ** 2 + regenerating ** 2 + injection ** 2)
    return {"offset_stored_mv": stored * 1e3, "offset_cross_mv": regenerating * 1e3,
            "offset_injection_mv": injection * 1e3, "offset_sigma_mv": total * 1e3}


def noise(cells: dict, entry: dict, corner: kit.Corner, table_p: lut.Table, cin: float, load_cap: float,
          node_cap: float) -> dict:
    """Input noise of both samples: the loop's noise stored at az opening, the vref1 switch, and the
    preamplifier and latch up to the strobe. Flicker noise is left out, since the double sampling 80 ns
    apart removes most of it."""
    amp, temperature = cells["col_disc_amp"], kelvin(corner)
    four_kt = 4.0 * BOLTZMANN * temperature

    def white(fet: dict, vgs: float, vds: float) -> float:
        return float(table_p.at(fet["l"], vgs, vds, 0.0, fet["w"] / fet["nf"])["sth"][0]) * fet["w"]

    # input-referred density of the two stages, both sides
    gm_pre, gm_latch = entry["pre_gm_s"], entry["latch_gm_s"]
    pre = 2.0 * (white(amp["pre_pair"], entry["pre_vsg_v"], entry["pre_vsd_v"]) / gm_pre ** 2
                 + four_kt / entry["r_pre_kohm"] / 1e3 / gm_pre ** 2)
    latch = 2.0 * (white(amp["latch_pair"], entry["latch_vsg_v"], entry["latch_vsd_v"]) / gm_latch ** 2
                   + four_kt / entry["r_latch_kohm"] / 1e3 / gm_latch ** 2) / entry["a0"] ** 2
    density = pre + latch

    # closed loop: one dominant pole, noise bandwidth pi/2 times the unity-gain frequency
    loop = density * math.pi / 2.0 * entry["f_unity_hz"]
    # open loop from az opening to the strobe, through the preamplifier's and the latch's output poles
    first = 1.0 / (2 * math.pi * entry["r_pre_kohm"] * 1e3 * load_cap)
    second = 1.0 / (2 * math.pi * entry["r_latch_out_ohm"] * node_cap)
    compare = density * math.pi / 2.0 * first * second / (first + second)
    switch = BOLTZMANN * temperature / cin
    attenuation = cin / (cin + entry["pre_input_f"])
    total = math.sqrt(loop + compare + switch) / attenuation
    return {"noise_loop_mv": math.sqrt(loop) / attenuation * 1e3,
            "noise_compare_mv": math.sqrt(compare) / attenuation * 1e3,
            "noise_switch_mv": math.sqrt(switch) / attenuation * 1e3, "noise_mv": total * 1e3}


def latch_node_cap(cells: dict, entry: dict, corner: kit.Corner, table_n: lut.Table, table_p: lut.Table) -> float:
    """Capacitance of one latch node as it charges towards the cross pair's threshold."""
    amp, out = cells["col_disc_amp"], cells["col_disc_out"]
    level = entry["latch_cm_v"]
    parts = [
        cap(table_p, amp["latch_pair"], "cdd", entry["latch_vsg_v"], entry["latch_vsd_v"]),
        junction(amp["latch_pair"], "pfet"),
        cap(table_n, amp["cross"], "cgg", level, level),
        cap(table_n, amp["cross"], "cdd", level, level),
        junction(amp["cross"], "nfet"),
        cap(table_n, amp["az_switch"], "cdd", 0.0, 0.0, level),
        junction(amp["az_switch"], "nfet"),
        cap(table_n, out["sense_n"], "cgg", level, 0.0),
        cap(table_p, out["sense_p"], "cgg", corner.vdd - level, 0.0),
    ]
    return sum(parts)


def decision_time(cells: dict, entry: dict, corner: kit.Corner, table_n: lut.Table, table_p: lut.Table,
                  node_cap: float) -> dict:
    """Strobe to out: both nodes charge from the track level until the cross pair conducts the tail current,
    then regenerate from the stored overdrive, then the output logic switches."""
    amp, ctl = cells["col_disc_amp"], cells["col_disc_ctl"]
    side = (entry["latch_tail_ua"] + entry["latch_boost_ua"]) * 1e-6 / 2.0
    cross = amp["cross"]
    width = finger_of(table_n, cross)
    vgs = table_n.vgs_for_current(side / cross["w"], cross["l"], 0.5, 0.0, width)
    gm = float(table_n.at(cross["l"], vgs, vgs, 0.0, width)["gm"][0]) * cross["w"]
    charge = node_cap * max(vgs - entry["latch_cm_v"], 0.0) / side
    start = OVERDRIVE * entry["a0"] * entry["a_latch"]
    regenerate = node_cap / gm * math.log(max(corner.vdd / 4.0 / start, 1.0))

    # the winner then climbs on its own side's current to the sense gate's threshold
    sense = cells["col_disc_out"]["sense_n"]
    trip = float(table_n.at(sense["l"], corner.vdd / 2.0, corner.vdd / 2.0, 0.0, finger_of(table_n, sense))["vth"][0])
    climb = node_cap * max(trip + SENSE_OVERDRIVE - vgs, 0.0) / side

    # Each logic stage charges the next driver's gates and its own drain to half the supply, times three
    # for the slow input ramps that the sense gate and the hold latch see. The worse polarity of the
    # decision rises through the pfets, which carry about a third of the nfet's current.
    driver_n, driver_p = ctl["driver_n"], ctl["driver_p"]
    load = (cap(table_n, driver_n, "cgg", corner.vdd, 0.0) + cap(table_p, driver_p, "cgg", corner.vdd, 0.0)
            + junction(driver_n, "nfet") + junction(driver_p, "pfet"))
    drive = float(table_p.at(driver_p["l"], corner.vdd, corner.vdd / 2.0, 0.0, finger_of(table_p, driver_p))["id"][0])
    stage = SLOPE_FACTOR * load * corner.vdd / 2.0 / (drive * driver_p["w"])
    return {"latch_node_ff": node_cap * 1e15, "decision_charge_ns": (charge + climb) * 1e9,
            "decision_regenerate_ns": regenerate * 1e9,
            "decision_ns": (charge + regenerate + climb + LOGIC_STAGES * stage) * 1e9}


def switched_cap(cells: dict, corner: kit.Corner, table_n: lut.Table) -> float:
    """Gate capacitance that the phases charge once per row: az, reference, reset, load, cross and preamplifier reset switches."""
    amp, top = cells["col_disc_amp"], cells["col_disc"]
    gates = [(amp["az_switch"], 2), (top["ref_switch"], 2), (top["reset_switch"], 2), (amp["load_switch"], 2),
             (amp["cross_switch"], 1), (amp["pre_reset"], 1)]
    return sum(count * cap(table_n, fet, "cgg", corner.vdd, 0.0) for fet, count in gates)


def long_fet(table: lut.Table, fet: dict, quantity: str, vgs: float, vds: float) -> float:
    """A quantity of a device longer than the tables, from their longest column scaled in length: current
    as 1/L and capacitance as L, each times the width. The table's nearest finger width stands in for the
    device's, which is close enough for the kick's estimate."""
    longest = float(table.lengths.max())
    if fet["l"] < longest:
        raise SizingError(f"a device of L {fet['l']} um lies within the tables, so look it up instead")
    point = table.at(longest, max(vgs, 0.0), min(max(vds, 0.0), 1.25), 0.0, finger_of(table, fet))
    scale = longest / fet["l"] if quantity == "id" else fet["l"] / longest
    return float(point[quantity][0]) * fet["w"] * scale


def wake(cells: dict, entry: dict, corner: kit.Corner, table_n: lut.Table, table_p: lut.Table,
         decision_ns: float) -> dict:
    """Release of pd to the first decision: the bias node falls from vdd to the diode voltage, charged by
    ibias through the gate capacitance of the diode and every tail, and by the kick on the ibias pin while
    the timer discharges the sink's gate from vdd to the sink's threshold."""
    amp, top = cells["col_disc_amp"], cells["col_disc"]
    gates = [amp["bias"], amp["pre_tail"], amp["latch_tail"], amp["latch_boost"]]
    swing = entry["diode_vsg_v"]
    # average of the gate capacitance between off and the operating point
    capacitance = sum(0.5 * (cap(table_p, fet, "cgg", 0.0, 0.5) + cap(table_p, fet, "cgg", swing, 0.5))
                      for fet in gates)

    # Kick: the timer takes the sink's gate charge from vdd down to the sink's threshold, and the sink's
    # current over that ramp is averaged by Simpson's rule. The pin starts the kick near 0 V, so the gate
    # capacitance is taken at a drain voltage of 0.
    sink, timer, pin = top["kick_sink"], top["kick_timer"], entry["ibias_pin_v"]
    threshold = float(table_n.at(table_n.lengths.max(), corner.vdd, pin, 0.0, finger_of(table_n, sink))["vth"][0])
    ramp = [corner.vdd, (corner.vdd + threshold) / 2, threshold]
    gate = 0.5 * (long_fet(table_n, sink, "cgg", ramp[0], 0.0) + long_fet(table_n, sink, "cgg", ramp[2], 0.0))
    timer_current = sum(weight * long_fet(table_n, timer, "id", corner.vdd, level)
                        for weight, level in zip((1, 4, 1), ramp)) / 6
    kick = gate * (corner.vdd - threshold) / timer_current
    drawn = kick * sum(weight * long_fet(table_n, sink, "id", level, pin) for weight, level in zip((1, 4, 1), ramp)) / 6
    settle = kick + max(capacitance * swing - drawn, 0.0) / (entry["ibias_ua"] * 1e-6)

    # the first row is right when the bias settles well inside its rd, one row later otherwise
    rows = 0 if settle < WAKE_TO_RD + 30e-9 else math.ceil((settle - WAKE_TO_RD - 30e-9) / ROW)
    first = WAKE_TO_RD + RD_TO_STROBE - 100e-9 + rows * ROW + decision_ns * 1e-9
    return {"bias_node_ff": capacitance * 1e15, "kick_ns": kick * 1e9, "kick_fc": drawn * 1e15,
            "bias_settle_ns": settle * 1e9, "wake_ns": first * 1e9}


def phase_margin(entry: dict, cin: float, node_cap: float, output_cap: float) -> dict:
    """Phase margin of the auto-zero loop from its three poles: the latch node with cin behind the az
    switch, the preamplifier output, and the az switch against cin."""
    r_latch, r_pre = entry["r_latch_out_ohm"], entry["r_pre_kohm"] * 1e3
    first = 1.0 / (2 * math.pi * r_latch * (node_cap + cin))
    second = 1.0 / (2 * math.pi * r_pre * output_cap)
    third = 1.0 / (2 * math.pi * entry["az_switch_kohm"] * 1e3 * cin * node_cap / (cin + node_cap))
    unity = entry["loop_gain"] * first
    # unity gain by a few passes, with the poles above the first taken into account
    for _ in range(20):
        magnitude = entry["loop_gain"] / math.sqrt((1 + (unity / first) ** 2) * (1 + (unity / second) ** 2)
                                                   * (1 + (unity / third) ** 2))
        unity *= magnitude ** 0.5
    margin = 180.0 - sum(math.degrees(math.atan(unity / pole)) for pole in (first, second, third))
    return {"f_unity_hz": unity, "phase_margin_deg": margin}
