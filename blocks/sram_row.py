"""sram_row and sram_control: the word-line decoder and driver of one row of the trim-code SRAM,
pitch-matched to sram6t, and the control block that buffers the address, the clock and WE.

Usage: python -m blocks.sram_row   (writes the GDS and netlists of sram_row, sram_control and sram_row_tile)"""

import functools
from dataclasses import dataclass, field

import hdl21 as h
import klayout.db as kdb

from blocks import common, sram6t
from blocks.common import inverter, nand2, nmos, pmos
from calm import geometry, pcells, route, tech

ROW = "sram_row"
ROW_PORTS = ["vdd", "vss", "clkw", "x2", "x1", "x0", "wl"]
ADDRESS = 3

# Sizes in um. The NAND takes the clock next to its output, because the clock arrives last.
ROW_DEVICES = {
    "mnd_clk": nmos(1.2, "wlb", "clkw", "nd1"),
    "mnd_x2": nmos(1.2, "nd1", "x2", "nd2"),
    "mnd_x1": nmos(1.2, "nd2", "x1", "nd3"),
    "mnd_x0": nmos(1.2, "nd3", "x0", "vss"),
    "mpd_clk": pmos(0.4, "wlb", "clkw", "vdd"),
    "mpd_x2": pmos(0.4, "wlb", "x2", "vdd"),
    "mpd_x1": pmos(0.4, "wlb", "x1", "vdd"),
    "mpd_x0": pmos(0.4, "wlb", "x0", "vdd"),
    "mwl_n": nmos(1.0, "wl", "wlb", "vss"),
    "mwl_p": pmos(2.0, "wl", "wlb", "vdd", ng=2),
}

CONTROL = "sram_control"
CONTROL_PORTS = (["vdd", "vss", "clk", "we"] + [f"a{n}" for n in range(ADDRESS)]
                 + [f"at{n}" for n in range(ADDRESS)] + [f"ac{n}" for n in range(ADDRESS)]
                 + ["clkw", "pchb", "wen", "sae"])
# Inverters from the inverted clock to the sense enable, an odd count
SENSE_DELAY = 5


def control_devices(delay: int = SENSE_DELAY) -> dict:
    if delay < 1 or delay % 2 == 0:
        raise ValueError(f"the sense delay chain needs an odd count of inverters, not {delay}, "
                         "or the sense enable would follow the falling clock")
    devices = {}
    # address lines, true and complement
    for n in range(ADDRESS):
        devices |= inverter(f"mac{n}", f"a{n}", f"ac{n}", 0.5, 1.0)
        devices |= inverter(f"mat{n}", f"ac{n}", f"at{n}", 0.5, 1.0)

    # clock to the row NANDs and to the precharge
    devices |= inverter("mclkb", "clk", "clkb", 1.0, 2.0)
    devices |= inverter("mclkw", "clkb", "clkw", 1.0, 2.0)
    devices |= inverter("mpchb", "clkb", "pchb", 2.0, 4.0, 2, 4)

    # write enable while the clock is high
    devices |= nand2("mwen_nand", "clkw", "we", "wenb", 1.0, 1.0)
    devices |= inverter("mwen", "wenb", "wen", 2.0, 4.0, 2, 4)

    # sense enable on reads, after the delay chain
    devices |= inverter("mweb", "we", "web", 0.5, 1.0)
    previous = "clkb"
    for n in range(delay):
        devices |= inverter(f"mdel{n}", previous, f"del{n}", 0.5, 1.0)
        previous = f"del{n}"
    devices |= nand2("msae_nand", previous, "web", "saeb", 1.0, 1.0)
    devices |= inverter("msae", "saeb", "sae", 2.0, 4.0, 2, 4)
    return devices


TILE = "sram_row_tile"
TILE_PORTS = (["vdd", "vss", "clk", "we"] + [f"a{n}" for n in range(ADDRESS)]
              + ["pchb", "wen", "sae", "wl0", "wl1", "bl", "blb"])
SUPPLIES = ("vdd", "vss")

# Wires in nm
WIRE = 240
TRACK = 200
LINE = 240
LINE_PITCH = 480
SLOT_PITCH = 470
VIA_PAD = 290
# Metal1 next to a rail keeps the wide-metal space, which also covers a strip merged with its rail.
PAD_CLEAR = 220
# From a stack's outer strip to the via column beside it: a strap's endcap past the outer strip
# keeps the Metal2 space from the column.
GAP = 375
MARGIN = 400
CONTROL_BAND = 4560
MIN_FINGER = 300


def address_lines(row: int) -> dict:
    """The address line on each NAND input of a row: true where the row's address bit is 1."""
    return {f"x{n}": f"at{n}" if row >> n & 1 else f"ac{n}" for n in range(ADDRESS)}


def row_schematic(devices: dict = ROW_DEVICES) -> h.Module:
    return common.schematic(ROW, ROW_PORTS, devices)


def control_schematic(devices: dict | None = None) -> h.Module:
    return common.schematic(CONTROL, CONTROL_PORTS, control_devices() if devices is None else devices)


def tile_schematic(row_devices: dict = ROW_DEVICES, devices: dict | None = None) -> h.Module:
    """Rows 0 and 1 with a bitcell each, and the control block under them."""
    module = h.Module(name=TILE)
    for port in TILE_PORTS:
        module.add(h.Port(name=port))

    def place(block, name, nets):
        instance = h.Instance(of=block, name=name)
        for port, net in nets.items():
            if not hasattr(module, net):
                module.add(h.Signal(name=net))
            instance.connect(port, getattr(module, net))
        module.add(instance)

    row, cell = row_schematic(row_devices), sram6t.schematic()
    place(control_schematic(devices), "control", {port: port for port in CONTROL_PORTS})
    for r in (0, 1):
        place(row, f"row{r}", {"vdd": "vdd", "vss": "vss", "clkw": "clkw", "wl": f"wl{r}"} | address_lines(r))
        place(cell, f"r{r}c0", {"vdd": "vdd", "vss": "vss", "wl": f"wl{r}", "bl": "bl", "blb": "blb"})
    return module


def _rule(name: str) -> int:
    return tech.nm(tech.rule(name))


@functools.lru_cache(maxsize=None)
def _band(height: int) -> tuple:
    cell = sram6t.plan()
    well, tap = cell["well"], cell["tap"]
    reach = _rule("Cnt_c") - _rule("M1_c1")
    at = {"height": height, "well": well, "tap": tap, "ptap": cell["ptap"], "psd_top": cell["psd_top"]}
    at["vss_top"] = cell["ptap"] + tap - reach
    at["ntap"] = height - _rule("NW_e") - tap
    at["vdd_bottom"] = at["ntap"] + reach

    # The gate heads of an nMOS below the well edge and a pMOS above it meet in one contact on the edge.
    head = _measure("nmos", 1.0, common.LV_LENGTH, 1)["head"]
    at["n_top"], at["p_bottom"] = well - head, well + head
    if at["n_top"] > well - _rule("NW_d") or at["p_bottom"] < well + _rule("NW_c"):
        raise tech.KitError("the gate heads no longer span the well edge")
    at["n_floor"] = at["psd_top"] + _rule("pSD_j")
    at["p_ceiling"] = at["ntap"] - _rule("pSD_i") - _rule("pSD_d1") - 2 * tech.grid_nm()
    at["n_strip"] = at["vss_top"] + PAD_CLEAR
    at["p_strip"] = at["vdd_bottom"] - PAD_CLEAR

    # Gate pads, and the Metal1 stubs that reach them along the well edge at the word line's height
    at["pad_bottom"] = at["n_top"] + _rule("M1_b") + 2 * tech.grid_nm()
    at["pad_top"] = at["p_bottom"] - _rule("M1_b") - 2 * tech.grid_nm()
    at["stub"] = (cell["word_bottom"], cell["word_top"])
    if sum(at["stub"]) != 2 * well or at["stub"][1] - at["stub"][0] != WIRE:
        raise tech.KitError("the bitcell's word line no longer lies on its well edge")

    # Heights of the Metal1 and Metal2 runs over each kind of device, clear of the pads
    low = at["n_strip"] + VIA_PAD // 2
    high = min(at["n_top"], at["pad_bottom"] - _rule("M1_b")) - VIA_PAD // 2
    nslots = list(range(low, high + 1, SLOT_PITCH))
    low = max(at["p_bottom"], at["pad_top"] + _rule("M1_b")) + VIA_PAD // 2
    low = tech.snap(low)
    high = at["p_strip"] - VIA_PAD // 2
    pslots = list(range(low, high + 1, SLOT_PITCH))
    at["slots"] = {"nmos": nslots, "pmos": pslots}
    return tuple(at.items())


def band(height: int | None = None) -> dict:
    """Heights in nm of a band of gates: rails and taps, device zones, gate pads and wiring slots.

    The bands of the row cell and of the control share the bitcell's rails, taps and well edge."""
    return dict(_band(height or sram6t.plan()["height"]))


@functools.lru_cache(maxsize=None)
def _measure(kind: str, w: float, l: float, count: int) -> dict:
    """Activ length, strips, gate pad and poly extent of a device, from Activ's left edge."""
    layout, cell = common.new_layout("probe")
    device = pcells.mos(cell, "probe", kind, w, l, count)
    strips = sorted((box for _, box in device.shapes("s") + device.shapes("d")), key=lambda box: box.left)
    poly = kdb.Region(cell.begin_shapes_rec(route.layer_index(layout, "GatPoly"))).bbox()
    return {"length": strips[-1].right + strips[0].left, "pad": device.box("g").center().x,
            "head": device.box("g").center().y - tech.nm(w) // count,
            "poly": (poly.left, poly.right), "strips": [(box.left, box.right) for box in strips]}


def fingers(row: dict, limit: int) -> int:
    """The fewest fingers, at least the table's, that fit a device into a zone limit nm tall.

    Fingers stay at 0.3 um or more and on the grid. Under 0.3 um the kit's PCell draws its diffusion
    as a dog-bone 0.3 um tall, and the gate head of calm.pcells.mos lands too close to the strips."""
    if row["l"] != common.LV_LENGTH:
        raise ValueError(f"sg13_lv devices here are drawn at l = {common.LV_LENGTH} um, not {row['l']}")
    width = tech.nm(row["w"])
    for count in range(row.get("ng", 1), width // MIN_FINGER + 1):
        finger, rest = divmod(width, count)
        if not rest and not finger % tech.grid_nm() and finger <= limit:
            return count
    raise ValueError(f"a {row['kind']} of w = {row['w']} um cannot be split into fingers of "
                     f"{MIN_FINGER} to {limit} nm")


@dataclass
class Part:
    """One device of a stack, with the net on each of its strips from left to right."""

    name: str
    row: dict
    count: int
    shape: dict
    x: int = 0
    nets: list = field(default_factory=list)

    @property
    def kind(self) -> str:
        return self.row["kind"]

    @property
    def finger(self) -> int:
        return tech.nm(self.row["w"]) // self.count


@dataclass
class Stack:
    """Columns of gates: an nMOS under a pMOS, with their gate pads on one contact."""

    pads: list
    parts: dict
    left: int
    right: int

    def shift(self, dx: int) -> None:
        self.pads = [(net, x + dx) for net, x in self.pads]
        for chain in self.parts.values():
            for part in chain:
                part.x += dx
        self.left += dx
        self.right += dx

    @property
    def gaps(self) -> dict:
        return {"left": self.left - GAP, "right": self.right + GAP}


def arrange(columns: list, devices: dict, at: dict, left: int = 0) -> Stack:
    """Place columns (gate net, nMOS, pMOS) left to right, the outer strips starting at x = left."""
    limits = {"nmos": at["n_top"] - at["n_floor"], "pmos": at["p_ceiling"] - at["p_bottom"]}
    placed = []
    for net, *names in columns:
        entry = {}
        for name in names:
            row = devices[name]
            count = fingers(row, limits[row["kind"]])
            entry[row["kind"]] = Part(name, row, count, _measure(row["kind"], row["w"], row["l"], count))
        placed.append((net, entry))

    # Pitch of the pads: Activ space within a kind, poly space across kinds, Metal1 space of the pads
    pad = geometry.area_pad("Metal1")
    xs = [0]
    for (_, one), (_, other) in zip(placed, placed[1:]):
        need = pad + _rule("M1_b")
        for kind, a in one.items():
            for other_kind, b in other.items():
                if kind == other_kind:
                    need = max(need, a.shape["length"] - a.shape["pad"] + _rule("Act_b") + b.shape["pad"])
                else:
                    poly = a.shape["poly"][1] - a.shape["pad"] + b.shape["pad"] - b.shape["poly"][0]
                    need = max(need, poly + _rule("Gat_b"))
        xs.append(xs[-1] + need)

    parts = {"nmos": [], "pmos": []}
    for x, (_, entry) in zip(xs, placed):
        for kind, part in entry.items():
            part.x = x - part.shape["pad"]
            parts[kind].append(part)
    for chain in parts.values():
        _orient(chain)
    every = [part for chain in parts.values() for part in chain]
    stack = Stack([(net, x) for x, (net, _) in zip(xs, placed)], parts,
                  min(part.x + part.shape["strips"][0][0] for part in every),
                  max(part.x + part.shape["strips"][-1][1] for part in every))
    stack.shift(left - stack.left)
    return stack


def _orient(chain: list) -> None:
    """Choose the net of each device's left strip so that neighbours face each other on a shared net,
    with supplies outside where there is a choice."""
    previous = None
    for index, part in enumerate(chain):
        terminals = [part.row["s"], part.row["d"]]
        following = chain[index + 1] if index + 1 < len(chain) else None
        shared = [net for net in terminals if following and net in (following.row["s"], following.row["d"])]
        if previous in terminals:
            first = previous
        elif len(shared) == 1:
            first = shared[0] if part.count % 2 == 0 else next(net for net in terminals if net != shared[0])
        else:
            first = next((net for net in terminals if net in SUPPLIES), terminals[0])
        second = next(net for net in terminals if net != first)
        part.nets = [first if n % 2 == 0 else second for n in range(part.count + 1)]
        previous = part.nets[-1]


@dataclass
class Exit:
    """Where a net leaves a stack: the via column beside it, a slot height and the metal it arrives on."""

    x: int
    y: int
    metal: str


def draw_stack(cell: kdb.Cell, stack: Stack, at: dict, fixed: dict, exits: dict) -> dict:
    """Draw a stack: devices, supplies, joins, and a Metal2 strap for each net in pieces.

    fixed holds the slot of a net as {kind: {net: y}}; exits asks for a net at a side as
    {(kind, net): sides}. Returns {(kind, net, side): Exit}."""
    found = {}
    gaps = stack.gaps
    for kind, chain in stack.parts.items():
        strips = []
        for index, part in enumerate(chain):
            boxes = sorted(_device(cell, part, at), key=lambda box: box.left)
            strips += [(box, net, index) for box, net in zip(boxes, part.nets)]

        # Supplies to the rails; other strips run on to the wiring slots
        for box, net, _ in strips:
            if kind == "nmos":
                route.box(cell, "Metal1", box.left, 0 if net in SUPPLIES else at["n_strip"], box.right, box.bottom)
            else:
                top = at["height"] if net in SUPPLIES else at["p_strip"]
                route.box(cell, "Metal1", box.left, box.top, box.right, top)
        span = (at["n_strip"], at["n_top"]) if kind == "nmos" else (at["p_bottom"], at["p_strip"])

        # Facing strips of one net on neighbouring devices
        group = list(range(len(strips)))
        for n, ((box, net, index), (other, other_net, other_index)) in enumerate(zip(strips, strips[1:])):
            if other_index == index + 1 and net == other_net and net not in SUPPLIES:
                route.box(cell, "Metal1", box.left, span[0], other.right, span[1])
                group[n + 1] = group[n]

        free = [y for y in at["slots"][kind] if y not in fixed.get(kind, {}).values()]
        for net in dict.fromkeys(net for _, net, _ in strips if net not in SUPPLIES):
            members = [n for n, (_, other, _) in enumerate(strips) if other == net]
            pieces = {group[n]: strips[n][0] for n in members}
            sides = exits.get((kind, net), ())
            if len(pieces) == 1 and not sides:
                continue
            if net in fixed.get(kind, {}):
                y = fixed[kind][net]
            elif free:
                y = free.pop(0)
            else:
                raise ValueError(f"no wiring slot left for {net} over the {kind} devices")
            outer = {"left": strips[0], "right": strips[-1]}
            direct = {side: outer[side][1] == net for side in sides}

            if len(pieces) > 1 or not all(direct.values()):
                xs = [box.center().x for box in pieces.values()]
                for x in xs:
                    _via1(cell, x, y)
                xs += [gaps[side] for side in sides if not direct[side]]
                _run(cell, "Metal2", min(xs), max(xs), y, TRACK)
            for side in sides:
                x = gaps[side]
                if direct[side]:
                    strip = outer[side][0].center().x
                    route.box(cell, "Metal1", min(x, strip) - VIA_PAD // 2 * (x < strip), y - VIA_PAD // 2,
                              max(x, strip) + VIA_PAD // 2 * (x > strip), y + VIA_PAD // 2)
                found[(kind, net, side)] = Exit(x, y, "Metal1" if direct[side] else "Metal2")
    return found


def _device(cell: kdb.Cell, part: Part, at: dict) -> list:
    """Place a device of a stack; returns its diffusion strips in cell's coordinates.

    An nMOS hangs from the top of its zone with its gate head up; a pMOS stands on the bottom of its
    zone, drawn in a cell of its own and mirrored so that its head points down to the nMOS head."""
    row = part.row
    if part.kind == "nmos":
        device = pcells.mos(cell, part.name, "nmos", row["w"], row["l"], part.count, part.x, at["n_top"] - part.finger)
        return [box for _, box in device.shapes("s") + device.shapes("d")]
    holder = cell.layout().create_cell(f"{cell.name}_{part.name}")
    device = pcells.mos(holder, part.name, "pmos", row["w"], row["l"], part.count)
    place = kdb.Trans(part.x, at["p_bottom"] + part.finger) * kdb.Trans(kdb.Trans.M0, 0, 0)
    cell.insert(kdb.CellInstArray(holder.cell_index(), place))
    return [box.transformed(place) for _, box in device.shapes("s") + device.shapes("d")]


def _via1(cell: kdb.Cell, x: int, y: int) -> None:
    size = _rule("V1_a")
    route.centred(cell, "Via1", x, y, size, size)
    route.centred(cell, "Metal1", x, y, VIA_PAD, VIA_PAD)


def _reach(cell: kdb.Cell, exit: Exit, *metals: str) -> None:
    """Make an exit available on the metals given, with a Via1 where it arrives on the other."""
    if any(metal != exit.metal for metal in metals):
        _via1(cell, exit.x, exit.y)


def _run(cell: kdb.Cell, metal: str, x0: int, x1: int, y: int, width: int = WIRE, end: int = VIA_PAD // 2) -> kdb.Box:
    return route.box(cell, metal, min(x0, x1) - end, y - width // 2, max(x0, x1) + end, y + width - width // 2)


def _rise(cell: kdb.Cell, metal: str, x: int, y0: int, y1: int, width: int = TRACK, end: int = VIA_PAD // 2) -> kdb.Box:
    return route.box(cell, metal, x - width // 2, min(y0, y1) - end, x + width - width // 2, max(y0, y1) + end)




def draw_band(cell: kdb.Cell, at: dict, left: int, right: int) -> None:
    """Rails, taps and well of a band from x = left to right, as the bitcell draws them."""
    height, tap = at["height"], at["tap"]
    inset = _rule("Act_b") // 2
    route.box(cell, "Activ", left + inset, at["ptap"], right - inset, at["ptap"] + tap)
    route.box(cell, "pSD", left, 0, right, at["psd_top"])
    route.contact_row(cell, left + inset, right - inset, at["ptap"] + _rule("Cnt_c"))
    route.box(cell, "Metal1", left, 0, right, at["vss_top"])

    inset = _rule("NW_e")
    route.box(cell, "Activ", left + inset, at["ntap"], right - inset, at["ntap"] + tap)
    route.box(cell, "NWell", left, at["well"], right, height)
    route.contact_row(cell, left + inset, right - inset, at["ntap"] + _rule("Cnt_c"))
    route.box(cell, "Metal1", left, at["vdd_bottom"], right, height)


def draw_implant(cell: kdb.Cell, at: dict, stacks: list) -> None:
    """One pSD box over the pMOS of the stacks given, so that their implants leave no narrow gap."""
    chain = [part for stack in stacks for part in stack.parts["pmos"]]
    if not chain:
        return
    side, end = _rule("pSD_c"), _rule("pSD_i")
    top = max(part.finger for part in chain) + at["p_bottom"]
    route.box(cell, "pSD", min(part.x for part in chain) - side, at["p_bottom"] - end,
              max(part.x + part.shape["length"] for part in chain) + side, top + end)


def _row_columns(devices: dict) -> tuple:
    """The NAND's columns from its ground end to its output, and the driver's column, from the table."""
    driver = [name for name, row in devices.items() if "wl" in (row["d"], row["s"])]
    nand = {name: row for name, row in devices.items() if name not in driver}
    gate = {row["kind"]: row["g"] for name, row in devices.items() if name in driver}
    if len(driver) != 2 or len(set(gate.values())) != 1:
        raise ValueError("the word-line driver must be one nMOS and one pMOS on one gate")
    columns, net = [], "vss"
    while len(columns) < len(nand) // 2:
        name = next((name for name, row in nand.items() if row["kind"] == "nmos" and net in (row["d"], row["s"])
                     and all(name != column[1] for column in columns)), None)
        if name is None:
            raise ValueError(f"the NAND's nMOS stack breaks at {net}")
        row = nand[name]
        partner = next(other for other, entry in nand.items() if entry["kind"] == "pmos" and entry["g"] == row["g"])
        columns.append((row["g"], name, partner))
        net = row["s"] if row["d"] == net else row["d"]
    if net != gate["nmos"]:
        raise ValueError(f"the NAND drives {net}, but the driver's gate is {gate['nmos']}")
    by_kind = {devices[name]["kind"]: name for name in driver}
    return columns, (gate["nmos"], by_kind["nmos"], by_kind["pmos"])


def row_plan(devices: dict = ROW_DEVICES) -> dict:
    """Positions in nm of the row cell, whose right edge is x = 0: address lines, stacks and via columns.

    From the left: the lines of bit 0, the NAND's ground half, the lines of bits 1 and 2, its output
    half, the clock line and the driver. Each half takes its inputs on stubs along the well edge
    from the lines beside it, and its nets cross the line groups on Metal1 under the lines."""
    at = band()
    columns, driver = _row_columns(devices)
    if len(columns) != ADDRESS + 1:
        raise ValueError(f"the row NAND needs {ADDRESS + 1} inputs, the table has {len(columns)}")
    # A strap ends an endcap past the via in its column, and the driver's jog passes the clock stub.
    clear = LINE // 2 + _rule("Mn_b") + VIA_PAD // 2
    jog = max(clear, VIA_PAD // 2 + _rule("M1_b") + WIRE // 2)
    lines = {}

    def group(names, start):
        for n, name in enumerate(names):
            lines[name] = start + n * LINE_PITCH
        return start + (len(names) - 1) * LINE_PITCH

    last = group(["at0", "ac0"], MARGIN)
    lower = arrange(columns[:2], devices, at, last + clear + GAP)
    last = group(["at1", "ac1", "at2", "ac2"], lower.right + GAP + clear)
    upper = arrange(columns[2:], devices, at, last + clear + GAP)
    last = group(["clkw"], upper.right + GAP + clear)
    drive = arrange([driver], devices, at, tech.snap(last + jog) + GAP)
    out = drive.right + GAP
    # The straps that end at the word line's via column keep the Metal2 space from the bitcell's
    # first bit line.
    bit_line = sram6t.plan()["line_x"] - sram6t.BIT_LINE // 2
    width = tech.snap(out + VIA_PAD // 2 + _rule("Mn_b") - bit_line)

    for stack in (lower, upper, drive):
        stack.shift(-width)
    return {"band": at, "width": width, "lines": {name: x - width for name, x in lines.items()},
            "stacks": {"lower": lower, "upper": upper, "driver": drive}}


def _nets(stack: Stack, kind: str) -> set:
    return {net for part in stack.parts[kind] for net in part.nets} - set(SUPPLIES)


def draw_row(cell: kdb.Cell, row: int, devices: dict = ROW_DEVICES) -> kdb.Box:
    """Draw the row cell of address row into an empty cell; returns its boundary."""
    plan = row_plan(devices)
    at, width, lines = plan["band"], plan["width"], plan["lines"]
    lower, upper, drive = (plan["stacks"][name] for name in ("lower", "upper", "driver"))
    height, well = at["height"], at["well"]
    nslots, pslots = at["slots"]["nmos"], at["slots"]["pmos"]
    draw_band(cell, at, -width, 0)
    draw_implant(cell, at, [lower, upper, drive])
    for x in lines.values():
        route.box(cell, "Metal2", x - LINE // 2, 0, x + LINE // 2, height)

    # Stacks: the nets between the halves cross the middle lines on the lowest slots, the NAND
    # output crosses the clock line on the highest nMOS slot.
    inner = (_nets(lower, "nmos") & _nets(upper, "nmos")).pop()
    output, wl = drive.pads[0][0], next(iter(_nets(drive, "nmos")))
    fixed = {"nmos": {inner: nslots[0], output: nslots[-1], wl: nslots[0]}, "pmos": {output: pslots[0], wl: pslots[0]}}
    low = draw_stack(cell, lower, at, fixed, {("nmos", inner): ["right"], ("pmos", output): ["right"]})
    high = draw_stack(cell, upper, at, fixed, {("nmos", inner): ["left"], ("nmos", output): ["right"],
                                               ("pmos", output): ["left", "right"]})
    out = draw_stack(cell, drive, at, fixed, {("nmos", wl): ["right"], ("pmos", wl): ["right"]})

    # Crossings under the lines of bits 1 and 2
    for kind, net in (("nmos", inner), ("pmos", output)):
        one, other = low[(kind, net, "right")], high[(kind, net, "left")]
        _reach(cell, one, "Metal1")
        _reach(cell, other, "Metal1")
        _run(cell, "Metal1", one.x, other.x, one.y, VIA_PAD)

    # NAND output: both kinds joined beside the output half, then under the clock line to the driver
    down, up = high[("nmos", output, "right")], high[("pmos", output, "right")]
    _reach(cell, down, "Metal1", "Metal2")
    _reach(cell, up, "Metal2")
    _rise(cell, "Metal2", down.x, down.y, up.y)
    jog = drive.gaps["left"]
    _run(cell, "Metal1", down.x, jog, down.y, VIA_PAD)
    _rise(cell, "Metal1", jog, down.y, well, WIRE, WIRE // 2)
    _run(cell, "Metal1", jog, drive.pads[0][1], well, end=WIRE // 2)

    # Word line: both drains joined beside the driver, then along the bitcell's word line
    down, up = out[("nmos", wl, "right")], out[("pmos", wl, "right")]
    _reach(cell, down, "Metal2")
    _reach(cell, up, "Metal2")
    _rise(cell, "Metal2", down.x, down.y, up.y)
    _via1(cell, down.x, well)
    route.box(cell, "Metal1", down.x - VIA_PAD // 2, at["stub"][0], 0, at["stub"][1])

    # Inputs: a stub from each gate pad to its line
    taps = address_lines(row) | {"clkw": "clkw"}
    for net, x in lower.pads + upper.pads:
        line = lines[taps[net]]
        _run(cell, "Metal1", x, line, well)
        route.centred(cell, "Via1", line, well, _rule("V1_a"), _rule("V1_a"))

    # Labels, on the tapped lines only
    route.label(cell, "Metal1", "vss", -width // 2, at["vss_top"] // 2)
    route.label(cell, "Metal1", "vdd", -width // 2, (at["vdd_bottom"] + height) // 2)
    route.label(cell, "Metal1", wl, -_rule("M1_b"), well)
    for net in ("x0", "x1", "x2", "clkw"):
        route.label(cell, "Metal2", net, lines[taps[net]], height // 4)
    return kdb.Box(-width, 0, 0, height)


def row_layout(row: int = 0, devices: dict = ROW_DEVICES, name: str | None = None):
    """The row cell of one address row, as the cell sram_row{row} unless named."""
    layout, top = common.new_layout(name or f"{ROW}{row}")
    draw_row(top, row, devices)
    return layout, top


# Control block

# Pin columns: a strap ends an endcap past its column, and an input stub past its own.
PIN_PITCH = SLOT_PITCH
CHANNEL_CLEAR = 400
CORRIDOR = 1200
OUTPUTS = {"pchb": -1500, "wen": -5000, "sae": -10000}
OUTPUT_TRACK = 400
# Gates of the two rows, left to right; the delay chain follows the input clock buffer. The upper
# row drives the lines from under them, and its write-enable driver, which has no pin in the top
# channel, fills the gap under the middle lines.
UPPER = ["msae_nand", "msae", "mat0", "mat1", "mwen", "mat2", "mclkw", "mpchb"]
LOWER = ["mweb", "mwen_nand"] + [f"mac{n}" for n in range(ADDRESS)] + ["mclkb"]


@dataclass
class Gate:
    """An inverter or a NAND2 of the control, placed: its stack and its pin columns (net, x)."""

    name: str
    columns: list
    inputs: list
    output: str
    stack: Stack | None = None
    pins: list = field(default_factory=list)


def gate(name: str, devices: dict) -> Gate:
    if f"{name}_n" in devices:
        row = devices[f"{name}_n"]
        return Gate(name, [(row["g"], f"{name}_n", f"{name}_p")], [row["g"]], row["d"])
    a, b = devices[f"{name}_na"], devices[f"{name}_nb"]
    return Gate(name, [(b["g"], f"{name}_nb", f"{name}_pb"), (a["g"], f"{name}_na", f"{name}_pa")],
                [b["g"], a["g"]], a["d"])


def place_gates(names: list, devices: dict, at: dict, start: int, blocked: list, channel: set) -> list:
    """Place gates left to right from a first pin column at x = start.

    A gate whose first input is the output of the gate before shares that pin column. A pin on a net
    of channel must keep clear of the columns blocked ([(net, x)]) of other nets, which enter the same
    channel from the other side; its gate moves right, or the chain that it ends does."""
    offsets = [0] * len(names)
    for _ in range(400):
        gates, x, previous = [], start, None
        for index, name in enumerate(names):
            one = gate(name, devices)
            chained = previous is not None and previous.output == one.inputs[0] and len(previous.inputs) == 1
            first = previous.pins[1][1] if chained else x + offsets[index]
            one.stack = arrange(one.columns, devices, at, first + GAP)
            out = one.stack.right + GAP
            one.pins = [(one.inputs[0], first), (one.output, out)] + [(net, out + PIN_PITCH) for net in one.inputs[1:]]
            gates.append(one)
            x, previous = one.pins[-1][1] + PIN_PITCH, one
        clash = next((index for index, one in enumerate(gates) for net, x in one.pins if net in channel
                      and any(other != net and abs(x - spot) < PIN_PITCH for other, spot in blocked)), None)
        if clash is None:
            return gates
        while clash and gates[clash].inputs[0] == gates[clash - 1].output and len(gates[clash - 1].inputs) == 1:
            clash -= 1
        offsets[clash] += 10 * tech.grid_nm()
    raise ValueError("the control's gates found no pin columns clear of the channels")


def draw_gates(cell: kdb.Cell, at: dict, gates: list, left: int, right: int) -> None:
    """A row of placed gates in their band, each output on a Metal2 column beside its stack."""
    draw_band(cell, at, left, right)
    draw_implant(cell, at, [one.stack for one in gates])
    well = at["well"]
    columns = {}
    for one in gates:
        out = one.output
        fixed = {"nmos": {out: at["slots"]["nmos"][0]}, "pmos": {out: at["slots"]["pmos"][0]}}
        found = draw_stack(cell, one.stack, at, fixed, {("nmos", out): ["right"], ("pmos", out): ["right"]})
        for kind in ("nmos", "pmos"):
            _reach(cell, found[(kind, out, "right")], "Metal2")

        # Inputs: the first from the left, a second from the right past the output column
        pads = [x for _, x in one.stack.pads]
        for (_, pin), pad in zip([one.pins[0]] + one.pins[2:], [pads[0], pads[-1]]):
            _run(cell, "Metal1", pad, pin, well)
            route.centred(cell, "Via1", pin, well, _rule("V1_a"), _rule("V1_a"))
        columns |= {x: net for net, x in one.pins}
    for x in columns:
        route.box(cell, "Metal2", x - TRACK // 2, 0, x + TRACK // 2, at["height"])


def _tracks(nets: dict, fixed: dict, grid: list) -> dict:
    """A Metal3 track height for each net of a channel ({net: [x]}), first fit from the left.

    Two tracks share a height band only where their spans leave the Metal3 space between them."""
    placed = {}

    def span(xs):
        left, right = _extent(xs)
        return left - _rule("Mn_b"), right

    for net, y in fixed.items():
        placed[net] = (y, *span(nets[net]))
    for net in sorted((net for net in nets if net not in fixed), key=lambda net: min(nets[net])):
        low, high = span(nets[net])
        for y in grid:
            if all(abs(y - other) >= SLOT_PITCH or high <= left or low >= right
                   for other, left, right in placed.values()):
                placed[net] = (y, low, high)
                break
        else:
            raise ValueError(f"the channel has no track left for {net}")
    return {net: y for net, (y, _, _) in placed.items()}


def control_plan(devices: dict | None = None, row_devices: dict = ROW_DEVICES) -> dict:
    """Positions in nm of the control block: its two rows of gates, the channels above and between
    them, and the pins. The block's top edge is y = 0 and its right edge x = -2000."""
    devices = control_devices() if devices is None else devices
    at = band(CONTROL_BAND)
    lines = row_plan(row_devices)["lines"]
    delays = sorted(name[:-2] for name in devices if name.startswith("mdel") and name.endswith("_n"))
    lower_names = LOWER + sorted(delays, key=lambda name: int(name[4:]))
    names = {name.rsplit("_", 1)[0] for name in devices}
    if names != set(UPPER + lower_names):
        raise ValueError(f"the control's rows hold {sorted(set(UPPER + lower_names) ^ names)} apart from its table")
    inputs = ["clk", "we"] + [f"a{n}" for n in range(ADDRESS)]

    # Nets of each row, and the channel that joins each net
    def nets(gates):
        found = {}
        for one in gates:
            for net, x in one.pins:
                found.setdefault(net, set()).add(x)
        return found

    upper = nets(place_gates(UPPER, devices, at, 0, [], set()))
    lower = nets(place_gates(lower_names, devices, at, 0, [], set()))
    top = set(lines) | {"pchb"} | {net for net, xs in upper.items() if net not in lower and len(xs) > 1}
    middle = ({net for net in upper if net in lower} | {"sae"}
              | {net for net, xs in lower.items() if net not in upper and len(xs) > 1})

    # Each row against the right end; the upper row's pins keep clear of the lines, the lower
    # row's of the upper row's.
    right = -2000 - 500

    def against(names, blocked, channel):
        start, best = right - 30000, None
        for _ in range(20):
            gates = place_gates(names, devices, at, start, blocked, channel)
            end = gates[-1].pins[-1][1] + GAP
            if end <= right and (best is None or end > best[0]):
                best = (end, gates)
            if right - 2 * PIN_PITCH < end <= right:
                break
            start += right - PIN_PITCH - end
        if best is None:
            raise ValueError("the control's rows found no place against the column periphery")
        return best[1]

    upper_gates = against(UPPER, list(lines.items()), top)
    blocked = [(net, x) for one in upper_gates for net, x in one.pins if net in middle]
    lower_gates = against(lower_names, blocked, middle)
    left = min(one.pins[0][1] for one in upper_gates + lower_gates) - GAP
    row_right = max(one.pins[-1][1] for one in upper_gates + lower_gates) + GAP

    # Channels: the top one takes the lines and the precharge output, the middle one the rest
    upper, lower = nets(upper_gates), nets(lower_gates)
    step = SLOT_PITCH
    top_grid = [y for y in range(OUTPUTS["pchb"] + 8 * step, OUTPUTS["pchb"] - 12 * step, -step) if y <= -CHANNEL_CLEAR]
    top_nets = {net: sorted(upper.get(net, set()) | ({lines[net]} if net in lines else set())) for net in top}
    top_tracks = _tracks(top_nets, {"pchb": OUTPUTS["pchb"]}, top_grid)
    upper_top = min(top_tracks.values()) - CHANNEL_CLEAR
    upper_bottom = upper_top - at["height"]
    if not upper_bottom + CHANNEL_CLEAR < OUTPUTS["wen"] < upper_top - CHANNEL_CLEAR:
        raise ValueError(f"the wen output at y = {OUTPUTS['wen']} misses the upper row")
    middle_grid = [y for y in range(OUTPUTS["sae"] + 12 * step, OUTPUTS["sae"] - 12 * step, -step)
                   if y <= upper_bottom - CHANNEL_CLEAR]
    middle_nets = {net: sorted(upper.get(net, set()) | lower.get(net, set())) for net in middle}
    middle_tracks = _tracks(middle_nets, {"sae": OUTPUTS["sae"]}, middle_grid)
    lower_top = min(middle_tracks.values()) - CHANNEL_CLEAR
    lower_bottom = lower_top - at["height"]
    bottom = lower_bottom - CHANNEL_CLEAR

    corridor = left - CORRIDOR
    pins = {net: min(lower[net]) for net in inputs}
    pins |= {"vss": corridor + CORRIDOR // 4, "vdd": corridor + 3 * CORRIDOR // 4}
    return {"band": at, "lines": lines, "upper": upper_gates, "lower": lower_gates,
            "top": (top_nets, top_tracks), "middle": (middle_nets, middle_tracks),
            "rows": {"upper": (upper_bottom, upper_top), "lower": (lower_bottom, lower_top)},
            "x": (corridor, left, row_right), "height": -bottom, "width": -corridor, "pins": pins}


def draw_control(cell: kdb.Cell, devices: dict | None = None, row_devices: dict = ROW_DEVICES) -> kdb.Box:
    """Draw the control block into an empty cell; returns its boundary."""
    plan = control_plan(devices, row_devices)
    at, lines = plan["band"], plan["lines"]
    corridor, left, right = plan["x"]
    (upper_bottom, upper_top), (lower_bottom, lower_top) = plan["rows"]["upper"], plan["rows"]["lower"]
    bottom = -plan["height"]
    layout = cell.layout()

    # Rows: the upper one mirrored, so that its VDD rail faces the lower row's across the channel
    rows = {}
    for name, gates, place in (("upper", plan["upper"], kdb.Trans(kdb.Trans.M0, 0, upper_top)),
                               ("lower", plan["lower"], kdb.Trans(0, lower_bottom))):
        holder = layout.create_cell(f"{cell.name}_{name}")
        draw_gates(holder, at, gates, left, right)
        cell.insert(kdb.CellInstArray(holder.cell_index(), place))
        rows[name] = {net: sorted(x for one in gates for pin, x in one.pins if pin == net)
                      for one in gates for net, _ in one.pins}

    # Channels
    spacing = _rule("Vn_a") + _rule("Vn_b")
    for (nets, tracks), edge in ((plan["top"], upper_top), (plan["middle"], None)):
        for net, xs in nets.items():
            y, vias = tracks[net], []
            for x in xs:
                if net in lines and x == lines[net]:
                    route.box(cell, "Metal2", x - LINE // 2, y - VIA_PAD // 2, x + LINE // 2, 0)
                elif edge is not None:
                    _rise(cell, "Metal2", x, edge, y, end=0)
                    route.box(cell, "Metal2", x - TRACK // 2, y, x + TRACK // 2, y + VIA_PAD // 2)
                elif x in rows["upper"].get(net, ()):
                    route.box(cell, "Metal2", x - TRACK // 2, y - VIA_PAD // 2, x + TRACK // 2, upper_bottom)
                else:
                    route.box(cell, "Metal2", x - TRACK // 2, lower_top, x + TRACK // 2, y + VIA_PAD // 2)
                # Columns of one net from both rows can meet nearly in line; they share one via.
                near = next((via for via in vias if abs(via - x) < spacing), None)
                if near is None:
                    route.centred(cell, "Via2", x, y, _rule("Vn_a"), _rule("Vn_a"))
                    vias.append(x)
                else:
                    _run(cell, "Metal2", x, near, y, VIA_PAD, TRACK // 2)
            start, end = _extent(xs)
            route.box(cell, "Metal3", start, y - TRACK // 2, end, y + TRACK // 2)

    # Outputs on Metal4, from the driver's column to the column periphery at x = 0
    outputs = {one.output: one.pins[1][1] for one in plan["upper"] + plan["lower"] if one.output in OUTPUTS}
    for net, y in OUTPUTS.items():
        x = outputs[net]
        if net == "wen":
            route.centred(cell, "Via2", x, y, _rule("Vn_a"), _rule("Vn_a"))
            _run(cell, "Metal3", x, x, y, TRACK, _min_length() // 2)
        route.centred(cell, "Via3", x, y, _rule("Vn_a"), _rule("Vn_a"))
        route.box(cell, "Metal4", x - OUTPUT_TRACK // 2, y - OUTPUT_TRACK // 2, 0, y + OUTPUT_TRACK // 2)
        route.label(cell, "Metal4", net, -1000, y)

    # Supplies: rails run on into the corridor, where Metal2 joins the VSS rails and Metal1 the VDD
    # rails, and both leave on Metal3 at the bottom edge.
    vss, vdd = plan["pins"]["vss"], plan["pins"]["vdd"]
    vss_rail, vdd_rail = at["vss_top"], at["height"] - at["vdd_bottom"]
    rails = {"vss": [(-vss_rail, 0), (upper_top - vss_rail, upper_top), (lower_bottom, lower_bottom + vss_rail)],
             "vdd": [(upper_bottom, upper_bottom + vdd_rail), (lower_top - vdd_rail, lower_top)]}
    route.box(cell, "Metal1", corridor, -at["vss_top"], -2000, 0)
    for low, high in rails["vss"][1:] + rails["vdd"]:
        route.box(cell, "Metal1", corridor, low, left, high)
    strap = 300
    centres = [_middle(low, high) for low, high in rails["vss"]]
    for y in centres:
        _via1(cell, vss, y)
    _rise(cell, "Metal2", vss, min(centres), max(centres), strap)
    route.centred(cell, "Via2", vss, min(centres), _rule("Vn_a"), _rule("Vn_a"))
    route.box(cell, "Metal3", vss - strap // 2, bottom, vss + strap // 2, min(centres) + VIA_PAD // 2)

    route.box(cell, "Metal1", vdd - strap, rails["vdd"][1][0], vdd + strap, rails["vdd"][0][1])
    y = _middle(*rails["vdd"][1])
    _via1(cell, vdd, y)
    route.centred(cell, "Metal2", vdd, y, geometry.area_pad("Metal2"), geometry.area_pad("Metal2"))
    route.centred(cell, "Via2", vdd, y, _rule("Vn_a"), _rule("Vn_a"))
    route.box(cell, "Metal3", vdd - strap // 2, bottom, vdd + strap // 2, y + VIA_PAD // 2)

    # Inputs down to the bottom edge
    for net, x in plan["pins"].items():
        if net not in SUPPLIES:
            route.box(cell, "Metal2", x - TRACK // 2, bottom, x + TRACK // 2, lower_bottom)
        route.label(cell, "Metal3" if net in SUPPLIES else "Metal2", net, x, bottom + CHANNEL_CLEAR // 2)
    for net, x in lines.items():
        route.label(cell, "Metal2", net, x, -CHANNEL_CLEAR // 2)
    return kdb.Box(corridor, bottom, 0, 0)


def _middle(low: int, high: int) -> int:
    return (low + high) // 2 // tech.grid_nm() * tech.grid_nm()


def _extent(xs: list) -> tuple:
    """Ends of a Metal3 track over vias at xs, long enough for the minimum area."""
    reach = max(VIA_PAD // 2, tech.snap((_min_length() - (max(xs) - min(xs))) / 2))
    return min(xs) - reach, max(xs) + reach


def _min_length() -> int:
    """Length of a Metal2 or Metal3 wire TRACK wide that meets the minimum area."""
    return tech.snap(tech.rule("Mn_d") * 1e6 / TRACK)


def control_layout(devices: dict | None = None, row_devices: dict = ROW_DEVICES):
    layout, top = common.new_layout(CONTROL)
    draw_control(top, devices, row_devices)
    return layout, top


def tile_layout(row_devices: dict = ROW_DEVICES, devices: dict | None = None):
    """Rows 0 and 1 with a bitcell beside each, mirrored as in the array, over the control block."""
    layout, top = common.new_layout(TILE)
    height = sram6t.plan()["height"]
    bitcell = layout.create_cell(sram6t.NAME)
    sram6t.draw(bitcell)
    width = row_plan(row_devices)["width"]
    for r in (0, 1):
        row = layout.create_cell(f"{ROW}{r}")
        draw_row(row, r, row_devices)
        place = kdb.Trans(kdb.Trans.M0, 0, 2 * height) if r else kdb.Trans()
        for cell, name in ((row, f"row{r}"), (bitcell, f"r{r}c0")):
            instance = top.insert(kdb.CellInstArray(cell.cell_index(), place))
            instance.set_property(pcells.NAME_PROPERTY, name)
    control = layout.create_cell(CONTROL)
    boundary = draw_control(control, devices, row_devices)
    top.insert(kdb.CellInstArray(control.cell_index(), kdb.Trans())).set_property(pcells.NAME_PROPERTY, "control")

    # VDD of the rows and of the control joined on Metal1 round the left of both
    at, plan = band(), control_plan(devices, row_devices)
    upper_bottom = plan["rows"]["upper"][0]
    rail = plan["band"]["height"] - plan["band"]["vdd_bottom"]
    strap = 1000
    x = min(-width, boundary.left) - 2 * strap
    route.box(top, "Metal1", x, at["vdd_bottom"], -width, height)
    route.box(top, "Metal1", x, upper_bottom, boundary.left, upper_bottom + rail)
    route.box(top, "Metal1", x, upper_bottom, x + strap, height)

    # Ports
    for net, x in plan["pins"].items():
        route.label(top, "Metal3" if net in SUPPLIES else "Metal2", net, x, boundary.bottom + CHANNEL_CLEAR // 2)
    for net, y in OUTPUTS.items():
        route.label(top, "Metal4", net, -1000, y)
    cell = sram6t.plan()
    word = (cell["word_bottom"] + cell["word_top"]) // 2
    route.label(top, "Metal1", "wl0", cell["centre"], word)
    route.label(top, "Metal1", "wl1", cell["centre"], 2 * height - word)
    route.label(top, "Metal2", "bl", cell["line_x"], height)
    route.label(top, "Metal2", "blb", cell["width"] - cell["line_x"], height)
    return layout, top


@functools.cache
def _published() -> dict:
    row, control = row_plan(), control_plan()
    return {"W": row["width"], "LINES": row["lines"], "WC": control["width"], "HC": control["height"],
            "PINS": control["pins"]}


def __getattr__(name: str):
    """W, LINES, WC, HC and PINS, worked out from the tables at first use, since they need the PCells."""
    if name in ("W", "LINES", "WC", "HC", "PINS"):
        value = _published()[name]
        return dict(value) if isinstance(value, dict) else value
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def main():
    common.write_block(row_schematic(), row_layout(0, name=ROW)[0], "blocks/sram_row.py")
    common.write_block(control_schematic(), control_layout()[0], "blocks/sram_row.py")
    common.write_block(tile_schematic(), tile_layout()[0], "blocks/sram_row.py")


if __name__ == "__main__":
    main()
