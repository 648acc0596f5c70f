import pytest

from azocol import cost, kit

CELL = (kit.ROOT / "tests" / "cases" / "cost_cell.spice").read_text()


def test_count_stays_inside_its_own_subckt():
    assert cost.count(CELL, "inv") == {"devices": 2, "capacitors": 3}
    assert cost.count(CELL, "other") == {"devices": 1, "capacitors": 0}


def test_count_refuses_a_missing_or_open_subckt():
    with pytest.raises(cost.CostError, match="found 0"):
        cost.count(CELL, "nand")
    with pytest.raises(cost.CostError, match="no .ends"):
        cost.count(CELL.split(".ends")[0], "inv")


def test_seconds_reads_the_transient_time():
    assert cost.seconds("Total analysis time (seconds) = 3.1\nTransient analysis time = 2.06576\n") == 2.06576


@pytest.mark.parametrize("output", ["Total analysis time (seconds) = 3.1\n", "Transient analysis time = fast\n",
                                    "Transient analysis time = 1\nTransient analysis time = 2\n"])
def test_seconds_refuses_a_missing_garbled_or_doubled_time(output):
    with pytest.raises(cost.CostError):
        cost.seconds(output)
