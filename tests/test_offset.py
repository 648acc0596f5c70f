from pathlib import Path

import pytest

from azocol import benches, kit, ngspice, offset

CASES = kit.ROOT / "tests" / "cases"


def log(name: str) -> str:
    return (CASES / name).read_text()


# flip point from written logs

@pytest.mark.parametrize("name, expected", [
    ("offset_centre.txt", 0.6565),
    ("offset_below.txt", -37.266),
    ("offset_above.txt", 12.385),
    ("offset_width_limit.txt", 0.65),
    ("offset_closed_above.txt", -0.483),
])
def test_flip_point(name, expected):
    assert offset.read(log(name)) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("name", ["offset_centre.txt", "offset_below.txt", "offset_above.txt", "offset_closed_above.txt"])
def test_printed_residual_matches(name):
    text = log(name)
    assert offset.read(text) == pytest.approx(ngspice.printed(text, ["residual_mv"])["residual_mv"], abs=1e-6)


@pytest.mark.parametrize("name", ["offset_centre.txt", "offset_below.txt", "offset_above.txt"])
def test_order_of_steps_does_not_matter(name):
    found = offset.steps(log(name))
    assert offset.flip_point(found) == offset.flip_point(list(reversed(found)))


def test_greatest_miss_and_least_hit_in_both_orders():
    misses = [(0.2, 0), (0.55, 0)]
    hits = [(0.9, 1), (0.61, 1)]
    for found in (misses + hits, list(reversed(misses)) + list(reversed(hits)), hits + misses):
        assert offset.flip_point(found) == pytest.approx(0.58)


# refused logs

@pytest.mark.parametrize("name, message", [
    ("offset_wide.txt", "wider than"),
    ("offset_top.txt", "not bracketed"),
    ("offset_bottom.txt", "not bracketed"),
    ("offset_crossed.txt", "not monotonic"),
    ("offset_garbled.txt", "garbled"),
    ("offset_empty.txt", "no offset_step"),
    ("offset_undecided.txt", "undecided"),
])
def test_bad_log_is_refused(name, message):
    with pytest.raises(offset.OffsetError, match=message):
        offset.read(log(name))


@pytest.mark.parametrize("line", ["offset_step 0.5 2", "offset_step nan 1", "offset_step 0.5 1 extra", "offset_step x 0"])
def test_garbled_step_is_refused(line):
    with pytest.raises(offset.OffsetError):
        offset.steps(f"offset_step -2 0\n{line}\n")


def test_empty_text_is_refused():
    with pytest.raises(offset.OffsetError):
        offset.read("")


def test_miss_and_hit_at_the_same_step_is_refused():
    with pytest.raises(offset.OffsetError, match="not monotonic"):
        offset.flip_point([(0.6, 0), (0.6, 1)])


def test_step_at_the_window_end_is_refused():
    with pytest.raises(offset.OffsetError, match="not bracketed"):
        offset.flip_point([(99.95, 0), (100.0, 1)])


# deck assembly

def test_mismatch_deck_loads_the_mm_section():
    corner = kit.corner_by_name("slow_cold")
    text = benches.deck("offset", corner, {"vcol": 0.35}, seed=7)
    assert any(line.startswith(".lib ") and line.endswith(" ss_mm") for line in text.splitlines())
    assert ".option seed=7" in text
    assert text.rstrip().endswith(".param vdd=1.14 vcol=0.35\n.end")


def test_nominal_deck_has_no_seed():
    text = benches.deck("offset", kit.corner_by_name("tt"), {"vcol": 0.5})
    assert "_mm" not in text and "seed" not in text
    assert text.count(".end\n") == 1


@pytest.mark.parametrize("probe, flat", [
    ("v(xdut.xxamp.sp)=0.2", "v(xdut.xxamp_sp)=0.2"),
    ("v(xdut.l1) - v(xdut.l2)", "v(xdut.l1) - v(xdut.l2)"),
    ("rhold_p xdut.tp hold_p 1g", "rhold_p xdut.tp hold_p 1g"),
    ("v(xdut.xa.xb.n)", "v(xdut.xa_xb_n)"),
])
def test_inner_probes_take_the_extracted_names(probe, flat):
    assert benches.flat_probes(probe) == flat


def test_extracted_deck_writes_setup_in(monkeypatch, tmp_path):
    netlist = tmp_path / "col_disc.spice"
    netlist.write_text("* extracted\n")
    monkeypatch.setattr(benches, "EXTRACTED", netlist)
    text = benches.deck("offset", kit.corner_by_name("tt"), {"vcol": 0.5}, extracted=True)
    assert "setup.sp" not in text
    assert f".include {netlist}" in text
    assert ".nodeset v(xdut.xxamp_sp)=0.2 v(xdut.xxamp_o1)=0 v(xdut.xxamp_o2)=0" in text
    assert "xdut vdd 0 vin vref1 vref2 ibias rd calib latch pd out col_disc" in text


def test_missing_netlist_is_refused(monkeypatch, tmp_path):
    with pytest.raises(benches.BenchError, match="missing"):
        benches.deck("offset", kit.corner_by_name("tt"), {"vcol": 0.5}, netlist=tmp_path / "col_disc.spice")


# one run of the bench

def test_bench_residual_equals_recomputation(tmp_path):
    if not benches.NETLIST.is_file():
        pytest.fail("build the netlist first (make netlist)")
    residual = offset.run("tt", None, 0.5, tmp_path)
    output = (tmp_path / "offset.out").read_text()
    printed = ngspice.printed(output, ["residual_mv"])["residual_mv"]
    assert printed == pytest.approx(offset.read(output), abs=1e-6)
    assert residual == pytest.approx(printed, abs=1e-6)
    found = offset.steps(output)
    assert [step for step, _ in found][:2] == [-2.0, 2.0]
    # the secant closes the nominal bracket in 4 transients, where bisection took 8
    assert len(found) <= 5


# offset search on a stand-in with a chosen flip and a chosen zero of l1 - l2

OFFSET = kit.ROOT / "benches" / "col_disc" / "offset.sp"


def standin_run(tmp_path, bench: Path, title: str, params: str, standin: str, name: str) -> str:
    """A bench deck run on a stand-in for col_disc, with its own parameters."""
    body = bench.read_text().splitlines()[1:]
    if ".include setup.sp" not in body:
        pytest.fail(f"{bench} no longer includes setup.sp")
    body.remove(".include setup.sp")
    deck = [
        f"* {title}",
        ".param vdd=1.2 vcol=0.5 vref=0.3",
        params,
        "vdd vdd 0 {vdd}",
        "xdut vdd 0 vin vref1 vref2 ibias rd calib latch pd out col_disc",
        "rbias ibias 0 1meg",
        "cout out 0 10f",
        f".include {CASES / standin}",
        *body,
    ]
    return ngspice.run("\n".join(deck) + "\n", tmp_path, name)


def standin_output(tmp_path, flip_mv: float, zero_mv: float, gain: float = 10, polarity: int = 1,
                   level: float = 1.0) -> str:
    params = f".param flip={flip_mv / 1000:g} zero={zero_mv / 1000:g} gain={gain} polarity={polarity} level={level}"
    return standin_run(tmp_path, OFFSET, "offset search on the stand-in", params, "offset_standin.spice", "offset")


# the estimate lands, l1 - l2 crosses 0.3 mV and 1.3 mV away from the flip, the flip lies far out,
# beyond where both probes saturate, at the window's end, and l1 - l2 falls with the input
@pytest.mark.parametrize("flip_mv, zero_mv, gain, most", [
    (0.2004, 0.2004, 10, 4),
    (0.5004, 0.2004, 10, 7),
    (12.3004, 11.0004, 10, 9),
    (-37.3004, -37.3004, 10, 7),
    (95.0004, 95.0004, 10, 8),
    (-99.9704, -99.9704, 10, 13),
    (-0.7004, 0.2004, -10, 9),
])
def test_search_brackets_the_flip(tmp_path, flip_mv, zero_mv, gain, most):
    output = standin_output(tmp_path, flip_mv, zero_mv, gain)
    found = offset.steps(output)
    misses = [step for step, decision in found if decision == 0]
    hits = [step for step, decision in found if decision == 1]
    assert max(misses) < flip_mv < min(hits)
    assert offset.read(output) == pytest.approx(ngspice.printed(output, ["residual_mv"])["residual_mv"], abs=1e-6)
    assert len(found) <= most


@pytest.mark.parametrize("flip_mv, polarity, level, line", [
    (100.0004, 1, 1.0, "offset_search_failed 99.905 100"),
    (0.2004, -1, 1.0, "offset_search_failed -100 -2"),
    (0.2004, 1, 0.5, "offset_undecided 2 "),
])
def test_search_without_a_bracket_prints_no_figure(tmp_path, flip_mv, polarity, level, line):
    output = standin_output(tmp_path, flip_mv, flip_mv, polarity=polarity, level=level)
    assert line in output
    with pytest.raises(ngspice.SimulationError, match="residual_mv"):
        ngspice.printed(output, ["residual_mv"])
    with pytest.raises(offset.OffsetError):
        offset.read(output)


# wake bench rule, on a stand-in whose decisions come from a table

WAKE = kit.ROOT / "benches" / "col_disc" / "wake.sp"


def wake_output(tmp_path, bad_row: int, bad_lead: float = 100e-9, bad_shift: float = 0.15,
                bad_polarity: int = 1) -> str:
    params = (f".param bad_row={bad_row} bad_lead={bad_lead:g} bad_shift={bad_shift} "
              f"bad_polarity={bad_polarity}")
    return standin_run(tmp_path, WAKE, "wake rule on the stand-in", params, "wake_standin.spice", "wake")


def case_times(output: str) -> dict:
    """Each case's time by its lead, shift and polarity."""
    times = {}
    for line in output.splitlines():
        fields = line.split()
        if line.startswith("wake_case") and line.endswith(" ns"):
            times[(fields[2], float(fields[4]), int(float(fields[6])))] = float(fields[7])
    return times


def test_wake_all_right_takes_the_miss_rule(tmp_path):
    output = wake_output(tmp_path, bad_row=-1)
    # a first hit crosses lead plus 145 ns after the release, a first miss counts at its strobe plus 10 ns
    times = case_times(output)
    assert len(times) == 12
    for (lead, shift, polarity), time in times.items():
        lead_ns = {"100n": 100, "40n": 40, "15n": 15}[lead]
        assert time == pytest.approx(lead_ns + (145.0 if polarity > 0 else 149.75), abs=0.01)
    assert ngspice.printed(output, ["t_wake_ns"])["t_wake_ns"] == pytest.approx(249.75, abs=0.01)


# a wrong row in a case of each lead, so the worst is found whichever case holds it
@pytest.mark.parametrize("bad_row, bad_lead, bad_shift, bad_polarity, expected", [
    (1, 100e-9, 0.15, 1, 569.75),
    (2, 40e-9, 0.15, -1, 669.75),
    (0, 15e-9, -0.15, 1, 324.75),
    (0, 40e-9, 0.15, 1, 349.75),
])
def test_wake_reports_the_worst_case_wherever_it_is(tmp_path, bad_row, bad_lead, bad_shift, bad_polarity, expected):
    output = wake_output(tmp_path, bad_row, bad_lead, bad_shift, bad_polarity)
    assert max(case_times(output).values()) == pytest.approx(expected, abs=0.01)
    assert ngspice.printed(output, ["t_wake_ns"])["t_wake_ns"] == pytest.approx(expected, abs=0.01)


def test_wake_prints_nothing_when_the_last_row_is_wrong(tmp_path):
    output = wake_output(tmp_path, bad_row=5, bad_lead=15e-9, bad_shift=-0.15, bad_polarity=-1)
    assert "wake_case lead 15n shift -0.15 polarity -1 never settles" in output
    with pytest.raises(ngspice.SimulationError, match="t_wake_ns"):
        ngspice.printed(output, ["t_wake_ns"])


def test_narrower_resolution_refuses_a_wider_window():
    found = [(0.50, 0), (0.55, 1)]
    assert offset.flip_point(found) == pytest.approx(0.525)
    with pytest.raises(offset.OffsetError, match="wider than 0.02 mV"):
        offset.flip_point(found, resolution=0.02)
    assert offset.flip_point([(0.50, 0), (0.52, 1)], resolution=0.02) == pytest.approx(0.51)
