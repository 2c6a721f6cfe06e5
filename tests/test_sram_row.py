import copy
import re

import klayout.db as kdb
import pytest

from blocks import common, sram6t, sram_row
from calm import pcells, route, tech
from conftest import instances, labels_on_metal, region

HEIGHT = 4315


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, request):
    folder = tmp_path_factory.mktemp("build")
    common.BUILD, saved = folder, common.BUILD
    request.addfinalizer(lambda: setattr(common, "BUILD", saved))
    modules = (sram_row.row_schematic(), sram_row.control_schematic(), sram_row.tile_schematic())
    return [common.write_netlist(module, "blocks/sram_row.py").read_text() for module in modules]


@pytest.fixture(scope="module")
def rows():
    return {row: sram_row.row_layout(row) for row in range(8)}


@pytest.fixture(scope="module")
def control():
    return sram_row.control_layout()


@pytest.fixture(scope="module")
def tile():
    return sram_row.tile_layout()


def covers(top, name, box):
    return (kdb.Region(box) - region(top, name)).is_empty()


def test_netlists_follow_the_tables(netlists):
    row, control, tile = netlists
    assert re.search(r"^\.SUBCKT sram_row\n\+ vdd vss clkw x2 x1 x0 wl\s*$", row, re.M)
    for text, table in ((row, sram_row.ROW_DEVICES), (control, sram_row.control_devices())):
        found = instances(text)
        assert set(found) == set(table)
        for name, entry in table.items():
            nets, model, values = found[name]
            assert nets == [entry[t] for t in ("d", "g", "s", "b")]
            assert model == pcells.MOS[entry["kind"]]
            assert values["w"] == f"{entry['w']:g}u" and values["l"] == "0.13u"
    body = tile.split(".SUBCKT sram_row_tile")[1]
    assert {name: nets for name, (nets, _, _) in instances(body).items()} == {
        "control": sram_row.CONTROL_PORTS,
        "row0": ["vdd", "vss", "clkw", "ac2", "ac1", "ac0", "wl0"],
        "r0c0": ["vdd", "vss", "wl0", "bl", "blb"],
        "row1": ["vdd", "vss", "clkw", "ac2", "ac1", "at0", "wl1"],
        "r1c0": ["vdd", "vss", "wl1", "bl", "blb"],
    }


def test_every_port_labelled_on_metal(rows, control, tile):
    labels = labels_on_metal(rows[0][1])
    assert set(labels) == set(sram_row.ROW_PORTS)
    assert labels["wl"] == ["Metal1"] and labels["x0"] == ["Metal2"] and labels["clkw"] == ["Metal2"]
    labels = labels_on_metal(control[1])
    assert set(labels) == set(sram_row.CONTROL_PORTS)
    assert {net: labels[net] for net in sram_row.OUTPUTS} == {net: ["Metal4"] for net in sram_row.OUTPUTS}
    assert set(labels_on_metal(tile[1])) == set(sram_row.TILE_PORTS)


def test_row_cell_height_and_grid(rows):
    width = sram_row.W
    for _, top in rows.values():
        assert top.bbox() == kdb.Box(-width, 0, 0, HEIGHT)
    assert sram6t.plan()["height"] == HEIGHT and width % tech.grid_nm() == 0 and width <= 15000


def test_row_edges_meet_the_bitcell(rows):
    _, top = rows[3]
    width = sram_row.W
    assert covers(top, "Metal1", kdb.Box(-width, 0, 0, 385))
    assert covers(top, "Metal1", kdb.Box(-width, 3795, 0, HEIGHT))
    assert covers(top, "pSD", kdb.Box(-width, 0, 0, 435))
    assert covers(top, "NWell", kdb.Box(-width, 2335, 0, HEIGHT))
    assert (region(top, "NWell") & kdb.Region(kdb.Box(-width, 0, 0, 2335))).is_empty()

    # Between the rails, only the word line reaches the right edge, exactly at the bitcell's
    edge = region(top, "Metal1") & kdb.Region(kdb.Box(-1, 385, 0, 3795))
    assert [polygon.bbox() for polygon in edge.each()] == [kdb.Box(-1, 2215, 0, 2455)]
    assert covers(top, "Metal1", kdb.Box(-300, 2215, 0, 2455))
    for name in ("Metal3", "Metal4", "Metal5", "TopMetal1"):
        assert region(top, name).is_empty()


def test_devices_sit_in_their_well(rows):
    layout, top = rows[0]
    found = {}
    for instance in top.begin_instances_rec():
        cell = layout.cell(instance.inst_cell().cell_index())
        if cell.is_pcell_variant():
            box = cell.bbox().transformed(instance.trans() * instance.inst_trans())
            found[cell.pcell_declaration().name()] = found.get(cell.pcell_declaration().name(), []) + [box]
    assert len(found["nmos"]) == 5 and len(found["pmos"]) == 5
    assert all(box.bottom >= 0 and box.top <= 2335 for box in found["nmos"])
    assert all(box.bottom >= 2335 and box.top <= HEIGHT for box in found["pmos"])


@pytest.mark.parametrize("row", range(8))
def test_each_row_taps_its_address_lines(rows, row):
    _, top = rows[row]
    well = sram6t.plan()["well"]
    vias = region(top, "Via1")
    tapped = {name for name, x in sram_row.LINES.items()
              if vias.interacting(kdb.Region(kdb.Box(x - 1, well - 1, x + 1, well + 1))).count()}
    assert tapped == set(sram_row.address_lines(row).values()) | {"clkw"}
    if row == 5:
        assert tapped == {"at0", "ac1", "at2", "clkw"}
    line = {"clkw": "clkw"} | sram_row.address_lines(row)
    for text in top.shapes(route.layer_index(top.layout(), "Metal2", "text")).each():
        assert text.text.trans.disp.x == sram_row.LINES[line[text.text.string]]
    for x in sram_row.LINES.values():
        assert covers(top, "Metal2", kdb.Box(x - 100, 0, x + 100, HEIGHT))


def test_control_boundary_and_outputs(control):
    _, top = control
    width, height = sram_row.WC, sram_row.HC
    others = kdb.Region()
    for index in top.layout().layer_indexes():
        info = top.layout().get_info(index)
        if (info.layer, info.datatype) not in (tech.layer("Metal4"), tech.layer("Metal4", "text")):
            others += kdb.Region(top.begin_shapes_rec(index))
    assert others.bbox() == kdb.Box(-width, -height, -2000, 0)
    tracks = [polygon.bbox() for polygon in region(top, "Metal4").each()]
    assert sorted((box.center().y, box.height(), box.right) for box in tracks) == [
        (-10000, 400, 0), (-5000, 400, 0), (-1500, 400, 0)]
    assert height <= 30000


def test_control_lines_and_pins(control):
    _, top = control
    height = sram_row.HC
    for x in sram_row.LINES.values():
        assert covers(top, "Metal2", kdb.Box(x - 100, -300, x + 100, 0))
    for net, x in sram_row.PINS.items():
        metal = "Metal3" if net in ("vdd", "vss") else "Metal2"
        assert covers(top, metal, kdb.Box(x - 100, -height, x + 100, -height + 300))


@pytest.mark.parametrize("factor", [0.75, 1.0, 2.0])
def test_layout_follows_the_widths(factor):
    devices = copy.deepcopy(sram_row.ROW_DEVICES)
    for entry in devices.values():
        entry["w"] = round(entry["w"] * factor, 3)
    layout, top = sram_row.row_layout(5, devices)
    assert top.bbox().height() == HEIGHT and top.bbox().right == 0
    drawn = {}
    for instance in top.begin_instances_rec():
        cell = layout.cell(instance.inst_cell().cell_index())
        name = instance.current_inst_element().inst().property(pcells.NAME_PROPERTY)
        if cell.is_pcell_variant() and name:
            drawn[name] = cell.pcell_parameters_by_name()["w"]
    assert drawn == {name: pcells.um(entry["w"]) for name, entry in devices.items()}


def test_an_even_sense_delay_is_refused():
    with pytest.raises(ValueError, match="odd"):
        sram_row.control_devices(4)


def test_a_long_device_is_refused():
    devices = copy.deepcopy(sram_row.ROW_DEVICES)
    devices["mwl_n"]["l"] = 0.18
    with pytest.raises(ValueError, match="0.13"):
        sram_row.row_layout(0, devices)
