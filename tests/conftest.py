import re

import klayout.db as kdb
import pytest

from calm import route


@pytest.fixture
def cell():
    layout = kdb.Layout()
    layout.dbu = 0.001
    # the layout must outlive the test, or KLayout frees the cell
    yield layout.create_cell("test")
    del layout


def region(cell, name, purpose="drawing"):
    index = route.layer_index(cell.layout(), name, purpose)
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def instances(text):
    """{instance: (nets, model, parameters)} from a netlist that Hdl21 wrote."""
    found = {}
    for block in re.findall(r"^x(\w+)\n\+ ([^\n]*)\n\+ (\w+)\n(?:\+ ([^\n]*))?", text, re.M):
        name, nets, model, params = block
        values = dict(re.findall(r"(\w+)='([^']*)'", params))
        found[name] = (nets.split(), model, values)
    return found


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


def labels_on_metal(top):
    """{text: [metal]} for each label of the top cell that sits on a shape of its own metal."""
    layout = top.layout()
    found = {}
    for metal in METALS:
        shapes = kdb.Region(top.begin_shapes_rec(route.layer_index(layout, metal))).merged()
        for text in top.shapes(route.layer_index(layout, metal, "text")).each():
            point = text.text.trans.disp
            if shapes.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count():
                found.setdefault(text.text.string, []).append(metal)
    return found
