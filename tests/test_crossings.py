import math

import pytest

from azocol import crossings, history, kit

ROW = {"name": "decision_time", "bench": "decision", "figure": "t_decide_ns", "min": None, "max": 10,
       "levels": [0.35, 0.65], "stretch": False, "unit": "ns"}
OFFSET = {"name": "offset_nominal", "bench": "offset", "figure": "residual_mv", "min": -1.0, "max": 1.0,
          "levels": [0.35, 0.65], "stretch": False, "unit": "mV"}


def decision(corner, vcol, time):
    return {"corner": corner, "bench": "decision", "vcol": vcol, "errors": 0.0, "t_decide_ns": time}


def residual(corner, vcol, value):
    return {"corner": corner, "bench": "offset", "vcol": vcol, "residual_mv": value}


def test_margin_just_inside_and_past_each_limit():
    assert crossings.margin(9.999, None, 10) > 0
    assert crossings.margin(10.001, None, 10) < 0
    assert crossings.margin(-0.999, -1.0, 1.0) > 0
    assert crossings.margin(-1.001, -1.0, 1.0) < 0
    assert crossings.margin(1.001, -1.0, 1.0) < 0
    assert crossings.margin(150.1, 150, None) > 0 and crossings.margin(149.9, 150, None) < 0


def test_missing_figure_has_no_margin():
    assert crossings.margin(None, None, 10) == -math.inf
    assert crossings.margin(math.nan, None, 10) == -math.inf


@pytest.mark.parametrize("times", [(8.0, 9.5), (9.5, 8.0)])
def test_worst_picks_the_slower_level_in_either_order(times):
    results = [decision("tt", 0.35, times[0]), decision("tt", 0.65, times[1])]
    assert crossings.worst(results, ROW, "tt")["t_decide_ns"] == 9.5


@pytest.mark.parametrize("values", [(0.3, -0.6), (-0.6, 0.3)])
def test_worst_offset_is_the_one_nearer_a_limit(values):
    results = [residual("tt", 0.35, values[0]), residual("tt", 0.65, values[1])]
    assert crossings.worst(results, OFFSET, "tt")["residual_mv"] == -0.6


def test_worst_keeps_to_the_row_levels_and_corner():
    results = [decision("tt", 0.35, 8.0), decision("tt", 0.65, 8.5), decision("tt", 0.5, 12.0),
               decision("fast_hot", 0.35, 11.0)]
    assert crossings.worst(results, ROW, "tt")["t_decide_ns"] == 8.5


def test_a_level_without_a_run_fails():
    with pytest.raises(crossings.CrossingError, match="no run at vcol 0.65"):
        crossings.worst([decision("tt", 0.35, 8.0)], ROW, "tt")


def test_a_run_without_the_figure_fails():
    broken = decision("tt", 0.65, 8.0)
    del broken["t_decide_ns"]
    with pytest.raises(crossings.CrossingError, match="without t_decide_ns"):
        crossings.worst([decision("tt", 0.35, 8.0), broken], ROW, "tt")


def test_no_decision_edge_is_a_miss():
    marks = crossings.judged([decision("tt", 0.35, 8.0), decision("tt", 0.65, None)], [ROW])
    assert marks == [{"row": "decision_time", "corner": "tt", "value": None, "vcol": 0.65, "met": False,
                      "stretch": False}]
    table = crossings.study_table([decision("tt", 0.35, 8.0), decision("tt", 0.65, None)], [ROW])
    assert "no figure at 0.65 V (missed)" in table and "missed: decision_time at tt" in table


def test_table_marks_only_the_point_past_its_limit():
    results = [decision("tt", 0.35, 9.9), decision("tt", 0.65, 9.0), decision("hot", 0.35, 10.1),
               decision("hot", 0.65, 9.0)]
    table = crossings.study_table(results, [ROW])
    assert "| decision_time | at most 10 ns | 9.9 at 0.35 V | 10.1 at 0.35 V (missed) |" in table
    assert table.strip().endswith("missed: decision_time at hot")


def test_committed_limits_give_the_nominal_rows():
    names = [row["name"] for row in crossings.spec_rows()]
    assert names == ["offset_nominal", "noise_rms", "decision_errors", "decision_time", "current", "wake",
                     "pd_current"]


@pytest.mark.parametrize("text", ["[[spec]\nname = 'x'\n",
                                  "[[spec]]\nname = 'x'\nfigure = 'power.i_avg_ua'\n",
                                  "[[spec]]\nname = 'x'\nfigure = 'power.i_peak_ua'\nmax = 1\n",
                                  "[[spec]]\nname = 'x'\nfigure = 'col_disc.width_um'\nmax = 25\n"])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError):
        crossings.spec_rows(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.spec_rows(tmp_path / "absent.toml")


def test_unknown_bench_fails():
    with pytest.raises(crossings.CrossingError, match="no bench"):
        crossings.runs(("offset", "settle"))


def test_every_row_level_has_a_run():
    for row in crossings.spec_rows():
        levels = {vcol for bench, vcol in crossings.runs() if bench == row["bench"]}
        assert row["levels"] is None or set(row["levels"]) <= levels


def test_spread_against_a_hand_sum():
    rows = [{"corner": "slow_cold", "seed": seed, "residual_mv": value}
            for seed, value in enumerate([0.5, -0.5, 1.0, -1.0], 1)]
    rows.append({"corner": "tt", "seed": 1, "residual_mv": 9.0})
    found = crossings.spread(rows, "slow_cold")
    # sample sigma of 0.5, -0.5, 1, -1: sqrt(2.5 / 3)
    assert found["count"] == 4 and found["mean_mv"] == 0.0
    assert found["sigma_mv"] == pytest.approx(math.sqrt(2.5 / 3), rel=1e-12)
    assert found["largest_mv"] == 1.0


@pytest.mark.parametrize("values", [[0.4], [0.4, math.inf]])
def test_spread_refuses_too_few_or_broken_samples(values):
    rows = [{"corner": "tt", "seed": seed, "residual_mv": value} for seed, value in enumerate(values, 1)]
    with pytest.raises(crossings.CrossingError):
        crossings.spread(rows, "tt")


def test_study_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(history.HistoryError, match="missing"):
        crossings.study(kit.CROSSINGS, tmp_path, ("power",), netlist=tmp_path / "absent.spice")


def test_runs_table_gives_every_run_and_a_missing_edge():
    results = [decision("tt", 0.35, 8.25), decision("tt", 0.65, None),
               {"corner": "tt", "bench": "power", "vcol": None, "i_avg_ua": 13.9, "i_pd_ua": 0.0024}]
    lines = crossings.runs_table(results).splitlines()
    assert lines[2:] == ["| tt | decision | 0.35 | errors 0, t_decide_ns 8.25 |",
                         "| tt | decision | 0.65 | errors 0, no edge |",
                         "| tt | power |  | i_avg_ua 13.9, i_pd_ua 0.0024 |"]
