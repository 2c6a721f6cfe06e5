import klayout.db as kdb
import pytest

from calm.primitives import guard, mimcap
from conftest import region


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_guard_ring_is_closed(cell, kind):
    inner = kdb.Box(0, 0, 8000, 5000)
    ring = guard.ring(cell, "r", kind, inner)
    activ = region(cell, "Activ")
    assert activ.count() == 1 and activ[0].holes() == 1
    assert activ.bbox() == inner.enlarged(guard.ACTIV_WIDTH, guard.ACTIV_WIDTH)
    metal = region(cell, "Metal1")
    assert metal.count() == 1 and metal[0].holes() == 1
    assert len(ring.shapes("t")) == 4
    assert region(cell, "Cont").count() > 20


def test_ptap_ring_has_implant_and_no_well(cell):
    guard.ring(cell, "r", "ptap", kdb.Box(0, 0, 4000, 4000))
    assert region(cell, "pSD").covering(region(cell, "Activ")).count() == 1
    assert region(cell, "NWell").is_empty()


def test_ntap_ring_sits_in_its_well(cell):
    guard.ring(cell, "r", "ntap", kdb.Box(0, 0, 4000, 4000))
    assert region(cell, "pSD").is_empty()
    well = region(cell, "NWell")
    assert (region(cell, "Activ") - well).is_empty()


def test_unknown_ring_fails(cell):
    with pytest.raises(ValueError):
        guard.ring(cell, "r", "nokit", kdb.Box(0, 0, 1000, 1000))


def test_control_gate_cap(cell):
    cap = mimcap.control_gate_cap(cell, "ccg", 10.0, 10.0, 5000, 5000)
    mim = cap.box("mim")
    assert (mim.width(), mim.height()) == (10000, 10000)
    # bottom plate under the whole top plate, so it shields the floating plate
    assert cap.box("bottom").contains(mim.p1) and cap.box("bottom").contains(mim.p2)
    assert cap.floating == ["top", "plate"]
    # plate and shield are reached on Metal4 and lie outside the capacitor
    for terminal in ("plate", "shield"):
        assert cap.shapes(terminal)[0][0] == "Metal4"
        assert not cap.box(terminal).overlaps(cap.box("bottom"))
    assert region(cell, "TopMetal1").count() == 1
