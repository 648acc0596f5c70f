import json
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from azocol import compare, kit, netlist, ngspice, plain

BUILT = kit.ROOT / "build" / "netlist"
CELLS = netlist.BLOCKS["col_disc"]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    missing = [cell for cell in CELLS if not (BUILT / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail(f"Hdl21 netlists missing, run make netlist first: {missing}")
    folder = tmp_path_factory.mktemp("plain")
    return {cell: plain.write(cell, folder / f"{cell}.spice") for cell in CELLS}


@pytest.fixture(scope="module")
def amp_run(written, tmp_path_factory):
    folder = tmp_path_factory.mktemp("amp_run")
    result = compare.run(BUILT / "col_disc_amp.spice", written["col_disc_amp"], "col_disc_amp", folder)
    assert result.matched, result.differences
    return folder


def edited(path, tmp_path, pattern, replacement):
    text = path.read_text()
    changed, count = re.subn(pattern, replacement, text, flags=re.M)
    assert count == 1, f"{pattern!r} found {count} times in {path}"
    target = tmp_path / "edited" / path.name
    target.parent.mkdir()
    target.write_text(changed)
    return target


def fake_netgen(tmp_path, script):
    path = tmp_path / "netgen"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return str(path)


# matches

@pytest.mark.parametrize("cell", CELLS)
def test_plain_matches_hdl21_with_device_sizes(written, tmp_path, cell):
    result = compare.run(BUILT / f"{cell}.spice", written[cell], cell, tmp_path / cell)
    assert result.matched, result.differences
    assert result.devices > 0 and result.nets > 0


@pytest.mark.parametrize("cell", netlist.BLOCKS["hitbuf_8t"])
def test_plain_bitcell_matches_hdl21_with_device_sizes(tmp_path, cell):
    if not (BUILT / f"{cell}.spice").is_file():
        pytest.fail("Hdl21 netlists of the bitcell missing, run make netlist first")
    written = plain.write(cell, tmp_path / f"{cell}.spice", kit.ROOT / "build" / "sizing" / "hitbuf_8t.json")
    result = compare.run(BUILT / f"{cell}.spice", written, cell, tmp_path / "run")
    assert result.matched, result.differences
    # the three-cell stack counts its three instances
    assert result.devices == (8 if cell == "hitbuf_8t" else 3)


def test_plain_files_name_their_source(written):
    for cell, path in written.items():
        assert path.read_text().splitlines()[0] == \
            f"* {cell}, written by azocol from the sizing result build/sizing/col_disc.json"


def test_plain_col_disc_has_the_same_operating_point(written, tmp_path):
    # rd high, so the auto-zero loop is closed and no node of the block floats
    corner = kit.corner_by_name("tt")
    sources = ["vdd vdd 0 1.2", "vin vin 0 0.5", "vref1 vref1 0 0.3", "vref2 vref2 0 0.3", "iibias ibias 0 1u",
               "vrd rd 0 1.2", "vcalib calib 0 0", "vlatch latch 0 0", "vpd pd 0 0"]

    def operating_point(name, path):
        deck = "\n".join(["* col_disc operating point during rd", kit.model_lines(corner).rstrip("\n"),
                          f".include {path}", "xdut vdd 0 vin vref1 vref2 ibias rd calib latch pd out col_disc",
                          *sources, ".nodeset v(xdut.xxamp.sp)=0.2 v(xdut.xxamp.o1)=0 v(xdut.xxamp.o2)=0",
                          ".control", "op", "print all", ".endc", ".end", ""])
        output = ngspice.run(deck, tmp_path / name)
        return [line for line in output.splitlines() if " = " in line]

    with ThreadPoolExecutor(2) as pool:
        hdl21, own = pool.map(operating_point, ("hdl21", "plain"), (BUILT / "col_disc.spice", written["col_disc"]))
    assert len(hdl21) > 500
    assert own == hdl21


# differences that must be found

MISMATCHES = {
    "one finger 0.01 um wide": ("col_disc_amp", r"^(xmtp_3 .*\n\+ w=)1 ", r"\g<1>1.01 ", "w=1.01"),
    "one finger 0.01 um long": ("col_disc_amp", r"^(xmtp_3 .*\n\+ w=1 l=)1 ", r"\g<1>1.01 ", "l=1.01"),
    "one resistor piece 0.01 um long": ("col_disc_amp", r"^(xrp1_0 .*\n\+ l=)8.83$", r"\g<1>8.84", "l=8.84"),
    "one capacitor 0.01 um wide": ("col_disc_cin", r"^(xcp .*\n\+ w=)12.1 ", r"\g<1>12.11 ", "w=12.11"),
    "drain and gate swapped": ("col_disc_amp", r"^xmp1_0 o1 tp ", "xmp1_0 tp o1 ", "unmatched"),
    "two nets swapped in the top cell": ("col_disc", r"^xmr1_0 vref1 s1 ", "xmr1_0 s1 vref1 ", "not match"),
    "two fingers drawn as one": ("col_disc_amp", r"^(xmb_0 .*\n\+ w=)1 (.*)\nxmb_1 .*\n.*$", r"\g<1>2 \g<2>",
                                 "devices"),
    "ports in another order": ("col_disc_cin", r"^\.subckt col_disc_cin vin vr ", ".subckt col_disc_cin vr vin ",
                               "ports vin vr tp tn against vr vin tp tn"),
}


@pytest.mark.parametrize("case", MISMATCHES)
def test_mismatch_is_reported(written, tmp_path, case):
    cell, pattern, replacement, expected = MISMATCHES[case]
    changed = edited(written[cell], tmp_path, pattern, replacement)
    result = compare.run(BUILT / f"{cell}.spice", changed, cell, tmp_path / "run")
    assert not result.matched
    assert any(expected in difference for difference in result.differences), result.differences


# inputs and runs that must fail

def test_missing_netlist_fails(written, tmp_path):
    with pytest.raises(kit.KitError, match="netlist missing"):
        compare.run(BUILT / "col_disc_amp.spice", tmp_path / "absent.spice", "col_disc_amp", tmp_path / "run")


def test_missing_netgen_fails(written, tmp_path):
    with pytest.raises(kit.KitError, match="not installed"):
        compare.run(BUILT / "col_disc_amp.spice", written["col_disc_amp"], "col_disc_amp", tmp_path / "run",
                    netgen=str(tmp_path / "absent" / "netgen"))


@pytest.mark.parametrize("script, message", [
    ("echo 'Segmentation fault' >&2\nexit 139\n", "exited 139"),
    ("exit 0\n", "no report"),
    ("echo 'Final result: Circuits match uniquely.' > \"$6\"\necho '[{\"name\": ' > report.json\n", "not JSON"),
])
def test_broken_netgen_run_fails(written, tmp_path, script, message):
    netgen = fake_netgen(tmp_path, script)
    with pytest.raises(kit.KitError, match=message):
        compare.run(BUILT / "col_disc_amp.spice", written["col_disc_amp"], "col_disc_amp", tmp_path / "run",
                    netgen=netgen)


def garble_report(folder):
    report = folder / "report.txt"
    report.write_text(report.read_text().replace("Final result:", "Final"))


def garble_result(folder):
    result = folder / "report.json"
    result.write_text(result.read_text()[: len(result.read_text()) // 2])


def drop_cell(folder):
    result = folder / "report.json"
    entries = [entry for entry in json.loads(result.read_text()) if entry.get("name") != ["col_disc_amp"] * 2]
    result.write_text(json.dumps(entries))


def reshape_properties(folder):
    result = folder / "report.json"
    entries = json.loads(result.read_text())
    for entry in entries:
        if "name" in entry:
            entry["properties"] = [["w"]]
    result.write_text(json.dumps(entries))


@pytest.mark.parametrize("garble, message", [
    (garble_report, "no final result"), (garble_result, "not JSON"), (drop_cell, "no comparison of col_disc_amp"),
    (reshape_properties, "does not read as a comparison")])
def test_garbled_netgen_output_fails(amp_run, tmp_path, garble, message):
    folder = tmp_path / "copy"
    shutil.copytree(amp_run, folder)
    garble(folder)
    with pytest.raises(kit.KitError, match=message):
        compare.read("col_disc_amp", folder / "report.txt", folder / "report.json")


def test_property_errors_are_no_match(amp_run, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(amp_run, folder)
    report = folder / "report.txt"
    report.write_text(report.read_text().replace("Netlists match with", "Netlists match uniquely with property "
                                                 "errors.\nNetlists match with"))
    result = compare.read("col_disc_amp", report, folder / "report.json")
    assert not result.matched and "property errors" in result.differences[0]


# the writer's own inputs

def test_unknown_cell_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no cell 'col_disc_x4'"):
        plain.write("col_disc_x4", tmp_path / "col_disc_x4.spice")


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no sizing result"):
        plain.write("col_disc_amp", tmp_path / "col_disc_amp.spice", tmp_path / "absent.json")


def sizing_with(tmp_path, change):
    sizing = json.loads(plain.SIZING.read_text())
    change(sizing["cells"])
    path = tmp_path / "col_disc.json"
    path.write_text(json.dumps(sizing))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda cells: cells["col_disc_amp"].pop("bias"), "no bias for col_disc_amp"),
    (lambda cells: cells.pop("col_disc_cin"), "no sizes for col_disc_cin"),
    (lambda cells: cells["col_disc_amp"]["bias"].update(nf=0), "not a positive whole number"),
    (lambda cells: cells["col_disc_amp"]["bias"].update(nf=2.5), "not a positive whole number"),
    (lambda cells: cells["col_disc_amp"]["bias"].update(w="two"), "not a positive number"),
    (lambda cells: cells["col_disc_amp"]["bias"].update(kind="diode"), "no known kind"),
    (lambda cells: cells["col_disc_amp"]["bias"].update(width=2.0), "unexpected keyword"),
])
def test_garbled_sizing_fails(tmp_path, change, message):
    with pytest.raises(kit.KitError, match=message):
        plain.write("col_disc", tmp_path / "col_disc.spice", sizing_with(tmp_path, change))


def test_sizing_that_is_not_json_fails(tmp_path):
    path = tmp_path / "col_disc.json"
    path.write_text('{"cells": {"col_disc_amp": ')
    with pytest.raises(kit.KitError, match="not a sizing result"):
        plain.write("col_disc_amp", tmp_path / "col_disc_amp.spice", path)
