import pytest

from azocol import ngspice


def test_deck_with_an_unknown_device_fails(tmp_path):
    deck = "* unknown device\nx1 a 0 no_such_subcircuit\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path / "bad", "bad")


def test_good_deck_runs_in_its_own_folder(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    output = ngspice.run(deck, tmp_path / "good", "good")
    assert "v(b) = 7.5" in output
    assert (tmp_path / "good" / ".spiceinit").read_text() == "set num_threads=1\n"


def test_printed_values_are_read():
    assert ngspice.printed("a0 = -3.81\nnoise\nsupply = 9.94e+00\n", ["a0", "supply"]) == {"a0": -3.81, "supply": 9.94}


@pytest.mark.parametrize("output", ["a0 = -3.81\n", "a0 = -3.81\nsupply = nine\n", ""])
def test_missing_or_garbled_print_fails(output):
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed(output, ["a0", "supply"])


def test_a_printed_figure_named_errors_is_not_an_error(tmp_path):
    deck = "* figure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet errors = 0\nprint errors\n.endc\n.end\n"
    assert "errors = 0" in ngspice.run(deck, tmp_path / "figure", "figure")


@pytest.mark.parametrize("line", ["Error: measure  strobe  when(WHEN) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small; time = 3e-07"])
def test_error_lines_still_fail(tmp_path, line):
    deck = f"* message\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"{line}\"\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path / "message", "message")
