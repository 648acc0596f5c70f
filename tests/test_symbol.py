from pathlib import Path

import pytest

from azocol import views

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SYMBOL = ROOT / "views" / "col_disc.sym"
NETLIST = ROOT / "build" / "netlist" / "col_disc.spice"
PINS = ["vdd", "vss", "vin", "vref1", "vref2", "ibias", "rd", "calib", "latch", "pd", "out"]


def built_pins():
    if not NETLIST.is_file():
        pytest.fail(f"netlist missing, run make netlist first: {NETLIST}")
    return views.subckt_pins(NETLIST, "col_disc")


def test_instance_follows_the_subckt_order(tmp_path):
    netlist = views.xschem_netlist(CASES / "col_disc_symbol.sch", tmp_path, [ROOT / "views"])
    pins = views.instance_pins(netlist, "x1", "col_disc")
    assert views.order_faults(built_pins(), pins) == []

    # An empty definition written from the symbol would hide the block's netlist
    assert not any(line.lower().startswith(".subckt col_disc ") for line in netlist.read_text().splitlines())


def test_symbol_subckt_and_lef_have_the_same_pins():
    symbol = [name for name, _ in views.symbol_pins(SYMBOL)]
    outline = views.read_lef(ROOT / "views" / "col_disc.lef", "col_disc")
    assert set(symbol) == set(built_pins()) == set(outline.pins)


def test_symbol_directions():
    directions = dict(views.symbol_pins(SYMBOL))
    assert directions == {**{name: "in" for name in PINS}, "vdd": "inout", "vss": "inout", "out": "out"}
    assert "type=subcircuit" in SYMBOL.read_text()


def test_readers_on_good_cases():
    assert [name for name, _ in views.symbol_pins(SYMBOL)] == PINS
    assert views.subckt_pins(CASES / "netlist_subckt.spice", "col_disc") == PINS
    assert views.instance_pins(CASES / "netlist_instance.spice", "x1", "col_disc") == PINS


def test_swapped_pins_are_out_of_order():
    swapped = PINS[:3] + ["vref2", "vref1"] + PINS[5:]
    message = "out of order at pins 4, 5: vref2 vref1 where vref1 vref2 are expected"
    symbol = [name for name, _ in views.symbol_pins(CASES / "symbol_swapped.sym")]
    assert views.order_faults(PINS, symbol) == [message]
    assert views.order_faults(PINS, views.subckt_pins(CASES / "netlist_swapped.spice", "col_disc")) == [message]
    assert views.order_faults(PINS, views.instance_pins(CASES / "netlist_swapped.spice", "x1", "col_disc")) == [message]


def test_missing_and_extra_pins():
    assert views.order_faults(PINS, PINS[:-1]) == ["no pin out"]
    assert views.order_faults(PINS, PINS + ["vbp"]) == ["pins not expected: vbp"]


@pytest.mark.parametrize("name", ["symbol_garbled.sym", "symbol_no_direction.sym", "symbol_missing.sym"])
def test_broken_symbol_fails(name):
    with pytest.raises(views.ViewError):
        views.symbol_pins(CASES / name)


@pytest.mark.parametrize("name", ["netlist_garbled.spice", "netlist_instance.spice", "netlist_missing.spice"])
def test_broken_subckt_fails(name):
    # netlist_instance.spice holds an instance of col_disc but no definition
    with pytest.raises(views.ViewError):
        views.subckt_pins(CASES / name, "col_disc")


@pytest.mark.parametrize("name", ["netlist_garbled.spice", "netlist_subckt.spice", "netlist_missing.spice"])
def test_broken_instance_fails(name):
    with pytest.raises(views.ViewError):
        views.instance_pins(CASES / name, "x1", "col_disc")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(views.ViewError):
        views.xschem_netlist(CASES / "col_disc_missing.sch", tmp_path, [ROOT / "views"])


def test_undriven_net_fails(tmp_path):
    # xschem exits non-zero when a net of the schematic has no driver
    with pytest.raises(views.ViewError):
        views.xschem_netlist(CASES / "col_disc_symbol_open.sch", tmp_path, [ROOT / "views"])
