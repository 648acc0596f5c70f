import tomllib
from pathlib import Path

import pytest

from azocol import views

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PORTS = ["vin", "out", "vdd"]


def faults(name, ports=PORTS):
    outline = views.read_lef(CASES / name, "col_disc")
    return views.column_faults(outline, ports, 25.0, top=["vin"], bottom=["out"])


def test_column_case_has_no_fault():
    assert faults("lef_column.lef") == []


def test_other_macro_is_not_read():
    outline = views.read_lef(CASES / "lef_column.lef", "col_disc")
    assert (outline.width, outline.height) == (25.0, 100.0)


def test_width_just_past_the_pitch():
    assert faults("lef_wide.lef") == ["width 25.005 um, the column pitch is 25 um"]


def test_input_and_output_on_the_wrong_edges():
    assert faults("lef_swapped.lef") == ["vin has no metal on the top edge", "out has no metal on the bottom edge"]


def test_well_does_not_count_as_edge_metal():
    # vdd reaches both edges only in its n-well
    outline = views.read_lef(CASES / "lef_column.lef", "col_disc")
    assert not views.edge_metal(outline, "vdd", "top") and not views.edge_metal(outline, "vdd", "bottom")


def test_pins_against_ports():
    assert faults("lef_column.lef", PORTS + ["pd"]) == ["no pin for pd"]
    assert faults("lef_column.lef", ["vin", "out"]) == ["pins that are not ports: vdd"]


@pytest.mark.parametrize("name", ["lef_garbled.lef", "lef_nosize.lef", "lef_missing.lef"])
def test_broken_view_fails(name):
    with pytest.raises(views.ViewError):
        views.read_lef(CASES / name, "col_disc")


def test_committed_view_fills_the_column():
    # The column line arrives from the pixel matrix above and out leaves for the periphery below
    config = tomllib.loads((ROOT / "signoff" / "col_disc.toml").read_text())
    ports = next(cell["ports"] for cell in config["cell"] if cell["name"] == "col_disc").split()
    outline = views.read_lef(ROOT / "views" / "col_disc.lef", "col_disc")
    assert views.column_faults(outline, ports, 25.0, top=["vin"], bottom=["out"]) == []
