import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from adlgen import kit as kit_module  # noqa: E402
from adlgen import template  # noqa: E402


@pytest.fixture(scope="session")
def kit():
    return kit_module.load()


@pytest.fixture
def defaults():
    return dict(template.DEFAULTS)


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout
