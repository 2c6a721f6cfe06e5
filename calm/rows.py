"""A row of device regions, each inside its guard ring, with a routing channel above it."""

from dataclasses import dataclass

import klayout.db as kdb

from calm import pcells, route
from calm.primitives import guard

DEVICE_GAP = 1500
RING_MARGIN = 1200
REGION_GAP = 4000
CHANNEL_GAP = 1000
THICK_OXIDE_MARGIN = 1000


@dataclass
class Finger:
    """A placed device and the net on each of its terminals (s, d, g)."""

    device: pcells.Device
    nets: dict


def single(name: str, row: dict):
    """A placer for one device of a block's device table."""

    def place(cell, x, y):
        device = pcells.mos(cell, name, row["kind"], row["w"], row["l"], row.get("ng", 1), x, y)
        return [Finger(device, {terminal: row[terminal] for terminal in ("s", "d", "g")})]

    return place


def build(top: kdb.Cell, regions: list, tracks: list, placers: dict) -> tuple:
    """Place each region's items left to right, ring each region, and drop every terminal to its track.

    A region is (name, ring kind, ring net, [item names]); placers maps an item name to a function
    (cell, x, y) that places it and returns its Fingers. Returns the channel, which the caller
    finishes, and the box of the rings."""
    fingers, rings = [], {}
    x = 0
    for region, kind, net, members in regions:
        start = x
        boxes = []
        for member in members:
            placed = placers[member](top, x, 0)
            fingers += placed
            for finger in placed:
                boxes += [finger.device.bbox(), finger.device.box("g")]
            x = max(box.right for box in boxes) + DEVICE_GAP
        inner = guard.enclosure(boxes, RING_MARGIN)
        inner = kdb.Box(min(inner.left, start - RING_MARGIN), inner.bottom, inner.right, inner.top)
        rings[region] = guard.ring(top, region, kind, inner)
        x = rings[region].outer.right + REGION_GAP + RING_MARGIN + guard.ACTIV_WIDTH
    frontend = kdb.Box()
    for ring in rings.values():
        frontend += ring.outer
    oxide = frontend.enlarged(THICK_OXIDE_MARGIN, THICK_OXIDE_MARGIN)
    route.box(top, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    channel = route.Channel(top, tracks, frontend.top + CHANNEL_GAP)
    for finger in fingers:
        for terminal in ("s", "d"):
            for _, strip in finger.device.shapes(terminal):
                channel.drop(finger.nets[terminal], strip.center().x, strip.center().y)
        pad = finger.device.box("g")
        channel.drop(finger.nets["g"], pad.center().x, pad.center().y)
    for region, kind, net, members in regions:
        side = rings[region].box("t", 1)
        channel.drop(net, side.left + 400, side.center().y)
    return channel, frontend


def draw_table(top: kdb.Cell, devices: dict, regions: list, tracks: list) -> dict:
    """A block whose devices all stand alone: each row of the table placed, ringed and dropped to its
    track. Returns the Metal3 tracks by net."""
    placers = {name: single(name, row) for name, row in devices.items()}
    channel, _ = build(top, regions, tracks, placers)
    return channel.finish()
