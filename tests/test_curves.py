import json
import math

import numpy as np
import pytest

from azocol import curves, kit

CASES = kit.ROOT / "tests" / "cases"
NS = 1e-9


def edge(at, rising=True, start=0.0, stop=40 * NS, rise=0.2 * NS, vdd=1.2):
    """A ramp of out through half supply at the given time, on a 0.1 ns grid."""
    times = np.arange(start, stop + 0.05 * NS, 0.1 * NS)
    ramp = np.clip((times - at) / rise + 0.5, 0.0, 1.0) * vdd
    return times, ramp if rising else vdd - ramp


# the crossing after the strobe

def test_crossing_of_a_rising_and_a_falling_edge():
    times, values = edge(25.03 * NS)
    assert curves.crossing(times, values, 0.6, 20 * NS, curves.WINDOW, True) == pytest.approx(5.03 * NS)
    times, values = edge(22.5 * NS, rising=False)
    assert curves.crossing(times, values, 0.6, 20 * NS, curves.WINDOW, False) == pytest.approx(2.5 * NS)


def test_edge_just_inside_the_window():
    times, values = edge(34.99 * NS)
    assert curves.crossing(times, values, 0.6, 20 * NS, curves.WINDOW, True) == pytest.approx(14.99 * NS)


def test_edge_just_outside_the_window_is_refused():
    times, values = edge(35.01 * NS)
    with pytest.raises(curves.CurveError, match="past the window of 15 ns"):
        curves.crossing(times, values, 0.6, 20 * NS, curves.WINDOW, True)


def test_no_edge_is_refused():
    times = np.arange(0, 40 * NS, 0.1 * NS)
    with pytest.raises(curves.CurveError, match="no rising edge"):
        curves.crossing(times, np.zeros_like(times), 0.6, 20 * NS, curves.WINDOW, True)


def test_edge_the_wrong_way_is_refused():
    times, values = edge(25 * NS)
    with pytest.raises(curves.CurveError, match="already below"):
        curves.crossing(times, values, 0.6, 20 * NS, curves.WINDOW, False)


def test_signal_already_past_the_level_is_refused():
    times, values = edge(10 * NS)
    with pytest.raises(curves.CurveError, match="already above"):
        curves.crossing(times, values, 0.6, 20 * NS, curves.WINDOW, True)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1e-9, 2e-9], [0.0, 0.1]),
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 1.2]),
    ([0.0, 2e-9, 1e-9], [0.0, 0.1, 1.2]),
])
def test_garbled_trace_is_refused(times, values):
    with pytest.raises(curves.CurveError):
        curves.crossing(times, values, 0.6, 0.5e-9, curves.WINDOW, True)


def test_decision_time_from_the_strobe():
    times, latch = edge(420.25 * NS, start=380 * NS, stop=440 * NS, rise=0.5 * NS)
    _, out = edge(425.5 * NS, rising=False, start=380 * NS, stop=440 * NS)
    rows = np.column_stack([times, latch, out]).tolist()
    assert curves.decision_time(["time", "v(latch)", "v(out)"], rows, 1.2, False) == pytest.approx(5.25)
    with pytest.raises(curves.CurveError, match="no v\\(out\\)"):
        curves.decision_time(["time", "v(latch)", "v(pd)"], rows, 1.2, False)


# decimation

def test_straight_line_keeps_its_ends():
    times = np.linspace(0, 1, 50)
    assert curves.decimate(times, 2 * times) == [0, 49]


def test_decimated_curve_stays_within_the_tolerance():
    times = np.linspace(0, 100e-9, 1001)
    values = 0.6 + 0.5 * np.exp(-times / 20e-9) * np.cos(times / 5e-9)
    kept = curves.decimate(times, values, 0.005)
    assert kept[0] == 0 and kept[-1] == 1000 and len(kept) < 200
    rebuilt = np.interp(times, times[kept], values[kept])
    assert np.max(np.abs(rebuilt - values)) <= 0.005


def test_step_keeps_its_corners():
    times = np.arange(10.0)
    values = np.array([0, 0, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    assert curves.decimate(times, values, 0.005) == [0, 3, 4, 9]


@pytest.mark.parametrize("times, values, tolerance", [
    ([0.0], [0.0], 0.005),
    ([0.0, 1.0, 2.0], [0.0, math.inf, 1.0], 0.005),
    ([0.0, 1.0, 1.0], [0.0, 0.5, 1.0], 0.005),
    ([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.0),
])
def test_garbled_decimation_input_is_refused(times, values, tolerance):
    with pytest.raises(curves.CurveError):
        curves.decimate(times, values, tolerance)


# the committed file

def test_garbled_curves_file_is_refused():
    with pytest.raises(curves.CurveError, match="is not JSON"):
        curves.load(CASES / "curves_garbled.json")


def test_missing_curves_file_is_refused(tmp_path):
    with pytest.raises(curves.CurveError, match="missing"):
        curves.load(tmp_path / "curves.json")


def test_curves_lacking_a_corner_are_refused(tmp_path):
    drawn = curves.load()
    del drawn["decision_ns"]["slow_cold"]
    path = tmp_path / "curves.json"
    path.write_text(json.dumps(drawn))
    with pytest.raises(curves.CurveError, match="lacks 'slow_cold'"):
        curves.load(path)


def test_curves_with_a_short_trace_are_refused(tmp_path):
    drawn = curves.load()
    drawn["decision_ns"]["tt"]["hit"].pop()
    path = tmp_path / "curves.json"
    path.write_text(json.dumps(drawn))
    with pytest.raises(curves.CurveError, match="tt, hit is not a list of 8 numbers"):
        curves.load(path)


@pytest.mark.parametrize("corner", curves.CORNERS)
def test_curves_at_2_mv_against_the_decision_bench(corner):
    # The datasheet's decision times come from signoff's decision bench, the worst of four column levels
    # at 2 mV with trnoise, and the curves from the offset bench without noise, so they agree only to a
    # few percent. A factor of two fails.
    drawn = curves.load()
    at = drawn["overdrive_mv"].index(2)
    slowest = max(drawn["decision_ns"][corner][polarity][at] for polarity in curves.POLARITIES)
    sheet = (kit.ROOT / "doc" / "col_disc_datasheet.md").read_text().splitlines()
    header = next(line for line in sheet if line.startswith("| Row | Unit |"))
    row = next(line for line in sheet if line.startswith("| decision_time | ns |"))
    names = [cell.strip() for cell in header.strip("|").split("|")]
    values = [cell.strip() for cell in row.strip("|").split("|")]
    bench = float(values[names.index(corner)])
    assert slowest == pytest.approx(bench, rel=0.15)


def test_bench_without_a_control_section_is_refused():
    assert curves.replace_control("t\n.control\nrun\n.endc\n.end\n", ".control\nop\n") == "t\n.control\nop\n.endc\n.end\n"
    with pytest.raises(curves.CurveError, match="no control section"):
        curves.replace_control("t\nv1 a 0 1\n.end\n", ".control\nop\n")
