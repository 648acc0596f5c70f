import pytest

from azocol import ngspice, settings


def offset_output(residual):
    return f"offset_step -2 0\noffset_step 2 1\nresidual_mv = {residual}\n"


def power_output(average, pd=0.0025, rows=(1, 0, 1, 0, 1, 0)):
    lines = [f"power_row {k + 2} {hit}" for k, hit in enumerate(rows)]
    return "\n".join(lines + [f"i_pd_ua = {pd}", f"i_avg_ua = {average}"]) + "\n"


def decision_output(errors, delay, levels=(1.2, 0.0, 1.2, 0.0)):
    lines = [f"row {k + 1} out {level} V after the strobe" for k, level in enumerate(levels)]
    return "\n".join(lines + [f"errors = {errors}", f"t_decide_ns = {delay}"]) + "\n"


def wake_output(worst, outs=(1, 0, 1, 0, 1, 0)):
    lines = [f"wake_row shift 0.15 polarity 1 row {k} out {hit}" for k, hit in enumerate(outs)]
    return "\n".join(lines + [f"t_wake_ns = {worst}"]) + "\n"


def within(rows, figure):
    return next(row["within"] for row in rows if row["figure"] == figure)


# just inside and just past each bound

@pytest.mark.parametrize("after, expected", [(-0.449, True), (-0.351, True), (-0.4505, False), (-0.3495, False)])
def test_offset_bound(after, expected):
    assert within(settings.compare("offset", offset_output(-0.4), offset_output(after)), "residual_mv") is expected


@pytest.mark.parametrize("after, expected", [(5.0999, True), (5.1001, False), (4.8999, False)])
def test_decision_time_bound(after, expected):
    rows = settings.compare("decision", decision_output(0, 5.0), decision_output(0, after))
    assert within(rows, "t_decide_ns") is expected


def test_decision_errors_must_be_equal():
    rows = settings.compare("decision", decision_output(0, 5.0), decision_output(1, 5.0))
    assert within(rows, "errors") is False


@pytest.mark.parametrize("after, expected", [(19.189, True), (18.811, True), (19.191, False), (18.809, False)])
def test_current_bound_is_one_percent(after, expected):
    assert within(settings.compare("power", power_output(19.0), power_output(after)), "i_avg_ua") is expected


def test_wake_figure_must_stay():
    assert within(settings.compare("wake", wake_output(249.75), wake_output(249.7505)), "t_wake_ns") is True
    assert within(settings.compare("wake", wake_output(249.75), wake_output(249.752)), "t_wake_ns") is False


@pytest.mark.parametrize("bench, before, after", [
    ("power", power_output(19.0), power_output(19.0, rows=(1, 0, 1, 1, 1, 0))),
    ("wake", wake_output(249.75), wake_output(249.75, outs=(0, 0, 1, 0, 1, 0))),
    ("decision", decision_output(0, 5.0), decision_output(0, 5.0, levels=(1.2, 0.0, 0.1, 0.0))),
    ("wake", wake_output(249.75), wake_output(249.75, outs=(1, 0, 1, 0, 1))),
])
def test_a_changed_or_missing_decision_is_outside(bench, before, after):
    assert within(settings.compare(bench, before, after), "decisions") is False
    assert within(settings.compare(bench, before, before), "decisions") is True


def test_decision_side_follows_the_supply():
    low = decision_output(0, 5.0, levels=(0.58, 0.0, 1.14, 0.0))
    high = decision_output(0, 5.0, levels=(0.56, 0.0, 1.14, 0.0))
    assert within(settings.compare("decision", low, high, vdd=1.14), "decisions") is False


# missing and garbled outputs

def test_missing_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="residual_mv"):
        settings.compare("offset", offset_output(-0.4), "offset_search_failed -100 -2\n")


def test_missing_decisions_fail():
    with pytest.raises(settings.SettingsError, match="power_row"):
        settings.compare("power", power_output(19.0), "i_pd_ua = 0.0025\ni_avg_ua = 19.0\n")


def test_garbled_decision_row_fails():
    garbled = decision_output(0, 5.0).replace("row 2 out 0.0 V", "row 2 out high V")
    with pytest.raises(settings.SettingsError, match="garbled"):
        settings.compare("decision", decision_output(0, 5.0), garbled)


def test_garbled_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        settings.compare("offset", offset_output(-0.4), "residual_mv = -0.4x\n")


# worst pick

def test_worst_takes_the_largest_share_in_both_orders():
    small = {"figure": "residual_mv", "difference": 0.03, "bound": 0.05}
    large = {"figure": "t_decide_ns", "difference": -0.09, "bound": 0.1}
    outside = {"figure": "errors", "difference": 1, "bound": 0.0}
    assert settings.worst([small, large]) is large
    assert settings.worst([large, small]) is large
    assert settings.worst([small, outside, large]) is outside
    assert settings.worst([outside, small]) is outside
    with pytest.raises(settings.SettingsError):
        settings.worst([])


# the substitutions still fit the committed decks

def test_substitution_needs_exactly_one_copy():
    with pytest.raises(settings.SettingsError, match="0 copies"):
        settings.substitute("tran 0.1n 440n\n", [("reltol", "x")])
    with pytest.raises(settings.SettingsError, match="2 copies"):
        settings.substitute("a\na\n", [("a", "b")])


@pytest.mark.parametrize("case", [case for case in settings.cases() if case.seed in (None, 1)], ids=lambda case: case.tag)
def test_every_case_turns_back_into_its_reference(case):
    reference, committed = settings.decks(case, extracted=False)
    assert reference != committed
    for old, new in settings.REFERENCE[case.bench]:
        assert old in committed and new in reference and old not in reference
    for old, new in settings.COMPARED.get(case.bench, []):
        assert new in committed and new in reference


def test_table_counts_the_rows_outside_and_names_the_largest():
    rows = [{"bench": "offset", "corner": "tt", "point": "vcol 0.35", "seconds": [45.0, 19.0], **row}
            for row in settings.compare("offset", offset_output(-0.4), offset_output(-0.46))]
    rows += [{"bench": "power", "corner": "tt", "point": "", "seconds": [23.0, 11.0], **row}
             for row in settings.compare("power", power_output(17.43), power_output(17.44))]
    text = settings.study_table(rows)
    assert "| offset | tt | vcol 0.35 | residual_mv | -0.4 | -0.46 | -0.06 | 0.05 | no | 45 | 19 |" in text
    assert "1 of 4 comparisons outside their bounds" in text
    assert "residual_mv of offset at tt vcol 0.35" in text
