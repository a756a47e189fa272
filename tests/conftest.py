import pytest

from ugdc.cells import all_cells


@pytest.fixture(scope="session")
def cells():
    return all_cells()


def pytest_generate_tests(metafunc):
    if "cell" in metafunc.fixturenames:
        metafunc.parametrize("cell", all_cells())
