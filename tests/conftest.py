from pathlib import Path

import pytest

from birsa import design
from birsa.layout import cells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def devices():
    return design.load(ROOT / "design" / "sa_cross.toml")


@pytest.fixture(scope="session")
def layouts(devices):
    return {name: cells.build(name, devices).top_level()[0] for name in cells.LATCHES}
