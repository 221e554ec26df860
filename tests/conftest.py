# ----------------------------------------------------------------------------
# conftest.py  Shared fixtures of the unit tests
# ----------------------------------------------------------------------------

import os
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


def fake_ngspice(tmp_path, monkeypatch, script):
    """A shell script named ngspice, first on the path."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def printed(text):
    """Figures of a post script's output, one 'name = value' a line."""
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def metal_probe(kit, layout, cell):
    """The net id under a point (um) on a metal of cell, from its metals and the cuts between them alone."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    conductors = {name: l2n.make_layer(kit.layer(layout, name), name) for name in kit.metal_stack()}
    for region in conductors.values():
        l2n.connect(region)
    for (lower, upper), (cut_name, *_) in kit.rules["cuts"].items():
        cut = l2n.make_layer(kit.layer(layout, cut_name), cut_name)
        l2n.connect(conductors[lower], cut)
        l2n.connect(cut, conductors[upper])
    l2n.extract_netlist()

    def probe(layer, point):
        net = l2n.probe_net(conductors[kit.resolve(layer)], db.DPoint(point.x, point.y))
        return None if net is None else net.cluster_id
    return probe
