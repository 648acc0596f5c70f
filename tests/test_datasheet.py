import csv
import hashlib
import json
import math
import shutil

import pytest

from azocol import curves, datasheet, kit

CASES = kit.ROOT / "tests" / "cases"
RUN = kit.ROOT / "tests" / "fixtures" / "datasheet_run"


@pytest.fixture
def run(tmp_path):
    # The samples' logs are kept in one file, since the repository ignores .log files, and laid out
    # here as signoff leaves them
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder, ignore=shutil.ignore_patterns("offset_samples.txt"))
    log = None
    for line in (RUN / "offset_samples.txt").read_text().splitlines():
        if line.startswith("[") and line.endswith("]"):
            log = folder / "spec" / "offset" / line[1:-1] / "run.log"
            log.parent.mkdir(parents=True)
        else:
            with open(log, "a") as handle:
                handle.write(line + "\n")
    return folder


def build(run, tmp_path):
    return datasheet.build("col_disc", run, tmp_path / "doc" / "col_disc_datasheet.md", commit="93defa2")


def edit_values(run, keep):
    path = run / "spec" / "values.csv"
    rows = list(csv.reader(path.read_text().splitlines()))
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows([rows[0]] + [row for row in rows[1:] if keep(row)])


def edit_report(run, change):
    path = run / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def point(where, value):
    return {"where": where, "value": value}


# the whole datasheet

def test_datasheet_builds_from_the_run(run, tmp_path):
    written = build(run, tmp_path)
    text = written[0].read_text()
    assert "written by `azocol datasheet col_disc`" in text
    assert "signoff 1.6c on commit 93defa2" in text and "SIGNOFF PASS" in text
    for spec in datasheet.spec_rows():
        assert f"| {spec['name']} |" in text
    assert "| current | average supply current at a 6.25 MHz row rate, bias included | at most 20 uA | binding | " \
           "18.3 uA | fast_hot_high_supply | met |" in text
    assert "| pd_current |" in text and "| stretch | 0.46313 uA | fast_hot_high_supply | missed (stretch) |" in text
    assert "at most 3.0 kOhm with 2 pF of column line" in text
    assert "| Edges of `rd`, `calib` and `latch` at the pins | 0.5 ns from ground to vdd |" in text
    assert "| Load on `out` | 10 fF |" in text
    assert "| calib | 65 | 155 |" in text
    for path in written[1:]:
        assert path.suffix == ".png" and 0 < path.stat().st_size < 60_000
        assert f"]({path.name})" in text


def test_failed_row_appears_as_failed(run, tmp_path):
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 18.3 | uA | fast_hot_high_supply | 10.854 | 18.3 | met |",
                                               "| 18.3 | uA | fast_hot_high_supply | 10.854 | 18.3 | missed |"))

    def fail(report):
        for item in report["checks"]["spec"]["items"]:
            if item["name"] == "current":
                item["status"] = "fail"

    edit_report(run, fail)
    text = build(run, tmp_path)[0].read_text()
    assert "| 18.3 uA | fast_hot_high_supply | missed |" in text


def test_row_marked_met_that_the_report_failed_is_refused(run, tmp_path):
    def fail(report):
        for item in report["checks"]["spec"]["items"]:
            if item["name"] == "noise_rms":
                item["status"] = "fail"

    edit_report(run, fail)
    with pytest.raises(datasheet.DatasheetError, match="noise_rms is fail in the report and 'met'"):
        build(run, tmp_path)


# refused runs

def test_garbled_report_is_refused(run, tmp_path):
    shutil.copyfile(CASES / "datasheet_report_garbled.json", run / "report.json")
    with pytest.raises(datasheet.DatasheetError, match="report.json is not JSON"):
        build(run, tmp_path)


def test_missing_report_is_refused(run, tmp_path):
    (run / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing: .*report.json"):
        build(run, tmp_path)


def test_missing_values_are_refused(run, tmp_path):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing: .*values.csv"):
        build(run, tmp_path)


def test_garbled_value_is_refused(run, tmp_path):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("13.9178", "13.9l78"))
    with pytest.raises(datasheet.DatasheetError, match="'13.9l78' is not a number"):
        build(run, tmp_path)


def test_report_lacking_a_row_is_refused(run, tmp_path):
    edit_report(run, lambda report: report["checks"]["spec"]["items"].pop(2))
    with pytest.raises(datasheet.DatasheetError, match="spec check has no item noise_rms"):
        build(run, tmp_path)


def test_values_lacking_a_row_are_refused(run, tmp_path):
    edit_values(run, lambda row: row[0] != "wake")
    with pytest.raises(datasheet.DatasheetError, match="no values of the row wake"):
        build(run, tmp_path)


def test_row_lacking_a_corner_is_refused(run, tmp_path):
    edit_values(run, lambda row: row[:2] != ["current", "slow_cold"])
    with pytest.raises(datasheet.DatasheetError, match="current has no value at slow_cold"):
        build(run, tmp_path)


def test_row_lacking_a_column_level_is_refused(run, tmp_path):
    edit_values(run, lambda row: row[:2] != ["decision_time", "fast_cold vcol=0.6"])
    with pytest.raises(datasheet.DatasheetError, match="decision_time has no value at fast_cold vcol=0.6"):
        build(run, tmp_path)


def test_run_of_other_corners_is_refused(run, tmp_path):
    def drop(report):
        for item in report["checks"]["spec"]["items"]:
            if item["name"] == "corners":
                item["text"] = "tt, slow_hot, slow_cold, fast_cold"

    edit_report(run, drop)
    with pytest.raises(datasheet.DatasheetError, match="corners .* are not the block's"):
        build(run, tmp_path)


def test_table_that_disagrees_with_the_values_is_refused(run, tmp_path):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("current,fast_cold,15.757", "current,fast_cold,18.9"))
    with pytest.raises(datasheet.DatasheetError, match="signoff's table gives 18.3 at fast_hot_high_supply"):
        build(run, tmp_path)


def test_missing_sample_log_is_refused(run, tmp_path):
    shutil.rmtree(run / "spec" / "offset" / "tt_sample_17")
    with pytest.raises(datasheet.DatasheetError, match="missing: .*tt_sample_17"):
        build(run, tmp_path)


def test_sample_log_without_its_figure_is_refused(run, tmp_path):
    path = run / "spec" / "offset" / "tt_sample_3" / "run.log"
    path.write_text("offset_step -2 0\n")
    with pytest.raises(datasheet.DatasheetError, match="prints residual_mv 0 times"):
        build(run, tmp_path)


def test_samples_whose_sigma_is_not_the_runs_are_refused(run, tmp_path):
    path = run / "spec" / "offset" / "tt_sample_3" / "run.log"
    path.write_text("residual_mv = 5.0\n")
    with pytest.raises(datasheet.DatasheetError, match="is not the run's 0.718506"):
        build(run, tmp_path)


def test_missing_curves_are_refused(run, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing: .*curves.json"):
        datasheet.build("col_disc", run, tmp_path / "sheet.md", tmp_path / "curves.json", commit="93defa2")


# worst pick over corners

@pytest.mark.parametrize("order", [1, -1])
def test_worst_under_a_max_in_both_orders(order):
    points = [point("tt", 13.9), point("slow_cold", 10.8), point("fast_hot_high_supply", 18.3)][::order]
    assert datasheet.worst(points, None, 20)["where"] == "fast_hot_high_supply"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_a_min_in_both_orders(order):
    points = [point("tt", 40.0), point("slow_cold", 25.0), point("fast_cold", 31.0)][::order]
    assert datasheet.worst(points, 20, None)["where"] == "slow_cold"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_between_a_min_and_a_max_in_both_orders(order):
    points = [point("tt vcol=0.35", -0.135), point("slow_hot vcol=0.65", 0.41),
              point("fast_cold vcol=0.35", -0.52), point("tt vcol=0.65", 0.5)][::order]
    assert datasheet.worst(points, -1.0, 1.0)["where"] == "fast_cold vcol=0.35"


def test_worst_just_past_each_limit():
    assert datasheet.worst([point("a", 0.9999), point("b", 1.0001)], None, 1.0)["where"] == "b"
    assert datasheet.worst([point("a", -0.9999), point("b", -1.0001)], -1.0, None)["where"] == "b"
    assert datasheet.margin(1.0001, -1.0, 1.0) < 0 < datasheet.margin(0.9999, -1.0, 1.0)
    assert datasheet.margin(-1.0001, -1.0, 1.0) < 0 < datasheet.margin(-0.9999, -1.0, 1.0)


def test_worst_of_equal_values_is_the_first():
    points = [point("tt vcol=0.35", 0.0), point("tt vcol=0.5", 0.0)]
    assert datasheet.worst(points, None, 0)["where"] == "tt vcol=0.35"


def test_worst_needs_a_limit_and_a_value():
    with pytest.raises(datasheet.DatasheetError, match="without a limit"):
        datasheet.worst([point("tt", 1.0)], None, None)
    with pytest.raises(datasheet.DatasheetError, match="no value"):
        datasheet.worst([], None, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_per_corner_in_both_orders(order):
    points = [point("tt vcol=0.35", 5.6), point("tt vcol=0.65", 5.4), point("slow_cold vcol=0.35", 8.9),
              point("slow_cold vcol=0.65", 9.1), point("slow_cold_low_rc vcol=0.35", 12.0)][::order]
    found = datasheet.per_corner(points, ["tt", "slow_cold"], None, 10)
    assert {name: pick["where"] for name, pick in found.items()} == {"tt": "tt vcol=0.35",
                                                                     "slow_cold": "slow_cold vcol=0.65"}


def test_places_of_a_row():
    names = ["tt", "slow_cold"]
    assert datasheet.where_of({"figure": "decision.t_decide_ns", "at": {"vcol": [0.35, 0.5]}}, names) == [
        "tt vcol=0.35", "tt vcol=0.5", "slow_cold vcol=0.35", "slow_cold vcol=0.5"]
    assert datasheet.where_of({"figure": "offset.residual_mv", "samples": 40, "statistic": "sigma"}, names) == [
        "tt, sigma of 40 samples"]
    assert datasheet.where_of({"figure": "col_disc.width_um"}, names) is None


# plot statistics

def test_sigma_against_a_hand_sum():
    # mean 7/3, squares 16/9, 1/9 and 25/9 over n - 1 = 2
    assert datasheet.sigma([1.0, 2.0, 4.0]) == pytest.approx(math.sqrt(7 / 3))
    # mean 0, squares 0.25 each, four of them over n - 1 = 3
    assert datasheet.sigma([0.5, -0.5, 0.5, -0.5]) == pytest.approx(math.sqrt(1 / 3))


def test_sigma_of_one_sample_is_refused():
    with pytest.raises(datasheet.DatasheetError, match="two samples"):
        datasheet.sigma([0.5])


def test_bins_cover_every_value():
    edges = datasheet.bins([-1.6, 0.0, 1.25], 0.25)
    assert edges[0] == pytest.approx(-1.75) and edges[-1] == pytest.approx(1.5)
    assert all(later - earlier == pytest.approx(0.25) for earlier, later in zip(edges, edges[1:]))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bins([], 0.25)


def test_long_corner_names_fold_near_the_middle():
    assert datasheet.folded("fast_hot_high_supply") == "fast_hot_\nhigh_supply"
    assert datasheet.folded("slow_cold") == "slow_cold"


# inputs of the block

def test_phases_from_the_power_bench():
    timing = datasheet.phases()
    assert timing["period_ns"] == 160 and timing["edge_ns"] == 0.5
    assert timing["windows"] == {"rd": (0, 60), "calib": (65, 155), "latch": (140, 155)}


def test_bench_without_a_strobe_is_refused():
    with pytest.raises(datasheet.DatasheetError, match="no pulse on latch"):
        datasheet.phases(CASES / "datasheet_bench_no_latch.sp")


def test_ports_and_column_limit_from_the_note():
    table = datasheet.ports()
    assert table[0].startswith("| Port |") and any(line.startswith("| out |") for line in table)
    assert datasheet.column_limit() == ("3.0", "2")


def test_ibias_line_and_wake_study_from_the_note():
    assert datasheet.ibias_line() == "0.3"
    assert 0 < datasheet.wake_study() <= 300


# the case note has conditions of use without the ibias line and no wake-up section
@pytest.mark.parametrize("read, phrase, match, absent", [
    (datasheet.ibias_line, "line may put at most", "no largest capacitance", "no largest capacitance"),
    (datasheet.wake_study, "the wake-up takes at most", "no longest wake-up", "no section '### Power-down and wake-up'"),
])
def test_note_without_the_figure_is_refused(tmp_path, read, phrase, match, absent):
    with pytest.raises(datasheet.DatasheetError, match=absent):
        read(CASES / "datasheet_note_no_conditions.md")
    note = tmp_path / "note.md"
    note.write_text(datasheet.NOTE.read_text().replace(phrase, phrase.replace("at most", "about")))
    with pytest.raises(datasheet.DatasheetError, match=match):
        read(note)


def test_wake_leads_from_the_bench(tmp_path):
    assert datasheet.wake_leads() == [100, 40, 15]
    bench = tmp_path / "wake.sp"
    bench.write_text(datasheet.WAKE_BENCH.read_text().replace("foreach lead 100n 40n 15n", "foreach lead 100n forty"))
    with pytest.raises(datasheet.DatasheetError, match="not a time"):
        datasheet.wake_leads(bench)
    bench.write_text(datasheet.WAKE_BENCH.read_text().replace("foreach lead 100n 40n 15n", ""))
    with pytest.raises(datasheet.DatasheetError, match="no single loop"):
        datasheet.wake_leads(bench)


def test_load_on_out_from_the_setup(tmp_path):
    assert datasheet.output_load() == 10
    setup = tmp_path / "setup.sp"
    for line, value in [("cout out 0 10f", 10), ("Cout out 0 0.05p", 50)]:
        setup.write_text(datasheet.SETUP.read_text().replace("cout out 0 10f", line))
        assert datasheet.output_load(setup) == pytest.approx(value)
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.output_load(tmp_path / "none.sp")


@pytest.mark.parametrize("line, match", [
    ("", "no single capacitor"),
    ("cout out 0 10f\ncextra out 0 5f", "no single capacitor"),
    ("cout out 0 ten", "not a capacitance"),
    ("cout out 0 10n", "not a capacitance"),
])
def test_setup_without_a_single_load_is_refused(tmp_path, line, match):
    setup = tmp_path / "setup.sp"
    setup.write_text(datasheet.SETUP.read_text().replace("cout out 0 10f", line))
    with pytest.raises(datasheet.DatasheetError, match=match):
        datasheet.output_load(setup)


def test_note_without_the_column_limit_is_refused():
    assert datasheet.ports(CASES / "datasheet_note_no_conditions.md")[-1].startswith("| out |")
    with pytest.raises(datasheet.DatasheetError, match="no source resistance"):
        datasheet.column_limit(CASES / "datasheet_note_no_conditions.md")


def test_changed_inputs_of_the_run():
    path = kit.ROOT / "benches" / "col_disc" / "power.sp"
    digest = hashlib.sha256(path.read_bytes()).hexdigest()
    assert datasheet.changed_inputs({"benches/col_disc/power.sp": digest, "build/gds/col_disc.gds": "0"}) == []
    assert datasheet.changed_inputs({"benches/col_disc/power.sp": "0" * 64}) == ["benches/col_disc/power.sp"]


def test_committed_curves_load():
    drawn = curves.load()
    assert set(drawn["decision_ns"]) >= set(curves.CORNERS)
