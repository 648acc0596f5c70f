import numpy as np
import pytest

from azocol.hitbuf import snm

CASES = snm.Path(__file__).parent / "cases"
VDD = 1.2
INPUTS = np.linspace(0.0, VDD, 1201)


def steep(switching: float, gain: float = 2000.0) -> snm.Curve:
    """An inverter that switches within a few mV at the given input."""
    return snm.curve(INPUTS, VDD / (1.0 + np.exp(np.clip(gain * (INPUTS - switching), -50, 50))))


def gentle(switching: float) -> snm.Curve:
    return snm.curve(INPUTS, VDD / (1.0 + np.exp(80.0 * (INPUTS - switching))))


# lobes against hand figures

def test_steep_inverters_against_hand_figures():
    # q low needs q under 0.5 V and qb over 0.7 V, a square of 0.5 V; q high needs q over 0.5 V and
    # qb under 0.7 V, a square of 0.7 V. The switching takes a few mV and the offsets are 3 mV apart,
    # which the 10 mV allowed covers.
    low, high = snm.lobes(steep(0.5), steep(0.7))
    assert low == pytest.approx(0.5, abs=0.01)
    assert high == pytest.approx(0.7, abs=0.01)


@pytest.mark.parametrize("switching", [(0.5, 0.7), (0.7, 0.5)])
def test_smaller_lobe_is_picked_in_both_orders(switching):
    forward, backward = steep(switching[0]), steep(switching[1])
    assert snm.snm(forward, backward) == pytest.approx(0.5, abs=0.01)
    assert snm.snm(forward, backward, "square") == pytest.approx(0.5, abs=0.01)


def test_lobes_swap_with_the_curves():
    one = snm.lobes(gentle(0.55), gentle(0.65))
    other = snm.lobes(gentle(0.65), gentle(0.55))
    assert one[0] < one[1]
    assert other == pytest.approx((one[1], one[0]), abs=1e-4)


@pytest.mark.parametrize("switching", [(0.6, 0.6), (0.5, 0.65), (0.35, 0.8)])
def test_square_search_agrees_with_rotated_axes(switching):
    forward, backward = gentle(switching[0]), gentle(switching[1])
    for rotated, square in zip(snm.lobes(forward, backward), snm.lobes(forward, backward, "square")):
        assert square == pytest.approx(rotated, abs=0.001)


def test_cell_that_lost_one_state_has_no_margin():
    # the backward half never lets q rise above 0.1 V, as in a cell being written
    forward = gentle(0.6)
    backward = snm.curve(INPUTS, np.minimum(gentle(0.6).outputs, 0.1))
    assert snm.lobes(forward, backward) == (0.0, 0.0)
    assert snm.lobes(backward, forward) == (0.0, 0.0)
    assert snm.snm(forward, backward, "square") == 0.0


# inputs that must fail

def test_too_few_points_fail():
    snm.curve(INPUTS[:snm.MINIMUM_POINTS], INPUTS[:snm.MINIMUM_POINTS][::-1])
    with pytest.raises(snm.SnmError, match="at least"):
        snm.curve(INPUTS[:snm.MINIMUM_POINTS - 1], INPUTS[:snm.MINIMUM_POINTS - 1][::-1])


def test_output_rising_just_past_the_tolerance_fails():
    outputs = gentle(0.6).outputs.copy()
    outputs[300] = outputs[299] + 0.9 * snm.MONOTONIC_TOLERANCE
    snm.curve(INPUTS, outputs)
    outputs[300] = outputs[299] + 1.1 * snm.MONOTONIC_TOLERANCE
    with pytest.raises(snm.SnmError, match="rises"):
        snm.curve(INPUTS, outputs)


@pytest.mark.parametrize("inputs,outputs,message", [
    (INPUTS[::-1], INPUTS, "does not rise"),
    (INPUTS, np.full(INPUTS.shape, np.nan), "not finite"),
    (INPUTS, INPUTS[:-1], "shape"),
])
def test_garbled_curves_fail(inputs, outputs, message):
    with pytest.raises(snm.SnmError, match=message):
        snm.curve(inputs, outputs)


def sweep_file(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_sweep_file_is_read(tmp_path):
    rows = "".join(f" {x:.4e} {x:.4e} {x:.4e} {VDD - x:.4e}\n" for x in INPUTS[::20])
    curve = snm.read_sweep(sweep_file(tmp_path, "sweep.txt", rows), "sweep")
    assert curve(0.3) == pytest.approx(0.9)


@pytest.mark.parametrize("case,message", [("hold_sweep_garbled.txt", "not a row of numbers"),
                                          ("hold_sweep_short_row.txt", "3 columns"),
                                          ("hold_sweep_empty.txt", "empty")])
def test_garbled_sweep_files_fail(case, message):
    with pytest.raises(snm.SnmError, match=message):
        snm.read_sweep(CASES / case, "sweep")


def test_missing_sweep_fails(tmp_path, capsys):
    with pytest.raises(snm.SnmError, match="missing"):
        snm.read_sweep(tmp_path / "hold_forward.txt", "forward")
    assert snm.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_prints_the_smaller_lobe(tmp_path, monkeypatch, capsys):
    def rows(curve):
        return "".join(f" 0 {x:.6e} 0 {y:.6e}\n" for x, y in zip(curve.inputs, curve.outputs))

    sweep_file(tmp_path, "hold_forward.txt", rows(gentle(0.55)))
    sweep_file(tmp_path, "hold_backward.txt", rows(gentle(0.65)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main(["--square"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    low, high = snm.lobes(gentle(0.55), gentle(0.65))
    assert float(printed["snm_mv"]) == pytest.approx(min(low, high) * 1e3, abs=0.01)
    assert float(printed["snm_q_low_mv"]) < float(printed["snm_q_high_mv"])
    assert float(printed["snm_square_mv"]) == pytest.approx(float(printed["snm_mv"]), abs=1.0)
