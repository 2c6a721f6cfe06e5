"""fgcell: the four-transistor floating-gate cell with its MIM control-gate capacitor and tunnelling junction.

Usage: python -m blocks.fgcell   (writes build/gds/fgcell.gds and build/netlist/fgcell.spice)"""

from blocks import common
from calm import rows
from calm.primitives import mimcap

NAME = "fgcell"
PORTS = ["vss", "vx", "vd", "vtun", "vcg", "vs", "fg", "vb1", "vb2"]

# Sizes in um. FG touches only the gates of mfg and mtun and the top plate of ccg.
DEVICES = {
    "mfg": {"kind": "pmosHV", "w": 0.5, "l": 2.0, "d": "vd", "g": "fg", "s": "vs", "b": "vx"},
    "m1": {"kind": "pmosHV", "w": 2.0, "l": 1.0, "d": "vcg", "g": "vs", "s": "vx", "b": "vx"},
    "mi1": {"kind": "pmosHV", "w": 1.0, "l": 2.0, "d": "vs", "g": "vb1", "s": "vx", "b": "vx"},
    "mi2": {"kind": "nmosHV", "w": 1.0, "l": 4.0, "d": "vcg", "g": "vb2", "s": "vss", "b": "vss"},
    "mtun": {"kind": "pmosHV", "w": 0.5, "l": 0.6, "d": "vtun", "g": "fg", "s": "vtun", "b": "vtun"},
    "ccg": {"kind": "cmim", "w": 10.0, "l": 10.0, "p": "fg", "n": "vcg"},
}

# Wells and rings: mtun has a well of its own at VTUN, the VX well holds mfg, mi1 and m1 in an
# n-tap ring, and mi2 sits in a p-tap ring. VX is a fixed reference in run mode, so nothing of the
# cell's pMOS side sees the supply. mtun and mfg sit side by side to keep FG short.
REGIONS = [
    ("vtun_well", "ntap", "vtun", ["mtun"]),
    ("fg_well", "ntap", "vx", ["mfg", "mi1", "m1"]),
    ("vss_ring", "ptap", "vss", ["mi2"]),
]
TRACKS = ["fg", "vtun", "vs", "vb1", "vd", "vx", "vcg", "vb2", "vss"]

CAP_GAP = 3000


def schematic():
    return common.schematic(NAME, PORTS, DEVICES)


def layout(devices: dict = DEVICES):
    layout, top = common.new_layout(NAME)
    draw(top, devices)
    return layout, top


def draw(top, devices: dict = DEVICES) -> dict:
    """Draw the block into an empty cell; returns its Metal3 tracks by net."""
    placers = {name: rows.single(name, row) for name, row in devices.items() if row["kind"] != "cmim"}
    channel, frontend = rows.build(top, REGIONS, TRACKS, placers)

    # Control-gate capacitor above the channel
    row = devices["ccg"]
    cap_x = frontend.left + 6000
    ccg = mimcap.control_gate_cap(top, "ccg", row["w"], row["l"], cap_x, channel.top + CAP_GAP + mimcap.TAB_LENGTH)
    plate, shield = ccg.box("plate").center(), ccg.box("shield").center()
    channel.rise(row["p"], plate.x, plate.y)
    channel.rise(row["n"], shield.x, shield.y)
    return channel.finish()


def main():
    common.write_block(schematic(), layout()[0], "blocks/fgcell.py")


if __name__ == "__main__":
    main()
