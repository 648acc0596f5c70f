import shutil
import subprocess

import pytest

from azocol import benches, current, kit, lut, ngspice

CASE = (kit.ROOT / "tests" / "cases" / "split_cell.spice").read_text()


def device_line(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def test_each_part_gets_its_own_supply():
    text = current.split_netlist(CASE)
    assert device_line(text, "X0").split()[1:5] == ["vbp", "vbp", "vdd_bias", "vdd_bias"]
    assert device_line(text, "X1").split()[1:5] == ["vdd_pre_tail", "vbp", "xxamp_sp", "vdd_pre_tail"]
    assert device_line(text, "X2").split()[3:5] == ["vdd_latch_tail", "vdd_latch_tail"]
    assert device_line(text, "X3").split()[1] == "vdd_boost"
    assert device_line(text, "X4").split()[3] == "vdd_switches"
    assert device_line(text, "X5").split()[3] == "vdd_logic"
    assert device_line(text, "X7").split()[3] == "vdd_output"
    # sizes stay as they were, and what does not draw from vdd is untouched
    assert device_line(text, "X5").split()[5:] == device_line(CASE, "X5").split()[5:]
    for name in ("X6", "X8", "X9", "Cw1", "Cw2"):
        assert device_line(text, name) == device_line(CASE, name)
    ammeters = [line.split() for line in text.splitlines() if line.startswith(current.AMMETER)]
    assert ammeters == [[f"vsplit_{part}", "vdd", f"vdd_{part}", "0"] for part in current.PARTS]
    assert text.splitlines()[-1] == ".ends col_disc"


def test_a_net_that_no_part_owns_fails():
    text = CASE.replace("X7 xxout_q xxout_qb vdd", "X7 stray xxout_qb vdd")
    with pytest.raises(current.CurrentError, match="stray"):
        current.split_netlist(text)


def test_a_part_without_a_device_fails():
    text = "\n".join(line for line in CASE.splitlines() if not line.startswith("X3 "))
    with pytest.raises(current.CurrentError, match="boost"):
        current.split_netlist(text)


@pytest.mark.parametrize("change, message", [
    (("X9 xxamp_o1 vss", "X9 xxamp_o1 vdd"), "only transistors"),
    (("X1 vdd vbp xxamp_sp", "X1 vdd vbp vdd"), "both sides"),
    (("X5 xxctl_rdb rd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145",
      "X5 xxctl_rdb rd vdd vdd sky130_fd_pr__pfet_01v8_lvt\n+ ad=0.145"), "continued"),
    (("X6 xxctl_rdb rd vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15",
      "X6 w=0.5"), "garbled"),
    ((".ends col_disc", "* no end"), "no .ends"),
    ((".subckt col_disc ", ".subckt other "), "one .subckt col_disc"),
])
def test_a_netlist_that_cannot_be_split_fails(change, message):
    with pytest.raises(current.CurrentError, match=message):
        current.split_netlist(CASE.replace(*change))


def split(rows):
    return {"rows": dict(zip(current.PARTS, rows)), "pd": dict.fromkeys(current.PARTS, 0.0)}


@pytest.mark.parametrize("bench, passes", [(7 / 1.0199, True), (7 / 1.0201, False), (7 / 0.9801, True),
                                           (7 / 0.9799, False)])
def test_parts_must_add_up_to_the_bench(bench, passes):
    parts = split([1.0] * 7)
    if passes:
        assert abs(current.check_sum(parts, bench)) <= current.SUM_BOUND
    else:
        with pytest.raises(current.CurrentError, match="add up"):
            current.check_sum(parts, bench)


def test_a_bench_with_no_current_fails():
    with pytest.raises(current.CurrentError):
        current.check_sum(split([1.0] * 7), 0.0)


def output(skip=None, garble=None):
    lines = ["i_pd_ua = 0.0025", "i_avg_ua = 7.0"]
    for window in current.WINDOW:
        for part in current.PARTS:
            name = f"{window}_{part}_ua"
            if name == skip:
                continue
            lines.append(f"{name} = {'x1.0' if name == garble else '1.0'}")
    return "\n".join(lines) + "\n"


def test_parts_are_read_from_the_output():
    values = current.parts(output())
    assert values["total"] == 7.0 and values["pd_total"] == 0.0025
    assert values["rows"] == dict.fromkeys(current.PARTS, 1.0)


@pytest.mark.parametrize("kind", ["skip", "garble"])
def test_a_missing_or_garbled_part_fails(kind):
    with pytest.raises(ngspice.SimulationError):
        current.parts(output(**{kind: "rows_logic_ua"}))


def test_the_split_deck_measures_every_part_in_both_windows(tmp_path):
    (tmp_path / "split.spice").write_text(current.split_netlist(CASE))
    deck = current.split_deck(kit.corner_by_name("tt"), tmp_path / "split.spice")
    for part in current.PARTS:
        assert f"meas tran rows_{part} avg i(v.xdut.vsplit_{part}) from=440n to=1400n > /dev/null" in deck
        assert f"meas tran pd_{part} avg i(v.xdut.vsplit_{part}) from=2n to=19n > /dev/null" in deck
    lines = deck.splitlines()
    assert lines.index(".endc") > max(number for number, line in enumerate(lines) if "vsplit_" in line)


def test_a_bench_without_its_window_fails(tmp_path):
    (tmp_path / "split.spice").write_text(CASE)
    bench = benches.deck("power", kit.corner_by_name("tt"), extracted=True, netlist=tmp_path / "split.spice")
    with pytest.raises(current.CurrentError, match="rows window"):
        current.windows(bench.replace("meas tran irows avg i(vdd)", "meas tran irows avg i(vref1)"))


def results(*values):
    return [{"corner": name, "bench": value} for name, value in values]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_is_the_greatest_current(order):
    points = results(("tt", 13.4), ("ff_85c_1.26v_low", 17.7), ("ss_m40c_1.14v_high", 10.5))[::order]
    assert current.worst(points)["corner"] == "ff_85c_1.26v_low"


@pytest.mark.parametrize("points", [[], results(("tt", float("nan")), ("ff_85c_1.26v_low", 17.7))])
def test_worst_of_nothing_or_a_broken_point_fails(points):
    with pytest.raises(current.CurrentError):
        current.worst(points)


def test_grid_holds_tt_and_every_extreme():
    points = kit.grid()
    assert len(points) == 17 and len({point.name for point in points}) == 17
    assert points[0].name == "tt"
    combinations = {(p.process, p.vdd, p.temp, p.res) for p in points[1:]}
    assert len(combinations) == 16
    assert all(p.res == p.cap for p in points)
    assert current.point("ff_85c_1.26v_low") == kit.Corner("ff_85c_1.26v_low", "ff", 1.26, 85.0, "low", "low")
    assert current.same_as(current.point("ss_m40c_1.14v_high")) == "slow_cold"
    assert current.same_as(current.point("ff_85c_1.26v_low")) == "fast_hot_high_supply"


@pytest.mark.parametrize("name", ["ff_85c_1.3v_low", "tt_27c_1.2v_low", "nokit"])
def test_an_unknown_point_fails(name):
    with pytest.raises((current.CurrentError, kit.KitError)):
        current.point(name)


@pytest.mark.parametrize("value, over", [(17.99, 0), (18.01, 1)])
def test_table_lists_the_points_past_the_target(value, over):
    one = {"corner": "ff_85c_1.26v_low", "same_as": "", "bench": value, "bench_pd": 0.47, "total": value,
           "pd_total": 0.47, "difference": 0.0, **split([value / 7] * 7)}
    table = current.study_table([one], current.TARGET)
    assert f"{over} of 1 points are above 18 uA" in table


def test_logic_estimate_counts_wiring_gates_and_junctions():
    corner = kit.corner_by_name("tt")
    tables = [lut.load(device, corner) for device in ("nfet_01v8_lvt", "pfet_01v8_lvt")]
    estimate = current.logic_estimate(CASE, corner, *tables)
    # rdb is the only net that a logic pfet charges; it drives the gate of X8 and touches two capacitors
    assert estimate["nets"] == ["xxctl_rdb"]
    assert estimate["wiring_ff"] == pytest.approx(2.0)
    assert 0.2 < estimate["gate_ff"] < 2.0
    assert estimate["junction_ff"] > 0
    total = estimate["wiring_ff"] + estimate["gate_ff"] + estimate["junction_ff"]
    assert estimate["current_ua"] == pytest.approx(total * 1e-15 * 1.2 * 6.25e6 * 1e6)


@pytest.fixture(scope="module")
def extracted():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    result = subprocess.run(["signoff", "extract", "signoff/col_disc.toml", "col_disc"], cwd=kit.ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not current.NETLIST.is_file():
        pytest.fail(f"signoff extract failed: {result.stdout}{result.stderr}")
    return current.NETLIST


def test_split_at_tt_adds_up_and_the_logic_matches_c_v_f(tmp_path, extracted):
    corner = kit.corner_by_name("tt")
    result = current.measure(corner, extracted, tmp_path)
    assert abs(result["difference"]) <= current.SUM_BOUND
    tables = [lut.load(device, corner) for device in ("nfet_01v8_lvt", "pfet_01v8_lvt")]
    estimate = current.logic_estimate(extracted.read_text(), corner, *tables)
    assert estimate["current_ua"] == pytest.approx(result["rows"]["logic"], rel=current.LOGIC_BOUND)
