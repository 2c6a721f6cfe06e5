"""fgtrim: the floating-gate cell and its programmer, laid out whole; the signed-off trim block.

Usage: python -m blocks.fgtrim   (writes build/gds/fgtrim.gds and build/netlist/fgtrim.spice)"""

import hdl21 as h
import klayout.db as kdb

from blocks import common, fgcell, programmer
from calm import pcells, route

NAME = "fgtrim"
PORTS = ["vdd", "vss", "vx", "vd", "vtun", "vtarg", "vcg", "iref", "prog", "start"]

# Net of fgtrim on each port of the two blocks
CELL = {"vss": "vss", "vx": "vx", "vd": "vd", "vtun": "vtun", "vcg": "vcg", "vs": "vs", "fg": "fg",
        "vb1": "vb1", "vb2": "iref"}
PROGRAMMER = {"vdd": "vdd", "vss": "vss", "vx": "vx", "vcg": "vcg", "vtarg": "vtarg", "prog": "prog",
              "start": "start", "vs": "vs", "vb1": "vb1", "iref": "iref"}
# fg connects to nothing outside the cell; it and vs are labelled so that benches can reach them
LABELLED = ["fg", "vs"]

GAP = 12000
RISER_PITCH = 1000
RISER_WIDTH = 300


def schematic():
    module = h.Module(name=NAME)
    for port in PORTS:
        module.add(h.Port(name=port))
    for net in sorted({*CELL.values(), *PROGRAMMER.values()} - set(PORTS)):
        module.add(h.Signal(name=net))
    for name, block, table in (("cell", fgcell.schematic(), CELL), ("prog", programmer.schematic(), PROGRAMMER)):
        instance = h.Instance(of=block, name=name)
        for port, net in table.items():
            instance.connect(port, getattr(module, net))
        module.add(instance)
    return module


def draw(top) -> None:
    layout = top.layout()
    prog_cell, cell_cell = layout.create_cell(programmer.NAME), layout.create_cell(fgcell.NAME)
    prog_tracks = programmer.draw(prog_cell)
    cell_tracks = fgcell.draw(cell_cell)

    # programmer at the origin; fgcell to its right, its channel above the programmer's
    prog_box = prog_cell.bbox()
    lowest = min(track.bottom for track in cell_tracks.values())
    highest = max(track.top for track in prog_tracks.values())
    shift = kdb.Trans(prog_box.right + GAP - cell_cell.bbox().left, max(0, highest + 1000 - lowest))
    for cell, place, name in ((prog_cell, kdb.Trans(), "prog"), (cell_cell, shift, "cell")):
        instance = top.insert(kdb.CellInstArray(cell.cell_index(), place))
        instance.set_property(pcells.NAME_PROPERTY, name)
    cell_tracks = {net: track.transformed(shift) for net, track in cell_tracks.items()}

    # shared nets: each track runs into the gap, where a Metal4 riser joins the two
    shared = [net for net in sorted(set(CELL.values()) & set(PROGRAMMER.values()))]
    ends = {}
    for n, net in enumerate(shared):
        x = prog_box.right + 3000 + n * RISER_PITCH
        lower = _track(prog_tracks, PROGRAMMER, net)
        upper = _track(cell_tracks, CELL, net)
        y_low, y_high = lower.center().y, upper.center().y
        route.box(top, "Metal3", lower.right - 100, lower.bottom, x + 200, lower.top)
        route.box(top, "Metal3", x - 200, upper.bottom, upper.left + 100, upper.top)
        for y in (y_low, y_high):
            route.via_stack(top, x, y, "Metal3", "Metal4", pads=False)
        route.wire(top, "Metal4", (x, y_low), (x, y_high), RISER_WIDTH, extend=150)
        ends[net] = (x, y_low)

    # labels of the ports and of the nets that benches probe
    for net in PORTS + LABELLED:
        if net in ends:
            x, y = ends[net]
            route.label(top, "Metal3", net, x - 100, y)
            continue
        track = _track(cell_tracks, CELL, net) if net in CELL.values() else _track(prog_tracks, PROGRAMMER, net)
        route.label(top, "Metal3", net, track.left + 100, track.center().y)


def _track(tracks: dict, table: dict, net: str) -> kdb.Box:
    ports = [port for port, value in table.items() if value == net]
    found = [tracks[port] for port in ports if port in tracks]
    if not found:
        raise KeyError(f"no track carries {net}")
    return found[0]


def layout():
    layout, top = common.new_layout(NAME)
    draw(top)
    return layout, top


def main():
    common.write_block(schematic(), layout()[0], "blocks/fgtrim.py")


if __name__ == "__main__":
    main()
