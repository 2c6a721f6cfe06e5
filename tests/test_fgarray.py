import klayout.db as kdb
import pytest

from blocks import common, fgarray
from calm import pcells, route, tech
from calm.checks import floating
from conftest import instances, labels_on_metal, region

FG_TERMINALS = ["mfg.g", "mtun.g", "ccg.p"]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, request):
    folder = tmp_path_factory.mktemp("build")
    common.BUILD, saved = folder, common.BUILD
    request.addfinalizer(lambda: setattr(common, "BUILD", saved))
    return {module.name: common.write_netlist(module, "blocks/fgarray.py").read_text()
            for module in (fgarray.select_schematic(), fgarray.schematic())}


@pytest.fixture(scope="module")
def returned():
    layout, top = common.new_layout(fgarray.NAME)
    boxes = fgarray.draw(top)
    yield top, boxes
    del layout


def test_select_netlist_follows_the_device_table(netlists):
    found = instances(netlists["fgsel"])
    assert set(found) == set(fgarray.SELECT)
    for name, row in fgarray.SELECT.items():
        nets, model, values = found[name]
        assert nets == [row[terminal] for terminal in ("d", "g", "s", "b")]
        assert model == pcells.MOS[row["kind"]]
        assert values["w"] == f"{row['w']:g}u" and values["l"] == f"{row['l']:g}u"
    # the switches of each line and the selects that close them
    gates = {name: (row["g"], {row["d"], row["s"]}) for name, row in fgarray.SELECT.items()}
    assert {gate for gate, ends in gates.values() if ends == {"vcgc", "vcg"}} == {"sel", "selb"}
    assert {gate for gate, ends in gates.values() if ends == {"vsc", "vs"}} == {"sel", "selb"}
    assert {gate for gate, ends in gates.values() if ends == {"vdc", "d"}} == {"hold", "holdb"}
    assert {gate for gate, ends in gates.values() if ends in ({"vh", "d"}, {"vh", "vs"})} == {"holdb"}


def test_array_netlist_holds_a_cell_and_a_select_at_every_place(netlists):
    text = netlists["fgarray"]
    names = {f"{prefix}_{fgarray.cell_name(*cell)}" for prefix in ("cell", "sel") for cell in fgarray.CELLS}
    assert {name for name in names if f"\nx{name}\n" in text} == names
    assert "\n+ vdd vss prog r1 c2 vcg_r1c2 vs_r1c2 d_r1c2 vcgc2 vsc2 vdc2 vh \n+ fgsel\n" in text


def test_only_the_cell_touches_its_floating_gate(netlists):
    nets = {net for found, _, _ in instances(netlists["fgsel"]).values() for net in found}
    assert not any(net.startswith("fg") for net in nets | set(fgarray.SELECT_PORTS))
    for cell in fgarray.CELLS:
        name = fgarray.cell_name(*cell)
        declared = [f"cell_{name}.{terminal}" for terminal in FG_TERMINALS]
        assert floating.check_netlist(netlists["fgarray"], fgarray.NAME, f"fg_{name}", declared) == []


def test_floating_gates_in_the_layout(returned):
    top, _ = returned
    for cell in fgarray.CELLS:
        name = fgarray.cell_name(*cell)
        declared = [f"cell_{name}.{terminal}" for terminal in FG_TERMINALS]
        assert floating.check_gds(top.layout(), fgarray.NAME, f"fg_{name}", declared) == []


def test_no_array_wire_crosses_a_floating_gate(returned):
    # The array's own wiring is drawn in the top cell; none of it may lie over or under FG metal.
    top, boxes = returned
    layout = top.layout()
    conductors = {name: region(top, name) for name in {"GatPoly", "MIM", *tech.METALS, *floating.CUTS}}
    wiring = kdb.Region()
    for metal in tech.METALS:
        wiring += kdb.Region(top.shapes(route.layer_index(layout, metal)))
    for cell in fgarray.CELLS:
        track = boxes[f"fg_{fgarray.cell_name(*cell)}"]
        net = floating.trace(conductors, "Metal3", conductors["Metal3"].interacting(kdb.Region(track)))
        gate = kdb.Region()
        for metal in tech.METALS:
            gate += net[metal]
        assert (wiring & gate).is_empty()


def test_every_port_labelled_on_metal(returned):
    top, _ = returned
    found = labels_on_metal(top)
    for port in fgarray.PORTS:
        assert fgarray.port_metal(port) in found.get(port, []), port


def test_instances_are_named(returned):
    top, _ = returned
    names = {instance.property(pcells.NAME_PROPERTY) for instance in top.each_inst()} - {None}
    assert names == {f"{prefix}_{fgarray.cell_name(*cell)}" for prefix in ("cell", "sel") for cell in fgarray.CELLS}


def test_draw_returns_a_box_on_metal_for_every_port(returned):
    top, boxes = returned
    layout = top.layout()
    assert set(boxes) == set(fgarray.PORTS)
    bottom = top.bbox().bottom
    for port, box in boxes.items():
        metal = kdb.Region(top.begin_shapes_rec(route.layer_index(layout, fgarray.port_metal(port)))).merged()
        assert (kdb.Region(box) - metal).is_empty(), port
        if port in fgarray.SHARED:
            assert box.bottom == bottom, port


def test_array_size(returned):
    top, _ = returned
    box = top.bbox()
    assert box.width() < 500_000 and box.height() < 80_000
    layout, select = fgarray.select_layout()
    assert select.bbox().width() < 80_000 and select.bbox().height() < 25_000
