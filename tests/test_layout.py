import klayout.db as db
import pytest
from types import SimpleNamespace

from aglay import layout


def assembly(table, shape):
    placement = SimpleNamespace(width=1.44, slots=[], columns=[])
    return layout.Assembly(SimpleNamespace(name="probe", devices=[]), placement, {}, shape, table, ["VDD", "VSS"])


def metal(built):
    return db.Region(built.top.shapes(built.index["Metal1"])).merged()


def test_small_metal_grows_to_minimum_area(table, shape):
    built = assembly(table, shape)
    built.box("Metal1", (600, 1500, 860, 1760))
    built.grow_small_metal()
    pieces = list(metal(built).each())
    assert len(pieces) == 1 and pieces[0].area() >= table["M1.d"] * 1e6


def test_small_metal_without_room_is_an_error(table, shape):
    built = assembly(table, shape)
    built.box("Metal1", (600, 1500, 860, 1760))
    built.box("Metal1", (600, 1940, 860, 2600))
    built.box("Metal1", (600, 600, 860, 1320))
    with pytest.raises(layout.LayoutError, match="no room to grow"):
        built.grow_small_metal()
