"""Guard-ring check: every hv nMOS in a closed p-tap ring, every n-well with pMOS in a closed n-tap ring.

The rule holds for the hv devices of the analog blocks. sg13_lv devices, such as the SRAM bitcell's,
are tapped as an array under the kit's latch-up rules instead, so they are named as not judged here.
The kit's DRC deck holds LU.a (n-well ties); it has no LU.b, and the bitcell carries a p-tap of its own.

Usage: python -m calm.checks.guard GDS [GDS ...]"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from calm import pcells, tech


class CheckError(RuntimeError):
    pass


class NotApplied(RuntimeError):
    """The cell holds only sg13_lv devices, to which the rule does not apply."""


def check(layout: kdb.Layout, top: kdb.Cell) -> list:
    """Findings for the flattened top cell, one line each; raises CheckError if it cannot judge."""
    activ, poly, nwell, psd, thick = (_region(layout, top, name) for name in ("Activ", "GatPoly", "NWell", "pSD", "ThickGateOx"))

    # Devices and taps
    gates = (activ & poly).interacting(thick)
    p_gates = gates.inside(nwell)
    n_gates = gates - p_gates
    p_devices = activ.interacting(p_gates)
    n_devices = activ.interacting(n_gates)
    if p_devices.is_empty() and n_devices.is_empty():
        thin = (activ & poly).not_interacting(thick)
        if thin.is_empty():
            raise CheckError("no devices found (no GatPoly over Activ)")
        raise NotApplied(f"{thin.count()} sg13_lv gates and no hv device; an array of them is tapped under the kit's "
                         "latch-up rules (LU.a in its DRC deck, LU.b by a p-tap in every cell)")
    ptap = (activ & psd) - nwell
    ntap = (activ & nwell) - psd
    names = _names(top)
    findings = []

    # nMOS in a p-tap ring
    for device in n_devices.each():
        if not any(_holds(ring, device) for ring in ptap.each()):
            findings.append(_finding(device, "nmosHV", names, layout.dbu))

    # pMOS wells in one n-tap ring
    for well in nwell.each():
        members = list(p_devices.interacting(kdb.Region(well)).each())
        if not members:
            continue
        rings = ntap.interacting(kdb.Region(well)).each()
        if not any(all(_holds(ring, device) for device in members) for ring in rings):
            findings += [_finding(device, "pmosHV", names, layout.dbu) for device in members]
    return sorted(findings)


def check_file(path: str) -> list:
    if not Path(path).is_file():
        raise CheckError("no such file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"KLayout cannot read it ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{len(tops)} top cells, expected one")
    return check(layout, tops[0])


def _region(layout: kdb.Layout, top: kdb.Cell, name: str) -> kdb.Region:
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def _holds(ring: kdb.Polygon, device: kdb.Polygon) -> bool:
    for n in range(ring.holes()):
        hole = kdb.Polygon(list(ring.each_point_hole(n)))
        if (kdb.Region(device) - kdb.Region(hole)).is_empty():
            return True
    return False


def _names(top: kdb.Cell) -> list:
    """Named device instances at any depth, as (box in top, name)."""
    found = []
    walk = top.begin_instances_rec()
    while not walk.at_end():
        name = walk.current_inst_element().inst().property(pcells.NAME_PROPERTY)
        if name is not None:
            found.append((walk.inst_cell().bbox().transformed(walk.trans() * walk.inst_trans()), str(name)))
        walk.next()
    return found


def _finding(device: kdb.Polygon, kind: str, names: list, dbu: float) -> str:
    box = device.bbox()
    # Nested instances can both hold the Activ; the innermost one is the device.
    holders = sorted((b.area(), name) for b, name in names if b.contains(box.p1) and b.contains(box.p2))
    label = f"{holders[0][1]} ({kind})" if holders else kind
    centre = box.center()
    return f"missing guard ring: {label} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


def main(argv: list | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m calm.checks.guard", description="guard-ring check on the top cell of each GDS")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    count = 0
    for path in args.gds:
        try:
            lines = check_file(path)
        except NotApplied as reason:
            print(f"{path}: not applied: {reason}")
            continue
        except Exception as error:
            lines = [f"cannot check: {error}"]
        for line in lines:
            print(f"{path}: {line}")
        count += len(lines)
    print("guard: PASS" if count == 0 else f"guard: FAIL ({count} findings)")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
