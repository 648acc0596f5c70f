import pytest

from azocol import kit


def test_wrong_kit_fails(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text('kind = "analog"\nkit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(kit.KitError, match="nokit"):
        kit.load_corners(limits)
    with pytest.raises(kit.KitError, match="nokit"):
        kit.model_lines(kit.Corner("tt", "tt", 1.2, 27.0), kit="nokit")


def test_missing_limits_fails(tmp_path):
    with pytest.raises(kit.KitError, match="limits file missing"):
        kit.load_corners(tmp_path / "absent.limits.toml")


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / "empty.limits.toml"
    limits.write_text('kind = "analog"\nkit = "sky130"\n')
    with pytest.raises(kit.KitError, match="no corner"):
        kit.load_corners(limits)


def test_locked_corners_are_read():
    corners = {corner.name: corner for corner in kit.load_corners()}
    assert set(corners) == {"tt", "slow_hot", "slow_cold", "fast_cold"}
    cold = corners["slow_cold"]
    assert (cold.process, cold.vdd, cold.temp, cold.res, cold.cap) == ("ss", 1.14, -40.0, "high", "high")
    assert "parameters_res_high" in kit.model_lines(cold)
    assert "parameters_res" not in kit.model_lines(corners["tt"])


def test_signoff_corners_add_the_configuration_own():
    names = [corner.name for corner in kit.signoff_corners()]
    assert names == ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot_high_supply"]
    hot = kit.own_corners()[0]
    assert (hot.process, hot.vdd, hot.temp, hot.res, hot.cap) == ("ff", 1.26, 85.0, "low", "low")
    assert [corner.name for corner in kit.design_corners()][5:] == [corner.name for corner in kit.CROSSINGS]


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(kit.KitError, match="configuration missing"):
        kit.own_corners(tmp_path / "absent.toml")
