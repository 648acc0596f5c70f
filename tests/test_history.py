import math
from pathlib import Path

import pytest

from azocol import history, kit, ngspice

CASES = kit.ROOT / "tests" / "cases"


def run(corner, vcol, name, value):
    return {"corner": corner, "vcol": vcol, "history": name, "residual_mv": value}


def point(values, corner="tt", vcol=0.35):
    return [run(corner, vcol, name, value) for name, value in values.items()]


# histories

def test_levels():
    assert history.levels("miss", 0.5) == pytest.approx((0.5, 0.49))
    assert history.levels("hit", 0.35) == pytest.approx((0.35, 0.36))
    assert history.levels("rise", 0.5) == (0.35, 0.65)
    assert history.levels("fall", 0.35) == (0.65, 0.35)


def test_unknown_history_is_refused():
    with pytest.raises(history.HistoryError, match="no history"):
        history.levels("flat", 0.5)


# shift, worst and misses

@pytest.mark.parametrize("order", [1, -1])
def test_shift_takes_least_and_greatest_in_both_orders(order):
    values = {"miss": -0.30, "hit": 0.05, "rise": 0.12, "fall": -0.41}
    rows = point(values)[::order]
    [found] = history.shifts(rows)
    assert found["least"] == "fall" and found["greatest"] == "rise"
    assert found["shift_mv"] == pytest.approx(0.53)
    assert found["worst_mv"] == pytest.approx(-0.41)


def test_shift_just_past_the_bound_is_a_miss():
    rows = point({"miss": -0.1, "hit": 0.1001, "rise": 0.0, "fall": 0.0})
    assert len(history.misses(rows)) == 1
    rows = point({"miss": -0.1, "hit": 0.0999, "rise": 0.0, "fall": 0.0})
    assert history.misses(rows) == []


def test_offset_just_past_one_millivolt_is_a_miss():
    rows = point({"miss": 1.0001, "hit": 0.95, "rise": 0.95, "fall": 0.95})
    [text] = history.misses(rows)
    assert "outside" in text and "miss" in text
    rows = point({"miss": -0.99, "hit": -0.95, "rise": -0.95, "fall": -0.95})
    assert history.misses(rows) == []


@pytest.mark.parametrize("order", [1, -1])
def test_worst_run_in_both_orders(order):
    rows = (point({"miss": -0.3, "hit": 0.2, "rise": 0.1, "fall": -0.2})
            + point({"miss": -0.1, "hit": 0.6, "rise": -0.65, "fall": 0.0}, vcol=0.65))[::order]
    found = history.worst(rows)
    assert (found["vcol"], found["history"]) == (0.65, "rise")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_history_wins_most_points_in_both_orders(order):
    rows = (point({"miss": -0.5, "hit": 0.2, "rise": 0.1, "fall": -0.2})
            + point({"miss": -0.4, "hit": 0.1, "rise": 0.1, "fall": 0.0}, vcol=0.65)
            + point({"miss": -0.1, "hit": 0.1, "rise": 0.9, "fall": 0.0}, corner="slow_cold"))[::order]
    assert history.worst_history(rows) == "miss"


def test_point_without_every_history_is_refused():
    rows = point({"miss": -0.3, "hit": 0.2, "rise": 0.1})
    with pytest.raises(history.HistoryError, match="no run after fall"):
        history.shifts(rows)


@pytest.mark.parametrize("bad", [
    {"corner": "tt", "vcol": 0.35, "history": "fall"},
    {"corner": "tt", "vcol": 0.35, "history": "fall", "residual_mv": "x"},
    {"corner": "tt", "vcol": 0.35, "history": "fall", "residual_mv": math.nan},
    {"corner": "tt", "vcol": 0.35, "history": "rise", "residual_mv": 0.1},
])
def test_garbled_or_repeated_run_is_refused(bad):
    rows = point({"miss": -0.3, "hit": 0.2, "rise": 0.1}) + [bad]
    with pytest.raises(history.HistoryError):
        history.shifts(rows)


def test_no_run_is_refused():
    with pytest.raises(history.HistoryError, match="no run"):
        history.worst([])


# raw files and the ranking

def test_raw_file_of_a_small_transient(tmp_path):
    deck = """* RC step
v1 a 0 pwl(0 0 1n 0 1.001n 1)
r1 a b 1k
c1 b 0 1p
.control
set filetype=ascii
tran 0.01n 5n
write nets.raw all
.endc
.end
"""
    ngspice.run(deck, tmp_path, "rc")
    names, rows = history.read_raw(tmp_path / "nets.raw")
    assert names[0] == "time" and "v(b)" in names
    # one time constant after the step
    value = history.values_at(names, rows, 2.001e-9)["v(b)"]
    assert value == pytest.approx(1 - math.exp(-1), abs=0.01)


@pytest.mark.parametrize("name, message", [
    ("raw_garbled.txt", "garbled"),
    ("raw_short.txt", "holds 7 values"),
    ("raw_no_time.txt", "not a transient"),
    ("raw_not_raw.txt", "not an ascii raw"),
])
def test_bad_raw_is_refused(name, message):
    with pytest.raises(history.HistoryError, match=message):
        history.read_raw(CASES / name)


def test_missing_raw_is_refused(tmp_path):
    with pytest.raises(history.HistoryError, match="missing"):
        history.read_raw(tmp_path / "nets.raw")


def test_time_outside_the_run_is_refused():
    names, rows = history.read_raw(CASES / "raw_three_points.txt")
    assert history.values_at(names, rows, 1.5e-9)["v(xdut.tp)"] == pytest.approx(0.25)
    with pytest.raises(history.HistoryError, match="outside"):
        history.values_at(names, rows, 3e-9)


def nets(tp, tn, extra=0.0):
    values = {"v(xdut.tp)": tp, "v(xdut.tn)": tn, "v(xdut.xxamp_o1)": 0.0, "v(xdut.xxamp_o2)": 0.0,
              "v(xdut.l1)": 0.0, "v(xdut.l2)": 0.0, "v(xdut.xxout_q)": extra, "v(vdd)": 1.2}
    return history.inner(values)


def test_inner_keeps_the_block_and_adds_the_pairs():
    found = nets(0.3, 0.29)
    assert "vdd" not in found and found["tp-tn"] == pytest.approx(0.01)


def test_inner_without_a_pair_is_refused():
    with pytest.raises(history.HistoryError, match="no net tn"):
        history.inner({"v(xdut.tp)": 0.3})


def test_ranking_refers_to_the_input():
    base = {"rd": nets(0.3, 0.3), "strobe": nets(0.3, 0.3)}
    other = {"rd": nets(0.31, 0.3, 1.2), "strobe": nets(0.3004, 0.3, 1.2)}
    stepped = {"rd": nets(0.3, 0.3), "strobe": nets(0.3008, 0.3)}
    by_net = {row["net"]: row for row in history.ranking(base, other, stepped)}
    # tp follows the input by 0.8, so 0.4 mV more at the strobe is 0.5 mV at the input
    assert by_net["tp"]["gain"] == pytest.approx(0.8)
    assert by_net["tp"]["referred_mv"] == pytest.approx(0.5)
    assert by_net["tp"]["rd_mv"] == pytest.approx(10.0)
    # the hold latch does not follow the input, so it is not referred to it
    assert by_net["xxout_q"]["referred_mv"] is None
    assert by_net["xxout_q"]["strobe_mv"] == pytest.approx(1200.0)


@pytest.mark.parametrize("larger", ["tp", "tn"])
def test_ranking_orders_by_magnitude_in_both_orders(larger):
    # both top plates follow the input by 0.5; the larger one moves 0.6 mV between histories, the other 0.2 mV
    moved = {"tp": 0.0006, "tn": -0.0002} if larger == "tp" else {"tp": 0.0002, "tn": -0.0006}
    base = {"rd": nets(0.3, 0.3), "strobe": nets(0.3, 0.3)}
    other = {"rd": nets(0.3, 0.3, 1.2), "strobe": nets(0.3 + moved["tp"], 0.3 + moved["tn"], 1.2)}
    stepped = {"rd": nets(0.3, 0.3), "strobe": nets(0.3005, 0.3005)}
    found = history.ranking(base, other, stepped)
    order = [row["net"] for row in found]
    smaller = "tn" if larger == "tp" else "tp"
    assert order.index(larger) < order.index(smaller)
    # nets that do not follow the input come after every referred one
    assert order.index("xxout_q") > order.index(smaller)


def test_ranking_of_runs_with_other_nets_is_refused():
    base = {"rd": nets(0.3, 0.3), "strobe": nets(0.3, 0.3)}
    other = {"rd": nets(0.3, 0.3), "strobe": {**nets(0.3, 0.3), "extra": 0.0}}
    with pytest.raises(history.HistoryError, match="same nets"):
        history.ranking(base, other, base)


def test_ranking_without_a_phase_is_refused():
    base = {"rd": nets(0.3, 0.3), "strobe": nets(0.3, 0.3)}
    with pytest.raises(history.HistoryError, match="no values at the rd"):
        history.ranking(base, {"strobe": nets(0.3, 0.3)}, base)


def test_table_lists_every_miss():
    rows = point({"miss": -0.3, "hit": 0.2, "rise": 0.1, "fall": -0.2}) + \
        point({"miss": -1.2, "hit": -1.1, "rise": -1.1, "fall": -1.1}, vcol=0.65)
    text = history.study_table(rows)
    assert [line.startswith("miss: ") for line in text.splitlines()].count(True) == 5
    assert "worst history: miss" in text
