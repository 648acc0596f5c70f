import math

import numpy as np
import pytest

from azocol import benches, column, kit, lut, ngspice

CASES = kit.ROOT / "tests" / "cases"
REQUIRED = column.cases(["tt", "slow_cold"])


def linear():
    """A follower stand-in whose column sits at 0.8 (pixel - 0.7 V)."""
    pixel = np.linspace(0.9, 1.8, 10)
    return column.Transfer(pixel, 0.8 * (pixel - 0.7))


def settings(text):
    line = text.splitlines()[-2]
    assert line.startswith(".param pixel_")
    return {name: float(value) for name, value in (item.split("=") for item in line.split()[1:])}


def source_block(lines):
    start = next(index for index, line in enumerate(lines) if line.startswith("vvin"))
    end = start + 1
    while lines[end].startswith("+"):
        end += 1
    return start, end


def runs(values, required=REQUIRED):
    """Offset runs at every case for each resistance; a value is one figure for all cases or one per case."""
    rows = []
    for ohms, value in values.items():
        figures = value if isinstance(value, list) else [value] * len(required)
        rows += [{"ohms": ohms, "corner": corner, "vcol": vcol, "history": name, "residual_mv": figure}
                 for (corner, vcol, name), figure in zip(required, figures)]
    return rows


# deck rewrite

def test_offset_deck_drives_the_pixel_node(corners):
    text = column.offset_deck(corners["tt"], column.FOLLOWER, linear(), 0.35, "rise")
    lines = text.splitlines()
    start, end = source_block(lines)
    assert lines[start].split()[1:3] == ["pixel", "0"]
    assert "{pixel_vcol+(vdiff)/gain_vcol}" in lines[end - 1]
    assert not any("{vcol" in line or "{first_" in line for line in lines[start:end])
    assert lines[end + 2] == "xcolumn pixel vin vdd column_follower"
    assert next(line for line in lines if line.startswith("xdut")).split()[3] == "vin"

    values = settings(text)
    assert values["pixel_vcol"] == pytest.approx(0.35 / 0.8 + 0.7)
    assert values["pixel_first_rd"] == pytest.approx(0.35 / 0.8 + 0.7)
    assert values["pixel_first_calib"] == pytest.approx(0.65 / 0.8 + 0.7)
    assert values["gain_vcol"] == pytest.approx(0.8)


def test_decision_deck_moves_source_and_noise_to_the_pixel_node(corners):
    text = column.decision_deck(corners["slow_cold"], column.resistor(5e3), column.identity(), 0.65)
    lines = text.splitlines()
    start, _ = source_block(lines)
    assert lines[start].split()[1:3] == ["column", "0"]
    assert "enoise pixel column unit 0 0" in lines
    assert "xcolumn pixel vin column_resistor r=5000" in lines
    assert "{pixel_vcol+(7m)/gain_vcol}" in text and "{pixel_hit_high}" in text
    values = settings(text)
    assert values["pixel_vcol"] == pytest.approx(0.65)
    assert values["pixel_hit_low"] == pytest.approx(0.35)
    assert values["gain_vcol"] == 1


@pytest.mark.parametrize("copies", [0, 2])
def test_deck_without_the_source_or_with_two_is_refused(corners, copies):
    text = benches.deck("offset", corners["tt"], {"vcol": 0.5}, None, netlist=column.NETLIST, extracted=True)
    lines = text.splitlines()
    start, end = source_block(lines)
    changed = lines[:start] + lines[start:end] * copies + lines[end:]
    with pytest.raises(column.ColumnError, match=f"found it {copies} times"):
        column.rewrite("\n".join(changed), column.FOLLOWER, linear())


def test_decision_deck_without_its_noise_source_is_refused(corners):
    text = benches.deck("decision", corners["tt"], {"vcol": 0.5}, None, netlist=column.NETLIST, extracted=True)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("enoise"))
    with pytest.raises(column.ColumnError, match="one element from vin"):
        column.rewrite(text, column.FOLLOWER, linear())


def test_source_level_that_is_no_column_level_is_refused(corners):
    text = benches.deck("offset", corners["tt"], {"vcol": 0.5}, None, netlist=column.NETLIST, extracted=True)
    with pytest.raises(column.ColumnError, match="neither a level"):
        column.rewrite(text.replace("{vcol+vdiff}", "{vcol*(1+vdiff)}"), column.FOLLOWER, linear())


# level mapping

@pytest.fixture(scope="module")
def follower_tt(tmp_path_factory):
    corner = kit.corner_by_name("tt")
    return corner, column.transfer(corner, column.FOLLOWER, tmp_path_factory.mktemp("sweep"))


def test_pixel_level_matches_the_follower_vgs_from_the_table(follower_tt, tables_built):
    corner, mapping = follower_tt
    level = 0.35
    devices = {device["name"]: device for device in column.follower_sizes()["devices"]}
    follower = devices["xfollower"]
    current = mapping.current_at(level)
    assert current == pytest.approx(column.follower_sizes()["settings"]["icol"], rel=0.10)

    table = lut.load("nfet_01v8_lvt", corner)
    width = follower["w"] * follower["m"]
    vgs = table.vgs_for_current(current / width, follower["l"], corner.vdd - level, level, follower["w"])
    # The hand figure leaves out the switch, which drops a few mV at its 1.8 V gate
    assert 0 < mapping.pixel_at(level) - (level + vgs) < 0.015
    point = table.at(follower["l"], vgs, corner.vdd - level, level, follower["w"])
    gain = point["gm"][0] / (point["gm"][0] + point["gmbs"][0] + point["gds"][0])
    assert mapping.gain_at(level) == pytest.approx(gain, rel=0.05)


@pytest.mark.parametrize("pixel, level", [
    ([1.0, 1.1], [0.3, 0.4]),
    ([1.0, 1.1, 1.2], [0.3, 0.5, 0.4]),
    ([1.0, 1.2, 1.1], [0.3, 0.4, 0.5]),
    ([1.0, 1.1, 1.2], [0.3, math.nan, 0.5]),
])
def test_short_falling_or_garbled_transfer_is_refused(pixel, level):
    with pytest.raises(column.ColumnError):
        column.Transfer(pixel, level)


def test_level_out_of_reach_is_refused():
    with pytest.raises(column.ColumnError, match="outside the driver's reach"):
        column.Transfer([1.0, 1.1, 1.2], [0.3, 0.4, 0.6]).pixel_at(0.65)


def test_sweep_of_the_wrong_length_is_refused():
    output = "Index   v-sweep         v(column)       i(vdd)\n" + "".join(
        f"{index}\t{0.8 + 0.002 * index:e}\t{0.1 * index:e}\t-1e-4\n" for index in range(5))
    with pytest.raises(column.ColumnError, match="points"):
        column.parse_sweep(output)


# settling

def test_follower_settles_within_15_ns_at_tt(tmp_path, follower_tt):
    corner, mapping = follower_tt
    found = column.settling(corner, column.FOLLOWER, mapping, tmp_path, window=40e-9)
    assert 2 < found["rise_ns"] < column.SETTLE_MAX_NS
    assert 2 < found["fall_ns"] < column.SETTLE_MAX_NS
    assert column.slow([found]) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_of_an_exponential(sign):
    times = np.linspace(0, 100e-9, 2001)
    values = 0.5 + sign * 0.3 * (1 - np.exp(-np.maximum(times - 10e-9, 0) / 2e-9))
    # 300 mV decays to 1 mV in ln(300) time constants
    found = column.settling_time(times, values, 10e-9, 100e-9)
    assert found == pytest.approx(2e-9 * math.log(300), abs=0.02e-9)


def test_settling_just_past_15_ns_is_slow():
    row = {"corner": "tt", "driver": column.FOLLOWER.name, "rise_ns": 14.99, "fall_ns": 15.01}
    [text] = column.slow([row])
    assert "fall" in text
    assert column.slow([{**row, "fall_ns": 14.99}]) == []


@pytest.mark.parametrize("row", [
    {"corner": "tt", "driver": "source follower", "rise_ns": 5.0},
    {"corner": "tt", "driver": "source follower", "rise_ns": 5.0, "fall_ns": "x"},
    {"corner": "tt", "driver": "source follower", "rise_ns": math.nan, "fall_ns": 5.0},
])
def test_missing_or_garbled_settling_run_fails(row):
    with pytest.raises(column.ColumnError):
        column.slow([row])


@pytest.mark.parametrize("times, values, window", [
    ([0, 2e-9, 1e-9, 3e-9], [0, 1, 1, 1], (0, 3e-9)),
    ([0, 1e-9, 2e-9, 3e-9], [0, 1, math.nan, 1], (0, 3e-9)),
    ([0, 1e-9, 2e-9, 3e-9], [0, 1, 1, 1], (0, 4e-9)),
    ([0, 1e-9, 2e-9, 3e-9], [0, 1, 1], (0, 3e-9)),
    ([0, 1e-9, 2e-9, 3e-9], [0, 1, 1, 1], (0.5e-9, 1.5e-9)),
])
def test_garbled_or_short_waveform_is_refused(times, values, window):
    with pytest.raises(column.ColumnError):
        column.settling_time(times, values, *window)


# decision figures

def test_decision_figures():
    assert column.decision_figures((CASES / "column_decision.txt").read_text()) == {"errors": 0.0,
                                                                                   "t_decide_ns": 5.3491}
    assert column.decision_figures((CASES / "column_decision_no_edge.txt").read_text()) == {"errors": 1.0,
                                                                                           "t_decide_ns": None}


@pytest.mark.parametrize("name", ["column_decision_garbled.txt", "column_decision_no_errors.txt"])
def test_garbled_decision_output_fails(name):
    with pytest.raises(ngspice.SimulationError):
        column.decision_figures((CASES / name).read_text())


# largest source resistance

@pytest.mark.parametrize("order", [1, -1])
def test_bracket_in_both_orders(order):
    uneven = [0.2, -0.4, 0.9, -0.3, 0.1, 0.5, -0.8, 0.6]
    rows = runs({0.0: 0.3, 1e3: uneven, 2e3: [0.1] * 7 + [-1.2], 5e3: 3.0, 20e3: -20.0})[::order]
    assert column.bracket(rows, REQUIRED) == (1e3, 2e3)


@pytest.mark.parametrize("value, expected", [(1.0001, (1e3, 2e3)), (-1.0001, (1e3, 2e3)), (0.9999, (2e3, 5e3)),
                                             (-0.9999, (2e3, 5e3))])
def test_offset_just_past_one_millivolt_fails_its_resistance(value, expected):
    rows = runs({1e3: 0.2, 2e3: [0.3] * 5 + [value] + [0.3] * 2, 5e3: 1.5})
    assert column.bracket(rows, REQUIRED) == expected


@pytest.mark.parametrize("change", ["missing", "none", "text", "nan", "twice", "no ohms"])
def test_missing_or_garbled_run_fails(change):
    rows = runs({1e3: 0.2, 5e3: 1.5})
    if change == "missing":
        rows.pop(3)
    elif change == "none":
        rows[3]["residual_mv"] = None
    elif change == "text":
        rows[3]["residual_mv"] = "0.2x"
    elif change == "nan":
        rows[3]["residual_mv"] = math.nan
    elif change == "twice":
        rows.append(dict(rows[3]))
    else:
        del rows[3]["ohms"]
    with pytest.raises(column.ColumnError):
        column.bracket(rows, REQUIRED)


@pytest.mark.parametrize("values, match", [
    ({1e3: 0.2, 5e3: 0.9}, "every source resistance"),
    ({1e3: 1.2, 5e3: 3.0}, "no source resistance"),
    ({1e3: 1.2, 5e3: 0.3}, "not monotonic"),
    ({}, "no run"),
])
def test_bracket_that_cannot_be_closed_fails(values, match):
    with pytest.raises(column.ColumnError, match=match):
        column.bracket(runs(values), REQUIRED)


def test_middle_and_closed():
    assert column.middle(1e3, 4e3) == 2e3
    assert column.middle(0.0, 1e3) == 500
    assert column.closed(1e3, 1.1e3)
    assert not column.closed(1e3, 1.11e3)
    assert not column.closed(0.0, 50.0)


def test_search_closes_on_the_largest_resistance(monkeypatch, tmp_path):
    # a stand-in offset that passes 1 mV at 2.4 kOhm
    def fake(driver, case, mappings, folder, netlist):
        corner, vcol, name = case
        return {"corner": corner, "vcol": vcol, "history": name, "ohms": driver.ohms,
                "residual_mv": 0.2 + driver.ohms / 3000}

    monkeypatch.setattr(column, "run_offset", fake)
    rows = runs({0.0: 0.2, 1e3: 0.53, 5e3: 1.87, 20e3: 6.87})
    found, low, high = column.search(rows, ["tt", "slow_cold"], {}, tmp_path, column.NETLIST)
    assert 2400 / column.RATIO < low <= 2400 < high <= column.RATIO * low
    assert len(found) > len(rows)
