import json
import math
import re
import tomllib

import numpy as np
import pytest

from azocol import benches, kit, ngspice, noise

CASES = kit.ROOT / "tests" / "cases"
FIXTURES = kit.ROOT / "tests" / "fixtures"
DECISION = noise.BENCHES / "decision.sp"


@pytest.fixture(scope="module")
def netlist():
    if not benches.NETLIST.is_file():
        pytest.fail("build the netlist first (make netlist)")
    return benches.NETLIST


@pytest.fixture(scope="module")
def decision_run(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("decision")
    deck = benches.deck("decision", kit.corner_by_name("tt"), {"vcol": 0.5}, netlist=netlist)
    return ngspice.run(deck, folder, "decision")


def logged() -> str:
    return (FIXTURES / "noise_decision.txt").read_text()


# trnoise scaling

def test_amplitude_of_a_known_case():
    # 0.4 mV over two samples is 0.283 mV each, and 2 x 0.5 ns x 60 MHz = 0.06
    assert noise.trnoise_amplitude(0.4, 0.5e-9, 60e6) == pytest.approx(0.4 / math.sqrt(2) / math.sqrt(0.06), rel=1e-12)


def test_two_samples_share_the_noise():
    assert noise.trnoise_amplitude(0.3, 1e-9, 5e7) == pytest.approx(noise.sample_amplitude(0.3 / math.sqrt(2), 1e-9, 5e7))


def test_amplitude_scales_with_noise_and_with_the_root_of_step():
    base = noise.trnoise_amplitude(0.3, 0.5e-9, 6e7)
    assert noise.trnoise_amplitude(0.6, 0.5e-9, 6e7) == pytest.approx(2 * base)
    assert noise.trnoise_amplitude(0.3, 0.125e-9, 6e7) == pytest.approx(2 * base)


def test_step_at_the_white_limit_is_taken():
    assert noise.trnoise_amplitude(0.3, 1e-9, 0.9999e8) > 0


def test_step_just_past_the_white_limit_is_refused():
    with pytest.raises(noise.NoiseError, match="too long"):
        noise.trnoise_amplitude(0.3, 1e-9, 1.0001e8)


@pytest.mark.parametrize("vn_in, step, band", [
    (0.0, 0.5e-9, 6e7), (-0.3, 0.5e-9, 6e7), (math.nan, 0.5e-9, 6e7), (math.inf, 0.5e-9, 6e7),
    (0.3, 0.0, 6e7), (0.3, -0.5e-9, 6e7), (0.3, 0.5e-9, 0.0), (0.3, 0.5e-9, -6e7),
    ("0.3 mV", 0.5e-9, 6e7), (None, 0.5e-9, 6e7), (0.3, 0.5e-9, None),
])
def test_bad_inputs_are_refused(vn_in, step, band):
    with pytest.raises(noise.NoiseError):
        noise.trnoise_amplitude(vn_in, step, band)


# reading the decision bench's output

def test_logged_scaling_reads_back():
    scaling = noise.read_scaling(logged())
    assert scaling.vn_in_mv == pytest.approx(0.31667920187)
    assert scaling.step_s == pytest.approx(5e-10)
    assert scaling.bandwidth_hz == pytest.approx(6.278185e7)
    assert scaling.amplitude_mv == pytest.approx(0.89369121618)


def test_logged_amplitude_follows_the_rule():
    scaling = noise.read_scaling(logged())
    expected = noise.trnoise_amplitude(scaling.vn_in_mv, scaling.step_s, scaling.bandwidth_hz)
    assert scaling.amplitude_mv == pytest.approx(expected, rel=1e-6)


def test_logged_parts_read_back():
    parts = noise.read_parts(logged())
    assert (parts.sampled_mv, parts.alpha, parts.sampled_band_hz) == pytest.approx((0.260007, 0.707015, 8.49278e7))
    assert (parts.compare_mv, parts.gain, parts.compare_band_hz) == pytest.approx((0.180782, 9.79064, 4.06359e7))


@pytest.mark.parametrize("old, new", [
    ("2\t6.2781850000e+07", "2\t6.27818.50000e+07"),
    ("2\t6.2781850000e+07", "2\tnan"),
    ("3\t8.9369121618e-04\t\n", ""),
    ("Index   trnoise", "Index   trnoise_scaling"),
    ("1\t5.0000000000e-10", "2\t5.0000000000e-10"),
])
def test_garbled_table_fails(old, new):
    text = logged()
    assert old in text
    with pytest.raises(noise.NoiseError):
        noise.read_scaling(text.replace(old, new))


def test_two_tables_fail():
    with pytest.raises(noise.NoiseError, match="one table"):
        noise.read_scaling(logged() * 2)


@pytest.mark.parametrize("old, new", [
    ("sampled on cin 0.260007", "sampled on cin 0.26.0007"),
    ("gain to l1 - l2 9.79064", "gain to l1 - l2 0"),
    ("compare phase 0.180782 mV rms", "compare phase mV rms"),
    ("band 8.49278E+07 Hz\n", "band -8.49278E+07 Hz\n"),
])
def test_garbled_parts_fail(old, new):
    text = logged()
    assert old in text
    with pytest.raises(noise.NoiseError):
        noise.read_parts(text.replace(old, new))


def test_missing_parts_fail():
    with pytest.raises(noise.NoiseError):
        noise.read_parts("".join(line for line in logged().splitlines(keepends=True) if "compare phase" not in line))


def test_printed_figures_are_not_errors():
    assert ngspice.FIGURE.match("errors = 0.0000000000e+00")
    assert not ngspice.FIGURE.match("Error: measure  strobe  when(WHEN) : out of interval")


# transient data

def write_data(path, rows):
    path.write_text("time a b\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def test_data_file_missing_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="no data"):
        noise.read_data(tmp_path / "none.txt", 2)


def test_data_file_garbled_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time a b\n0 1 2\n1e-9 x 2\n2e-9 1 2\n")
    with pytest.raises(noise.NoiseError):
        noise.read_data(path, 2)


def test_data_file_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "short.txt"
    write_data(path, [(t * 1e-9, 1.0) for t in range(5)])
    with pytest.raises(noise.NoiseError, match="columns"):
        noise.read_data(path, 2)


def test_data_with_time_running_backwards_fails(tmp_path):
    path = tmp_path / "backwards.txt"
    write_data(path, [(0.0, 1, 2), (2e-9, 1, 2), (1e-9, 1, 2)])
    with pytest.raises(noise.NoiseError, match="backwards"):
        noise.read_data(path, 2)


def test_rms_of_a_sine_on_uneven_steps():
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate([[0.0, 1e-6], rng.uniform(0, 1e-6, 20000)]))
    value = 0.5 + 2e-3 * np.sin(2 * np.pi * 10e6 * time)
    mean, rms = noise.time_rms(time, value, 0.0)
    assert mean == pytest.approx(0.5, abs=1e-6)
    assert rms == pytest.approx(2e-3 / math.sqrt(2), rel=1e-3)


def test_rms_needs_points_after_the_start():
    with pytest.raises(noise.NoiseError):
        noise.time_rms(np.array([0.0, 1e-9, 2e-9]), np.zeros(3), 1.5e-9)


def test_row_samples_read_each_strobe():
    time = np.linspace(0, 1e-6, 100001)
    starts = noise.FIRST_ROW_NS + noise.ROW_NS * np.arange(1, 5)
    difference = np.zeros_like(time)
    out = np.zeros_like(time)
    for index, (start, level, decision) in enumerate(zip(starts, [2e-3, -1e-3, 3e-3, -4e-3], [1, 0, 0, 1])):
        window = (time > (start + 100) * 1e-9) & (time < (start + 150) * 1e-9)
        difference[window] = level
        out[(time > (start + 146) * 1e-9) & (time < (start + 159) * 1e-9)] = 1.2 * decision
    data = np.column_stack([time, 0.3 + difference, np.full_like(time, 0.3), out])
    levels, decisions = noise.row_samples(data, 4, 10.0, 1.2)
    assert levels == pytest.approx([2e-4, -1e-4, 3e-4, -4e-4], abs=1e-9)
    assert list(decisions) == [1, 0, 0, 1]


def test_row_samples_refuse_a_short_transient():
    data = np.column_stack([np.linspace(0, 500e-9, 50), np.zeros(50), np.zeros(50), np.zeros(50)])
    with pytest.raises(noise.NoiseError, match="before the last decision"):
        noise.row_samples(data, 4, 10.0, 1.2)


def test_study_refuses_an_odd_row_count(tmp_path):
    with pytest.raises(noise.NoiseError, match="even"):
        noise.study_corner(kit.corner_by_name("tt"), tmp_path, rows=5)


# stimulus corners against the trnoise grid

def off_grid(time_ns: float) -> bool:
    # ngspice stops with a timestep too small where a corner meets the 0.5 ns grid of the trnoise
    # breakpoints or the steps it takes after one, so every corner sits 0.1 ns past the grid
    return math.isclose((time_ns - 0.1) % 0.5, 0.0, abs_tol=1e-6) or math.isclose((time_ns - 0.1) % 0.5, 0.5,
                                                                                   abs_tol=1e-6)


def corners_of(lines) -> list[float]:
    text = " ".join(line.lstrip("+") for line in lines)
    times = []
    for kind, body in re.findall(r"(pwl|pulse)\(([^)]*)\)", text):
        fields = body.split()
        if kind == "pwl":
            times += [float(field[:-1]) for field in fields[0::2] if field.endswith("n")]
        else:
            delay, rise, fall, width = (float(field[:-1]) for field in fields[2:6])
            times += [delay, delay + rise, delay + rise + width, delay + rise + width + fall]
    return times


def test_decision_bench_corners_are_off_the_trnoise_grid():
    lines = [line for line in DECISION.read_text().splitlines()
             if line.startswith(("vvin", "+ ", "vvref2", "vrd", "vcal", "vlat", "vpd"))]
    times = corners_of(lines)
    assert len(times) > 20
    assert [time for time in times if not off_grid(time)] == []


def test_rows_deck_corners_are_off_the_trnoise_grid():
    deck = noise.rows_deck(kit.corner_by_name("tt"), 0.9, 0.5e-9, [0.0, 0.3, -10.0], "rows.txt", benches.NETLIST)
    lines = [line for line in deck.splitlines() if line.startswith(("vvin", "+ ", "vrd", "vcal", "vlat", "vpd"))]
    times = corners_of(lines)
    assert len(times) > 20
    assert [time for time in times if not off_grid(time)] == []
    assert "trnoise(0.9m 5e-10 0 0)" in deck


def test_rows_deck_without_noise_has_no_trnoise():
    deck = noise.rows_deck(kit.corner_by_name("tt"), 0.0, 0.5e-9, [0.0], "rows.txt", benches.NETLIST)
    assert "trnoise(" not in deck


# measurement part of the decision bench on synthetic waveforms

def measurement_deck(levels, delays_ns) -> str:
    lines = DECISION.read_text().splitlines()
    latch = next(line for line in lines if line.startswith("vlat "))
    start = lines.index("* decisions of rows 1 to 4, read 15 ns after the strobe")
    end = lines.index(".endc")
    points, previous = ["0 0"], 0.0
    for row, (level, delay) in enumerate(zip(levels, delays_ns), start=1):
        # latch rises 0.1 ns after its nominal time with a 0.5 ns edge, so its half point is 0.35 ns later
        strobe = noise.FIRST_ROW_NS + noise.ROW_NS * row + 140.35
        target = 1.2 * level
        if target != previous:
            points += [f"{strobe + delay - 0.1:.3f}n {previous:g}", f"{strobe + delay + 0.1:.3f}n {target:g}"]
            previous = target
    return "\n".join([
        "* decision bench measurement on synthetic waveforms",
        ".param vdd=1.2",
        "vdd vdd 0 {vdd}",
        latch,
        "vout out 0 pwl(" + " ".join(points) + ")",
        ".control",
        "tran 0.1n 916n",
        *lines[start:end],
        ".endc",
        ".end",
    ]) + "\n"


def measurement_cases():
    with open(CASES / "decision_measure.toml", "rb") as handle:
        return tomllib.load(handle)


@pytest.mark.parametrize("name", sorted(measurement_cases()))
def test_decision_measurement(tmp_path, name):
    case = measurement_cases()[name]
    output = ngspice.run(measurement_deck(case["levels"], case["delays_ns"]), tmp_path, name)
    figures = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in output.splitlines()
               if ngspice.FIGURE.match(line)}
    assert figures["errors"] == case["errors"]
    if "t_decide_ns" in case:
        assert figures["t_decide_ns"] == pytest.approx(case["t_decide_ns"], abs=0.02)
    else:
        assert "t_decide_ns" not in figures


# the benches at tt

def test_decision_amplitude_follows_the_rule(decision_run):
    scaling = noise.read_scaling(decision_run)
    assert scaling.amplitude_mv == pytest.approx(
        noise.trnoise_amplitude(scaling.vn_in_mv, scaling.step_s, scaling.bandwidth_hz), rel=1e-6)
    assert "errors" in ngspice.printed(decision_run, ["errors"])


def budget_at(name: str) -> dict:
    result = json.loads((kit.ROOT / "build" / "sizing" / "col_disc.json").read_text())
    return next(entry for entry in result["budget"] if entry["corner"] == name)


def test_budget_noise_matches_the_decision_bench_at_tt(decision_run):
    # the sizing's hand estimate, within a factor that a factor of 2 would break
    assert budget_at("tt")["noise_mv"] == pytest.approx(noise.read_scaling(decision_run).vn_in_mv, rel=0.4)


def test_budget_decision_time_matches_the_decision_bench_at_tt(decision_run):
    decided = ngspice.printed(decision_run, ["t_decide_ns"])["t_decide_ns"]
    assert budget_at("tt")["decision_ns"] == pytest.approx(decided, rel=0.3)


def test_noise_bench_matches_the_decision_bench(decision_run, netlist, tmp_path):
    output = ngspice.run(benches.deck("noise", kit.corner_by_name("tt"), {}, netlist=netlist), tmp_path, "noise")
    vn_in = ngspice.printed(output, ["vn_in_mv"])["vn_in_mv"]
    assert vn_in == pytest.approx(noise.read_scaling(decision_run).vn_in_mv, rel=1e-6)
    parts = noise.read_parts(decision_run)
    assert vn_in == pytest.approx(math.hypot(parts.sampled_mv, parts.compare_mv), rel=1e-5)


def test_decision_bench_refuses_a_long_trnoise_step(netlist, tmp_path):
    deck = benches.deck("decision", kit.corner_by_name("tt"), {"vcol": 0.5, "trnoise_step": 3e-9}, netlist=netlist)
    with pytest.raises(ngspice.SimulationError, match="exited 1"):
        ngspice.run(deck, tmp_path, "decision")
    text = (tmp_path / "decision.out").read_text()
    assert "too long" in text and "errors =" not in text


def test_compare_phase_transient_matches_noise(decision_run, netlist, tmp_path):
    # A factor of 2 in either the .noise figure or the trnoise scaling falls far outside 25 percent,
    # while 3 us of a 40 MHz band gives the rms to about 5 percent.
    corner = kit.corner_by_name("tt")
    scaling, parts = noise.read_scaling(decision_run), noise.read_parts(decision_run)
    amplitude = noise.sample_amplitude(parts.compare_mv, scaling.step_s, parts.compare_band_hz)
    ngspice.run(noise.compare_deck(corner, amplitude, scaling.step_s, 3000, "compare.txt", netlist), tmp_path, "compare")
    data = noise.read_data(tmp_path / "compare.txt", 2)
    mean, rms = noise.time_rms(data[:, 0], data[:, 1] - data[:, 2], 200e-9)
    assert abs(mean) < 1e-3
    assert rms / parts.gain * 1e3 == pytest.approx(parts.compare_mv, rel=0.25)
