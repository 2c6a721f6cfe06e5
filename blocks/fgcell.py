"""fgcell: the four-transistor floating-gate cell with its MIM control-gate capacitor and tunnelling junction.

Usage: python -m blocks.fgcell   (writes build/gds/fgcell.gds and build/netlist/fgcell.spice)"""

import klayout.db as kdb

from blocks import common
from calm import pcells, route
from calm.primitives import guard, mimcap

NAME = "fgcell"
PORTS = ["vdd", "vss", "vx", "vd", "vtun", "vcg", "vs", "fg", "vb1", "vb2"]

# Sizes in um. FG touches only the gates of mfg and mtun and the top plate of ccg.
DEVICES = {
    "mfg": {"kind": "pmosHV", "w": 0.5, "l": 2.0, "d": "vd", "g": "fg", "s": "vs", "b": "vdd"},
    "m1": {"kind": "pmosHV", "w": 2.0, "l": 1.0, "d": "vcg", "g": "vs", "s": "vx", "b": "vdd"},
    "mi1": {"kind": "pmosHV", "w": 1.0, "l": 2.0, "d": "vs", "g": "vb1", "s": "vdd", "b": "vdd"},
    "mi2": {"kind": "nmosHV", "w": 1.0, "l": 4.0, "d": "vcg", "g": "vb2", "s": "vss", "b": "vss"},
    "mtun": {"kind": "pmosHV", "w": 0.5, "l": 0.6, "d": "vtun", "g": "fg", "s": "vtun", "b": "vtun"},
    "ccg": {"kind": "cmim", "w": 10.0, "l": 10.0, "p": "fg", "n": "vcg"},
}

# Wells and rings: mtun has a well of its own at VTUN, the VDD well holds mfg, mi1 and m1 in an
# n-tap ring, and mi2 sits in a p-tap ring. mtun and mfg sit side by side to keep FG short.
REGIONS = [
    ("vtun_well", "ntap", "vtun", ["mtun"]),
    ("vdd_well", "ntap", "vdd", ["mfg", "mi1", "m1"]),
    ("vss_ring", "ptap", "vss", ["mi2"]),
]
TRACKS = ["fg", "vtun", "vdd", "vs", "vb1", "vd", "vx", "vcg", "vb2", "vss"]

DEVICE_GAP = 1500
RING_MARGIN = 1200
REGION_GAP = 4000
CHANNEL_GAP = 1000
CAP_GAP = 3000


def schematic():
    return common.schematic(NAME, PORTS, DEVICES)


def layout(devices: dict = DEVICES):
    layout, top = common.new_layout(NAME)
    placed, rings = {}, {}

    # Device rows, one ring a region
    x = 0
    for region, kind, net, members in REGIONS:
        start = x
        for member in members:
            row = devices[member]
            placed[member] = pcells.mos(top, member, row["kind"], row["w"], row["l"], row.get("ng", 1), x, 0)
            x = placed[member].bbox().right + DEVICE_GAP
        boxes = [placed[m].bbox() for m in members] + [placed[m].box("g") for m in members]
        inner = guard.enclosure(boxes, RING_MARGIN)
        inner = kdb.Box(min(inner.left, start - RING_MARGIN), inner.bottom, inner.right, inner.top)
        rings[region] = guard.ring(top, region, kind, inner)
        x = rings[region].outer.right + REGION_GAP + RING_MARGIN + guard.ACTIV_WIDTH
    frontend = kdb.Box()
    for ring in rings.values():
        frontend += ring.outer
    route.box(top, "ThickGateOx", *_edges(frontend.enlarged(1000, 1000)))

    # Channel above the rings
    channel = route.Channel(top, TRACKS, frontend.top + CHANNEL_GAP)
    for name, device in placed.items():
        row = devices[name]
        for terminal in ("s", "d"):
            for _, strip in device.shapes(terminal):
                channel.drop(row[terminal], strip.center().x, strip.center().y)
        pad = device.box("g")
        channel.drop(row["g"], pad.center().x, pad.center().y)
    for region, kind, net, members in REGIONS:
        side = rings[region].box("t", 1)
        channel.drop(net, side.left + 400, side.center().y)

    # Control-gate capacitor above the channel
    row = devices["ccg"]
    cap_x = frontend.left + 6000
    ccg = mimcap.control_gate_cap(top, "ccg", row["w"], row["l"], cap_x, channel.top + CAP_GAP + mimcap.TAB_LENGTH)
    plate, shield = ccg.box("plate").center(), ccg.box("shield").center()
    channel.rise(row["p"], plate.x, plate.y)
    channel.rise(row["n"], shield.x, shield.y)
    channel.finish()
    return layout, top


def _edges(box):
    return box.left, box.bottom, box.right, box.top


def main():
    common.write_netlist(schematic(), "blocks/fgcell.py")
    layout_, _ = layout()
    common.write_gds(layout_, NAME)


if __name__ == "__main__":
    main()
