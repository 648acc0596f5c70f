import json

import numpy as np
import pytest

from azocol import kit, lut, ngspice, sizing, switches
from azocol.col_disc import sizing as col_disc_sizing


def printed(currents, levels=switches.LEVELS):
    lines = ["Index   v-sweep         i(vprobe)", "-" * 40]
    lines += [f"{index}\t{level:.6e}\t{current:.6e}" for index, (level, current) in enumerate(zip(levels, currents))]
    return "\n".join(lines) + "\n"


def test_parse_reads_every_level():
    currents = -np.linspace(1e-6, 2e-6, len(switches.LEVELS))
    assert switches.parse(printed(currents)) == pytest.approx(-currents)


@pytest.mark.parametrize("text", [
    printed(np.full(len(switches.LEVELS) - 1, -1e-6)),
    printed(np.full(len(switches.LEVELS), -1e-6)).replace("e-06", "e-0x", 1),
    printed(np.full(len(switches.LEVELS), -1e-6), levels=switches.LEVELS[::-1]),
    printed(np.zeros(len(switches.LEVELS))),
    "",
])
def test_short_garbled_or_zero_output_fails(text):
    with pytest.raises(switches.SwitchError):
        switches.parse(text)


@pytest.mark.parametrize("switch", [{"w": 4.0, "l": 0.15, "nf": 0}, {"w": 4.0, "l": 0.15, "nf": 1.5},
                                    {"w": 0.0, "l": 0.15, "nf": 1}])
def test_unusable_switch_size_fails(switch):
    with pytest.raises(switches.SwitchError):
        switches.fingers(switch)


def test_reference_switch_matches_table_at_slow_cold(tmp_path, tables_built):
    result = json.loads((sizing.BUILD / "col_disc.json").read_text())
    corner = kit.corner_by_name("slow_cold")
    switch = result["cells"]["col_disc"]["ref_switch"]
    simulated = switches.PROBE_V / switches.parse(ngspice.run(switches.deck(corner, switch), tmp_path, "switch"))
    looked_up = switches.from_table(lut.load(switches.DEVICE, corner), corner, switch)
    at = int(np.argmin(np.abs(switches.LEVELS - 0.35)))
    assert simulated[at] == pytest.approx(looked_up[at], rel=0.10)
    # the sizing's target at the highest reference level
    assert simulated[at] <= 1.1 * col_disc_sizing.Targets().ref_ohms
