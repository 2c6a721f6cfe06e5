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


from calm import tech
from calm.primitives import ccpair, dummies, mirror


def test_common_centroid_pair(cell):
    nets = (("tail", "oa", "inp"), ("tail", "om", "inn"))
    placed = ccpair.pair(cell, ("ma", "mb"), "nmosHV", 4.0, 1.0, 2, nets, "vss", 0, 0)
    assert len(placed) == 6
    assert [dummies.is_dummy(finger) for finger in placed] == [True, False, False, False, False, True]
    assert abs(ccpair.centroid(placed, "ma") - ccpair.centroid(placed, "mb")) <= tech.grid_nm()
    widths = [box.height() for finger in placed for _, box in finger.device.shapes("channel")]
    assert widths == [2000] * 6


def test_pair_of_four_fingers_a_side(cell):
    nets = (("s", "d1", "g1"), ("s", "d2", "g2"))
    placed = ccpair.pair(cell, ("ma", "mb"), "pmosHV", 8.0, 1.0, 4, nets, "vdd", 0, 0)
    assert len(placed) == 10
    assert abs(ccpair.centroid(placed, "ma") - ccpair.centroid(placed, "mb")) <= tech.grid_nm()


def test_pair_needs_even_fingers():
    with pytest.raises(ValueError):
        ccpair.pattern(3)


@pytest.mark.parametrize("counts, expected", [((2, 6), 3.0), ((1, 4), 4.0), ((4, 4), 1.0)])
def test_mirror_ratio_from_drawn_fingers(cell, counts, expected):
    nets = (("vdd", "ref", "ref"), ("vdd", "out", "ref"))
    placed = mirror.mirror(cell, ("mr", "mo"), "pmosHV", 1.0, 1.0, counts, nets, "vdd", 0, 0)
    assert len(placed) == sum(counts) + 2
    assert dummies.is_dummy(placed[0]) and dummies.is_dummy(placed[-1])
    assert mirror.ratio(placed, ("mr", "mo")) == pytest.approx(expected)
    assert mirror.ratio(placed, ("mo", "mr")) == pytest.approx(1 / expected)
    assert abs(ccpair.centroid(placed, "mr") - ccpair.centroid(placed, "mo")) <= tech.grid_nm()


@pytest.mark.parametrize("counts", [(1, 3), (3, 3), (0, 2)])
def test_mirror_that_cannot_be_symmetric_fails(counts):
    with pytest.raises(ValueError):
        mirror.pattern(*counts)


def test_dummy_is_shorted(cell):
    finger = dummies.dummy(cell, "dm", "pmosHV", 1.0, 1.0, "vdd", 0, 0)
    assert set(finger.nets.values()) == {"vdd"}
    assert dummies.is_dummy(finger)
