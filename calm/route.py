"""Wires, via stacks, labels and pins on the SG13G2 metal stack. Coordinates are in nm."""

import klayout.db as kdb

from calm import pcells, tech
from calm.geometry import area_pad, box, centred, layer_index


def wire(cell: kdb.Cell, name: str, start: tuple, end: tuple, width: int, extend: int | None = None) -> kdb.Box:
    """A straight wire, horizontal or vertical, extended past both ends by half its width unless told."""
    (x0, y0), (x1, y1) = start, end
    if x0 != x1 and y0 != y1:
        raise ValueError(f"wire on {name} from {start} to {end} is not straight")
    reach = width // 2 if extend is None else extend
    half = width // 2
    if y0 == y1:
        return box(cell, name, min(x0, x1) - reach, y0 - half, max(x0, x1) + reach, y0 + width - half)
    return box(cell, name, x0 - half, min(y0, y1) - reach, x0 + width - half, max(y0, y1) + reach)


def via_stack(cell: kdb.Cell, x: int, y: int, bottom: str, top: str, pads: bool = True) -> dict:
    """The kit's via stack at (x, y). With pads, square pads give every metal its minimum area.

    Returns the pad of each metal of the stack (empty without pads)."""
    order = tech.METALS
    if order.index(bottom) >= order.index(top):
        raise ValueError(f"via stack from {bottom} to {top} climbs no metal")
    pcells.place(cell, "via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}, x, y)
    drawn = {}
    for metal in order[order.index(bottom):order.index(top) + 1] if pads else []:
        side = area_pad(metal)
        drawn[metal] = centred(cell, metal, x, y, side, side)
    return drawn


def contact_row(cell: kdb.Cell, left: int, right: int, bottom: int) -> None:
    """A row of contacts along a tap's Activ from left to right, centred, their bottoms at y = bottom."""
    contact, enclosure = tech.nm(tech.rule("Cnt_a")), tech.nm(tech.rule("Cnt_c"))
    pitch = contact + tech.nm(tech.rule("Cnt_b"))
    count = (right - left - 2 * enclosure - contact) // pitch + 1
    start = left + tech.snap((right - left - (count - 1) * pitch - contact) / 2)
    for n in range(count):
        x = start + n * pitch
        box(cell, "Cont", x, bottom, x + contact, bottom + contact)


def label(cell: kdb.Cell, metal: str, text: str, x: int, y: int) -> None:
    """A net label on a metal, of the text purpose that the kit's LVS reads."""
    cell.shapes(layer_index(cell.layout(), metal, "text")).insert(kdb.Text(text, x, y))


def pin(cell: kdb.Cell, metal: str, text: str, shape: kdb.Box) -> None:
    """A pin shape with its label at the centre."""
    cell.shapes(layer_index(cell.layout(), metal, "pin")).insert(shape)
    centre = shape.center()
    label(cell, metal, text, centre.x, centre.y)


class Channel:
    """A routing channel of horizontal Metal3 tracks, one a net, fed by Metal2 drops from below.

    Each drop climbs from a Metal1 or Metal2 point to its net's track. Tracks are drawn by finish(),
    from the leftmost to the rightmost drop of their net, with the net's label."""

    WIRE = 240
    TRACK = 300
    PITCH = 700

    def __init__(self, cell: kdb.Cell, nets: list, base: int):
        self.cell = cell
        self.rows = {net: base + n * self.PITCH for n, net in enumerate(nets)}
        self.reach = {net: [] for net in nets}
        self.top = base + (len(nets) - 1) * self.PITCH + self.TRACK

    def y(self, net: str) -> int:
        return self.rows[net]

    def drop(self, net: str, x: int, y: int, metal: str = "Metal1") -> None:
        track = self.rows[net]
        if y >= track:
            raise ValueError(f"drop for {net} at ({x}, {y}) starts above its track")
        if metal == "Metal1":
            via_stack(self.cell, x, y, "Metal1", "Metal2", pads=False)
        wire(self.cell, "Metal2", (x, y), (x, track), self.WIRE, extend=150)
        via_stack(self.cell, x, track, "Metal2", "Metal3", pads=False)
        self.reach[net].append(x)

    def rise(self, net: str, x: int, to: int) -> None:
        """Leave the track upwards on Metal4 at x, up to y = to."""
        track = self.rows[net]
        via_stack(self.cell, x, track, "Metal3", "Metal4", pads=False)
        wire(self.cell, "Metal4", (x, track), (x, to), self.WIRE, extend=150)
        self.reach[net].append(x)

    def finish(self) -> dict:
        tracks = {}
        for net, places in self.reach.items():
            if not places:
                raise ValueError(f"track {net} has no drop")
            y = self.rows[net]
            left, right = min(places) - 200, max(places) + 200
            short = area_pad("Metal3") ** 2 // self.TRACK - (right - left)
            if short > 0:
                right += tech.snap(short)
            tracks[net] = box(self.cell, "Metal3", left, y - self.TRACK // 2, right, y + self.TRACK - self.TRACK // 2)
            label(self.cell, "Metal3", net, left + 100, y)
        return tracks
