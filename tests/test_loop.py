import json

import numpy as np
import pytest

from azocol import kit, loop
from azocol.col_disc import sizing as col_disc_sizing

SIZING = kit.ROOT / "build" / "sizing" / "col_disc.json"
AMP = kit.ROOT / "build" / "netlist" / "col_disc_amp.spice"
CIN = kit.ROOT / "build" / "netlist" / "col_disc_cin.spice"


@pytest.fixture(scope="module")
def sized():
    if not (SIZING.is_file() and AMP.is_file() and CIN.is_file()):
        pytest.fail("build the sizing and the netlists first (make size netlist)")
    return json.loads(SIZING.read_text())


def budget_for(name: str, result: dict) -> tuple[kit.Corner, dict]:
    entry = next(entry for entry in result["budget"] if entry["corner"] == name)
    return kit.corner_by_name(name), entry


def measured(tmp_path, result: dict, name: str, crossed: bool = False) -> loop.LoopGain:
    corner, predicted = budget_for(name, result)
    switch = result["cells"]["col_disc_amp"]["az_switch"]
    return loop.measure(corner, predicted["ibias_ua"] * 1e-6, tmp_path / name, AMP, CIN, switch,
                        predicted["latch_cm_v"], crossed)


def printed_table(frequency, tv, ti) -> str:
    """Text laid out as ngspice prints the loop table."""
    lines = [f"No. of Data Rows : {len(frequency)}", "-" * 60, "Index   " + "        ".join(loop.COLUMNS), "-" * 60]
    for index, (f, a, b) in enumerate(zip(frequency, tv, ti)):
        lines.append(f"{index}\t{f:e}\t{a.real:e}\t{a.imag:e}\t{b.real:e}\t{b.imag:e}\t")
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


def sweep():
    return np.logspace(np.log10(loop.START_HZ), np.log10(loop.STOP_HZ), loop.points())


def two_pole(frequency, t0, first, second):
    return t0 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


# simulation against the budget

@pytest.mark.parametrize("name", ["slow_cold", "fast_hot"])
def test_loop_gain_matches_budget(tmp_path, sized, name):
    result = measured(tmp_path, sized, name)
    assert result.t_dc == pytest.approx(budget_for(name, sized)[1]["loop_gain"], rel=0.1)
    assert result.t_dc >= col_disc_sizing.Targets().loop_gain_min
    assert result.phase_margin_deg >= 45.0


def test_phase_margin_estimate_matches_simulation_at_slow_cold(tmp_path, sized):
    result = measured(tmp_path, sized, "slow_cold")
    assert budget_for("slow_cold", sized)[1]["phase_margin_deg"] == pytest.approx(result.phase_margin_deg, abs=10.0)


def test_swapped_loop_is_refused(tmp_path, sized):
    with pytest.raises(loop.LoopError, match="positive feedback"):
        measured(tmp_path, sized, "slow_cold", crossed=True)


def test_deck_has_one_instance_per_finger(sized):
    switch = sized["cells"]["col_disc_amp"]["az_switch"]
    text = loop.deck(kit.corner_by_name("tt"), 1e-6, AMP, CIN, switch, 0.26)
    copies = [line for line in text.splitlines() if line.startswith(("xmsp_", "xmsn_"))]
    assert len(copies) == 2 * switch["nf"]
    assert all(" m=" not in line and f"w={switch['w'] / switch['nf']:g} " in line for line in copies)


# parser

def test_clean_table_reads_back():
    frequency = sweep()
    tv = np.full(len(frequency), 10.25 + 0j)
    ti = np.full(len(frequency), 44.0 + 0j)
    parsed, tv_read, ti_read = loop.parse(printed_table(frequency, tv, ti))
    assert parsed == pytest.approx(frequency, rel=1e-6)
    assert tv_read == pytest.approx(tv) and ti_read == pytest.approx(ti)


@pytest.mark.parametrize("damage", ["letter in a number", "short row", "nan", "row missing", "cut short", "no header", "empty"])
def test_parser_refuses_bad_output(damage):
    frequency = sweep()
    text = printed_table(frequency, two_pole(frequency, 11.0, 1e6, 1e8), np.full(len(frequency), 50.0 + 0j))
    lines = text.splitlines()
    row = lines.index(next(line for line in lines if line.startswith("70\t")))
    if damage == "letter in a number":
        lines[row] = lines[row].replace("e+", "x+", 1)
    elif damage == "short row":
        lines[row] = "\t".join(lines[row].split("\t")[:4])
    elif damage == "nan":
        fields = lines[row].split("\t")
        fields[2] = "nan"
        lines[row] = "\t".join(fields)
    elif damage == "row missing":
        del lines[row]
    elif damage == "cut short":
        lines = lines[:row]
    elif damage == "no header":
        lines = [line for line in lines if not line.startswith("Index")]
    else:
        lines = []
    with pytest.raises(loop.LoopError):
        loop.read("\n".join(lines) + "\n")


def test_no_unity_crossing_is_refused():
    frequency = sweep()
    # Tv = Ti = 11 gives T = 5 at every frequency
    flat = np.full(len(frequency), 11.0 + 0j)
    with pytest.raises(loop.LoopError, match="does not fall through 1"):
        loop.read(printed_table(frequency, flat, flat))


# combination and phase convention

@pytest.mark.parametrize("gain,ratio", [(10.0, 0.25), (3.0, 2.0)])
def test_combination_of_injections(gain, ratio):
    # An ideal amplifier of gain A driving through Zout into Zin, with r = Zout/Zin, gives
    # Tv = A + r and Ti = (A + 1)/r, and the loop gain is A/(1 + r)
    tv, ti = gain + ratio, (gain + 1) / ratio
    assert loop.combine(tv, ti) == pytest.approx(gain / (1 + ratio))


def test_phase_margin_of_a_two_pole_loop():
    frequency = sweep()
    t0, first, second = 10.0, 1e6, 20e6
    result = loop.analyse(frequency, two_pole(frequency, t0, first, second))
    fine = np.logspace(6, 9, 300001)
    unity = fine[np.argmin(np.abs(np.abs(two_pole(fine, t0, first, second)) - 1))]
    margin = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))
    assert result.t_dc == pytest.approx(t0, rel=1e-4)
    assert result.f_unity_hz == pytest.approx(unity, rel=0.01)
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.5)


def test_inverted_loop_is_refused():
    frequency = sweep()
    with pytest.raises(loop.LoopError, match="positive feedback"):
        loop.analyse(frequency, -two_pole(frequency, 10.0, 1e6, 20e6))
