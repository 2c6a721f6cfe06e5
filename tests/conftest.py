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
