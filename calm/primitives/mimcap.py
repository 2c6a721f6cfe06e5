"""The MIM control-gate capacitor. Its top plate is the floating node, and the Metal5 bottom plate
under it shields that plate from the substrate."""

import klayout.db as kdb

from calm import pcells, route, tech

# The top plate leaves on TopMetal1 over a Metal5 island this far from the bottom plate
ISLAND_GAP = 2500
# The bottom plate is reached through a Metal5 tab this long below the capacitor
TAB_LENGTH = 1500
TAB_WIDTH = 1000


def control_gate_cap(cell: kdb.Cell, name: str, w: float, l: float, x: int, y: int) -> pcells.Device:
    """A cmim of w x l um with the MIM's lower left corner at (x, y).

    Terminals: plate is the Metal5 island from which the floating top plate is reached (via TopVia1 and a
    TopMetal1 strap), shield is the end of a Metal5 tab off the bottom plate. floating names the terminal
    that carries the floating net."""
    device = pcells.cmim(cell, name, w, l, x, y)
    bottom = device.box("bottom")
    top = device.box("top")
    strap = tech.snap(tech.nm(tech.rule("TM1_a")))

    island_x = bottom.left - ISLAND_GAP
    island_y = top.center().y
    pads = route.via_stack(cell, island_x, island_y, "Metal4", "TopMetal1")
    route.wire(cell, "TopMetal1", (island_x, island_y), (top.left + strap, island_y), strap, extend=0)

    tab_x = bottom.center().x
    tab_y = bottom.bottom - TAB_LENGTH
    route.wire(cell, "Metal5", (tab_x, tab_y), (tab_x, bottom.bottom + TAB_WIDTH), TAB_WIDTH, extend=TAB_WIDTH // 2)
    shield = route.via_stack(cell, tab_x, tab_y, "Metal4", "Metal5")

    device.terminals["plate"] = [("Metal4", pads["Metal4"])]
    device.terminals["shield"] = [("Metal4", shield["Metal4"])]
    device.floating = ["top", "plate"]
    return device
