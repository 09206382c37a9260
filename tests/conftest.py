# Shared test fixtures

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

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
