"""Boxes and pads on named SG13G2 layers. Coordinates are in nm."""

import klayout.db as kdb

from calm import tech


def layer_index(layout: kdb.Layout, name: str, purpose: str = "drawing") -> int:
    number, datatype = tech.layer(name, purpose)
    return layout.layer(number, datatype)


def box(cell: kdb.Cell, name: str, left: int, bottom: int, right: int, top: int, purpose: str = "drawing") -> kdb.Box:
    shape = kdb.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
    cell.shapes(layer_index(cell.layout(), name, purpose)).insert(shape)
    return shape


def centred(cell: kdb.Cell, name: str, x: int, y: int, width: int, height: int, purpose: str = "drawing") -> kdb.Box:
    return box(cell, name, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2, purpose)


def area_pad(metal: str) -> int:
    """Side of the smallest square pad on a metal that meets its minimum area."""
    if metal == "TopMetal1":
        return tech.snap(tech.nm(tech.rule("TM1_a")))
    area = tech.rule("M1_d" if metal == "Metal1" else "Mn_d") * 1e6
    side = tech.nm(tech.rule("M1_a" if metal == "Metal1" else "Mn_a"))
    while side * side < area:
        side += tech.grid_nm()
    return tech.snap(side + 2 * tech.grid_nm())
