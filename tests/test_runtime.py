import json
import os

import pytest

from azocol import runtime

FINISHED_LOG = "Initial Transient Solution\n...\nInitial Transient Solution\nresidual_mv = 0.1\n" + runtime.FINISHED + "\n"


def make_run(folder, log=FINISHED_LOG, seconds=12.0, files=("run.sp", "run.log.cmd", "run.log")):
    folder.mkdir(parents=True)
    for name in files:
        (folder / name).write_text(log if name == "run.log" else "x\n")
    if "run.log.cmd" in files and "run.log" in files:
        os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
        os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))
    return folder


def test_run_counts_transients_and_seconds(tmp_path):
    run = runtime.read_run(make_run(tmp_path / "tt"), "offset")
    assert (run.transients, run.seconds) == (2, pytest.approx(12.0))


@pytest.mark.parametrize("files", [("run.sp", "run.log.cmd"), ("run.sp", "run.log"), ("run.log.cmd", "run.log")])
def test_missing_file_fails(tmp_path, files):
    folder = make_run(tmp_path / "tt", files=files)
    with pytest.raises(runtime.TimeTableError, match="missing"):
        runtime.read_run(folder, "offset")


def test_unfinished_log_fails(tmp_path):
    folder = make_run(tmp_path / "tt", log="Initial Transient Solution\nSegmentation fault\n")
    with pytest.raises(runtime.TimeTableError, match="finished"):
        runtime.read_run(folder, "offset")


def test_log_older_than_its_command_fails(tmp_path):
    folder = make_run(tmp_path / "tt", seconds=-1.0)
    with pytest.raises(runtime.TimeTableError, match="older"):
        runtime.read_run(folder, "offset")


def test_group_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "offset").mkdir(parents=True)
    with pytest.raises(runtime.TimeTableError, match="no run"):
        runtime.read_group(tmp_path / "spec")
    with pytest.raises(runtime.TimeTableError, match="missing"):
        runtime.read_group(tmp_path / "nothing")


def test_table_sums_each_bench_and_all(tmp_path):
    make_run(tmp_path / "spec" / "offset" / "tt_vcol_0.35", seconds=10.0)
    make_run(tmp_path / "spec" / "offset" / "tt_vcol_0.65", seconds=30.0)
    make_run(tmp_path / "spec" / "noise" / "tt", log=runtime.FINISHED + "\n", seconds=1.0)
    text = runtime.table(runtime.read_group(tmp_path / "spec"), "Bench")
    assert "| noise | 1 | 0 | 1 | 1.0 | - |" in text
    assert "| offset | 2 | 4 | 40 | 20.0 | 10.0 |" in text
    assert "| all | 3 | 4 | 41 | 13.7 | 10.2 |" in text


def test_report_needs_the_seconds_of_each_check(tmp_path):
    make_run(tmp_path / "spec" / "noise" / "tt", seconds=1.0)
    report = tmp_path / "report.json"
    with pytest.raises(runtime.TimeTableError, match="missing"):
        runtime.report(tmp_path)
    report.write_text("{not json")
    with pytest.raises(runtime.TimeTableError, match="not a signoff report"):
        runtime.report(tmp_path)
    report.write_text(json.dumps({"checks": {"spec": {"status": "pass"}}}))
    with pytest.raises(runtime.TimeTableError, match="not a signoff report"):
        runtime.report(tmp_path)
    report.write_text(json.dumps({"checks": {"spec": {"seconds": 610.4}, "faults": {"seconds": 300.2}}}))
    text = runtime.report(tmp_path)
    assert "| spec | 610 |" in text and "| faults | 300 |" in text


def rebuilt(fault, seconds):
    (fault / "build.log.cmd").write_text("make layout\n")
    (fault / "build.log").write_text("done\n")
    os.utime(fault / "build.log.cmd", (1000.0, 1000.0))
    os.utime(fault / "build.log", (1000.0 + seconds, 1000.0 + seconds))


def test_fault_needs_its_rebuild_log_and_runs(tmp_path):
    make_run(tmp_path / "spec" / "noise" / "tt", seconds=1.0)
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 61.0}}}))
    fault = tmp_path / "faults" / "az_switch_open"
    fault.mkdir(parents=True)
    (fault / "build.log.cmd").write_text("make netlist layout\n")
    with pytest.raises(runtime.TimeTableError, match="missing"):
        runtime.report(tmp_path)
    rebuilt(fault, 90.0)
    with pytest.raises(runtime.TimeTableError, match="missing"):
        runtime.report(tmp_path)
    make_run(fault / "run" / "spec" / "offset" / "tt_sample_1", seconds=20.0)
    text = runtime.report(tmp_path)
    assert "Fault az_switch_open: rebuild 90 s" in text
    assert "| offset | 1 | 2 | 20 | 20.0 | 10.0 |" in text


def test_layout_fault_gives_its_check_seconds(tmp_path):
    make_run(tmp_path / "spec" / "noise" / "tt", seconds=1.0)
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 61.0}}}))
    fault = tmp_path / "faults" / "rails_to_edges"
    fault.mkdir(parents=True)
    rebuilt(fault, 12.0)
    # neither bench runs nor a report of its check
    with pytest.raises(runtime.TimeTableError, match="missing"):
        runtime.report(tmp_path)
    (fault / "run").mkdir()
    (fault / "run" / "report.json").write_text("{}")
    with pytest.raises(runtime.TimeTableError, match="not a signoff report"):
        runtime.report(tmp_path)
    (fault / "run" / "report.json").write_text(json.dumps({"checks": {"lvs": {"seconds": 4.7}}}))
    assert "Fault rails_to_edges: rebuild 12 s, lvs 5 s" in runtime.report(tmp_path)
