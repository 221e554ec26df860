# ----------------------------------------------------------------------------
# conftest.py  Shared fixtures of the unit tests
# ----------------------------------------------------------------------------

import pathlib

import klayout.db as db
import pytest

from goplin import kits

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture
def sky130():
    return kits.load("sky130")


@pytest.fixture
def sg13g2():
    return kits.load("sg13g2")


@pytest.fixture
def layout():
    fresh = db.Layout()
    fresh.dbu = 0.001
    return fresh


@pytest.fixture
def root():
    return ROOT


def printed(text):
    """Figures of a post script's output, one 'name = value' a line."""
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values
