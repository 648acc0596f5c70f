import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from azocol import benches, current, kit, ngspice, views
from azocol.col_disc import wake

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "views" / "col_disc.v"
NETLIST = ROOT / "build" / "netlist" / "col_disc.spice"
EXTRACTED = current.NETLIST
SETUP = ROOT / "benches" / "col_disc" / "setup.sp"
DATASHEET = ROOT / "doc" / "col_disc_datasheet.md"

# The first strobe comes 320 ns after the release of pd at 20 ns, past the wake-up limit
FIRST_RD_NS = 200.0
ROW_NS = 160.0
T_DECIDE_NS = views.verilog_parameter(MODEL, "T_DECIDE_NS")
T_WAKE_NS = views.verilog_parameter(MODEL, "T_WAKE_NS")


def start(row):
    return FIRST_RD_NS + ROW_NS * row


@dataclass(frozen=True)
class Sequence:
    """Rows of the comparison: the column line of each row during rd and from 7.5 ns after rd falls,
    the windows in which pd is high (rise and fall in ns), and the references."""
    rows: list
    windows: list
    vref1: float = 0.3
    vref2: float = 0.3


# Plus and minus 2 mV at both ends and the middle of the input range, a 300 mV hit and a power-down.
# pd rises during the rd of row 9 and is released just after the rd of row 10.
NORMAL = Sequence(
    rows=[(0.50, 0.502), (0.50, 0.498), (0.35, 0.352), (0.35, 0.348), (0.65, 0.652), (0.65, 0.648),
          (0.35, 0.65), (0.50, 0.498), (0.50, 0.502), (0.50, 0.502), (0.50, 0.48), (0.50, 0.502),
          (0.50, 0.498)],
    windows=[(start(9) + 20.0, start(10) + 62.0)])

# out of each row, read 1 ns before the next strobe: row 8's hit is hidden by pd and row 9 reads the
# cleared latch after the release. The strobes of rows 10 and 11 come 78 and 238 ns after the release,
# which the block decides but does not guarantee, so the model gives x there. Row 12 is guaranteed.
EXPECTED = [1, 0, 1, 0, 1, 0, 1, 0, 0, 0, None, None, 0]
SCHEMATIC = [1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0, 1, 0]

# A 10 mV threshold, pd high from the strobe of row 2 to 62 ns into row 4, after that row's rd has
# fallen, and again from 10 to 30 ns into row 6, inside its rd. Row 4 has no auto-zero after the
# release, and its column line rises 5 mV more than the threshold.
LATE = Sequence(
    rows=[(0.50, 0.50 + step) for step in (0.015, 0.005, 0.04, 0.04, 0.015, -0.02, 0.015, 0.005, 0.015, 0.005)],
    windows=[(start(2) + 150.0, start(4) + 62.0), (start(6) + 10.0, start(6) + 30.0)],
    vref1=0.30, vref2=0.31)
# The strobes of rows 4 to 7 come 78, 238, 110 and 270 ns after a release, and the power-down in
# row 6 clears out before row 5 is read
LATE_EXPECTED = [1, 0, 0, 0, None, 0, None, None, 1, 0]


def run_model(folder, sequence=NORMAL, power_pins=True, powered=True, rows_text=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    rows = folder / "rows.txt"
    rows.write_text(rows_text if rows_text is not None else "".join(f"{a:g} {b:g}\n" for a, b in sequence.rows))
    windows = [f"+pd_{edge}{k}={time:g}" for k, window in enumerate(sequence.windows)
               for edge, time in zip(("on", "off"), window)]
    defines = ["-DUSE_POWER_PINS"] if power_pins else []
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(folder / "rows.vvp"), str(MODEL),
                               str(CASES / "col_disc_rows.v")], capture_output=True, text=True)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed: {compiled.stdout}{compiled.stderr}")
    return subprocess.run(["vvp", "-n", str(folder / "rows.vvp"), f"+rows={rows}", f"+first_rd={FIRST_RD_NS:g}",
                           f"+vref1={sequence.vref1:g}", f"+vref2={sequence.vref2:g}", f"+powered={int(powered)}",
                           f"+windows={len(sequence.windows)}", *windows], capture_output=True, text=True)


def model_rows(folder, sequence=NORMAL, **options):
    result = run_model(folder, sequence, **options)
    if result.returncode != 0:
        pytest.fail(f"vvp exited {result.returncode}: {result.stdout}{result.stderr}")
    return views.verilog_rows(result.stdout, len(sequence.rows)), result.stdout


def sources(sequence):
    points = [(0.0, sequence.rows[0][0])]
    for row, (signal, reset) in enumerate(sequence.rows):
        points += [(start(row) - 2.5, points[-1][1]), (start(row) - 2.0, signal),
                   (start(row) + 67.5, signal), (start(row) + 68.0, reset)]
    column = " ".join(f"{time:g}n {level:g}" for time, level in points)
    pd = "0 {vdd} 20n {vdd} 20.5n 0" + "".join(f" {on:g}n 0 {on + 0.5:g}n {{vdd}} {off:g}n {{vdd}} {off + 0.5:g}n 0"
                                               for on, off in sequence.windows)
    return [f"vvin vin 0 pwl({column})", f"vpd pd 0 pwl({pd})",
            f"vref1 vref1 0 {sequence.vref1:g}", f"vref2 vref2 0 {sequence.vref2:g}"]


def block_deck(sequence, corner_name="tt", extracted=False):
    """The rows deck on the schematic, or on the flat netlist of make extract with setup.sp written in."""
    netlist = EXTRACTED if extracted else NETLIST
    for needed in (netlist, SETUP):
        if not needed.is_file():
            pytest.fail(f"missing, run make netlist and make extract first: {needed}")
    lines = (CASES / "col_disc_rows.sp").read_text().splitlines()
    if ".include setup.sp" not in lines:
        pytest.fail("col_disc_rows.sp no longer includes setup.sp")
    body = benches.with_setup(lines[1:], SETUP.parent, extracted)
    corner = kit.corner_by_name(corner_name)
    return "\n".join([lines[0], kit.model_lines(corner).rstrip("\n"), f".include {netlist}", *body,
                      *sources(sequence),
                      f".param vdd={corner.vdd:g} first_rd={FIRST_RD_NS:g}n rows={len(sequence.rows)}", ".end"]) + "\n"


def block_rows(folder, sequence, corner_name="tt", extracted=False):
    output = ngspice.run(block_deck(sequence, corner_name, extracted), folder, "rows")
    return views.spice_rows(output, len(sequence.rows))


@pytest.mark.parametrize("power_pins", [True, False])
def test_model_decides_the_rows(tmp_path, power_pins):
    assert model_rows(tmp_path, power_pins=power_pins)[0] == EXPECTED


def test_model_without_power_is_unknown(tmp_path):
    assert model_rows(tmp_path, powered=False)[0] == [None] * len(NORMAL.rows)


def test_model_decision_delay(tmp_path):
    changes = [line.split() for line in model_rows(tmp_path)[1].splitlines() if line.startswith("out ")]
    rises = [float(time) for _, time, level in changes if level == "1"]
    assert rises[0] == pytest.approx(start(0) + 140.25 + T_DECIDE_NS, abs=1e-3)


def test_garbled_rows_file_stops_the_model(tmp_path):
    result = run_model(tmp_path, rows_text="0.5 0.502\n0.5 high\n")
    assert result.returncode != 0 and "garbled rows file" in result.stdout + result.stderr


def decided_differently(model, block):
    """Rows that the model decides (0 or 1) otherwise than the block."""
    return [row for row, (ours, theirs) in enumerate(zip(model, block, strict=True))
            if ours is not None and ours != theirs]


def test_model_matches_schematic(tmp_path):
    model = model_rows(tmp_path / "verilog")[0]
    schematic = block_rows(tmp_path / "spice", NORMAL)
    assert decided_differently(model, schematic) == [], f"model {model}, schematic {schematic}"
    assert schematic == SCHEMATIC


def test_model_after_a_late_release_matches_the_extracted_block_at_slow_cold(tmp_path):
    model = model_rows(tmp_path / "verilog", LATE)[0]
    block = block_rows(tmp_path / "spice", LATE, "slow_cold", extracted=True)
    assert decided_differently(model, block) == [], f"model {model}, extracted block {block}"
    assert model == LATE_EXPECTED


def test_rows_decided_differently():
    assert decided_differently([1, None, 0], [1, 0, 1]) == [2]
    assert decided_differently([1, None, 0], [0, 1, 0]) == [0]
    with pytest.raises(ValueError):
        decided_differently([1, 0], [1])


ALTERNATING = [(0.50, 0.502), (0.50, 0.498)] * 3


@pytest.mark.parametrize("release_ns, expected", [
    # the strobe of row 3 comes 301 ns after the release, just past the wake-up limit
    (start(2) - 1.0, [1, 0, None, 0, 1, 0]),
    # 299 ns, just short of it, so row 4 is the first guaranteed row
    (start(2) + 1.0, [1, 0, None, None, 1, 0]),
    # a release while latch is high, 5 ns after the strobe of row 2
    (start(2) + 145.0, [1, 0, None, None, 1, 0]),
])
def test_model_is_unknown_until_the_wake_up_limit(tmp_path, release_ns, expected):
    sequence = Sequence(ALTERNATING, [(start(1) + 150.0, release_ns)])
    assert model_rows(tmp_path, sequence)[0] == expected


def test_model_wake_up_is_the_specifications_limit():
    assert T_WAKE_NS == wake.limit()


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
