import re

import pytest

from azocol import kit, netlist

NETLISTS = kit.ROOT / "build" / "netlist"


def settings(tmp_path, text):
    path = tmp_path / "azocol.toml"
    path.write_text(text)
    return path


def test_missing_hdl21_environment_fails(tmp_path):
    committed = settings(tmp_path, '[netlist]\npath = "hdl21"\n')
    with pytest.raises(kit.KitError, match="never falls back"):
        netlist.write("col_disc_amp", out=tmp_path, python=tmp_path / "absent" / "python", settings=committed)


def test_broken_hdl21_environment_fails(tmp_path):
    committed = settings(tmp_path, '[netlist]\npath = "hdl21"\n')
    python = tmp_path / "python"
    python.write_text("#!/bin/sh\necho 'ModuleNotFoundError: hdl21' >&2\nexit 1\n")
    python.chmod(0o755)
    with pytest.raises(kit.KitError, match="cannot import"):
        netlist.write("col_disc_amp", out=tmp_path, python=python, settings=committed)


@pytest.mark.parametrize("text", ['[netlist]\npath = "spectre"\n', "[netlist]\n", "path = = hdl21\n"])
def test_garbled_setting_fails(tmp_path, text):
    with pytest.raises(kit.KitError, match="netlist path|not valid TOML"):
        netlist.netlist_path(settings(tmp_path, text))


def test_plain_path_writes_without_hdl21(tmp_path):
    chosen = settings(tmp_path, '[netlist]\npath = "plain"\n')
    for cell in netlist.BLOCKS["col_disc"]:
        path = netlist.write(cell, out=tmp_path, python=tmp_path / "absent" / "python", settings=chosen)
        assert path == tmp_path / f"{cell}.spice"
        assert "written by azocol from the sizing result" in path.read_text().splitlines()[0]
        assert re.search(rf"^\.subckt {cell} ", path.read_text(), flags=re.M)


def test_plain_path_without_sizing_fails(tmp_path):
    chosen = settings(tmp_path, '[netlist]\npath = "plain"\n')
    with pytest.raises(kit.KitError, match="no sizing result"):
        netlist.write("col_disc_amp", sizing=tmp_path / "absent.json", out=tmp_path, settings=chosen)


def test_plain_path_with_unknown_cell_fails(tmp_path):
    chosen = settings(tmp_path, '[netlist]\npath = "plain"\n')
    with pytest.raises(kit.KitError, match="no cell 'col_disc_x4'"):
        netlist.write("col_disc_x4", out=tmp_path, settings=chosen)


def test_committed_path_is_hdl21():
    assert netlist.netlist_path() == "hdl21"


def test_generated_netlists_use_kit_devices_without_multipliers():
    for cell in netlist.BLOCKS["col_disc"]:
        text = (NETLISTS / f"{cell}.spice").read_text()
        devices = re.findall(r"^\+ (sky130_fd_pr__\w+)", text, flags=re.M)
        assert devices and all(name.split("__")[1] in {"nfet_01v8_lvt", "pfet_01v8_lvt", "res_xhigh_po_0p35",
                                                         "cap_mim_m3_1"} for name in devices)
        assert not re.search(r"\bm='(?!1')", text), "a multiplier other than 1"
