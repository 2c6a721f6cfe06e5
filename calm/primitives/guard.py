"""p-tap and n-tap guard rings drawn around a box."""

import klayout.db as kdb

from calm import pcells, route, tech

ACTIV_WIDTH = 500
METAL_WIDTH = 360
CORNER_CLEARANCE = 300


def ring(cell: kdb.Cell, name: str, kind: str, inner: kdb.Box) -> pcells.Device:
    """A closed tap ring whose Activ starts at the edge of inner.

    kind is "ptap" (p+ in the substrate, under pSD) or "ntap" (n+, inside an n-well that the ring's
    NWell covers together with everything inside it). Terminal t holds the four Metal1 sides."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"no guard ring of kind {kind}")
    outer = inner.enlarged(ACTIV_WIDTH, ACTIV_WIDTH)
    _annulus(cell, "Activ", inner, ACTIV_WIDTH)
    centre = inner.enlarged(ACTIV_WIDTH // 2, ACTIV_WIDTH // 2)
    metal_inner = centre.enlarged(-(METAL_WIDTH // 2), -(METAL_WIDTH // 2))
    sides = _annulus(cell, "Metal1", metal_inner, METAL_WIDTH)
    _contacts(cell, centre)
    if kind == "ptap":
        margin = tech.nm(tech.rule("pSD_c"))
        _annulus(cell, "pSD", inner.enlarged(-margin, -margin), ACTIV_WIDTH + 2 * margin)
    else:
        margin = tech.snap(tech.nm(tech.rule("NW_e1")) + 80)
        route.box(cell, "NWell", *_edges(outer.enlarged(margin, margin)))
    device = pcells.Device(name, kind + "_ring", None)
    device.terminals["t"] = [("Metal1", side) for side in sides]
    device.outer = outer
    return device


def _edges(box: kdb.Box) -> tuple:
    return box.left, box.bottom, box.right, box.top


def _annulus(cell: kdb.Cell, layer: str, inner: kdb.Box, width: int) -> list:
    outer = inner.enlarged(width, width)
    return [
        route.box(cell, layer, outer.left, outer.bottom, outer.right, inner.bottom),
        route.box(cell, layer, outer.left, inner.top, outer.right, outer.top),
        route.box(cell, layer, outer.left, inner.bottom, inner.left, inner.top),
        route.box(cell, layer, inner.right, inner.bottom, outer.right, inner.top),
    ]


def _contacts(cell: kdb.Cell, centre: kdb.Box) -> None:
    """A row of contacts along the centre line of each side, clear of the corners."""
    size = tech.nm(tech.rule("Cnt_a"))
    pitch = tech.snap(size + tech.nm(tech.rule("Cnt_b")) + 20)
    for start, end, fixed, horizontal in (
        (centre.left, centre.right, centre.bottom, True),
        (centre.left, centre.right, centre.top, True),
        (centre.bottom, centre.top, centre.left, False),
        (centre.bottom, centre.top, centre.right, False),
    ):
        first, last = start + CORNER_CLEARANCE + size, end - CORNER_CLEARANCE - size
        count = max(1, (last - first) // pitch + 1)
        offset = tech.snap((last - first - (count - 1) * pitch) // 2)
        for n in range(count):
            along = first + offset + n * pitch
            x, y = (along, fixed) if horizontal else (fixed, along)
            route.centred(cell, "Cont", x, y, size, size)


def enclosure(device_boxes: list, margin: int) -> kdb.Box:
    """The box that a ring must go round to clear every listed box by margin."""
    total = kdb.Box()
    for item in device_boxes:
        total += item
    return total.enlarged(margin, margin)
