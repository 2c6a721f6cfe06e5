import re
from pathlib import Path

import klayout.db as kdb
import pytest

from blocks import common, fgcell
from calm import route
from conftest import instances


@pytest.fixture(scope="module")
def netlist(tmp_path_factory, request):
    folder = tmp_path_factory.mktemp("build")
    common.BUILD, saved = folder, common.BUILD
    request.addfinalizer(lambda: setattr(common, "BUILD", saved))
    return common.write_netlist(fgcell.schematic(), "blocks/fgcell.py").read_text()


@pytest.fixture(scope="module")
def drawn():
    return fgcell.layout()



def test_netlist_follows_the_device_table(netlist):
    found = instances(netlist)
    assert set(found) == set(fgcell.DEVICES)
    for name, row in fgcell.DEVICES.items():
        nets, model, values = found[name]
        terminals = ("p", "n") if row["kind"] == "cmim" else ("d", "g", "s", "b")
        assert nets == [row[t] for t in terminals]
        assert values["w"] == f"{row['w']:g}u" and values["l"] == f"{row['l']:g}u"
    assert found["mfg"][1] == "sg13_hv_pmos" and found["mi2"][1] == "sg13_hv_nmos" and found["ccg"][1] == "cap_cmim"


def test_floating_gate_has_no_tie(netlist):
    assert ".SUBCKT fgcell" in netlist
    assert re.search(r"^\+ vss vx vd vtun vcg vs fg vb1 vb2\s*$", netlist, re.M)
    touching = [(name, nets) for name, (nets, _, _) in instances(netlist).items() if "fg" in nets]
    assert sorted(name for name, _ in touching) == ["ccg", "mfg", "mtun"]
    assert not re.search(r"^[rRvV]", netlist, re.M)


def test_every_port_labelled_on_metal(drawn):
    layout, top = drawn
    labels = set()
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        index = route.layer_index(layout, metal, "text")
        labels |= {shape.text.string for shape in top.shapes(index).each()}
    assert labels >= set(fgcell.PORTS)


def test_wells_and_rings(drawn):
    layout, top = drawn
    well = kdb.Region(top.begin_shapes_rec(route.layer_index(layout, "NWell"))).merged()
    # one well at VX for mi1, mfg and m1, one at VTUN for mtun
    assert well.count() == 2
    assert top.bbox().width() < 40000 and top.bbox().height() < 40000


def test_no_device_of_the_cell_sees_the_supply():
    # mfg, m1 and mi1 sit in the VX well with mi1's source at VX, so run mode reads do not follow VDD
    assert "vdd" not in fgcell.PORTS
    assert all("vdd" not in row.values() for row in fgcell.DEVICES.values())
    for name in ("mfg", "m1", "mi1"):
        assert fgcell.DEVICES[name]["b"] == "vx"
    assert fgcell.DEVICES["mi1"]["s"] == "vx"
