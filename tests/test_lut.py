import tomllib

import numpy as np
import pytest

from azocol import kit, lut, ngspice

POINTS = kit.ROOT / "tests" / "cases" / "lut_points.toml"


def operating_point(tmp_path, corner, device, width, length, vgs, vds, vsb=0.0):
    return lut.operating_points(device, corner, [(width, length, vgs, vds, vsb)], tmp_path / "op")[0]


@pytest.mark.parametrize("device,width,length,vgs,vds,vsb", [
    ("pfet_01v8_lvt", 2.0, 0.5, 0.4113, 0.6, 0.0),
    ("pfet_01v8_lvt", 4.0, 0.5, 0.4113, 0.6, 0.0),
    ("nfet_01v8_lvt", 0.5, 0.35, 0.5237, 0.45, 0.2),
])
def test_lookup_matches_operating_point(tmp_path, corners, tables_built, device, width, length, vgs, vds, vsb):
    corner = corners["tt"]
    table = lut.load(device, corner)
    expected = table.at(length, vgs, vds, vsb, width)
    simulated = operating_point(tmp_path, corner, device, width, length, vgs, vds, vsb)
    for quantity in ("id", "gm", "gds"):
        assert expected[quantity][0] * width == pytest.approx(simulated[quantity], rel=0.02), quantity


def test_current_density_depends_on_finger_width(corners, tables_built):
    table = lut.load("pfet_01v8_lvt", corners["tt"])
    narrow = table.at(0.5, 0.4113, 0.6, 0.0, 2.0)["id"][0]
    wide = table.at(0.5, 0.4113, 0.6, 0.0, 4.0)["id"][0]
    assert wide < 0.8 * narrow


def test_gm_id_lookup_lands_on_its_gm_id(tmp_path, corners, tables_built):
    corner = corners["slow_cold"]
    table = lut.load("pfet_01v8_lvt", corner)
    vgs = table.lookup("vgs", 15.0, 0.5, 0.5)
    simulated = operating_point(tmp_path, corner, "pfet_01v8_lvt", 2.0, 0.5, vgs, 0.5)
    assert simulated["gm"] / simulated["id"] == pytest.approx(15.0, rel=0.02)
    assert table.lookup("id", 15.0, 0.5, 0.5) * 2.0 == pytest.approx(simulated["id"], rel=0.02)


def test_table_sense_cold_slow_needs_more_gate_drive(corners, tables_built):
    tt = lut.load("pfet_01v8_lvt", corners["tt"]).lookup("vgs", 12.0, 0.5, 0.5)
    cold = lut.load("pfet_01v8_lvt", corners["slow_cold"]).lookup("vgs", 12.0, 0.5, 0.5)
    assert cold > tt + 0.1


def test_missing_table_fails(tmp_path, corners):
    with pytest.raises(lut.TableError, match="no table"):
        lut.load("nfet_01v8_lvt", corners["tt"], folder=tmp_path)


def test_garbled_table_fails(tmp_path, corners):
    path = lut.table_path("nfet_01v8_lvt", corners["tt"], folder=tmp_path)
    path.write_bytes(b"PK\x03\x04 this is not a table")
    with pytest.raises(lut.TableError, match="not a lookup table"):
        lut.load("nfet_01v8_lvt", corners["tt"], folder=tmp_path)


def test_table_with_wrong_shape_fails(tmp_path, corners, tables_built):
    source = lut.table_path("nfet_01v8_lvt", corners["tt"])
    with np.load(source) as data:
        arrays = dict(data)
    arrays["gm"] = arrays["gm"][:, :, :-1, :]
    target = lut.table_path("nfet_01v8_lvt", corners["tt"], folder=tmp_path)
    np.savez(target, **arrays)
    with pytest.raises(lut.TableError, match="gm has shape"):
        lut.load("nfet_01v8_lvt", corners["tt"], folder=tmp_path)


def test_out_of_table_fails(corners, tables_built):
    table = lut.load("pfet_01v8_lvt", corners["tt"])
    with pytest.raises(lut.TableError, match="L 0.15"):
        table.at(0.15, 0.5, 0.5)
    with pytest.raises(lut.TableError, match="out of reach"):
        table.lookup("id", 60.0, 0.5, 0.5)


@pytest.mark.parametrize("device,length", [("nfet_01v8_lvt", 0.149), ("nfet_01v8_lvt", 2.001),
                                           ("pfet_01v8_lvt", 0.349), ("pfet_01v8_lvt", 2.001)])
def test_length_just_past_the_range_fails(corners, tables_built, device, length):
    table = lut.load(device, corners["tt"])
    with pytest.raises(lut.TableError, match=f"L {length} outside"):
        table.at(length, 0.6, 0.5)
    with pytest.raises(lut.TableError, match=f"L {length} outside"):
        table.lookup("gds", 12.0, length, 0.5)


@pytest.mark.parametrize("device,length", [("nfet_01v8_lvt", 0.181), ("nfet_01v8_lvt", 0.2515),
                                           ("pfet_01v8_lvt", 0.501), ("pfet_01v8_lvt", 1.5015)])
def test_length_just_above_a_bin_edge_fails(corners, tables_built, device, length):
    # ngspice puts these lengths in either bin, and no column of the table lies between
    table = lut.load(device, corners["slow_cold"])
    with pytest.raises(lut.TableError, match="bin edge"):
        table.at(length, 0.6, 0.5)


def test_untabulated_finger_width_fails(corners, tables_built):
    table = lut.load("nfet_01v8_lvt", corners["tt"])
    with pytest.raises(lut.TableError, match="finger width 1.5"):
        table.at(0.5, 0.6, 0.5, width=1.5)
    with pytest.raises(lut.TableError, match="finger width 3.9"):
        table.vgs_for(12.0, 0.5, 0.5, width=3.9)


def test_drain_voltage_below_the_first_step_fails(corners, tables_built):
    table = lut.load("nfet_01v8_lvt", corners["tt"])
    with pytest.raises(lut.TableError, match="first drain step"):
        table.at(0.5, 0.8, 0.01)
    closed = table.at(0.5, 0.8, 0.0)
    assert closed["id"][0] == 0.0 and closed["gds"][0] > 0.0


@pytest.mark.parametrize("rise,fails", [(99.0, True), (101.0, False)])
def test_sweep_check_at_its_limit(rise, fails):
    current = np.full((2, 3, len(lut.VGS), len(lut.VDS)), 1e-6)
    current[..., 0, :] = 1e-6 / 101.0
    current[1, 2, 0, :] = 1e-6 / rise
    if fails:
        with pytest.raises(lut.TableError, match="1 sweeps"):
            lut.check_sweeps(current, "nfet_01v8_lvt tt")
    else:
        lut.check_sweeps(current, "nfet_01v8_lvt tt")


def test_sweep_check_refuses_a_constant_sweep():
    # What ngspice writes when a vector was not saved: the last operating point in every row
    with pytest.raises(lut.TableError, match="did not record"):
        lut.check_sweeps(np.full((4, 30, 5, len(lut.VGS), len(lut.VDS)), 5.4e-5), "nfet_01v8_lvt slow_cold")


def test_spline_weights_are_exact_for_a_cubic():
    axis = np.array([0.2, 0.3, 0.45, 0.5, 0.8])
    weights = lut.spline_weights(axis, 0.37)
    assert weights.sum() == pytest.approx(1.0)
    assert weights @ (2 * axis**3 - axis + 0.5) == pytest.approx(2 * 0.37**3 - 0.37 + 0.5)


def test_table_with_a_bin_without_columns_fails(tmp_path, corners, tables_built):
    source = lut.table_path("pfet_01v8_lvt", corners["tt"])
    with np.load(source) as data:
        arrays = dict(data)
    arrays["l_bin"] = np.where(arrays["l_bin"] == 3, 2, arrays["l_bin"])
    target = lut.table_path("pfet_01v8_lvt", corners["tt"], folder=tmp_path)
    np.savez(target, **arrays)
    with pytest.raises(lut.TableError, match="bin edges"):
        lut.load("pfet_01v8_lvt", corners["tt"], folder=tmp_path)


def lookup_cases():
    cases = tomllib.loads(POINTS.read_text())
    for device in kit.DEVICES:
        for corner in cases["corners"]:
            yield device, corner


@pytest.mark.parametrize("device,corner_name", list(lookup_cases()))
def test_off_grid_lookup_matches_operating_point(tmp_path, corners, tables_built, device, corner_name):
    cases = tomllib.loads(POINTS.read_text())
    corner = corners[corner_name]
    table = lut.load(device, corner)
    points = [(bias["point"][0], length, *bias["point"][1:]) for length in cases["lengths"][device]
              for bias in cases["bias"]]
    simulated = lut.operating_points(device, corner, points, tmp_path / "op")
    misses = [f"L {row['l']} VGS {row['vgs']} VDS {row['vds']} VSB {row['vsb']} W {row['w']}: "
              f"{row['quantity']} off by {row['error']:+.1%}"
              for row in lut.lookup_errors(table, points, simulated) if abs(row["error"]) > cases["tolerance"]]
    assert not misses, "\n".join(misses)


def test_missing_and_garbled_passives_fail(tmp_path, corners):
    with pytest.raises(lut.TableError, match="no passives table"):
        lut.load_passives(corners["tt"], folder=tmp_path)
    lut.passives_path(corners["tt"], folder=tmp_path).write_text('{"xhigh_po_0p35_ohm_per_square": "many"}')
    with pytest.raises(lut.TableError, match="not a passives table"):
        lut.load_passives(corners["tt"], folder=tmp_path)


def test_passives_against_direct_simulation(tmp_path, corners, tables_built):
    corner = corners["slow_cold"]
    passives = lut.load_passives(corner)
    deck = "\n".join([
        "* passives at one size", kit.model_lines(corner),
        "vr r 0 0.1", "xr r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=12",
        "vc c 0 dc 0 ac 1", "xc c 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1",
        ".control", "op", "let resistance=-0.1/i(vr)", "print resistance", "ac lin 1 1e6 1e6",
        "let capacitance=-imag(i(vc))/(2*pi*1e6)", "print capacitance", ".endc", ".end", ""])
    values = ngspice.printed(ngspice.run(deck, tmp_path / "passives", "passives"), ["resistance", "capacitance"])
    assert passives.resistance(12.0) == pytest.approx(values["resistance"], rel=0.01)
    assert passives.capacitance(12.1) == pytest.approx(values["capacitance"], rel=0.01)
    # The planning figure is about 2.6 kOhm per drawn square at tt and 15 percent more at this corner
    assert 2.7e3 < passives.rsq < 3.3e3


def score_rows(*points):
    rows = []
    for length, error in points:
        for quantity in ("id", "gm", "gds"):
            rows.append({"device": "nfet_01v8_lvt", "corner": "tt", "w": 2.0, "l": length, "vgs": 0.5,
                         "vds": 0.6, "vsb": 0.0, "quantity": quantity, "error": error})
    return rows


@pytest.mark.parametrize("points", [((0.3, 0.004), (0.45, -0.019)), ((0.45, -0.019), (0.3, 0.004))])
def test_score_names_the_largest_error(points):
    table = lut.score_table(score_rows(*points))
    assert table.count("| 1.90 | nfet_01v8_lvt tt W 2 L 0.45 ") == 3


def test_score_without_a_quantity_fails():
    rows = [row for row in score_rows((0.3, 0.01)) if row["quantity"] != "gds"]
    with pytest.raises(lut.TableError, match="no gds"):
        lut.score_table(rows)
