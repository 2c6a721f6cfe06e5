"""sram: the trim-code SRAM, 8 words of 16 bits of sram6t with its decoder, word-line drivers and
column periphery, on sg13_lv devices.

Usage: python -m blocks.sram   (writes build/gds/sram.gds and build/netlist/sram.spice)"""

import hdl21 as h
import klayout.db as kdb

from blocks import common, sram6t, sram_column, sram_row
from calm import route

NAME = "sram"
ROWS = 8
COLUMNS = 16
ADDRESS = 3
PORTS = (["vdd", "vss", "clk", "we"] + [f"a{n}" for n in range(ADDRESS)]
         + [f"d{n}" for n in range(COLUMNS)] + [f"q{n}" for n in range(COLUMNS)])
# Inner nets that the benches probe, labelled in the top cell
LABELLED = (["pchb", "wen", "sae"] + [f"wl{n}" for n in range(ROWS)]
            + [f"bl{n}" for n in range(COLUMNS)] + [f"blb{n}" for n in range(COLUMNS)])

# Supply buses on Metal4 under the column periphery, in nm below its bottom edge
BUS_WIDTH = 1200
BUS_GAP = 1500

def schematic() -> h.Module:
    module = h.Module(name=NAME)
    for port in PORTS:
        module.add(h.Port(name=port))

    def net(name):
        if not hasattr(module, name):
            module.add(h.Signal(name=name))
        return getattr(module, name)

    def place(block, name, nets):
        instance = h.Instance(of=block, name=name)
        for port, value in nets.items():
            instance.connect(port, net(value))
        module.add(instance)

    cell, column = sram6t.schematic(), sram_column.schematic()
    row, control = sram_row.row_schematic(), sram_row.control_schematic()
    place(control, "control", {port: port for port in sram_row.CONTROL_PORTS})
    for r in range(ROWS):
        place(row, f"row{r}", {"vdd": "vdd", "vss": "vss", "clkw": "clkw", "wl": f"wl{r}"} | sram_row.address_lines(r))
        for c in range(COLUMNS):
            place(cell, f"r{r}c{c}", {"vdd": "vdd", "vss": "vss", "wl": f"wl{r}", "bl": f"bl{c}", "blb": f"blb{c}"})
    for c in range(COLUMNS):
        place(column, f"col{c}", {"vdd": "vdd", "vss": "vss", "bl": f"bl{c}", "blb": f"blb{c}", "pchb": "pchb",
                                  "wen": "wen", "sae": "sae", "d": f"d{c}", "q": f"q{c}"})
    return module


def row_place(row: int, height: int) -> kdb.Trans:
    """Odd rows are mirrored top to bottom, so each rail is shared with the row beside it."""
    if row & 1:
        return kdb.Trans(kdb.Trans.M0, 0, (row + 1) * height)
    return kdb.Trans(0, row * height)


def column_place(column: int, width: int) -> kdb.Trans:
    """Odd columns are mirrored side to side, so BLB of one column never meets BLB of the next."""
    if column & 1:
        return kdb.Trans(kdb.Trans.M90, (column + 1) * width, 0)
    return kdb.Trans(column * width, 0)


def draw(top: kdb.Cell) -> kdb.Box:
    layout = top.layout()
    bitcell = layout.create_cell(sram6t.NAME)
    boundary = sram6t.draw(bitcell)
    width, height = boundary.width(), boundary.height()
    at = sram6t.plan()

    # Bitcells, row drivers and column periphery
    for row in range(ROWS):
        for column in range(COLUMNS):
            top.insert(kdb.CellInstArray(bitcell.cell_index(), row_place(row, height) * column_place(column, width)))
        driver = layout.create_cell(f"{sram_row.ROW}{row}")
        sram_row.draw_row(driver, row)
        top.insert(kdb.CellInstArray(driver.cell_index(), row_place(row, height)))
    periphery = layout.create_cell(sram_column.NAME)
    sram_column.draw(periphery)
    for column in range(COLUMNS):
        top.insert(kdb.CellInstArray(periphery.cell_index(), column_place(column, width)))
    control = layout.create_cell(sram_row.CONTROL)
    control_box = sram_row.draw_control(control)
    top.insert(kdb.CellInstArray(control.cell_index(), kdb.Trans()))

    # Supply buses, fed by the Metal3 supply lines of every column and of the control block
    bottom = min(-sram_column.HEIGHT, control_box.bottom)
    buses = {"vss": bottom - BUS_GAP - BUS_WIDTH // 2, "vdd": bottom - 2 * BUS_GAP - 3 * BUS_WIDTH // 2}
    drops = {"vss": [], "vdd": []}
    for column in range(COLUMNS):
        place = column_place(column, width)
        for net, x in (("vss", at["supply_x"]), ("vdd", width - at["supply_x"])):
            drops[net].append((place * kdb.Point(x, -sram_column.HEIGHT)).x)
    for net in ("vss", "vdd"):
        drops[net].append(sram_row.PINS[net])
    left = min(min(places) for places in drops.values()) - BUS_WIDTH
    right = COLUMNS * width
    for net, y in buses.items():
        route.box(top, "Metal4", left, y - BUS_WIDTH // 2, right, y + BUS_WIDTH // 2)
        route.label(top, "Metal4", net, left + BUS_WIDTH // 2, y)
        for x in drops[net]:
            start = -sram_column.HEIGHT if x >= 0 else control_box.bottom
            route.box(top, "Metal3", x - sram6t.SUPPLY_LINE // 2, y, x + sram6t.SUPPLY_LINE // 2, start)
            route.via_stack(top, x, y, "Metal3", "Metal4", pads=False)

    # Ports and probed nets
    for column in range(COLUMNS):
        place = column_place(column, width)
        for net, x in ((f"d{column}", sram_column.D_X), (f"q{column}", sram_column.Q_X)):
            point = place * kdb.Point(x, -sram_column.HEIGHT + 100)
            route.label(top, "Metal2", net, point.x, point.y)
        for net, x in ((f"bl{column}", at["line_x"]), (f"blb{column}", width - at["line_x"])):
            point = place * kdb.Point(x, height // 2)
            route.label(top, "Metal2", net, point.x, point.y)
    for net in ("clk", "we", *(f"a{n}" for n in range(ADDRESS))):
        route.label(top, "Metal2", net, sram_row.PINS[net], control_box.bottom + 100)
    for net, y in sram_column.TRACKS.items():
        route.label(top, "Metal4", net, width // 2, y)
    word = (at["word_bottom"] + at["word_top"]) // 2
    for row in range(ROWS):
        point = row_place(row, height) * kdb.Point(at["centre"], word)
        route.label(top, "Metal1", f"wl{row}", point.x, point.y)

    # Storage nodes of every cell and latch, by their flattened schematic names, so that the benches
    # can set the start state even where a layout fault keeps the names from being matched
    for row in range(ROWS):
        for column in range(COLUMNS):
            _relabel(top, bitcell, sram6t.PORTS, row_place(row, height) * column_place(column, width), f"xr{row}c{column}_")
    for column in range(COLUMNS):
        _relabel(top, periphery, sram_column.PORTS, column_place(column, width), f"xcol{column}_")
    return kdb.Box(left, buses["vdd"] - BUS_WIDTH // 2, right, ROWS * height)


def _relabel(top: kdb.Cell, cell: kdb.Cell, ports: list, place: kdb.Trans, prefix: str) -> None:
    """Copy the labels of a placed cell's inner nets into the top cell, with the prefix."""
    for metal in ("Metal1", "Metal2"):
        for shape in cell.shapes(route.layer_index(top.layout(), metal, "text")).each():
            text = shape.text
            if text.string in set(ports):
                continue
            point = place * kdb.Point(text.trans.disp.x, text.trans.disp.y)
            route.label(top, metal, prefix + text.string, point.x, point.y)


def layout():
    layout, top = common.new_layout(NAME)
    draw(top)
    return layout, top


def main():
    common.write_block(schematic(), layout()[0], "blocks/sram.py")


if __name__ == "__main__":
    main()
