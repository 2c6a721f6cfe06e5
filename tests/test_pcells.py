import pytest

from calm import pcells, route, tech
from conftest import region


@pytest.mark.parametrize("kind", ["pmosHV", "nmosHV"])
def test_mos_terminals_and_size(cell, kind):
    device = pcells.mos(cell, "m", kind, w=1.0, l=2.0, x=1000, y=2000)
    assert [len(device.shapes(t)) for t in ("s", "d", "g")] == [1, 1, 1]
    activ = region(cell, "Activ").bbox()
    assert activ.height() == 1000 and activ.bottom == 2000 and activ.left == 1000
    gates = device.shapes("gate_poly")
    assert len(gates) == 1 and gates[0][1].width() == 2000
    # source left of the gate, drain right of it, gate pad above Activ
    assert device.box("s").right < gates[0][1].left < gates[0][1].right < device.box("d").left
    assert device.box("g").bottom > activ.top


def test_mos_fingers(cell):
    device = pcells.mos(cell, "m", "pmosHV", w=4.0, l=1.0, ng=2)
    assert len(device.shapes("s")) == 2 and len(device.shapes("d")) == 1
    assert len(device.shapes("gate_poly")) == 2
    # one poly piece joins both fingers and the gate head
    assert region(cell, "GatPoly").count() == 1


def test_mos_unknown_kind_fails(cell):
    with pytest.raises(ValueError):
        pcells.mos(cell, "m", "nokit_nmos", w=1.0, l=1.0)
    with pytest.raises(KeyError, match="no terminal"):
        pcells.mos(cell, "m", "nmosHV", w=1.0, l=1.0).box("b")


def test_cmim_plates(cell):
    device = pcells.cmim(cell, "c", 10.0, 10.0)
    assert device.box("mim").width() == 10000 and device.box("mim").height() == 10000
    assert device.box("bottom").contains(device.box("mim").p1)
    assert device.shapes("top")[0][0] == "TopMetal1" and device.shapes("bottom")[0][0] == "Metal5"


@pytest.mark.parametrize("kind", ["ptap1", "ntap1"])
def test_taps(cell, kind):
    device = pcells.tap(cell, "t", kind, 1.0, 3.0)
    assert region(cell, "Activ").bbox().width() == 1000
    assert device.box("t").height() > 2000


def test_via_stack_pads(cell):
    pads = route.via_stack(cell, 0, 0, "Metal1", "Metal3")
    assert set(pads) == {"Metal1", "Metal2", "Metal3"}
    assert pads["Metal1"].area() >= tech.rule("M1_d") * 1e6
    assert pads["Metal2"].area() >= tech.rule("Mn_d") * 1e6
    assert region(cell, "Via2").count() == 1
    with pytest.raises(ValueError):
        route.via_stack(cell, 0, 0, "Metal3", "Metal1")


def test_wire_must_be_straight(cell):
    with pytest.raises(ValueError):
        route.wire(cell, "Metal2", (0, 0), (100, 100), 200)
    shape = route.wire(cell, "Metal2", (0, 0), (0, 1000), 200)
    assert shape.height() == 1200 and shape.width() == 200


def test_label_on_text_purpose(cell):
    route.label(cell, "Metal3", "vcg", 10, 20)
    index = route.layer_index(cell.layout(), "Metal3", "text")
    texts = [shape.text.string for shape in cell.shapes(index).each()]
    assert texts == ["vcg"]
