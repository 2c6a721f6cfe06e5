"""The kit's SG13_dev PCells placed from plain Python, with named terminal shapes."""

from dataclasses import dataclass, field

import klayout.db as kdb

from calm import geometry, tech

# GDS property that carries a device's instance name, so checks can name the device they judge
NAME_PROPERTY = 1

MOS = {"pmosHV": "sg13_hv_pmos", "nmosHV": "sg13_hv_nmos", "pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos"}


@dataclass
class Device:
    """A placed device: its instance and its terminals as (metal, box) in the parent's nm."""

    name: str
    kind: str
    instance: kdb.Instance
    terminals: dict = field(default_factory=dict)

    def shapes(self, terminal: str) -> list:
        try:
            return self.terminals[terminal]
        except KeyError:
            raise KeyError(f"{self.name} ({self.kind}) has no terminal {terminal}") from None

    def box(self, terminal: str, index: int = 0) -> kdb.Box:
        return self.shapes(terminal)[index][1]

    def bbox(self) -> kdb.Box:
        return self.instance.bbox()


def um(value: float) -> str:
    """A PCell length parameter, as the kit writes it."""
    return f"{round(value * 1000)}n"


def place(cell: kdb.Cell, pcell: str, params: dict, x: int = 0, y: int = 0, rotation: int = 0,
          name: str | None = None) -> kdb.Instance:
    layout = cell.layout()
    tech.load_pcells()
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise tech.KitError(f"SG13_dev has no PCell {pcell}")
    instance = cell.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans(rotation, False, x, y)))
    if name:
        instance.set_property(NAME_PROPERTY, name)
    return instance


def _boxes(instance: kdb.Instance, name: str, purpose: str = "drawing") -> list:
    layout = instance.cell.layout()
    index = layout.find_layer(*tech.layer(name, purpose))
    if index is None:
        return []
    found = kdb.Region(instance.cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().transformed(instance.trans) for polygon in found.each()), key=lambda b: (b.left, b.bottom))


def mos(cell: kdb.Cell, name: str, kind: str, w: float, l: float, ng: int = 1, x: int = 0, y: int = 0) -> Device:
    """A MOS PCell at (x, y), Activ's lower left corner, gates vertical.

    Terminals: s and d are the Metal1 strips over the diffusions, left to right s, d, s, ...;
    g is a Metal1 pad over a poly head above Activ that joins every finger."""
    if kind not in MOS:
        raise ValueError(f"no MOS PCell {kind}")
    width = w / ng
    instance = place(cell, kind, {"w": um(w), "l": um(l), "ng": str(ng)}, x, y, name=name)
    device = Device(name, kind, instance)
    strips = [b for b in _boxes(instance, "Metal1") if b.height() >= tech.nm(width) - 1]
    gates = _boxes(instance, "GatPoly")
    if len(strips) != ng + 1 or len(gates) != ng:
        raise tech.KitError(f"{kind} drew {len(strips)} diffusion strips and {len(gates)} gates for ng={ng}")
    device.terminals["s"] = [("Metal1", b) for b in strips[0::2]]
    device.terminals["d"] = [("Metal1", b) for b in strips[1::2]]
    device.terminals["g"] = [("Metal1", _gate_head(cell, gates, y + tech.nm(width)))]
    device.terminals["gate_poly"] = [("GatPoly", b) for b in gates]
    activ = _boxes(instance, "Activ")[0]
    device.terminals["channel"] = [("Activ", b & activ) for b in gates]
    return device


def _gate_head(cell: kdb.Cell, gates: list, activ_top: int) -> kdb.Box:
    """Poly bar over the gate ends, with one contact and a Metal1 pad above the middle finger."""
    endcap = tech.nm(tech.rule("Gat_c"))
    contact = tech.nm(tech.rule("Cnt_a"))
    poly_enclosure = tech.nm(tech.rule("Cnt_d"))
    metal_space = tech.nm(tech.rule("M1_b"))
    pad = geometry.area_pad("Metal1")
    # The pad must clear the diffusion strips, which end at the top of Activ.
    pad_bottom = activ_top + metal_space + 2 * tech.grid_nm()
    centre_y = pad_bottom + pad // 2
    middle = gates[len(gates) // 2]
    centre_x = middle.center().x
    head_half = max(contact // 2 + poly_enclosure, middle.width() // 2)
    geometry.box(cell, "GatPoly", gates[0].left, activ_top + endcap, gates[-1].right, centre_y + contact // 2 + poly_enclosure)
    geometry.box(cell, "GatPoly", centre_x - head_half, activ_top + endcap, centre_x + head_half, centre_y + contact // 2 + poly_enclosure)
    geometry.centred(cell, "Cont", centre_x, centre_y, contact, contact)
    return geometry.centred(cell, "Metal1", centre_x, centre_y, pad, pad)


def cmim(cell: kdb.Cell, name: str, w: float, l: float, x: int = 0, y: int = 0) -> Device:
    """A MIM capacitor with the MIM's lower left corner at (x, y).

    Terminals: top is the TopMetal1 plate (PLUS), bottom is the Metal5 plate under it (MINUS)."""
    instance = place(cell, "cmim", {"w": um(w), "l": um(l)}, x, y, name=name)
    device = Device(name, "cmim", instance)
    device.terminals["top"] = [("TopMetal1", b) for b in _boxes(instance, "TopMetal1")]
    device.terminals["bottom"] = [("Metal5", b) for b in _boxes(instance, "Metal5")]
    device.terminals["mim"] = [("MIM", b) for b in _boxes(instance, "MIM")]
    return device


def tap(cell: kdb.Cell, name: str, kind: str, w: float, l: float, x: int = 0, y: int = 0) -> Device:
    """A ptap1 or ntap1 with its lower left corner at (x, y); terminal t is its Metal1."""
    if kind not in ("ptap1", "ntap1"):
        raise ValueError(f"no tap PCell {kind}")
    instance = place(cell, kind, {"w": um(w), "l": um(l)}, x, y, name=name)
    device = Device(name, kind, instance)
    device.terminals["t"] = [("Metal1", b) for b in _boxes(instance, "Metal1")]
    return device


def mos_facing(cell: kdb.Cell, name: str, row: dict, x: int, y: int, outward: str, head_down: bool = False) -> Device:
    """A device of a table row with Activ's lower left corner at (x, y) and its terminal on net outward
    at the left, its gate head turned down if asked.

    The device is drawn in a cell of its own and placed mirrored as needed; its terminals are in
    cell's coordinates, with outer and inner naming the left and right diffusion strips."""
    holder = cell.layout().create_cell(f"{cell.name}_{name}")
    device = mos(holder, name, row["kind"], row["w"], row["l"], row.get("ng", 1))
    length = device.box("s").left + device.box("d").right
    place = kdb.Trans(x, y)
    if row["s"] != outward:
        place = place * kdb.Trans(kdb.Trans.M90, length, 0)
    if head_down:
        place = place * kdb.Trans(kdb.Trans.M0, 0, tech.nm(row["w"]))
    cell.insert(kdb.CellInstArray(holder.cell_index(), place))
    device.terminals = {terminal: [(layer, shape.transformed(place)) for layer, shape in shapes]
                        for terminal, shapes in device.terminals.items()}
    outer, inner = sorted((device.box("s"), device.box("d")), key=lambda strip: strip.left)
    device.terminals["outer"] = [("Metal1", outer)]
    device.terminals["inner"] = [("Metal1", inner)]
    return device
