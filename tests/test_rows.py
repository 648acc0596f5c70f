import math

import numpy as np
import pytest

from azocol import sizing
from azocol.col_disc import rows


def test_junction_of_one_nfet_finger_by_hand():
    # 1 um finger: 0.29 um2 of area, 1.58 um of field edge, 1 um of gate edge
    expected = 1.21e-3 * 0.29e-12 + 3.23e-11 * 1.58e-6 + 1.80e-10 * 1e-6
    assert sizing.junction({"w": 1.0, "l": 0.15, "nf": 1}, "nfet") == pytest.approx(expected)
    assert sizing.junction({"w": 2.0, "l": 0.15, "nf": 2}, "nfet") == pytest.approx(2 * expected)


def loop_entry(gain=10.0):
    return {"r_latch_out_ohm": 100e3, "r_pre_kohm": 50.0, "az_switch_kohm": 1e-9, "loop_gain": gain}


def test_one_pole_loop_by_hand():
    # second pole pushed far out with a tiny output capacitance, third with a tiny switch
    result = rows.phase_margin(loop_entry(), 300e-15, 1e-30, 1e-30)
    assert result["phase_margin_deg"] == pytest.approx(180.0 - math.degrees(math.atan(math.sqrt(99.0))), abs=0.1)
    first = 1 / (2 * math.pi * 100e3 * 300e-15)
    assert result["f_unity_hz"] == pytest.approx(math.sqrt(10.0 ** 2 - 1) * first, rel=0.01)


def test_two_equal_poles_at_unity_give_forty_five_degrees_more_loss():
    # second pole placed at the unity-gain frequency of the one-pole loop
    first = 1 / (2 * math.pi * 100e3 * 300e-15)
    second_cap = 1 / (2 * math.pi * 50e3 * 10.0 * first)
    result = rows.phase_margin(loop_entry(), 300e-15, 1e-30, second_cap)
    assert 40.0 < result["phase_margin_deg"] < 60.0
    assert result["phase_margin_deg"] < rows.phase_margin(loop_entry(), 300e-15, 1e-30, second_cap / 2)["phase_margin_deg"]


class LongestColumn:
    """A table whose longest column, 2 um, gives 1 uA and 2 fF per um at every bias."""
    lengths = np.array([0.15, 1.0, 2.0])
    widths = np.array([0.5, 1.0, 2.0, 4.0])

    def at(self, length, vgs, vds, vsb=0.0, width=2.0):
        assert length == 2.0
        return {"id": [1e-6], "cgg": [2e-15]}


def test_long_device_scales_from_the_longest_column_by_hand():
    fet = {"w": 2.0, "l": 4.0, "nf": 1}
    assert rows.long_fet(LongestColumn(), fet, "id", 1.0, 0.5) == pytest.approx(2 * 1e-6 * 2.0 / 4.0)
    assert rows.long_fet(LongestColumn(), fet, "cgg", 1.0, 0.5) == pytest.approx(2 * 2e-15 * 4.0 / 2.0)
    assert rows.long_fet(LongestColumn(), {**fet, "l": 2.0}, "id", 1.0, 0.5) == pytest.approx(2e-6)


def test_device_within_the_tables_is_refused():
    with pytest.raises(sizing.SizingError, match="within the tables"):
        rows.long_fet(LongestColumn(), {"w": 2.0, "l": 1.99, "nf": 1}, "id", 1.0, 0.5)
