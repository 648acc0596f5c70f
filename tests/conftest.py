import pytest

from azocol import kit, lut


@pytest.fixture(scope="session")
def corners():
    return {corner.name: corner for corner in kit.load_corners()}


@pytest.fixture(scope="session")
def tables_built(corners):
    missing = [lut.table_path(device, corner) for corner in corners.values() for device in kit.DEVICES
               if not lut.table_path(device, corner).is_file()]
    if missing:
        pytest.fail(f"tables missing, run make lut first: {missing[0]}")
    return True


def printed(output: str, names) -> dict:
    """Values of ngspice print lines 'name = value' for the given names; a missing one fails."""
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition("=")
        if value and name.strip() in names:
            values[name.strip()] = float(value)
    missing = set(names) - set(values)
    if missing:
        pytest.fail(f"ngspice printed no {sorted(missing)}")
    return values
