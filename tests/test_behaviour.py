import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from azocol import kit, ngspice, views

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "views" / "col_disc.v"
NETLIST = ROOT / "build" / "netlist" / "col_disc.spice"
SETUP = ROOT / "benches" / "col_disc" / "setup.sp"
DATASHEET = ROOT / "doc" / "col_disc_datasheet.md"

FIRST_RD_NS = 120.0
ROW_NS = 160.0
T_DECIDE_NS = views.verilog_parameter(MODEL, "T_DECIDE_NS")

# Column line in each row, the level during rd and the level from 7.5 ns after rd falls
ROWS = [
    (0.50, 0.502), (0.50, 0.498),
    (0.35, 0.352), (0.35, 0.348),
    (0.65, 0.652), (0.65, 0.648),
    (0.35, 0.65),
    (0.50, 0.498),
    (0.50, 0.502),
    (0.50, 0.502),
    (0.50, 0.48),
    (0.50, 0.502),
]


def start(row):
    return FIRST_RD_NS + ROW_NS * row


# pd rises during the rd of row 9 and is released just after the rd of row 10. Row 10 then decides
# from the level at the release without an auto-zero, so it carries a clear miss and never a hit.
PD_ON_NS = start(9) + 20.0
PD_OFF_NS = start(10) + 62.0

# out of each row, read 1 ns before the next strobe: row 8's hit is hidden by pd, row 9 reads the
# cleared latch after the release, row 11 is the first auto-zeroed row after it
EXPECTED = [1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 1]


def run_model(folder, power_pins=True, powered=True, rows_text=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    rows = folder / "rows.txt"
    rows.write_text(rows_text if rows_text is not None else "".join(f"{a:g} {b:g}\n" for a, b in ROWS))
    defines = ["-DUSE_POWER_PINS"] if power_pins else []
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(folder / "rows.vvp"), str(MODEL),
                               str(CASES / "col_disc_rows.v")], capture_output=True, text=True)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed: {compiled.stdout}{compiled.stderr}")
    return subprocess.run(["vvp", "-n", str(folder / "rows.vvp"), f"+rows={rows}", f"+first_rd={FIRST_RD_NS:g}",
                           f"+pd_on={PD_ON_NS:g}", f"+pd_off={PD_OFF_NS:g}", f"+powered={int(powered)}"],
                          capture_output=True, text=True)


def model_rows(folder, **options):
    result = run_model(folder, **options)
    if result.returncode != 0:
        pytest.fail(f"vvp exited {result.returncode}: {result.stdout}{result.stderr}")
    return result.stdout


def column_sources():
    points = [(0.0, ROWS[0][0])]
    for row, (signal, reset) in enumerate(ROWS):
        points += [(start(row) - 2.5, points[-1][1]), (start(row) - 2.0, signal),
                   (start(row) + 67.5, signal), (start(row) + 68.0, reset)]
    column = " ".join(f"{time:g}n {level:g}" for time, level in points)
    return [f"vvin vin 0 pwl({column})",
            f"vpd pd 0 pwl(0 {{vdd}} 20n {{vdd}} 20.5n 0 {PD_ON_NS:g}n 0 {PD_ON_NS + 0.5:g}n {{vdd}}"
            f" {PD_OFF_NS:g}n {{vdd}} {PD_OFF_NS + 0.5:g}n 0)"]


def schematic_deck():
    for needed in (NETLIST, SETUP):
        if not needed.is_file():
            pytest.fail(f"missing, run make netlist first: {needed}")
    lines = (CASES / "col_disc_rows.sp").read_text().splitlines()
    if ".include setup.sp" not in lines:
        pytest.fail("col_disc_rows.sp no longer includes setup.sp")
    body = [f".include {SETUP}" if line == ".include setup.sp" else line for line in lines[1:]]
    corner = kit.corner_by_name("tt")
    return "\n".join([lines[0], kit.model_lines(corner).rstrip("\n"), f".include {NETLIST}", *body, *column_sources(),
                      f".param vdd={corner.vdd:g} first_rd={FIRST_RD_NS:g}n rows={len(ROWS)}", ".end"]) + "\n"


@pytest.mark.parametrize("power_pins", [True, False])
def test_model_decides_the_rows(tmp_path, power_pins):
    assert views.verilog_rows(model_rows(tmp_path, power_pins=power_pins), len(ROWS)) == EXPECTED


def test_model_without_power_is_unknown(tmp_path):
    assert views.verilog_rows(model_rows(tmp_path, powered=False), len(ROWS)) == [None] * len(ROWS)


def test_model_decision_delay(tmp_path):
    changes = [line.split() for line in model_rows(tmp_path).splitlines() if line.startswith("out ")]
    rises = [float(time) for _, time, level in changes if level == "1"]
    assert rises[0] == pytest.approx(start(0) + 140.25 + T_DECIDE_NS, abs=1e-3)


def test_garbled_rows_file_stops_the_model(tmp_path):
    result = run_model(tmp_path, rows_text="0.5 0.502\n0.5 high\n")
    assert result.returncode != 0 and "garbled rows file" in result.stdout + result.stderr


def test_model_matches_schematic(tmp_path):
    model = views.verilog_rows(model_rows(tmp_path / "verilog"), len(ROWS))
    output = ngspice.run(schematic_deck(), tmp_path / "spice", "rows")
    schematic = views.spice_rows(output, len(ROWS))
    different = [row for row in range(len(ROWS)) if model[row] != schematic[row]]
    assert different == [], f"model {model}, schematic {schematic}"
    assert schematic == EXPECTED


def test_readers_on_good_outputs():
    assert views.verilog_rows((CASES / "rows_verilog.txt").read_text(), 4) == [1, 0, None, 0]
    assert views.spice_rows((CASES / "rows_spice.txt").read_text(), 4) == [1, 0, 1, 0]


@pytest.mark.parametrize("name, count", [("rows_verilog_garbled.txt", 4), ("rows_verilog.txt", 5), ("rows_empty.txt", 4)])
def test_broken_verilog_output_fails(name, count):
    with pytest.raises(views.ViewError):
        views.verilog_rows((CASES / name).read_text(), count)


@pytest.mark.parametrize("name, count", [("rows_spice_garbled.txt", 4), ("rows_spice_undecided.txt", 4),
                                         ("rows_spice.txt", 5), ("rows_empty.txt", 4)])
def test_broken_spice_output_fails(name, count):
    with pytest.raises(views.ViewError):
        views.spice_rows((CASES / name).read_text(), count)


def test_model_delay_is_the_datasheets_worst_decision_time():
    rows = [line for line in DATASHEET.read_text().splitlines()
            if line.startswith("| decision_time |") and "| binding |" in line]
    assert len(rows) == 1, "the datasheet's specification table has no single decision_time row"
    worst = float(re.search(r"\| ([0-9.]+) ns \|", rows[0])[1])
    # the model takes the worst figure rounded up to 0.1 ns, so it is never faster than the block
    assert T_DECIDE_NS == math.ceil(round(worst * 10, 6)) / 10


@pytest.mark.parametrize("text", ["module m #(parameter real T_DECIDE_NS = fast) ();\nendmodule\n",
                                  "module m #(parameter real DELAY = 9.1) ();\nendmodule\n",
                                  "module m #(parameter real T_DECIDE_NS = 9.1, parameter real T_DECIDE_NS = 2) ();\n"])
def test_garbled_or_missing_parameter_fails(tmp_path, text):
    path = tmp_path / "model.v"
    path.write_text(text)
    with pytest.raises(views.ViewError):
        views.verilog_parameter(path, "T_DECIDE_NS")
    with pytest.raises(views.ViewError, match="missing"):
        views.verilog_parameter(tmp_path / "absent.v", "T_DECIDE_NS")
