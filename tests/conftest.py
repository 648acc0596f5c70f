import pytest

from azocol import kit, lut


@pytest.fixture(scope="session")
def corners():
    return {corner.name: corner for corner in kit.design_corners()}


@pytest.fixture(scope="session")
def tables_built(corners):
    missing = [lut.table_path(device, corner) for corner in corners.values() for device in kit.DEVICES
               if not lut.table_path(device, corner).is_file()]
    if missing:
        pytest.fail(f"tables missing, run make lut first: {missing[0]}")
    return True
