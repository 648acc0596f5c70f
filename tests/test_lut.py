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


# Noise densities
NOISE_POINTS = {
    # Width, L, VGS, VDS and VSB, on the noise grid and between its points, and a closed switch
    "pfet_01v8_lvt": [(4.0, 1.0, 0.6, 0.6, 0.0), (4.0, 1.0, 0.625, 0.65, 0.1), (4.0, 1.0, 1.0, 0.0, 0.0)],
    "nfet_01v8_lvt": [(1.0, 0.43, 0.52, 0.27, 0.13), (2.0, 0.15, 0.87, 1.1, 0.0)],
}


def direct_noise(folder, corner, device, points):
    """Output noise spectra (V^2/Hz at 1 Hz to 1 GHz) of single devices, each with its drain on its own
    noiseless 1 Ohm, so a spectrum is the device's drain noise current density in A^2/Hz."""
    sign = 1 if kit.DEVICES[device]["polarity"] == "n" else -1
    lines = [f"* {device} noise of single devices", kit.model_lines(corner)]
    for index, (width, length, vgs, vds, vsb) in enumerate(points):
        lines += [f"vg{index} g{index} 0 dc {sign * vgs} ac 1", f"vd{index} dd{index} 0 {sign * vds}",
                  f"vb{index} b{index} 0 {-sign * vsb}", f"r{index} dd{index} d{index} 1 noisy=0",
                  f"x{index} d{index} g{index} 0 b{index} sky130_fd_pr__{device} w={width} l={length} nf=1"]
    lines += [".control", "set wr_singlescale"]
    for index in range(len(points)):
        lines += [f"noise v(d{index}) vg{index} dec 1 1 1e9", "setplot noise1",
                  f"wrdata spectrum{index}.txt onoise_spectrum", "destroy all"]
    lines += [".endc", ".end", ""]
    ngspice.run("\n".join(lines), folder, "noise")
    spectra = []
    for index in range(len(points)):
        frequency, density = np.loadtxt(folder / f"spectrum{index}.txt").T
        assert list(frequency) == pytest.approx([10.0**power for power in range(10)])
        spectra.append(density**2)
    return spectra


@pytest.mark.parametrize("device", list(NOISE_POINTS))
def test_noise_matches_a_single_device(tmp_path, corners, tables_built, device):
    # At these biases the flicker noise at 1 GHz is below 0.1 percent of the white noise, and a lookup is
    # within 1 percent, so 2 percent catches a factor of two or a swap of the two densities
    table = lut.load(device, corners["tt"])
    points = NOISE_POINTS[device]
    for point, spectrum in zip(points, direct_noise(tmp_path / "noise", corners["tt"], device, points)):
        width, length, vgs, vds, vsb = point
        expected = table.at(length, vgs, vds, vsb, width)
        white = spectrum[-1]
        assert expected["sth"][0] * width == pytest.approx(white, rel=0.02), point
        if vds == 0.0:
            assert expected["sfl"][0] == 0.0 and spectrum[0] - white < 1e-3 * white, point
            continue
        assert expected["sfl"][0] * width == pytest.approx(spectrum[0] - white, rel=0.02), point
        at_100_hz = expected["sfl"][0] * width / 100.0**table.flicker_exponent
        assert at_100_hz == pytest.approx(spectrum[2] - white, rel=0.02), point


def test_noise_density_in_saturation_is_near_the_long_channel_figure(corners, tables_built):
    # 4kT gamma gm, with gamma near 1/2 in weak inversion and from 2/3 to 1 in strong inversion
    table = lut.load("pfet_01v8_lvt", corners["tt"])
    values = table.at(1.0, [0.45, 0.6, 0.9], 0.6, 0.0, 4.0)
    gamma = values["sth"] / (4 * 1.380649e-23 * 300.15 * values["gm"])
    assert np.all((gamma > 0.5) & (gamma < 1.0)), gamma


def test_noise_between_zero_and_the_first_noise_drain_step_fails(corners, tables_built):
    table = lut.load("nfet_01v8_lvt", corners["tt"])
    values = table.at(0.5, 0.8, 0.1)
    assert values["gds"][0] > 0.0
    with pytest.raises(lut.TableError, match="noise grid"):
        values["sth"]
    with pytest.raises(lut.TableError, match="noise grid"):
        table.lookup("sfl", 12.0, 0.5, 0.15)
    assert table.lookup("sfl", 12.0, 0.5, 0.2) > 0.0
    with pytest.raises(lut.TableError, match="no quantity noise"):
        table.lookup("noise", 12.0, 0.5, 0.5)


def test_closed_switch_has_white_noise_only(corners, tables_built):
    closed = lut.load("nfet_01v8_lvt", corners["tt"]).at(0.15, [0.6, 1.2], 0.0, 0.2, 2.0)
    assert np.all(closed["sth"] > 0.0) and np.all(closed["sfl"] == 0.0)


def rewritten(tmp_path, corners, change):
    source = lut.table_path("nfet_01v8_lvt", corners["tt"])
    with np.load(source) as data:
        arrays = dict(data)
    change(arrays)
    np.savez(lut.table_path("nfet_01v8_lvt", corners["tt"], folder=tmp_path), **arrays)
    return tmp_path


def test_table_without_noise_fails(tmp_path, corners, tables_built):
    def drop(arrays):
        for name in ("sth", "sfl", "noise_vsb", "noise_vgs", "noise_vds", "flicker_exponent"):
            del arrays[name]
    with pytest.raises(lut.TableError, match="predates"):
        lut.load("nfet_01v8_lvt", corners["tt"], folder=rewritten(tmp_path, corners, drop))


def test_table_with_noise_off_its_own_points_fails(tmp_path, corners, tables_built):
    def shift(arrays):
        arrays["noise_vgs"] = arrays["noise_vgs"] + np.where(arrays["noise_vgs"] == 0.6, 0.01, 0.0)
    with pytest.raises(lut.TableError, match="noise axis"):
        lut.load("nfet_01v8_lvt", corners["tt"], folder=rewritten(tmp_path, corners, shift))


def test_table_with_garbled_noise_fails(tmp_path, corners, tables_built):
    def garble(arrays):
        arrays["sfl"][1, 2, 0, 5, 3] = np.nan
    with pytest.raises(lut.TableError, match="sfl has shape"):
        lut.load("nfet_01v8_lvt", corners["tt"], folder=rewritten(tmp_path, corners, garble))


@pytest.mark.parametrize("exponent", [0.0, np.nan])
def test_table_with_a_garbled_flicker_exponent_fails(tmp_path, corners, tables_built, exponent):
    def garble(arrays):
        arrays["flicker_exponent"] = np.array(exponent)
    with pytest.raises(lut.TableError, match="flicker exponent"):
        lut.load("nfet_01v8_lvt", corners["tt"], folder=rewritten(tmp_path, corners, garble))


def grid_runs(white=1e-25, flicker=1e-20, instances=2):
    """White and flicker noise at 1 Hz, shaped as noise_tables takes them."""
    shape = (len(lut.NOISE_VSB), len(lut.NOISE_VDS), len(lut.NOISE_VGS), instances)
    flicker_runs = np.full(shape, flicker)
    flicker_runs[:, 0] = 0.0
    return np.full(shape, white).reshape(-1, instances), flicker_runs.reshape(-1, instances)


def slope_runs(exponent=1.0, instances=2):
    """White and flicker noise at the two slope frequencies, shaped as flicker_exponent takes them."""
    shape = (len(lut.NOISE_VSB) * (len(lut.NOISE_VDS) - 1), len(lut.SLOPE_FREQUENCIES), instances)
    flicker = np.full(shape, 1e-20)
    flicker[:, 1] /= lut.SLOPE_FREQUENCIES[1] ** exponent
    return np.full(shape, 1e-25), flicker


def test_noise_tables_keep_the_axes_apart():
    white, flicker = grid_runs()
    white *= 1.0 + np.arange(white.shape[0])[:, None]
    tables = lut.noise_tables(white, flicker, "nfet_01v8_lvt tt")
    vsb, vds, vgs = 2, 5, 7
    number = (vsb * len(lut.NOISE_VDS) + vds) * len(lut.NOISE_VGS) + vgs
    assert tables["sth"][1, vsb, vgs, vds] == pytest.approx(1e-25 * (1.0 + number))
    assert tables["sfl"][0, vsb, vgs, 0] == 0.0 and tables["sfl"][0, vsb, vgs, 1] == 1e-20


@pytest.mark.parametrize("spread,fails", [(1.1e-3, True), (0.9e-3, False)])
def test_white_noise_check_at_its_limit(spread, fails):
    white, flicker = slope_runs()
    white[7, 1, 1] *= 1.0 + spread
    if fails:
        with pytest.raises(lut.TableError, match="white noise differs"):
            lut.flicker_exponent(white, flicker, "nfet_01v8_lvt tt")
    else:
        lut.flicker_exponent(white, flicker, "nfet_01v8_lvt tt")


@pytest.mark.parametrize("spread,fails", [(0.011, True), (0.009, False)])
def test_flicker_exponent_check_at_its_limit(spread, fails):
    white, flicker = slope_runs(exponent=1.2)
    flicker[-1, 1, 0] /= lut.SLOPE_FREQUENCIES[1] ** spread
    if fails:
        with pytest.raises(lut.TableError, match="flicker exponent spans"):
            lut.flicker_exponent(white, flicker, "nfet_01v8_lvt tt")
    else:
        assert lut.flicker_exponent(white, flicker, "nfet_01v8_lvt tt") == pytest.approx(1.2)


@pytest.mark.parametrize("value", [0.0, np.nan])
def test_flicker_slope_without_flicker_fails(value):
    white, flicker = slope_runs()
    flicker[3, 0, 1] = value
    with pytest.raises(lut.TableError, match="not positive and finite at VGS 0.6"):
        lut.flicker_exponent(white, flicker, "nfet_01v8_lvt tt")


def test_flicker_may_vanish_at_zero_drain_voltage_only():
    white, flicker = grid_runs()
    # What ngspice gives at -40 C for a device without current
    flicker[0, 1] = np.nan
    assert np.all(lut.noise_tables(white, flicker, "nfet_01v8_lvt slow_cold")["sfl"][..., 0] == 0.0)
    flicker[len(lut.NOISE_VGS), 1] = 0.0
    with pytest.raises(lut.TableError, match="flicker noise that is not positive"):
        lut.noise_tables(white, flicker, "nfet_01v8_lvt tt")


@pytest.mark.parametrize("value", [0.0, np.nan])
def test_white_noise_that_is_not_positive_fails(value):
    white, flicker = grid_runs()
    white[3, 1] = value
    with pytest.raises(lut.TableError, match="white noise that is not positive"):
        lut.noise_tables(white, flicker, "nfet_01v8_lvt tt")


def test_missing_or_garbled_noise_output_fails(tmp_path):
    path = tmp_path / "noise.txt"
    with pytest.raises(lut.TableError, match="no noise table"):
        lut.read_noise(path, "nfet_01v8_lvt", 1, 3, 1)
    prefix = "onoise.m.x0.msky130_fd_pr__nfet_01v8_lvt"
    header = f"frequency frequency {prefix}.1overf {prefix}.id\n"
    path.write_text(header + "1 1 2.0e-10 nine\n" * 3)
    with pytest.raises(lut.TableError, match="could not convert"):
        lut.read_noise(path, "nfet_01v8_lvt", 1, 3, 1)
    path.write_text(header + "1 1 2.0e-10 1.0e-12\n" * 2)
    with pytest.raises(lut.TableError, match="expected 3 points"):
        lut.read_noise(path, "nfet_01v8_lvt", 1, 3, 1)
    path.write_text(header.replace(".id", ".rd") + "1 1 2.0e-10 1.0e-15\n" * 3)
    with pytest.raises(lut.TableError, match="no channel noise of x0"):
        lut.read_noise(path, "nfet_01v8_lvt", 1, 3, 1)


def test_noise_output_is_read(tmp_path):
    path = tmp_path / "noise.txt"
    prefix = "onoise.m.x0.msky130_fd_pr__nfet_01v8_lvt"
    path.write_text(f"frequency frequency {prefix}.1overf {prefix}.id {prefix}.rd\n"
                    "1 1 2.0e-10 1.0e-12 1.0e-14\n10 10 1.0e-10 1.0e-12 1.0e-14\n")
    white, flicker = lut.read_noise(path, "nfet_01v8_lvt", 1, 1, 2)
    assert white[0, :, 0] == pytest.approx([1.0001e-24, 1.0001e-24])
    assert flicker[0, :, 0] == pytest.approx([4.0e-20, 1.0e-20])
