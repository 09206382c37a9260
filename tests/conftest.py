# Shared test fixtures

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import built  # noqa: E402
from bierail import config  # noqa: E402
from bierail.sizing import divider as divider_sizing  # noqa: E402


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def spec():
    return config.specification(ROOT / "signoff/canrx.limits.toml")


@pytest.fixture(scope="session")
def design():
    # the committed record gives the divider its tap load, the input stage's gate capacitance
    return dict(config.design(ROOT / "design/canrx.toml"), record=str(ROOT / "design/canrx.sizing.json"))


@pytest.fixture(scope="session")
def record():
    return json.loads((ROOT / "design/canrx.sizing.json").read_text())


@pytest.fixture(scope="session")
def divider(record):
    return divider_sizing.divider_from_record(record)


# Built files that make writes and the tests only read. Each pytest worker runs the session fixtures again, so
# none of them may build into build/: a missing or stale file fails and names the make target.
@pytest.fixture(scope="session")
def gmid_tables():
    return built.gmid_tables(ROOT)


@pytest.fixture(scope="session")
def extraction():
    """The netlist of a cell from make extract, by the cell's name."""
    return lambda cell: built.extracted_netlist(ROOT, cell)


# Modules whose module-scoped fixture draws layouts or runs ngspice. Each goes to one pytest worker as a whole
# (make runs pytest with --dist loadgroup), so that the fixture runs once, not once a worker.
SHARED_SETUP = ("test_bias_layout", "test_guard_rings", "test_input_stage_layout", "test_junctions", "test_layout",
                "test_tables_check", "test_verify")


def pytest_collection_modifyitems(config, items):
    for item in items:
        name = item.path.stem
        if name in SHARED_SETUP:
            item.add_marker(pytest.mark.xdist_group(name))
