"""First gm/ID sizing of the discriminator's central cells, with its budget at every corner and crossing."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from azocol import kit, mismatch, sizing
from azocol.col_disc import rows
from azocol.sizing import BUILD, NFET, PFET, Fet, SizingError, by_conductance, by_current, round_up, worst


@dataclass
class Targets:
    """Design choices of the first pass; currents at tt, where ibias is 1 uA. Finger widths are table widths."""

    ibias: float = 1.0e-6
    pre_ratio: int = 4
    latch_ratio: int = 3
    boost_ratio: int = 12
    boost_switch_width: float = 4.0
    tail_length: float = 1.0
    tail_gm_id: float = 10.0
    tail_finger: float = 1.0
    pre_length: float = 1.0
    pre_gm_id: float = 16.0
    pre_finger: float = 4.0
    pre_swing: float = 0.26
    latch_length: float = 0.75
    latch_gm_id: float = 16.0
    latch_finger: float = 4.0
    latch_swing: float = 0.26
    cross_finger: float = 3.0
    cross_length: float = 0.6
    switch_length: float = 0.15
    switch_finger: float = 2.0
    az_ohms: float = 1500.0
    load_switch_finger: float = 0.5
    load_switch_fraction: float = 0.01
    cin: float = 300e-15
    segment_max: float = 12.0
    loop_gain_min: float = 10.0
    phase_margin_min: float = 45.0
    noise_target_mv: float = 0.4
    reference_level: float = 0.35
    ref_ohms: float = 1000.0
    reset_ohms: float = 4000.0
    logic_length: float = 0.15
    logic_p_length: float = 1.0
    driver_p_length: float = 0.5
    sense_length: float = 0.15
    delay_length: float = 1.5
    kick_timer_width: float = 0.42
    kick_timer_length: float = 4.0
    kick_sink_width: float = 2.0
    kick_sink_length: float = 3.0


FET_KINDS = {
    "col_disc_amp": {"bias": "pfet", "pre_tail": "pfet", "pre_pair": "pfet", "latch_tail": "pfet",
                     "latch_boost": "pfet", "boost_switch": "pfet", "latch_pair": "pfet", "load_switch": "nfet", "cross": "nfet", "cross_switch": "nfet",
                     "az_switch": "nfet", "pre_reset": "nfet"},
    "col_disc_ctl": {"logic_n": "nfet", "logic_p": "pfet", "delay_n": "nfet", "delay_p": "pfet",
                     "switch_n": "nfet", "switch_p": "pfet", "driver_n": "nfet", "driver_p": "pfet"},
    "col_disc_out": {"sense_n": "nfet", "sense_p": "pfet", "logic_n": "nfet", "logic_p": "pfet",
                     "driver_n": "nfet", "driver_p": "pfet"},
    "col_disc": {"ref_switch": "nfet", "reset_switch": "nfet", "bias_switch": "nfet", "bias_pullup": "pfet",
                 "kick_pullup": "pfet", "kick_timer": "nfet", "kick_sink": "nfet"},
}


def check_sizes(cells: dict) -> None:
    sizing.check_sizes(cells, FET_KINDS)


def size(targets: Targets, tables: dict, passives: dict) -> dict:
    """Device sizes from the tables at tt, switches from slow_cold."""
    table_p, rc = tables[("tt", PFET)], passives["tt"]
    t = targets
    i_pre, i_latch = t.ibias * t.pre_ratio / 2, t.ibias * t.latch_ratio / 2

    # mirror of unit fingers, two for the diode
    unit = by_current(table_p, t.ibias / 2, t.tail_gm_id, t.tail_length, t.tail_finger, 0.4)
    if unit.nf != 1:
        raise SizingError(f"the bias unit needs {unit.nf} fingers; pick a wider tail finger")
    bias = Fet(2 * t.tail_finger, t.tail_length, 2)
    pre_tail = Fet(2 * t.pre_ratio * t.tail_finger, t.tail_length, 2 * t.pre_ratio)
    latch_tail = Fet(2 * t.latch_ratio * t.tail_finger, t.tail_length, 2 * t.latch_ratio)
    latch_boost = Fet(2 * t.boost_ratio * t.tail_finger, t.tail_length, 2 * t.boost_ratio)
    boost_switch = Fet(t.boost_switch_width, sizing.MINIMUM_LENGTH["pfet"], 1)

    # input pairs
    pre_pair = by_current(table_p, i_pre, t.pre_gm_id, t.pre_length, t.pre_finger, 0.5)
    latch_pair = by_current(table_p, i_latch, t.latch_gm_id, t.latch_length, t.latch_finger, 0.4)

    # loads
    r_pre, r_latch = t.pre_swing / i_pre, t.latch_swing / i_latch
    loads = {}
    for name, resistance in (("pre_load", r_pre), ("latch_load", r_latch)):
        length = rc.length_for(resistance)
        count = max(1, math.ceil(length / t.segment_max))
        # Each straight piece on the 10 nm grid, so layout and netlist agree exactly
        piece = round(length / count, 2)
        loads[name] = {"kind": "res", "l": round(piece * count, 2), "segments": count}

    # switches at slow_cold, where they conduct least
    cold_n = tables[("slow_cold", NFET)]
    vdd_cold = kit.corner_by_name("slow_cold").vdd
    az_per_um = cold_n.at(t.switch_length, vdd_cold - t.latch_swing, 0.0, t.latch_swing, t.switch_finger)["gds"][0]
    az_switch = by_conductance(1.0 / t.az_ohms, az_per_um, t.switch_length, t.switch_finger)
    load_per_um = cold_n.at(t.switch_length, vdd_cold, 0.0, 0.0, t.load_switch_finger)["gds"][0]
    load_switch = by_conductance(1.0 / (t.load_switch_fraction * r_latch), load_per_um, t.switch_length,
                                 t.load_switch_finger)
    cross = Fet(t.cross_finger, t.cross_length, 1)
    cross_switch = Fet(1.0, t.switch_length, 1)
    pre_reset = Fet(1.0, t.switch_length, 1)

    # reference and reset switches pass the reference level, at most 0.35 V
    level = t.reference_level
    ref_per_um = cold_n.at(t.switch_length, vdd_cold - level, 0.0, level, t.switch_finger)["gds"][0]
    ref_switch = by_conductance(1.0 / t.ref_ohms, ref_per_um, t.switch_length, t.switch_finger)
    reset_switch = by_conductance(1.0 / t.reset_ohms, ref_per_um, t.switch_length, t.switch_finger)

    # Logic away from the strobe path has long pfets, which leak about 50 times less than at 0.35 um at ff and 85 C
    logic_n, logic_p = Fet(0.5, t.logic_length, 1), Fet(0.5, t.logic_p_length, 1)
    delay_n, delay_p = Fet(0.5, t.delay_length, 1), Fet(0.5, t.delay_length, 1)
    switch_n, switch_p = Fet(1.0, t.logic_length, 1), Fet(1.0, t.logic_p_length, 1)
    driver_n, driver_p = Fet(1.0, t.logic_length, 1), Fet(2.0, t.driver_p_length, 2)
    # strong nfets and weak pfets put the sense gates' threshold under the latch's top level
    sense_n, sense_p = Fet(4.0, t.sense_length, 1), Fet(0.5, 0.5, 1)

    # Wake-up kick on the ibias pin. The long timer discharges the sink's gate in 10 to 15 ns after a
    # release, so the sink draws the bias node's gate charge at about the rate the delay allows.
    kick_timer = Fet(t.kick_timer_width, t.kick_timer_length, 1)
    kick_sink = Fet(t.kick_sink_width, t.kick_sink_length, 1)

    side = round(round_up(rc.side_for(t.cin), 0.05), 2)
    return {
        "col_disc_amp": {
            "bias": bias.as_dict(), "pre_tail": pre_tail.as_dict(), "pre_pair": pre_pair.as_dict(),
            "pre_load": loads["pre_load"], "latch_tail": latch_tail.as_dict(),
            "latch_boost": latch_boost.as_dict(), "boost_switch": boost_switch.as_dict(), "latch_pair": latch_pair.as_dict(),
            "latch_load": loads["latch_load"], "load_switch": load_switch.as_dict(), "cross": cross.as_dict(),
            "cross_switch": cross_switch.as_dict(), "az_switch": az_switch.as_dict(), "pre_reset": pre_reset.as_dict(),
        },
        "col_disc_cin": {"cin": {"kind": "cap", "w": side, "l": side}},
        "col_disc_ctl": {
            "logic_n": logic_n.as_dict(), "logic_p": logic_p.as_dict(), "delay_n": delay_n.as_dict(),
            "delay_p": delay_p.as_dict(), "switch_n": switch_n.as_dict(), "switch_p": switch_p.as_dict(),
            "driver_n": driver_n.as_dict(), "driver_p": driver_p.as_dict(),
        },
        "col_disc_out": {
            "sense_n": sense_n.as_dict(), "sense_p": sense_p.as_dict(), "logic_n": driver_n.as_dict(),
            "logic_p": driver_p.as_dict(), "driver_n": driver_n.as_dict(), "driver_p": driver_p.as_dict(),
        },
        "col_disc": {
            "ref_switch": ref_switch.as_dict(), "reset_switch": reset_switch.as_dict(),
            "bias_switch": Fet(0.5, 0.5, 1).as_dict(), "bias_pullup": Fet(0.5, t.driver_p_length, 1).as_dict(),
            "kick_pullup": logic_p.as_dict(), "kick_timer": kick_timer.as_dict(), "kick_sink": kick_sink.as_dict(),
        },
    }


def pair_stage(table, fet: dict, current: float, load: float, gate: float):
    """Source voltage, gain and gm of a pfet pair side with its n-well at the source."""
    per_um, finger = current / fet["w"], fet["w"] / fet["nf"]
    output = current * load
    vsg = table.vgs_for_current(per_um, fet["l"], 0.5, 0.0, finger)
    for _ in range(3):
        vsg = table.vgs_for_current(per_um, fet["l"], min(max(gate + vsg - output, 0.0), 1.25), 0.0, finger)
    vsd = min(max(gate + vsg - output, 0.0), 1.25)
    point = table.at(fet["l"], vsg, vsd, 0.0, finger)
    gm, gds = point["gm"][0] * fet["w"], point["gds"][0] * fet["w"]
    gain = gm / (1.0 / load + gds)
    return gate + vsg, gain, gm, vsg, 1.0 / (1.0 / load + gds)


def budget(corner: kit.Corner, cells: dict, targets: Targets, tables: dict, passives: dict, avt: dict) -> dict:
    amp, rc = cells["col_disc_amp"], passives[corner.name]
    table_p = tables[(corner.name, PFET)]
    table_n = tables[(corner.name, NFET)]

    # ibias is made across an xhigh_po resistor, so it scales with 1/R
    ibias = targets.ibias * passives["tt"].rsq / rc.rsq
    unit = ibias / amp["bias"]["nf"]
    bias_l, finger = amp["bias"]["l"], amp["bias"]["w"] / amp["bias"]["nf"]
    diode_vsg = table_p.vgs_for_current(unit / finger, bias_l, 0.5, 0.0, finger)
    diode_vsg = table_p.vgs_for_current(unit / finger, bias_l, diode_vsg, 0.0, finger)
    r_pre, r_latch = rc.resistance(amp["pre_load"]["l"]), rc.resistance(amp["latch_load"]["l"])

    # The tails sit at a lower VSD than the diode, so they copy a little less than the unit ratio
    reference = table_p.at(bias_l, diode_vsg, diode_vsg, 0.0, finger)["id"][0]
    copy = {"pre": 1.0, "latch": 1.0}
    for _ in range(4):
        i_pre = unit * amp["pre_tail"]["nf"] * copy["pre"]
        i_latch = unit * amp["latch_tail"]["nf"] * copy["latch"]
        pre_cm, latch_cm = i_pre / 2 * r_pre, i_latch / 2 * r_latch
        pre_source, a0, gm_pre, vsg_pre, _ = pair_stage(table_p, amp["pre_pair"], i_pre / 2, r_pre, latch_cm)
        latch_source, a_latch, gm_latch, vsg_latch, latch_out = pair_stage(table_p, amp["latch_pair"], i_latch / 2,
                                                                           r_latch, pre_cm)
        for name, source in (("pre", pre_source), ("latch", latch_source)):
            vsd = min(max(corner.vdd - source, 0.0), 1.25)
            copy[name] = table_p.at(bias_l, diode_vsg, vsd, 0.0, finger)["id"][0] / reference
    az = amp["az_switch"]
    az_gds = table_n.at(az["l"], corner.vdd - latch_cm, 0.0, latch_cm, az["w"] / az["nf"])["gds"][0] * az["w"]
    cin = rc.capacitance(cells["col_disc_cin"]["cin"]["w"])
    pre_vsd, latch_vsd = pre_source - pre_cm, latch_source - latch_cm
    entry = {
        "corner": corner.name,
        "ibias_ua": ibias * 1e6,
        "pre_tail_ua": i_pre * 1e6,
        "latch_tail_ua": i_latch * 1e6,
        "latch_boost_ua": unit * amp["latch_boost"]["nf"] * copy["latch"] * 1e6,
        "supply_ua": (ibias + i_pre + i_latch) * 1e6,
        "r_pre_kohm": r_pre / 1e3,
        "r_latch_kohm": r_latch / 1e3,
        "pre_out_cm_v": pre_cm,
        "latch_cm_v": latch_cm,
        "pre_gm_id": gm_pre / (i_pre / 2),
        "latch_gm_id": gm_latch / (i_latch / 2),
        "a0": a0,
        "a_latch": a_latch,
        "loop_gain": a0 * a_latch,
        "pre_vsg_v": vsg_pre,
        "pre_tail_vsd_v": corner.vdd - pre_source,
        "latch_tail_vsd_v": corner.vdd - latch_source,
        "diode_vsg_v": diode_vsg,
        "ibias_pin_v": corner.vdd - diode_vsg,
        "az_switch_kohm": 1e-3 / az_gds,
        "cin_ff": cin * 1e15,
        "pre_gm_s": gm_pre,
        "latch_gm_s": gm_latch,
        "pre_vsd_v": pre_vsd,
        "latch_vsg_v": vsg_latch,
        "latch_vsd_v": latch_vsd,
        "r_latch_out_ohm": latch_out,
        "pre_input_f": rows.cap(table_p, amp["pre_pair"], "cgg", vsg_pre, pre_vsd),
    }

    # preamplifier output: the latch pair's gate with its Miller part, and the preamplifier's drain
    latch_pair = amp["latch_pair"]
    output_cap = (rows.cap(table_p, latch_pair, "cgg", vsg_latch, latch_vsd)
                  + a_latch * rows.cap(table_p, latch_pair, "cgd", vsg_latch, latch_vsd)
                  + rows.cap(table_p, amp["pre_pair"], "cdd", vsg_pre, pre_vsd))
    node_cap = rows.latch_node_cap(cells, entry, corner, table_n, table_p)
    entry.update(rows.phase_margin(entry, cin, node_cap, output_cap))
    entry.update(rows.noise(cells, entry, corner, table_p, cin, output_cap, node_cap))
    entry.update(rows.offset_sigma(cells, entry, corner, table_n, cin, avt))
    entry.update(rows.decision_time(cells, entry, corner, table_n, table_p, node_cap))
    entry["switched_ff"] = rows.switched_cap(cells, corner, table_n) * 1e15
    entry["current_ua"] = (entry["supply_ua"] + entry["switched_ff"] * 1e-15 * corner.vdd * rows.ROW_RATE * 1e6
                           + entry["latch_boost_ua"] * rows.STROBE / rows.ROW)
    entry.update(rows.wake(cells, entry, corner, table_n, table_p, entry["decision_ns"]))
    return entry


BUDGET_ROWS = [
    ("ibias_ua", "ibias (uA)", 2), ("pre_tail_ua", "Preamplifier tail (uA)", 2),
    ("latch_tail_ua", "Latch tail (uA)", 2), ("latch_boost_ua", "Latch tail added during the strobe (uA)", 2),
    ("supply_ua", "Supply current of these cells (uA)", 2),
    ("r_pre_kohm", "Preamplifier load (kOhm)", 1), ("r_latch_kohm", "Latch load (kOhm)", 1),
    ("pre_out_cm_v", "Preamplifier output common mode (V)", 3), ("latch_cm_v", "Latch common mode and input common mode (V)", 3),
    ("pre_gm_id", "Preamplifier gm/ID (1/V)", 1), ("latch_gm_id", "Latch gm/ID (1/V)", 1),
    ("a0", "A0", 2), ("a_latch", "A_latch", 2), ("loop_gain", "Loop gain T", 1),
    ("pre_vsg_v", "Preamplifier VSG (V)", 3), ("pre_tail_vsd_v", "Preamplifier tail headroom (V)", 3),
    ("latch_tail_vsd_v", "Latch tail headroom (V)", 3), ("ibias_pin_v", "ibias pin voltage (V)", 3),
    ("az_switch_kohm", "Auto-zero switch (kOhm)", 2), ("cin_ff", "Input capacitor (fF)", 0),
    ("f_unity_hz", "Loop unity-gain frequency, estimate (MHz)", 1, 1e-6),
    ("phase_margin_deg", "Loop phase margin, estimate (degrees)", 1),
    ("offset_stored_mv", "Offset left by the auto-zero, sigma (mV)", 3),
    ("offset_cross_mv", "Offset of the cross-coupled pair, sigma (mV)", 3),
    ("offset_injection_mv", "Offset of az injection mismatch, sigma (mV)", 3),
    ("offset_sigma_mv", "Residual offset, sigma (mV)", 3),
    ("noise_loop_mv", "Noise stored by the loop (mV rms)", 3), ("noise_switch_mv", "Noise of the vref1 switch (mV rms)", 3),
    ("noise_compare_mv", "Noise up to the strobe (mV rms)", 3), ("noise_mv", "Input noise (mV rms)", 3),
    ("latch_node_ff", "Latch node capacitance (fF)", 1), ("decision_ns", "Decision time (ns)", 2),
    ("switched_ff", "Switch gates charged each row (fF)", 0), ("current_ua", "Supply current with switching (uA)", 2),
    ("kick_ns", "Wake-up kick after pd (ns)", 1), ("kick_fc", "Charge drawn by the kick (fC)", 0),
    ("bias_settle_ns", "Bias node settling after pd (ns)", 1), ("wake_ns", "Wake-up to the first decision (ns)", 0),
]


def budget_table(budgets: list[dict]) -> str:
    return sizing.budget_table(budgets, BUDGET_ROWS)


def check_budget(budgets: list[dict], targets: Targets) -> tuple[str, float]:
    """Worst loop gain over the corners and crossings, refused under the design minimum, and the phase
    margin at slow_cold, where the compensation is set."""
    corner, value = worst({entry["corner"]: entry["loop_gain"] for entry in budgets}, lowest=True)
    if value < targets.loop_gain_min:
        raise SizingError(f"loop gain {value:.2f} at {corner} is under the design minimum of {targets.loop_gain_min:g}")
    cold = [entry for entry in budgets if entry["corner"] == "slow_cold"]
    if len(cold) != 1:
        raise SizingError("the budget has no slow_cold corner for the phase margin")
    if cold[0]["phase_margin_deg"] < targets.phase_margin_min:
        raise SizingError(f"phase margin {cold[0]['phase_margin_deg']:.1f} degrees at slow_cold is under "
                          f"{targets.phase_margin_min:g}")
    return corner, value


# Rows of the specification with the budget figure that predicts them; offset_sigma is drawn at tt only
PREDICTED = {"offset_sigma": ("offset_sigma_mv", ["tt"]), "noise_rms": ("noise_mv", None),
             "decision_time": ("decision_ns", None), "current": ("current_ua", None), "wake": ("wake_ns", None)}


def noise_against_target(budgets: list[dict], targets: Targets) -> tuple[str, float, bool]:
    """Worst predicted input noise over the corners that signoff runs, and whether it lies over the design target."""
    locked = {corner.name for corner in kit.signoff_corners()}
    corner, value = worst({entry["corner"]: entry["noise_mv"] for entry in budgets if entry["corner"] in locked},
                          lowest=False)
    return corner, value, value > targets.noise_target_mv


def predicted_misses(budgets: list[dict], limits: Path = kit.LIMITS) -> list[str]:
    """The rows whose predicted figure lies past the specification's maximum, worst corner each."""
    if not limits.is_file():
        raise SizingError(f"limits file missing: {limits}")
    with open(limits, "rb") as handle:
        specs = {entry["name"]: entry for entry in tomllib.load(handle).get("spec", [])}
    misses = []
    for row, (key, only) in PREDICTED.items():
        if row not in specs or "max" not in specs[row]:
            raise SizingError(f"{limits} has no maximum for row {row}")
        values = {entry["corner"]: entry[key] for entry in budgets if only is None or entry["corner"] in only}
        corner, value = worst(values, lowest=False)
        if value > specs[row]["max"]:
            misses.append(f"{row}: predicted {value:.3g} at {corner}, limit {specs[row]['max']:g}")
    return misses


def run(targets: Targets | None = None, folder: Path = BUILD) -> dict:
    targets = targets or Targets()
    corners = kit.design_corners()
    tables, passives = sizing.tables(corners)
    if "tt" not in passives or "slow_cold" not in passives:
        raise kit.KitError("the sizing needs the tt and slow_cold corners")
    cells = size(targets, tables, passives)
    check_sizes(cells)
    avt = mismatch.load()
    budgets = [budget(corner, cells, targets, tables, passives, avt) for corner in corners]
    loop_gain = check_budget(budgets, targets)
    headroom = {entry["corner"]: min(entry["pre_tail_vsd_v"], entry["latch_tail_vsd_v"]) for entry in budgets}
    switch = {entry["corner"]: entry["az_switch_kohm"] for entry in budgets}
    result = {
        "cell": "col_disc",
        "generator": "azocol size col_disc",
        "cells": cells,
        "crossings": [corner.name for corner in kit.CROSSINGS],
        "budget": budgets,
        "worst": {"headroom": worst(headroom, lowest=True), "az_switch": worst(switch, lowest=False),
                  "loop_gain": loop_gain},
        "predicted_misses": predicted_misses(budgets),
        "noise_target": noise_against_target(budgets, targets),
    }
    sizing.write(result, budget_table(budgets), folder)
    return result


def main() -> int:
    result = run()
    print(sizing.summary(result, budget_table(result["budget"])), end="")
    corner, value, over = result["noise_target"]
    print(f"input noise {'over' if over else 'within'} the {Targets().noise_target_mv:g} mV design target: "
          f"worst {value:.3f} mV at {corner}")
    for miss in result["predicted_misses"]:
        print(f"predicted miss, {miss}")
    return 0
