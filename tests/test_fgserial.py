import re

import klayout.db as kdb
import pytest

from blocks import common, fgarray, fgserial, programmer
from calm import pcells, route, tech
from calm.checks import guard
from conftest import instances, labels_on_metal

MODELS = {"nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, request):
    folder = tmp_path_factory.mktemp("build")
    common.BUILD, saved = folder, common.BUILD
    request.addfinalizer(lambda: setattr(common, "BUILD", saved))
    return {module.name: common.write_netlist(module, "blocks/fgserial.py").read_text()
            for module in (fgserial.select_schematic(), fgserial.schematic())}


@pytest.fixture(scope="module")
def drawn():
    return fgserial.layout()


@pytest.fixture(scope="module")
def select_drawn():
    return fgserial.select_layout()


def subcircuits(text):
    """{name: (ports, {instance: (nets, model)})} of every subcircuit of a netlist."""
    found = {}
    for name, ports, body in re.findall(r"^\.SUBCKT (\w+)\n\+ ([^\n]*)\n(.*?)^\.ENDS", text, re.M | re.S):
        found[name] = (ports.split(), {instance: (nets, model) for instance, (nets, model, _) in instances(body).items()})
    return found


def flatten(circuits, name, nets=None, path=()):
    """Every kit device under a subcircuit as (path, model, nets), with the nets of the top."""
    ports, members = circuits[name]
    nets = nets or {port: port for port in ports}
    for instance, (connected, model) in members.items():
        local = [nets.get(net, "/".join(path + (net,))) for net in connected]
        if model in circuits:
            yield from flatten(circuits, model, dict(zip(circuits[model][0], local)), path + (instance,))
        else:
            yield path + (instance,), model, local


# Netlists

def test_select_follows_its_table(netlists):
    text = netlists[fgserial.SELECT_NAME]
    assert re.search(rf"^\.SUBCKT fgcolsel\n\+ {' '.join(fgserial.SELECT_PORTS)}\s*$", text, re.M)
    found = instances(text)
    assert set(found) == set(fgserial.SELECT)
    for name, row in fgserial.SELECT.items():
        nets, model, values = found[name]
        assert nets == [row[terminal] for terminal in ("d", "g", "s", "b")]
        assert model == MODELS[row["kind"]]
        assert values["w"] == f"{row['w']:g}u" and values["l"] == f"{row['l']:g}u"


def test_each_column_switches_both_lines(netlists):
    found = instances(netlists[fgserial.SELECT_NAME])
    for column in range(fgserial.COLUMNS):
        c, cb = f"c{column}", f"cb{column}"
        assert found[f"mi{column}n"][0][:2] == [cb, c] and found[f"mi{column}p"][0][:2] == [cb, c]
        for line, source in (("vcgc", "pvcg"), ("vsc", "pvs")):
            gates = {found[name][0][1] for name in found if found[name][0][0] == source
                     and found[name][0][2] == f"{line}{column}"}
            assert gates == {c, cb}


def test_blocks_and_their_nets(netlists):
    circuits = subcircuits(netlists[fgserial.NAME])
    ports, members = circuits[fgserial.NAME]
    assert ports == fgserial.PORTS
    assert {name: model for name, (_, model) in members.items()} == {
        "programmer": "programmer", "colsel": "fgcolsel", "array": "fgarray"}
    joined = {name: dict(zip(circuits[model][0], nets)) for name, (nets, model) in members.items()}
    assert joined["programmer"]["vcg"] == "pvcg" and joined["programmer"]["vs"] == "pvs"
    assert joined["colsel"]["pvcg"] == "pvcg" and joined["colsel"]["pvs"] == "pvs"
    for column in range(fgserial.COLUMNS):
        for line in ("vcgc", "vsc", "c"):
            assert joined["colsel"][f"{line}{column}"] == joined["array"][f"{line}{column}"] == f"{line}{column}"
        assert joined["array"][f"vdc{column}"] == "vd"
    assert joined["array"]["vb2"] == joined["programmer"]["iref"] == "iref"
    assert joined["array"]["vb1"] == joined["programmer"]["vb1"] == "vb1"
    assert set(joined["programmer"]) == set(programmer.PORTS)
    for net in fgserial.LABELLED:
        assert joined["array"][net] == net


def test_only_the_cells_touch_a_floating_gate(netlists):
    circuits = subcircuits(netlists[fgserial.NAME])
    touching = {}
    for path, model, nets in flatten(circuits, fgserial.NAME):
        for net in nets:
            if net.startswith("fg_"):
                touching.setdefault(net, set()).add((path[:2], path[-1], model))
    assert set(touching) == {f"fg_{fgarray.cell_name(*cell)}" for cell in fgarray.CELLS}
    for net, devices in touching.items():
        cell = ("array", f"cell_{net[3:]}")
        assert devices == {(cell, "mfg", "sg13_hv_pmos"), (cell, "mtun", "sg13_hv_pmos"), (cell, "ccg", "cap_cmim")}


# Layouts

def test_select_ports_labelled_on_metal(select_drawn):
    _, top = select_drawn
    assert set(labels_on_metal(top)) >= set(fgserial.SELECT_PORTS)


def test_select_is_compact(select_drawn):
    _, top = select_drawn
    assert top.bbox().width() < 130000 and top.bbox().height() < 30000


def test_ports_and_inner_nets_labelled_on_metal(drawn):
    _, top = drawn
    assert set(labels_on_metal(top)) >= set(fgserial.PORTS) | set(fgserial.LABELLED)


def test_blocks_are_named_instances(drawn):
    layout, top = drawn
    names = {instance.property(pcells.NAME_PROPERTY): layout.cell(instance.cell_index).name
             for instance in top.each_inst() if instance.property(pcells.NAME_PROPERTY)}
    assert names == {"programmer": programmer.NAME, "colsel": fgserial.SELECT_NAME, "array": fgarray.NAME}


def test_blocks_are_packed(drawn):
    # nothing wider than the array or the blocks below it, nothing higher than the blocks and the bus
    _, top = drawn
    boxes = {instance.property(pcells.NAME_PROPERTY): instance.bbox() for instance in top.each_inst()}
    below = boxes["programmer"] + boxes["colsel"]
    assert top.bbox().width() <= max(boxes["array"].width(), below.width())
    bus = len(fgserial.BUS) * fgserial.BUS_PITCH + 2 * fgserial.BUS_GAP
    assert top.bbox().height() <= boxes["array"].height() + below.height() + bus


def floating_gates(layout, top):
    """{fg_ label: {metal: Region}} of the metal that each floating-gate label of the top cell sits on,
    followed through the vias up and down, never below Metal1."""
    drawn = {name: kdb.Region(top.begin_shapes_rec(route.layer_index(layout, name))).merged()
             for name in (*tech.METALS, *tech.VIAS.values())}
    found = {}
    for metal in tech.METALS:
        for text in top.shapes(route.layer_index(layout, metal, "text")).each():
            if not text.text.string.startswith("fg_"):
                continue
            point = text.text.trans.disp
            net = {name: kdb.Region() for name in tech.METALS}
            net[metal] = drawn[metal].interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            size = -1
            while size != sum(region.count() for region in net.values()):
                size = sum(region.count() for region in net.values())
                for lower, upper in zip(tech.METALS, tech.METALS[1:]):
                    vias = drawn[tech.VIAS[lower]].interacting(net[lower]) + drawn[tech.VIAS[lower]].interacting(net[upper])
                    net[lower] = drawn[lower].interacting(vias) + net[lower]
                    net[upper] = drawn[upper].interacting(vias) + net[upper]
                    net[lower].merge()
                    net[upper].merge()
            found[text.text.string] = net
    return found


def test_floating_gates_labelled_inside_the_array(drawn):
    layout, top = drawn
    array = next(instance for instance in top.each_inst() if layout.cell(instance.cell_index).name == fgarray.NAME)
    gates = floating_gates(layout, top)
    assert set(gates) == {net for net in fgserial.LABELLED if net.startswith("fg_")}
    for name, net in gates.items():
        # the label's metal reaches the MIM top plate of its cell, inside the array
        assert not net["TopMetal1"].is_empty(), name
        for region in net.values():
            assert region.is_empty() or region.bbox().inside(array.bbox()), name


def test_no_top_level_wire_reaches_a_floating_gate(drawn):
    layout, top = drawn
    for name, net in floating_gates(layout, top).items():
        for lower, upper in zip(tech.METALS, tech.METALS[1:]):
            own = {layer: kdb.Region(top.shapes(route.layer_index(layout, layer)))
                   for layer in (lower, upper, tech.VIAS[lower])}
            assert own[lower].interacting(net[lower]).is_empty(), (name, lower)
            assert own[upper].interacting(net[upper]).is_empty(), (name, upper)
            assert own[tech.VIAS[lower]].interacting(net[lower] + net[upper]).is_empty(), (name, tech.VIAS[lower])


def test_guard_rings(select_drawn, drawn):
    for layout, top in (select_drawn, drawn):
        assert guard.check(layout, top) == []
