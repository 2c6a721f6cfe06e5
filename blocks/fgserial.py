"""fgserial: fgarray with one programmer, which reaches each column through a column select.

Usage: python -m blocks.fgserial   (writes build/netlist/fgcolsel.spice, build/netlist/fgserial.spice and their GDS)

After "Continuous-Time Programming of Floating-Gate Transistors", section 6.1: one cell at a
time is selected by its row and its column, and the programmer's VCG sense and VS drive reach
its column lines through the column select. All four column drain lines are the one drain line
VD, which the bench drives as the trim block's VD. The programmer's VB1 and IREF bias every
cell's mi1 and mi2."""

import hdl21 as h
import klayout.db as kdb

from blocks import common, fgarray, programmer
from calm import pcells, route, rows, tech

NAME = "fgserial"
COLUMNS = fgarray.COLUMNS
PORTS = (["vdd", "vss", "vx", "vtun", "vd", "vh", "vtarg", "iref", "prog", "start"]
         + [f"r{row}" for row in range(fgarray.ROWS)] + [f"c{column}" for column in range(COLUMNS)]
         + [f"vcg_{fgarray.cell_name(*cell)}" for cell in fgarray.CELLS])
# The array's inner nets of each cell, labelled in the top cell
LABELLED = fgarray.LABELLED

# The column select: for each column a transmission gate from the programmer's VCG sense (pvcg)
# to the column's VCGC, one from its VS drive (pvs) to the column's VSC, and the inverter of the
# column's select. A column that is not selected has both lines parked on VH, so that no line is
# left between off switches at a level that only leakage sets. Sizes in um; every pMOS body is VDD.
SELECT_NAME = "fgcolsel"
SELECT_PORTS = (["vdd", "vss", "vh", "pvcg", "pvs"] + [f"c{column}" for column in range(COLUMNS)]
                + [f"{line}{column}" for line in ("vcgc", "vsc") for column in range(COLUMNS)])


def _column(column: int) -> dict:
    c, cb = f"c{column}", f"cb{column}"
    return {
        f"mi{column}n": {"kind": "nmosHV", "w": 0.5, "l": 0.6, "d": cb, "g": c, "s": "vss", "b": "vss"},
        f"mi{column}p": {"kind": "pmosHV", "w": 1.0, "l": 0.6, "d": cb, "g": c, "s": "vdd", "b": "vdd"},
        f"mcg{column}n": {"kind": "nmosHV", "w": 1.0, "l": 0.6, "d": "pvcg", "g": c, "s": f"vcgc{column}", "b": "vss"},
        f"mcg{column}p": {"kind": "pmosHV", "w": 1.0, "l": 0.6, "d": "pvcg", "g": cb, "s": f"vcgc{column}", "b": "vdd"},
        f"mvs{column}n": {"kind": "nmosHV", "w": 1.0, "l": 0.6, "d": "pvs", "g": c, "s": f"vsc{column}", "b": "vss"},
        f"mvs{column}p": {"kind": "pmosHV", "w": 2.0, "l": 0.6, "d": "pvs", "g": cb, "s": f"vsc{column}", "b": "vdd"},
        f"mpk{column}cg": {"kind": "pmosHV", "w": 0.5, "l": 0.6, "d": f"vcgc{column}", "g": c, "s": "vh", "b": "vdd"},
        f"mpk{column}vs": {"kind": "pmosHV", "w": 0.5, "l": 0.6, "d": f"vsc{column}", "g": c, "s": "vh", "b": "vdd"},
    }


SELECT = {name: row for column in range(COLUMNS) for name, row in _column(column).items()}

PROGRAMMER = {"vdd": "vdd", "vss": "vss", "vx": "vx", "vcg": "pvcg", "vtarg": "vtarg", "prog": "prog",
              "start": "start", "vs": "pvs", "vb1": "vb1", "iref": "iref"}
COLUMN_SELECT = {port: port for port in SELECT_PORTS}
ARRAY = {port: port for port in fgarray.PORTS}
ARRAY.update({"vb2": "iref", **{f"vdc{column}": "vd" for column in range(COLUMNS)}})


# pMOS in a VDD well inside an n-tap ring, nMOS inside a p-tap ring, each column's devices together
SELECT_REGIONS = [
    ("select_well", "ntap", "vdd", [f"{device}{column}p" for column in range(COLUMNS) for device in ("mi", "mcg", "mvs")]
     + [f"mpk{column}{line}" for column in range(COLUMNS) for line in ("cg", "vs")]),
    ("select_ring", "ptap", "vss", [f"{device}{column}n" for column in range(COLUMNS) for device in ("mi", "mcg", "mvs")]),
]
SELECT_TRACKS = (["vdd", "vh", "pvcg", "pvs"] + [f"{net}{column}" for column in range(COLUMNS) for net in ("c", "cb")]
                 + [f"{line}{column}" for column in range(COLUMNS) for line in ("vcgc", "vsc")] + ["vss"])

GAP = 12000
BUS_GAP = 1000
BUS_PITCH = 700
RISER_PITCH = 1000
RISER_WIDTH = 300
# an array end must lie this close to the array's bottom edge
EDGE = 2000

# Metal3 rows between the blocks below and the array, bottom to top. The bias rows sit lowest, under
# vss, and the select lines lie between vss and vdd, so that no edge of c or prog couples into iref,
# vb1, or the programmer's sense and drive lines.
BUS = (["iref", "vb1", "vx", "vh", "vss"] + [f"c{column}" for column in range(COLUMNS)] + ["prog", "vdd", "pvcg"]
       + [f"vcgc{column}" for column in range(COLUMNS)] + ["pvs"] + [f"vsc{column}" for column in range(COLUMNS)]
       + ["vd"])


def select_schematic():
    return common.schematic(SELECT_NAME, SELECT_PORTS, SELECT)


def select_layout():
    return common.layout_of(SELECT_NAME, select_draw)


def select_draw(top) -> dict:
    """Draw the column select into an empty cell; returns its Metal3 tracks by net."""
    return rows.draw_table(top, SELECT, SELECT_REGIONS, SELECT_TRACKS)


def schematic():
    module = h.Module(name=NAME)
    for port in PORTS:
        module.add(h.Port(name=port))
    nets = {*PROGRAMMER.values(), *COLUMN_SELECT.values(), *ARRAY.values()}
    for net in sorted(nets - set(PORTS)):
        module.add(h.Signal(name=net))
    for name, block, table in (("programmer", programmer.schematic(), PROGRAMMER),
                               ("colsel", select_schematic(), COLUMN_SELECT),
                               ("array", fgarray.schematic(), ARRAY)):
        instance = h.Instance(of=block, name=name)
        for port, net in table.items():
            instance.connect(port, getattr(module, net))
        module.add(instance)
    return module


def layout():
    layout, top = common.new_layout(NAME)
    draw(top)
    return layout, top


def draw(top) -> None:
    layout = top.layout()
    cells = {name: layout.create_cell(cell) for name, cell in
             (("programmer", programmer.NAME), ("colsel", SELECT_NAME), ("array", fgarray.NAME))}
    prog_tracks = programmer.draw(cells["programmer"])
    select_tracks = select_draw(cells["colsel"])
    array_ends = fgarray.draw(cells["array"])
    if set(BUS) != _joined():
        raise ValueError(f"bus rows {sorted(set(BUS) ^ _joined())} do not match the nets that join the blocks")

    # programmer at the origin, the column select to its right with the top tracks level, the array
    # centred above both past the bus
    prog_box, select_box, array_box = (cells[name].bbox() for name in ("programmer", "colsel", "array"))
    shifts = {"programmer": kdb.Trans(),
              "colsel": kdb.Trans(prog_box.right + GAP - select_box.left, prog_box.top - select_box.top)}
    below = prog_box + select_box.transformed(shifts["colsel"])
    bus = {net: below.top + BUS_GAP + RISER_WIDTH // 2 + n * BUS_PITCH for n, net in enumerate(BUS)}
    base = max(bus.values()) + RISER_WIDTH // 2 + BUS_GAP
    shifts["array"] = kdb.Trans(below.center().x - array_box.center().x, base - array_box.bottom)
    for name, cell in cells.items():
        instance = top.insert(kdb.CellInstArray(cell.cell_index(), shifts[name]))
        instance.set_property(pcells.NAME_PROPERTY, name)
    array_box = array_box.transformed(shifts["array"])
    ends = {port: (box.transformed(shifts["array"]), fgarray.port_metal(port)) for port, box in array_ends.items()}

    # array ends: straight down from the bottom edge to the bus
    reach = {net: [] for net in BUS}
    for port, net in ARRAY.items():
        if net not in bus:
            continue
        box, metal = ends[port]
        if box.bottom - array_box.bottom > EDGE:
            raise ValueError(f"fgarray {port} ends {box.bottom - array_box.bottom} nm above the bottom edge")
        x, y = box.center().x, box.center().y
        _riser(top, x, bus[net], y)
        if metal != "Metal4":
            route.via_stack(top, x, y, *sorted((metal, "Metal4"), key=tech.METALS.index), pads=False)
        reach[net].append(x)

    # block tracks: a riser from each, clear of every other riser
    # Every Metal4 riser gets an x of its own, so that no two meet whatever the order of the rows.
    taken = [x for places in reach.values() for x in places]
    for tracks, table, name in ((prog_tracks, PROGRAMMER, "programmer"), (select_tracks, COLUMN_SELECT, "colsel")):
        for port, net in table.items():
            if net not in bus:
                continue
            track = tracks[port].transformed(shifts[name])
            goal = sum(reach[net]) // len(reach[net]) if reach[net] else track.center().x
            x = _free(track, goal, taken)
            _riser(top, x, bus[net], track.center().y)
            route.via_stack(top, x, track.center().y, "Metal3", "Metal4", pads=False)
            reach[net].append(x)
            taken.append(x)

    for net, places in reach.items():
        route.wire(top, "Metal3", (min(places), bus[net]), (max(places), bus[net]), RISER_WIDTH)

    # labels of the ports and the array's inner nets
    for net in PORTS + LABELLED:
        if net in bus:
            route.label(top, "Metal3", net, min(reach[net]), bus[net])
        elif net in ends:
            box, metal = ends[net]
            route.label(top, metal, net, box.center().x, box.center().y)
        else:
            port = next(port for port, value in PROGRAMMER.items() if value == net)
            track = prog_tracks[port].transformed(shifts["programmer"])
            route.label(top, "Metal3", net, track.left + 100, track.center().y)


def _joined() -> set:
    """Nets that join two blocks, or two ports of one."""
    ends = [net for table in (PROGRAMMER, COLUMN_SELECT, ARRAY) for net in table.values()]
    return {net for net in ends if ends.count(net) > 1}


def _riser(top, x: int, bus_y: int, y: int) -> None:
    route.via_stack(top, x, bus_y, "Metal3", "Metal4", pads=False)
    route.wire(top, "Metal4", (x, bus_y), (x, y), RISER_WIDTH, extend=150)


def _free(track: kdb.Box, goal: int, taken: list) -> int:
    """The x along a track nearest to goal that keeps a riser pitch from every riser placed."""
    step = 10 * tech.grid_nm()
    low, high = track.left + RISER_PITCH // 2, track.right - RISER_PITCH // 2
    start = min(max(goal // step * step, low), high)
    for offset in range(0, high - low + step, step):
        for x in (start - offset, start + offset):
            if low <= x <= high and all(abs(x - other) >= RISER_PITCH for other in taken):
                return x
    raise ValueError(f"no room for a riser on the track {track}")


def main():
    common.write_block(select_schematic(), select_layout()[0], "blocks/fgserial.py")
    common.write_block(schematic(), layout()[0], "blocks/fgserial.py")


if __name__ == "__main__":
    main()
