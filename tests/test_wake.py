import pytest

from azocol import benches, kit
from azocol.col_disc import wake

CASES = kit.ROOT / "tests" / "cases"


def output(times: dict) -> str:
    lines = []
    for (shift, polarity), time in times.items():
        end = "never settles" if time is None else f"{time} ns"
        lines.append(f"wake_case lead -20n shift {shift:g} polarity {polarity} {end}")
    return "\n".join(["wake_row lead -20n shift 0.15 polarity 1 row 0 out 1", *lines]) + "\n"


def four(first=249.75, second=245.0, third=249.75, fourth=245.0) -> dict:
    return {(0.15, 1): first, (0.15, -1): second, (-0.15, 1): third, (-0.15, -1): fourth}


def test_cases_read_back():
    assert wake.cases(output(four())) == four()


@pytest.mark.parametrize("text, match", [
    (output(four()).replace("245.0 ns", "245.0 ms", 1), "garbled"),
    (output(four()).replace("polarity -1 245.0", "polarity minus 245.0", 1), "garbled"),
    ("\n".join(output(four()).splitlines()[:-1]) + "\n", "expected the cases"),
    (output(four()) + "wake_case lead -20n shift 0.15 polarity 1 200 ns\n", "twice"),
    ("", "expected the cases"),
])
def test_cases_refuse_a_garbled_or_short_output(text, match):
    with pytest.raises(wake.WakeError, match=match):
        wake.cases(text)


def rows(values: dict) -> list[dict]:
    return [{"corner": corner, "lead_ns": lead, "cases": four(*times)} for (corner, lead), times in values.items()]


# the worst case of a run, wherever it lies among the four and in either order of two runs
@pytest.mark.parametrize("times, expected", [
    ((249.75, 245.0, 249.75, 245.0), 249.75),
    ((245.0, 300.5, 249.75, 245.0), 300.5),
    ((245.0, 249.75, 245.0, 312.0), 312.0),
    ((245.0, None, 249.75, 245.0), None),
])
def test_worst_of_a_run(times, expected):
    assert wake.worst(rows({("tt", 100.0): times})[0]) == expected


def test_table_marks_a_case_just_past_the_limit():
    table = wake.study_table(rows({("tt", 100.0): (249.75,) * 4, ("tt", -5.0): (300.01, 245.0, 245.0, 245.0),
                                   ("slow_cold", 100.0): (249.75,) * 4, ("slow_cold", -5.0): (300.0,) * 4}), 300.0)
    assert "missed: tt, 5 ns after rd" in table
    assert "missed: slow_cold" not in table
    assert "worst at tt: 300.01 ns, 5 ns after rd" in table
    assert "worst at slow_cold: 300.00 ns, 5 ns after rd" in table


@pytest.mark.parametrize("first, second", [((249.75,) * 4, (164.75,) * 4), ((164.75,) * 4, (249.75,) * 4)])
def test_table_picks_the_longer_phase_in_either_order(first, second):
    table = wake.study_table(rows({("tt", 100.0): first, ("tt", 15.0): second}), 300.0)
    lead = "100" if first[0] > second[0] else "15"
    assert f"worst at tt: 249.75 ns, {lead} ns before rd" in table
    assert "every release phase within 300 ns at every corner" in table


def test_table_counts_a_case_that_never_settles_as_missed():
    table = wake.study_table(rows({("tt", 40.0): (249.75, None, 249.75, 245.0)}), 300.0)
    assert "never settles" in table
    assert "missed: tt, 40 ns before rd" in table


def test_table_refuses_a_missing_point_or_no_run():
    with pytest.raises(wake.WakeError, match="no run at slow_cold"):
        wake.study_table(rows({("tt", 40.0): (249.75,) * 4, ("tt", 15.0): (249.75,) * 4,
                               ("slow_cold", 40.0): (249.75,) * 4}), 300.0)
    with pytest.raises(wake.WakeError, match="no run"):
        wake.study_table([], 300.0)


def test_deck_takes_one_lead_and_a_later_release():
    text = wake.deck(kit.corner_by_name("slow_cold"), -20.0, CASES / "wake_standin.spice")
    assert "foreach lead -20n" in text
    assert wake.LOOP not in text
    assert text.rstrip().splitlines()[-2].endswith("release=3e-07")


def test_deck_puts_the_ibias_line_before_the_control_section():
    text = wake.deck(kit.corner_by_name("slow_cold"), 0.0, CASES / "wake_standin.spice", line_pf=0.5)
    assert text.count("cline ibias 0 0.5p") == 1
    assert text.index("cline ibias 0 0.5p") < text.index(".control")
    assert "cline" not in wake.deck(kit.corner_by_name("slow_cold"), 0.0, CASES / "wake_standin.spice")


def test_deck_refuses_a_bench_without_the_lead_loop(monkeypatch):
    real = benches.deck
    monkeypatch.setattr(benches, "deck", lambda *args, **kwargs: real(*args, **kwargs).replace(wake.LOOP, "foreach lead 100n"))
    with pytest.raises(wake.WakeError, match="no line"):
        wake.deck(kit.corner_by_name("tt"), 40.0, CASES / "wake_standin.spice")


def test_limit_is_the_specification_maximum(tmp_path):
    assert wake.limit() == 300.0
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "wake"\nfigure = "wake.t_wake_ns"\nmin = 0\n')
    with pytest.raises(wake.WakeError, match="no maximum"):
        wake.limit(limits)
    with pytest.raises(wake.WakeError, match="missing"):
        wake.limit(tmp_path / "absent.toml")
