import re

import klayout.db as kdb
import pytest

from blocks import common, sram, sram6t, sram_column, sram_row
from conftest import labels_on_metal


@pytest.fixture(scope="module")
def netlist(tmp_path_factory, request):
    folder = tmp_path_factory.mktemp("build")
    common.BUILD, saved = folder, common.BUILD
    request.addfinalizer(lambda: setattr(common, "BUILD", saved))
    return common.write_netlist(sram.schematic(), "blocks/sram.py").read_text()


@pytest.fixture(scope="module")
def drawn():
    return sram.layout()


def test_ports_in_order(netlist):
    block = re.search(r"^\.SUBCKT sram\n\+ ([^\n]*)", netlist, re.M)
    assert block and block[1].split() == sram.PORTS


def test_instance_counts(netlist):
    body = netlist[netlist.index(".SUBCKT sram\n"):]
    models = re.findall(r"^\+ (sram6t|sram_column|sram_row|sram_control)\s*$", body, re.M)
    assert models.count("sram6t") == 128
    assert models.count("sram_column") == 16
    assert models.count("sram_row") == 8
    assert models.count("sram_control") == 1


def test_rows_take_their_own_address():
    assert sram_row.address_lines(5) == {"x0": "at0", "x1": "ac1", "x2": "at2"}
    selected = [tuple(sorted(sram_row.address_lines(row).values())) for row in range(sram.ROWS)]
    assert len(set(selected)) == sram.ROWS


def test_every_port_and_probe_labelled_on_metal(drawn):
    _, top = drawn
    labels = labels_on_metal(top)
    for name in sram.PORTS + sram.LABELLED:
        assert name in labels, name
    for row in range(sram.ROWS):
        for column in range(sram.COLUMNS):
            assert f"xr{row}c{column}_q" in labels and f"xr{row}c{column}_qb" in labels
    for column in range(sram.COLUMNS):
        assert f"xcol{column}_la" in labels and f"xcol{column}_lb" in labels


def test_placements_mirror_odd_rows_and_columns():
    height, width = 4315, 4080
    assert sram.row_place(3, height) * kdb.Point(0, 0) == kdb.Point(0, 4 * height)
    assert sram.row_place(2, height) * kdb.Point(0, 0) == kdb.Point(0, 2 * height)
    assert sram.column_place(1, width) * kdb.Point(0, 0) == kdb.Point(2 * width, 0)
    assert sram.column_place(4, width) * kdb.Point(0, 0) == kdb.Point(4 * width, 0)


def test_periphery_matches_the_cell_pitch():
    at = sram6t.plan()
    assert sram_column.WIDTH == at["width"]
    assert sram_column.BIT_LINES == {"bl": at["line_x"], "blb": at["width"] - at["line_x"]}
    assert sram_column.SUPPLY_LINES == {"vss": at["supply_x"], "vdd": at["width"] - at["supply_x"]}


def test_boundary_holds_array_and_periphery(drawn):
    _, top = drawn
    box = top.bbox()
    assert box.right >= sram.COLUMNS * 4080 and box.top == sram.ROWS * 4315
    assert box.bottom < -sram_column.HEIGHT
