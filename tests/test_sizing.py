import json
import math

import pytest

from azocol import benches, kit, ngspice, sizing
from azocol.col_disc import sizing as col_disc_sizing

SIZING = kit.ROOT / "build" / "sizing" / "col_disc.json"
NETLIST = kit.ROOT / "build" / "netlist" / "col_disc_amp.spice"


@pytest.mark.parametrize("values", [{"tt": 0.5, "slow_cold": 0.3}, {"slow_cold": 0.3, "tt": 0.5}])
def test_worst_picks_least(values):
    assert sizing.worst(values, lowest=True) == ("slow_cold", 0.3)


@pytest.mark.parametrize("values", [{"tt": 0.6, "slow_hot": 1.2}, {"slow_hot": 1.2, "tt": 0.6}])
def test_worst_picks_greatest(values):
    assert sizing.worst(values, lowest=False) == ("slow_hot", 1.2)


def test_worst_refuses_missing_values():
    with pytest.raises(ValueError):
        sizing.worst({})
    with pytest.raises(ValueError, match="fast_cold"):
        sizing.worst({"tt": 0.4, "fast_cold": math.nan})


def test_by_current_rounds_to_whole_fingers():
    class Flat:
        def lookup(self, quantity, gm_id, length, vds, width):
            return 0.25e-6

    fet = sizing.by_current(Flat(), 2.6e-6, 16.0, 0.5, 4.0, 0.5)
    assert (fet.nf, fet.w) == (3, 12.0)


def test_sizes_tcl_lists_every_size():
    text = sizing.sizes_tcl({"cell": {"pair": {"kind": "fet", "w": 8.0, "l": 0.5, "nf": 4}}}, "block")
    assert "set size(cell.pair.w) 8.0" in text and "set size(cell.pair.nf) 4" in text and "kind" not in text


def test_sizes_tcl_keeps_cells_apart():
    # Two cells with a device of the same name must not overwrite each other
    text = sizing.sizes_tcl({"one": {"logic_n": {"kind": "fet", "w": 0.5, "l": 0.15, "nf": 1}},
                             "two": {"logic_n": {"kind": "fet", "w": 1.0, "l": 0.15, "nf": 1}}}, "block")
    assert "set size(one.logic_n.w) 0.5" in text and "set size(two.logic_n.w) 1.0" in text


@pytest.fixture
def slow_cold():
    if not (SIZING.is_file() and NETLIST.is_file()):
        pytest.fail("build the sizing and the netlist first (make size netlist)")
    result = json.loads(SIZING.read_text())
    predicted = next(entry for entry in result["budget"] if entry["corner"] == "slow_cold")
    return predicted, kit.corner_by_name("slow_cold")


def test_budget_at_slow_cold_matches_operating_point(tmp_path, slow_cold):
    predicted, corner = slow_cold
    deck = "\n".join([
        "* col_disc_amp operating point with the loop closed", kit.model_lines(corner),
        f".include {NETLIST}",
        "xamp vdd 0 ibias tp tn 0 vdd vdd 0 l1 l2 col_disc_amp",
        f"vdd vdd 0 {corner.vdd}", f"iref ibias 0 {predicted['ibias_ua']:.4f}u",
        ".control", "op",
        "let latch_cm=(v(l1)+v(l2))/2", "let latch_split=abs(v(l1)-v(l2))",
        "let pre_cm=(v(xamp.o1)+v(xamp.o2))/2", f"let pre_tail={corner.vdd}-v(xamp.sp)",
        f"let latch_tail={corner.vdd}-v(xamp.sl)", "let supply=-i(vdd)*1e6",
        "print latch_cm latch_split pre_cm pre_tail latch_tail supply", ".endc", ".end", ""])
    output = ngspice.run(deck, tmp_path / "op", "op")
    simulated = ngspice.printed(output, ["latch_cm", "latch_split", "pre_cm", "pre_tail", "latch_tail", "supply"])
    # Negative feedback holds both latch nodes together, a swapped sense latches them apart
    assert simulated["latch_split"] < 0.005
    assert simulated["latch_cm"] == pytest.approx(predicted["latch_cm_v"], rel=0.05)
    assert simulated["pre_cm"] == pytest.approx(predicted["pre_out_cm_v"], rel=0.05)
    assert simulated["pre_tail"] == pytest.approx(predicted["pre_tail_vsd_v"], abs=0.02)
    assert simulated["latch_tail"] == pytest.approx(predicted["latch_tail_vsd_v"], abs=0.02)
    assert simulated["supply"] == pytest.approx(predicted["supply_ua"], rel=0.05)


def test_gains_at_slow_cold_match_an_operating_point(tmp_path, slow_cold):
    predicted, corner = slow_cold
    cm, step = predicted["latch_cm_v"], 0.5e-3
    deck = "\n".join([
        "* col_disc_amp open-loop gains", kit.model_lines(corner), f".include {NETLIST}",
        "xamp vdd 0 ibias tp tn 0 vdd 0 0 l1 l2 col_disc_amp",
        f"vdd vdd 0 {corner.vdd}", f"iref ibias 0 {predicted['ibias_ua']:.4f}u",
        f"vp tp 0 {cm + step}", f"vn tn 0 {cm - step}",
        ".control", "op",
        f"let a0=(v(xamp.o1)-v(xamp.o2))/{2 * step}",
        "let a_latch=(v(l1)-v(l2))/(v(xamp.o1)-v(xamp.o2))",
        "print a0 a_latch", ".endc", ".end", ""])
    simulated = ngspice.printed(ngspice.run(deck, tmp_path / "gain", "gain"), ["a0", "a_latch"])
    # Each stage inverts from gate to its own drain
    assert simulated["a0"] == pytest.approx(-predicted["a0"], rel=0.1)
    assert simulated["a_latch"] == pytest.approx(-predicted["a_latch"], rel=0.1)


def test_budget_current_at_tt_matches_the_power_bench(tmp_path):
    # The budget charges the switch gates but no other gate and no wiring, so it reads about an eighth
    # low on the schematic; the bound still catches a tail copied twice or a swapped share
    if not SIZING.is_file():
        pytest.fail("build the sizing first (make size)")
    predicted = next(entry for entry in json.loads(SIZING.read_text())["budget"] if entry["corner"] == "tt")
    output = ngspice.run(benches.deck("power", kit.corner_by_name("tt")), tmp_path / "power", "power")
    simulated = ngspice.printed(output, ["i_avg_ua"])["i_avg_ua"]
    assert predicted["current_ua"] == pytest.approx(simulated, rel=0.2)


def sized_cells(cell="col_disc_amp", **changes):
    cells = {name: {device: {"kind": "fet", "w": 2.0, "l": 1.0, "nf": 2} for device in kinds}
             for name, kinds in col_disc_sizing.FET_KINDS.items()}
    for name, entry in changes.items():
        cells[cell][name] = {"kind": "fet", **entry}
    return cells


@pytest.mark.parametrize("cell,changes,message", [
    ("col_disc_amp", {"pre_pair": {"w": 4.0, "l": 0.34, "nf": 1}}, "pfet minimum"),
    ("col_disc_amp", {"az_switch": {"w": 0.82, "l": 0.15, "nf": 2}}, "finger width"),
    ("col_disc_amp", {"cross": {"w": 1.005, "l": 1.0, "nf": 1}}, "10 nm grid"),
    ("col_disc_out", {"sense_p": {"w": 0.5, "l": 0.34, "nf": 1}}, "pfet minimum"),
    ("col_disc", {"ref_switch": {"w": 4.0, "l": 0.149, "nf": 2}}, "nfet minimum"),
])
def test_sizes_just_past_a_limit_are_refused(cell, changes, message):
    with pytest.raises(ValueError, match=message):
        col_disc_sizing.check_sizes(sized_cells(cell, **changes))


def test_sizes_at_the_limits_pass():
    col_disc_sizing.check_sizes(sized_cells(pre_pair={"w": 0.84, "l": 0.35, "nf": 2}, az_switch={"w": 0.42, "l": 0.15, "nf": 1}))


def loop_budgets(margin=50.0, **gains):
    return [{"corner": corner, "loop_gain": gain, "phase_margin_deg": margin} for corner, gain in gains.items()]


@pytest.mark.parametrize("budgets", [loop_budgets(tt=13.7, fast_hot=9.99), loop_budgets(fast_hot=9.99, tt=13.7)])
def test_loop_gain_just_under_the_minimum_is_refused(budgets):
    with pytest.raises(sizing.SizingError, match="9.99 at fast_hot"):
        col_disc_sizing.check_budget(budgets, col_disc_sizing.Targets())


def test_loop_gain_at_the_minimum_passes():
    col_disc_sizing.check_budget(loop_budgets(tt=13.7, fast_hot=10.0, slow_cold=14.9), col_disc_sizing.Targets())


def test_phase_margin_just_under_the_minimum_at_slow_cold_is_refused():
    with pytest.raises(sizing.SizingError, match="44.9 degrees at slow_cold"):
        col_disc_sizing.check_budget(loop_budgets(44.9, tt=13.7, slow_cold=14.9), col_disc_sizing.Targets())
    col_disc_sizing.check_budget(loop_budgets(45.0, tt=13.7, slow_cold=14.9), col_disc_sizing.Targets())


def test_phase_margin_needs_slow_cold():
    with pytest.raises(sizing.SizingError, match="no slow_cold"):
        col_disc_sizing.check_budget(loop_budgets(tt=13.7, fast_hot=10.5), col_disc_sizing.Targets())


def row_budgets(**changes):
    base = {"offset_sigma_mv": 0.5, "noise_mv": 0.4, "decision_ns": 8.0, "current_ua": 15.0, "wake_ns": 250.0}
    budgets = [{"corner": "tt", **base}, {"corner": "slow_cold", **base}]
    for key, (corner, value) in changes.items():
        next(entry for entry in budgets if entry["corner"] == corner)[key] = value
    return budgets


@pytest.mark.parametrize("key,row,limit", [("offset_sigma_mv", "offset_sigma", 1.0), ("noise_mv", "noise_rms", 0.6),
                                           ("decision_ns", "decision_time", 10.0), ("current_ua", "current", 20.0),
                                           ("wake_ns", "wake", 300.0)])
def test_a_prediction_just_past_a_limit_is_named(key, row, limit):
    assert col_disc_sizing.predicted_misses(row_budgets(**{key: ("tt", limit)})) == []
    misses = col_disc_sizing.predicted_misses(row_budgets(**{key: ("tt", limit * 1.001)}))
    assert len(misses) == 1 and misses[0].startswith(f"{row}: ") and "at tt" in misses[0]


def test_the_worst_corner_is_named_in_either_order():
    first = col_disc_sizing.predicted_misses(row_budgets(decision_ns=("slow_cold", 12.0)))
    budgets = row_budgets(decision_ns=("slow_cold", 12.0))[::-1]
    assert first == col_disc_sizing.predicted_misses(budgets) == ["decision_time: predicted 12 at slow_cold, limit 10"]


def test_offset_sigma_is_judged_at_tt_only():
    assert col_disc_sizing.predicted_misses(row_budgets(offset_sigma_mv=("slow_cold", 1.5))) == []


@pytest.mark.parametrize("text", ["", '[[spec]]\nname = "noise_rms"\nmin = 0\n'])
def test_limits_without_a_maximum_fail(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(sizing.SizingError, match="no maximum"):
        col_disc_sizing.predicted_misses(row_budgets(), limits)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        col_disc_sizing.predicted_misses(row_budgets(), tmp_path / "absent.toml")


def test_sizing_covers_the_crossings():
    result = json.loads(SIZING.read_text())
    names = [entry["corner"] for entry in result["budget"]]
    assert names == [corner.name for corner in kit.design_corners()]
    assert result["worst"]["loop_gain"][1] >= col_disc_sizing.Targets().loop_gain_min


def test_budget_table_without_a_figure_fails():
    result = json.loads(SIZING.read_text())
    entries = [dict(entry) for entry in result["budget"]]
    del entries[1]["noise_mv"]
    with pytest.raises(KeyError):
        col_disc_sizing.budget_table(entries)


@pytest.mark.parametrize("order", [1, -1])
def test_noise_just_over_the_design_target_is_named(order):
    budgets = [{"corner": "tt", "noise_mv": 0.35}, {"corner": "slow_cold", "noise_mv": 0.4001},
               {"corner": "fast_hot", "noise_mv": 0.9}][::order]
    # fast_hot is a crossing and not a locked corner, so it does not count against the target
    assert col_disc_sizing.noise_against_target(budgets, col_disc_sizing.Targets()) == ("slow_cold", 0.4001, True)
    budgets = [{"corner": "tt", "noise_mv": 0.35}, {"corner": "slow_cold", "noise_mv": 0.4}][::order]
    assert col_disc_sizing.noise_against_target(budgets, col_disc_sizing.Targets()) == ("slow_cold", 0.4, False)


def test_bias_settling_at_slow_cold_matches_the_wake_bench(tmp_path, slow_cold):
    # The budget's kick and the rest of the bias node's charge against the schematic's bias node after a
    # release at 100 ns, within a factor of 2 either way
    predicted, corner = slow_cold
    text = benches.deck("wake", corner)
    start, end = text.index(".control"), text.index(".endc")
    control = "\n".join([".control", "tran 0.1n 400n 0 0.5n",
                         "meas tran held find v(xdut.kick) at=99n",
                         "meas tran gone find v(xdut.kick) at=199n",
                         "print held gone", "wrdata bias.txt v(xdut.vbp)", ""])
    output = ngspice.run(text[:start] + control + text[end:], tmp_path / "wake", "wake")
    simulated = ngspice.printed(output, ["held", "gone"])
    # the kick's gate is held at vdd while powered down and has fallen to 0 before the first row
    assert simulated["held"] == pytest.approx(corner.vdd, abs=0.05)
    assert simulated["gone"] < 0.05

    # the last time the bias node lies 20 mV or more from its value at 350 ns, after the release
    rows = [[float(field) for field in line.split()] for line in (tmp_path / "wake" / "bias.txt").read_text().splitlines()]
    final = next(value for time, value in rows if time >= 350e-9)
    away = [time for time, value in rows if 100.5e-9 < time < 350e-9 and abs(value - final) >= 0.02]
    settle_ns = (away[-1] - 100.5e-9) * 1e9
    assert 0.5 < predicted["bias_settle_ns"] / settle_ns < 2.0
