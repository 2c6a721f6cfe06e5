import copy
import re

import klayout.db as kdb
import pytest

from blocks import common, sram6t
from calm import pcells, tech
from conftest import instances, labels_on_metal


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, request):
    folder = tmp_path_factory.mktemp("build")
    common.BUILD, saved = folder, common.BUILD
    request.addfinalizer(lambda: setattr(common, "BUILD", saved))
    cell = common.write_netlist(sram6t.schematic(), "blocks/sram6t.py").read_text()
    tile = common.write_netlist(sram6t.tile_schematic(), "blocks/sram6t.py").read_text()
    return cell, tile


@pytest.fixture(scope="module")
def drawn():
    return sram6t.layout()


@pytest.fixture(scope="module")
def tile():
    return sram6t.tile_layout()


def test_netlist_follows_the_device_table(netlists):
    cell, _ = netlists
    assert re.search(r"^\.SUBCKT sram6t\n\+ vdd vss wl bl blb\s*$", cell, re.M)
    found = instances(cell)
    assert set(found) == set(sram6t.DEVICES)
    for name, row in sram6t.DEVICES.items():
        nets, model, values = found[name]
        assert nets == [row[t] for t in ("d", "g", "s", "b")]
        assert values["w"] == f"{row['w']:g}u" and values["l"] == f"{row['l']:g}u"


def test_every_device_is_sg13_lv(netlists):
    cell, _ = netlists
    models = {model for _, model, _ in instances(cell).values()}
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert all(pcells.MOS[row["kind"]].startswith("sg13_lv_") for row in sram6t.DEVICES.values())
    assert all(row["l"] == 0.13 and 0.3 <= row["w"] <= 1.2 for row in sram6t.DEVICES.values())


def test_tile_netlist_is_an_array(netlists):
    _, tile = netlists
    assert re.search(r"^\.SUBCKT sram6t_tile2x2\n\+ vdd vss wl0 wl1 bl0 blb0 bl1 blb1\s*$", tile, re.M)
    found = instances(tile.split(".SUBCKT sram6t_tile2x2")[1])
    assert {name: (nets, model) for name, (nets, model, _) in found.items()} == {
        f"r{row}c{column}": (["vdd", "vss", f"wl{row}", f"bl{column}", f"blb{column}"], "sram6t")
        for row, column in sram6t.TILE_PLACES
    }


def test_ports_and_nodes_labelled_on_metal(drawn, tile):
    _, top = drawn
    labels = labels_on_metal(top)
    assert set(labels) == set(sram6t.PORTS + sram6t.LABELLED)
    assert labels["bl"] == ["Metal2"] and labels["blb"] == ["Metal2"] and labels["wl"] == ["Metal1"]
    _, tile_top, _ = tile
    assert set(labels_on_metal(tile_top)) == set(sram6t.TILE_PORTS)


def test_boundary_on_the_grid(drawn):
    _, top = drawn
    boundary = kdb.Box(0, 0, sram6t.plan()["width"], sram6t.plan()["height"])
    assert top.bbox() == boundary
    assert boundary.width() % tech.grid_nm() == 0 and boundary.height() % tech.grid_nm() == 0


def test_tile_cells_sit_edge_to_edge(tile):
    layout, top, boundary = tile
    width, height = boundary.width(), boundary.height()
    placed = {}
    for instance in top.each_inst():
        assert instance.cell.name == sram6t.NAME
        placed[instance.property(pcells.NAME_PROPERTY)] = instance
    assert set(placed) == {f"r{row}c{column}" for row, column in sram6t.TILE_PLACES}
    for row, column in sram6t.TILE_PLACES:
        instance = placed[f"r{row}c{column}"]
        assert instance.bbox() == kdb.Box(column * width, row * height, (column + 1) * width, (row + 1) * height)
        # a point near the cell's lower left corner lands next to the edge it is mirrored about
        corner = instance.trans * kdb.Point(1, 1)
        assert corner.x == (2 * width - 1 if column else 1) and corner.y == (2 * height - 1 if row else 1)
    assert top.bbox() == kdb.Box(0, 0, 2 * width, 2 * height)


@pytest.mark.parametrize("pull_down, access, pull_up", [(0.6, 0.4, 0.3), (0.8, 0.4, 0.3), (1.0, 0.4, 0.3),
                                                         (0.3, 0.3, 0.3), (1.2, 1.2, 1.2)])
def test_layout_follows_the_widths(pull_down, access, pull_up):
    devices = copy.deepcopy(sram6t.DEVICES)
    for side in ("l", "r"):
        devices[f"pd_{side}"]["w"], devices[f"ax_{side}"]["w"], devices[f"pu_{side}"]["w"] = pull_down, access, pull_up
    layout, top = sram6t.layout(devices)
    at = sram6t.plan(devices)
    assert top.bbox() == kdb.Box(0, 0, at["width"], at["height"])
    drawn = {}
    for cell in layout.each_cell():
        for instance in cell.each_inst():
            if instance.cell.is_pcell_variant():
                drawn[instance.property(pcells.NAME_PROPERTY)] = instance.cell.pcell_parameters_by_name()["w"]
    assert drawn == {name: pcells.um(row["w"]) for name, row in devices.items()}
