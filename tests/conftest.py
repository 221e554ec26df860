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
