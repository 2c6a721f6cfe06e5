"""sram6t: the 6T bitcell of the trim-code SRAM on sg13_lv devices, and a 2 x 2 tile of it.

Usage: python -m blocks.sram6t   (writes build/gds/sram6t.gds, build/gds/sram6t_tile2x2.gds and their netlists)"""

import math
from dataclasses import dataclass

import hdl21 as h
import klayout.db as kdb

from blocks import common
from calm import geometry, pcells, route, tech

NAME = "sram6t"
TILE = "sram6t_tile2x2"
PORTS = ["vdd", "vss", "wl", "bl", "blb"]
# q and qb connect to nothing outside the cell; they are labelled so that benches can reach them
LABELLED = ["q", "qb"]

# Sizes in um
DEVICES = {
    "pd_l": {"kind": "nmos", "w": 0.8, "l": 0.13, "d": "q", "g": "qb", "s": "vss", "b": "vss"},
    "pd_r": {"kind": "nmos", "w": 0.8, "l": 0.13, "d": "qb", "g": "q", "s": "vss", "b": "vss"},
    "pu_l": {"kind": "pmos", "w": 0.3, "l": 0.13, "d": "q", "g": "qb", "s": "vdd", "b": "vdd"},
    "pu_r": {"kind": "pmos", "w": 0.3, "l": 0.13, "d": "qb", "g": "q", "s": "vdd", "b": "vdd"},
    "ax_l": {"kind": "nmos", "w": 0.4, "l": 0.13, "d": "bl", "g": "wl", "s": "q", "b": "vss"},
    "ax_r": {"kind": "nmos", "w": 0.4, "l": 0.13, "d": "blb", "g": "wl", "s": "qb", "b": "vss"},
}

# Boundary: VSS on Metal1 along the bottom edge and VDD on Metal1 along the top edge, each shared
# with the row mirrored against it; WL on Metal1 across the full width; BL and BLB on Metal2 over
# the full height, held inside the side edges, so that mirrored columns keep BL from BL and BLB
# from BLB. VSS and VDD also run down the cell on Metal3, so that the rails of an array are joined
# by metal and not only through the substrate. Every shape lies inside the boundary, and a well,
# implant or rail that meets an edge runs along all of it, so that it merges with the mirrored
# neighbour's.
#
# Taps: every cell has a p-tap under its VSS rail and an n-tap under its VDD rail. The cell is a
# few um across, so every device is far within the 20 um of LU.a and LU.b, and the cell is clean
# alone as well as in an array. The n-well of the pull-ups runs up to the top edge and merges with
# the well of the row above.
#
# Each half holds, from its side edge inwards, the access device and the pull-down, with the
# pull-up above the pull-down and its gate head turned down onto the pull-down's, so that one poly
# line is the inverter's gate. The left half links q to the right gates at the height of the
# pull-down gate pads and the right half links qb at the height of the pull-up pads, so the two
# links never meet; the word line runs between them.

WIRE = 200
WORD_LINE = 240
BIT_LINE = 240
SUPPLY_LINE = 240
VIA_PAD = 290

# (row, column) of each cell in the tile
TILE_PLACES = [(0, 0), (0, 1), (1, 0), (1, 1)]
TILE_PORTS = ["vdd", "vss", "wl0", "wl1", "bl0", "blb0", "bl1", "blb1"]


@dataclass
class Half:
    """One side of the cell: its place from the drawing of the left half, and its nets and devices."""

    name: str
    trans: kdb.Trans
    node: str
    line: str
    access: str
    pull_down: str
    pull_up: str


HALVES = [
    ("left", "q", "bl", "ax_l", "pd_l", "pu_l"),
    ("right", "qb", "blb", "ax_r", "pd_r", "pu_r"),
]


def schematic(devices: dict = DEVICES) -> h.Module:
    return common.schematic(NAME, PORTS, devices)


def tile_schematic(devices: dict = DEVICES) -> h.Module:
    """Four cells as an array connects them: each row has its word line, each column its bit lines."""
    cell = schematic(devices)
    module = h.Module(name=TILE)
    for port in TILE_PORTS:
        module.add(h.Port(name=port))
    for row, column in TILE_PLACES:
        nets = {"vdd": "vdd", "vss": "vss", "wl": f"wl{row}", "bl": f"bl{column}", "blb": f"blb{column}"}
        instance = h.Instance(of=cell, name=f"r{row}c{column}")
        for port, net in nets.items():
            instance.connect(port, getattr(module, net))
        module.add(instance)
    return module


def _rule(name: str) -> int:
    return tech.nm(tech.rule(name))


def _measure(row: dict) -> dict:
    """Activ length and gate head of the kit's PCell for one row, from a device drawn aside."""
    _, cell = common.new_layout("probe")
    device = pcells.mos(cell, "probe", row["kind"], row["w"], row["l"], row.get("ng", 1))
    activ_top = tech.nm(row["w"])
    return {
        "length": device.box("s").left + device.box("d").right,
        "head": device.box("g").top - activ_top,
        "gate_pad": device.box("g").center().y - activ_top,
        "strip": device.box("s").center().x,
    }


def plan(devices: dict = DEVICES) -> dict:
    """Positions in nm of the left half's columns and of the rows, from the widths of the table."""
    if len({row["l"] for row in devices.values()}) != 1:
        raise ValueError("the cell lines up the gates of each inverter, so its devices need one length")
    size = {name: tech.nm(row["w"]) for name, row in devices.items()}
    kit = _measure(devices["pd_l"])
    space = _rule("Act_b")
    metal_space = _rule("M1_b")
    tap = _rule("Cnt_a") + 2 * _rule("Cnt_c")
    found = {"tap": tap, "gate_pad": kit["gate_pad"]}

    # Columns: half an Activ space at the side edge and at the centre
    found["access_x"] = space // 2
    found["pull_x"] = found["access_x"] + kit["length"] + space
    found["centre"] = found["pull_x"] + kit["length"] + space // 2
    found["width"] = 2 * found["centre"]
    found["line_x"] = found["access_x"] + kit["strip"]
    found["supply_x"] = found["pull_x"] + kit["length"] - kit["strip"]

    # Rows: p-tap, nMOS with their tops aligned, gate pads, word line, pMOS pads, pMOS, n-tap
    found["ptap"] = space // 2
    found["psd_top"] = found["ptap"] + tap + _rule("pSD_c1")
    nmos = max(size[name] for name in ("pd_l", "pd_r", "ax_l", "ax_r"))
    found["n_top"] = found["psd_top"] + _rule("pSD_j") + nmos
    found["word_bottom"] = found["n_top"] + kit["head"] + metal_space
    found["word_top"] = found["word_bottom"] + WORD_LINE
    found["pu_bottom"] = found["word_top"] + metal_space + kit["head"]
    pu_top = found["pu_bottom"] + max(size["pu_l"], size["pu_r"])
    # The pull-up's pSD reaches pSD.i above its Activ; the n-tap keeps pSD.d1 from it.
    found["ntap"] = pu_top + _rule("pSD_i") + _rule("pSD_d1") + 2 * tech.grid_nm()
    found["height"] = found["ntap"] + tap + _rule("NW_e")
    found["well"] = tech.snap((found["n_top"] + found["pu_bottom"]) / 2)
    return found


def draw(top: kdb.Cell, devices: dict = DEVICES) -> kdb.Box:
    """Draw the cell into an empty cell; returns its boundary, which holds every shape."""
    at = plan(devices)
    width, height = at["width"], at["height"]
    _taps(top, at)
    route.box(top, "Metal1", 0, at["word_bottom"], width, at["word_top"])

    # Supply lines over the pull-down and pull-up sources
    _supply_line(top, at["supply_x"], 0, height)
    _supply_line(top, width - at["supply_x"], height, height)

    links = {"left": at["n_top"] + at["gate_pad"], "right": at["pu_bottom"] - at["gate_pad"]}
    places = {"left": kdb.Trans(), "right": kdb.Trans(kdb.Trans.M90, width, 0)}
    for name, *nets in HALVES:
        _draw_half(top, Half(name, places[name], *nets), devices, at, links[name])

    route.label(top, "Metal1", "vss", at["centre"], _rule("M1_b"))
    route.label(top, "Metal1", "vdd", at["centre"], height - _rule("M1_b"))
    route.label(top, "Metal1", "wl", at["centre"], (at["word_bottom"] + at["word_top"]) // 2)
    return kdb.Box(0, 0, width, height)


def _taps(top: kdb.Cell, at: dict) -> None:
    width, height, tap = at["width"], at["height"], at["tap"]
    enclosure, endcap = _rule("Cnt_c"), _rule("M1_c1")

    # p-tap under VSS; half an Activ space from the side edges
    inset = _rule("Act_b") // 2
    route.box(top, "Activ", inset, at["ptap"], width - inset, at["ptap"] + tap)
    route.box(top, "pSD", 0, 0, width, at["psd_top"])
    route.contact_row(top, inset, width - inset, at["ptap"] + enclosure)
    route.box(top, "Metal1", 0, 0, width, at["ptap"] + tap - enclosure + endcap)

    # n-tap under VDD, NW.e inside the well at the side edges
    inset = _rule("NW_e")
    route.box(top, "Activ", inset, at["ntap"], width - inset, at["ntap"] + tap)
    route.box(top, "NWell", 0, at["well"], width, height)
    route.contact_row(top, inset, width - inset, at["ntap"] + enclosure)
    route.box(top, "Metal1", 0, at["ntap"] + enclosure - endcap, width, height)




def _via1(cell: kdb.Cell, x: int, y: int) -> None:
    """A Via1 with a Metal1 pad that encloses it by the endcap on every side."""
    size = _rule("V1_a")
    route.centred(cell, "Via1", x, y, size, size)
    route.centred(cell, "Metal1", x, y, VIA_PAD, VIA_PAD)


def _strip_via(cell: kdb.Cell, strip: kdb.Box, end: int) -> kdb.Box:
    """A Via1 on a diffusion strip next to its end at y = end, on a Metal1 pad that meets M1.d alone.

    A strip of the narrowest device is too small for M1.d even with a square via pad on it."""
    tall = max(VIA_PAD, tech.snap(math.ceil(tech.rule("M1_d") * 1e6 / VIA_PAD)))
    x = strip.center().x
    inward = -1 if end >= strip.top else 1
    route.centred(cell, "Via1", x, end + inward * VIA_PAD // 2, _rule("V1_a"), _rule("V1_a"))
    return route.box(cell, "Metal1", x - VIA_PAD // 2, end, x + VIA_PAD // 2, end + inward * tall)


def _supply_line(cell: kdb.Cell, x: int, edge: int, height: int) -> None:
    """A Metal3 line over the full height, stacked down onto the rail along the edge at y = edge.

    The vias keep half their space from the edge, clear of the mirrored cell's on the same rail."""
    pad = geometry.area_pad("Metal2")
    inward = 1 if edge == 0 else -1
    reach = tech.snap((max(_rule("V1_b"), _rule("Vn_b")) + _rule("V1_a")) / 2)
    route.centred(cell, "Via1", x, edge + inward * reach, _rule("V1_a"), _rule("V1_a"))
    route.centred(cell, "Via2", x, edge + inward * reach, _rule("Vn_a"), _rule("Vn_a"))
    route.box(cell, "Metal2", x - pad // 2, edge, x + pad // 2, edge + inward * pad)
    route.box(cell, "Metal3", x - SUPPLY_LINE // 2, 0, x + SUPPLY_LINE // 2, height)




def _draw_half(top: kdb.Cell, half: Half, devices: dict, at: dict, link: int) -> None:
    """One half, drawn as the left half in a cell of its own that half.trans places."""
    drawing = top.layout().create_cell(f"{top.name}_{half.name}")
    top.insert(kdb.CellInstArray(drawing.cell_index(), half.trans))
    access, pull_down, pull_up = (devices[name] for name in (half.access, half.pull_down, half.pull_up))
    n_top, pu_bottom, height = at["n_top"], at["pu_bottom"], at["height"]

    # Devices, drains outwards
    ax = pcells.mos_facing(drawing, half.access, access, at["access_x"], n_top - tech.nm(access["w"]), access["d"])
    pd = pcells.mos_facing(drawing, half.pull_down, pull_down, at["pull_x"], n_top - tech.nm(pull_down["w"]), pull_down["d"])
    pu = pcells.mos_facing(drawing, half.pull_up, pull_up, at["pull_x"], pu_bottom, pull_up["d"], head_down=True)

    # Inverter gate from the pull-down's head to the pull-up's
    gate_x = pd.box("g").center().x
    head = _rule("Cnt_a") // 2 + _rule("Cnt_d")
    route.box(drawing, "GatPoly", gate_x - head, pd.box("gate_poly").top, gate_x + head, pu.box("gate_poly").bottom)

    # Bit line over the access device's outer strip
    line_x = ax.box("outer").center().x
    _strip_via(drawing, ax.box("outer"), n_top)
    route.box(drawing, "Metal2", line_x - BIT_LINE // 2, 0, line_x + BIT_LINE // 2, height)

    # Storage node: access and pull-down drains joined on Metal1, a Metal2 riser to the pull-up drain
    node_x = pd.box("outer").center().x
    pad = _strip_via(drawing, pd.box("outer"), n_top)
    route.box(drawing, "Metal1", ax.box("inner").left, pad.bottom, pad.right, n_top)
    _strip_via(drawing, pu.box("outer"), pu_bottom)
    endcap = _rule("V1_a") // 2 + _rule("V1_c1")
    route.box(drawing, "Metal2", node_x - WIRE // 2, n_top - VIA_PAD // 2 - endcap, node_x + WIRE // 2,
              pu_bottom + VIA_PAD // 2 + endcap)

    # Cross link: Metal2 to the centre, then Metal1 to the gate pad of the other half
    centre = at["centre"]
    route.box(drawing, "Metal2", node_x, link - WIRE // 2, centre + endcap, link + WIRE // 2)
    _via1(drawing, centre, link)
    route.box(drawing, "Metal1", centre, link - WIRE // 2, at["width"] - gate_x, link + WIRE // 2)

    # Sources to the rails
    strip = pd.box("inner")
    route.box(drawing, "Metal1", strip.left, 0, strip.right, strip.top)
    strip = pu.box("inner")
    route.box(drawing, "Metal1", strip.left, strip.bottom, strip.right, height)

    # Access gate pad up to the word line
    gate = ax.box("g")
    route.box(drawing, "Metal1", gate.left, gate.bottom, gate.right, at["word_bottom"])

    # Labels, in the top cell
    for net, x, y in ((half.line, line_x, height // 2), (half.node, node_x, (n_top + pu_bottom) // 2)):
        point = half.trans * kdb.Point(x, y)
        route.label(top, "Metal2", net, point.x, point.y)


def layout(devices: dict = DEVICES):
    layout, top = common.new_layout(NAME)
    draw(top, devices)
    return layout, top


def tile_layout(devices: dict = DEVICES):
    """The tile: the cell four times, mirrored about the edges it shares as an array places it."""
    layout, top = common.new_layout(TILE)
    cell = layout.create_cell(NAME)
    boundary = draw(cell, devices)
    width, height = boundary.width(), boundary.height()
    for row, column in TILE_PLACES:
        place = kdb.Trans()
        if column:
            place = kdb.Trans(kdb.Trans.M90, 2 * width, 0) * place
        if row:
            place = kdb.Trans(kdb.Trans.M0, 0, 2 * height) * place
        instance = top.insert(kdb.CellInstArray(cell.cell_index(), place))
        instance.set_property(pcells.NAME_PROPERTY, f"r{row}c{column}")

    # Ports on the rails and lines of the cells
    at = plan(devices)
    word = (at["word_bottom"] + at["word_top"]) // 2
    route.label(top, "Metal1", "vss", at["centre"], _rule("M1_b"))
    route.label(top, "Metal1", "vdd", at["centre"], height - _rule("M1_b"))
    route.label(top, "Metal1", "wl0", at["centre"], word)
    route.label(top, "Metal1", "wl1", at["centre"], 2 * height - word)
    for column in (0, 1):
        for net, x in ((f"bl{column}", at["line_x"]), (f"blb{column}", width - at["line_x"])):
            route.label(top, "Metal2", net, 2 * width - x if column else x, height // 2)
    return layout, top, boundary


def main():
    common.write_block(schematic(), layout()[0], "blocks/sram6t.py")
    common.write_block(tile_schematic(), tile_layout()[0], "blocks/sram6t.py")


if __name__ == "__main__":
    main()
