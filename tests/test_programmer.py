import io

import hdl21 as h
import klayout.db as kdb
import pytest

from blocks import programmer
from calm import route, tech
from calm.primitives import ccpair, mirror


@pytest.fixture(scope="module")
def netlist():
    text = io.StringIO()
    h.netlist(programmer.schematic(), text, fmt="spice")
    return text.getvalue()


@pytest.fixture(scope="module")
def drawn():
    return programmer.layout()


def test_netlist_has_every_device_of_the_table(netlist):
    for name, row in programmer.DEVICES.items():
        assert f"\nx{name}\n" in netlist
    assert netlist.count("sg13_hv_") == len(programmer.DEVICES)


def test_mirror_ratio_and_full_current_budget():
    reference, output = (programmer.DEVICES[name] for name in programmer.MIRROR)
    assert output["w"] / reference["w"] == 3.0
    assert (reference["l"], reference["kind"]) == (output["l"], output["kind"])


def test_drawn_mirror_and_pair():
    layout, top = kdb.Layout(), None
    layout.dbu = 0.001
    top = layout.create_cell("t")
    place = programmer.placers()
    mirrored = place["mirror"](top, 0, 0)
    assert mirror.ratio(mirrored, programmer.MIRROR) == pytest.approx(3.0)
    paired = place["pair"](top, 0, 20000)
    assert abs(ccpair.centroid(paired, "mina") - ccpair.centroid(paired, "minb")) <= tech.grid_nm()


def test_every_port_labelled(drawn):
    layout, top = drawn
    index = route.layer_index(layout, "Metal3", "text")
    labels = {shape.text.string for shape in top.shapes(index).each()}
    assert labels >= set(programmer.PORTS)


def test_start_cannot_bypass_the_steering_pair():
    # START acts only on the OTA's VCG input, so the current into VS stays that of msink times k
    gates = {row["g"] for row in programmer.DEVICES.values() if row["d"] in ("oo", "vs")}
    assert "start" not in gates and "startb" not in gates


def test_run_bias_sits_in_the_vx_domain():
    # the VB1 diode, its pull-up and the stage that switches them have their sources and wells at VX
    for name in ("mb1diode", "mb1off", "mprogxp"):
        row = programmer.DEVICES[name]
        assert (row["s"], row["b"]) == ("vx", "vx")
    switches = {name for name, row in programmer.DEVICES.items() if row["g"] == "progbx" and row["d"] != "vss"}
    assert switches == {"mb1on", "mb1off"}
    # nothing of the run bias is driven from a VDD-side gate
    assert not {programmer.DEVICES[name]["g"] for name in ("mb1on", "mb1off")} & {"prog", "start", "startb"}


def test_bias_gates_are_never_switched():
    # the mirrors of IREF keep their gates biased, so PROG does not share charge with the cell's bias
    for name in ("mtail", "msink", "mboost", "mprogxsink", "mdecap"):
        assert programmer.DEVICES[name]["g"] == "tailg"
    assert programmer.DEVICES["mb1sink"]["g"] == "iref"
    bias = programmer.DEVICES["mbias"]
    assert {bias["d"], bias["s"]} == {"iref", "tailg"} and bias["g"] == "vdd"
    assert not [name for name, row in programmer.DEVICES.items() if "tailg" in (row["d"], row["s"]) and name != "mbias"]
