import numpy as np
import pytest

from azocol import kit, lut, ngspice
from conftest import printed


def operating_point(tmp_path, corner, device, width, length, vgs, vds, vsb=0.0):
    sign = 1 if kit.DEVICES[device]["polarity"] == "n" else -1
    deck = "\n".join([
        f"* {device} operating point", kit.model_lines(corner),
        f"vg g 0 {sign * vgs}", f"vd d 0 {sign * vds}", f"vb b 0 {-sign * vsb}",
        f"x1 d g 0 b sky130_fd_pr__{device} w={width} l={length} nf=1",
        ".control", "op",
        *[f"let {quantity}=abs(@m.x1.msky130_fd_pr__{device}[{quantity}])" for quantity in ("id", "gm", "gds")],
        "print id gm gds", ".endc", ".end", ""])
    return printed(ngspice.run(deck, tmp_path / "op", "op"), ["id", "gm", "gds"])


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
    values = printed(ngspice.run(deck, tmp_path / "passives", "passives"), ["resistance", "capacitance"])
    assert passives.resistance(12.0) == pytest.approx(values["resistance"], rel=0.01)
    assert passives.capacitance(12.1) == pytest.approx(values["capacitance"], rel=0.01)
    # The planning figure is about 2.6 kOhm per drawn square at tt and 15 percent more at this corner
    assert 2.7e3 < passives.rsq < 3.3e3
