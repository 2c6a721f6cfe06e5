"""fgarray: 2 rows by 4 columns of fgcell, each with the hv switches that select it for programming.

Usage: python -m blocks.fgarray   (writes build/netlist/fgsel.spice, build/netlist/fgarray.spice and their GDS)

A cell is selected by its row and its column in program mode. Selected, its VCG and VS join the
column lines VCGC and VSC of a programmer and its drain joins the column drain line VDC. Not
selected in program mode, its drain and its VS are both held on the hold line VH, so Vsd of mfg
is zero and M1 holds VCG at VX. In run mode every drain sits on its column drain line and every
cell runs in its own loop. No switch touches an FG net."""

import hdl21 as h
import klayout.db as kdb

from blocks import common, fgcell
from calm import pcells, route, rows

NAME = "fgarray"
ROWS, COLUMNS = 2, 4
CELLS = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]


def cell_name(row: int, column: int) -> str:
    return f"r{row}c{column}"


PORTS = (["vdd", "vss", "vx", "vtun", "vh", "vb1", "vb2", "prog"]
         + [f"r{row}" for row in range(ROWS)] + [f"c{column}" for column in range(COLUMNS)]
         + [f"{line}{column}" for line in ("vcgc", "vsc", "vdc") for column in range(COLUMNS)]
         + [f"vcg_{cell_name(*cell)}" for cell in CELLS])
# Inner nets of each cell. Like fgcell's FG they are ports, so that a block built on the array and
# its benches reach them (xdut.fg_r0c0); each is labelled in the top cell of every such block.
LABELLED = [f"{net}_{cell_name(*cell)}" for net in ("fg", "vs", "d") for cell in CELLS]
PORTS += LABELLED

# The select block of one cell. selb = NAND(r, c); holdb = NAND(prog, selb) is low while the cell
# is held. Sizes in um; every pMOS body is VDD, the highest voltage of both modes.
SELECT_NAME = "fgsel"
SELECT_PORTS = ["vdd", "vss", "prog", "r", "c", "vcg", "vs", "d", "vcgc", "vsc", "vdc", "vh"]


def _n(w: float, d: str, g: str, s: str) -> dict:
    return {"kind": "nmosHV", "w": w, "l": 0.6, "d": d, "g": g, "s": s, "b": "vss"}


def _p(w: float, d: str, g: str, s: str) -> dict:
    return {"kind": "pmosHV", "w": w, "l": 0.6, "d": d, "g": g, "s": s, "b": "vdd"}


SELECT = {
    # selb = NAND(r, c), sel = NOT selb
    "mnr": _n(0.5, "selb", "r", "ns"),
    "mnc": _n(0.5, "ns", "c", "vss"),
    "mpr": _p(1.0, "selb", "r", "vdd"),
    "mpc": _p(1.0, "selb", "c", "vdd"),
    "mni": _n(0.5, "sel", "selb", "vss"),
    "mpi": _p(1.0, "sel", "selb", "vdd"),
    # holdb = NAND(prog, selb)
    "mnh": _n(0.5, "holdb", "prog", "nh"),
    "mnhs": _n(0.5, "nh", "selb", "vss"),
    "mph": _p(1.0, "holdb", "prog", "vdd"),
    "mphs": _p(1.0, "holdb", "selb", "vdd"),
    # VCG and VS to the column lines, transmission gates closed by sel
    "mcgn": _n(1.0, "vcgc", "sel", "vcg"),
    "mcgp": _p(1.0, "vcgc", "selb", "vcg"),
    "mvsn": _n(1.0, "vsc", "sel", "vs"),
    "mvsp": _p(2.0, "vsc", "selb", "vs"),
    # hold = NOT holdb, its threshold set low by a weak pMOS
    "mhn": _n(1.0, "hold", "holdb", "vss"),
    "mhp": _p(0.5, "hold", "holdb", "vdd"),
    # drain to the column drain line unless held; drain and VS to the hold line while held
    "mdn": _n(1.0, "vdc", "holdb", "d"),
    "mdp": _p(1.0, "vdc", "hold", "d"),
    "mdh": _p(1.0, "vh", "holdb", "d"),
    "mvsh": _p(1.0, "vh", "holdb", "vs"),
}


# The select's pMOS sit in an n-tap ring at VDD and its nMOS in a p-tap ring at VSS. Its vs, d and vcg
# tracks are on the same rows as fgcell's vs, vd and vcg, so the two blocks join straight across.
SELECT_REGIONS = [
    ("sel_well", "ntap", "vdd", [name for name, row in SELECT.items() if row["kind"] == "pmosHV"]),
    ("sel_ring", "ptap", "vss", [name for name, row in SELECT.items() if row["kind"] == "nmosHV"]),
]
SELECT_TRACKS = ["sel", "selb", "vs", "holdb", "d", "vh", "vcg", "vcgc", "vsc", "vdc", "ns", "nh", "hold", "r", "c", "prog",
                 "vdd", "vss"]
JOINED = {"vs": "vs", "vd": "d", "vcg": "vcg"}

# Metal4 verticals, x in nm in each block's own frame. A riser takes a track down to the bus between
# the rows. FG spans x = 0.34 to 11.64 um in fgcell, and the cell's risers are kept off that span so
# that no array wire passes over the floating gate.
CELL_RISERS = {"vtun": -1500, "vx": 13500, "vb1": 15500, "vss": 27500, "vb2": 31000}
SELECT_RISERS = {"vdd": 5000, "r": 8000, "prog": 14000, "vh": 26000, "vss": 40000}
COLUMN_LINES = {"c": 11000, "vcgc": 30000, "vsc": 33000, "vdc": 59000}

# Metal3 bus, bottom to top. Row 0 sits above it and row 1, mirrored, below. The outer lines are the
# nearest to the floating gates, so they carry the supplies rather than a select.
BUS = ["vss", "vb2", "vb1", "vx", "vtun", "vh", "r1", "prog", "r0", "vdd"]
BUS_PITCH = 700
# rings of neighbouring blocks as far apart as rows.build sets its regions
BLOCK_GAP = rows.REGION_GAP - 2 * rows.THICK_OXIDE_MARGIN
SPINE_GAP = 2000
EDGE_LENGTH = 2000
LINE = route.Channel.TRACK

# Every shared line ends on Metal4 at the bottom edge. The nets of each cell are reached on Metal3
# inside the array.
PER_CELL = [f"vcg_{cell_name(*cell)}" for cell in CELLS] + LABELLED
SHARED = [port for port in PORTS if port not in PER_CELL]


def port_metal(port: str) -> str:
    return "Metal3" if port in PER_CELL else "Metal4"


def select_schematic():
    return common.schematic(SELECT_NAME, SELECT_PORTS, SELECT)


def select_layout():
    return common.layout_of(SELECT_NAME, select_draw)


def select_draw(top) -> dict:
    """Draw the select block into an empty cell; returns its Metal3 tracks by net."""
    return rows.draw_table(top, SELECT, SELECT_REGIONS, SELECT_TRACKS)


def schematic():
    module = h.Module(name=NAME)
    for port in PORTS:
        module.add(h.Port(name=port))
    cell, select = fgcell.schematic(), select_schematic()
    for row, column in CELLS:
        name = cell_name(row, column)
        nets = {"vss": "vss", "vx": "vx", "vd": f"d_{name}", "vtun": "vtun", "vcg": f"vcg_{name}",
                "vs": f"vs_{name}", "fg": f"fg_{name}", "vb1": "vb1", "vb2": "vb2"}
        switches = {"vdd": "vdd", "vss": "vss", "prog": "prog", "r": f"r{row}", "c": f"c{column}",
                    "vcg": f"vcg_{name}", "vs": f"vs_{name}", "d": f"d_{name}", "vcgc": f"vcgc{column}",
                    "vsc": f"vsc{column}", "vdc": f"vdc{column}", "vh": "vh"}
        for prefix, block, table in (("cell", cell, nets), ("sel", select, switches)):
            instance = h.Instance(of=block, name=f"{prefix}_{name}")
            for port, net in table.items():
                instance.connect(port, getattr(module, net))
            module.add(instance)
    return module


def layout():
    layout, top = common.new_layout(NAME)
    draw(top)
    return layout, top


def draw(top) -> dict:
    """Draw the array into an empty cell; returns a box for every port, on port_metal(port).

    The shared lines (global nets, row and column selects, column lines) end at the bottom edge of
    the array. vcg_, vs_ and d_ of each cell are the Metal3 joins between the cell and its select,
    and fg_ is the cell's FG track, to be labelled only."""
    layout = top.layout()
    cell_block, select_block = layout.create_cell(fgcell.NAME), layout.create_cell(SELECT_NAME)
    cell_tracks, select_tracks = fgcell.draw(cell_block), select_draw(select_block)
    cell_box, select_box = cell_block.bbox(), select_block.bbox()

    # select to the right of the cell, its channel on the cell's rows
    select_shift = kdb.Trans(cell_box.right + BLOCK_GAP - select_box.left,
                             cell_tracks["vs"].center().y - select_tracks["vs"].center().y)
    select_tracks = {net: track.transformed(select_shift) for net, track in select_tracks.items()}
    for cell_net, select_net in JOINED.items():
        if cell_tracks[cell_net].center().y != select_tracks[select_net].center().y:
            raise ValueError(f"fgcell {cell_net} and fgsel {select_net} are on different rows")
    tile = cell_box + select_box.transformed(select_shift)
    pitch = tile.width() + BLOCK_GAP

    # bus centred on y = 0, the rows clear of it
    bus = {net: (2 * n + 1 - len(BUS)) * BUS_PITCH // 2 for n, net in enumerate(BUS)}
    rise = max(bus.values()) + LINE - tile.bottom
    bottom = -rise - tile.top
    places = [(row, column, kdb.Trans(column * pitch - tile.left, rise) if row == 0
               else kdb.Trans(kdb.Trans.M0, column * pitch - tile.left, -rise)) for row, column in CELLS]

    boxes = {}
    reach = {net: [] for net in BUS}
    for row, column, place in places:
        name = cell_name(row, column)
        for prefix, block, trans in (("cell", cell_block, place), ("sel", select_block, place * select_shift)):
            instance = top.insert(kdb.CellInstArray(block.cell_index(), trans))
            instance.set_property(pcells.NAME_PROPERTY, f"{prefix}_{name}")
        cells = {net: track.transformed(place) for net, track in cell_tracks.items()}
        selects = {net: track.transformed(place) for net, track in select_tracks.items()}

        # cell to select, straight across on Metal3
        for cell_net, select_net in JOINED.items():
            left, right = sorted((cells[cell_net], selects[select_net]), key=lambda track: track.left)
            join = route.box(top, "Metal3", left.right - 100, left.bottom, right.left + 100, left.top)
            boxes[f"{select_net}_{name}"] = join
        boxes[f"fg_{name}"] = cells["fg"]

        # risers to the bus
        x_select = place.disp.x + select_shift.disp.x
        for tracks, risers, x0 in ((cells, CELL_RISERS, place.disp.x), (selects, SELECT_RISERS, x_select)):
            for net, x in risers.items():
                line = f"r{row}" if net == "r" else net
                _riser(top, tracks[net], x0 + x, bus[line])
                reach[line].append(x0 + x)

        # column lines, down to the bottom edge
        for net, x in COLUMN_LINES.items():
            x += x_select
            port = f"{net}{column}"
            if row == 0:
                wire_top = selects[net].center().y
                route.wire(top, "Metal4", (x, bottom), (x, wire_top), LINE, extend=0)
                boxes[port] = kdb.Box(x - LINE // 2, bottom, x + LINE - LINE // 2, bottom + EDGE_LENGTH)
            _land(top, selects[net], x)

    # Bus lines, each to a spine down the left side. The spines pass the FG plate of cell r1c0, so
    # vss takes the nearest one.
    for n, net in enumerate(BUS):
        x = -SPINE_GAP - (n + 1) * BUS_PITCH
        route.wire(top, "Metal3", (x, bus[net]), (max(reach[net]), bus[net]), LINE)
        route.via_stack(top, x, bus[net], "Metal3", "Metal4", pads=False)
        route.wire(top, "Metal4", (x, bottom), (x, bus[net]), LINE, extend=0)
        boxes[net] = kdb.Box(x - LINE // 2, bottom, x + LINE - LINE // 2, bottom + EDGE_LENGTH)

    for port in PORTS:
        centre = boxes[port].center()
        route.label(top, port_metal(port), port, centre.x, centre.y)
    return boxes


def _land(top, track: kdb.Box, x: int) -> None:
    """A Metal3/Metal4 via on a track at x, the track lengthened to reach it."""
    y = track.center().y
    if not track.left + 200 <= x <= track.right - 200:
        route.box(top, "Metal3", min(track.left, x - 200), track.bottom, max(track.right, x + 200), track.top)
    route.via_stack(top, x, y, "Metal3", "Metal4", pads=False)


def _riser(top, track: kdb.Box, x: int, y: int) -> None:
    """A Metal4 riser from a track at x to the bus line at y."""
    _land(top, track, x)
    route.via_stack(top, x, y, "Metal3", "Metal4", pads=False)
    route.wire(top, "Metal4", (x, track.center().y), (x, y), LINE, extend=150)


def main():
    common.write_block(select_schematic(), select_layout()[0], "blocks/fgarray.py")
    common.write_block(schematic(), layout()[0], "blocks/fgarray.py")


if __name__ == "__main__":
    main()
