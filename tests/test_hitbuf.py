import json
import re

import pytest

from azocol import benches, kit, ngspice, sizing
from azocol.hitbuf import sizing as bitcell
from azocol.hitbuf import snm

SIZING = kit.ROOT / "build" / "sizing" / "hitbuf_8t.json"
EXTRACTED = kit.ROOT / "build" / "extracted" / "hitbuf_8t.spice"
BLOCK = (kit.HITBUF_LIMITS, kit.HITBUF_CONFIG)


def corner(name):
    return kit.corner_by_name(name, *BLOCK)


@pytest.fixture(scope="module")
def result():
    if not SIZING.is_file():
        pytest.fail("build the sizing first (make size)")
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def tables(tables_built):
    return sizing.tables(kit.design_corners(*BLOCK))[0]


def predicted(result, name):
    return next(entry for entry in result["budget"] if entry["corner"] == name)


def bench(name, where, tmp_path, **options):
    text = benches.deck(name, corner(where), block="hitbuf", **options)
    return ngspice.run(text, tmp_path / name, name)


# budget against one simulation each, on the schematic

def test_write_trip_at_slow_cold_matches_the_bench(result, tmp_path):
    # The estimate is the point where the butterfly of the written cell loses its lobe, which is where the
    # DC sweep flips; 10 percent catches a factor of two and a trip taken on the wrong side
    simulated = ngspice.printed(bench("write", "slow_cold", tmp_path), ["trip_mv"])["trip_mv"]
    assert predicted(result, "slow_cold")["write_trip_mv"] == pytest.approx(simulated, rel=0.1)


def test_read_current_at_slow_cold_matches_the_bench(result, tmp_path):
    # The tables put the stack's middle node about 5 percent low, so the estimate reads a little high
    simulated = ngspice.printed(bench("read", "slow_cold", tmp_path), ["iread_ua"])["iread_ua"]
    assert predicted(result, "slow_cold")["read_ua"] == pytest.approx(simulated, rel=0.15)


def test_hold_margin_at_tt_matches_the_bench(result, tmp_path):
    bench("hold", "tt", tmp_path)
    folder = tmp_path / "hold"
    curves = snm.read_sweep(folder / "hold_forward.txt", "forward"), snm.read_sweep(folder / "hold_backward.txt", "backward")
    assert predicted(result, "tt")["snm_mv"] == pytest.approx(snm.snm(*curves) * 1e3, rel=0.05)


# the hold bench

def test_both_curves_come_from_one_mismatch_sample(tmp_path):
    # The forward sweep again after the backward one, on a mismatch sample, must repeat exactly
    text = benches.deck("hold", corner("tt"), seed=7, block="hitbuf")
    again = "alter rforce_q 1\nalter rforce_qb 1g\ndc vforce_q 0 $vtop 2m\nwrdata again.txt v(xdut.q) v(xdut.qb)\n"
    text = text.replace(".endc", again + ".endc", 1)
    ngspice.run(text, tmp_path, "hold")
    first, repeated = (tmp_path / "hold_forward.txt").read_text(), (tmp_path / "again.txt").read_text()
    assert first == repeated
    lobes = snm.lobes(snm.read_sweep(tmp_path / "hold_forward.txt", "forward"),
                      snm.read_sweep(tmp_path / "hold_backward.txt", "backward"))
    # a sample is uneven, so the two lobes differ
    assert abs(lobes[0] - lobes[1]) > 1e-3


def test_snm_of_the_extracted_cell_by_a_second_method(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail("extract the bitcell first (make extract)")
    bench("hold", "tt", tmp_path, netlist=EXTRACTED, extracted=True)
    folder = tmp_path / "hold"
    forward = snm.read_sweep(folder / "hold_forward.txt", "forward")
    backward = snm.read_sweep(folder / "hold_backward.txt", "backward")
    assert snm.snm(forward, backward, "square") == pytest.approx(snm.snm(forward, backward), abs=0.005)
    assert snm.snm(forward, backward) > 0.15


# benches that must give no figure

def test_write_sweep_from_the_wrong_state_gives_no_trip(tmp_path):
    # A cell that starts from 0 never flips, so the measure fails and ngspice reports it
    text = benches.deck("write", corner("tt"), block="hitbuf")
    text, count = re.subn(r"\.nodeset v\(xdut\.q\)=\{vdd\} v\(xdut\.qb\)=0",
                          ".nodeset v(xdut.q)=0 v(xdut.qb)={vdd}", text)
    assert count == 1
    with pytest.raises(ngspice.SimulationError, match="out of interval"):
        ngspice.run(text, tmp_path, "write")


def test_read_of_a_cell_holding_0_gives_no_current(tmp_path):
    # write a 0 instead: wbl low while wwl is high, wblb at the supply
    text = benches.deck("read", corner("tt"), block="hitbuf")
    text = text.replace("vwbl wbl 0 {vdd}", "vwbl wbl 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 4.5n 0 4.6n {vdd})")
    text = text.replace("vwblb wblb 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 4.5n 0 4.6n {vdd})", "vwblb wblb 0 {vdd}")
    output = ngspice.run(text, tmp_path, "read")
    assert "read_lost_the_bit" in output
    with pytest.raises(ngspice.SimulationError, match="iread_ua"):
        ngspice.printed(output, ["iread_ua"])


# sizing picks

def test_access_device_is_the_narrowest_that_writes(tables):
    cold = corner("slow_cold")
    trips = {}
    for width in (0.5, 1.0):
        core = {"access": sizing.Fet(width, 0.15, 1).as_dict(), "pull_up": sizing.Fet(0.5, 1.0, 1).as_dict(),
                "pull_down": sizing.Fet(width, 0.15, 1).as_dict()}
        trips[width] = bitcell.write_trip(cold, core, tables[(cold.name, sizing.NFET)],
                                          tables[(cold.name, sizing.PFET)]) * 1e3
    assert trips[0.5] < trips[1.0]
    just_under = bitcell.size(bitcell.Targets(write_trip_target_mv=trips[0.5] - 0.5), tables)
    just_over = bitcell.size(bitcell.Targets(write_trip_target_mv=trips[0.5] + 0.5), tables)
    assert just_under["hitbuf_8t"]["access"]["w"] == 0.5
    assert just_over["hitbuf_8t"]["access"]["w"] == 1.0
    assert just_over["hitbuf_8t"]["pull_down"]["w"] == 1.0


def test_read_stack_is_the_narrowest_that_reads(tables):
    stack = {"read_driver": sizing.Fet(0.5, 0.15, 1).as_dict(), "read_access": sizing.Fet(0.5, 0.15, 1).as_dict()}
    slowest = min(bitcell.read_current(corner(name), stack, tables[(name, sizing.NFET)])
                  for name in ("slow_hot", "slow_cold", "slow_cold_low_rc")) * 1e6
    assert bitcell.size(bitcell.Targets(read_current_target_ua=slowest - 0.01), tables)["hitbuf_8t"]["read_driver"]["w"] == 0.5
    assert bitcell.size(bitcell.Targets(read_current_target_ua=slowest + 0.01), tables)["hitbuf_8t"]["read_driver"]["w"] == 1.0


def test_cell_that_cannot_be_written_is_refused(tables):
    cold = corner("slow_cold")
    core = {"access": sizing.Fet(0.5, 2.0, 1).as_dict(), "pull_up": sizing.Fet(4.0, 0.35, 1).as_dict(),
            "pull_down": sizing.Fet(0.5, 0.15, 1).as_dict()}
    with pytest.raises(sizing.SizingError, match="never written"):
        bitcell.write_trip(cold, core, tables[(cold.name, sizing.NFET)], tables[(cold.name, sizing.PFET)])


# budget checks

def budgets(**changes):
    base = {"snm_low_mv": 400.0, "write_trip_mv": 400.0, "read_ua": 30.0, "leakage_na": 0.5}
    rows = []
    for name in ("tt", "slow_cold", "fast_hot"):
        entry = {"corner": name, **base}
        entry.update(changes.get(name, {}))
        rows.append(entry)
    return rows


def test_write_trip_just_under_the_target_is_refused():
    targets = bitcell.Targets()
    bitcell.check_budget(budgets(slow_cold={"write_trip_mv": targets.write_trip_target_mv}), targets)
    with pytest.raises(sizing.SizingError, match="write trip"):
        bitcell.check_budget(budgets(slow_cold={"write_trip_mv": targets.write_trip_target_mv - 0.1}), targets)


def test_snm_just_under_the_target_is_refused():
    targets = bitcell.Targets()
    bitcell.check_budget(budgets(fast_hot={"snm_low_mv": targets.snm_target_mv}), targets)
    with pytest.raises(sizing.SizingError, match="hold SNM"):
        bitcell.check_budget(budgets(fast_hot={"snm_low_mv": targets.snm_target_mv - 0.1}), targets)


@pytest.mark.parametrize("order", [1, -1])
def test_budget_picks_the_worst_in_both_orders(order):
    rows = budgets(tt={"read_ua": 50.0, "leakage_na": 0.1}, slow_cold={"read_ua": 28.0, "snm_low_mv": 380.0},
                   fast_hot={"leakage_na": 0.7, "write_trip_mv": 420.0})[::order]
    picks = bitcell.check_budget(rows, bitcell.Targets())
    assert picks["read_ua"] == ("slow_cold", 28.0)
    assert picks["leakage_na"] == ("fast_hot", 0.7)
    assert picks["snm_low_mv"] == ("slow_cold", 380.0)


def test_budget_without_slow_cold_fails():
    rows = [entry for entry in budgets() if entry["corner"] != "slow_cold"]
    with pytest.raises(sizing.SizingError, match="slow_cold"):
        bitcell.check_budget(rows, bitcell.Targets())


def test_budget_table_without_a_figure_fails(result):
    entries = [dict(entry) for entry in result["budget"]]
    del entries[2]["read_ua"]
    with pytest.raises(KeyError):
        bitcell.budget_table(entries)


def test_sizing_covers_every_corner_and_crossing(result):
    assert [entry["corner"] for entry in result["budget"]] == [item.name for item in kit.design_corners(*BLOCK)]
    assert result["cells"]["hitbuf_8t"]["pull_up"]["l"] >= 0.5


def test_nominal_curves_of_the_tables_are_even(tables):
    # Both halves of the core are the same devices, so the table's butterfly has two equal lobes
    tt = corner("tt")
    cell = json.loads(SIZING.read_text())["cells"]["hitbuf_8t"]
    curve = bitcell.vtc(tables[("tt", sizing.NFET)], tables[("tt", sizing.PFET)], cell, tt.vdd)
    low, high = snm.lobes(curve, curve)
    assert low == pytest.approx(high, abs=1e-4)
